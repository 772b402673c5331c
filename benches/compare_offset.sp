compare bench of the gm-C cell, offset over mismatch samples
* ----------------------------------------------------------------------------
* compare_offset.sp
* Offset of the gm-C cell in fixed-seed mismatch samples
* ----------------------------------------------------------------------------

xdut  vdd 0 inp out ibias sel300 gmc_cell
vdd   vdd    0     {vdd}
vinp  inp    0     {vdd/2}
vsel  sel300 0     0
ibias vdd    ibias 1u

* OUT is held a step above INP, and the offset is the step at which the OTA drives no
* current into it. Two samples in 40 fail every stepping method with OUT free.
vstep out    inp   0

.control
set num_threads=1
* a transient op is no DC solution, and here it could only hide a failed op
optran 1 1 1 0 10u 0
setplot const
* first_seed and last_seed come as .csparam lines from the compare
let seed = first_seed

* ---------------------------------------------------------------- samples
* mc_source re-reads this deck, since agauss draws only while a deck is parsed
while seed <= last_seed
  setseed $&seed
  mc_source
  op
  let drive = i(vstep)
  * meas misses a crossing in the first interval of a sweep, so each starts two steps back;
  * each runs to 0.6 V, since seed 2 settles at 419 mV with the cascode
  if drive > 0
    dc vstep -0.02 0.6 0.01
  else
    dc vstep 0.02 -0.6 -0.01
  end
  let drive = i(vstep)
  meas dc step_v when drive = 0
  let offset_mv = 1000 * step_v
  echo offset_seed_$&seed = $&offset_mv
  let seed = seed + 1
end
.endc

.end
