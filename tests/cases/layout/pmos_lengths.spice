* ----------------------------------------------------------------------------
* pmos_lengths.spice
* PMOS load and stack of two gate lengths, drawer test case
* ----------------------------------------------------------------------------

.subckt pmos_lengths B IN OUT SPARE VDD VSS
XD1 VDD VDD VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XL1 X B VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XL2 X B VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XD2 VDD VDD VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XS1 OUT IN X VDD sg13_lv_pmos w=0.15u l=4u ng=1
XS2 OUT IN X VDD sg13_lv_pmos w=0.15u l=4u ng=1
.ends pmos_lengths
