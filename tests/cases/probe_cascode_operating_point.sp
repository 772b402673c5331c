operating point probe of the OTA with its cascode at tt 27 C
* ----------------------------------------------------------------------------
* probe_cascode_operating_point.sp
* Cascode and output-mirror nodes, split current and gm of the OTA
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.option gmin=1e-18 abstol=1e-15 reltol=1e-4
.param vdd = 1.2
.include ../../views/spice/lowgm_ota.spice

* ---------------------------------------------------------------- bench
* INP, INN and OUT held at VDD/2, as in the compare's OTA bench
xdut  vdd 0 inp inn out ibias 0 lowgm_ota
vdd   vdd   0     {vdd}
vinp  inp   0     {vdd/2}
vinn  inn   0     {vdd/2}
vout  out   0     {vdd/2}
ibias vdd   ibias 1u

.control
set num_threads=1
optran 1 1 1 0 10u 0
op
let nb_v     = v(xdut.nb)
let vcas_v   = v(ibias)
let x1_v     = v(xdut.x1)
let da1_v    = v(xdut.da1)
let db1_v    = v(xdut.db1)
let s1_v     = v(xdut.s1)
let mo2_v    = v(xdut.mo2)
let lift_v   = v(xdut.xoutput.lift)
let g_v      = v(xdut.xoutput.g)
let split_na = 1e9 * @n.xdut.xcascode.xmc1a1.nsg13_lv_nmos[ids]
let tail_na  = 3e9 * @n.xdut.xtail.xm6_1_2.nsg13_lv_nmos[ids]
print nb_v vcas_v x1_v da1_v db1_v s1_v mo2_v lift_v g_v split_na tail_na

* gm as the compare's bench takes it, INP at VDD/2 +- 10 mV
dc vinp 0.59 0.61 0.02
let gm_ps = 1e12 * (i(vout)[1] - i(vout)[0]) / 0.02
print gm_ps
.endc

.end
