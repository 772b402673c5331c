gate current of one 0.5/0.5 um unit of each device
* ----------------------------------------------------------------------------
* unit_gate.sp
* Overlap and gate current at VGD = -0.6 V
* ----------------------------------------------------------------------------

* NMOS: source and bulk at 0, drain 0.6 V above the gate; the PMOS mirrors it
xn dn gn 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xp dp gp 0 0 sg13_lv_pmos w=0.5u l=0.5u ng=1
vdn dn 0 0.6
vgn gn 0 0
vdp dp 0 -0.6
vgp gp 0 0

.control
op
let n_overlap_fa = 1e15 * (@n.xn.nsg13_lv_nmos[igd] - @n.xn.nsg13_lv_nmos[igcd])
let n_gate_fa = 1e15 * @n.xn.nsg13_lv_nmos[ige]
let p_overlap_fa = 1e15 * (@n.xp.nsg13_lv_pmos[igd] - @n.xp.nsg13_lv_pmos[igcd])
let p_gate_fa = 1e15 * @n.xp.nsg13_lv_pmos[ige]
print n_overlap_fa n_gate_fa p_overlap_fa p_gate_fa

* off the slice's VGS grid, VGD = -0.475 V
alter vgn dc = 0.125
alter vgp dc = -0.125
op
let n_overlap_off_grid_fa = 1e15 * (@n.xn.nsg13_lv_nmos[igd] - @n.xn.nsg13_lv_nmos[igcd])
let n_gate_off_grid_fa = 1e15 * @n.xn.nsg13_lv_nmos[ige]
print n_overlap_off_grid_fa n_gate_off_grid_fa
.endc

.end
