..
   ----------------------------------------------------------------------------
   blocks.rst
   Datasheet of the low-gm OTA's blocks
   ----------------------------------------------------------------------------

=====================================
Low-gm OTA: blocks and design point
=====================================

1 Design
========

The low-gm OTA of the architecture, section 1.2, is built from twelve block
cells, two of which are the candidates of the degeneration, two the forms of
the cascode and three the drawn forms of the cascode gate bias. Each is a typed dataclass in ``src/arlen_sizer/blocks/`` that writes
its SPICE netlist with one instance per unit, a floorplan that the layout
drawer turns into GDS, and a LEF abstract read back from that GDS. The cells
are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 16 12 50

   * - Cell
     - Devices
     - Units
     - Function
   * - ``tail_bias``
     - M5, M6, M7
     - 62
     - bias diode on NB and the two tail sources, k · Ibias each
   * - ``split_pair``
     - M1a/b, M2a/b
     - 122
     - input pair of 61 units a side, one unit a side to the mirrors
   * - ``cascode_pair``
     - MC1A/B, MC2A/B
     - 122
     - weak-inversion cascode on the pair's four drain nets
   * - ``cascode_splitter``
     - MC1A/B, MC2A/B
     - 122
     - common-gate splitter of 61 units a side on the joined pair drains
   * - ``bias_dump_replica``
     - MRD, MRP
     - 9
     - PMOS part of the supply bias: a diode at the dump units' density below
       VDD on DBR, and the pull-up that feeds VCAS from its gate line
   * - ``bias_cascode_replica``
     - MRC, MRS
     - 30
     - NMOS part of the supply bias: a diode of 24 cascode units from VCAS
       onto DBR, and the sink of three tail stacks on DBR
   * - ``bias_diode``
     - MCB
     - 1
     - the fixed bias diode on the IBIAS line above M5, kept as the recorded
       form
   * - ``dump_diodes``
     - MD1, MD2
     - 16
     - PMOS diodes that take the current of the 60 dumped units a side
   * - ``degeneration_resistor``
     - M3/M4
     - 19
     - fixed-gate MOS resistor between the pair's sources, gate on VDD
   * - ``degeneration_triode``
     - M3, M4
     - 2
     - the reference's gate-driven triode devices, kept as a recorded attempt
   * - ``spmirror``
     - M10 to M15
     - 88
     - series-parallel PMOS mirror, 1/900 or 1/300 (its own datasheet)
   * - ``output_mirror``
     - M16, M17, M16E, M17E
     - 486
     - NMOS output mirror with a lifted source and a level-shifted diode,
       each stack ending in a drain-end unit of its own size

``lowgm_ota`` joins the blocks in a hierarchical netlist, and ``gmc_cell``
closes its loop onto a ``cap_cmim``. Both are written as SPICE only, since
the whole OTA is laid out in a later step. ``bias_source_replica``, the
second candidate of the supply-following bias, holds NMOS and PMOS units in
one cell and is a schematic only (section 3.7). The instances of ``lowgm_ota``
are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 20 26 54

   * - Instance
     - Cell
     - Nets, in port order
   * - Xtail
     - ``tail_bias``
     - IBIAS S1 S2 VSS
   * - Xpair
     - ``split_pair``
     - INP INN S1 S2 X1 X2 X1 X2 VSS, or INP INN S1 S2 XA1 XA2 XB1 XB2 VSS
   * - Xdegeneration
     - the chosen candidate
     - S1 S2 VDD VSS, or S1 S2 INP INN VSS
   * - Xcascode
     - the chosen form
     - X1 X2 DA1 DA2 DB1 DB2 VCAS VSS, or XA1 XA2 XB1 XB2 DA1 DA2 DB1 DB2 VCAS VSS
   * - Xbias_replica
     - ``bias_dump_replica``
     - DBR VCAS VDD VSS
   * - Xbias_cascode
     - ``bias_cascode_replica``
     - VCAS DBR IBIAS VSS
   * - Xdump
     - ``dump_diodes``
     - DB1 DB2 VDD VSS
   * - Xmirror1
     - ``spmirror``
     - DA1 OUT SEL300 VDD VSS
   * - Xmirror2
     - ``spmirror``
     - DA2 MO2 SEL300 VDD VSS
   * - Xoutput
     - ``output_mirror``
     - MO2 OUT IBIAS VDD VSS

The first alternative of Xpair and Xcascode is the splitter form, which the
design point chooses, and the second the pair form. The table gives the
supply form of the cascode bias, which the design point chooses. Ibias
enters the M5 diode on the IBIAS pin, and the tails, the output mirror's sink
and the bias sink MRS take their gate from it. In the diode form, which the
fault ``bias_fixed_from_vss`` puts back, Ibias first passes the bias diode
MCB (``Xbias IBIAS NB VSS bias_diode``), so that IBIAS is the cascode gate
line and the M5 diode sits on NB.

A rise of INP raises the M1 side's current, which the first mirror sources
into OUT, while the second mirror's current is sunk from OUT through the
output mirror. OUT therefore rises with INP, and ``gmc_cell`` ties OUT to INN
for negative feedback.

1.1 Ports
---------

The ports of the block cells are given in the next table. VSS is the
substrate tie of every cell. In the PMOS cells VDD is also the NWell.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Cell
     - Ports
   * - ``tail_bias``
     - IBIAS (M5 gate and drain, on NB in the OTA), S1 (M6 drain), S2 (M7 drain), VSS
   * - ``split_pair``
     - INP, INN, S1, S2, DA1, DA2 (M1a, M2a drains), DB1, DB2 (M1b, M2b drains), VSS
   * - ``cascode_pair``
     - XA1, XA2, XB1, XB2 (sources), DA1, DA2, DB1, DB2 (drains), VCAS, VSS
   * - ``cascode_splitter``
     - X1, X2 (sources), DA1, DA2, DB1, DB2 (drains), VCAS, VSS
   * - ``bias_dump_replica``
     - DBR (MRD gate and drain, MRP gate), VCAS (MRP drain), VDD, VSS
   * - ``bias_cascode_replica``
     - VCAS (MRC gate and drain), DBR (MRC source, MRS drain), NB (MRS gate, on IBIAS in the OTA), VSS
   * - ``bias_diode``
     - VCAS (MCB gate and drain), NB (MCB source, the M5 diode), VSS
   * - ``dump_diodes``
     - DB1, DB2, VDD, VSS
   * - ``degeneration_resistor``
     - S1, S2, VDD (the resistor's gate), VSS
   * - ``degeneration_triode``
     - S1, S2, INP (M3 gate), INN (M4 gate), VSS
   * - ``output_mirror``
     - IN (M16 drain), OUT (M17 drain), NBIAS (the sink's gate, on NB in the OTA), VDD, VSS

2 Design point
==============

The design point is ``designs/lowgm_ota.toml``. It is hand-sized from the
probes of section 3 and says so in its ``generator`` entry, because the tool's
own sizing does not exist yet. Every length, current and capacitance in it is
written with its unit, for example ``"0.5 um"`` or ``"1 uA"``, and ``pint``
turns it into an SI float as it is read. ``arlen-sizer show`` prints the
point with units again.

The tail ratio k is 3/25 = 0.12, the 120 nA per side at which the design
review (section 3.1) found the fixed-gate pair's slope within 20 % over
±0.5 V at five corners and the split pair's offset σ at 0.14 V. The currents
that follow from it are given in the next table, as ``arlen-sizer show``
printed them.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Hand value
   * - Ibias
     - 1 µA
     - 
   * - Current per side, k · Ibias
     - 120 nA
     - 3/25 · 1 µA
   * - Split unit current
     - 1.967 nA
     - 120 nA / 61
   * - Output branch current
     - 2.186 pA
     - 120 nA / 61 / 900
   * - gm-C capacitor
     - 1.998 pF
     - 36.5 µm · 36.5 µm · 1.5 fF/µm²

The tail bench of section 5 gives 120.11 nA per side at typical on the
extracted netlist, 0.09 % above k · Ibias, and 118.65 to 122.46 nA over the
corners. ``tests/test_design.py`` holds the printed currents to the hand
values.

2.1 Validation
--------------

Each dataclass checks its fields when it is built, and the reader checks the
file. A bad entry stops the command with exit code 2 and a message that names
the field, the value and what is allowed, such as
``[pair] units = 7 is below 8; allowed 8 or more``. The checks are listed in
the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Entry
     - Allowed
   * - unit w, l
     - the model's range, W 0.15 to 10 µm and L 0.13 to 10 µm, on the 5 nm grid
   * - unit model
     - the block's own device, NMOS or PMOS
   * - counts of units, stacks and rows
     - whole numbers of 1 or more
   * - ota.ibias
     - 1 to 10 µA, the specification's range
   * - tail.tail_stacks
     - at most tail.bias_stacks, so that k is at most 1
   * - pair.units, pair.split
     - at least 8 units, and at most units / 4 split units
   * - design.degeneration
     - ``resistor`` or ``triode``
   * - design.cascode
     - ``pair`` or ``splitter``, both sections ``[cascode.pair]`` and ``[cascode.splitter]`` given
   * - cascode unit
     - an NMOS unit, with units and split taken from ``[pair]``
   * - design.bias
     - ``diode``, ``supply`` or ``source``, all three sections ``[bias.diode]``, ``[bias.supply]`` and ``[bias.source]`` given
   * - mirror.drain_end, output.drain_end
     - a PMOS and an NMOS unit; the mirror's array draws only a drain end of its own unit's size
   * - mirror.series, output.length
     - at least 2, so that each stack has units below its drain end
   * - gmc.capacitor_w, capacitor_l
     - at least 1.14 µm each and at most 8 pF in all, one ``cap_cmim`` PCell
   * - mirror
     - parallel a multiple of 12, parallel × series equal to scale
   * - any quantity
     - a number with a unit of the right dimension, finite

An unknown section or key, a missing key, a bare number where a quantity is
due and a file that is not TOML are refused as well.

3 Sizing
========

3.1 Tail
--------

M5, M6 and M7 are stacks of two NMOS units of 0.15/4 µm, 25 stacks in the
diode and 3 in each tail. Finding 1.3 of the design review asks for a tail
conductance of at most a tenth of the pair's gm, which is 30 nS against the
302 nS of the architecture, section 1.5. At 120 nA that needs an Early
voltage of 4 V. The stacks give 13.6 to 15.5 nS over the corners after
extraction, an Early voltage near 8 V. M6 keeps 96.2 % of its current at
0.25 V against 0.6 V, the room that VDD 1.0 V leaves the tail (the
architecture, section 1.7). The M5 gate sits at 183 mV (ff_hot) to 393 mV
(ss_cold), in weak inversion. The probe ``tests/cases/probe_tail_units.sp``
compared other units at the same k. Twelve series units of 0.5/0.5 µm gave
11.1 to 12.0 nS for 93 µm² of gate, against 37.2 µm² here.

3.2 Split pair and dump diodes
------------------------------

The pair keeps the reference's 0.5/0.5 µm unit, 61 a side. The gate area on
INN is 15.25 µm², for which the design review's probe gave at most 0.57 pA
with the drains near 0.7 V. A larger unit would raise that current in
proportion.

MD1 and MD2 are eight parallel PMOS units of 0.5/0.5 µm a side, one unit
to a stack. The earlier point had one stack of eight series units, whose
drain sat at 0.64 to 0.79 V over the corners in the probe
``tests/cases/probe_dump_diode.sp``. That was below the cascode's source X
of section 3.3, which sits at 0.59 to 0.85 V. The dump drain DB must stay
above X by at least 0.1 V at ss, -20 °C, so that the cascode's dump units
stay saturated. Eight parallel units lift DB to about VDD - 0.3 V at
typical, and the split bench's DB1 is given for each corner in section 3.3.
At ss_cold DB1 lies 48 mV above X1 and at ss_hot 60 mV, short of the 0.1 V
(section 6).

Without the cascode, the M1a drain sat one mirror-diode voltage below VDD
and the M1b drains 0.23 to 0.34 V lower. The split bench then gave a ratio
of 39.6 to 44.9 against 60 by unit count, the Vds effect of finding 1.3.

3.3 Cascode
-----------

The cascode MC1, MC2 of the architecture, section 1.9, holds the pair drains
near 0.7 V. It has 61 NMOS units of 0.5/0.5 µm a side, with the gates on
VCAS and the bulk on VSS, and it comes in two forms that differ in where the
split is made. The forms are given in the next table, for side s of 1 and 2.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Form
     - Split made in
     - MCsA, split units
     - MCsB, units - split
   * - ``pair``
     - the pair, one unit in 61
     - source XAs, drain DAs
     - source XBs, drain DBs
   * - ``splitter``
     - the cascode, one unit in 61
     - source Xs, drain DAs
     - source Xs, drain DBs

In the pair form each unit group of the cascode sits on its own drain net of
the pair, so M1a and M1b see drains a few millivolts apart. In the splitter
form the pair's two drain nets of a side are joined on Xs, and the cascode
units, all on that one source, divide its current by their count. The units
and the split come from ``[pair]``, and the OTA refuses a cascode whose
counts differ from the pair's. The design point chooses the splitter.

Both cells hold the bias diode MCB, a stack of ``bias_length`` units of
0.15/4 µm (one at the design point), diode-connected from VCAS to NB. Ibias
enters it on the OTA's IBIAS pin and flows on into M5, so VCAS lies one VGS
of MCB above NB, with MCB's source at V(NB). The cascode's gate current goes
to VCAS, the bias node, and not to INN.

The probe ``tests/cases/probe_cascode_operating_point.sp`` runs the whole
OTA at VDD 1.2 V with INP, INN and OUT held at 0.6 V and 1 µA into IBIAS. It
gave the node voltages in the next table. One operating point took 18 s at
tt, 8 s at ff and 198 s at ss in ngspice, one thread each.

.. list-table::
   :header-rows: 1

   * - Node, V
     - tt 27 °C
     - ff 85 °C
     - ss -20 °C
   * - NB
     - 0.292
     - 0.183
     - 0.393
   * - VCAS (IBIAS pin)
     - 0.929
     - 0.745
     - 1.112
   * - X1
     - 0.720
     - 0.681
     - 0.771
   * - DA1
     - 0.992
     - 1.142
     - 0.872
   * - DB1
     - 0.909
     - 1.024
     - 0.818
   * - S1
     - 0.430
     - 0.541
     - 0.327

The probes of issue 9 gave a gm of 5.1, 3.6 and 7.3 pS at these three
corners and a linear range of 1.0, 0.70 and 1.0 V from sweeps that start at
the centre and go outwards, with 1.0 V at sf 85 °C and 0.92 V at fs -20 °C.
Their decks are not in the repository, and this datasheet did not rerun
them. Those probes also found that a DC sweep of the whole OTA that starts
at the far end of the input range (vd = -0.5 V) can fail its first
operating point. Sweeps that start at vd = 0 and go outwards in two halves
ran clean.

The split bench of section 5 measures the split at the splitter's drains.
It gave the figures in the next table on the schematic netlists, and the
same ratio, 51.697, on the extracted netlists at typical.

.. list-table::
   :header-rows: 1

   * - Corner
     - X1, mV
     - DA1, mV
     - DB1, mV
     - DB1 - X1, mV
     - ratio_m1
   * - typical
     - 720.3
     - 992.3
     - 908.8
     - 188.5
     - 51.70
   * - tt_cold
     - 684.2
     - 941.9
     - 868.8
     - 184.7
     - 52.49
   * - tt_hot
     - 770.1
     - 1061.9
     - 965.6
     - 195.5
     - 50.81
   * - ss_cold
     - 770.6
     - 872.4
     - 818.1
     - 47.6
     - 49.38
   * - ss_hot
     - 853.0
     - 988.4
     - 913.0
     - 60.0
     - 46.07
   * - ff_cold
     - 594.3
     - 1025.4
     - 925.2
     - 330.9
     - 52.38
   * - ff_hot
     - 681.2
     - 1142.4
     - 1023.6
     - 342.4
     - 51.64
   * - sf_cold
     - 730.7
     - 982.9
     - 897.0
     - 166.4
     - 50.92
   * - sf_hot
     - 816.6
     - 1102.7
     - 994.7
     - 178.1
     - 49.31
   * - fs_cold
     - 637.2
     - 908.4
     - 843.3
     - 206.1
     - 53.61
   * - fs_hot
     - 722.8
     - 1027.8
     - 939.2
     - 216.4
     - 51.95

ratio_m2 equals ratio_m1 to four digits at every corner. The splitter misses
the 54 to 66 of the split rows at every corner. Its split units MC1A and
MC1B are the cascode units themselves, so they see the 54 to 119 mV between
DA and DB that the pair saw before, and the Vds effect of finding 1.3 moves
into the splitter. At ss_cold the dump units also run at 48 mV of Vds, about
2 UT. The probe ``tests/cases/probe_cascode_pair_split.sp`` wires the pair
form into the same front end. It gave a ratio of 59.64 at tt 27 °C and 59.68
at ss -20 °C, with XA1 and XB1 4.0 and 4.5 mV apart.

3.4 Degeneration
----------------

The fixed-gate resistor is one stack of 19 NMOS units of 0.15/10 µm with the
gate on VDD, the 0.15 × 190 µm device of the architecture, section 1.4,
drawn in units. With its gate on VDD, the resistor's conductance, and so
gm, falls as the input common mode rises, so the gm-C cell's tau grows with
its input level. The triode candidate is one 0.5/0.5 µm unit each for M3 and
M4. The probe ``tests/cases/probe_triode_degeneration.sp`` (tt, 27 °C, ideal
120 nA tails) gave the figures in the next table.

.. list-table::
   :header-rows: 1

   * - M3, M4 series units
     - Pair gm, nS
     - Span within 20 %, V
   * - 1
     - 164.6
     - 0.040
   * - 2
     - 84.1
     - 0.040
   * - 4
     - 42.5
     - 0.038

The slope rises towards the edges, because M3's conductance grows with its
own gate drive. More units lower gm but leave the span near 0.04 V against
the 0.6 V row, which confirms finding 1.1 at k = 0.12. The candidate stays
drawn and signed off as a cell for the sizing study.

3.5 Output mirror
-----------------

M16 and M17 are stacks of 240 NMOS units of 0.3/0.13 µm with their sources
on the node LIFT. The follower MF (one 0.15/2.25 µm unit, drain VDD, gate on
IN) holds the gate line G one Vgs below the M16 drain, so M16's Vds is its
own Vgs plus the follower's. The sink MB (four 0.5/0.5 µm units, gate on
NBIAS) draws the follower's current from G into LIFT, and the diode ML (one
0.5/0.5 µm unit) lifts LIFT above VSS with that current.

The probe ``tests/cases/probe_output_mirror.sp`` chose these sizes. It takes
NBIAS from a diode of its own, 25 stacks of twelve 0.5/0.5 µm units fed
1 µA, where the cell's bench uses ``tail_bias``. Its findings are given
below.

- Stacks of minimum-length units leak least for their gate area at ff,
  85 °C. Going from 0.5/0.5 to 0.3/0.13 µm units moved the Vgs that carries
  18.2 pA from -0.04 V to +0.17 V. Long or 0.15 µm wide units lose the halo
  threshold boost or show the narrow-width effect.
- G cannot fall below LIFT in this form, so the stack's own current at
  Vgs = 0 must stay below the input current. The first sizes (stacks of 20
  units of 0.15/10 µm) gave a ratio of 5.07 at ff_hot in the sign-off run.
- MF's gate current reaches IN and sets the remaining error at 2.2 pA. At
  0.15/1 µm it was 0.32 pA at ff, 85 °C, and at 0.15/2.25 µm it lies between
  -17 and 144 fA over the hot corners.
- The M16 drain reaches 0.95 V at ss_cold in the sign-off run. That leaves
  the M14 stack 0.25 V at VDD 1.2 V and little at 1.0 V, which the OTA's
  benches must show.

In the probe the ratio at 2.2 pA, the branch current at k = 0.12, stayed
between 0.947 and 1.071 at every corner, and the drawn cell's ratio at
18.2 pA is given in section 5.

3.6 gm-C capacitor
------------------

``gmc_cell`` carries one ``cap_cmim`` of 36.5 × 36.5 µm, 2.0 pF, the value at
which the architecture, section 1.5, integrates both noise terms to 0.99 mV.

3.7 Cascode bias
----------------

The cascode gate VCAS sets the pair drain X, and the design review, finding
5.1, showed that no X fixed from VSS serves both supplies. M1 at the edge of
the linear range needs X high at VDD 1.2 V, while the dump units below DB,
which hangs a PMOS Vsg under VDD, need X low at VDD 1.0 V. The bias must
therefore follow the supply. Two candidates were drawn in
``src/arlen_sizer/blocks/bias.py``.

The supply form builds a replica of one side. The sink MRS, three stacks of
the tail's unit on Ibias, draws k · Ibias from the node DBR. MRD, one PMOS
unit of 0.5/1 µm below VDD, takes most of it, so DBR sits where a dump drain
would. The pull-up MRP, eight 0.5/0.5 µm units with their gate on DBR,
feeds about 19 nA at typical, by the model, down the cascode replica MRC
onto DBR, and MRC holds VCAS
one cascode Vgs above DBR. MRC's 24 units run at 0.8 nA each, 2.5 times below the
splitter's units, so X sits a margin below DB that grows with UT. DB, DBR and
X then all follow VDD, and the NMOS and PMOS corners act on the replica as
they act on the side it copies.

The source form takes VCAS from a replica of the pair's source. One pair unit
on each input follows the common mode onto SR, and a pull-up mirrored from a
PMOS diode pushes a current down the cascode replica and a shift diode onto
SR. X then holds a fixed height above S, but not below DB, and the replica
adds two gates on INN. Its cell mixes NMOS and PMOS units, so it stays a
schematic.

``make bias-candidates`` runs the headroom and linearity benches of the OTA
bench datasheet, section 1.1, with each form at the 11 corners, through
``scripts/bias_candidate.sh``, which writes the design, the netlist and the
node set of each form under ``build/bias/``. The least figure of each row over
the corners, with its corner, is given in the next table, on the schematic,
from the runs of 2026-12-25. The supply form was run again after the edge
moved to the linearity walk, and gave the same least figures but 0.892 for
``supply_gm_1v08``, which the table now shows. The other two forms were not
run again.

.. list-table::
   :header-rows: 1
   :widths: 22 13 21 22 22

   * - Row
     - Limit
     - Supply form (chosen)
     - Source form
     - Diode form
   * - ``headroom_edge``
     - ≥ 4 UT
     - 5.04, fs_hot
     - 0.70, ff_hot, 6 outside
     - 0.91, ff_hot, 3 outside
   * - ``headroom_balance_1v0``
     - ≥ 4 UT
     - 5.82, fs_hot
     - 0.99, ff_hot, 6 outside
     - 6.96, ff_hot
   * - ``headroom_db_1v08``
     - ≥ 4 UT
     - 4.25, ff_hot
     - 10.66, ss_cold
     - 0.05, ss_cold, 8 outside
   * - ``headroom_db_1v0``
     - ≥ 4 UT
     - 4.20, ff_hot
     - 8.93, ss_cold
     - 0.005, ss_cold, 9 outside
   * - ``headroom_da_1v08``
     - ≥ 4 UT
     - 7.06, ss_hot
     - 13.27, ss_cold
     - 0.39, ss_cold, 2 outside
   * - ``headroom_da_1v0``
     - ≥ 4 UT
     - 7.05, ss_hot
     - 11.54, ss_cold
     - 0.05, ss_cold, 9 outside
   * - ``supply_gm_1v08``
     - 0.8 to 1.25
     - 0.892, sf_hot
     - 0.845, fs_hot
     - 4.89, ss_cold, 2 outside
   * - ``supply_gm_1v0``
     - 0.8 to 1.25
     - 0.820, sf_hot
     - 0.745, fs_hot, 4 outside
     - 5.03, ss_cold, 8 outside

The supply form meets every row at every corner and is chosen. The source
form keeps DB − X wide, but its shift diode's Vgs shrinks at the hot
corners, so M1 leaves saturation at the edge of the range there, and the gm
at 1.0 V falls with it. It is kept as the recorded attempt. The diode form
is the bias before this change, which the fault ``bias_fixed_from_vss``
plants again.

The supply form's sizes came from schematic probes of the whole OTA with the
supply walked from 1.2 V to 1.0 V in one sweep, a probe deck that is not kept.
Eight replica units at the dump density and eight MRC units left DB − X at
2.0 to 2.8 UT. A lower MRC density alone raised it by 2 UT at the cold
corners and by 0.7 UT at the hot ones, where MRC's current nears its Vgs = 0
floor. One replica unit of 0.5/1 µm, at about 14 times the dump density, lifts the
margin at every corner, and 24 MRC units finish it, at the cost of 1.2 UT of
the edge margin at fs_hot.

4 Layout
========

``arlen-sizer views`` writes each block's floorplan to
``build/floorplan/CELL.json`` and draws it with ``layout/draw_rows.py`` under
``klayout -zz`` from the kit's ``nmos`` and ``pmos`` PCells. The mirror keeps
its own drawing (its datasheet, section 4). A floorplan is a list of rows,
and a row is a list of segments, each one continuous diffusion in which
neighbouring units share their contacted heads. The drawer measures each
PCell at run time and stops if it differs from what the rows assume.

Every gate rises to a poly pad above its row and every head drops a Metal1
stub below it. The channel between two rows holds one Metal2 track per net,
and each routed net has one Metal3 column at the right-hand side, where its
pin label sits on the column's top. NMOS cells have a ptap ring on VSS. PMOS
cells have an ntap ring on VDD inside their NWell and a ptap ring on VSS
outside it. Each signal row ends in a shorted dummy island at both ends, and
a full row of shorted dummies lies below and above the array. The islands
keep every dummy off signal diffusion, so no dummy leaks into a signal net.

The pair is a cross-coupled quad. Its four rows hold M1 and M2 in opposite
halves in turn, so that both groups have their centroid at the middle, and
M1a and M2a face each other at the centre of the second row, each at the
inner end of its segment, where it owns its drain head. The tail stacks
follow an order in which each of M5, M6 and M7 sits symmetrically about the
middle, and that order is cut into rows of eight stacks, so that the three
centroids lie near the centre of the array. Pairs of stacks share their VSS
head. The dump diodes have one row for each of their eight stacks, in which
MD1 and MD2 stand back to back on their VDD head and swap sides from row to
row.

Both cascode forms follow the pair's quad, with MC1 and MC2 in opposite
halves in turn and MC1A and MC2A facing each other at the centre of the
second row. In the splitter form all units of a side share the source X,
so a side's half-row is one diffusion with DA at its inner end. In the pair
form the split unit has its own source XA and its own diffusion next to the
centre. The bias cells hold one row for each stack or for each eight
parallel units, and each dummy row above and below takes the unit and the
gate count of the nearest row's unit size, so a row of long sink units is
not framed as wide as a row of eight short ones.

An NMOS floorplan may also hold a tie row, a contacted ptap strip across the
ring that joins both its sides. The strip keeps at least 0.33 µm of Activ
space to the rows beside it, so that its pSD stays 0.3 µm from their gates,
and the Metal1 space to their stubs, which sets the gap in the output mirror.
The drawer stops if any part of a device's Activ lies farther than the 20 µm
of LU.a and LU.b from a tie.

The output mirror's rows and columns span more than 40 µm in both
directions. Without a tie row its middle units would lie 20.2 µm from the
ring, and the drawer refuses that floorplan (``tests/test_layout.py``). A tie
row halfway up the mirror rows brings every unit within reach and adds
0.53 µm to the cell's height. M16 and M17 share each row, so both stacks meet
the strip alike.

The size of each cell, from the GDS of ``make views``, is given in the next
table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size, µm
     - Area, µm²
     - Gate area, µm²
   * - ``tail_bias``
     - 105.53 × 16.54
     - 1744.9
     - 37.2
   * - ``split_pair``
     - 38.22 × 24.58
     - 939.3
     - 30.5
   * - ``dump_diodes``
     - 9.46 × 36.26
     - 342.8
     - 4.0
   * - ``cascode_pair``
     - 40.43 × 23.68
     - 957.3
     - 30.5
   * - ``cascode_splitter``
     - 37.77 × 22.78
     - 860.3
     - 30.5
   * - ``bias_dump_replica``
     - 14.74 × 12.02
     - 177.1
     - 2.5
   * - ``bias_cascode_replica``
     - 30.05 × 22.35
     - 671.5
     - 9.6
   * - ``bias_diode``
     - 25.16 × 7.54
     - 189.5
     - 0.6
   * - ``degeneration_resistor``
     - 98.72 × 16.54
     - 1632.3
     - 28.5
   * - ``degeneration_triode``
     - 9.13 × 8.86
     - 80.9
     - 0.5
   * - ``output_mirror``
     - 41.06 × 67.60
     - 2775.3
     - 20.3
   * - ``spmirror``
     - 28.62 × 10.99
     - 314.5
     - 13.2

With the resistor, the splitter, the supply bias and two mirrors the blocks
cover 9773 µm², 4.9 times the 2000 µm² area row. The regular routing costs about 2.9 µm of height a row,
while a unit is 0.15 to 0.5 µm wide, so the long-L tail and resistor rows
and the 480 units of the output stacks are mostly channel. A denser drawing
belongs to the step that lays the OTA out whole, and the unit sizes to the
sizing study.

``make pictures`` writes each cell's layout beside this datasheet as
``CELL_layout.png``, generated files. The split pair is shown below.

.. image:: split_pair_layout.png

5 Sign-off
==========

The figures of this section come from ``signoff run signoff/lowgm_ota.toml``
on commit 24325a9 (2026-12-24), which simulates the netlists extracted from
the layouts. The cascode cells, the eight-stack dump diodes and the reworked
split bench come from the working tree of issue 9 before its commit. There
``signoff run`` with ``--only drc,lvs,pex,lef`` and with ``--only rebuilt``
was run on all nine cells, and ``signoff sim`` ran the split bench at each
corner. Every block cell passed the checks in the next table.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation of the kit's rules in 9 cells (antenna and density rules are not run)
   * - lvs
     - every device and port of the 9 cells matches its schematic
   * - pex
     - the 9 extracted netlists that the benches simulate
   * - lef
     - every pin on its own net's metal, and no metal outside a PIN or OBS
   * - rebuilt
     - the committed SPICE and LEF views equal the built ones

5.1 Benches
-----------

The benches that judge the blocks are listed in the next table. Each
instantiates the cell under test with the other cells it needs as loads.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bench
     - Set-up and figures
   * - ``benches/tail.sp``
     - 1 µA into IBIAS, S1 and S2 held at 0.3 V. ``g_ns`` from I6 at 0.25 and
       0.35 V, ``headroom`` as I6 at 0.25 V over I6 at 0.6 V
   * - ``benches/split.sp``
     - the OTA's front end under the OTA's instance names: ``tail_bias`` on
       IBIAS, ``split_pair`` with its drains joined on X1/X2,
       ``degeneration_resistor``, ``cascode_splitter`` with VCAS from
       ``bias_dump_replica`` and ``bias_cascode_replica``, inputs at VDD/2,
       ``dump_diodes`` on DB1/DB2 and an ``spmirror`` on each of DA1/DA2.
       It starts from ``benches/split_nodeset.inc``, which ``make nominal``
       writes from the OTA's typical node set at 1.2 V on the 223 schematic
       nodes the two share. On the extracted cells that sign-off runs, the
       nets between the cells keep their names and take their values, and
       ngspice passes over the inner nodes with a warning.
       ``ratio_m1`` and ``ratio_m2`` as dumped over split current at the
       cascode drains
   * - ``benches/output_mirror.sp``
     - 18.2 pA into IN, OUT at VDD/2, NBIAS from a ``tail_bias`` fed 1 µA.
       ``ratio`` as OUT over IN current

5.2 Rows
--------

The project's rows of the blocks hold at every corner. Their figures are
given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 24 20 18 22 16

   * - Row
     - Limit
     - Least
     - Greatest
     - Status
   * - tail_conductance
     - at most 30 nS
     - 13.63, fs_hot
     - 15.50, ss_cold
     - met
   * - tail_headroom
     - at least 0.95
     - 0.962, ss_cold
     - 0.968, ff_hot
     - met
   * - split_ratio_m1
     - 54 to 66
     - 46.07, ss_hot
     - 53.61, fs_cold
     - missed, pending
   * - split_ratio_m2
     - 54 to 66
     - 46.07, ss_hot
     - 53.61, fs_cold
     - missed, pending
   * - output_mirror_ratio
     - 0.9 to 1.1
     - 0.988, fs_hot
     - 0.9996, ff_cold
     - met

The split rows' figures are the schematic ones of section 3.3. The output
mirror's ratio at ff_hot is 0.988. The same bench on the first
sizes of section 3.5 gave 5.07 there.

6 Open items
============

The items below stand in ``signoff/pending`` or in this datasheet.

- ``split_ratio_m1`` and ``split_ratio_m2`` miss with the splitter form at
  every corner (46.07 to 53.61), while the pair form's probe gave 59.6 and
  59.7 at tt and ss. The choice of form is the study's (architecture,
  section 1.9).
- DB1 lies 48 mV above X1 at ss_cold and 60 mV at ss_hot, short of the
  0.1 V of section 3.2.
- ``make pictures`` has not been run for the cascode cells, so this
  datasheet shows no picture of them.
- ``lowgm_ota`` and ``gmc_cell`` have no layout and no benches yet, and their
  rows stand under ``lowgm_ota:spec`` in the pending list.
- The degeneration candidates are judged only through the pair in the split
  bench. Their gm and linear range against k are the sizing study's.
- The block areas are 3.9 times the area row (section 4).
