linearity bench of the low-gm OTA with OUT held at VDD/2
* ----------------------------------------------------------------------------
* linearity.sp
* Linear range over a differential sweep of +-0.5 V
* ----------------------------------------------------------------------------

* the typical node set, which brings the operating point from thousands of iterations to tens
.include $ROOT/benches/nodeset.inc

xdut  vdd 0 inp inn out ibias sel300 lowgm_ota
vdd   vdd    0     {vdd}
vmid  mid    0     {vdd/2}
vsel  sel300 0     0
vout  out    mid   0
ibias vdd    ibias 1u

* ---------------------------------------------------------------- one sweep
* s walks the differential input d from 0 to +0.5 V and on down to -0.5 V, so the
* whole sweep starts from one operating point at zero input, where the solver finds it
vs    s      0     0
bd    d      0     v = pwl(v(s), 0,0, 0.5,0.5, 1.5,-0.5)
einp  inp    mid   d 0 0.5
einn  inn    mid   d 0 -0.5

.control
set wr_singlescale
set wr_vecnames
dc vs 0 1.5 0.01
let drive = i(vout)

* benches/edge.py reads the pair's nodes at the range's edges, d = +-0.3 V
wrdata linearity.txt v(xdut.x1) v(xdut.s1) v(xdut.x2) v(xdut.s2)

* curve[j] is the output at d = 10 mV * (j - 50), from the falling part below zero
let curve = vector(101)
let j = 0
while j <= 100
  if j < 50
    let k = 150 - j
  else
    let k = j - 50
  end
  let curve[$&j] = drive[$&k]
  let j = j + 1
end

* ---------------------------------------------------------------- slope
* central differences inside, one-sided at the two ends
let slope = vector(101)
let slope[0] = (curve[1] - curve[0]) / 0.01
let slope[100] = (curve[100] - curve[99]) / 0.01
let j = 1
while j < 100
  let slope[$&j] = (curve[j + 1] - curve[j - 1]) / 0.02
  let j = j + 1
end

* ---------------------------------------------------------------- range
* the span ends at the last sample on each side whose slope holds within 20 % of the slope at zero
let zero = slope[50]
let high = 50
while high < 100
  if abs(slope[high + 1] / zero - 1) > 0.2
    break
  end
  let high = high + 1
end
let low = 50
while low > 0
  if abs(slope[low - 1] / zero - 1) > 0.2
    break
  end
  let low = low - 1
end
let range_v = 0.01 * (high - low)
let slope_ps = 1e12 * zero
print range_v slope_ps
.endc

.end
