study bench of the low-gm OTA, operating point at VDD/2 as node voltages
* ----------------------------------------------------------------------------
* study_op.sp
* OTA node voltages with INP, INN and OUT at VDD/2
* ----------------------------------------------------------------------------

xdut  vdd 0 mid mid mid ibias sel300 lowgm_ota
vdd   vdd    0     {vdd}
vmid  mid    0     {vdd/2}
vsel  sel300 0     0
ibias vdd    ibias 1u

.control
set num_threads=1
* a transient op is no DC solution, and here it could only hide a failed op
optran 1 1 1 0 10u 0
op
* the study reads these .ic lines for the node table and as the .nodeset of the later decks
wrnodev study_nodes.ic
let supply_ua = -1e6 * i(vdd)
print supply_ua
.endc

.end
