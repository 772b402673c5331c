study bench of the series-parallel PMOS mirror at the study's input current
* ----------------------------------------------------------------------------
* study_mirror.sp
* Mirror ratios at both scales and diode headroom at a given input
* ----------------------------------------------------------------------------

* the input comes twice from the study, as .param iin and as .csparam input
.param sel = 0

xdut in out sel300 vdd 0 spmirror
vdd  vdd    0 {vdd}
vout out    0 {vdd/2}
vsel sel300 0 {sel*vdd}
iin  in     0 {iin}

* thermal voltage as a node, since temper is not a vector in .control
but  ut     0 v = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19

.control
set num_threads=1
* a transient op is no DC solution, and here it could only hide a failed op
optran 1 1 1 0 10u 0

* ---------------------------------------------------------------- scale 1/900
op
let ratio_900 = input / i(vout)
let vsd_ut = (v(vdd) - v(in)) / v(ut)
print ratio_900 vsd_ut

* ---------------------------------------------------------------- scale 1/300
alterparam sel = 1
reset
op
let ratio_300 = input / i(vout)
print ratio_300
.endc

.end
