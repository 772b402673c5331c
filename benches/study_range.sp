study bench of the front end, split current against the input
* ----------------------------------------------------------------------------
* study_range.sp
* Front-end split current over the differential input sweep
* ----------------------------------------------------------------------------

* the split drains held as in study_offset.sp
.param vda = {vdd - 0.25}

xdut  vdd 0 inp inn da1 da2 ibias study_frontend
vdd   vdd    0     {vdd}
vda1  da1    0     {vda}
vda2  da2    0     {vda}
ibias vdd    ibias 1u

vmid  mid    0     {vdd/2}
vd    d      0     0
einp  inp    mid   d 0 0.5
einn  inn    mid   d 0 -0.5

.control
set num_threads=1
* a transient op is no DC solution, and here it could only hide a failed op
optran 1 1 1 0 10u 0

* ---------------------------------------------------------------- sweeps
* Each half starts at vd = 0, since a sweep from -0.5 V can fail its first op.
* points and step come as .csparam lines, the operating point as .nodeset lines,
* without which the first op of a sweep fails at a few corners.
let stop = points * step
dc vd 0 $&stop $&step
let split = i(vda2) - i(vda1)
let k = 0
while k <= points
  let value = split[k]
  echo split_up_$&k = $&value
  let k = k + 1
end
let stop = -points * step
let back = -step
dc vd 0 $&stop $&back
let split = i(vda2) - i(vda1)
let k = 0
while k <= points
  let value = split[k]
  echo split_down_$&k = $&value
  let k = k + 1
end
.endc

.end
