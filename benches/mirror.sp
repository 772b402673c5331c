mirror bench of the series-parallel PMOS mirror
* ----------------------------------------------------------------------------
* mirror.sp
* Mirror ratios at both scales and diode headroom
* ----------------------------------------------------------------------------

.param iin = 16.4n
.param sel = 0

xdut in out sel300 vdd 0 spmirror
vdd  vdd    0 {vdd}
vout out    0 {vdd/2}
vsel sel300 0 {sel*vdd}
iin  in     0 {iin}

* thermal voltage as a node, since temper is not a vector in .control
but  ut     0 v = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19

.control
* ---------------------------------------------------------------- scale 1/900
op
let ratio_900 = 16.4e-9 / i(vout)
let vsd_mv = 1000 * (v(vdd) - v(in))
let vsd_ut = (v(vdd) - v(in)) / v(ut)
print ratio_900 vsd_mv vsd_ut

* ---------------------------------------------------------------- scale 1/300
alterparam sel = 1
reset
op
let ratio_300 = 16.4e-9 / i(vout)
print ratio_300
.endc

.end
