..
   ----------------------------------------------------------------------------
   design_review.rst
   Review findings of the low-gm OTA and their covers
   ----------------------------------------------------------------------------

=====================================
Low-gm OTA: design review table
=====================================

1 Design
========

``lowgm_ota`` is a picosiemens OTA for gm-C decay cells, built from
``sg13_lv_nmos`` and ``sg13_lv_pmos`` units at 1.2 V. It follows the OTA of
*OTA based 200 GΩ resistance on 700 µm² in 180 nm CMOS for neuromorphic
applications*, Section 2. A degenerated NMOS pair of 61 units per side sends
the current of one unit (M1a, M2a) to the mirrors and returns the other 60 to
dump diodes. Series-parallel PMOS mirrors divide that current by 900, or by
300 when SEL300 is high, and a weak-inversion NMOS output mirror subtracts the
two halves at OUT. The architecture, section 1.2, lists every device.

``gmc_cell`` ties OUT to INN and loads that node with a ``cap_cmim``
capacitor. Its output follows a step at INP with the time constant
C/(gm + go + g_gate). The gate current on INN and go make it shorter than
C/gm, most at the hot corners. A decoupling buffer reads the node (the
architecture, section 2).

Every block of the OTA, the pair-drain cascode in both its forms included, is
built as a cell that passes DRC, LVS, extraction and LEF (the blocks datasheet, section 1), while
``lowgm_ota`` and ``gmc_cell`` exist as netlists only. The
mirror cell ``spmirror`` is one side of the mirror chain (M10 with M15), and
its parts are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Group
     - Units
     - Connection
   * - Diode, always on
     - 4
     - gate and drain on IN
   * - Diode, switched
     - 8
     - gate on IN, drain on IN through SW
   * - Switch SW
     - 1
     - gate on SEL300, in series with the 8 switched diode units
   * - Output stack
     - 75
     - in series from VDD to OUT, gates on IN

Every unit is an ``sg13_lv_pmos`` of W = 0.15 µm and L = 1 µm. SEL300 low
leaves SW on and gives 12 × 75 = 900. SEL300 high opens SW and gives
4 × 75 = 300.

1.1 Figures used by the review
------------------------------

The rows of sections 3 and 4 rely on the figures in the next table.

.. list-table::
   :header-rows: 1
   :widths: 44 30 26

   * - Quantity
     - Value
     - Source
   * - Bias current Ibias
     - 1 µA
     - the architecture, section 1.2
   * - Output branch current I_out
     - 18.2 pA
     - the architecture, section 1.3
   * - gm target and row
     - 5.5 pS, row 3 to 10 pS
     - the architecture, section 1.5
   * - Lowest gm of the fixed-gate probe
     - 3.97 pS
     - the architecture, section 1.4
   * - Gate current into INN
     - at most 0.5 pA at every corner
     - the architecture, section 1.5
   * - Buffer input current, draft
     - at most 0.5 pA at every corner
     - the architecture, section 2
   * - Split unit M1a, M2a
     - one 0.5/0.5 µm NMOS at 16.6 nA
     - the architecture, section 1.5
   * - gm-C offset, OUT against INP
     - ±200 mV at every corner
     - the design review, finding 1.2

2 Reading the tables
====================

A blocking case leaves the design as first planned failing a binding row, or
leaves the cell unable to work. A serious case lets a row pass or fail for a
reason other than the design, or leaves a mode unjudged.

A cover is a sign-off row, a test or a named run. Where the cover is not built
yet, the row names the entry of the pending list that stands for it. Sign-off
rows are named as in the project's sign-off configuration.

3 Findings of the design review
===============================

The design review, section 1, reported eight findings against the first plan.
The next table gives each with its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1.1
     - With the whole pair in weak inversion, the tanh law holds the linear
       range near 0.06 V against the 0.6 V row.
     - blocking
     - The architecture, section 1.4, sets a fixed-gate MOS resistor between
       the source nodes against the reference's gate-driven M3/M4, and the
       model carries the tanh law. A probe of the fixed-gate candidate held
       the slope within 20 % over ±0.5 V at five corners.
     - Built for the model. The model solves the pair through the tables in
       all regions, and
       ``tests/test_model_checks.py::test_the_linear_range_matches_the_probe``
       holds its range at typical, 0.72 V, against the 0.76 V of the ngspice
       sweep ``tests/cases/probe_linear_range.sp`` (equation model datasheet,
       section 3). On the schematic the ``linear_range`` row is met at every
       corner with the balanced drive only (OTA bench datasheet, section 3),
       and its item stands as ``lowgm_ota:spec:linear_range``.
   * - 1.2
     - Overlap tunnelling from 60 M2b drains at VDD puts 2.5 to 19 pA onto
       INN, and the gm-C cell settles near 1.11 V.
     - blocking
     - The M1b/M2b drains go to the dump diodes MD1/MD2 near 0.7 V. The
       gate-current table gains a Vgd axis, and the tau model includes the
       gate-current conductance. The ``gmc_offset`` row holds the cell within
       ±200 mV at every corner.
     - Built at the device level. The gate-current table has its VGD axis
       (tables datasheet, section 5.3).
       ``tests/test_tables.py::test_gate_current_matches_a_direct_probe_of_one_unit``
       holds it against a direct probe of one unit at VGD = -0.6 V, and
       ``tests/test_tables.py::test_overlap_current_at_vgd_minus_0_6_matches_the_plan``
       against the plan's 42 fA. The model's tau is C over the gm-C node's
       conductance, the INN current's slope included, and ``arlen-sizer
       compare`` holds it and the INN current against fresh ngspice runs at
       every corner (equation model datasheet, section 4). The cell is not
       built yet. ``gmc_offset``
       stands as ``lowgm_ota:spec:gmc_offset`` and the cell as
       ``unbuilt:gmc_cell``.
   * - 1.3
     - Short tails add a conductance of 0.89 µS to the pair's 294 nS, and gm
       rises to 13.8 pS.
     - blocking
     - Long or cascoded tails keep g_tail at most a tenth of the pair's gm.
       The dump diodes give M1a and M1b the same Vds, and the model carries
       the tail conductance and Vds-dependent ratios.
     - Built for the blocks. The row ``tail_conductance`` holds M6 at 13.6 to
       15.5 nS against 30 nS at every corner, and ``tail_headroom`` keeps
       96.2 % of the tail current at 0.25 V (blocks datasheet, section 5.2).
       The rows ``split_ratio_m1`` and ``split_ratio_m2`` measure the split
       with the dump diodes and a mirror diode as loads, and they miss at
       39.6 to 44.9 against 54 to 66, because M1a's drain sits 0.23 to 0.34 V
       above M1b's. They stand as ``lowgm_ota:spec:split_ratio_m1`` and
       ``lowgm_ota:spec:split_ratio_m2`` until the pair-drain cascode of the
       architecture, section 1.9, is built. Both figures come from the
       sign-off run on commit 24325a9. The model carries the tail's
       conductance and the ratios' Vds dependence, and ``arlen-sizer
       compare`` holds its gm within 25 % of fresh runs at every corner,
       at 0.812 to 1.023 of them in the CI run at commit 515ea39. On the
       schematic the ``gm`` row is met at 5.10 pS, and its layout item
       stands as ``lowgm_ota:spec:gm``.
   * - 1.4
     - Flicker noise of the single split unit reaches the output undivided
       and, with the output path, gives 2.88 mV at 500 fF against the 1.5 mV
       row (the architecture, section 1.5).
     - blocking
     - The noise budget is rebuilt from the kit's noise tables. The gm-C
       capacitor, the gate area of the split unit and output path, and the
       pair's inversion level become variables of the optimiser. A ``.noise``
       probe confirms each candidate before layout.
     - Built at the device level. The noise tables hold flicker at 1, 10
       and 100 Hz and the white level on a gm/ID grid at five drain
       voltages, and
       ``tests/test_tables.py::test_noise_matches_a_direct_noise_run`` holds
       them against direct ``.noise`` runs at three biases.
       ``tests/test_tables.py::test_flicker_of_the_split_unit_matches_the_review``
       is a listed miss. The review's 3.0e-7 holds only near VDS = 1.0 V,
       and at the pair drains' 0.7 V the unit gives 3.61e-7 (tables
       datasheet, section 6.1). The ``noise`` row, at 27 °C at each corner,
       stands as ``lowgm_ota:spec:noise`` and the cell as
       ``unbuilt:gmc_cell``. ``arlen-sizer compare`` holds the model's noise
       of the gm-C cell against ``.noise`` runs at every corner, at 0.917
       to 1.138 of them in the CI run at commit 515ea39. The optimiser
       stands as ``unbuilt:optimiser``.
   * - 1.5
     - At σ(ln gm) = 0.42 the design sits exactly on 90 % yield, where the
       40-sample row passes with probability 0.63 and the Wilson bound of
       500 samples with 0.02.
     - serious
     - The optimiser targets σ(ln gm) ≤ 0.35 at VDD 1.08 V, including the
       shift of the median from 1.2 V. ``make yield`` prints the pass
       probability of the 40-sample row beside the Wilson bound.
     - Built for the measurement. ``gm_yield`` is met on the schematic with
       40 of 40 samples at 1.08 V, and its layout item stands as
       ``lowgm_ota:spec:gm_yield``. ``make yield`` prints the Wilson bound of
       500 samples beside the pass probability of the 40-sample row (yield
       datasheet), and ``tests/test_yield.py`` holds both against hand
       values. The optimiser's target stands as ``unbuilt:optimiser``.
   * - 1.6
     - At ff, 85 °C leakage starves a wide mirror diode, inflates a long
       NMOS output mirror and, through a switch across the output stack,
       erases the 1/300 mode.
     - serious
     - The mirror diode has few parallel units and the output stack is long.
       The SEL300 switch sits in series with diode units on the nanoampere
       side, where a PMOS gate on SEL300 gives the pin table's sense, which
       the first switch had reversed. The
       output mirror gets a lifted source and a level-shifted diode.
     - Built for the mirror, section 3.1. The switch's place and sense are
       tested by
       ``tests/test_spmirror.py::test_switch_gate_is_sel300_on_the_diode_side``.
       At the device level
       ``tests/test_tables.py::test_off_current_matches_the_plan_within_5_percent``
       holds the off current of both devices at the five corners of the
       architecture, section 1.1. Nine of the ten cases pass, and the PMOS
       at ss, -20 °C is a listed miss at 1.097 of the plan's one-digit
       0.03 pA.
       The output mirror M16/M17 is built with a lifted source and a
       level-shifted diode. The row ``output_mirror_ratio`` holds its ratio
       at 18.2 pA within 0.9 to 1.1 at every corner, at 0.988 at ff_hot and
       fs_hot, in the sign-off run on commit 24325a9 (blocks datasheet,
       section 5.2). The first sizes of that cell gave 5.07 at ff_hot. The
       whole chain is judged by ``gmc_offset``
       (``lowgm_ota:spec:gmc_offset``).
   * - 1.7
     - With abstol 1e-18 the pair sweep aborted at -20 °C, and sign-off voids
       any run with an ngspice error.
     - serious
     - The ``[spice]`` table of the sign-off configuration sets gmin=1e-18,
       abstol=1e-15 and reltol=1e-4.
     - Built for the mirror.
       ``tests/test_ngspice.py::test_ratio_moves_less_than_one_percent_between_abstol_1e15_and_1e16``
       runs the ``mirror`` bench at both tolerances at tt, -20 °C and
       compares ``ratio_900``, and
       ``tests/test_ota_benches.py::test_the_ota_gm_moves_less_than_one_percent_between_abstol_1e15_and_1e16``
       does the same for the OTA's gm by the bench's ±10 mV slope.
   * - 1.8
     - ``make check`` built no tables, so ``arlen-sizer compare`` had nothing
       to read in a fresh checkout and the swapped-tables fault could not
       pass its clean copy.
     - serious
     - ``make check`` builds the compare table set before ``signoff run``,
       and the architecture, section 5.1, counts its time.
     - Built. ``make check`` runs ``make compare-tables`` and ``make
       compare`` after the views and before ``signoff run``. In the CI run
       of a clean clone at commit 515ea39 on 2 cores the table set took
       208 s and the compare 404 s. The ``[[fault]]``
       ``corner_tables_swapped`` runs the compare on the patched copy and is
       caught in every sign-off run.

The design review asked for the mirror rows at every corner. The ratio rows
bind at the typical corner and print at every corner as stretch rows, because
equal leakage on both halves cancels at OUT to first order (the architecture,
section 1.1). The diode headroom binds at every corner.

3.1 Mirror results
------------------

The mirror rows that cover finding 1.6 are given in the next table with the
figures after extraction. They come from ``signoff run signoff/lowgm_ota.toml``,
run whole on a clean clone on 2026-12-23, whose verdict was SIGNOFF OPEN.

.. list-table::
   :header-rows: 1
   :widths: 26 24 14 18 18

   * - Row
     - Figure
     - Limit
     - tt, 27 °C
     - ff, 85 °C
   * - ``mirror_ratio_900``
     - input over output, SEL300 low
     - 810 to 990
     - 927.4
     - 778.4
   * - ``mirror_ratio_300``
     - input over output, SEL300 high
     - 270 to 330
     - 304.4
     - 288.0
   * - ``mirror_diode_headroom``
     - diode Vsd at 16.4 nA
     - at least 4 UT
     - 271 mV (10.5 UT)
     - 129 mV (4.18 UT)

The ratio rows bind at tt, 27 °C, so the ff column is read from the stretch
rows of the same run. At ff, 85 °C the 1/900 ratio falls below 810, and
``mirror_ratio_900_corners`` prints it as missed, which gates nothing. The
binding headroom row passes there by 0.18 UT. The stretch rows
``mirror_ratio_300_corners`` and ``mirror_ratio_900_spread`` are met. The
spmirror datasheet, section 3, gives every corner on the schematic and after
extraction.

4 Cases of the second review
============================

The second review came as an issue filed against the plan. Its author found
the cases by reading and did not simulate them, so each was checked here
against the plan. The premise of S1 was simulated (section 4.1), and S2 and
S3 were checked by reading and arithmetic. The next table gives each case.

.. list-table::
   :header-rows: 1
   :widths: 5 19 8 26 21 21

   * - Case
     - Failing case
     - Severity
     - Finding here
     - Fix
     - Cover
   * - S1
     - Mismatch of the single split units M1a and M2a gives the gm-C cell an
       offset sigma near 1 V, so most cells sit at a rail while every binding
       row passes.
     - blocking
     - Holds. The probe of section 4.1 gives 21.2 % per unit against the
       plan's 23 %. The difference of two units is then 30 %, or 5.5 pA of
       18.2 pA, and 1.0 V over 5.5 pS. ``gm_yield`` sees the split only as
       about 0.15 in σ(ln gm), and ``gmc_offset`` runs without mismatch. The
       stretch row ``offset_sigma`` would print the spread but gates nothing.
     - None yet. The optimiser is to bound the offset sigma
       (I_out/gm)·σ(ΔI/I). Larger units do not fit the gate-current budget.
       By hand, a sigma of 67 mV, a third of the row, needs about 55 µm² per
       unit. That is some 3400 µm² of M2 gate on INN, or about 100 pA at
       0.03 pA/µm².
     - Not built yet. ``gmc_offset_mismatch`` reads ``decay.offset_mv`` over
       40 mismatch samples, each within ±200 mV, and stands as
       ``lowgm_ota:spec:gmc_offset_mismatch``.
   * - S2
     - The OTA and the buffer may each draw 0.5 pA from the gm-C node, and
       together they pull it 252 mV at 3.97 pS past the offset row while each
       block signs off alone.
     - serious
     - Holds, by arithmetic on the budgets of section 1.1. With the 0.57 pA
       that the dump-diode probe gave (the architecture, section 1.4), the
       sum gives 270 mV.
     - The buffer's input-current limit becomes about 0.05 pA at every
       corner before its rows are locked. The decay offset is also run with
       the buffer connected.
     - Not built yet. ``gmc_offset_buffer`` stands as
       ``lowgm_ota:spec:gmc_offset_buffer``. The buffer limit rides with
       ``unbuilt:buffer_sizing``.
   * - S3
     - No OTA or gm-C bench sets SEL300 high, so a switch gate tied to VSS
       passes every row.
     - serious
     - Holds, by reading the bench table of the architecture, section 4.1.
       With one side stuck, the 1/300 mode sets 54.6 pA against 18.2 pA and
       drives the cell to a rail. With both sides stuck, the 1/300 mode stays
       at 1/900 and gm is a third of its value.
     - Fixed at the mirror cell. The ``mirror`` bench runs SEL300 high by
       ``alterparam``, and ``mirror_ratio_300`` must hold. The planted fault
       ``switch_gate_on_vss``, a patch in ``tests/faults/`` that ties the
       switch gate to VSS, must fail ``spec:mirror_ratio_300``. In the run
       of section 3.1 it did, at 927.4. The patched copy also fails LVS,
       because the drawing gives the VSS gate a label of its own off the
       ring, so in this cell the review's premise that LVS passes does not
       hold.
     - Built for the OTA. ``gm_scale_ratio``, gm at SEL300 high over gm at
       SEL300 low within 2.7 to 3.3, is met on the schematic at 2.94 by the
       ``gm_scale`` bench, and its layout item stands as
       ``lowgm_ota:spec:gm_scale_ratio``. For the gm-C cell not built yet,
       ``gmc_offset_sel300``, ±200 mV with SEL300 high, stands as
       ``lowgm_ota:spec:gmc_offset_sel300``.

The reference, Section 4, finds the splitter's share of gm and offset spread
small and credits its operation above threshold. The plan's split unit runs
in weak inversion, where gm/ID is 30.8 /V, so that reasoning does not carry
over to S1.

4.1 Probe of S1
---------------

The probe reads the drain current of one 0.5/0.5 µm ``sg13_lv_nmos`` unit in
40 mismatch samples at tt, 27 °C. The kit's ``mos_tt_mismatch`` section draws
delvto per instance with a sigma of 3.9 mV·µm over sqrt(W·L), which is
7.8 mV for this unit, beside small draws of mobility, W and L.

The gate voltage was found first in the ``mos_tt`` section. The DC sweep of
Vgs at Vds = 0.6 V in ``tests/cases/probe_unit_vgs.sp`` gave 16.6 nA at
Vgs = 172.0 mV, where gm/ID is 30.8 /V. It ran the same way from its own
folder.

The deck ``tests/cases/probe_unit_mismatch.sp`` biases the unit at 172 mV and
Vds = 0.6 V, beside a second unit with ``mm_ok=0`` as the nominal reference.
Its control loop sets the seeds 1 to 40 in order with ``setseed`` and
re-reads the deck with ``mc_source`` for each sample. Seeds 1 to 3 were also
run as separate decks with ``.option seed``, and they gave the same currents.
The run used the command below.

.. code-block:: sh

   mkdir -p /tmp/review_probe/run && cd /tmp/review_probe/run
   cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk OMP_NUM_THREADS=1 OMP_THREAD_LIMIT=1 \
       ngspice -b /work/main/tests/cases/probe_unit_mismatch.sp > probe.log 2>&1

``OMP_THREAD_LIMIT=1`` is set because ngspice-45 started a second thread with
``OMP_NUM_THREADS=1`` alone.

The run gave the figures in the next table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Samples
     - 40, seeds 1 to 40
   * - Nominal current, ``mm_ok=0``
     - 16.60 nA
   * - Mean current
     - 17.27 nA
   * - Sigma
     - 3.67 nA
   * - Sigma over mean
     - 21.2 %
   * - Lowest and highest sample
     - 11.06 nA and 27.06 nA
   * - Expected from 7.8 mV × 30.8 /V
     - 24 %

A sigma from 40 samples has a 95 % interval of about 17 % to 27 % around
21.2 %, which contains the plan's 23 %. The premise of S1 holds.

5 Findings of the offset revision
=================================

The design review, section 3, read the revision that made the tail ratio k a
design variable and added the pair-drain cascode. The next table gives each
of its findings with its cover. The study figures come from the run of
``make study`` described in the sizing study datasheet, section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 3.1
     - Range and random offset both scale with I_side/gm_pair, so below some
       k the range fails before the offset is met.
     - blocking
     - k is bounded by the range at the worst corner, and the split unit's
       area is swept with it.
     - Built as the study's offset and range parts (sizing study, section
       3). In form splitter the range holds 0.66 V or more down to k = 0.08
       and falls to 0.34 V at k = 0.04, while all 40 front-end samples lie
       within ±200 mV only at k = 0.08 with the 1/1 µm unit. At the design
       point's k = 0.12 the ``linear_range`` row is met on the schematic
       with the balanced drive only, and the OTA's open-loop offset σ is
       175 mV over 40 samples (OTA bench datasheet, section 3).
       ``gmc_offset_mismatch`` stands as
       ``lowgm_ota:spec:gmc_offset_mismatch``.
   * - 3.2
     - Dump diodes at the mirror's density put the M2b drains near VDD, and
       overlap tunnelling into INN grows past what the OTA can return.
     - blocking
     - A weak-inversion cascode on one bias holds the pair drains near
       0.7 V, and may carry the split.
     - Built. ``cascode_pair`` and ``cascode_splitter`` pass DRC, LVS,
       extraction and LEF, and ``lowgm_ota`` uses the splitter (blocks
       datasheet). The pair drain sits at 0.59 to 0.85 V over the 11
       corners, and the INN current at 0.017 to 0.27 pA in magnitude at
       k = 0.12 (sizing study, section 4). ``arlen-sizer compare`` holds the
       INN current at every corner within its factor of 1.5. The split rows
       of the splitter miss at 46.1 to 53.6 and stand as
       ``lowgm_ota:spec:split_ratio_m1`` and ``lowgm_ota:spec:split_ratio_m2``.
   * - 3.3
     - The mirror rows passed at 16.4 nA while the OTA feeds k · 16.4 nA.
     - blocking
     - The mirror is benched at the design's split current, and its
       headroom bounds k from below.
     - Built. ``benches/mirror.sp`` takes ``mirror_input`` from
       ``benches/design.inc``, which ``arlen-sizer views`` writes from the
       design point and sign-off holds equal to the rebuilt one. At
       1.967 nA the drawn mirror gives 1065.1 and 321.6 at typical and
       1.71 UT at ff 85 °C after extraction, so ``mirror_ratio_300``
       passes and the other two rows stand in ``signoff/pending`` with
       their figures. The study's mirror part
       finds no drawn or candidate mirror that holds 4 UT below k = 1
       (sizing study, section 4).
   * - 3.4
     - A strong-inversion splitter needs about 8,200 µm² of gate and a bias
       at or above VDD.
     - serious
     - The split goes into a weak-inversion cascode instead.
     - Built as the splitter form. The study compares both forms at two
       unit areas (sizing study, section 3). The reference's gate-driven
       M3/M4 with 0.15/10 µm units is a recorded attempt at 0.14 to 0.20 V
       of range and 93.6 pA into INN.
   * - 3.5
     - Currents into the gm-C node were budgeted in amperes, and 0.5 pA at
       INN plus 0.5 pA at the buffer gives 252 mV.
     - serious
     - One budget in volts, 100 mV at every corner, and the full scale
       above it with margin.
     - Built in the model and the study. ``model.node_budget`` and the
       study's node part give the figure at 11 corners, least 82 mV at
       k = 0.24 and 105 mV at k = 0.12, both at ff 85 °C (sizing study,
       section 4). ``gmc_offset`` and ``gmc_offset_buffer`` stand as
       ``lowgm_ota:spec:gmc_offset`` and ``lowgm_ota:spec:gmc_offset_buffer``.

6 Findings of the gm-C node review
==================================

The design review, section 4, read the plan's answer to the gate current on
the gm-C node. The next table gives each of its findings with its cover. The
sign-off figures come from the run named in the OTA bench datasheet, section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 4.1
     - The tau row at ff 85 °C needs about a ninth of the INN gate area, and
       with the split unit in the pair its mismatch then pushes the offset
       σ near 300 mV and σ(ln gm) past 0.35.
     - blocking
     - The gate is shrunk only with the split in the cascode, whose units are
       sized for matching off INN.
     - Built as the study's comparison of the two forms with the INN current
       at every corner (sizing study, sections 3 and 6), and the design point
       carries the split in the cascode. The tau row of the gm-C cell is not
       built yet and stands with the cell as ``unbuilt:gmc_cell``.
   * - 4.2
     - The closed-loop offset shrinks the random part by gm/(gm + g_node) and
       hides the node current's own term, so the two offsets were taken as
       one.
     - serious
     - The cell's rows are budgeted on the open-loop σ.
     - Built for the open loop. The ``gm`` bench prints ``vos_mv`` in each of
       40 mismatch samples at typical, and the stretch row ``offset_sigma``
       prints their σ in every CI run. ``gmc_offset_mismatch`` stands as
       ``lowgm_ota:spec:gmc_offset_mismatch``.
   * - 4.3
     - Moving the locked rows to a cell with the buffer inside the loop would
       judge another circuit than the specified OTA with OUT on INN.
     - serious
     - Every locked row stays on the plain ``gmc_cell``, and a buffered cell
       gets rows of its own.
     - Read in the sign-off configuration. Every row of the gm-C cell names
       ``cell = "gmc_cell"``, whose netlist is the OTA with OUT on INN and
       the capacitor. No buffered cell exists yet, and the buffer stands as
       ``unbuilt:buffer_sizing``.
   * - 4.4
     - At VDD 1.0 V and ss −20 °C a single-type buffer pair loses gain, tau
       becomes C/(A · gm), and a step past its input range opens the loop.
     - serious
     - The buffer's draft rows gain a gain of at least 0.99 and an input
       range of VDD/2 ± 0.3 V at that crossing.
     - Not built yet. The buffer rows stand with ``unbuilt:buffer_sizing``
       and the step at the crossing with ``unbuilt:crossing_runs``.
   * - 4.5
     - The gate current halves over 50 mV, so a fitted tau depended on the
       step's size and direction, and the ff 85 °C capacitance is 1.80 pF.
     - serious
     - Tau within 25 % of C/gm at every corner with each corner's
       capacitance, fitted on ±20 mV steps in both directions.
     - Not built yet. The decay bench of the gm-C cell stands with
       ``unbuilt:gmc_cell``.

7 Findings of the supply, mismatch and tau review
=================================================

The design review, section 5, read the architecture's new constraints for the
optimiser against the OTA benches at the hand-sized point. The next table
gives each of its findings with its cover or with the issue that builds it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 5.1
     - No pair-drain voltage X fixed from VSS serves both supplies. M1 at the
       range edge at 1.2 V needs X near 0.728 V, and DB − 4 UT at 1.0 V
       allows at most 0.609 V, a window of −34 to −211 mV over the 11
       corners.
     - blocking
     - VCAS follows the supply, and rows hold X − S1 and DB − X, DA − X of
       at least 4 UT at both supplies and every corner.
     - Built. VCAS comes from a replica of a dump unit and a cascode replica
       (blocks datasheet, section 3.7), and the headroom bench's rows
       ``headroom_edge``, ``headroom_balance_1v0``, ``headroom_db_*``,
       ``headroom_da_*`` and ``supply_gm_*`` are met on the schematic at
       every corner (OTA bench datasheet, section 1.1). The fault
       ``bias_fixed_from_vss`` puts the fixed diode back and must fail
       ``supply_gm_1v0``. The model's node voltages at 1.0 and 1.08 V are the
       issue of the model at any supply.
   * - 5.2
     - A longer output stack does not lower go at ff 85 °C. go stays near
       4 pS from 30 to 3600 units and falls to 1.05 pS only with a 0.15 µm
       wide drain-end unit, and the bench's 1.52 pS exceeds gm/3 there.
     - blocking
     - go is modelled per width of the drain-end devices of M15 and M17, and
       the optimiser sizes them.
     - Partly built. M15 and M17 end in drain-end units whose width and
       length the design file gives, 0.15 µm wide, and the row
       ``output_conductance`` holds go over gm to at most 0.1. It misses at
       the five hot corners, 0.335 at ``ff_hot``, and stands in
       ``signoff/pending`` with its figure for the optimiser. go in the
       compare at every corner is the issue of the model at any supply.
   * - 5.3
     - The optimiser had no offset constraint. At 175 mV of σ all 40
       samples lie within ±200 mV with a probability near 1e-5.
     - serious
     - The sampled open-loop offset σ is a constraint at 66 mV.
     - Not built yet. It belongs to the optimiser (``unbuilt:optimiser``),
       and the stretch row ``offset_sigma`` stands as
       ``stretch:offset_sigma`` with its best figure.
   * - 5.4
     - Sampling noise would decide the compare of a sampled model. A
       40-sample median of ln gm has a standard error near 0.040 against a
       band of 0.052.
     - serious
     - The compare holds the model on each seed's own drawn instance values,
       sample by sample at 1.2, 1.08 and 1.0 V.
     - Not built yet. It is the issue of the sampled mismatch in the model.
       ``make yield`` holds the median shift on 500 samples today (yield
       datasheet).
   * - 5.5
     - CI was past its rule before extraction, about 40 minutes on 2 cores
       for the schematic benches.
     - serious
     - The slowest benches are shortened first, and the CI log gives each
       step's time against 35 minutes on 2 cores.
     - Built in the repairs of this review. ``make check`` prints each
       step's time and, after the sign-off, the ngspice time of each bench
       (``arlen-sizer bench-times``). The ``gm`` bench no longer walks back
       to zero input, and the compare's operating points start from the
       typical node set. The times before and after are in the OTA bench
       datasheet, section 2.4.

8 Benches and faults of the OTA
===============================

The OTA's rows are judged on its schematic netlist until the OTA is laid out
whole. The next table gives each bench and planted fault that judges the
OTA, with what covers it. The benches and their rule are described in the
OTA bench datasheet.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Bench or fault
     - What it judges
     - Cover
   * - ``gm`` bench
     - ``gm``, ``gm_corners``, ``gm_yield``, ``gm_yield_1v0``,
       ``offset_sigma`` and ``output_conductance``
     - ``signoff run`` at every corner and with 40 mismatch samples at
       VDD 1.2, 1.08 and 1.0 V. ``benches/nominal.inc`` is held within 1 %
       of a fresh run by ``tests/test_benches.py``, and ``make yield``
       repeats the gm window on 500 samples (yield datasheet).
   * - ``linearity`` bench
     - ``linear_range``
     - ``signoff run`` at every corner. ``arlen-sizer compare`` runs the same
       sweep and rule on its own bench and gave the same figure at every
       corner (OTA bench datasheet, section 3).
   * - ``supply`` bench
     - ``supply_current``
     - ``signoff run`` at every corner.
   * - ``gm_scale`` bench
     - ``gm_scale_ratio``
     - ``signoff run`` at typical.
   * - ``headroom`` bench
     - ``headroom_edge``, ``headroom_balance_1v0``, ``headroom_db_*``,
       ``headroom_da_*``, ``supply_gm_*``
     - ``signoff run`` at every corner. ``benches/headroom.py`` reads the
       walks and is held by ``tests/test_headroom.py`` on written walks, and
       ``make bias-candidates`` runs the same bench on each form of the
       cascode bias (blocks datasheet, section 3.7).
   * - ``bias_fixed_from_vss``
     - VCAS tied back to the fixed diode MCB
     - must fail ``spec:supply_gm_1v0``, in the ``faults`` check of every
       sign-off run.
   * - ``split_ratio_1_16``
     - the pair and its splitter drawn with 16 units, one split
     - must fail ``spec:gm``, in the ``faults`` check of every sign-off run.
   * - ``degeneration_wide_4x``
     - the degeneration resistor drawn from 4x wider units
     - must fail ``spec:gm``, in the ``faults`` check of every sign-off run.

9 Open points
=============

Three points in the plan came up while this table was written.

The gate-current budget at INN is 0.3 pA in the design review, finding 1.2,
and 0.5 pA in the architecture, section 1.5. The only probe of the dump-diode
fix gave up to 0.57 pA (the architecture, section 1.4), which is above both.
One budget should be chosen before the buffer's limit of S2 is fixed.

The split unit's current is 16.6 nA in the architecture, section 1.5, and in
finding 1.4. One microampere over 61 units is 16.4 nA, the current of the
mirror rows. The difference is about 1 % and changes no figure here.

The architecture, section 3.1, runs ngspice with one thread per run. In the
probe of section 4.1, ``OMP_NUM_THREADS=1`` alone did not hold ngspice-45 to
one thread, and ``OMP_THREAD_LIMIT=1`` did. The tool's runner now sets both.
