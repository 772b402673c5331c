study bench of the low-gm OTA, output current against the input
* ----------------------------------------------------------------------------
* study_ota.sp
* OTA output current over the differential input sweep, OUT at VDD/2
* ----------------------------------------------------------------------------

xdut  vdd 0 inp inn out ibias sel300 lowgm_ota
vdd   vdd    0     {vdd}
vmid  mid    0     {vdd/2}
vsel  sel300 0     0
ibias vdd    ibias 1u
vout  out    mid   0

vd    d      0     0
einp  inp    mid   d 0 0.5
einn  inn    mid   d 0 -0.5

.control
set num_threads=1
* a transient op is no DC solution, and here it could only hide a failed op
optran 1 1 1 0 10u 0

* ---------------------------------------------------------------- sweeps
* Each half starts at vd = 0, since a sweep from -0.5 V can fail its first op.
* points and step come as .csparam lines, the operating point as .nodeset lines.
let stop = points * step
dc vd 0 $&stop $&step
let drive = i(vout)
let k = 0
while k <= points
  let value = drive[k]
  echo out_up_$&k = $&value
  let k = k + 1
end
let stop = -points * step
let back = -step
dc vd 0 $&stop $&back
let drive = i(vout)
let k = 0
while k <= points
  let value = drive[k]
  echo out_down_$&k = $&value
  let k = k + 1
end
.endc

.end
