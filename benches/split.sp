split bench of the split pair at its real drain voltages
* ----------------------------------------------------------------------------
* split.sp
* Split ratio with the dump diodes and mirror diodes as loads
* ----------------------------------------------------------------------------

.param iside = 120n

xdut  inp inn s1 s2 da1 da2 db1 db2 0 split_pair
xdeg  s1 s2 vdd 0 degeneration_resistor
xdump db1x db2x vdd 0 dump_diodes
xm1   da1x o1 0 vdd 0 spmirror
xm2   da2x o2 0 vdd 0 spmirror

vdd  vdd  0 {vdd}
vinp inp  0 {vdd/2}
vinn inn  0 {vdd/2}
it1  s1   0 {iside}
it2  s2   0 {iside}
vo1  o1   0 {vdd/2}
vo2  o2   0 {vdd/2}

* current probes between the pair and its loads
va1  da1x da1 0
va2  da2x da2 0
vb1  db1x db1 0
vb2  db2x db2 0

.control
op
let ratio_m1 = i(vb1) / i(va1)
let ratio_m2 = i(vb2) / i(va2)
let vda1_mv = 1000 * v(da1)
let vdb1_mv = 1000 * v(db1)
let vds_gap_mv = 1000 * (v(da1) - v(db1))
print ratio_m1 ratio_m2 vda1_mv vdb1_mv vds_gap_mv
.endc

.end
