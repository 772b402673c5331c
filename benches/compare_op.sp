compare bench of the gm-C cell, operating point from the typical node set with OUT held
* ----------------------------------------------------------------------------
* compare_op.sp
* Operating point of the gm-C cell as node voltages
* ----------------------------------------------------------------------------

xdut  vdd 0 inp out ibias sel300 gmc_cell
vdd   vdd    0     {vdd}
vinp  inp    0     {vdd/2}
vsel  sel300 0     0
ibias vdd    ibias 1u

* Hold OUT at INP, since with OUT free every stepping method fails at tt_cold, ss_cold and
* sf_cold. The held state lies within the offset of the free one.
vhold out    inp   0

.control
set num_threads=1
* a transient op is no DC solution, and here it could only hide a failed op
optran 1 1 1 0 10u 0
op
* the compare rewrites these .ic lines as the .nodeset of the later decks
wrnodev op_nodes.ic
let hold_pa = 1e12 * i(vhold)
print hold_pa
.endc

.end
