supply bench of the low-gm OTA at VDD/2
* ----------------------------------------------------------------------------
* supply.sp
* Supply current with the 1 uA bias at zero input
* ----------------------------------------------------------------------------

* the typical node set, which brings the operating point from thousands of iterations to tens
.include $ROOT/benches/nodeset.inc

xdut  vdd 0 inp inn out ibias sel300 lowgm_ota
vdd   vdd    0     {vdd}
vmid  mid    0     {vdd/2}
vsel  sel300 0     0
vinp  inp    mid   0
vinn  inn    mid   0
vout  out    mid   0

* the bias source hangs on VDD, so the current from vdd already carries it
ibias vdd    ibias 1u

.control
op
let idd_ua = -1e6 * i(vdd)
print idd_ua
.endc

.end
