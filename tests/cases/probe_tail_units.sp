tail probe of M5, M6 and M7
* ----------------------------------------------------------------------------
* probe_tail_units.sp
* Tail conductance and headroom of M6
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.option gmin=1e-18 abstol=1e-15 reltol=1e-4

* ---------------------------------------------------------------- units
* one tail unit is 12 series devices of 0.5/0.5 um
.subckt tail_unit d g s
XM1  d   g n1  0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM2  n1  g n2  0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM3  n2  g n3  0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM4  n3  g n4  0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM5  n4  g n5  0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM6  n5  g n6  0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM7  n6  g n7  0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM8  n7  g n8  0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM9  n8  g n9  0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM10 n9  g n10 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM11 n10 g n11 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM12 n11 g s   0 sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends

.subckt tail_five d g s
X1 d g s tail_unit
X2 d g s tail_unit
X3 d g s tail_unit
X4 d g s tail_unit
X5 d g s tail_unit
.ends

* ---------------------------------------------------------------- M5 diode, 25 units
X5_1 nbias nbias 0 tail_five
X5_2 nbias nbias 0 tail_five
X5_3 nbias nbias 0 tail_five
X5_4 nbias nbias 0 tail_five
X5_5 nbias nbias 0 tail_five

* ---------------------------------------------------------------- M6 and M7 tails, 3 units each
X6_1 d6 nbias 0 tail_unit
X6_2 d6 nbias 0 tail_unit
X6_3 d6 nbias 0 tail_unit
X7_1 d7 nbias 0 tail_unit
X7_2 d7 nbias 0 tail_unit
X7_3 d7 nbias 0 tail_unit

* ---------------------------------------------------------------- bench
vdd   vdd 0     1.2
ibias vdd nbias 1u
vd6   d6  0     0.6
vd7   d7  0     0.5

.control
* ---------------------------------------------------------------- drain sweep
dc vd6 0 0.8 0.01
let i6 = -i(vd6)
let g6 = deriv(i6)
meas dc m_i600 find i6 at=0.6
meas dc m_i300 find i6 at=0.3
meas dc m_i250 find i6 at=0.25
meas dc m_gmax max g6 from=0.3 to=0.6
meas dc m_vg5 find v(nbias) at=0.6

* ---------------------------------------------------------------- figures
let i6_na     = 1e9 * m_i600
let g_tail_ns = 1e9 * m_gmax
let g_mean_ns = 1e9 * (m_i600 - m_i300) / 0.3
let droop_pct = 100 * (1 - m_i250 / m_i600)
let vg5_v     = m_vg5
echo "i6_na = $&i6_na"
echo "g_tail_ns = $&g_tail_ns"
echo "g_mean_ns = $&g_mean_ns"
echo "droop_pct = $&droop_pct"
echo "vg5_v = $&vg5_v"
.endc

.end
