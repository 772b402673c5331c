* ----------------------------------------------------------------------------
* pmos_sizes.spice
* PMOS rows at the ends of the size range, drawer test case
* ----------------------------------------------------------------------------

.subckt pmos_sizes Q P1 VDD VSS
XDB1 VDD VDD VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1
XDB2 VDD VDD VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1
XL1 P1 Q VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
XL2 P1 Q VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
XD1 VSS P1 P1 VDD sg13_lv_pmos w=5u l=2u ng=1
XDT1 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XDT2 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XDT3 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
.ends pmos_sizes
