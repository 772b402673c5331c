linear range probe of the OTA with its cascode at tt 27 C
* ----------------------------------------------------------------------------
* probe_cascode_linear_range.sp
* Output current over centre-out differential sweeps of 0.5 V
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.option gmin=1e-18 abstol=1e-15 reltol=1e-4
.param vdd = 1.2
.include ../../views/spice/lowgm_ota.spice

* ---------------------------------------------------------------- bench
* INN follows VDD - INP, so INP from 0.35 to 0.85 V gives vd from -0.5 to 0.5 V about VDD/2
xdut  vdd 0 inp inn out ibias 0 lowgm_ota
vdd   vdd   0     {vdd}
vinp  inp   0     {vdd/2}
einn  inn   0     vdd inp 1
vout  out   0     {vdd/2}
ibias vdd   ibias 1u

.control
set num_threads=1
optran 1 1 1 0 10u 0
* a sweep that starts at vd = -0.5 V can fail its first operating point, so each half starts at zero
dc vinp 0.6 0.85 0.01
wrdata probe_cascode_range_upper.txt i(vout)
dc vinp 0.6 0.35 -0.01
wrdata probe_cascode_range_lower.txt i(vout)
.endc

.end
