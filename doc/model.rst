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

``src/arlen_sizer/model.py`` predicts the figures of one design point of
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

1.1 Tables
----------

The model reads the compare table set, which ``make compare-tables`` builds
on the design grid of ``tables.design_grid``. That grid holds every unit
size of the design point, so the model interpolates only in VGS, VDS and VSB.
Its axes reach the inner units of long stacks, with VDS from 10 mV and VSB
up to 0.8 V, and the grid is given in the next table.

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
     - 0, 0.15, 0.3, 0.45, 0.6 and 0.8 V
     - 6
   * - VDS
     - 0.01, 0.025, 0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0 and 1.2 V
     - 11
   * - VGS
     - -0.6 to 1.2 V in steps of 25 mV
     - 73

A value between grid points is interpolated on a log scale where all eight
neighbours share one sign and on a straight line elsewhere. The gate current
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
hold as the bulk current ``ib``. In the long channel each unit's current is
the difference of the forward parts at its ends, so the units' currents sum
to the same total whatever leaks. A current that leaves or enters at node k
of n then reaches the drain end with the share k/n, and the drain terminal
of a stack carries

.. code-block:: text

   Idrain = I - Σ (k/n) · Igate(k) + Σ (k/n) · Ijunction(k)

For an even gate current the share is one half. The top unit's drain current
from the table already holds its own gate-to-drain part, so its gate current
counts toward the gate node but not toward this loss. The node voltages come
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
   * - IBIAS
     - M5's stacks carry Ibias as a diode
   * - DA1, DA2, DB1, DB2
     - each pair device meets its diode load (M10 or MD) at one drain voltage
   * - S1, S2
     - Kirchhoff's law at each source node: the side's units, the tail, the
       degeneration's current and the degeneration's gate current into the
       node, by Newton's method in two dimensions
   * - mirror outputs
     - M10 at the split current less the stack's gate current, M14 from the
       diode's VSG with its leakage
   * - LIFT, G, MO2
     - ML carries MB, M16 and M17, MF carries what MB sinks, and M16 carries
       the second mirror's output plus MF's gate current, iterated in turn

The fixed-gate resistor's gate current reaches nanoamperes at VGS near
0.65 V, 2.75 nA at the typical corner and 7.8 nA at ``ff_hot``, and it flows
into the source nodes. Its slope with the source voltage is about a sixth of
the resistor's own conductance at ``ff_hot``, which is why the model carries
it.

2.4 Figures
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
       their solved VGS and VGD
   * - offset, tau
     - the gm-C node settles where the OTA's output equals the INN gate
       current, by Newton steps in the node voltage. The node's conductance
       G there is gm + go + the INN current's slope, and tau = C / G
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

2.5 Noise
---------

Every stage after the pair is a current mirror, so each source reaches OUT
through the small-signal slope of the mirrors after it. The slope is taken
by a difference of ±1 % of the mirror's input, since at hot corners part of
the branch current is leakage that no input current sets. The gains are
listed in the next table, where s = 1/61 is the split share.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Source
     - Gain to OUT
   * - M1a, M2a
     - (1 - s) · the slope of their mirror chain
   * - M1b, M2b
     - s · the slope of their mirror chain
   * - tail M6, M7
     - s · the slope of their mirror chain
   * - mirror diodes M10
     - the slope of their mirror chain
   * - M14 of the first mirror, M17
     - 1
   * - M14 of the second mirror, M16
     - the slope of the output mirror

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

2.6 Mismatch
------------

Each device group takes one draw of the kit's threshold shift and mobility
factor, ``delvto`` and ``factuo`` of ``sg13g2_moslv_mismatch.lib``, over the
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
builds at tt, 27 °C. The probes named there are the committed decks in
``tests/cases/``, and the bench figures come from the compare runs of this
change, whose ngspice figures were the same to four digits in each run. The figures marked compare are held at every corner by
``arlen-sizer compare``, whose runs ``doc/compare.rst`` describes.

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
   * - S1, DA1, DB1, IBIAS nodes
     - ``probe_ota_operating_point.sp``
     - 0.4293, 0.9863, 0.7058, 0.2980 V
     - 0.4292, 0.9861, 0.7046, 0.2919 V
     - 10 mV
   * - split unit and tail current
     - ``probe_ota_operating_point.sp``
     - 2.76, 121.7 nA
     - 2.78, 121.8 nA
     - 5 %
   * - MO2, LIFT, G nodes
     - ``probe_ota_operating_point.sp``
     - 0.6170, 0.1616, 0.4067 V
     - 0.6114, 0.1588, 0.4046 V
     - 15 mV
   * - supply current
     - ``compare_ota.sp`` at typical
     - 1.248 µA
     - 1.250 µA
     - 3 %
   * - linear range
     - ``probe_linear_range.sp`` and ``model.span``
     - 0.72 V
     - 0.76 V
     - 15 %
   * - gm-C offset
     - ``compare_gmc.sp`` at typical
     - 1.73 mV
     - 1.64 mV
     - factor 1.5
   * - tau
     - C / gm, which the other conductances can only shorten
     - 0.85 C / gm
     - C / gm
     - 0.7 to 1
   * - white noise
     - 2qI times the table's ratio, far above the flicker corner
     - slice unit at 16.6 nA
     - 2qI
     - 2 %
   * - offset share of one split unit
     - (I_side / gm_pair) · gm/ID · sigma(Vt), architecture section 1.9
     - 65.3 mV
     - 59.7 mV
     - 20 %
   * - full scale
     - 2 k · 18.2 pA, architecture section 1.9
     - 5.01 pA
     - 4.37 pA
     - factor 1.5
   * - output conductance
     - ``compare_ota.sp`` at typical
     - 0.095 pS
     - 0.084 pS
     - factor 1.5
   * - sigma(ln gm) at 1.08 V
     - ``probe_gm_spread.sp``, 40 seeds
     - 0.171
     - 0.188
     - factor 1.5
   * - ln gm, 1.08 V over 1.2 V
     - ``probe_gm_spread.sp``, its mean of ln gm
     - -0.055
     - -0.097
     - 0.06, two standard errors
   * - capacitor
     - cap_carea and CJSW of the kit at each capacitor corner
     - 2.004 pF at cap_typ
     - by hand
     - 1e-9
   * - mismatch of a group
     - delvto and factuo of the kit over the square root of the gate area
     - by group
     - by hand
     - exact
   * - area
     - the blocks datasheet's cell areas, both mirrors counted
     - 7702 µm²
     - 7702 µm²
     - exact

The output conductance agrees within 2 to 19 % at every corner of the same
runs, and the nominal offset of the gm-C cell within 0.1 to 6 mV. Neither
is a row of the compare.

4 Predicted against simulated
=============================

The figures at the typical corner, ``ff_hot`` and ``ss_cold`` are given in
the next table. They come from ``make compare`` in the CI run of a clean
clone at commit 515ea39 on 2 cores, whose fresh ngspice runs and model
predictions ended in ``compare PASS: 67 figures at 11 corners within
tolerance``. The ratio is predicted over simulated.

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
     - 7.989 pS
     - 8.222 pS
     - 0.972
     - 25 %
   * - gm
     - ff_hot
     - 5.528 pS
     - 6.812 pS
     - 0.812
     - 25 %
   * - gm
     - ss_cold
     - 8.975 pS
     - 9.552 pS
     - 0.940
     - 25 %
   * - tau
     - typical
     - 213.0 ms
     - 215.0 ms
     - 0.991
     - 25 %
   * - tau
     - ff_hot
     - 80.30 ms
     - 92.81 ms
     - 0.865
     - 25 %
   * - tau
     - ss_cold
     - 239.7 ms
     - 230.1 ms
     - 1.041
     - 25 %
   * - noise, 1 Hz to 1 kHz
     - typical
     - 0.2538 mV
     - 0.2377 mV
     - 1.068
     - 30 %
   * - noise, 1 Hz to 1 kHz
     - ff_hot
     - 0.2262 mV
     - 0.2466 mV
     - 0.917
     - 30 %
   * - noise, 1 Hz to 1 kHz
     - ss_cold
     - 0.2418 mV
     - 0.2305 mV
     - 1.049
     - 30 %
   * - INN current
     - typical
     - 0.0341 pA
     - 0.0264 pA
     - 1.295
     - factor 1.5
   * - INN current
     - ff_hot
     - -1.278 pA
     - -1.388 pA
     - 0.921
     - factor 1.5
   * - INN current
     - ss_cold
     - 0.0346 pA
     - 0.0344 pA
     - 1.007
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
     - 97.82 mV
     - 92.56 mV
     - 1.057
     - factor 1.5

Over all 11 corners of that run, the ratios lay from 0.812 (``ff_hot``) to
1.023 (``sf_cold``) for gm, from 0.865 (``ff_hot``) to 1.126 (``tt_hot``)
for tau, from 0.917 (``ff_hot``) to 1.138 (``ff_cold``) for the noise and
from 0.864 (``tt_hot``) to 1.295 (typical) for the INN current. The unit
currents lie on grid points of the tables, so they agree to four digits. The
planted fault that swaps the ff and ss tables fails the compare on the INN
current at ``ss_cold``, whose sign it turns.

The figures show what sets the design point. The split units M1a and M2a
carry 88 % of the offset variance, 65 mV each of the 98 mV sigma, then the
mirror diodes M10 (16 mV each) and the output mirror stacks (10 mV each), by
``offset_contributions`` at typical. At ``ff_hot`` the INN current of -1.3 pA
over gm is -231 mV, and the OTA's full scale of 5.4 pA is only 3.8 times
the currents on the gm-C node (``arlen-sizer model --corner ff_hot``).

5 Limits
========

The model's known limits are listed below. Each is printed by a test or by
the compare and none is eased.

- gm at the hot corners lies 6 to 19 % below the simulator's, most at
  ``ff_hot``, where the stacks' leakage makes up half of the mirrors' output
  current. The mirrors' small-signal slope there rests on the first-order
  leakage share of section 2.2.
- At a fixed gate voltage the M17 stack's current at typical is 3 % above
  the simulator's, and the M14 stack's agrees to 0.1 %.
- The pair-drain cascode of the architecture, section 1.9, is not built yet,
  so the model has no cascode and takes the drains from the mirror and dump
  diodes. The cascode comes with its block and the sizing study.
- The triode degeneration candidate is modelled but not held against a
  simulation, since no bench measures it. On the design point with
  ``degeneration = "triode"`` at typical, ``arlen-sizer model --range``
  gives gm 6.09 pS and a linear range of 0.04 V, which agrees with the
  0.05 to 0.07 V of the design review, finding 1.1.

6 Running
=========

``arlen-sizer model --corner NAME`` prints the operating point of every
group and every figure at one corner of the specification. ``--range`` adds
the linear range (about 20 s) and ``--mismatch`` the offset sigma and
sigma(ln gm) (about 2 min). One corner's figures take about 10 s on one core.
