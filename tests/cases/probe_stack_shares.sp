share probe of the mirror's output stack at ff 85 C
* ----------------------------------------------------------------------------
* probe_stack_shares.sp
* Drain's share of a current drawn from one stack node
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.temp 85
.option gmin=1e-18 abstol=1e-15 reltol=1e-4

* ---------------------------------------------------------------- stack
* the 75 units of M14/M15 from VDD to OUT, their gate 59.4 mV below VDD as the
* mirror's diode holds it at the design's split current
xu1   n1   g vdd  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu2   n2   g n1   vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu3   n3   g n2   vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu4   n4   g n3   vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu5   n5   g n4   vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu6   n6   g n5   vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu7   n7   g n6   vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu8   n8   g n7   vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu9   n9   g n8   vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu10  n10  g n9   vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu11  n11  g n10  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu12  n12  g n11  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu13  n13  g n12  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu14  n14  g n13  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu15  n15  g n14  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu16  n16  g n15  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu17  n17  g n16  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu18  n18  g n17  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu19  n19  g n18  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu20  n20  g n19  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu21  n21  g n20  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu22  n22  g n21  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu23  n23  g n22  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu24  n24  g n23  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu25  n25  g n24  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu26  n26  g n25  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu27  n27  g n26  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu28  n28  g n27  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu29  n29  g n28  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu30  n30  g n29  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu31  n31  g n30  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu32  n32  g n31  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu33  n33  g n32  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu34  n34  g n33  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu35  n35  g n34  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu36  n36  g n35  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu37  n37  g n36  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu38  n38  g n37  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu39  n39  g n38  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu40  n40  g n39  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu41  n41  g n40  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu42  n42  g n41  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu43  n43  g n42  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu44  n44  g n43  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu45  n45  g n44  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu46  n46  g n45  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu47  n47  g n46  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu48  n48  g n47  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu49  n49  g n48  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu50  n50  g n49  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu51  n51  g n50  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu52  n52  g n51  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu53  n53  g n52  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu54  n54  g n53  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu55  n55  g n54  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu56  n56  g n55  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu57  n57  g n56  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu58  n58  g n57  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu59  n59  g n58  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu60  n60  g n59  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu61  n61  g n60  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu62  n62  g n61  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu63  n63  g n62  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu64  n64  g n63  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu65  n65  g n64  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu66  n66  g n65  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu67  n67  g n66  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu68  n68  g n67  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu69  n69  g n68  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu70  n70  g n69  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu71  n71  g n70  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu72  n72  g n71  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu73  n73  g n72  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu74  n74  g n73  vdd sg13_lv_pmos w=0.15u l=1u ng=1
xu75  out  g n74  vdd sg13_lv_pmos w=0.15u l=1u ng=1
vdd   vdd   0     1.2
vgs   vdd   g     0.0594
vout  out   0     0.6

* ---------------------------------------------------------------- draws
* 0.1 pA drawn from one node at a time; the share is the change of the drain's
* current over the drawn current
idraw10 n10 0 0
idraw37 n37 0 0
idraw70 n70 0 0
idraw74 n74 0 0

.control
set num_threads=1
op
print i(vout)
alter idraw10 dc = 1e-13
op
print i(vout)
alter idraw10 dc = 0
alter idraw37 dc = 1e-13
op
print i(vout)
alter idraw37 dc = 0
alter idraw70 dc = 1e-13
op
print i(vout)
alter idraw70 dc = 0
alter idraw74 dc = 1e-13
op
print i(vout)
.endc

.end
