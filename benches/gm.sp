gm bench of the low-gm OTA with OUT held at VDD/2
* ----------------------------------------------------------------------------
* gm.sp
* gm, offset, output conductance and the gm window
* ----------------------------------------------------------------------------

* gm_nominal, the mismatch-free typical gm at VDD 1.2 V, and the typical node set
.include $ROOT/benches/nominal.inc
.include $ROOT/benches/nodeset.inc

xdut  vdd 0 inp inn out ibias sel300 lowgm_ota
vdd   vdd    0     {vdd}
vmid  mid    0     {vdd/2}
vsel  sel300 0     0

* the bias source hangs on VDD, so the current from vdd already carries it
ibias vdd    ibias 1u

* ---------------------------------------------------------------- one sweep
* A DC analysis finds its operating point from scratch, which takes up to half a minute
* at the cold corners, so one sweep of s walks every input from a single one. The
* differential input d steps to +10 mV and -10 mV for gm, and OUT then steps +50 mV
* (s 0.09) and -50 mV (s 0.14) at zero input. Last, d runs from 0 down to -0.8 V and up
* to +0.8 V in 25 mV steps for the offset, which in a mismatch sample can lie past
* 0.5 V. The sweep ends there, since a walk back to zero cost a third of a cold run.
vs    s      0     0
bd    d      0     v = pwl(v(s), 0,0, 0.01,0.01, 0.02,0, 0.03,-0.01, 0.04,0, 0.19,0, 0.51,-0.8, 1.15,0.8)
bo    o      0     v = pwl(v(s), 0,0, 0.04,0, 0.09,0.05, 0.14,-0.05, 0.19,0, 1.15,0)
einp  inp    mid   d 0 0.5
einn  inn    mid   d 0 -0.5
eout  held   mid   o 0 1
vout  out    held  0

.control
dc vs 0 1.15 0.01
let drive = i(vout)

* ---------------------------------------------------------------- gm and go
* d = +10 mV at s 0.01 and -10 mV at s 0.03; OUT +50 mV at s 0.09 and -50 mV at s 0.14
let gm_ps = 1e12 * (drive[1] - drive[3]) / 0.02
let go_ps = -1e12 * (drive[9] - drive[14]) / 0.1
let go_over_gm = go_ps / gm_ps

* ---------------------------------------------------------------- gm window
let gm_in_window = 0
if gm_ps >= 0.5 * gm_nominal
  if gm_ps <= 2 * gm_nominal
    let gm_in_window = 1
  end
end
print gm_ps go_ps go_over_gm gm_in_window

* ---------------------------------------------------------------- offset
* The rising part from -0.8 V (s 0.51) to +0.8 V (s 1.15) holds the sign change; the one
* nearest zero input is interpolated, and none is printed without one.
let nearest = 1
let vos_mv = 0
let k = 51
while k < 115
  let low = drive[k]
  let high = drive[k + 1]
  if low * high <= 0
    if low ne high
      let crossing = -0.8 + 0.025 * (k - 51 + low / (low - high))
      if abs(crossing) < nearest
        let nearest = abs(crossing)
        let vos_mv = 1000 * crossing
      end
    end
  end
  let k = k + 1
end
if nearest < 1
  print vos_mv
end
.endc

.end
