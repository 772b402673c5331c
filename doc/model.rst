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
hold as the bulk current ``ib``. A current that enters a channel at a node
reaches the drain end with the share of the channel's resistance that lies
on the source side of that node. A unit's resistance goes as the inverse of
its forward part, which falls in equal steps from the source node to the
drain node. The drain terminal of a stack therefore carries

.. code-block:: text

   Idrain = I - Σ share(k) · Igate(k) + Σ share(k) · Ijunction(k)

For an even gate current along a uniform chain the share is one half. The
node voltages come from inverting the forward part. A stack longer than 24
units samples the gate and junction current at 24 node voltages and
interpolates, since its inner units see almost no VDS.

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

Every stage after the pair is a current mirror, so each device's relative
noise reaches OUT unchanged. Each source is referred to OUT as a current at
the output branch current. Its gain is listed in the next table, where
s = 1/61 is the split share.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Source
     - Gain to OUT
   * - M1a, M2a
     - (1 - s) · Ibranch / Isplit
   * - M1b, M2b
     - s · Ibranch / Isplit
   * - tail M6, M7
     - s · Ibranch / Isplit
   * - mirror diodes M10
     - Ibranch / Isplit
   * - mirror stacks M14, M16, M17
     - 1

A stack's white noise is its unit's ratio to 2qI at the stack's current, and
its relative flicker noise is the unit's over the stack's unit count. The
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
a swapped sense. The checks are given in the next table. The figures marked
compare are held at every corner by ``arlen-sizer compare``.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Check
     - Where
   * - gm, tau, noise, INN current, unit current, offset sigma
     - fresh ngspice runs at every corner
     - compare
