operating_point bench of the low-gm OTA at zero input
* ----------------------------------------------------------------------------
* operating_point.sp
* Node voltages at VDD/2 inputs for the benches' node set
* ----------------------------------------------------------------------------

xdut  vdd 0 inp inn out ibias sel300 lowgm_ota
vdd   vdd    0     {vdd}
vmid  mid    0     {vdd/2}
vsel  sel300 0     0
vinp  inp    mid   0
vinn  inn    mid   0
vout  out    mid   0
ibias vdd    ibias 1u

.control
op
* the generator of benches/nodeset.inc turns these .ic lines into .nodeset lines
wrnodev ota_nodes.ic
let idd_ua = -1e6 * i(vdd)
print idd_ua
.endc

.end
