* ----------------------------------------------------------------------------
* nmos_chain.spice
* Six series NMOS units over two rows, drawer test case
* ----------------------------------------------------------------------------

.subckt nmos_chain G OUT VSS
XC1 n1 G VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
XC2 n2 G n1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XC3 MID G n2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XC4 n4 G OUT VSS sg13_lv_nmos w=0.15u l=10u ng=1
XC5 n3 G n4 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XC6 MID G n3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
.ends nmos_chain
