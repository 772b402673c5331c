* ----------------------------------------------------------------------------
* nmos_pairs.spice
* Two NMOS pairs between dummy rows, drawer test case
* ----------------------------------------------------------------------------

.subckt nmos_pairs INP INN DA DB S VSS
XDB1 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDB2 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDB3 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDB4 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDB5 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDB6 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDB7 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XIA1 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XA1 DA INP S VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XA2 DA INP S VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XB1 DB INN S VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XB2 DB INN S VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XIA2 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XIB1 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XB3 DB INN S VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XA3 DA INP S VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XA4 DA INP S VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XB4 DB INN S VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XIB2 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDT1 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDT2 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDT3 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDT4 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDT5 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDT6 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDT7 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends nmos_pairs
