mirror bench of the series-parallel PMOS mirror
* ----------------------------------------------------------------------------
* mirror.sp
* Mirror ratios at both scales and diode headroom
* ----------------------------------------------------------------------------

* mirror_input comes from benches/design.inc, the design point's split current
.param sel = 0

xdut  in out sel300 vdd 0 spmirror
vdd   vdd    0 {vdd}
vout  out    0 {vdd/2}
vsel  sel300 0 {sel*vdd}
iin   feed   0 {mirror_input}
vin   in     feed 0

* thermal voltage as a node, since temper is not a vector in .control
but  ut     0 v = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19

.control
* ---------------------------------------------------------------- scale 1/900
op
let ratio_900 = i(vin) / i(vout)
let vsd_mv = 1000 * (v(vdd) - v(in))
let vsd_ut = (v(vdd) - v(in)) / v(ut)
let input_na = 1e9 * i(vin)
print ratio_900 vsd_mv vsd_ut input_na

* ---------------------------------------------------------------- scale 1/300
alterparam sel = 1
reset
op
let ratio_300 = i(vin) / i(vout)
print ratio_300
.endc

.end
