* ----------------------------------------------------------------------------
* nmos_sizes.spice
* NMOS rows at the ends of the size range, drawer test case
* ----------------------------------------------------------------------------

.subckt nmos_sizes G1 G2 G3 D1 D2 D3 VSS
XQ1 D1 G1 VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XQ2 D1 G1 VSS VSS sg13_lv_nmos w=10u l=10u ng=1
XW1 D1 G2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW2 D2 G1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN1 D2 G2 VSS VSS sg13_lv_nmos w=0.29u l=0.13u ng=1
XDN1 VSS VSS VSS VSS sg13_lv_nmos w=0.29u l=0.13u ng=1
XS1 D1 G1 n1 VSS sg13_lv_nmos w=2u l=0.5u ng=1
XS2 D2 G2 n1 VSS sg13_lv_nmos w=2u l=0.5u ng=1
XT1 D3 G3 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
.ends nmos_sizes
