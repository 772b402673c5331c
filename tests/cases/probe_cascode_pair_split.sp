split probe of the pair-form cascode
* ----------------------------------------------------------------------------
* probe_cascode_pair_split.sp
* Split ratio of the pair form with the OTA's loads
* ----------------------------------------------------------------------------

* corner lines for tt 27 C; ss -20 C swaps mos_tt and .temp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.option gmin=1e-18 abstol=1e-15 reltol=1e-4
.param vdd = 1.2
.include ../../views/spice/tail_bias.spice
.include ../../views/spice/split_pair.spice
.include ../../views/spice/degeneration_resistor.spice
.include ../../views/spice/cascode_pair.spice
.include ../../views/spice/dump_diodes.spice
.include ../../views/spice/spmirror.spice

* ---------------------------------------------------------------- front end
* wired as benches/split.sp, with the split made in the pair
xtail nb   s1  s2  0   tail_bias
xpair inp  inn s1  s2  xa1 xa2 xb1 xb2 0 split_pair
xdeg  s1   s2  vdd 0   degeneration_resistor
xcas  xa1  xa2 xb1 xb2 da1 da2 db1 db2 vcas nb 0 cascode_pair
xdump db1x db2x vdd 0  dump_diodes
xm1   da1x o1  0   vdd 0 spmirror
xm2   da2x o2  0   vdd 0 spmirror

vdd   vdd  0    {vdd}
iin   vdd  vcas 1u
vinp  inp  0    {vdd/2}
vinn  inn  0    {vdd/2}
vo1   o1   0    {vdd/2}
vo2   o2   0    {vdd/2}

* current probes between the cascode drains and their loads
va1   da1x da1  0
va2   da2x da2  0
vb1   db1x db1  0
vb2   db2x db2  0

.control
set num_threads=1
op
let ratio_m1 = i(vb1) / i(va1)
let ratio_m2 = i(vb2) / i(va2)
let xa1_mv   = 1000 * v(xa1)
let xb1_mv   = 1000 * v(xb1)
let da1_mv   = 1000 * v(da1)
let db1_mv   = 1000 * v(db1)
print ratio_m1 ratio_m2 xa1_mv xb1_mv da1_mv db1_mv
.endc

.end
