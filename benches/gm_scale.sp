gm_scale bench of the low-gm OTA at both mirror scales
* ----------------------------------------------------------------------------
* gm_scale.sp
* gm at SEL300 high over gm at SEL300 low
* ----------------------------------------------------------------------------

* the typical node set, which brings the operating point from thousands of iterations to tens
.include $ROOT/benches/nodeset.inc

.param sel = 0

xdut  vdd 0 inp inn out ibias sel300 lowgm_ota
vdd   vdd    0     {vdd}
vmid  mid    0     {vdd/2}
vsel  sel300 0     {sel*vdd}
vout  out    mid   0
ibias vdd    ibias 1u

* the differential input, half on each side
vd    d      0     0
einp  inp    mid   d 0 0.5
einn  innd   mid   d 0 -0.5
vinn  inn    innd  0

.control
* ---------------------------------------------------------------- scale 1/900
dc vd -0.01 0.01 0.01
let drive = i(vout)
let gm_900_ps = 1e12 * (drive[2] - drive[0]) / 0.02
print gm_900_ps

* ---------------------------------------------------------------- scale 1/300
alterparam sel = 1
reset
dc vd -0.01 0.01 0.01
let drive = i(vout)
let gm_300_ps = 1e12 * (drive[2] - drive[0]) / 0.02
let gm_ratio = gm_300_ps / dc1.gm_900_ps
print gm_300_ps gm_ratio
.endc

.end
