study bench of the front end, operating point as node voltages
* ----------------------------------------------------------------------------
* study_frontend_op.sp
* Front-end node voltages at zero input
* ----------------------------------------------------------------------------

* the split drains held as in study_offset.sp
.param vda = {vdd - 0.25}

xdut  vdd 0 mid mid da1 da2 ibias study_frontend
vdd   vdd    0     {vdd}
vda1  da1    0     {vda}
vda2  da2    0     {vda}
ibias vdd    ibias 1u
vmid  mid    0     {vdd/2}

.control
set num_threads=1
* a transient op is no DC solution, and here it could only hide a failed op
optran 1 1 1 0 10u 0
op
* the study reads these .ic lines for the node table and as the .nodeset of the sweep
wrnodev study_nodes.ic
let split_na = 1e9 * (i(vda2) - i(vda1))
print split_na
.endc

.end
