* ----------------------------------------------------------------------------
* stand_in_ota.spice
* Behavioural stand-in of lowgm_ota for bench tests
* ----------------------------------------------------------------------------
* The test puts a .func line for transfer(vd, sel) in place of TRANSFER, the output
* current in amperes at differential input vd and SEL300 at sel (0 or 1).

.subckt lowgm_ota VDD VSS INP INN OUT IBIAS SEL300
TRANSFER
.param conductance = 0.05p
bout VSS OUT i = transfer(v(INP) - v(INN), v(SEL300) / v(VDD)) - conductance * (v(OUT) - 0.5 * v(VDD))
rbias IBIAS VSS 100k
rload VDD VSS 1meg
* pair drains and sources at 2/3 and 1/3 of VDD, on dividers that draw 0.8 pA in all
rx1 VDD X1 1e12
rs1 X1 S1 1e12
rt1 S1 VSS 1e12
rx2 VDD X2 1e12
rs2 X2 S2 1e12
rt2 S2 VSS 1e12
.ends lowgm_ota
