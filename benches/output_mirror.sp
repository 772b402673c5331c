output_mirror bench of the NMOS output mirror at the branch current
* ----------------------------------------------------------------------------
* output_mirror.sp
* Output mirror ratio at 18.2 pA with OUT at VDD/2
* ----------------------------------------------------------------------------

.param iin = 18.2p
.param ibias = 1u

xdut  in out nbias vdd 0 output_mirror
xtail nbias t1 t2 0 tail_bias
vdd   vdd   0 {vdd}
ibias vdd   nbias {ibias}
iin   vdd   in {iin}
vout  out   0 {vdd/2}
vt1   t1    0 {vdd/4}
vt2   t2    0 {vdd/4}

* thermal voltage as a node, since temper is not a vector in .control
but   ut    0 v = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19

.control
op
let ratio = -i(vout) / 18.2e-12
let vin_mv = 1000 * v(in)
let vin_ut = v(in) / v(ut)
print ratio vin_mv vin_ut
.endc

.end
