study bench of the front end, input offset over mismatch samples
* ----------------------------------------------------------------------------
* study_offset.sp
* Front-end offset in fixed-seed mismatch samples
* ----------------------------------------------------------------------------

* The front end is the tails, pair, degeneration, cascode and dump diodes. The
* split drains are held at VDD - 0.25 V, near the mirror diode's gate, since the
* cascode leaves the split current nearly free of that voltage.
.param vda = {vdd - 0.25}

xdut  vdd 0 inp inn da1 da2 ibias study_frontend
vdd   vdd    0     {vdd}
vda1  da1    0     {vda}
vda2  da2    0     {vda}
ibias vdd    ibias 1u

* INP and INN move apart about VDD/2 by the differential input vd
vmid  mid    0     {vdd/2}
vd    d      0     0
einp  inp    mid   d 0 0.5
einn  inn    mid   d 0 -0.5

.control
set num_threads=1
* a transient op is no DC solution, and here it could only hide a failed op
optran 1 1 1 0 10u 0
setplot const
* first_seed and last_seed come as .csparam lines from the study
let seed = first_seed

* ---------------------------------------------------------------- samples
* mc_source re-reads this deck, since agauss draws only while a deck is parsed
while seed <= last_seed
  setseed $&seed
  mc_source
  dc vd -0.01 0.01 0.01
  let split = i(vda2) - i(vda1)
  let slope = (split[2] - split[0]) / 0.02
  let offset_mv = -1000 * split[1] / slope
  echo offset_seed_$&seed = $&offset_mv
  let seed = seed + 1
end
.endc

.end
