headroom bench of the low-gm OTA over VDD 1.2, 1.08 and 1.0 V
* ----------------------------------------------------------------------------
* headroom.sp
* Pair-drain headroom and gm over the supply range
* ----------------------------------------------------------------------------

* the typical node set, which follows VDD through the parameter vdd
.include $ROOT/benches/nodeset.inc

xdut  vdd 0 inp inn out ibias sel300 lowgm_ota
vsup  top    0     {vdd}
esup  vdd    top   drop 0 1
vmid  half   0     {vdd/2}
emid  mid    half  drop 0 0.5
vsel  sel300 0     0
vout  out    mid   0
ibias vdd    ibias 1u
but   ut     0     v = 8.617333e-5 * (temper + 273.15)

* ---------------------------------------------------------------- walk
* s walks the differential input d and the supply from one operating point at zero
* input and the corner's VDD. It steps d +-10 mV for gm (s 0.01, 0.03), lowers VDD in
* 20 mV steps to 1.08 V (s 0.10) and to 1.0 V (s 0.18), and takes the gm steps again
* at each. The walk carries its solution down the supply, since a fresh operating point
* at each supply cost about 20 s of gmin stepping away from the typical corner. VDD is
* vsup plus drop, and the input's common mode mid is vmid plus half of it. drop is zero
* at s = 0, so source stepping ramps both as it ramps every other source. A mid that
* followed v(vdd) directly sent the operating point at ff_cold into the transient
* fallback. The edges of the linear range are the linearity bench's, whose walk
* passes them.
vs    s      0     0
bd    d      0     v = pwl(v(s), 0,0, 0.01,0.01, 0.02,0, 0.03,-0.01, 0.04,0,
+                              0.10,0, 0.11,0.01, 0.12,0, 0.13,-0.01, 0.14,0, 0.18,0, 0.19,0.01, 0.20,0, 0.21,-0.01, 0.22,0)
bdrop drop   0     v = pwl(v(s), 0,0, 0.04,0, 0.10,{1.08 - vdd}, 0.14,{1.08 - vdd}, 0.18,{1.0 - vdd}, 0.22,{1.0 - vdd})
einp  inp    mid   d 0 0.5
einn  inn    mid   d 0 -0.5

* benches/headroom.py reads the walk and prints the figures
.control
set wr_singlescale
set wr_vecnames
dc vs 0 0.22 0.01
wrdata headroom.txt v(vdd) v(ut) i(vout) v(xdut.x1) v(xdut.s1) v(xdut.x2) v(xdut.s2) v(xdut.db1) v(xdut.db2) v(xdut.da1) v(xdut.da2)
.endc

.end
