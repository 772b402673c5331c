..
   ----------------------------------------------------------------------------
   tables.rst
   Datasheet of the sg13_lv device tables
   ----------------------------------------------------------------------------

=====================================
Device tables of sg13_lv over corners
=====================================

1 Design
========

The equation model and the optimiser read every device figure from tables,
never from hand constants. ``make tables`` builds them with batch ngspice for
``sg13_lv_nmos`` and ``sg13_lv_pmos`` at the five processes of
``cornerMOSlv.lib`` (sections ``mos_tt``, ``mos_ss``, ``mos_ff``, ``mos_sf``
and ``mos_fs``) and at -20, 27 and 85 °C. Each device, process and
temperature is one file under ``build/tables/``, 30 files in all, and
``build/tables/manifest.json`` lists them.

Every device is a single instance of the kit's subcircuit with ``ng=1`` and
the default ``pre_layout=1``, as in the schematic netlists. Voltages and
currents of the PMOS are those of the mirrored device, VSG, VSD and VBS, as
PSP reports them, so both devices read the same way.

1.1 Grid
--------

The DC grid is given in the next table. Each DC deck holds the 21 devices of
the width and length axes side by side, and sweeps VGS at each VDS and VSB.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Axis
     - Values
     - Points
   * - W
     - 0.15, 0.5 and 2 µm
     - 3
   * - L
     - 0.13, 0.25, 0.5, 1, 2, 5 and 10 µm
     - 7
   * - VSB
     - 0, 0.2 and 0.4 V
     - 3
   * - VDS
     - 0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0 and 1.2 V
     - 9
   * - VGS
     - -0.2 to 1.2 V in steps of 25 mV
     - 57

The width axis is there because the drawn units are narrow. The mirror unit
is 0.15 µm wide, and at that width the threshold, the gate-current density
and the flicker noise all differ from the 0.5 µm split unit.

1.2 Quantities
--------------

The quantities of each DC point are listed in the next table. All come from
PSP's operating-point output of the same run.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Name
     - Unit
     - Content
   * - ``id``
     - A
     - drain terminal current, PSP ``ide``, with junction, GIDL and
       tunnelling parts
   * - ``id_channel``
     - A
     - channel current, PSP ``ids``
   * - ``ig``
     - A
     - gate terminal current, PSP ``ige``
   * - ``igc``
     - A
     - gate-to-channel tunnelling, ``igcs + igcd``
   * - ``igs_overlap``
     - A
     - gate-to-source overlap tunnelling, ``igs - igcs``
   * - ``igd_overlap``
     - A
     - gate-to-drain overlap tunnelling, ``igd - igcd``
   * - ``igb``
     - A
     - gate-to-bulk tunnelling
   * - ``gm``, ``gds``, ``gmb``
     - S
     - transconductance, output conductance, bulk transconductance
   * - ``cgg``, ``cgs``, ``cgd``
     - F
     - gate capacitances
   * - ``vth``
     - V
     - threshold voltage with back and drain bias

PSP's ``gm`` is the slope of ``ide``, so ID in gm/ID and ID/W is the drain
terminal current. At low VGS and high VDS the junction and GIDL current make
``id`` larger than ``id_channel``, and GIDL makes ``gm`` negative at
VGS = -0.2 V and VDS = 1.2 V. The off current is ``id`` at VGS = 0.

1.3 Noise
---------

The noise part of each file holds the drain current noise of every W and L
on a gm/ID grid at five drain voltages, 0.1, 0.3, 0.6, 0.8 and 1.2 V, with
VSB = 0. The gm/ID targets are 2 to 8 /V in steps of 1 and 10 to 34 /V in
steps of 2. For each device the generator finds the VGS of each target from
the DC part, skips the targets above 0.98 of the peak gm/ID or below the
gm/ID at VGS = 1.2 V, and adds one point at the peak itself. Each point is
one ``.noise`` run of one device, whose drain current a noise-free CCVS reads
as a voltage.

A noise point stores VGS, ID, gm and the gm/ID that the operating point gave,
the densities at 1, 10 and 100 Hz, and the white level. The white level is
PSP's ``sid``, the channel's white noise. Junction and tunnelling shot noise
are not in it, and the model adds them as 2q times ``id - id_channel`` and
``ig``. A fit of the ``.noise`` spectrum at 1 and 10 MHz was tried first and
dropped, because induced gate noise lifts the spectrum of long devices above
1 MHz (for a 0.5/10 µm PMOS at 2.2 nA, 5.8e-27 A²/Hz at 10 MHz against a
white level of 1.2e-27 A²/Hz).

2 Files
=======

A table file is JSON with four entries. ``format`` names the layout,
``generator`` names the command that wrote it, ``manifest`` describes the
run, and ``dc`` and ``noise`` hold one flat array per quantity in the order
of the manifest's axes (W, L, VSB, VDS, VGS and W, L, VDS, target). Values
have six significant digits, and a noise target that a device does not reach
is ``null``. The manifest's fields are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Field
     - Content
   * - ``identity``
     - the kit's name and release heading, and the first 16 hex digits of the
       SHA-256 of ``cornerMOSlv.lib`` and ``psp103.osdi``
   * - ``ngspice``
     - the version that ``ngspice -v`` printed
   * - ``library``, ``section``
     - ``cornerMOSlv.lib`` and the section of the process
   * - ``device``, ``process``, ``temperature``
     - the labels the file answers for
   * - ``options``
     - the ``.option`` line of the decks
   * - ``grid``, ``vgs``, ``axes``, ``noise_axes``
     - the grid and the order of the arrays

``manifest.json`` beside the files repeats the identity, the ngspice version
and the grid, and lists each file with its device, section and temperature.

The slice in ``tests/cases/tables/`` is written by ``make table-slice`` and
says so in its ``generator`` field. It holds both devices at ``mos_tt`` and
``mos_ff``, 27 °C, W = 0.5 µm, L of 0.13, 0.5 and 2 µm, VSB of 0 and 0.4 V,
VDS of 0.05, 0.6 and 1.2 V, VGS in steps of 50 mV, and noise at VDS of 0.6
and 1.2 V. The tests read it, and one of them rebuilds it and compares every
file byte for byte.

3 Lookup
========

``DeviceTable`` reads one file and ``TableSet`` reads a folder. ``TableSet``
refuses a folder whose manifest names another kit identity than the one
installed, and ``DeviceTable`` refuses a file whose manifest names another
device, process or temperature than the one asked for. A missing,
truncated or garbled file, a missing entry, an array of the wrong length and
a value that is not a number each stop with a message that names the file.
The message also says what builds the missing tables, which is the
generator that the folder's manifest records, or without a manifest the
make target of that folder (``make tables``, ``make compare-tables``,
``make study-tables`` or ``make table-slice``).

The lookups are given in the next table. Lengths and widths are in metres,
voltages in volts, and every result is in SI units.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Method
     - Result
   * - ``value(q, W, L, VGS, VDS, VSB)``
     - any quantity of section 1.2
   * - ``over_vgs(q, W, L, VDS, VSB)``
     - the quantity at every VGS of the grid
   * - ``gm_id``, ``id_per_width``
     - gm/ID and ID/W at one point
   * - ``off_current(W, L, VDS, VSB)``
     - ``id`` at VGS = 0
   * - ``gate_current(W, L, VGS, VGD, VSB)``
     - ``ig``, ``igc``, ``igs_overlap``, ``igd_overlap`` and ``igb``
   * - ``gate_density(W, L, VGS, VDS, VSB)``
     - ``igc + igb`` per square metre of drawn gate
   * - ``overlap_per_edge(W, L, VGS, VGD, VSB)``
     - ``igd_overlap`` per metre of drain edge
   * - ``gm_id_branch``, ``vgs_at_gm_id``, ``vgs_at_current``
     - the falling branch of gm/ID above its peak, and the VGS of a gm/ID or
       a current on it
   * - ``noise_ratio(W, L, gm/ID, f, VDS)``
     - S_id/ID² at 1, 10 or 100 Hz, or the white level over 2qID
   * - ``noise(W, L, gm/ID, f, ID, VDS)``
     - the density in A²/Hz of a device that carries ID at that gm/ID

Interpolation is multilinear, in log W and log L along the size axes. A
current, conductance or noise value is interpolated on a log scale where the
neighbouring points share a sign, and on a straight line where they do not.
Capacitances and ``vth`` are always interpolated on a straight line. The
noise is interpolated as S/ID² and as white over 2qID, which change slowly
with gm/ID, because near the peak of gm/ID a small step in gm/ID spans
decades of current.

A lookup outside the grid stops with ``TableRangeError``, whose message
names the quantity, the axis, the value and the bound, for example
``gm: vgs = 1.200001 V is above the grid's upper bound 1.2 V
(sg13_lv_nmos mos_tt 27 C)``. The bounds are inclusive. A lookup never
returns NaN.

4 Generation
============

``arlen-sizer tables`` runs one task per device, process and temperature
through a ``concurrent.futures`` process pool, in a fixed order. Each worker
claims a run folder of its own, ``build/run/tables/workerN``, with the kit's
``.spiceinit`` copied in. The claim is a file ``workerN.claim`` that the
worker creates at its first table, so no worker waits for a folder. Each ngspice run has one thread
(``OMP_NUM_THREADS=1`` and ``OMP_THREAD_LIMIT=1``). Progress is printed as
tables done out of tables planned, and a failure stops the pool and names
the deck.

The decks set ``gmin=1e-18 abstol=1e-12 reltol=1e-4``. Every device terminal
is held by a source, so abstol only sets the convergence test of the source
currents. At the kit note's abstol of 1e-15 the PMOS of W = 2 µm and
L = 5 µm or more fell into source stepping at many points, and one deck with
all 21 PMOS devices stalled past 600 s. At 1e-12 every deck converges, and
the values of the W = 2 µm, L = 10 µm PMOS at ``mos_tt``, 27 °C differed
from those of a completed run at 1e-15 by at most 1.3e-6 of themselves. The
probe decks of section 5 run at the kit note's 1e-15 and agree with the
tables.

Table generation was timed at commit f040bd9 on this machine, as a benchmark
and not as a test. The runs are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Run
     - Workers
     - Time
   * - ``make tables``, 8 cores
     - 8
     - 47.2 s
   * - ``taskset -c 0,1 arlen-sizer tables --jobs 2``
     - 2
     - 153.0 s

A run of the same code on two cores just before gave 134.2 s. Each table
took 7.7 to 15.5 s in both runs. Thirty tables fill four rounds of eight
workers, the last one short, so eight cores give a factor of 3.2 over two.

5 Comparisons
=============

One point of each kind of figure is held against a hand calculation or a
second simulation, tightly enough to catch a factor of 2 or swapped corners.
``tests/test_tables.py`` gates each comparison on the slice, and on small
tables that it builds at ss, -20 °C and tt and ff at 85 °C.
``make table-report`` repeats them on the full set and writes
``tables_checks.csv`` beside this datasheet, a generated file. The figures
below come from ``make table-report`` at commit f040bd9.

5.1 Off current
---------------

The off current of a 0.5/0.5 µm device at VGS = 0 and 0.6 V across it is
held against the architecture, section 1.1, within 5 %. The results are in
the next table.

.. list-table::
   :header-rows: 1
   :widths: 18 16 22 22 22

   * - Device
     - Corner
     - Table
     - Plan
     - Ratio
   * - NMOS
     - ss, -20 °C
     - 0.393 pA
     - 0.4 pA
     - 0.983
   * - NMOS
     - tt, 27 °C
     - 78.8 pA
     - 79 pA
     - 0.997
   * - NMOS
     - ff, 27 °C
     - 0.503 nA
     - 0.50 nA
     - 1.005
   * - NMOS
     - tt, 85 °C
     - 1.08 nA
     - 1.1 nA
     - 0.982
   * - NMOS
     - ff, 85 °C
     - 5.11 nA
     - 5.1 nA
     - 1.001
   * - PMOS
     - ss, -20 °C
     - 0.0329 pA
     - 0.03 pA
     - 1.097
   * - PMOS
     - tt, 27 °C
     - 2.40 pA
     - 2.4 pA
     - 1.002
   * - PMOS
     - ff, 27 °C
     - 14.7 pA
     - 15 pA
     - 0.979
   * - PMOS
     - tt, 85 °C
     - 43.9 pA
     - 44 pA
     - 0.998
   * - PMOS
     - ff, 85 °C
     - 196 pA
     - 196 pA
     - 0.999

The PMOS at ss, -20 °C misses 5 %. The plan gives that figure to one digit,
and 0.0329 pA rounds to it, but the test keeps the 5 % limit and lists the
case as a miss (``test_off_current_matches_the_plan_within_5_percent``, case
``pmos-ss--20``, marked as an expected failure). At this corner 61 % of the
PMOS off current is overlap tunnelling into the drain, not channel current.

5.2 Weak-inversion gm/ID
------------------------

The slope factor n is taken from the slope of ln ID over the 50 mV above the
peak of gm/ID of a 0.5/0.5 µm device at VDS = 0.6 V, and gm/ID from PSP's gm
is held against 1/(n UT) within 2 %. Over all 30 tables n lies between 1.216
and 1.306 and the ratio between 0.998 and 0.999. The peak sits at VGS from
-0.025 V (NMOS, ff, 85 °C) to 0.3 V (PMOS, ss, -20 °C), because below it the
leakage of section 1.2 takes over the drain current.

5.3 Gate current
----------------

The gate-current figures are given in the next table, all at tt, 27 °C. The
probe ``benches/unit_gate.sp`` is a direct ngspice run of one 0.5/0.5 µm
unit at abstol 1e-15.

.. list-table::
   :header-rows: 1
   :widths: 40 18 22 20

   * - Figure
     - Table
     - Reference
     - Ratio
   * - NMOS drain overlap at VGD = -0.6 V, VGS = 0, per 0.5 µm unit
     - 46.0 fA
     - about 42 fA, the plan
     - 1.096
   * - The same, against the probe
     - -46.04 fA
     - -46.04 fA
     - 1.000
   * - PMOS drain overlap at VGD = -0.6 V, per unit, against the probe
     - -111.0 fA
     - -111.0 fA
     - 1.000
   * - NMOS gate current at VGS = 0.125 V, VGD = -0.475 V, off the slice's
       VGS grid, against the probe
     - -22.61 fA
     - -22.61 fA
     - 1.000
   * - NMOS gate density at VGS = 0.6 V, VDS = 0.6 V, W/L = 2/10 µm
     - 3.97 pA/µm²
     - about 3.6 pA/µm², the plan
     - 1.103
   * - The same at VGS = 0.2 V
     - 0.0377 pA/µm²
     - about 0.03 pA/µm², the plan
     - 1.258

The test holds the overlap within 25 % of the plan and within 1 % of the
probe, the off-grid point within 5 %, and the densities within 30 % of the
plan's rounded figures. Each of these still catches a factor of 2.

5.4 Noise
---------

The noise figures are held against ``benches/unit_noise.sp``, a direct
``.noise`` run of single 0.5/0.5 µm units at VDS = 0.6 V, whose white level
comes from the spectrum at 1 and 10 MHz (valid for these units, see
section 1.3). The test holds each within 5 %. The results are in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Unit and bias
     - 1 Hz
     - 10 Hz
     - 100 Hz
     - White
   * - NMOS, VGS = 0.33 V, gm/ID = 17.6 /V
     - 0.997
     - 0.997
     - 0.997
     - 0.997
   * - PMOS, VSG = 0.36 V, gm/ID = 24.0 /V
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - NMOS at 16.6 nA, gm/ID = 30.8 /V
     - 1.009
     - 1.011
     - 1.032
     - 1.001

The NMOS white level at 16.6 nA is 0.959 of 2qID, the shot noise of weak
inversion (the test holds it within 10 %). The PMOS gives 1.82 of 2qID at
L = 0.5 µm and 1.92 at L = 10 µm near its peak gm/ID, which reproduces the
1.92 of the design review, finding 1.4.

6 Findings
==========

6.1 Flicker noise depends on the drain voltage
----------------------------------------------

The design review, finding 1.4, gives S_id/ID² = 3.0e-7 at 1 Hz for one
0.5/0.5 µm NMOS at 16.6 nA. The tables give the values in the next table at
tt, 27 °C, and a direct ``.noise`` run at VDS = 0.6 V gave 3.82e-7.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - VDS
     - S_id/ID² at 1 Hz
     - Against 3.0e-7
   * - 0.1 V
     - 6.31e-7
     - 2.105
   * - 0.3 V
     - 5.02e-7
     - 1.672
   * - 0.6 V
     - 3.85e-7
     - 1.283
   * - 0.8 V
     - 3.38e-7
     - 1.128
   * - 1.2 V
     - 2.81e-7
     - 0.935

The review's figure matches a drain near 1.0 V. With the pair drains held
near 0.7 V (the architecture, section 1.9) the unit gives 3.61e-7, 20 %
above the figure that the noise budget was built on. The noise model must
read the table at the real drain voltage. The review's figure is kept as a
listed miss at 0.6 V (``test_flicker_of_the_split_unit_matches_the_review``,
marked as an expected failure).

6.2 Gate current splits into overlap and channel parts
------------------------------------------------------

PSP's ``igs`` and ``igd`` are the whole gate-to-source and gate-to-drain
currents, with the channel's share included. The drain overlap part,
``igd - igcd``, depends on VGD alone. It stays at -46.0 fA per 0.5 µm unit
for VGS from 0 to 0.6 V at VGD = -0.6 V, while ``igd`` itself runs from -46
to +647 fA. The channel part depends on the gate's inversion, so its density
per square micron rises with VDS falling and with width shrinking (at
VGS = 0.6 V, 12.2 pA/µm² for 0.5/0.5 µm at VDS = 0.05 V and 3.97 pA/µm² for
2/10 µm at VDS = 0.6 V).

7 Plots
=======

``make table-report`` draws the plots below from ``build/tables``. They are
generated files.

gm/ID against ID/W for W = 0.5 µm at VDS = 0.6 V and VSB = 0, for L of 0.13,
0.5 and 10 µm at the three temperatures, one figure per process. Each curve
starts at the peak of gm/ID.

.. image:: tables_gm_id_tt.png
.. image:: tables_gm_id_ss.png
.. image:: tables_gm_id_ff.png
.. image:: tables_gm_id_sf.png
.. image:: tables_gm_id_fs.png

Gate current against VGS (gate-to-channel density of a 2/10 µm device at
VDS = 0.6 V) and against VGD (drain overlap per micron of edge of a
0.5/0.5 µm device at VGS = 0), at ss, -20 °C, tt, 27 °C and ff, 85 °C.

.. image:: tables_gate_current.png
