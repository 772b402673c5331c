# arlen-sizer

arlen-sizer sizes picosiemens OTAs for slow gm-C cells on IHP SG13G2 (`sg13_lv` devices at 1.2 V) and proves them on real blocks. The first blocks are the low-gm OTA of "OTA based 200 GΩ resistance on 700 µm² in 180 nm CMOS for neuromorphic applications", rebuilt in SG13G2, and the gm-C decay cell around it. The tool writes the SPICE, GDS and LEF views of each cell and hands them to the sign-off command.

## 1 Cells

The cells drawn so far are listed below, with their datasheets.

| Cell | Function | Datasheet |
|---|---|---|
| `spmirror` | series-parallel PMOS mirror, 1/900 or 1/300 by SEL300 | `doc/spmirror.rst` |
| `tail_bias` | bias diode M5 and tail sources M6, M7 | `doc/blocks.rst` |
| `split_pair` | input pair M1, M2 with one unit in 61 split off | `doc/blocks.rst` |
| `dump_diodes` | dump diodes MD1, MD2 | `doc/blocks.rst` |
| `degeneration_resistor`, `degeneration_triode` | the two degeneration candidates for M3, M4 | `doc/blocks.rst` |
| `output_mirror` | output mirror M16, M17 with lifted source and drain-end units | `doc/blocks.rst` |
| `cascode_pair`, `cascode_splitter` | the pair-drain cascode MC1, MC2, over the split pair or carrying the split | `doc/blocks.rst` |
| `bias_dump_replica`, `bias_cascode_replica` | the cascode gate bias VCAS that follows the supply, from a replica of a dump unit and of the cascode | `doc/blocks.rst` |
| `bias_diode` | the fixed cascode bias diode MCB on the IBIAS line, the recorded form | `doc/blocks.rst` |
| `bias_source_replica` | the pair-source replica bias of VCAS, a schematic candidate kept as the recorded attempt | `doc/blocks.rst` |
| `lowgm_ota` | the low-gm OTA, netlist of the blocks, judged on its schematic until laid out | `doc/ota.rst`, `doc/yield.rst` |
| `gmc_cell` | the gm-C decay cell, netlist | layout not drawn yet |

Every cell is built from the design point `designs/lowgm_ota.toml`, whose lengths, currents and capacitances carry their units. `arlen-sizer show` prints the point, the units and gate area of each cell, and the OTA's totals, which count each cell once for each of its instances in the OTA.

The device tables that the sizing reads are described in `doc/tables.rst`, and the review of the plan and the cover of each finding are kept in `doc/design_review.rst`. The equation model that the sizing searches on is described in `doc/model.rst`, and its compare with fresh ngspice runs at every corner in `doc/compare.rst`.

## 2 Set-up

A fresh machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, KLayout, Magic, Netgen, Python 3.11 or newer with its venv module, and the sign-off command `signoff`. The project is signed off with `signoff` alone, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`. The Makefile sets `PDK=ihp-sg13g2`. A command run by hand stops when `PDK` names another kit, so set it to `ihp-sg13g2` or unset it.

The two commands below build the views of every drawn cell and run every test with the whole sign-off. Each creates the Python environment `.venv` on first use.

```
make views
make check
```

`make check` prints the start and the length of each of its steps, and after the sign-off it prints the ngspice time of each sign-off bench with `arlen-sizer bench-times`, whatever the verdict. CI runs it on 2 cores within 35 minutes. `make views` writes the SPICE, GDS and LEF of each cell under `build/`. It checks the kit before the first cell and moves a cell's views into place only once all of them are written, so a failed build leaves the earlier views as they were. After a change to a cell, `make update-views` copies the rebuilt SPICE and LEF into `views/`, where sign-off compares them with the built ones.

`make characterise` sweeps the mirror ratio against input current over corners and compares unit sizings of the mirror, and `make pictures` draws each cell's layout. Both write generated files beside the datasheets in `doc/`.

`make compare-tables` builds the compare table set, the tables of both devices at the unit sizes of the design point, under `build/compare-tables/`. `make compare` holds the equation model on those tables against fresh ngspice runs of the OTA and the gm-C cell at the 11 corners of the specification and ends with one PASS or FAIL line. `make check` runs both after the tests and the views and before the sign-off, whose planted fault of swapped ff and ss tables runs the compare again on the stored ngspice figures. `arlen-sizer model --corner NAME` prints every figure of the model at one corner, and `--corner all` (`make model-corners`, also part of `make check`) at every corner. A figure that the model can't find is printed as not found with its reason, and the command then exits 1. `make model-bench` times the model at one corner, at every corner and with `--range --mismatch`, on one core and on all cores, against the model of the commit before it became a package, and writes both tables under `build/model-bench/`.

`make study` runs the sizing study of the tail ratio k, the place of the split and the unit area of the split unit, model and ngspice side by side, on one ngspice thread per core. It writes its tables and plots beside `doc/study.rst`, which ends with the decision that bounds the optimiser's search.

`make bias-candidates` runs the headroom and linearity benches with each form of the cascode bias at every corner, each with the netlist and node set of its own form under `build/bias/`, and prints the rows of each. `make nominal` runs the OTA at typical without mismatch and writes the three files that the benches include, the node set `benches/nodeset.inc`, the split bench's share of it `benches/split_nodeset.inc` and the nominal gm `benches/nominal.inc`. Run it after every change of `views/spice/lowgm_ota.spice`. `make yield` runs 500 fixed-seed mismatch samples of the gm bench at VDD 1.08 V and 1.0 V on a dask cluster, one ngspice thread a worker, and prints the yield of the 0.5x to 2x gm window with its Wilson 95 % lower bound. A rerun skips the samples already done, and `--scheduler ADDRESS` sends the samples to a cluster of other machines. `doc/yield.rst` describes the run and its judge.

`make tables` builds the gm/ID, noise, gate-current and off-current tables of both devices at the five processes and three temperatures under `build/tables/`, with one ngspice run per core. `make table-report` plots them and compares them with the plan's figures and with direct probes, and `make table-slice` rewrites the small slice in `tests/cases/tables/` that the tests read.

## 3 Layout of the tree

| Folder | Contents |
|---|---|
| `src/arlen_sizer/` | the tool and its layout generator |
| `designs/` | design points that the views are built from |
| `views/spice/`, `views/lef/` | committed schematic netlists and LEF abstracts |
| `benches/` | ngspice decks of the sign-off benches |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `doc/` | datasheets and the design review table |
| `tests/` | pytest cases, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
