# ----------------------------------------------------------------------------
# characterise.py
# Mirror ratio sweeps over corners, with plots
# ----------------------------------------------------------------------------

import csv
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import ngspice
from .devices import DesignError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lowgm_ota.limits.toml"
SWEEP = ROOT / "benches" / "mirror_sweep.sp"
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
