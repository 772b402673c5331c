# ----------------------------------------------------------------------------
# cli.py
# The arlen-sizer command
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from . import __version__, design, kit, units
from .blocks.spmirror import SeriesParallelMirror
from .compare import CompareError
from .devices import DesignError
from .kit import KitError, check_kit
from .layout import LayoutError
from .model import ModelError
from .ngspice import SimulationError
from .tables import TableError


def views(args):
    check_kit(args.kit)
    from . import layout

    point = design.load(args.design)
    build = Path(args.build)
    spice_dir = build / "views" / "spice"
    lef_dir = build / "views" / "lef"
    gds_dir = build / "gds"
    plan_dir = build / "floorplan"
    for folder in (spice_dir, lef_dir, gds_dir, plan_dir):
        folder.mkdir(parents=True, exist_ok=True)

    drawn = point.drawn()
    known = [c.name for c in drawn] + [c.name for c in point.schematic_only()]
    unknown = [name for name in args.cell or [] if name not in known]
    if unknown:
        raise DesignError(f"cell {', '.join(unknown)} is not in {point.path}; its cells are {', '.join(known)}")
    cells = [c for c in drawn if not args.cell or c.name in args.cell]
    schematics = [c for c in point.schematic_only() if not args.cell or c.name in args.cell]

    total = len(cells) + len(schematics)
    for number, cell in enumerate(cells, 1):
        print(f"[{number}/{total}] {cell.name}: spice, gds, lef", flush=True)
        (spice_dir / f"{cell.name}.spice").write_text(cell.spice())
        plan = cell.floorplan()
        plan_path = plan_dir / f"{cell.name}.json"
        plan_path.write_text(json.dumps(plan, indent=1) + "\n")
        gds = gds_dir / f"{cell.name}.gds"
        layout.draw(plan_path, gds, build / "run" / cell.name)
        layout.write_lef(gds, cell.name, plan["pins"], lef_dir / f"{cell.name}.lef")
    for number, cell in enumerate(schematics, len(cells) + 1):
        print(f"[{number}/{total}] {cell.name}: spice only, the whole layout is not drawn yet", flush=True)
        (spice_dir / f"{cell.name}.spice").write_text(cell.spice())
    return 0


def show(args):
    point = design.load(args.design)
    print(f"{point.path}: {point.generator}")
    for name, value in point.ota.summary():
        print(f"  {name:<24} {value}")
    print(f"  {'gm-C capacitor':<24} {units.show(point.gmc.capacitance, 'F')}")
    print()
    print(f"  {'cell':<24} {'units':>6} {'gate um2':>9}")
    for cell in point.drawn():
        print(f"  {cell.name:<24} {cell.unit_count:>6} {cell.gate_area * 1e12:>9.2f}")
    return 0


def pictures(args):
    from .layout.picture import picture

    out = Path(args.out)
    for cell in design.load(args.design).drawn():
        gds = Path(args.build) / "gds" / f"{cell.name}.gds"
        png = out / f"{cell.name}_layout.png"
        picture(gds, cell.name, png)
        print(f"wrote {png}")
    return 0


def characterise(args):
    from . import characterise as sweeps

    build = Path(args.build) / "characterise"
    cell = Path(args.build) / "views" / "spice" / "spmirror.spice"
    cell.parent.mkdir(parents=True, exist_ok=True)
    cell.write_text(SeriesParallelMirror().spice())
    rows = sweeps.sweep(cell, build, jobs=args.jobs)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    sweeps.write_csv(rows, out / "spmirror_sweep.csv")
    sweeps.plot(rows, out / "spmirror_sweep.png")
    print(f"wrote {out / 'spmirror_sweep.csv'} and {out / 'spmirror_sweep.png'}")

    study = sweeps.unit_study(Path(args.build) / "unit_study", jobs=args.jobs)
    sweeps.write_study_csv(study, out / "spmirror_units.csv")
    print(f"wrote {out / 'spmirror_units.csv'}")
    print(f"{'P':>4} {'S':>4} {'L um':>6} {'gate um2':>9} {'typical':>8} {'least':>7} {'greatest':>9} {'Vsd/UT':>7}")
    for parallel, series, length, area, typical, least, greatest, headroom in sweeps.study_summary(study):
        print(f"{parallel:>4} {series:>4} {length * 1e6:>6g} {area * 1e12:>9.2f} {typical:>8.1f} {least:>7.1f} {greatest:>9.1f} {headroom:>7.3f}")
    return 0


def tables(args):
    check_kit(args.kit)
    from . import tables as device_tables

    if args.slice and args.design:
        raise TableError("--slice and --design name two different grids; give one")
    if args.design:
        point = design.load(args.design)
        grid, out = device_tables.design_grid(point), Path(args.out or Path(args.build) / "compare-tables")
        processes = args.process or kit.PROCESSES
        temperatures = args.temperature or device_tables.TEMPERATURES
        generator = f"arlen-sizer tables --design {args.design} (make compare-tables)"
    elif args.slice:
        grid, out = device_tables.SLICE, Path(args.out or "tests/cases/tables")
        processes = args.process or device_tables.SLICE_PROCESSES
        temperatures = args.temperature or device_tables.SLICE_TEMPERATURES
        generator = "arlen-sizer tables --slice (make table-slice)"
    else:
        grid, out = device_tables.FULL, Path(args.out or Path(args.build) / "tables")
        processes = args.process or kit.PROCESSES
        temperatures = args.temperature or device_tables.TEMPERATURES
        generator = "arlen-sizer tables (make tables)"
    devices = args.device or device_tables.DEVICES
    jobs = args.jobs or device_tables.default_jobs()

    planned = len(devices) * len(processes) * len(temperatures)
    print(f"{planned} tables of the {grid.name} grid on {jobs} workers, one ngspice thread each", flush=True)
    paths, seconds = device_tables.generate(
        out, Path(args.build) / "run" / "tables", devices=devices, processes=processes,
        temperatures=temperatures, grid=grid, jobs=jobs, generator=generator,
        progress=lambda line: print(line, flush=True),
    )
    print(f"wrote {len(paths)} tables and {out / 'manifest.json'} in {seconds:.1f} s")
    return 0


def table_report(args):
    from . import tables as device_tables

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    found = device_tables.TableSet(args.tables)
    for path in device_tables.plot_all(found, out):
        print(f"wrote {path}")

    rows = device_tables.comparisons(found, Path(args.build) / "run" / "table-report")
    device_tables.write_comparisons(rows, out / "tables_checks.csv")
    print(f"wrote {out / 'tables_checks.csv'}")
    worst = device_tables.farthest(rows)
    print(f"{len(rows)} comparisons; farthest: {worst[0]}, {worst[1]} {worst[2]}, ratio {worst[3] / worst[4]:.3f}")
    return 0


def compare(args):
    check_kit(args.kit)
    from . import compare as held
    from .tables import TableSet

    out = Path(args.build) / "compare"
    found = held.corners()
    point = design.load(args.design)
    files = held.sources(point)
    jobs = args.jobs or held.default_jobs()
    print(f"model at {len(found)} corners on {jobs} workers", flush=True)
    predicted = held.predictions(point, TableSet(args.tables), found, jobs, progress=lambda line: print(line, flush=True))

    if args.simulated:
        record = held.load(args.simulated, found, files)
        print(f"simulated figures from {args.simulated}, digests and kit identity checked")
    else:
        print(f"{3 * len(found) + len(held.seed_ranges(jobs))} ngspice runs at {len(found)} corners on {jobs} workers, "
              f"one ngspice thread each", flush=True)
        record = held.simulate(found, files, out, jobs, progress=lambda line: print(line, flush=True))
        held.save(record, out / "simulated.json")
        print(f"wrote {out / 'simulated.json'} after {record['seconds']:.1f} s")

    table = held.rows(found, predicted, held.simulated_values(record, found))
    mean, sigma = held.offset_statistics(record)
    print(held.noise_note(record, found))
    print(f"offset: {len(held.SEEDS)} mismatch samples at {held.TYPICAL}, mean {mean * 1e3:.2f} mV, "
          f"sigma {sigma * 1e3:.2f} mV")
    print()
    print(held.table_text(table))
    print()
    held.write_csv(table, out / "compare.csv")
    print(f"wrote {out / 'compare.csv'}")
    line = held.verdict(table, len(found))
    print(line)
    return 0 if line.startswith("compare PASS") else 1


def model_report(args):
    check_kit(args.kit)
    from . import compare as held
    from . import model
    from .tables import TableSet

    point = design.load(args.design)
    found = {corner.name: corner for corner in held.corners()}
    if args.corner not in found:
        raise DesignError(f"corner {args.corner!r} is not in the specification; its corners are {', '.join(found)}")
    corner = found[args.corner]
    tables = TableSet(args.tables)
    circuit = model.Circuit(point, tables, corner)
    print(f"{point.path} at {corner.name}: {corner.process}, {corner.temperature} C, VDD {corner.vdd} V, cap_{corner.cap}")

    points, _ = circuit.operating_point()
    print()
    print(f"  {'group':<8} {'current':>11} {'gm/ID':>7} {'VGS':>8} {'VDS':>8} {'IC':>8}")
    for row in points:
        print(f"  {row['group']:<8} {units.show(row['current'], 'A'):>11} {row['gm_id']:>7.2f} "
              f"{row['vgs']:>8.4f} {row['vds']:>8.4f} {row['inversion']:>8.3g}")

    prediction = model.predict(point, tables, corner)
    budget = model.node_budget(circuit, prediction.gm)
    figures = [
        ("gm", units.show(prediction.gm, "S")),
        ("output conductance", units.show(prediction.go, "S")),
        ("INN current", units.show(prediction.inn_current, "A")),
        ("INN gate conductance", units.show(prediction.gate_conductance, "S")),
        ("gm-C offset", units.show(prediction.offset, "V")),
        ("capacitor", units.show(prediction.capacitance, "F")),
        ("tau", units.show(prediction.tau, "s")),
        ("noise, 1 Hz to 1 kHz", units.show(prediction.noise, "V")),
        ("supply current", units.show(circuit.supply_current(), "A")),
        ("INN current over gm", units.show(budget["inn_v"], "V")),
        ("OUT leakage over gm", units.show(budget["leakage_v"], "V")),
        ("buffer input over gm", "not built"),
        ("full scale", units.show(budget["full_scale"], "A")),
        ("full scale over node", f"{budget['full_scale_over_node']:.3g}"),
    ]
    if args.range:
        figures.append(("linear range", units.show(circuit.linear_range()[0], "V")))
    gds = Path(args.build) / "gds"
    if all((gds / f"{cell.name}.gds").is_file() for cell in point.drawn()):
        figures.append(("area of the drawn cells", f"{model.area(point, gds)[0] * 1e12:.0f} um^2"))
    else:
        figures.append(("area of the drawn cells", f"no GDS under {gds}; run make views"))
    if args.mismatch:
        sigma, rows = model.offset_contributions(point, tables, corner)
        spread, shift, _ = model.gm_spread(point, tables, corner)
        figures += [("offset sigma", units.show(sigma, "V")),
                    ("largest offset share", max(rows, key=lambda r: r[1] ** 2 + r[2] ** 2)[0]),
                    ("sigma(ln gm) at 1.08 V", f"{spread:.3f}"),
                    ("ln gm, 1.08 V over 1.2 V", f"{shift:+.3f}")]
    print()
    for name, value in figures:
        print(f"  {name:<26} {value}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arlen-sizer", description="Size picosiemens OTAs on IHP SG13G2.")
    parser.add_argument("--version", action="version", version=f"arlen-sizer {__version__}")
    commands = parser.add_subparsers(dest="command", required=True)

    p = commands.add_parser("views", help="write SPICE, GDS and LEF of every drawn cell")
    p.add_argument("--build", default="build", help="output folder (default build)")
    p.add_argument("--cell", action="append", help="only this cell (repeatable)")
    p.add_argument("--design", default=str(design.DEFAULT), help=f"design point (default {design.DEFAULT})")
    p.add_argument("--kit", default="ihp-sg13g2", help="process kit (only ihp-sg13g2)")
    p.set_defaults(run=views)

    p = commands.add_parser("show", help="print the design point's currents, cells and gate areas")
    p.add_argument("--design", default=str(design.DEFAULT), help=f"design point (default {design.DEFAULT})")
    p.set_defaults(run=show)

    p = commands.add_parser("pictures", help="draw a PNG of every drawn cell's GDS")
    p.add_argument("--build", default="build", help="where views put the GDS (default build)")
    p.add_argument("--out", default="doc", help="where the pictures go (default doc)")
    p.add_argument("--design", default=str(design.DEFAULT), help=f"design point (default {design.DEFAULT})")
    p.set_defaults(run=pictures)

    p = commands.add_parser("characterise", help="sweep the mirror ratio over input current and run the unit study")
    p.add_argument("--build", default="build", help="run folders (default build)")
    p.add_argument("--out", default="doc", help="where the CSV and PNG go (default doc)")
    p.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, one thread each (default 2)")
    p.set_defaults(run=characterise)

    p = commands.add_parser("tables", help="build the device tables over cornerMOSlv")
    p.add_argument("--build", default="build", help="tables and run folders (default build)")
    p.add_argument("--out", help="where the tables go (default build/tables, build/compare-tables with --design, "
                                 "tests/cases/tables with --slice)")
    p.add_argument("--slice", action="store_true", help="the small slice that the tests read")
    p.add_argument("--design", help="the compare table set at the unit sizes of this design point")
    p.add_argument("--device", action="append", help="only this device (repeatable)")
    p.add_argument("--process", action="append", help="only this process, tt, ss, ff, sf or fs (repeatable)")
    p.add_argument("--temperature", action="append", type=int, help="only this temperature in C (repeatable)")
    p.add_argument("--jobs", type=int, help="parallel ngspice runs, one thread each (default every core)")
    p.add_argument("--kit", default="ihp-sg13g2", help="process kit (only ihp-sg13g2)")
    p.set_defaults(run=tables)

    p = commands.add_parser("table-report", help="plot the tables and compare them with the plan and probes")
    p.add_argument("--tables", default="build/tables", help="the tables (default build/tables)")
    p.add_argument("--build", default="build", help="run folders of the probes (default build)")
    p.add_argument("--out", default="doc", help="where the PNG and CSV files go (default doc)")
    p.set_defaults(run=table_report)

    p = commands.add_parser("compare", help="hold the equation model against ngspice at every corner")
    p.add_argument("--design", default=str(design.DEFAULT), help=f"design point (default {design.DEFAULT})")
    p.add_argument("--tables", default="build/compare-tables", help="the device tables (default build/compare-tables)")
    p.add_argument("--build", default="build", help="run folders and results under BUILD/compare (default build)")
    p.add_argument("--jobs", type=int, help="parallel ngspice runs, one thread each (default every core)")
    p.add_argument("--simulated", help="read the simulated figures from this file instead of running ngspice")
    p.add_argument("--kit", default="ihp-sg13g2", help="process kit (only ihp-sg13g2)")
    p.set_defaults(run=compare)

    p = commands.add_parser("model", help="print the equation model's figures at one corner")
    p.add_argument("--corner", default="typical", help="a corner of the specification (default typical)")
    p.add_argument("--design", default=str(design.DEFAULT), help=f"design point (default {design.DEFAULT})")
    p.add_argument("--tables", default="build/compare-tables", help="the tables (default build/compare-tables)")
    p.add_argument("--build", default="build", help="where views put the GDS (default build)")
    p.add_argument("--range", action="store_true", help="also sweep the linear range, about 20 s")
    p.add_argument("--mismatch", action="store_true", help="also the offset sigma and sigma(ln gm), about 2 min")
    p.add_argument("--kit", default="ihp-sg13g2", help="process kit (only ihp-sg13g2)")
    p.set_defaults(run=model_report)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (CompareError, DesignError, KitError, LayoutError, ModelError, SimulationError, TableError) as error:
        print(f"arlen-sizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
