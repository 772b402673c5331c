compare bench of the low-gm OTA at VDD/2, with one unit of each device
* ----------------------------------------------------------------------------
* compare_ota.sp
* OTA gm, linear range, INN current, supply current and unit currents
* ----------------------------------------------------------------------------

xdut  vdd 0 inp inn out ibias sel300 lowgm_ota
vdd   vdd    0     {vdd}
vmid  mid    0     {vdd/2}
vsel  sel300 0     0

* the bias source hangs on VDD, so the current from vdd already carries it
ibias vdd    ibias 1u

* zero-volt steps from VDD/2, swept and read as current probes
vinp  inp    inpd  0
vinn  inn    innd  0
vout  out    mid   0

* the differential input of the range sweep, half on each side
vd    d      0     0
einp  inpd   mid   d 0 0.5
einn  innd   mid   d 0 -0.5

* ---------------------------------------------------------------- unit devices
* 0.5/0.5 um, |VGS| 0.3 V, |VDS| 0.6 V, source and bulk at 0
xn    dn gn 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
vgn   gn     0     0.3
vdn   dn     0     0.6
xp    dp gp 0 0 sg13_lv_pmos w=0.5u l=0.5u ng=1
vgp   gp     0     -0.3
vdp   dp     0     -0.6

.control
set num_threads=1
* a transient op is no DC solution, and here it could only hide a failed op
optran 1 1 1 0 10u 0

* ---------------------------------------------------------------- input sweep
dc vinp -0.01 0.01 0.01
let out_current = i(vout)
let inn_current = i(vinn)
let supply = i(vdd)
let nmos_current = i(vdn)
let pmos_current = i(vdp)
let gm_ps = 1e12 * (out_current[2] - out_current[0]) / 0.02
let inn_pa = -1e12 * inn_current[1]
let idd_ua = -1e6 * supply[1]
let nmos_na = -1e9 * nmos_current[1]
let pmos_na = 1e9 * pmos_current[1]
print gm_ps inn_pa idd_ua nmos_na pmos_na

* ---------------------------------------------------------------- range sweeps
* Each half starts at vd = 0, since a sweep from -0.5 V can fail its first op.
* points and step come as .csparam lines.
let stop = points * step
dc vd 0 $&stop $&step
let drive = i(vout)
let k = 0
while k <= points
  let value = drive[k]
  echo range_up_$&k = $&value
  let k = k + 1
end
let stop = -points * step
let back = -step
dc vd 0 $&stop $&back
let drive = i(vout)
let k = 0
while k <= points
  let value = drive[k]
  echo range_down_$&k = $&value
  let k = k + 1
end

* ---------------------------------------------------------------- output sweep
dc vout -0.05 0.05 0.05
let out_current = i(vout)
let go_ps = -1e12 * (out_current[2] - out_current[0]) / 0.1
print go_ps
.endc

.end
