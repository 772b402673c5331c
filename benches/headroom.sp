headroom bench of the low-gm OTA over VDD 1.2, 1.08 and 1.0 V
* ----------------------------------------------------------------------------
* headroom.sp
* Pair-drain headroom and gm over the supply range
* ----------------------------------------------------------------------------

* the typical node set, which follows VDD through the parameter vdd
.include $ROOT/benches/nodeset.inc

xdut  vdd 0 inp inn out ibias sel300 lowgm_ota
vdd   vdd    0     {vdd}
vmid  mid    0     {vdd/2}
vsel  sel300 0     0
vout  out    mid   0
ibias vdd    ibias 1u
but   ut     0     v = 8.617333e-5 * (temper + 273.15)

* ---------------------------------------------------------------- walks
* s walks the differential input d from the operating point at zero input. It steps
* +-10 mV for gm (s 0.01, 0.03), runs to the edges of the 0.6 V linear range, +0.3 V
* at s 0.10 and -0.3 V at s 0.22, and comes back. The lower supplies take the gm
* steps alone, each after alterparam, so that the node set follows the supply; a
* supply swept inside one walk left the operating point without a solution.
vs    s      0     0
bd    d      0     v = pwl(v(s), 0,0, 0.01,0.01, 0.02,0, 0.03,-0.01, 0.04,0, 0.10,0.3, 0.16,0, 0.22,-0.3, 0.28,0)
einp  inp    mid   d 0 0.5
einn  inn    mid   d 0 -0.5

* benches/headroom.py reads the three walks and prints the figures
.control
set wr_singlescale
set wr_vecnames
dc vs 0 0.28 0.01
wrdata headroom_1v2.txt v(vdd) v(ut) i(vout) v(xdut.x1) v(xdut.s1) v(xdut.x2) v(xdut.s2) v(xdut.db1) v(xdut.db2) v(xdut.da1) v(xdut.da2)
alterparam vdd = 1.08
reset
dc vs 0 0.04 0.01
wrdata headroom_1v08.txt v(vdd) v(ut) i(vout) v(xdut.x1) v(xdut.s1) v(xdut.x2) v(xdut.s2) v(xdut.db1) v(xdut.db2) v(xdut.da1) v(xdut.da2)
alterparam vdd = 1.0
reset
dc vs 0 0.04 0.01
wrdata headroom_1v0.txt v(vdd) v(ut) i(vout) v(xdut.x1) v(xdut.s1) v(xdut.x2) v(xdut.s2) v(xdut.db1) v(xdut.db2) v(xdut.da1) v(xdut.da2)
.endc

.end
