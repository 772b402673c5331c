gm spread probe of the OTA at tt 27 C and VDD 1.08 V
* ----------------------------------------------------------------------------
* probe_gm_spread.sp
* gm by DC slope over fixed-seed mismatch samples
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.temp 27
.option gmin=1e-18 abstol=1e-15 reltol=1e-4
.param vdd = 1.08
.include ../../views/spice/lowgm_ota.spice

* ---------------------------------------------------------------- bench
xdut  vdd 0 inp inn out ibias 0 lowgm_ota
vdd   vdd   0     {vdd}
vinp  inp   0     {vdd/2}
vinn  inn   0     {vdd/2}
vout  out   0     {vdd/2}
ibias vdd   ibias 1u

.control
set num_threads=1
optran 1 1 1 0 10u 0
setplot const
let first = 1
let last = 40
let count = last - first + 1
let gm = vector(count)
let k = 0

* ---------------------------------------------------------------- samples
* mc_source re-reads this deck, since agauss draws only while a deck is parsed
while k < count
  let seed = first + k
  setseed $&seed
  mc_source
  dc vinp 0.53 0.55 0.01
  let slope = (i(vout)[2] - i(vout)[0]) / 0.02
  let gm[k] = 1e12 * slope
  let k = k + 1
end

* ---------------------------------------------------------------- figures
setplot const
print gm
let ln_gm = ln(gm)
let mean_ln_gm = mean(ln_gm)
let sigma_ln_gm = stddev(ln_gm)
print first last mean_ln_gm sigma_ln_gm
.endc

.end
