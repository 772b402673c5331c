dump diode probe of MD1
* ----------------------------------------------------------------------------
* probe_dump_diode.sp
* Source-drain voltage of the MD1 dump diode
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.option gmin=1e-18 abstol=1e-15 reltol=1e-4

* 60 of the 61 units of one side at 120 nA
.param idump = {120n * 60 / 61}

* ---------------------------------------------------------------- MD1, 8 series units
XMD1_1 n1    drain vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMD1_2 n2    drain n1  vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMD1_3 n3    drain n2  vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMD1_4 n4    drain n3  vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMD1_5 n5    drain n4  vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMD1_6 n6    drain n5  vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMD1_7 n7    drain n6  vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMD1_8 drain drain n7  vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* ---------------------------------------------------------------- bench
vdd   vdd   0 1.2
idump drain 0 {idump}

.control
* ---------------------------------------------------------------- VDD 1.2 V
op
let vsd_v    = v(vdd) - v(drain)
let vdrain_v = v(drain)
echo "vsd_v = $&vsd_v"
echo "vdrain_v = $&vdrain_v"

* ---------------------------------------------------------------- VDD 1.0 V
alter vdd dc = 1.0
op
let vdrain_10_v = v(drain)
echo "vdrain_10_v = $&vdrain_10_v"
.endc

.end
