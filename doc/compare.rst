..
   ----------------------------------------------------------------------------
   compare.rst
   Datasheet of the model compare
   ----------------------------------------------------------------------------

==================================================
Model compare of the low-gm OTA and the gm-C cell
==================================================

1 Design
========

``arlen-sizer compare`` holds the equation model of the ``model`` package against
fresh ngspice runs of the committed netlists ``views/spice/lowgm_ota.spice``
and ``views/spice/gmc_cell.spice``, at every ``[[corner]]`` of
``signoff/lowgm_ota.limits.toml``. The model reads the design point and the
device tables. The runs read only the netlists, the benches and the kit, so
no code of the model lies on the simulated side. The compare refuses netlists
that differ from the ones the design point writes.

1.1 Figures
-----------

The compared figures are listed in the next table. Every figure is compared
at all 11 corners, the offset sigma at ``typical`` only.

.. list-table::
   :header-rows: 1
   :widths: 16 18 56 10

   * - Figure
     - Bench
     - Measurement
     - Unit
   * - gm
     - ``compare_ota.sp``
     - slope of the current out of OUT over INP at VDD/2 ± 10 mV, with INN
       and OUT held at VDD/2
     - pS
   * - range
     - ``compare_ota.sp``
     - linear range by the model's rule, the span about zero where the slope
       of the current out of OUT stays within 20 % of its value at zero, over
       a differential input of ±0.5 V in 10 mV steps with OUT held at VDD/2
     - V
   * - full scale
     - ``compare_ota.sp``
     - the lesser change of the current out of OUT from zero input to either
       end of the same sweep, at ±0.5 V
     - pA
   * - tau
     - ``compare_gmc.sp``
     - -tan(phase) / (2 π f) of v(out) over v(inp), interpolated where the
       phase crosses -45°, from an AC run of 1 mHz to 1 kHz at 20 points a
       decade
     - ms
   * - noise
     - ``compare_gmc.sp``
     - ``onoise_total`` of ``.noise v(out) vinp dec 20 1 1000``
     - mV rms
   * - INN current
     - ``compare_ota.sp``
     - current into INN at INP = INN = OUT = VDD/2
     - pA
   * - NMOS unit, PMOS unit
     - ``compare_ota.sp``
     - drain current of one 0.5/0.5 µm device at \|VGS\| 0.3 V, \|VDS\| 0.6 V,
       source and bulk at 0
     - nA
   * - offset sigma
     - ``compare_offset.sp``
     - sample standard deviation of OUT - INP of the gm-C cell over the
       mismatch seeds 1 to 40 of ``mos_tt_mismatch``
     - mV

The runs also record figures that the model does not predict. These are the
nominal offset of the gm-C cell, the supply current with the 1 µA bias
(``idd_ua``), the output conductance from OUT at VDD/2 ± 50 mV (``go_ps``)
and the current that the OTA drives into OUT held at INP (``hold_pa``).

1.2 Runs
--------

The four benches and their starting points are given in the next table.
Every bench runs at the corner's process, temperature, supply and capacitor
section, with ``gmin=1e-18 abstol=1e-15 reltol=1e-4`` and one ngspice
thread.

.. list-table::
   :header-rows: 1
   :widths: 20 12 40 28

   * - Bench
     - Runs
     - Content
     - Start
   * - ``compare_op.sp``
     - 11
     - operating point of the gm-C cell with OUT held at INP, written with
       ``wrnodev``
     - the typical node set of ``benches/nodeset.inc``, read as nodes of the
       gm-C cell, 2 to 18 s
   * - ``compare_gmc.sp``
     - 11
     - offset, tau and noise of the gm-C cell
     - node set of its corner
   * - ``compare_ota.sp``
     - 11
     - four DC sweeps of the OTA, gm, the two halves of the range sweep and
       go, with one unit of each device beside it
     - node set of its corner, ``xdut.xota.*`` read as ``xdut.*``
   * - ``compare_offset.sp``
     - one a worker
     - offset of the gm-C cell at a range of mismatch seeds
     - node set of ``typical``

Every analysis of an ngspice session finds its operating point from scratch.
A node set of the corner brings that from about 3100 Newton iterations to
four. The operating point itself starts from the OTA bench's typical node
set, which took the one at ``ss_cold`` from 102 s to 17 s on one core with
the same node voltages to the six digits that ``wrnodev`` writes. The compare therefore starts the 11 operating points first, the
typical one ahead and then the cold ones, and each finished operating point
releases the other two benches of its corner. The finished typical one also
releases the offset runs, whose 40 seeds are split into one range a worker.
Each range half starts at zero input and steps outward, since a sweep that
starts at -0.5 V can miss its first operating point, and the two halves
must meet at zero within 1e-3 of the largest current.

Each worker runs in its own folder ``build/compare/run/workerN`` with the
kit's ``.spiceinit``, and a progress line is printed as each run ends. A
worker takes its folder at its first run by creating ``workerN.claim``,
the first of the pool's folders that no other worker holds, so no worker
ever waits for a folder. One that finds every folder held fails at once
with a message, and the compare exits 2. The claims are cleared before and
after each pool. The table builder and the study take their folders the
same way.

2 Verdict
=========

The tolerances and the reason for each are the table ``CHECKS`` in
``src/arlen_sizer/compare.py``. A relative limit t holds when
\|predicted - simulated\| ≤ t \|simulated\|. A factor f holds when the
ratio of predicted to simulated lies from 1/f to f, so opposite signs fail.
Where a figure has a floor, two values whose magnitudes both lie below it
agree.

The compare prints one aligned table of every row and writes it to
``build/compare/compare.csv``. The rows follow the order of ``CHECKS`` and
then the order of the corners in the limits file. The last line is one of
the two verdicts below.

.. code-block:: text

   compare PASS: 89 figures at 11 corners within tolerance
   compare FAIL: <figure> at <corner>, predicted X, simulated Y, outside <limit>

A FAIL names the row with the largest error over its tolerance. On a tie it
names the first such row in table order. The exit codes are given in the
next table.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Code
     - Meaning
   * - 0
     - every row within its tolerance
   * - 1
     - at least one row outside
   * - 2
     - the compare could not run, for a missing table, netlist, bench or
       figure, a garbled ngspice line, ngspice not on PATH, a failed
       operating point, a model error or a wrong kit

3 Simulated figures
===================

The figures of the design point with the splitter cascode are given in the
next table. They come from one run of the compare's own functions on 24
December 2026, which ran the benches on 3 workers in 202 s. The offset
bench's sweeps reach ±0.6 V, because seed 2 settles at 419 mV. Over the 40 mismatch
samples at ``typical`` the offset of the gm-C cell has a mean of 49.3 mV and
a sigma of 144.6 mV, from -146.0 to 419.1 mV. Against the model the run
ended in ``compare PASS: 67 figures at 11 corners within tolerance``, and
``doc/model.rst``, section 4, gives the ratios.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - gm (pS)
     - tau (ms)
     - noise (mV)
     - INN (pA)
     - NMOS (nA)
     - PMOS (nA)
     - offset (mV)
   * - ``typical``
     - 5.13
     - 320.1
     - 0.220
     - 0.023
     - 524.3
     - 19.44
     - 2.5
   * - ``tt_cold``
     - 6.87
     - 267.2
     - 0.224
     - 0.068
     - 220.8
     - 4.977
     - -7.4
   * - ``tt_hot``
     - 4.17
     - 288.9
     - 0.255
     - -0.142
     - 1062
     - 70.41
     - 28.8
   * - ``ss_cold``
     - 7.28
     - 294.4
     - 0.241
     - 0.017
     - 28.5
     - 0.7442
     - -1.1
   * - ``ss_hot``
     - 4.61
     - 387.3
     - 0.270
     - -0.081
     - 373.1
     - 20.72
     - 38.3
   * - ``ff_cold``
     - 6.38
     - 212.8
     - 0.204
     - 0.267
     - 931
     - 34.52
     - -39.4
   * - ``ff_hot``
     - 3.65
     - 144.7
     - 0.245
     - -0.108
     - 2304
     - 217.4
     - -13.9
   * - ``sf_cold``
     - 6.69
     - 283.0
     - 0.223
     - 0.034
     - 84.28
     - 13.48
     - -2.1
   * - ``sf_hot``
     - 3.95
     - 342.5
     - 0.260
     - -0.119
     - 652.7
     - 127.6
     - 38.8
   * - ``fs_cold``
     - 7.03
     - 247.8
     - 0.224
     - 0.138
     - 482.9
     - 1.947
     - -16.6
   * - ``fs_hot``
     - 4.33
     - 231.1
     - 0.248
     - -0.135
     - 1599
     - 38.97
     - 15.6

The unit currents agree with ``model.unit_current`` to four digits at every
corner, on the tables of ``make tables`` and on the compare table set.

3.1 Linear range
----------------

The linear range of the whole OTA is given in the next table, from the
compare run of this change on 24 December 2026. It ran the benches on 6
workers of the shared 8-core machine in 132 s and ended in ``compare PASS:
78 figures at 11 corners within tolerance``. A range of 1 V is the whole
sweep, so both sides reach its end there.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - ngspice (V)
     - model (V)
     - ratio
   * - ``typical``, ``tt_cold``, ``tt_hot``, ``ss_cold``, ``ss_hot``,
       ``sf_hot``, ``fs_hot``
     - 1
     - 1
     - 1.000
   * - ``ff_cold``
     - 0.61
     - 0.71
     - 1.164
   * - ``ff_hot``
     - 0.71
     - 0.77
     - 1.085
   * - ``sf_cold``
     - 0.95
     - 1
     - 1.053
   * - ``fs_cold``
     - 0.94
     - 0.97
     - 1.032

The range takes a relative tolerance of 25 %, which a halved range fails
with an error of twice the tolerance. The widest disagreement, at
``ff_cold``, uses two thirds of it.

3.2 Full scale
--------------

The full-scale current is given in the next table, from the compare run of
25 December 2026 at the commit that added it. It ran on 6 workers and ended
in ``compare PASS: 89 figures at 11 corners within tolerance``. The model
holds the current within 1.5 % at the cold corners and at typical, and it is
10 to 25 % low at the hot corners, where its gm is low by about as much. At
``ff_hot`` the ratio 0.751 stands at the edge of the 25 % tolerance, which
the issue of the model at any supply is to mend.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - ngspice (pA)
     - model (pA)
     - ratio
   * - ``typical``
     - 2.473
     - 2.467
     - 0.998
   * - ``tt_cold``
     - 3.252
     - 3.244
     - 0.998
   * - ``tt_hot``
     - 2.059
     - 1.739
     - 0.844
   * - ``ss_cold``
     - 3.515
     - 3.51
     - 0.999
   * - ``ss_hot``
     - 2.281
     - 2.064
     - 0.905
   * - ``ff_cold``
     - 2.567
     - 2.576
     - 1.003
   * - ``ff_hot``
     - 1.605
     - 1.205
     - 0.751
   * - ``sf_cold``
     - 3.126
     - 3.173
     - 1.015
   * - ``sf_hot``
     - 1.951
     - 1.577
     - 0.808
   * - ``fs_cold``
     - 3.302
     - 3.282
     - 0.994
   * - ``fs_hot``
     - 2.076
     - 1.782
     - 0.858

3.3 Supply bias and leakage shares
----------------------------------

The design point moved to the supply bias of the blocks datasheet, section
3.7, with drain-end units at OUT, and the model's stacks took the shunted
leakage shares of the model datasheet, section 2.2. The tables of sections 3
to 3.2 are of the fixed-bias point before that change. The ratios of the
compare run of 25 December 2026 after it are given in the next table,
predicted over simulated. It ran the benches on 3 workers in 224 s and
ended in ``compare PASS: 89 figures at 11 corners within tolerance``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - gm
     - tau
     - full scale
     - range
   * - ``typical``
     - 0.982
     - 1.009
     - 0.991
     - 1.000
   * - ``tt_cold``
     - 0.987
     - 0.978
     - 0.995
     - 1.000
   * - ``tt_hot``
     - 0.987
     - 0.937
     - 1.030
     - 1.000
   * - ``ss_cold``
     - 0.990
     - 0.986
     - 0.994
     - 1.000
   * - ``ss_hot``
     - 0.993
     - 0.997
     - 1.029
     - 1.000
   * - ``ff_cold``
     - 0.998
     - 0.968
     - 1.050
     - 1.155
   * - ``ff_hot``
     - 1.017
     - 0.992
     - 1.065
     - 1.000
   * - ``sf_cold``
     - 0.989
     - 0.994
     - 1.004
     - 1.042
   * - ``sf_hot``
     - 1.009
     - 0.969
     - 1.032
     - 1.000
   * - ``fs_cold``
     - 0.989
     - 1.004
     - 0.993
     - 1.000
   * - ``fs_hot``
     - 1.033
     - 1.012
     - 1.023
     - 1.000

gm now lies within 3.3 % of the simulator at every corner, where the hot
corners were 6 to 25 % low before, and the full scale within 6.5 %. The
widest disagreement is the range at ``ff_cold``, 0.82 against 0.71 V, which
uses three fifths of its tolerance.

4 Stored figures
================

A run writes every simulated figure to ``build/compare/simulated.json``,
with the SHA-256 of each netlist and bench, ``kit.identity()``, the options
and the corners. ``--simulated FILE`` reads such a file instead of running
ngspice, for a planted fault that touches only the model side. It refuses
the file when any digest, the kit, the options or the corners differ from
the present ones.

5 Operating points
==================

5.1 Transient op
----------------

When gmin and source stepping fail, ngspice ends an operating point with a
transient of 10 µs and takes its end state as the operating point. With the
2 pF capacitor at OUT charged by picoamperes, that state is no DC solution.
In a first run it left OUT at 12 to 40 mV at ``tt_cold``, ``ss_cold`` and
``sf_cold``, where the OTA drives 7 to 50 pA into OUT, and it took two of
the 40 mismatch samples, putting seed 10 at 83 mV instead of 162 mV. Every
bench therefore deselects it with ``optran 1 1 1 0 10u 0``, and the compare
refuses any output that reports a transient op.

5.2 OUT held
------------

With OUT free, every stepping method fails at ``tt_cold``, ``ss_cold`` and
``sf_cold``. ``compare_op.sp`` therefore holds OUT at INP, which is also the
operating point of ``compare_ota.sp``. ``compare_gmc.sp`` and
``compare_offset.sp`` hold OUT a step above INP, sweep the step and take the
offset where the OTA drives no current into OUT. ``meas`` misses a crossing
in the first interval of a sweep, so each sweep starts two steps back.
``compare_gmc.sp`` holds OUT through an inductor of 1e18 H, which carries
less than 10 fA at the operating point and is open at every frequency of
the AC and noise runs. Where the free operating point converges, both
agree to 0.2 mV in the offset and to 0.1 % in tau and noise.

5.3 Noise unit
--------------

``onoise_total`` is read as V rms. Each run checks it against the root of
the trapezoidal integral of ``onoise_spectrum`` squared, which must agree
within 2 %, and a test on a 100 GΩ and 2 pF cell checks it against
kT/C over the band.
