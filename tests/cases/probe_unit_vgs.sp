gate voltage of one 0.5/0.5 um NMOS unit at 16.6 nA, tt 27 C
* ----------------------------------------------------------------------------
* probe_unit_vgs.sp
* Bias point of the split unit probe
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 27
.option gmin=1e-18 abstol=1e-15 reltol=1e-4

vgate gate  0 0.2
vunit drain 0 0.6
xunit drain gate 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1

.control
dc vgate 0.1 0.25 0.0005
let ids = -i(vunit)
let gm_id = deriv(ids) / ids
meas dc vgs_at_target when ids=16.6e-9
meas dc gm_id_at_target find gm_id when ids=16.6e-9
quit
.endc
.end
