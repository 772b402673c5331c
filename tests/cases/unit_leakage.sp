unit leakage of the mirror unit at ff 85 C
* ----------------------------------------------------------------------------
* unit_leakage.sp
* Off current and subthreshold slope of one unit
* ----------------------------------------------------------------------------

* source at 0.6 V, drain 0.13 V below it, as in the mirror's diode
xoff d off s s sg13_lv_pmos w=0.15u l=1u ng=1
xon  d on  s s sg13_lv_pmos w=0.15u l=1u ng=1
vs   s   0 0.6
vd   d   0 0.47
voff off 0 0.6
von  on  0 0.5

.control
op
let off_pa = 1e12 * @n.xoff.nsg13_lv_pmos[ids]
let on_pa = 1e12 * @n.xon.nsg13_lv_pmos[ids]
print off_pa on_pa
.endc

.end
