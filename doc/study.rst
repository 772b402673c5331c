..
   ----------------------------------------------------------------------------
   study.rst
   Sizing study of the tail ratio and the split
   ----------------------------------------------------------------------------

=====================================
Low-gm OTA: sizing study
=====================================

1 Design
========

The low-gm OTA's random offset grows with the current per side, k · Ibias,
while its gm is set by the degeneration (the architecture, section 1.9). This
study measures the tail ratio k, the place of the 1/61 split and the unit area
of the split unit against the rows that bound them, with the pair-drain
cascode MC1/MC2 of the blocks datasheet holding the pair drains near 0.7 V. It
settles the window that the optimiser searches.

The cascode comes in two forms. In the form *pair* the split stays in the
input pair and a cascode group sits over each of M1a, M1b, M2a and M2b. In
the form *splitter* the pair's 61 units of a side share one drain X, and the
61 common-gate cascode units carry the split, one unit to the mirror and 60
to the dump diode. Both forms take their gate from VCAS, one bias diode MCB
above the M5 diode. The study keeps that bias in every run, since its
figures are of that circuit. The design point has since taken VCAS from the
supply bias of the blocks datasheet, section 3.7, which holds DB above X by
4.2 UT or more at every corner and both supplies.

The variables and their values are given in the next table. Every
combination was run, 24 configurations in all.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Values
   * - Form
     - pair, splitter
   * - Tail ratio k
     - 1, 0.48, 0.24, 0.12, 0.08, 0.04 (25 bias stacks, 25 to 1 tail stacks)
   * - Split unit
     - 0.5/0.5 µm or 1/1 µm; the pair unit in form pair, the cascode unit in
       form splitter, the other unit at 0.5/0.5 µm

2 Runs
======

``make study`` runs ``arlen-sizer study`` on one ngspice thread per worker,
with fixed seeds 1 to 40 for mismatch. The ngspice side simulates netlists
written by the blocks' own writers for each variant, never the model. The
model side of ``make study`` reads ``build/study-tables``, the design grid
widened by 1 µm units (``make study-tables``). The tables committed here came
from a run whose model side read the compare table set, which holds no 1 µm
width, so every 1/1 µm row of the model reads "not found" with that reason;
the widened set was added after that run and its model side has not been
run yet. Each run is stored under ``build/study/runs``,
so a second call rereads what it has. The generated tables and plots lie
beside this datasheet as ``study_*.csv`` and ``study_*.png``, all written by
``arlen-sizer study``.

The parts of the study are listed in the next table with the bench each uses.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Part
     - Bench
     - Figures
   * - offset
     - front end (tail_bias, split_pair, the cascode, degeneration, dump
       diodes), DA1 and DA2 held at VDD − 0.25 V, ±10 mV about VDD/2,
       ``mos_tt_mismatch``
     - offset σ over 40 samples at typical
   * - range
     - the same front end, no mismatch, two sweeps out from zero to ±0.5 V
     - gm and linear range at five corners, the 1/900 mirrors taken as ideal
   * - ota
     - the whole ``lowgm_ota``, OUT held at VDD/2, the same sweeps
     - gm and linear range at five corners, form splitter 0.5/0.5
   * - node
     - the whole ``lowgm_ota`` at INP = INN = OUT = VDD/2
     - INN current, net OUT current, gm, node figure at 11 corners
   * - mirror
     - ``spmirror`` and the unit-study candidates of the mirror datasheet,
       section 3.6, at k · 16.4 nA
     - ratios at both scales and diode headroom at 11 corners
   * - noise
     - ``gmc_cell`` at 1, 2 and 4 pF, ``.noise`` from 1 Hz to 1 kHz
     - output noise at typical, form splitter 0.5/0.5
   * - attempt
     - the triode candidate with 0.15/10 µm pair and M3/M4 units at k = 1
     - gm, range and INN current

The front end leaves out the mirrors and the output mirror. The model's
whole-cell σ lies 4 to 5 % above its front-end share at every k. The five corners of the range
are tt 27 °C, ff 85 °C, ss −20 °C, sf 85 °C and fs −20 °C at VDD 1.2 V.

The first full run took 27 minutes of wall time with 5 workers, on a machine
of 8 cores shared with other jobs. Of the 1,333 runs two whole-OTA sweeps
found no operating point on either solver (form splitter 0.5/0.5, k = 1 at
fs −20 °C and k = 0.04 at ss −20 °C), so the command ends non-zero and the
tables print them as failed.

3 Offset and range
==================

The offset σ of the front end over 40 samples at typical is given in the next
table in millivolts, with the largest sample in brackets. The row
``gmc_offset_mismatch`` asks every sample within ±200 mV.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - k
     - pair 0.5/0.5
     - pair 1/1
     - splitter 0.5/0.5
     - splitter 1/1
   * - 1
     - 757 (1724)
     - 414 (935)
     - 793 (1854)
     - 411 (975)
   * - 0.48
     - 593 (1338)
     - 324 (755)
     - 473 (1238)
     - 248 (645)
   * - 0.24
     - 245 (595)
     - 134 (336)
     - 274 (716)
     - 144 (392)
   * - 0.12
     - 140 (344)
     - 79 (187)
     - 161 (483)
     - 88 (276)
   * - 0.08
     - 113 (259)
     - 62 (139)
     - 109 (290)
     - 58 (162)
   * - 0.04
     - 56 (137)
     - 33 (76)
     - 64 (225)
     - 35 (130)

The offset falls in proportion to k and to one over the square root of the
split unit's area, and the two forms give the same σ at the same area within
the spread of 40 samples. The model's front-end share at 0.5/0.5 is 98 mV
(pair) and 105 mV (splitter) at k = 0.12, 0.70 and 0.65 of the ngspice
figures. The compare's whole-cell offset run at the design point gave 0.753
(equation model compare datasheet), so the model reads the offset about a
third low. Offsets above about 0.5 V at k ≥ 0.48 are linear estimates beyond
the linear range.

The linear range of the front end at the five corners is given in the next
table for the 0.5/0.5 µm split unit. The row ``linear_range`` asks at least
0.6 V at every corner.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - k
     - pair, least
     - pair, at
     - splitter, least
     - splitter, at
     - splitter, whole OTA
   * - 1
     - 0.52 V
     - ff 85 °C
     - 0.60 V
     - ss −20 °C
     - 0.60 V, fs −20 °C failed
   * - 0.48
     - 0.56 V
     - ff 85 °C
     - 0.70 V
     - ff 85 °C
     - 0.70 V
   * - 0.24
     - 0.44 V
     - ff 85 °C
     - 0.70 V
     - ff 85 °C
     - 0.71 V
   * - 0.12
     - 0.44 V
     - ff 85 °C
     - 0.68 V
     - ff 85 °C
     - 0.71 V
   * - 0.08
     - 0.44 V
     - ff 85 °C
     - 0.66 V
     - ff 85 °C
     - 0.69 V
   * - 0.04
     - 0.40 V
     - fs −20 °C
     - 0.40 V
     - fs −20 °C
     - 0.34 V, ss −20 °C failed

In the form pair the range fails at ff 85 °C at every k below 1, at 0.36 to
0.56 V with both unit areas, and at k = 1 with the 0.5/0.5 µm unit. Its pair drains sit within 10 mV of the splitter's
there, and the cause was not analysed in this study. In the form splitter it holds at 0.66 V or more from k = 0.48
down to k = 0.08 and falls to 0.40 V at fs −20 °C at k = 0.04. At the least
corner of each k from 0.08 up the whole OTA agrees with its front end within
0.03 V. The model's range lies within 0.13 V of ngspice at every corner from
k = 0.08 up except sf 85 °C at k = 1 (0.70 against 0.92 V), and it reads the
binding corner of k = 0.08, ff 85 °C, at 0.53 against 0.66 V.

gm of the whole OTA in form splitter 0.5/0.5 at k = 0.12 is 5.10, 3.64, 7.29,
3.92 and 7.00 pS at tt, ff, ss, sf and fs, against 5.06, 2.84, 7.32, 3.13 and
6.94 pS from the model.

4 Mirror, node currents and noise
=================================

The mirror's least diode headroom over the 11 corners, always at ff 85 °C,
is given in the next table in units of UT, for the drawn cell and the best
of the unit-study candidates. The row ``mirror_diode_headroom`` asks 4 UT.

.. list-table::
   :header-rows: 1
   :widths: 12 18 22 24 24

   * - k
     - Input
     - Drawn, 12 × 75
     - Best candidate
     - Drawn ratio_900 at typical
   * - 1
     - 16.4 nA
     - 4.18
     - 4.55 (30 × 30, L 4 µm)
     - 943.2
   * - 0.48
     - 7.87 nA
     - 3.26
     - 3.66 (30 × 30, L 4 µm)
     - 980.5
   * - 0.24
     - 3.94 nA
     - 2.44
     - 2.86 (30 × 30, L 4 µm)
     - 1049
   * - 0.12
     - 1.97 nA
     - 1.71
     - 2.12 (30 × 30, L 4 µm)
     - 1185
   * - 0.08
     - 1.31 nA
     - 1.34
     - 1.74 (30 × 30, L 4 µm)
     - 1326

No drawn or candidate mirror holds the headroom row below k = 1, and the
drawn mirror's typical ratio leaves 810 to 990 below k = 0.48. Unit length
alone does not restore it. The diode needs fewer parallel units or a larger
W/L per unit at a smaller current, which is the mirror that the optimiser
draws.

The node figure is the INN current and the net OUT current at zero input over
the corner's gm. Its worst corner is ff 85 °C for every k and form, as given
in the next table with the budget of 100 mV.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - k
     - splitter
     - pair
     - splitter, full scale over node
     - model, splitter
   * - 1
     - 145 mV
     - 154 mV
     - 3.0
     - 156 mV
   * - 0.48
     - 111 mV
     - 127 mV
     - 3.8
     - 78 mV
   * - 0.24
     - 82 mV
     - 98 mV
     - 4.8
     - 35 mV
   * - 0.12
     - 105 mV
     - 123 mV
     - 3.5
     - 96 mV
   * - 0.08
     - 165 mV
     - 190 mV
     - 2.1
     - 181 mV
   * - 0.04
     - 281 mV
     - 320 mV
     - 1.0
     - 560 mV

Above k = 0.24 the INN gate current dominates, 0.45 to 0.91 pA at ff 85 °C.
Below it the net OUT current of −0.27 to −0.37 pA dominates while the full
scale falls with k. At k = 0.12 the figure is 105 mV at ff 85 °C and 64 mV or
less at the other ten corners.

The noise of the gm-C cell from 1 Hz to 1 kHz falls about in proportion to k
and to one over the capacitor. At k = 0.12 it is 0.39, 0.22 and 0.11 mV at 1,
2 and 4 pF (model 0.42, 0.24 and 0.12 mV), and at k = 1 and 2 pF 1.39 mV
against the 1.5 mV row. The noise row does not bound k in the window.

The reference's gate-driven M3/M4, drawn with the longest legal units
(0.15/10 µm) at k = 1, gave gm of 21 to 49 pS, a range of 0.14 to 0.20 V and
93.6 pA into INN at typical (model 93.3 pA). It fails gm, range and the node
budget, and stays a recorded attempt.

5 Cascode drain voltage
=======================

The pair drain X of the design point (form splitter, k = 0.12) sits at 0.59 to
0.85 V over the 11 corners, lowest at ff −20 °C and highest at ss 85 °C. Two
bounds hold it. From below, M1 must stay saturated at the top of the range
sweep, where S1 climbs from its 0.54 V at zero input toward X at 0.68 V at
ff 85 °C, the corner whose range of 0.68 V binds. X stands 0.14 V or more
above S1 at every corner. From above, the cascode needs its drains DA and DB
above X by about 4 UT, 0.1 V. The window that the optimiser keeps is X at
least 0.14 V above S1 and at least 0.1 V below DB at every corner, set by
VCAS through the bias diode MCB and by the dump diodes. The design point holds
the first bound and misses the second at ss −20 °C and ss 85 °C, where DB
sits 48 and 60 mV above X.

6 Decision
==========

No point of the study meets every row. The next table gives the window that
the optimiser searches, each bound with the rows that set it.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Variable
     - Window
     - Bound by
   * - Form
     - splitter
     - ``linear_range``: the form pair misses it at ff 85 °C at every k
       (least 0.36 V). The splitter's units carry no INN gate area, so their
       area can grow for matching.
   * - Tail ratio k
     - 0.08 to 0.24
     - Below: ``linear_range``, 0.66 V at k = 0.08 and 0.34 V at 0.04.
       Above: ``gmc_offset_mismatch``, whose σ grows with k, and the node
       budget, least at 0.24.
   * - Cascode unit
     - 1 µm² or more
     - ``gmc_offset_mismatch``: at k = 0.08 the 1/1 µm unit keeps all 40
       front-end samples within ±162 mV, the 0.5/0.5 µm unit reaches
       290 mV.
   * - Pair unit
     - 0.5/0.5 µm
     - INN gate current and the tau row of the gm-C cell; the pair's own
       mismatch is not the split's.
   * - Cascode drain X
     - S1 + 0.14 V to DB − 0.1 V
     - range at ff 85 °C and the cascode's headroom at ss −20 °C (section 5)

Three rows stay out of reach inside the window with today's blocks. The
mirror's diode headroom is 1.74 UT at best at k = 0.08 and 2.86 UT at
k = 0.24 against 4 UT, so the mirror must be redrawn. The node figure is
82 mV at k = 0.24 and 165 mV at k = 0.08 against 100 mV, so the search
trades it against the offset. The split rows of the splitter, 46.1 to 53.6
against 54 to 66, follow from DA sitting 54 to 119 mV above DB at the
0.5/0.5 µm unit, and a longer cascode unit or a dump diode matched to the
mirror diode closes that gap. The design point stays at k = 0.12 with the
0.5/0.5 µm splitter until the optimiser sizes it, and ``signoff/pending``
lists each missed row with its best figure.
