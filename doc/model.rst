..
   ----------------------------------------------------------------------------
   model.rst
   Datasheet of the equation model
   ----------------------------------------------------------------------------

=====================================================
Equation model of the low-gm OTA and the gm-C cell
=====================================================

1 Design
========

The package ``src/arlen_sizer/model/`` predicts the figures of one design point of
``designs/lowgm_ota.toml`` at one corner, temperature and supply. It reads
the block dataclasses for the sizes and counts and the device tables for
every device value, and it holds no device constant of its own. The
capacitor's area and edge capacitance and the mismatch parameters are read
from the kit's model files. Quantities are SI floats inside the model, and
``Prediction.quantity`` gives each figure as a pint quantity.

The model solves the OTA's DC operating point node by node, as ngspice
would, and takes every small-signal figure as a difference of two such
solutions. It uses no small-signal equation of its own, so the tanh law of
the pair, the tail conductance, the Vds dependence of the split and mirror
ratios and the stacks' leakage all come from the tables through the same
solution.

1.1 Modules
-----------

The package holds one concern in each module, as the next table lists.
``cli.py``, ``compare.py``, the study and the yield run import only the names
that ``model/__init__.py`` gives.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Concern
   * - ``settings``
     - the model's constants, ``Corner`` and ``ModelError``
   * - ``solvers``
     - root searches, by bisection and Illinois steps and by secant steps
       from the last solution
   * - ``lookup``
     - one unit size at one corner, read from the tables (section 1.2)
   * - ``stacks``
     - series stacks of units and their leakage (sections 2.1 and 2.2)
   * - ``frontend``
     - the bias, the cascode and the split loads of the OTA's first stage
   * - ``pair``
     - the pair's source nodes and side currents
   * - ``mirrors``
     - the series-parallel mirrors and the lifted output mirror
   * - ``circuit``
     - the whole circuit, its operating point, the settling of the gm-C
       node and the small-signal figures
   * - ``ranges``
     - the span of a swept output where its slope holds, and the join of
       the two half sweeps
   * - ``noise``
     - the output noise and its spectrum (section 2.6)
   * - ``mismatch``
     - offset sigma and sigma(ln gm) (section 2.7)
   * - ``budget``
     - the node budget and the area
   * - ``figures``
     - the printed report of one corner

1.2 Tables
----------

The model reads the compare table set, which ``make compare-tables`` builds
on the design grid of ``tables.design_grid``. That grid holds every unit
size of the design point, so the model interpolates only in VGS, VDS and VSB.
Its axes reach the inner units of long stacks and the cascode's source,
with VDS from 10 mV and VSB up to 1.0 V, and the grid is given in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Axis
     - Values
     - Points
   * - W, L
     - the unit sizes of the design point
     - 3 and 6 here
   * - VSB
     - 0, 0.15, 0.3, 0.45, 0.6, 0.7, 0.8, 0.9 and 1.0 V
     - 9
   * - VDS
     - 0.01, 0.025, 0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0 and 1.2 V
     - 11
   * - VGS
     - -0.6 to 1.2 V in steps of 25 mV
     - 73

The cascode's source sits at 0.86 V at ``ss_hot`` and 0.83 V at ``sf_hot``,
past the 0.8 V that the grid held before the cascode, so the VSB axis was
widened to 1.0 V with points every 0.1 V above 0.6 V.

A value between grid points is interpolated on a log scale where all eight
neighbours share one sign and on a straight line elsewhere. In weak inversion
the drain current rises as 1 - exp(-VDS/UT), which a log scale bends between
the VDS points, so the drain current is divided by that factor before the
interpolation and multiplied by it after. Without it a mirror diode at 0.1 V
of VSG at ``sf_hot`` took a slope of 8.2 % per 2.8 mV instead of 7.6 %. The gate current
changes sign where the source and drain overlap currents cross, so the model
sums its four parts after interpolating each. Below 10 mV the drain current
falls straight to zero. Below the VGS axis the channel current follows the
subthreshold slope of the grid's first step, which only the reverse ends of
long stacks reach. Any other point outside the grid raises an error that
names the axis, the value and the device.

2 Equations
===========

2.1 Units and stacks
--------------------

A unit is read from the table at its own VGS, VDS and VSB. PMOS voltages are
those of the mirrored device, so a PMOS node voltage is its distance below
VDD.

A stack of n units with one gate follows the all-region (EKV) picture of a
long channel, whose current is the difference of the forward parts at its
two ends. The forward part F(VG, VX) of a unit is its channel current with
the source at VX and the drain far off, read at a VDS of 0.2 V in weak
inversion and of VGS - 0.2 V in strong inversion. The n - 1 lower units of a
stack form one long channel, and the top unit is read from the table at its
own VDS, so that its drain keeps DIBL, channel-length modulation and the
junction current. The node X between them solves

.. code-block:: text

   (F(VG, VS) - F(VG, VX)) / (n - 1) = Ichannel,top(VG - VX, VD - VX, VX)

A chain that runs in triode along its whole length, the degeneration
resistor and the triode candidate, is integrated from its unit's conductance
at 10 mV of VDS.

.. code-block:: text

   I = (1 / n) · ∫ from VS to VD of Ichannel(VG - v, 10 mV, v) / 10 mV dv

Six Gauss points carry that integral. A diode stack is the stack with its
gate on its drain.

2.2 Leakage along a stack
-------------------------

The gate current of every unit leaves the channel, and every inner node
takes in the junction current of one unit's two diffusions, which the tables
hold as the bulk current ``ib``. Gate-to-bulk tunnelling leaves through the
bulk, so it counts in the gate current but not in what the channel loses. A
current that leaves or enters at node k reaches the drain end with the share
s(k), and the drain terminal of a stack carries

.. code-block:: text

   Idrain = I - Σ s(k) · Igate(k) + Σ s(k) · Ijunction(k)

In the long channel each unit's current is the difference of the forward
parts F at its ends, so in F every unit is one equal conductance. Without
leakage the shares are then k/n. Each node's leakage moves with its voltage,
and so with F, which puts a shunt q(k) = dIleak/dV over dF/dV on each node of
the ladder. The shares solve

.. code-block:: text

   (2 + q(k)) · s(k) = s(k-1) + s(k+1),   s(0) = 0 at the source, s(n) = 1 at the drain

by the Thomas algorithm (``ladder_shares``). At the hot corners the shunts
spend a change before it travels far, so the units next to the drain end
take most of it. ``tests/cases/probe_stack_shares.sp`` draws 0.1 pA from
single nodes of the 75-unit PMOS output stack at ``ff_hot``. ngspice gives
shares of 0.071, 0.289, 0.803 and 0.945 at nodes 10, 37, 70 and 74, the
ladder 0.066, 0.268, 0.761 and 0.926, and k/n 0.133, 0.493, 0.933 and 0.987.
The top unit's drain current from the table already holds its own
gate-to-drain part, so its gate current counts toward the gate node but not
toward this loss. The node voltages come
from inverting the forward part. A stack longer than 24 units samples the
gate and junction current at 24 node voltages and interpolates, since its
inner units see almost no VDS.

The junction current rises over a few UT of reverse bias and then barely
moves, which a log-scale interpolation across the VSB grid cannot follow at
the small reverse bias of inner nodes. The bulk current is therefore
interpolated after division by 1 - exp(-V/UT) at the mean reverse bias of
the two junctions and multiplied back. At ``ff_hot`` that brings the
junction current of a 0.15/1 µm PMOS at 20 mV of reverse bias from a third of
a direct probe's to within 6 % of it.

2.3 Operating point
-------------------

The nodes are solved in the order of the circuit.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Node
     - Condition
   * - NB
     - M5's stacks carry Ibias as a diode
   * - DBR and VCAS, supply form
     - MRS at NB draws its current from DBR, which MRD takes less MRP's
       pull-up current, and MRP's current comes back to DBR through the
       diode MRC from VCAS; VCAS is solved inside a root search on DBR
   * - VCAS, diode form (the IBIAS pin)
     - MCB carries Ibias with its source on NB, so VCAS = NB + VGS(MCB)
   * - X1, X2 or XA, XB
     - the pair devices below a node carry what the cascode groups above it
       pass on to their loads, section 2.4
   * - DA1, DA2, DB1, DB2
     - each cascode group meets its diode load (M10 or MD) at one drain
       voltage
   * - S1, S2
     - Kirchhoff's law at each source node: the side's units, the tail, the
       degeneration's current and the degeneration's gate current into the
       node, by Newton's method in two dimensions from the nearest input
       solved before, or from the common-mode solution where that fails
   * - mirror outputs
     - M10 at the split current less the stack's gate current, M14 from the
       diode's VSG with its leakage
   * - LIFT, G, MO2
     - ML carries MB, M16 and M17, MF carries what MB sinks, and M16 carries
       the second mirror's output plus MF's gate current. Newton's method
       solves LIFT and G together from the last solution, on the log of each
       node's current in over its current out. Where it does not settle,
       M16 may be off with G held 1 mV above LIFT (section 5). Where that
       does not hold either, LIFT is solved with the G balance inside it,
       and then in passes of one node at a time, for at most 40 passes

The fixed-gate resistor's gate current reaches nanoamperes at VGS near
0.65 V, 2.75 nA at the typical corner and 7.8 nA at ``ff_hot``, and it flows
into the source nodes. Its slope with the source voltage is about a sixth of
the resistor's own conductance at ``ff_hot``, which is why the model carries
it.

2.4 Cascode
-----------

The cascode groups MC1A, MC1B, MC2A and MC2B are single 0.5/0.5 µm units in
parallel, split and 60 units a side, with their gates on VCAS. A group with
its source at X carries

.. code-block:: text

   I(X) = Iunit(VCAS - X, D - X, X) = Iload(VDD - D)

where D solves the balance with the group's diode load. The model tabulates
each group on 61 currents over a factor of 8 either way of its nominal
current, as the pair X against the current, and interpolates ln I over X.
Outside that span it solves the group directly. The pair's drain node then
solves one equation per node.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Form
     - Drain nodes
   * - ``pair``
     - I(M1a at XA1) = I(MC1A, XA1) and I(M1b at XB1) = I(MC1B, XB1), each
       node on its own
   * - ``splitter``
     - I(M1a at X1) + I(M1b at X1) = I(MC1A, X1) + I(MC1B, X1), and the split
       is the share that MC1A takes

Both sides follow the same way, and the source nodes S1 and S2 are solved
around them by Newton's method. The cascode's gate current goes to VCAS and
leaves the signal path. At the design point the model's nodes lie within
1 mV of ``probe_cascode_operating_point.sp`` at typical, except NB and VCAS,
which lie 6 and 7 mV high, as NB did before the cascode.

2.5 Figures
-----------

The figures follow from the operating point as listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Computation
   * - gm
     - slope of the current out of OUT over INP at VDD/2 ± 10 mV, INN and OUT
       at VDD/2, as the compare bench takes it
   * - output conductance go
     - slope of the current out of OUT over OUT at VDD/2 ± 50 mV
   * - INN current
     - the gate currents of M2a and M2b (and M4 for the triode candidate) at
       their solved VGS and VGD, the drain being the cascode's source X2
   * - offset, tau
     - the gm-C node settles where the OTA's output equals the INN gate
       current, by chord steps in the node voltage with the conductance at
       VDD/2. The node's conductance G there is gm + go + the INN current's
       slope, and tau = C / G
   * - linear range
     - the output over a ±0.5 V differential sweep in 10 mV steps with
       INP = VDD/2 + vd/2 and INN = VDD/2 - vd/2, and the span about zero
       where the slope stays within 20 % of its value at zero
   * - supply current
     - Ibias, both sides' currents, both mirror outputs and MB's current
   * - node budget
     - INN current, the buffer's input current (zero until the buffer is
       built) and the OTA's output at zero input, each over gm, and the
       OTA's full-scale current at ±0.5 V against their sum
   * - noise
     - below
   * - offset sigma, sigma(ln gm)
     - below
   * - area
     - the bounding boxes of the drawn cells that the OTA uses, both mirrors
       counted, with the area per unit of each

2.6 Noise
---------

Every stage after the pair is a current mirror, so each source reaches OUT
through the small-signal slope of the mirrors after it. The slope is taken
by a difference of ±1 % of the mirror's input, since at hot corners part of
the branch current is leakage that no input current sets. A current that
flows from a pair drain to its source returns mostly through the side's own
units, and the share e that leaves the side through the degeneration is the
side's transconductance through the degeneration over the gm of its units at
a fixed source. A source moves the split current of its own side by a and of
the other side by b, and its gain to OUT is \|m_own · a - m_other · b\|,
with m the slope of each side's mirror chain. The moves are listed in the
next table, where s = 1/61 is the split share.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Source
     - Form ``pair``, a and b
     - Form ``splitter``, a and b
   * - M1a, M2a
     - 1 - s (1 - e) and -s e
     - s e and -s e
   * - M1b, M2b
     - -s (1 - e) and -s e
     - s e and -s e
   * - tail M6, M7
     - s (1 - e) and s e
     - s (1 - e) and s e
   * - MC1A, MC2A
     - none, since the pair device below feeds it a fixed current
     - 1 - s and 0
   * - MC1B, MC2B
     - none
     - s and 0
   * - mirror diodes M10
     - 1 and 0
     - 1 and 0

The output stacks M14 of the first mirror and M17 reach OUT with a gain of
1, and M14 of the second mirror and M16 with the slope of the output
mirror. In the splitter form the split unit's flicker noise is MC1A's, and
the pair's own noise reaches the split only through e.

A stack's white noise is its unit's ratio to 2qI at the stack's channel
current, and its relative flicker noise is the unit's over the stack's unit
count. The output stacks add the shot noise of their gate and junction
leakage, 2q · Ileak / 3, since a current entering at node k reaches the drain
with the share k/n. The
tables hold the flicker part at 1, 10 and 100 Hz, and above 100 Hz it runs on
at the slope from 10 to 100 Hz. The output noise integrates the sum over the
cell's pole from 1 Hz to 1 kHz.

.. code-block:: text

   vn² = ∫ from 1 Hz to 1 kHz of Sout(f) / (G² + (2 π f C)²) df

C is the ``cap_cmim`` of the corner's capacitor section, its area at
``cap_carea`` and its edge at the kit's ``CJSW``.

2.7 Mismatch
------------

Each device group takes one draw of the kit's threshold shift and mobility
factor, the cascode's MC1A, MC1B, MC2A and MC2B and the bias's MRD, MRP, MRC and MRS
(or MCB) included, ``delvto`` and ``factuo`` of ``sg13g2_moslv_mismatch.lib``, over the
square root of the group's gate area. The model moves each group by one
sigma of each, solves again, and sums the squares of the changes. The offset
sigma is the change of the current left on the gm-C node over the node's
conductance. sigma(ln gm) is taken the same way at VDD 1.08 V, beside the
shift of ln gm from 1.2 V to 1.08 V.

3 Hand checks
=============

Each kind of figure that the model reports is held once against a hand
calculation or a second simulation, tightly enough to catch a factor of 2 or
a swapped sense. The checks at the typical corner are given in the next
table. ``tests/test_model_checks.py`` runs them on design-grid tables that it
builds at tt, 27 °C. The probes named there are the decks in
``tests/cases/``, run at the design point with the splitter cascode, and the
bench figures come from the compare run of section 4. A listed miss is a
strict xfail whose reason gives both figures.

.. list-table::
   :header-rows: 1
   :widths: 24 36 14 14 12

   * - Figure
     - Reference
     - Model
     - Reference value
     - Limit
   * - gm, tau, noise, INN current, unit current, offset sigma
     - fresh ngspice runs at every corner
     - section 4
     - section 4
     - compare
   * - S1, X1, DA1, DB1, VCAS nodes
     - ``probe_cascode_operating_point.sp``
     - 0.4300, 0.7264, 0.9924, 0.9087, 0.9355 V
     - 0.4297, 0.7203, 0.9923, 0.9088, 0.9285 V
     - 10 mV
   * - NB node
     - ``probe_cascode_operating_point.sp``
     - 0.2980 V
     - 0.2919 V
     - 10 mV
   * - split and tail current
     - ``probe_cascode_operating_point.sp``
     - 2.28, 121.7 nA
     - 2.28, 121.8 nA
     - 5 %
   * - gm
     - ``probe_cascode_operating_point.sp``
     - 5.06 pS
     - 5.10 pS
     - 5 %
   * - MO2, LIFT, G nodes
     - ``probe_cascode_operating_point.sp``
     - 0.6073, 0.1614, 0.3981 V
     - 0.6020, 0.1586, 0.3963 V
     - 15 mV
   * - supply current
     - ``compare_ota.sp`` at typical
     - 1.248 µA
     - 1.250 µA
     - 3 %
   * - linear range
     - ``probe_cascode_linear_range.sp`` and ``model.span``
     - 1.00 V
     - 1.00 V
     - 15 %
   * - gm-C offset
     - ``compare_gmc.sp`` at typical
     - 4.33 mV
     - 2.54 mV
     - factor 1.5, listed miss
   * - tau
     - C / gm, which the other conductances can only shorten
     - 0.75 C / gm
     - C / gm
     - 0.7 to 1
   * - full scale
     - gm · 0.5 V, the slope holding over the whole sweep
     - 2.47 pA
     - 2.53 pA
     - 20 %
   * - full scale
     - 2 k · 18.2 pA, architecture section 1.9
     - 2.47 pA
     - 4.37 pA
     - factor 1.5, listed miss
   * - offset share of one split unit
     - (I_side / gm_pair) · gm/ID · sigma(Vt) of MC1A, architecture section 1.9
     - 72.7 mV
     - 60.0 mV
     - 20 %, listed miss
   * - output conductance
     - ``compare_ota.sp`` at typical
     - 0.094 pS
     - 0.083 pS
     - factor 1.5
   * - sigma(ln gm) at 1.08 V
     - ``probe_gm_spread.sp``, 40 seeds
     - 0.169
     - 0.179
     - factor 1.5
   * - ln gm, 1.08 V over 1.2 V
     - ``probe_gm_spread.sp``, its mean of ln gm
     - -0.027
     - -0.125
     - 0.057, listed miss
   * - capacitor
     - cap_carea and CJSW of the kit at each capacitor corner
     - 2.004 pF at cap_typ
     - kit values
     - 1e-9
   * - mismatch of a group
     - delvto and factuo of the kit over the square root of the gate area
     - by group
     - kit values
     - exact

The tests also hold the cascode solution itself. Each pair drain carries what
its cascode passes on, within 1e-6, in both forms. A 10 mV threshold step on
the group that makes the split (MC1A in the splitter, M1a in the pair form)
moves the split current by more than 15 %, and one on the other group by
less than 2 %. The INN gate current is taken at the pair drain X2, where it
is 0.019 pA, against -0.36 pA at the load nodes.

The offset share of one split unit misses its 20 % because the formula's
gm_pair divides the change over a 20 mV differential step by 10 mV, and
because the node conductance at typical is 1.36 gm, which the formula leaves
out. The shift of ln gm misses because most of the probe's -0.125 is the mean
that mismatch draws. The same deck without mismatch gives 4.889 pS at 1.08 V,
a shift of -0.049, against the model's -0.027.

4 Predicted against simulated
=============================

The figures at the typical corner, ``ff_hot`` and ``ss_cold`` of the
fixed-bias design point are given in the next table. The ratios after the
supply bias and the shunted shares of section 2.2 are in the compare
datasheet, section 3.3, where gm lies within 3.3 % at every corner. They come from one run of the compare's own functions on
24 December 2026, on 3 workers in 202 s of ngspice, whose table ended in
``compare PASS: 67 figures at 11 corners within tolerance``. The offset
bench's sweeps reach ±0.6 V, because seed 2 settles at 419 mV. The ratio is
predicted over simulated. The linear range at every corner, which the
compare has held since, is given in the compare datasheet, section 3.1.

.. list-table::
   :header-rows: 1
   :widths: 20 12 16 16 12 24

   * - Figure
     - Corner
     - Predicted
     - Simulated
     - Ratio
     - Limit
   * - gm
     - typical
     - 5.057 pS
     - 5.134 pS
     - 0.985
     - 25 %
   * - gm
     - ff_hot
     - 2.84 pS
     - 3.651 pS
     - 0.778
     - 25 %
   * - gm
     - ss_cold
     - 7.32 pS
     - 7.284 pS
     - 1.005
     - 25 %
   * - tau
     - typical
     - 297.1 ms
     - 320.1 ms
     - 0.928
     - 25 %
   * - tau
     - ff_hot
     - 153.4 ms
     - 144.7 ms
     - 1.060
     - 25 %
   * - tau
     - ss_cold
     - 290.3 ms
     - 294.4 ms
     - 0.986
     - 25 %
   * - noise, 1 Hz to 1 kHz
     - typical
     - 0.2369 mV
     - 0.2197 mV
     - 1.078
     - 30 %
   * - noise, 1 Hz to 1 kHz
     - ff_hot
     - 0.2318 mV
     - 0.2452 mV
     - 0.945
     - 30 %
   * - noise, 1 Hz to 1 kHz
     - ss_cold
     - 0.2544 mV
     - 0.2407 mV
     - 1.057
     - 30 %
   * - INN current
     - typical
     - 0.01903 pA
     - 0.02296 pA
     - 0.829
     - factor 1.5
   * - INN current
     - ff_hot
     - -0.1063 pA
     - -0.1076 pA
     - 0.988
     - factor 1.5
   * - INN current
     - ss_cold
     - 0.01953 pA
     - 0.01664 pA
     - 1.174
     - factor 1.5
   * - NMOS unit at 0.3 V, 0.6 V
     - typical, ff_hot, ss_cold
     - 524.3, 2304, 28.50 nA
     - 524.3, 2304, 28.50 nA
     - 1.000
     - 5 %
   * - PMOS unit at 0.3 V, 0.6 V
     - typical, ff_hot, ss_cold
     - 19.44, 217.4, 0.7442 nA
     - 19.44, 217.4, 0.7442 nA
     - 1.000
     - 5 %
   * - offset sigma, 40 seeds
     - typical
     - 108.9 mV
     - 144.6 mV
     - 0.753
     - factor 1.5

Over all 11 corners of that run, the ratios lay from 0.778 (``ff_hot``) to
1.017 (``ff_cold``) for gm, from 0.928 (typical) to 1.188 (``fs_hot``) for
tau, from 0.926 (``tt_hot``) to 1.175 (``ff_cold``) for the noise and from
0.829 (typical) to 1.237 (``fs_hot``) for the INN current. The worst figure
of each kind is therefore gm at ``ff_hot`` (0.778 against 0.75), tau at
``fs_hot`` (1.188 against 1.25), the noise at ``ff_cold`` (1.175 against
1.3), the INN current at ``fs_hot`` (1.237 against 1.5) and the offset sigma
(0.753 against 0.667).

Before the interpolation of section 1.2 took out the 1 - exp(-VDS/UT) rise,
the same simulated figures gave gm at ``sf_hot`` 0.749, outside its 25 %,
and at ``ff_hot`` 0.840. The change brings ``sf_hot`` to 0.794 and moves
``ff_hot`` to 0.778 and ``tt_hot`` from 0.849 to 0.794.

At typical the split units MC1A and MC2A carry 89 % of the offset variance,
73 mV each of the 109 mV sigma, then the mirror diodes M10 (17 mV each), the
cascode's dump groups MC1B and MC2B (11 mV each) and the output mirror
stacks (10 mV each), by ``offset_contributions``.

5 Limits
========

The model's known limits are listed below. Each is printed by a test or by
the compare and none is eased.

- The shares of section 2.2 come from the ladder's small-signal shunts and
  are applied to the whole leakage current at the nodes of a stack solved
  without it. The stack's nodes themselves are not solved with the leakage
  in the node balance. Before the shunts, gm at the hot corners lay 6 to
  26 % below the simulator's, most at ``ff_hot``, where the straight shares
  k/n took half of the gate current's change from the drain.
- When the second mirror feeds M16 less than M16 carries at VGS = 0, as at
  the full-scale input of ``ff_cold``, MF turns off and MB pulls G down onto
  LIFT. The model then holds G 1 mV above LIFT, with M16 and M17 at their
  off current, and leaves the M16 drain on the follower's side. With the
  shunted shares, 0.1 fA fed in at typical leaves G 20.4 mV above LIFT
  instead, which a test lists as a miss against its 5 mV bound. This state
  sets only the full-scale figure, of which it is a few percent, and no
  bench holds it.
- The model's offset sigma is first order. The simulated 40 seeds have a
  mean of 49 mV and run from -146 to 419 mV, a tail that the linear sum of
  section 2.7 does not reach.
- The triode degeneration candidate is modelled but not held against a
  simulation, since no bench measures it.

6 Running
=========

``arlen-sizer model --corner NAME`` prints the operating point of every
group and every figure at one corner of the specification, and
``--corner all`` does so at all 11 corners on parallel workers
(``make model-corners``, which ``make check`` runs after the compare). Each
figure is found on its own. One that can't be found is printed as ``not
found`` with the solver's reason, a figure that needs it names it, every
other figure is still printed, and the command exits 1. The exit codes are
given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Code
     - Meaning
   * - 0
     - every figure found at every corner asked for
   * - 1
     - at least one figure not found, each printed with its reason
   * - 2
     - no figure could be sought, for a missing or refused table set, design
       or corner, or a wrong kit or ``PDK``
   * - 3
     - a fault of the tool itself, told on one line with its place

The model reads tables of the design grid, whose VDS starts at 0.01 V and
whose VSB reaches 1 V, since long stacks take their inner units there. It
refuses the full and slice grids of ``make tables`` and ``make
table-slice`` with that reason. A unit size outside the tables, such as a
design point that the tables were not built for, is refused with the
command that builds tables for it, ``arlen-sizer tables --design FILE``.

6.1 Benchmark
-------------

``make model-bench`` times the model of the checkout against the model of
commit 58b7615, the last before it became a package, on the same compare
tables and design point. Each figure of ``model --corner NAME`` is computed,
without ``--range`` and ``--mismatch`` unless the row names them, and a run
with a figure not found is refused. The one-core rows run in one process
pinned to one core, after every corner's tables are loaded and its units
built once. The next table gives the run of 2026-12-25 on the 8-core
machine of this project, with the model of commit 6843be2, seven repeats
after the change and three before it.

.. list-table::
   :header-rows: 1
   :widths: 46 10 22 22

   * - Run
     - Cores
     - Before, median
     - After, median
   * - tables of one corner, loaded
     - 1
     - 0.70 s
     - 0.81 s
   * - one corner, typical
     - 1
     - 4.90 s
     - 0.129 s
   * - 11 corners, one after another
     - 1
     - 52.1 s
     - 1.33 s
   * - slowest corner, ``ff_cold``
     - 1
     - 7.71 s
     - 0.171 s
   * - 11 corners on a pool of workers
     - 8
     - 9.85 s
     - 0.52 s
   * - typical with ``--range --mismatch``
     - 1
     - 36.0 s
     - 1.65 s

Every corner took at most 0.2 s on one core in this run. Earlier runs of the
same bench while other jobs shared the machine gave 0.17 to 0.22 s as the
median at typical and up to 0.4 s at ``ff_cold``, so the 0.2 s holds only on
a quiet core. The gain comes from scalar look-ups that read flat tuples of the
grid's values, logs and signs, from units sliced out of the tables once per
process, from solved curves that the mismatch's shifted circuits share, and
from root searches that start at the last solution. Array
look-ups over the whole grid were tried and measured slower at the 24 to 61
points a solve asks for, so the model does not use them. A pool of workers
adds about 0.3 s of start-up, which ``--corner all`` pays once.

The compare of the same commit (``make compare``) ended with ``compare
PASS: 78 figures at 11 corners within tolerance``. Run again on the same
simulated figures with the model of 58b7615, its largest change of a
printed model figure was 0.037 %, the gm-C time constant at ``tt_cold``
(266.7 ms before, 266.8 ms after). At full precision over the 135 figures
that ``model`` prints at the 11 corners the largest change was 0.050 %, the
same time constant at ``tt_hot`` (0.31811 s before, 0.31795 s after).
