# ----------------------------------------------------------------------------
# model_bench.py
# Timing of the equation model
# ----------------------------------------------------------------------------

import argparse
import multiprocessing
import os
import platform
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from arlen_sizer import compare, design, model
from arlen_sizer.tables import TableSet

TYPICAL = "typical"
TASK    = {}


# ---------------------------------------------------------------- timing
def timed(function, repeats):
    """(median, least, greatest) of the wall time of repeated calls."""
    times = []
    for _ in range(repeats):
        started = time.perf_counter()
        function()
        times.append(time.perf_counter() - started)
    return statistics.median(times), min(times), max(times)


def checked(figures, corner):
    """Refuse a run with a figure not found, whose time would mean nothing."""
    missing = [figure.name for figure in figures if not figure.found]
    if missing:
        raise SystemExit(f"model at {corner}: {', '.join(missing)} not found, so the run is not timed")


def corner_report(corner):
    point, tables = TASK["point"], TASK["tables"]
    checked(model.report(point, tables, corner)[1], corner.name)
    return corner.name


def one_core():
    """Pin this process to the first core that it may use."""
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    return core


# ---------------------------------------------------------------- runs
def measure(design_path, tables_path, repeats, jobs, progress=print):
    point = design.load(design_path)
    corners = compare.corners()
    typical = next(corner for corner in corners if corner.name == TYPICAL)
    cores = sorted(os.sched_getaffinity(0))
    rows = []

    # table load, fresh each time
    def load():
        fresh = TableSet(tables_path)
        for device in (model.NMOS, model.PMOS):
            fresh.table(device, typical.process, typical.table_temperature)

    rows.append(("tables of one corner, loaded", 1, *timed(load, repeats)))
    progress(f"table load done ({rows[-1][2]:.2f} s)")

    # every corner's tables loaded once, before any timing
    tables = TableSet(tables_path)
    for corner in corners:
        for device in (model.NMOS, model.PMOS):
            tables.table(device, corner.process, corner.table_temperature)
    TASK.update(point=point, tables=tables)

    # all cores, 11 corners on a fork pool
    def pooled():
        with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork")) as pool:
            list(pool.map(corner_report, corners))

    # the pool's first run also builds the units of every corner in its workers
    rows.append((f"{len(corners)} corners on {jobs} workers", jobs, *timed(pooled, max(1, repeats // 2))))
    progress(f"all corners on all cores done ({rows[-1][2]:.2f} s)")

    one_core()
    for corner in corners:
        corner_report(corner)
    rows.append(("one corner, typical", 1, *timed(lambda: corner_report(typical), repeats)))
    progress(f"one corner done ({rows[-1][2]:.3f} s)")
    each = [timed(lambda corner=corner: corner_report(corner), max(1, repeats // 2))[0] for corner in corners]
    worst = max(zip(each, (corner.name for corner in corners)))
    rows.append((f"{len(corners)} corners, one after another", 1, sum(each), min(each), max(each)))
    progress(f"every corner on one core done ({sum(each):.2f} s, slowest {worst[1]} {worst[0]:.3f} s)")

    def deep():
        checked(model.report(point, tables, typical, with_range=True, with_mismatch=True)[1], TYPICAL)

    rows.append(("typical with --range --mismatch", 1, *timed(deep, max(1, repeats // 2))))
    progress(f"range and mismatch done ({rows[-1][2]:.2f} s)")
    return rows, len(cores), worst


def table(rows, label, cores, worst, repeats):
    lines = [f"model bench, {label}",
             f"{platform.node()}, {cores} cores, Python {platform.python_version()}, {repeats} repeats, "
             f"{time.strftime('%Y-%m-%d %H:%M %Z')}",
             "",
             f"  {'run':<34} {'cores':>5} {'median':>9} {'least':>9} {'greatest':>9}"]
    for what, used, median, least, greatest in rows:
        lines.append(f"  {what:<34} {used:>5} {median:>8.3f}s {least:>8.3f}s {greatest:>8.3f}s")
    lines.append("")
    lines.append(f"  the row of corners one after another gives the sum of each corner's median, with the least and "
                 f"greatest corner; the slowest is {worst[1]}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="time the equation model at one corner, at every corner, and "
                                                 "with --range --mismatch at typical")
    parser.add_argument("--design", default="designs/lowgm_ota.toml", help="design point")
    parser.add_argument("--tables", default="build/compare-tables", help="design-grid tables of every corner")
    parser.add_argument("--repeats", type=int, default=7, help="runs of each short timing (default 7)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="workers of the pool run")
    parser.add_argument("--label", default="this checkout", help="name of the model timed, for the table")
    parser.add_argument("--out", help="also write the table to this file")
    args = parser.parse_args(argv)

    if not (Path(args.tables) / "manifest.json").is_file():
        print(f"no tables at {args.tables}; make compare-tables builds them", file=sys.stderr)
        return 1
    if args.repeats < 1 or args.jobs < 1:
        print("--repeats and --jobs take a count of one or more", file=sys.stderr)
        return 1
    print(f"model bench of {args.label}: {model.__file__}", flush=True)
    rows, cores, worst = measure(args.design, args.tables, args.repeats, args.jobs,
                                 progress=lambda line: print(line, flush=True))
    text = table(rows, args.label, cores, worst, args.repeats)
    print()
    print(text)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
