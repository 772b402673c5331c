compare bench of the gm-C cell, offset, time constant and noise
* ----------------------------------------------------------------------------
* compare_gmc.sp
* Offset, time constant and output noise of the gm-C cell
* ----------------------------------------------------------------------------

xdut  vdd 0 inp out ibias sel300 gmc_cell
vdd   vdd    0     {vdd}
vinp  inp    0     dc {vdd/2} ac 1
vsel  sel300 0     0
ibias vdd    ibias 1u

* Hold OUT a step above INP through an inductor, since with OUT free every stepping method
* fails at sf_cold. At the offset the inductor carries no current, so the operating point is
* that of the free cell. Its 1/(wL) of 1.6e-16 S at 1 mHz leaves the cell's 8 pS alone.
vstep step   inp   0
lpath out    step  1e18

.control
set num_threads=1
* a transient op is no DC solution, and here it could only hide a failed op
optran 1 1 1 0 10u 0

* ---------------------------------------------------------------- offset
* the step at which the OTA drives no current into OUT
* meas misses a crossing in the first interval of a sweep, so each starts two steps back
op
let drive = i(lpath)
* a variable, not a vector, since a vector stays behind in the plot of the op
set upward = 0
if drive > 0
  set upward = 1
end

* a short walk first, since a walk far past the balance can leave every stepping method
* without a solution at the cold corners, and the long one only where the short one
* holds no sign change
if $upward > 0
  dc vstep -0.02 0.1 0.01
else
  dc vstep 0.02 -0.1 -0.01
end
let drive = i(lpath)
let ends = drive[0] * drive[length(drive) - 1]
if ends > 0
  if $upward > 0
    dc vstep -0.02 0.4 0.01
  else
    dc vstep 0.02 -0.4 -0.01
  end
  let drive = i(lpath)
end
meas dc step_v when drive = 0
alter vstep dc = $&step_v
op
let offset_mv = 1000 * (v(out) - v(inp))
let path_fa = 1e15 * i(lpath)
print offset_mv path_fa

* ---------------------------------------------------------------- time constant
* H = H0 / (1 + j w tau) gives tau = -tan(phase) / w at every frequency; read it at -45 degrees
ac dec 20 0.001 1000
let phase = 180 / pi * cph(v(out))
let tau = -tan(cph(v(out))) / (2 * pi * frequency)
meas ac tau_s find tau when phase = -45
let tau_ms = 1000 * tau_s
print tau_ms

* ---------------------------------------------------------------- noise
noise v(out) vinp dec 20 1 1000
let noise_mv = 1000 * onoise_total
print noise_mv
* the spectrum is the plot before the totals
setplot previous
let power = integ(onoise_spectrum * onoise_spectrum)
let own_noise_mv = 1000 * sqrt(power[length(power) - 1])
print own_noise_mv
.endc

.end
