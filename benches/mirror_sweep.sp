mirror sweep of the series-parallel PMOS mirror
* ----------------------------------------------------------------------------
* mirror_sweep.sp
* Mirror ratios against input current
* ----------------------------------------------------------------------------

.param sel = 0
.param iin = 16.4n

xdut in out sel300 vdd 0 spmirror
vdd  vdd    0 {vdd}
vout out    0 {vdd/2}
vsel sel300 0 {sel*vdd}
iin  in     0 {iin}

.control
* ---------------------------------------------------------------- both scales
* a tenth to ten times the nominal 16.4 nA, four points a decade
let points = 9
let k = 0
while k < points
  let current = 1.64e-9 * 10 ^ (k / 4)
  alterparam iin = $&current
  alterparam sel = 0
  reset
  op
  let ratio = current / i(vout)
  echo "iin_$&k = $&current"
  echo "ratio_900_$&k = $&ratio"
  alterparam iin = $&current
  alterparam sel = 1
  reset
  op
  let ratio = current / i(vout)
  echo "ratio_300_$&k = $&ratio"
  let k = k + 1
end
.endc

.end
