# ----------------------------------------------------------------------------
# characterise.py
# Mirror ratio sweeps over corners, with plots
# ----------------------------------------------------------------------------

import csv
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import ngspice
from .blocks.spmirror import PORTS, mirror_arrays
from .devices import DesignError, Device, micron
from .netlist import subcircuit

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lowgm_ota.limits.toml"
SWEEP = ROOT / "benches" / "mirror_sweep.sp"
BENCH = ROOT / "benches" / "mirror.sp"
NOMINAL_INPUT = ".param mirror_input = 16.4n"
POINTS = 9
SWEEP_CORNERS = ("typical", "tt_cold", "tt_hot", "ss_cold", "ff_hot")


def corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"the specification {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"the specification {path} is not valid TOML: {error}") from None
    found = {c["name"]: c for c in table.get("corner", [])}
    if not found:
        raise DesignError(f"{path} lists no [[corner]]")
    return found


def figure_names():
    return [f"{name}_{k}" for k in range(POINTS) for name in ("iin", "ratio_900", "ratio_300")]


def sweep_one(corner, cell, folder):
    text = ngspice.deck(SWEEP, [cell], process=corner["process"], temp=corner["temp"], vdd=corner["vdd"])
    figures = ngspice.run(text, folder, figure_names())
    return [
        (corner["name"], figures[f"iin_{k}"], figures[f"ratio_900_{k}"], figures[f"ratio_300_{k}"])
        for k in range(POINTS)
    ]


def sweep(cell, build, names=SWEEP_CORNERS, jobs=2):
    table = corners()
    unknown = [n for n in names if n not in table]
    if unknown:
        raise DesignError(f"corner {', '.join(unknown)} is not in the specification; known: {', '.join(table)}")

    rows = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {n: pool.submit(sweep_one, table[n], str(cell), Path(build) / n) for n in names}
        for done, name in enumerate(names, 1):
            rows[name] = futures[name].result()
            print(f"[{done}/{len(names)}] {name}", flush=True)
    return [row for name in names for row in rows[name]]


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "iin_na", "ratio_900", "ratio_300"])
        for corner, current, ratio_900, ratio_300 in rows:
            writer.writerow([corner, f"{current * 1e9:.4g}", f"{ratio_900:.1f}", f"{ratio_300:.1f}"])


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharex=True)
    for name in dict.fromkeys(r[0] for r in rows):
        points = [r for r in rows if r[0] == name]
        currents = [r[1] * 1e9 for r in points]
        axes[0].plot(currents, [r[2] for r in points], marker="o", label=name)
        axes[1].plot(currents, [r[3] for r in points], marker="o", label=name)

    for axis, scale in zip(axes, (900, 300)):
        axis.axhspan(0.9 * scale, 1.1 * scale, color="0.9")
        axis.axvline(16.4, color="0.5", linestyle=":")
        axis.set_xscale("log")
        axis.set_xlabel("input current (nA)")
        axis.set_ylabel(f"Iin / Iout, scale 1/{scale}")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle("spmirror ratio against input current (schematic; band: ±10 %, dotted: 16.4 nA)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ---------------------------------------------------------------- unit study
# (parallel, series, unit length in m); the first is the drawn cell
UNIT_STUDY = (
    (12, 75, 1.0e-6),
    (18, 50, 2.0e-6),
    (30, 30, 3.0e-6),
    (30, 30, 4.0e-6),
    (36, 25, 4.0e-6),
    (45, 20, 5.0e-6),
    (90, 10, 9.0e-6),
)
STUDY_FIGURES = ["ratio_900", "ratio_300", "vsd_ut"]
STUDY_WIDTH   = 0.15e-6
SCALE         = 900


def study_netlist(parallel, series, length):
    if parallel % 3:
        raise DesignError(f"parallel = {parallel} is not a multiple of 3; the switch removes two thirds of the diode units")
    if parallel * series != SCALE:
        raise DesignError(f"parallel x series = {parallel} x {series} = {parallel * series} differs from {SCALE}")
    unit = Device("sg13_lv_pmos", STUDY_WIDTH, length)
    text = subcircuit("spmirror", PORTS, mirror_arrays(unit, parallel, series),
                      title=f"Unit study, {parallel} by {series} units of L = {micron(length)}")

    # pre_layout=0 carries the whole shift to the extracted netlist (spmirror datasheet, section 3.3)
    units, written = parallel + series + 1, text.count(" ng=1\n")
    if written != units:
        raise DesignError(f"the study netlist holds {written} units where {units} were written")
    return text.replace(" ng=1\n", " ng=1 pre_layout=0\n")


def study_one(candidate, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "spmirror.spice"
    cell.write_text(study_netlist(*candidate))
    # the unit study stays at the plan's 16.4 nA, where its datasheet table was taken
    text = ngspice.deck(BENCH, [cell], process=corner["process"], temp=corner["temp"], vdd=corner["vdd"],
                        extra=[NOMINAL_INPUT])
    figures = ngspice.run(text, folder / "run", STUDY_FIGURES)
    return (*candidate, corner["name"], *(figures[name] for name in STUDY_FIGURES))


def unit_study(build, candidates=UNIT_STUDY, jobs=2):
    table = corners()
    plan = [(c, name) for c in candidates for name in table]
    rows = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [
            pool.submit(study_one, c, table[name], Path(build) / f"p{c[0]}_s{c[1]}_l{micron(c[2])}" / name)
            for c, name in plan
        ]
        for done, future in enumerate(futures, 1):
            rows.append(future.result())
            if done % len(table) == 0 or done == len(plan):
                print(f"[{done}/{len(plan)}] unit study", flush=True)
    return rows


def write_study_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["parallel", "series", "l_um", "corner", "ratio_900", "ratio_300", "vsd_ut"])
        for parallel, series, length, corner, ratio_900, ratio_300, vsd_ut in rows:
            writer.writerow([parallel, series, f"{length * 1e6:g}", corner, f"{ratio_900:.1f}", f"{ratio_300:.1f}", f"{vsd_ut:.3f}"])


def study_summary(rows):
    """(parallel, series, length, gate area, typical ratio_900, least and greatest ratio_900, least vsd_ut) a candidate."""
    summary = []
    for candidate in dict.fromkeys(r[:3] for r in rows):
        mine = [r for r in rows if r[:3] == candidate]
        typical = [r for r in mine if r[3] == "typical"]
        if len(typical) != 1:
            raise DesignError(f"candidate {candidate} has {len(typical)} typical results, not 1")
        parallel, series, length = candidate
        area = (parallel + series + 1) * STUDY_WIDTH * length
        ratios = [r[4] for r in mine]
        summary.append((parallel, series, length, area, typical[0][4], min(ratios), max(ratios), min(r[6] for r in mine)))
    return summary
