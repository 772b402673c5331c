tail bench of the bias diode and the tail sources
* ----------------------------------------------------------------------------
* tail.sp
* Tail current and tail conductance at the pair's source node
* ----------------------------------------------------------------------------

.param ibias = 1u
.param vtail = 0.3

xdut ibias s1 s2 0 tail_bias
vdd  vdd  0 {vdd}
iin  vdd  ibias {ibias}
vs1  s1   0 {vtail}
vs2  s2   0 {vtail}

.control
* ---------------------------------------------------------------- tail current at 0.3 V
op
let i_side_na = -1e9 * i(vs1)
let tail_ratio = -i(vs1) / 1e-6
let tail_match = i(vs1) / i(vs2)
let vbias_mv = 1000 * v(ibias)
print i_side_na tail_ratio tail_match vbias_mv

* ---------------------------------------------------------------- conductance over 0.25 to 0.35 V
dc vs1 0.25 0.35 0.1
let g_ns = 1e9 * (i(vs1)[0] - i(vs1)[1]) / 0.1
print g_ns

* ---------------------------------------------------------------- headroom at 0.25 V against 0.6 V
dc vs1 0.25 0.6 0.35
let headroom = i(vs1)[0] / i(vs1)[1]
print headroom
.endc

.end
