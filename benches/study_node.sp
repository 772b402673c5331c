study bench of the low-gm OTA, currents into the gm-C node at VDD/2
* ----------------------------------------------------------------------------
* study_node.sp
* OTA gm, INN current, OUT current at zero input, full scale
* ----------------------------------------------------------------------------

xdut  vdd 0 inp inn out ibias sel300 lowgm_ota
vdd   vdd    0     {vdd}
vmid  mid    0     {vdd/2}
vsel  sel300 0     0
ibias vdd    ibias 1u

* INP and INN move apart about VDD/2 by vd; zero-volt sources in series read the currents
vd    d      0     0
einp  inp    mid   d 0 0.5
einn  innx   mid   d 0 -0.5
vinn  innx   inn   0
vout  out    mid   0

.control
set num_threads=1
* a transient op is no DC solution, and here it could only hide a failed op
optran 1 1 1 0 10u 0

* ---------------------------------------------------------------- gm and node currents
dc vd -0.01 0.01 0.01
let out_current = i(vout)
let inn_current = i(vinn)
let gm_ps = 1e12 * (out_current[2] - out_current[0]) / 0.02
let inn_pa = 1e12 * inn_current[1]
let out_pa = 1e12 * out_current[1]
print gm_ps inn_pa out_pa

* ---------------------------------------------------------------- full scale
* each half starts at vd = 0, since a sweep from -0.5 V can fail its first op
dc vd 0 0.5 0.1
let out_current = i(vout)
let high_pa = 1e12 * out_current[5]
print high_pa
dc vd 0 -0.5 -0.1
let out_current = i(vout)
let low_pa = 1e12 * out_current[5]
print low_pa
.endc

.end
