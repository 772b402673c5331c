stack leakage of the mirror at the mirror bench's bias
* ----------------------------------------------------------------------------
* probe_stack_leakage.sp
* Channel and junction currents along the output stack
* ----------------------------------------------------------------------------

xdut in out sel300 vdd 0 spmirror
vdd  vdd    0 {vdd}
vout out    0 {vdd/2}
vsel sel300 0 0
iin  in     0 16.4n

.control
op

* ---------------------------------------------------------------- channel current
let top_pa = 1e12 * @n.xdut.xst1.nsg13_lv_pmos[ids]
let middle_pa = 1e12 * @n.xdut.xst38.nsg13_lv_pmos[ids]
let last_pa = 1e12 * @n.xdut.xst75.nsg13_lv_pmos[ids]
let out_pa = 1e12 * i(vout)

* ---------------------------------------------------------------- junction current
* gate-edge part of the drain junction, into the node from the well
let middle_edge_pa = -1e12 * @n.xdut.xst38.nsg13_lv_pmos[ijdgat]
let inner_edge_pa = -1e12 * @n.xdut.xst74.nsg13_lv_pmos[ijdgat]
let out_edge_pa = -1e12 * @n.xdut.xst75.nsg13_lv_pmos[ijdgat]
let out_bottom_pa = -1e12 * @n.xdut.xst75.nsg13_lv_pmos[ijdbot]
let out_sti_pa = -1e12 * @n.xdut.xst75.nsg13_lv_pmos[ijdsti]

* ---------------------------------------------------------------- gate current
let top_gate_pa = 1e12 * (@n.xdut.xst1.nsg13_lv_pmos[igs] + @n.xdut.xst1.nsg13_lv_pmos[igd])
let last_gate_pa = 1e12 * (@n.xdut.xst75.nsg13_lv_pmos[igs] + @n.xdut.xst75.nsg13_lv_pmos[igd])

print top_pa middle_pa last_pa out_pa
print middle_edge_pa inner_edge_pa out_edge_pa out_bottom_pa out_sti_pa
print top_gate_pa last_gate_pa
.endc

.end
