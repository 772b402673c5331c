output mirror probe of M16 and M17
* ----------------------------------------------------------------------------
* probe_output_mirror.sp
* Ratio and headroom of the lifted output mirror
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.option gmin=1e-18 abstol=1e-15 reltol=1e-4

* ---------------------------------------------------------------- mirror stacks
* one stack is 240 series devices of 0.3/0.13 um, built as 20 groups of 12
.subckt mirror_twelve d g s
XM1  d   g n1  0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2  n1  g n2  0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3  n2  g n3  0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4  n3  g n4  0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XM5  n4  g n5  0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XM6  n5  g n6  0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XM7  n6  g n7  0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XM8  n7  g n8  0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XM9  n8  g n9  0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XM10 n9  g n10 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XM11 n10 g n11 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XM12 n11 g s   0 sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt mirror_stack d g s
X1  d   g n1  mirror_twelve
X2  n1  g n2  mirror_twelve
X3  n2  g n3  mirror_twelve
X4  n3  g n4  mirror_twelve
X5  n4  g n5  mirror_twelve
X6  n5  g n6  mirror_twelve
X7  n6  g n7  mirror_twelve
X8  n7  g n8  mirror_twelve
X9  n8  g n9  mirror_twelve
X10 n9  g n10 mirror_twelve
X11 n10 g n11 mirror_twelve
X12 n11 g n12 mirror_twelve
X13 n12 g n13 mirror_twelve
X14 n13 g n14 mirror_twelve
X15 n14 g n15 mirror_twelve
X16 n15 g n16 mirror_twelve
X17 n16 g n17 mirror_twelve
X18 n17 g n18 mirror_twelve
X19 n18 g n19 mirror_twelve
X20 n19 g s   mirror_twelve
.ends

X16 in  g lift mirror_stack
X17 out g lift mirror_stack

* ---------------------------------------------------------------- level shift and lift
* keep MF at 0.15/2.25 um, since its gate current lands on IN and changes
* sign with length (-17 fA at ff 85 C, +144 fA at fs 85 C, 2.2 pA in)
XMF   vdd  in    g    0 sg13_lv_nmos w=0.15u l=2.25u ng=1
XMB_1 g    nbias lift 0 sg13_lv_nmos w=0.5u  l=0.5u  ng=1
XMB_2 g    nbias lift 0 sg13_lv_nmos w=0.5u  l=0.5u  ng=1
XMB_3 g    nbias lift 0 sg13_lv_nmos w=0.5u  l=0.5u  ng=1
XMB_4 g    nbias lift 0 sg13_lv_nmos w=0.5u  l=0.5u  ng=1
XML   lift lift  0    0 sg13_lv_nmos w=0.5u  l=0.5u  ng=1

* ---------------------------------------------------------------- bias diode, bench element
* 25 units like M5, each 12 series devices of 0.5/0.5 um
.subckt bias_unit d g s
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

.subckt bias_five d g s
X1 d g s bias_unit
X2 d g s bias_unit
X3 d g s bias_unit
X4 d g s bias_unit
X5 d g s bias_unit
.ends

XN_1 nbias nbias 0 bias_five
XN_2 nbias nbias 0 bias_five
XN_3 nbias nbias 0 bias_five
XN_4 nbias nbias 0 bias_five
XN_5 nbias nbias 0 bias_five

* ---------------------------------------------------------------- bench
vdd   vdd 0     1.2
ibias vdd nbias 1u
iin   vdd in    18.2p
vout  out 0     0.6

* thermal voltage as a node, since temper is not a vector in .control
but   ut  0     v = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19

.control
* ---------------------------------------------------------------- 18.2 pA in
op
let ratio_18    = -i(vout) / 18.2e-12
let vin_lift_18 = v(in) - v(lift)
let vlift_18    = v(lift)
let vg_lift_18  = v(g) - v(lift)
let vds16_ut_18 = (v(in) - v(lift)) / v(ut)
let vin_18      = v(in)
echo "ratio_18 = $&ratio_18"
echo "vin_lift_18 = $&vin_lift_18"
echo "vlift_18 = $&vlift_18"
echo "vg_lift_18 = $&vg_lift_18"
echo "vds16_ut_18 = $&vds16_ut_18"
echo "vin_18 = $&vin_18"

* ---------------------------------------------------------------- 2.2 pA in
alter iin dc = 2.2p
op
let ratio_2    = -i(vout) / 2.2e-12
let vin_lift_2 = v(in) - v(lift)
let vlift_2    = v(lift)
let vg_lift_2  = v(g) - v(lift)
let vds16_ut_2 = (v(in) - v(lift)) / v(ut)
let vin_2      = v(in)
echo "ratio_2 = $&ratio_2"
echo "vin_lift_2 = $&vin_lift_2"
echo "vlift_2 = $&vlift_2"
echo "vg_lift_2 = $&vg_lift_2"
echo "vds16_ut_2 = $&vds16_ut_2"
echo "vin_2 = $&vin_2"
.endc

.end
