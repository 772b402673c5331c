* ----------------------------------------------------------------------------
* nmos_short.spice
* NMOS rows of the shortest gate, drawer test case
* ----------------------------------------------------------------------------

.subckt nmos_short A B Y Z VSS
XDN1 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN2 Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN3 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN4 Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDN2 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDW1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XW1 Z B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XW2 Z A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XW3 Z B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XW4 Z A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDW2 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends nmos_short
