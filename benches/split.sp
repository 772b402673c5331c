split bench of the cascode splitter at its real drain voltages
* ----------------------------------------------------------------------------
* split.sp
* Split ratio at the cascode drains with the OTA's loads
* ----------------------------------------------------------------------------

.param ibias = 1u

* The OTA's typical node set on the nodes that this bench shares with it. Without it
* each operating point took gmin stepping, 10 to 43 s, at every corner.
.include $ROOT/benches/split_nodeset.inc

* ---------------------------------------------------------------- front end
* The front end is wired as in the OTA.  The tails are the real tail_bias on
* Ibias, and VCAS comes from the supply bias on the same line, so VCAS and the
* tail current follow the corner and the supply as they do in the OTA. Each cell
* keeps its instance name in the OTA, which the node set's names follow.
xtail          ibias s1   s2  0 tail_bias
xpair          inp   inn  s1  s2 x1 x2 x1 x2 0 split_pair
xdegeneration  s1    s2   vdd 0 degeneration_resistor
xcascode       x1    x2   da1 da2 db1 db2 vcas 0 cascode_splitter
xbias_replica  dbr   vcas vdd 0 bias_dump_replica
xbias_cascode  vcas  dbr  ibias 0 bias_cascode_replica
xdump          db1x  db2x vdd 0 dump_diodes
xmirror1       da1x  o1   0   vdd 0 spmirror
xmirror2       da2x  o2   0   vdd 0 spmirror

vdd   vdd  0    {vdd}
iin   vdd  ibias {ibias}
vinp  inp  0    {vdd/2}
vinn  inn  0    {vdd/2}
vo1   o1   0    {vdd/2}
vo2   o2   0    {vdd/2}

* current probes between the cascode drains and their loads
va1   da1x da1  0
va2   da2x da2  0
vb1   db1x db1  0
vb2   db2x db2  0

.control
op
let ratio_m1     = i(vb1) / i(va1)
let ratio_m2     = i(vb2) / i(va2)
let vx1_mv       = 1000 * v(x1)
let vda1_mv      = 1000 * v(da1)
let vdb1_mv      = 1000 * v(db1)
let vcas_mv      = 1000 * v(vcas)
let db_over_x_mv = 1000 * (v(db1) - v(x1))
print ratio_m1 ratio_m2 vx1_mv vda1_mv vdb1_mv vcas_mv db_over_x_mv
.endc

.end
