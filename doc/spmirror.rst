..
   ----------------------------------------------------------------------------
   spmirror.rst
   Datasheet of the series-parallel PMOS mirror
   ----------------------------------------------------------------------------

==================================
spmirror: series-parallel mirror
==================================

1 Design
========

``spmirror`` is one side of the series-parallel PMOS mirror chain of the
low-gm OTA (M10 with M15 in the architecture, section 1.2). It takes the
16.4 nA of a split unit at IN and gives 1/900 of it at OUT, or 1/300 when
SEL300 is high. Every transistor is the same ``sg13_lv_pmos`` unit of
W = 0.15 µm and L = 1 µm, drawn as its own instance without ``m=``.

The diode side is 12 parallel units with gate and drain on IN. Eight of them
reach IN through the switch SW, a unit whose gate is SEL300. The output is a
stack of 75 series units between VDD and OUT with gates on IN. With SEL300
low the diode is 12 units wide and the ratio is 12 × 75 = 900. With SEL300
high the switch opens, 4 diode units are left and the ratio is 300. A PMOS
gate on SEL300 gives the pin table's sense without an inverter.

The switch sits on the nanoampere diode side because a switch across the
output stack leaks 57 pA at ff, 85 °C (design review, finding 1.6), three
times the 18.2 pA it would be switching. On the diode side its off current
is about 0.3 % of the 16.4 nA diode current.

The cell's pins are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - IN
     - input
     - diode side, takes the input current (16.4 nA nominal)
   * - OUT
     - output
     - end of the series stack, gives 1/900 or 1/300 of the input
   * - SEL300
     - input
     - low selects 1/900, high selects 1/300
   * - VDD
     - supply
     - sources, NWell and the ntap guard ring
   * - VSS
     - supply
     - ptap guard ring around the well

2 Sizing
========

2.1 Diode headroom
------------------

The diode must hold its source-drain voltage above 4 UT at ff, 85 °C with
16.4 nA in, where 4 UT is 123.5 mV. In weak inversion one unit carries

.. code-block:: text

   I_unit = I_off · exp(Vsd / (n·UT)),   so   P ≤ I_in / (I_off · exp(4/n))

with I_off the unit's current at zero drive. The architecture's table in
section 1.1 gives 196 pA for a 0.5/0.5 µm PMOS at ff, 85 °C. Scaled by W/L to
the 0.15/1 µm unit this is 29 pA, and with n = 1.28 the bound is P ≤ 24.

That scaling is too kind to narrow units. A probe of the unit itself
(``tests/cases/unit_leakage.sp``, ff, 85 °C, Vsd = 0.13 V) gave the figures
in the next table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit 0.15/1 µm
     - Scaled from 0.5/0.5 µm
   * - I_off at Vsg = 0
     - 52.8 pA
     - 29 pA
   * - Current at Vsg = 0.1 V
     - 661 pA
     -
   * - n·UT from the slope
     - 39.6 mV (n = 1.28)
     -
   * - Largest P for 4 UT
     - 13.7
     - 24

The narrow-width effect of the 0.15 µm unit raises its leakage per square by
1.8 times. P is set to 12, the largest multiple of 12 below 13.7, because the
diode row is drawn as a symmetric pattern of drain-sharing pairs (section 4).
The hand value of the diode voltage is then

.. code-block:: text

   Vsd = n·UT · ln(16.4 nA / 12 / 52.8 pA) = 39.6 mV · 3.25 = 128.9 mV = 4.18 UT

and the mirror bench at ff, 85 °C gives 128.95 mV. The test
``test_diode_headroom_matches_the_hand_calculation`` repeats both runs and
holds them within 5 %.

2.2 Output stack
----------------

S = 900 / P = 75 series units. The unit is narrow and long because the
stack's leakage grows with its gate area S·W·L, while the diode bound fixes
P·W/L. For a given diode bound the gate area is smallest at the narrowest
width, 11.25 µm² here. The mirror bench on a netlist from ``mirror_arrays``
with 3 diode units and a 300-unit stack of 0.5/0.5 µm (75 µm² of gate) gave a
ratio of 2442 at tt, 27 °C, while the chosen sizes give 943. Section 3.6
weighs this gate area against the number of stack diffusions, which sets the
ratio at 85 °C.

3 Performance
=============

3.1 Ratios over corners
-----------------------

The bench ``benches/mirror.sp`` draws 16.4 nA from IN, holds OUT at VDD/2 and
prints ``ratio_900`` (Iin/Iout with SEL300 low), ``ratio_300`` (SEL300 high,
set by alterparam in the same run), the diode's ``vsd_mv`` and ``vsd_ut``.
The extracted figures come from ``signoff run signoff/lowgm_ota.toml``, run
whole on a clean clone on 2026-12-23 (verdict SIGNOFF OPEN), which simulates
the netlist extracted from the layout. The schematic figures come from
``signoff sim signoff/lowgm_ota.toml mirror --schematic`` in the same clone.
The next table gives both.

.. list-table::
   :header-rows: 1

   * - Corner
     - ratio_900 schematic
     - ratio_900 extracted
     - ratio_300 schematic
     - ratio_300 extracted
     - Vsd (mV)
     - Vsd / UT
   * - typical
     - 943.2
     - 927.4
     - 306.4
     - 304.4
     - 271.4
     - 10.49
   * - tt_cold
     - 941.1
     - 927.2
     - 306.9
     - 305.2
     - 312.4
     - 14.32
   * - tt_hot
     - 792.7
     - 782.0
     - 287.6
     - 285.7
     - 213.4
     - 6.92
   * - ss_cold
     - 917.8
     - 913.1
     - 304.6
     - 304.0
     - 379.6
     - 17.40
   * - ss_hot
     - 785.0
     - 781.0
     - 286.1
     - 285.4
     - 282.6
     - 9.16
   * - ff_cold
     - 1004.1
     - 965.0
     - 314.0
     - 309.2
     - 229.9
     - 10.54
   * - ff_hot
     - 798.2
     - 778.4
     - 292.5
     - 288.0
     - 128.9
     - 4.18
   * - sf_cold
     - 964.7
     - 941.4
     - 309.5
     - 306.6
     - 271.2
     - 12.43
   * - sf_hot
     - 799.1
     - 783.4
     - 289.6
     - 286.6
     - 171.1
     - 5.54
   * - fs_cold
     - 926.1
     - 918.1
     - 305.3
     - 304.3
     - 346.0
     - 15.86
   * - fs_hot
     - 787.1
     - 780.5
     - 286.4
     - 285.3
     - 248.0
     - 8.04

The diode's Vsd/UT from the two netlists agrees to four digits at every
corner, so one column is given. Section 3.3 explains why the extracted ratios
lie lower.

3.2 What sets the ratio
-----------------------

The figures of this section are schematic ones. At 27 °C and below, the
stack's gate current sets the ratio. Its gates sit
about 0.27 V below its channel, and tunnelling takes current from the channel
along the whole stack. At tt, 27 °C the top unit carries 19.25 pA and the last
one 17.37 pA, so 1.9 pA leaves through the gates and the ratio reads 943
instead of the 852 that the top unit alone would give. The cold corners
behave alike (918 to 1004).

At 85 °C the junctions of the stack's diffusions set the ratio, through the
gate-edge part of the junction model. It scales with the width of the unit at
each diffusion edge and grows steeply with the reverse bias to the well at
VDD, while the bottom (area) and isolation-edge parts stay below 0.001 pA. The
probe ``tests/cases/probe_stack_leakage.sp``, run through the tool's
``ngspice.deck`` with the committed view at the bench's bias, gave the
figures in the next table.

.. list-table::
   :header-rows: 1

   * - Quantity at tt, 85 °C
     - Value
   * - Channel current of the top unit
     - 18.28 pA
   * - Channel current of unit 38, mid-stack
     - 17.89 pA
   * - Channel current of unit 75, the last
     - 20.26 pA
   * - Current into OUT
     - 20.69 pA
   * - Gate-edge junction current, drain of unit 38
     - 0.02 pA
   * - Gate-edge junction current, drain of unit 74
     - 0.10 pA
   * - Gate-edge junction current, drain of unit 75 on OUT
     - 0.40 pA

The lower half of the stack collects 2.4 pA from its diffusion edges and the
drain on OUT 0.4 pA more, so the ratio falls to 793. Since this current does
not depend on the diffusion's area or perimeter, the drawn areas of the
extracted netlist leave the hot ratio unchanged (section 3.3). It depends on
the number of diffusions in the stack, which section 3.6 uses. Every hot
corner lies between 785 and 799 on the schematic and between 778 and 784
after extraction, below the 810 of the stretch row.

The binding rows hold at the typical corner, because the gm row that these
ratios serve is specified at tt, 27 °C only. In the OTA both halves carry the
same leakage, which cancels at OUT to first order, and the gm-C offset row
judges the whole chain at every corner.

3.3 Schematic against extraction
--------------------------------

The extracted 1/900 ratio lies 0.5 % to 3.9 % below the schematic one, most
at ff_cold and ff_hot. The extracted netlist differs from the schematic in
three ways. Its units carry their drawn diffusion areas, 42.6 fF of wiring
capacitance is added, and every unit has ``pre_layout=0``. For the low-voltage
PMOS the kit uses that flag to shorten the overlap length LOV from 25.3 nm to
16.4 nm and to move the charge length offset DLQ by 30 nm.

The mirror bench was run with three netlists at tt, 27 °C and ff, 85 °C
through the tool's own runner: the schematic, the schematic with
``pre_layout=0`` on every unit, and the extracted netlist of the sign-off
run. The results are given in the next table.

.. list-table::
   :header-rows: 1

   * - Netlist
     - ratio_900 at tt, 27 °C
     - ratio_900 at ff, 85 °C
     - ratio_300 at ff, 85 °C
   * - schematic
     - 943.22
     - 798.23
     - 292.46
   * - schematic, ``pre_layout=0``
     - 927.37
     - 778.37
     - 287.96
   * - extracted
     - 927.37
     - 778.38
     - 287.96

The flag alone accounts for the whole shift, and the drawn diffusion areas
and the wiring capacitance move no ratio by more than 0.01. The extracted
figures at ff, 85 °C also agree with the sign-off run to five digits, which
is the second simulation of its reported figures. The schematic views keep
the kit's default ``pre_layout=1``, since they carry no extracted parasitics.

3.4 Ratio against input current
-------------------------------

``make characterise`` sweeps the input current from a tenth to ten times the
nominal 16.4 nA with ``benches/mirror_sweep.sp`` at five corners on the
schematic and writes ``spmirror_sweep.csv`` and ``spmirror_sweep.png`` beside
this datasheet. Both are generated files. The stack's leakage does not scale
with the input, so it weighs more as the current falls. At 9.2 nA the 1/900
ratio is still within ±10 % at typical, tt_cold and ss_cold, while the hot
corners lie outside the band at 16.4 nA and below. From 29 nA up every corner
of the sweep lies within it.

.. image:: spmirror_sweep.png

3.5 Mismatch
------------

The spread of the 1/900 ratio over 40 mismatch samples at the typical corner
is given in the next table for the two runs of section 3.1.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Lowest
     - Highest
     - Mean
     - Sigma
     - Sigma / mean
   * - schematic
     - 893
     - 1135
     - 967.6
     - 54.3
     - 5.6 %
   * - extracted
     - 831
     - 1148
     - 957.7
     - 70.2
     - 7.3 %

By hand, one unit has σ(Vt) = 2.2 mV·µm / √(0.15 µm²) = 5.7 mV. The 12 diode
units average to 1.64 mV and the 75 stack units to 0.66 mV, together 1.77 mV,
which over n·UT = 33.1 mV at 27 °C is 5.3 %.

The extracted netlist lists its 134 devices, the 46 shorted dummies among
them, in another order than the schematic, so one seed draws for other
devices, and the two sets of samples correlate only by 0.22.
A sigma from 40 samples has a 95 % interval of about ±22 %, and the two
figures lie a little further apart than that. The cause was not looked into
further. Both lie below the 10 % of the stretch row, which judges the
extracted figure.

3.6 Fewer and longer units
--------------------------

The gate-edge current of section 3.2 grows with the number of diffusions in
the stack, S + 1, while the signal is set by P·S alone. Identical units keep
the ratio at P·S for any unit length, and the diode's headroom depends on the
diode's total W/L. P can therefore rise and S fall together with L.

``make characterise`` runs the mirror bench at all 11 corners for the
candidates in the next table and writes ``spmirror_units.csv``, a generated
file. Each runs on a study netlist, which is the cell's netlist with
``pre_layout=0`` on every unit, since section 3.3 showed that this flag
carries the whole shift to the extracted figures. The test
``test_study_reproduces_the_extracted_ratio`` holds the drawn candidate
within 0.1 % of the sign-off run at typical and ff_hot.

.. list-table::
   :header-rows: 1

   * - P
     - S
     - L (µm)
     - Gate area (µm²)
     - ratio_900 at typical
     - Least ratio_900
     - Greatest ratio_900
     - Least Vsd / UT
   * - 12
     - 75
     - 1
     - 13.2
     - 927.4
     - 778.4
     - 965.0
     - 4.18
   * - 18
     - 50
     - 2
     - 20.7
     - 915.3
     - 810.6
     - 938.7
     - 4.41
   * - 30
     - 30
     - 3
     - 27.4
     - 904.6
     - 828.7
     - 917.0
     - 4.22
   * - 30
     - 30
     - 4
     - 36.6
     - 905.4
     - 833.3
     - 917.8
     - 4.55
   * - 36
     - 25
     - 4
     - 37.2
     - 902.1
     - 835.0
     - 911.8
     - 4.33
   * - 45
     - 20
     - 5
     - 49.5
     - 899.2
     - 839.1
     - 906.3
     - 4.31
   * - 90
     - 10
     - 9
     - 136.3
     - 892.5
     - 843.1
     - 894.2
     - 4.16

From 30 × 30 units of L = 3 µm on, every candidate holds ratio_900 within 810
to 990 at all 11 corners with more than 4 UT of diode headroom. The 18 × 50
candidate at L = 2 µm reaches only 810.6 at its worst corner. The gain costs
gate area, 2.8 times the drawn cell's for 30 × 30 at L = 4 µm, and the drawn
area grows with it, since the pitch along a row is 1.44 µm at L = 1 µm and
rises with L. The OTA holds two of these mirrors under its area row of
2000 µm². The drawn cell therefore keeps 12 × 75 units of L = 1 µm, and the
choice between hot-corner ratio and area is left to the sizing step. The
other candidates are not drawn, so no extracted figure of theirs exists.

4 Layout
========

The layout is written by ``arlen-sizer views`` from the cell's floorplan and
the kit's ``pmos`` PCell. Units are abutted so that neighbours share one
contacted diffusion. The rows are given in the next table, from bottom to
top.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - dummy_bottom
     - shorted dummy units on VDD
   * - stack1 to stack5
     - 15 series units each, joined as a serpentine, with a dummy island at each end
   * - diode
     - 12 diode units as pairs B A B B A B (A always on, B switched), a dummy at each end, and the switch SW
   * - dummy_top
     - shorted dummy units on VDD

The dummies at the ends of the stack rows stand on islands of their own. A
dummy that shared diffusion with a stack node would be a VDD-gated device
leaking into the 18 pA branch. An ntap ring to VDD surrounds the array inside
its NWell, and a ptap ring to VSS surrounds the well.

The IN gates of all rows meet on a Metal3 spine that leaves at the top edge.
OUT and SEL300 leave on Metal2 at the right edge, and VDD and VSS are pinned on
the Metal1 of their rings at the left edge. The figures of the drawn cell,
from the sign-off run of section 3.1, are given in the next table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 28.62 µm by 10.99 µm
   * - Area
     - 314.5 µm²
   * - Devices in the schematic
     - 88
   * - Devices extracted
     - 134, of which 46 are shorted dummies on VDD
   * - Wiring capacitance extracted
     - 42.6 fF

``make pictures`` draws the cell from its GDS into ``spmirror_layout.png``, a
generated file shown below.

.. image:: spmirror_layout.png

5 Sign-off
==========

5.1 Layout checks
-----------------

In the sign-off run of section 3.1 the cell passed the checks in the next
table.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation of the kit's rules (antenna and density rules are not run)
   * - lvs
     - 88 devices and 5 ports match, in the configuration's port order
   * - pex
     - 42.6 fF of wiring, no resistors (capacitance only)
   * - lef
     - 5 pins, size 28.62 by 10.99 µm, no metal outside a PIN or OBS
   * - rebuilt
     - the committed SPICE and LEF views equal the built ones

5.2 Rows
--------

The rows of the project's configuration that judge this cell are given in the
next table with their figures after extraction. Binding rows gate the
sign-off, and stretch rows are printed.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
     - Kind
     - Worst, where
     - Status
   * - mirror_ratio_900
     - ratio_900
     - 810 to 990
     - typical
     - binding
     - 927.4, typical
     - met
   * - mirror_ratio_300
     - ratio_300
     - 270 to 330
     - typical
     - binding
     - 304.4, typical
     - met
   * - mirror_diode_headroom
     - vsd_ut
     - at least 4
     - all 11
     - binding
     - 4.18, ff_hot
     - met
   * - mirror_ratio_900_corners
     - ratio_900
     - 810 to 990
     - all 11
     - stretch
     - 778.4, ff_hot
     - missed
   * - mirror_ratio_300_corners
     - ratio_300
     - 270 to 330
     - all 11
     - stretch
     - 285.3, fs_hot
     - met
   * - mirror_ratio_900_spread
     - sigma/mean of ratio_900, 40 samples
     - at most 0.10
     - typical
     - stretch
     - 0.073, typical
     - met

The ratio_900 stretch row at every corner is not met. After extraction the
five 85 °C corners fall below it, from 778.4 at ff_hot to 783.4 at sf_hot,
for the junction leakage of section 3.2. Its best figure is 927.4 at typical.
On the schematic ff_cold also lay outside, at 1004.1, for gate current, and
after extraction it reads 965.0. Section 3.6 records six other unit sizings, and
those from 30 × 30 units of L = 3 µm on meet the row on the study netlist at a
cost in area. None of them is drawn. The row gates nothing and is printed by
every sign-off run.

5.3 Planted fault
-----------------

The fault ``switch_gate_on_vss`` applies ``tests/faults/switch_gate_on_vss.patch``
to a copy of the project, which ties the switch gate to VSS in the netlist and
in the floorplan, rebuilds the views and must fail ``spec:mirror_ratio_300``.
In the sign-off run it did, with a ratio of 927.4 at SEL300 high. The drawing
of the patched floorplan gives SEL300 a lone pin, and its VSS gate leaves on
Metal2 to a VSS label of its own that the ring does not reach, so LVS of the
patched copy fails as well.
