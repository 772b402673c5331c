..
   ----------------------------------------------------------------------------
   yield.rst
   Datasheet of the mismatch yield run
   ----------------------------------------------------------------------------

==========================================
Mismatch yield of the low-gm OTA's gm
==========================================

1 Design
========

``arlen-sizer yield`` runs the sign-off bench ``benches/gm.sp`` on the
committed netlist ``views/spice/lowgm_ota.spice`` once for each mismatch
seed of ``mos_tt_mismatch``, at tt and 27 °C. Each sample measures gm by the
bench's own DC slope over ±10 mV, with OUT held at VDD/2, and judges it
against the window of the rows ``gm_yield`` and ``gm_yield_1v0`` of
``signoff/lowgm_ota.limits.toml``. The run is the 500-sample form of those
40-sample rows. It reads the same bench, includes and options as sign-off,
so no code of the equation model lies on the simulated side.

1.1 Run
-------

The settings of a run are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Setting
     - Value
     - Option
   * - supplies
     - 1.08 V (binding row), 1.0 V (stretch row)
     - ``--vdd``, repeatable
   * - samples at each supply
     - 500
     - ``--samples``
   * - mismatch seeds
     - 1 to 500, the same at each supply
     - ``--first-seed``
   * - process, temperature
     - tt, 27 °C
     -
   * - simulator options
     - ``gmin=1e-18 abstol=1e-15 reltol=1e-4``
     -

Each sample is one ngspice run of one deck. ``benches.compose`` builds the
deck from the bench's title, the kit's ``mos_tt_mismatch`` section, the
supply, ``.option seed=N`` and the netlist, and reads in each
``.include $ROOT/<path>`` of the bench with the project root as ``$ROOT``, as
sign-off does. The bench prints ``gm_ps``, ``go_ps`` and ``gm_in_window``,
and ``vos_mv`` only where its sweep finds a zero crossing.

1.2 Nominal and node set
------------------------

The bench reads two generated files, both written by ``arlen-sizer
nominal`` (``make nominal``) and listed in the next table. Each begins with
the digest of the netlist that it was generated from, and ``arlen-sizer
yield`` refuses a ``nominal.inc`` of another netlist.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Content
   * - ``benches/nodeset.inc``
     - one ``.nodeset`` a node, on the line through the node's voltages at
       VDD 1.2 V and 1.0 V from ``benches/operating_point.sp``, each run from
       scratch at tt and 27 °C without mismatch
   * - ``benches/nominal.inc``
     - ``.csparam gm_nominal``, the ``gm_ps`` of ``benches/gm.sp`` at tt,
       27 °C and VDD 1.2 V without mismatch, started from the new node set

A node set taken at 1.2 V alone put the operating point at 1.08 V into gmin
stepping, and a sample took about 47 s instead of 7 s. The node set that
follows the supply brings each sample's operating point to a few Newton
iterations. The generator takes about 45 s, and it writes both files or
neither. Run it after every change of the netlist.

1.3 Workers
-----------

The samples run on ``dask.distributed``. By default a local cluster starts
one worker process a core of the command's CPU affinity, each with one
thread, and each ngspice run has one thread. ``--workers N`` sets the count.
Each worker runs in its own folder ``build/yield/run/worker-<name>``, named
after the dask worker, with the kit's ``.spiceinit``. A task carries only
its supply, its seed and the deck of its supply, so a cluster elsewhere
receives the same tasks. The deck of a passing sample is deleted and its log
kept. A failed sample keeps both.

2 Judge
=======

A sample passes when 0.5 × gm_nominal ≤ gm ≤ 2 × gm_nominal, both edges
included, with gm_nominal read from ``benches/nominal.inc``. The judge reads
the printed ``gm_ps``. The bench's own ``gm_in_window`` is recorded beside
it, and the command notes any sample where the two disagree. The yield is
the share of passing samples.

2.1 Statistics
--------------

The command prints one row of the statistics in the next table for each
supply.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Definition
   * - yield
     - passing samples over samples
   * - Wilson 95 % low
     - the Wilson score lower bound of the yield at z = 1.959964
   * - clears 0.9
     - yes when the Wilson bound is 0.9 or more
   * - sigma(ln gm)
     - sample standard deviation of ln gm
   * - ln(median/nom), median shift
     - the median gm against gm_nominal at 1.2 V, as a logarithm and in
       percent
   * - P(40-row)
     - P(Binomial(40, yield) ≥ 36), the chance that a sign-off row of 40
       samples reaches its mean of 0.9 at this yield
   * - least gm, greatest gm
     - the extreme samples with their seeds, the lower seed on a tie

A sample of gm 0 or below fails the judge and has no logarithm. Its supply
then shows sigma(ln gm) as n/a, and the model check fails.

A yield of exactly 0.9 passes the 40-sample row with probability 0.63 and
puts the Wilson bound of 500 samples below 0.9. The bound clears only when
the yield lies well above the row's limit.

2.2 Model check
---------------

With device tables, the command prints beside the simulated figures at
1.08 V those that ``model.gm_spread`` predicts for the design point. The
tables are ``--tables DIR``, by default ``build/compare-tables`` when it
exists (``make compare-tables``). Without them the command says that the
model check was not run. The tolerances are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Figure
     - Tolerance
     - Reason
   * - sigma(ln gm)
     - 35 % of the simulated value
     - the sigma of 500 samples has a relative standard error near 3 %, and
       a factor of 2 either way fails
   * - ln(median/nominal)
     - 0.03 absolute
     - three standard errors of the median of 500 samples at sigma 0.17,
       and 3 % of gm

The model puts the shift at -0.027, so a factor of 2 of a shift this small
stays inside the band. The band catches a wrong shift only past 0.03. The
tolerances assume 500 samples, and the check fails on fewer.

2.3 Verdict and exit codes
--------------------------

The last lines give one verdict a supply. A verdict at 1.0 V is marked as
the stretch row's. The exit codes are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Code
     - Meaning
   * - 0
     - the Wilson bound at 1.08 V clears 0.9, and the model check passed or
       was not run
   * - 1
     - the Wilson bound at 1.08 V falls below 0.9, 1.08 V was not run, or
       the model check failed
   * - 2
     - the run could not finish, for a failed sample, a missing or garbled
       ``nominal.inc``, a garbled samples file, ngspice not on PATH, an
       unreachable scheduler or a wrong kit. An output folder that can't be
       made or written and a ``--workers`` count below 1 are refused in one
       line before the first sample

3 Running
=========

The commands are given in the next table. Set ``PDK=ihp-sg13g2`` or leave
it unset.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - Work
   * - ``make nominal``
     - writes ``nodeset.inc``, ``split_nodeset.inc`` and ``nominal.inc``
   * - ``make yield``
     - 500 samples at 1.08 V and 1.0 V on every core
   * - ``arlen-sizer yield --samples 16 --workers 4``
     - a short run on four workers
   * - ``arlen-sizer yield --scheduler tcp://HOST:8786``
     - the same tasks on an existing dask cluster

3.1 Other machines
------------------

``--scheduler ADDRESS`` connects a ``distributed.Client`` to a running
scheduler and sends it the tasks that a local run would make. Each worker
machine needs ngspice, the kit under the same ``PDK_ROOT``, arlen-sizer
installed, and a writable path for the build folder. Start the workers
with ``--nthreads 1``, since each task runs one ngspice process. The
command composes the decks and writes every result on its own machine.

3.2 Samples file and resume
---------------------------

Each finished sample is appended at once to ``build/yield/samples.csv``,
whose columns are given in the next table. A sample whose run failed is not
written.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Content
   * - ``vdd``
     - the supply in V, 1.08 or 1
   * - ``seed``
     - the mismatch seed
   * - ``gm_ps``
     - gm in pS
   * - ``vos_mv``
     - the input offset in mV, empty where the bench printed none
   * - ``in_window``
     - the bench's ``gm_in_window``, 0 or 1

The first line records the digest of the decks at both supplies and of the
kit. A run refuses a file of other decks, so a changed netlist, bench,
include or kit needs the file deleted first. A rerun with the same seeds
skips the samples already in the file and runs the rest, among them any
that failed. A line with the wrong column count, a value that is not a
number, an unknown supply, a repeated sample or no line end stops the run
with the file and line number.

3.3 Failed samples
------------------

A sample fails when ngspice exits with an error, prints an error line,
prints no ``gm_ps``, ``go_ps`` or ``gm_in_window``, prints a figure that
is not a finite number, or when its task crashes on the worker. A failure never counts as a pass or as gm of zero.
The run waits for the other samples, prints each failure with its seed and
its ngspice log, and exits 2 without writing the summary or the outputs.

4 Results
=========

A run writes the outputs in the next table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Content
   * - ``doc/yield.csv``
     - every sample of the run with the judge's verdict
   * - ``doc/yield.png``
     - a histogram of gm at each supply, with lines at the nominal, 0.5x
       and 2x, titled with the run's seeds and digests
   * - ``build/yield/summary.json``
     - the statistics, the model check and the verdicts

The figures below come from ``make yield`` on 8 workers on 2026-12-24, with
the decks of digest 1a6988e2444ef11c. That netlist held VCAS on the fixed
diode MCB above M5. The supply bias of the blocks datasheet, section 3.7,
came after it, and ``make yield`` has not been run on it yet. Its 40-sample
sign-off rows gave 39 of 40 samples in the window at both 1.08 V and 1.0 V
(OTA bench datasheet, section 3). It ran 968 samples in 778 s, the
other 32 having been run before, and the next table gives its summary.
The ``gm`` bench's sweep was later reordered to end at +0.8 V (OTA bench
datasheet, section 2.3), so a new run refuses these samples as those of
other decks. On the two runs held side by side, seed 1 at 1.08 V and the
nominal ss_cold run, gm agreed to all seven printed digits and the offset
within 1 µV. The 500-sample run was not repeated with the new deck.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - VDD (V)
     - samples
     - yield
     - Wilson low
     - clears 0.9
     - sigma(ln gm)
     - median shift
     - P(40-row)
     - model check
   * - 1.08
     - 500
     - 1.000
     - 0.9924
     - yes
     - 0.183
     - −0.086 (−8.2 %)
     - 1.000
     - sigma pass, shift fail
   * - 1.0
     - 500
     - 0.806
     - 0.7691
     - no
     - 0.200
     - +0.516 (+67.5 %)
     - 0.090
     - not compared

At 1.08 V every sample lies in the window, between 2.73 pS (seed 43) and
7.45 pS (seed 369). At 1.0 V the 97 failing samples all lie above 2x, since
the mismatch-free gm there is 8.93 pS, 1.75 times the nominal. The stretch
row misses for the design point's supply dependence, which mismatch only
widens.

4.1 Checks of the run
---------------------

The samples were compared with a second simulation. Seeds 1 to 40 at
1.08 V and 1.0 V are the samples of the sign-off rows ``gm_yield`` and
``gm_yield_1v0``, run by sign-off's own deck writer, and the two agree to
5e-7 of gm in all 80. The Wilson bound of 500 passing samples is, by hand,
(1 + z²/1000 − z²/1000) / (1 + z²/500) = 1 / 1.007683 = 0.99238.

The model check of the same run is given in the next table, with the
mismatch-free ngspice gm at 1.08 V as a second simulation of the supply's
part of the shift.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at 1.08 V
     - model
     - ngspice
     - verdict
   * - sigma(ln gm), 500 samples
     - 0.1693
     - 0.1831
     - pass, 7.5 % apart
   * - ln(median/nominal), 500 samples
     - −0.0269
     - −0.0857
     - fail, 0.059 apart
   * - ln(gm/nominal) without mismatch
     - −0.0269
     - −0.0429
     - 0.016 apart

The model's shift is that of the mismatch-free circuit. The 500-sample
median lies a further −0.043 below the mismatch-free gm, so mismatch itself
lowers the median, which first-order sensitivities can't show. The model
check therefore fails, and ``make yield`` exits 1. A second-order term of
the model stays open with the optimiser, ``unbuilt:optimiser``.

4.2 Workers
-----------

The same run of 160 samples at 1.08 V, seeds 1 to 160, was timed at three
worker counts on the 8 cores of one machine. The next table gives the wall
times and the speed-up against two workers.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Workers
     - Wall time (s)
     - Wall time a sample (s)
     - Speed-up over 2
   * - 2
     - 434
     - 2.70
     - 1.00
   * - 4
     - 215
     - 1.33
     - 2.02
   * - 8
     - 115
     - 0.71
     - 3.78

Each ngspice run took 5.2 to 5.4 s, so 8 workers reach 95 % of an even
share. The full ``make yield`` of 1000 samples takes about 13 minutes on 8
workers. The 2- and 4-worker figures come from these 160 samples and not
from full runs, which would take about 45 and 22 minutes.

.. figure:: yield.png
   :width: 90 %

   gm at each supply against the window, from the run named in its title.
