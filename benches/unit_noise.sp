drain current noise of one 0.5/0.5 um unit of each device
* ----------------------------------------------------------------------------
* unit_noise.sp
* Direct .noise run of single units
* ----------------------------------------------------------------------------

* a noise-free CCVS reads each drain current as one volt per ampere
vgn gn 0 dc 0.33 ac 1
vdn dn 0 0.6
vmn dn dnm 0
hn  outn 0 vmn 1
xn  dnm gn 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1

* the split unit at 16.6 nA, at the VGS that tests/cases/probe_unit_vgs.sp finds
vgw gw 0 dc 0.1720079 ac 1
vdw dw 0 0.6
vmw dw dwm 0
hw  outw 0 vmw 1
xw  dwm gw 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1

vgp gp 0 dc -0.36 ac 1
vdp dp 0 -0.6
vmp dp dpm 0
hp  outp 0 vmp 1
xp  dpm gp 0 0 sg13_lv_pmos w=0.5u l=0.5u ng=1

.control
op
let n_id = @n.xn.nsg13_lv_nmos[ide]
let n_gm = @n.xn.nsg13_lv_nmos[gm]
let p_id = @n.xp.nsg13_lv_pmos[ide]
let p_gm = @n.xp.nsg13_lv_pmos[gm]
let w_id = @n.xw.nsg13_lv_nmos[ide]
let w_gm = @n.xw.nsg13_lv_nmos[gm]
print n_id n_gm p_id p_gm w_id w_gm

noise v(outn) vgn dec 1 1 1e7
setplot noise1
let s = onoise_spectrum * onoise_spectrum
let n_s_1hz = s[0]
let n_s_10hz = s[1]
let n_s_100hz = s[2]
let n_s_white = (1e7 * s[7] - 1e6 * s[6]) / 9e6
print n_s_1hz n_s_10hz n_s_100hz n_s_white
destroy all

noise v(outp) vgp dec 1 1 1e7
setplot noise1
let s = onoise_spectrum * onoise_spectrum
let p_s_1hz = s[0]
let p_s_10hz = s[1]
let p_s_100hz = s[2]
let p_s_white = (1e7 * s[7] - 1e6 * s[6]) / 9e6
print p_s_1hz p_s_10hz p_s_100hz p_s_white
destroy all

noise v(outw) vgw dec 1 1 1e7
setplot noise1
let s = onoise_spectrum * onoise_spectrum
let w_s_1hz = s[0]
let w_s_10hz = s[1]
let w_s_100hz = s[2]
let w_s_white = (1e7 * s[7] - 1e6 * s[6]) / 9e6
print w_s_1hz w_s_10hz w_s_100hz w_s_white
.endc

.end
