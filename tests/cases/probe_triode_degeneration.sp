degeneration probe of gate-driven M3 and M4
* ----------------------------------------------------------------------------
* probe_triode_degeneration.sp
* Pair gm and linear span, Krummenacher M3 and M4
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.option gmin=1e-18 abstol=1e-15 reltol=1e-4

* ---------------------------------------------------------------- input pair
* one half is 61 parallel units of 0.5/0.5 um, built as 6 groups of 10 and one
.subckt pair_ten d g s
XM1  d g s 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM2  d g s 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM3  d g s 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM4  d g s 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM5  d g s 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM6  d g s 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM7  d g s 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM8  d g s 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM9  d g s 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM10 d g s 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends

.subckt pair_half d g s
X1  d g s pair_ten
X2  d g s pair_ten
X3  d g s pair_ten
X4  d g s pair_ten
X5  d g s pair_ten
X6  d g s pair_ten
XM1 d g s 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends

X1 d1 inp s1 pair_half
X2 d2 inn s2 pair_half

* ---------------------------------------------------------------- degeneration, 1 unit each
XM3_1 s1 inp s2 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
XM4_1 s2 inn s1 0 sg13_lv_nmos w=0.5u l=0.5u ng=1

* ---------------------------------------------------------------- bench
i6    s1  0  120n
i7    s2  0  120n
vd1   d1  0  0.7
vd2   d2  0  0.7
vcm   cm  0  0.6
vdiff dm  0  0
einp  inp cm dm 0  0.5
einn  inn cm dm 0 -0.5

.control
* ---------------------------------------------------------------- differential sweep
dc vdiff -0.3 0.3 0.001
let idiff   = i(vd2) - i(vd1)
let slope   = deriv(idiff)
let centre  = 300
let gm_zero = slope[centre]

* ---------------------------------------------------------------- span within 20 % of the slope at zero
let upper = centre
while upper < length(slope) - 1
  if abs(slope[upper + 1] / gm_zero - 1) > 0.2
    break
  end
  let upper = upper + 1
end
let lower = centre
while lower > 0
  if abs(slope[lower - 1] / gm_zero - 1) > 0.2
    break
  end
  let lower = lower - 1
end

* ---------------------------------------------------------------- figures
let gm_ns      = 1e9 * gm_zero
let span_v     = (upper - lower) * 0.001
let lower_v    = (lower - centre) * 0.001
let upper_v    = (upper - centre) * 0.001
let edge_ratio = slope[upper + 1] / gm_zero
let ratio_40mv = slope[centre + 40] / gm_zero
echo "gm_ns = $&gm_ns"
echo "span_v = $&span_v"
echo "lower_v = $&lower_v"
echo "upper_v = $&upper_v"
echo "edge_ratio = $&edge_ratio"
echo "ratio_40mv = $&ratio_40mv"
.endc

.end
