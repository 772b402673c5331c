unit mismatch probe of one 0.5/0.5 um NMOS at tt 27 C
* ----------------------------------------------------------------------------
* probe_unit_mismatch.sp
* Current spread of one 0.5/0.5 um NMOS unit
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt_mismatch
.temp 27
.option gmin=1e-18 abstol=1e-15 reltol=1e-4

* ---------------------------------------------------------------- bias
* vgs gives 16.6 nA in mos_tt at 27 C
.param vgs = 0.172
.param vds = 0.6

vgate    gate     0 {vgs}
vunit    dunit    0 {vds}
vnominal dnominal 0 {vds}

* ---------------------------------------------------------------- devices
* mm_ok=0 turns off the kit's mismatch draw, so xnominal is the mos_tt reference
xunit    dunit    gate 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xnominal dnominal gate 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 mm_ok=0

.control
setplot const
let samples = 40
let ids = vector(samples)
let nominal = 0
let k = 0

* ---------------------------------------------------------------- samples
* mc_source re-reads this deck, since agauss draws only while a deck is parsed
while k < samples
  let seed = k + 1
  setseed $&seed
  mc_source
  op
  let ids[k] = -i(vunit)
  let nominal[0] = -i(vnominal)
  let k = k + 1
end

* ---------------------------------------------------------------- figures
setplot const
print ids
let nominal_na = 1e9 * nominal
let mean_na = 1e9 * mean(ids)
let sigma_na = 1e9 * stddev(ids)
let spread = stddev(ids) / mean(ids)
let lowest_na = 1e9 * vecmin(ids)
let highest_na = 1e9 * vecmax(ids)
print samples nominal_na mean_na sigma_na spread lowest_na highest_na
.endc

.end
