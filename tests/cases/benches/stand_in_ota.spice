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
.ends lowgm_ota
