# ----------------------------------------------------------------------------
# compare.py
# Equation model against ngspice at every corner
# ----------------------------------------------------------------------------

import csv
import hashlib
import json
import math
import multiprocessing
import os
import re
import statistics
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, as_completed, wait
from dataclasses import asdict, dataclass
from pathlib import Path

from . import kit, model, ngspice
from .kit import KitError
from .ngspice import SimulationError
from .tables import TableError

ROOT    = Path(__file__).resolve().parents[2]
LIMITS  = ROOT / "signoff" / "lowgm_ota.limits.toml"
BENCHES = ROOT / "benches"
VIEWS   = ROOT / "views" / "spice"
# the OTA bench's typical node set, which takes a cold operating point from minutes to seconds
TYPICAL_NODES = BENCHES / "nodeset.inc"

FORMAT    = "arlen-sizer compare simulated 2"
OPTIONS   = "gmin=1e-18 abstol=1e-15 reltol=1e-4"
TYPICAL   = "typical"
SEEDS     = range(1, 41)
NODE_FILE = "op_nodes.ic"
NMOS      = "sg13_lv_nmos"
PMOS      = "sg13_lv_pmos"
UNIT_VGS  = 0.3
UNIT_VDS  = 0.6
# the inductor's current at the gm-C cell's operating point, about what abstol allows
PATH_CURRENT = 10e-15
# onoise_total against the root of the trapezoidal integral of onoise_spectrum^2, which
# overestimates a 1/f^3 slope by about 0.5 % at 20 points a decade
NOISE_AGREEMENT = 0.02


class CompareError(RuntimeError):
    pass


# ---------------------------------------------------------------- tolerances
@dataclass(frozen=True)
class Check:
    figure: str
    unit: str
    scale: float
    bench: str
    rule: str
    limit: float
    floor: float
    typical_only: bool
    reason: str

    @property
    def limit_text(self):
        return f"{self.limit * 100:g} %" if self.rule == "relative" else f"factor {self.limit:g}"


# A relative limit t holds |predicted - simulated| <= t |simulated|, a factor f holds
# 1/f <= predicted / simulated <= f. Two values below the floor agree whatever their sign.
# The bench prints its figure in the unit shown.
CHECKS = (
    #     figure          unit  SI per unit  bench            rule        limit  floor   typical only
    Check("gm",           "pS", 1e-12,       "gm_ps",         "relative", 0.25,  0,      False,
          "a sizing aims at the middle of the 3 to 10 pS window, a factor 1.8 from either edge, "
          "and 25 % leaves most of that margin to process and mismatch"),
    Check("range",        "V",  1.0,         "range_v",       "relative", 0.25,  0,      False,
          "the span moves in steps of 20 mV and ends where the sweep does at 1 V; 25 % fails a halved "
          "range while it leaves room for the 10 mV steps at either edge of a narrow one"),
    Check("full scale",   "pA", 1e-12,       "full_scale_pa", "relative", 0.25,  0,      False,
          "the output current's change at either end of the +-0.5 V sweep is about gm times 0.5 V, "
          "so it takes gm's limit, and a halved or doubled current fails"),
    Check("tau",          "ms", 1e-3,        "tau_ms",        "relative", 0.25,  0,      False,
          "tau is C over the node's gm, go and INN gate conductance with the same capacitor corner on "
          "both sides, so it takes gm's limit"),
    Check("noise",        "mV", 1e-3,        "noise_mv",      "relative", 0.30,  0,      False,
          "the model integrates flicker noise that the tables hold at 1, 10 and 100 Hz only "
          "through the cell's pole"),
    Check("INN current",  "pA", 1e-12,       "inn_pa",        "factor",   1.5,   10e-15, False,
          "catches a factor of 2 while the gate current moves exponentially with the node voltages. "
          "Below the floor, abstol 1e-15 A limits the bench's branch current"),
    Check("NMOS unit",    "nA", 1e-9,        "nmos_na",       "relative", 0.05,  0,      False,
          "the bias lies on the table grid, so only the tables' looser abstol parts the two"),
    Check("PMOS unit",    "nA", 1e-9,        "pmos_na",       "relative", 0.05,  0,      False,
          "the bias lies on the table grid, so only the tables' looser abstol parts the two"),
    Check("offset sigma", "mV", 1e-3,        "",              "factor",   1.5,   0,      True,
          "the sample sigma of 40 has a relative standard error near 11 %, so 1.5 leaves room "
          "for sampling while a factor of 2 fails"),
)


def judge(check, predicted, simulated):
    """(error over the tolerance, passed, below the floor); 1 is at the limit."""
    if abs(predicted) < check.floor and abs(simulated) < check.floor:
        return 0.0, True, True
    if check.rule == "relative":
        difference = abs(predicted - simulated)
        if simulated == 0:
            error = 0.0 if difference == 0 else math.inf
        else:
            error = difference / (check.limit * abs(simulated))
        return error, error <= 1, False
    if simulated == 0 or predicted == 0 or (predicted > 0) != (simulated > 0):
        return math.inf, False, False
    ratio = predicted / simulated
    return abs(math.log(ratio)) / math.log(check.limit), 1 / check.limit <= ratio <= check.limit, False


# ---------------------------------------------------------------- corners
def corners(path=LIMITS):
    """The [[corner]] entries of the specification as model corners, in the file's order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CompareError(f"the specification {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"the specification {path} is not valid TOML: {error}") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CompareError(f"{path} lists no [[corner]]")

    found = []
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise CompareError(f"{path}: [[corner]] {number} is not a table")
        where = f"{path}: [[corner]] {number} ({entry.get('name', 'unnamed')})"
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise CompareError(f"{where} has no {key}")
        for key in ("vdd", "temp"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise CompareError(f"{where}: {key} = {entry[key]!r} is not a number")
        try:
            kit.mos_section(entry["process"])
            kit.cap_section(entry.get("cap", "typ"))
            # res is read for its check only, since neither cell holds a kit resistor
            kit.cap_section(entry.get("res", "typ"))
        except KitError as error:
            raise CompareError(f"{where}: {error}") from None
        found.append(model.Corner(entry["name"], entry["process"], entry["temp"], entry["vdd"], entry.get("cap", "typ")))

    names = [c.name for c in found]
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise CompareError(f"{path} repeats the corner {', '.join(repeated)}")
    if TYPICAL not in names:
        raise CompareError(f"{path} has no corner named {TYPICAL}, where the offset sigma is compared")
    return found


# ---------------------------------------------------------------- sources
def sources(point):
    """The netlists and benches that the runs read, checked against the design point."""
    files = {name: BENCHES / f"{name}.sp" for name in ("compare_op", "compare_gmc", "compare_ota", "compare_offset")}
    for path in files.values():
        if not path.is_file():
            raise CompareError(f"bench {path} is missing")
    if not TYPICAL_NODES.is_file():
        raise CompareError(f"node set {TYPICAL_NODES} is missing; arlen-sizer nominal (make nominal) writes it")
    files["nodeset"] = TYPICAL_NODES
    for cell in (point.gmc, point.ota):
        path = VIEWS / f"{cell.name}.spice"
        if not path.is_file():
            raise CompareError(f"netlist {path} is missing; run make update-views")
        if path.read_text() != cell.spice():
            raise CompareError(f"netlist {path} differs from the one that {point.path} writes; run make update-views")
        files[cell.name] = path
    return files


def digests(files):
    return {project_name(path): hashlib.sha256(Path(path).read_bytes()).hexdigest() for path in files.values()}


def project_name(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ---------------------------------------------------------------- predictions
def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{where} gave {value!r}, not a finite number")
    return float(value)


def call(function, where, *args):
    """The model's result; a crash of the model is an error of the compare, never a verdict."""
    try:
        return function(*args)
    except (model.ModelError, TableError):
        raise
    except Exception as error:
        raise CompareError(f"{where} crashed: {type(error).__name__}: {error}") from error


def prediction_task(kind, point, tables, corner):
    if kind == "sigma":
        return call(model.offset_sigma, f"model.offset_sigma at {corner.name}", point, tables, corner)
    if kind == "range":
        return call(model.linear_range, f"model.linear_range at {corner.name}", point, tables, corner)
    if kind == "full scale":
        return call(model.full_scale_current, f"model.full_scale_current at {corner.name}", point, tables, corner)
    where = f"model.predict at {corner.name}"
    result = call(model.predict, where, point, tables, corner)
    if not isinstance(result, model.Prediction):
        raise CompareError(f"{where} returned {type(result).__name__}, not a model.Prediction")
    return result


def predictions(point, tables, found, jobs=1, progress=print):
    """{corner name: {figure: predicted value in SI}}, the corners and the offset sigma on parallel workers."""
    tasks = [("sigma", corner) for corner in found if corner.name == TYPICAL]
    tasks += [(kind, corner) for corner in found for kind in ("predict", "range", "full scale")]
    results = {}
    started = time.perf_counter()
    # fork, so that every worker has the same model functions as this process
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks))),
                             mp_context=multiprocessing.get_context("fork")) as pool:
        futures = {pool.submit(prediction_task, kind, point, tables, corner): (kind, corner) for kind, corner in tasks}
        for done, future in enumerate(as_completed(futures), 1):
            results[futures[future]] = future.result()
            kind, corner = futures[future]
            label = {"sigma": "offset sigma", "range": "linear range", "full scale": "full scale",
                     "predict": "figures"}[kind]
            progress(f"[{done}/{len(tasks)}] model {label} at {corner.name} "
                     f"({time.perf_counter() - started:.1f} s)")

    predicted = {}
    for corner in found:
        result = results[("predict", corner)]
        values = {"gm": result.gm, "range": results[("range", corner)], "full scale": results[("full scale", corner)],
                  "tau": result.tau, "noise": result.noise, "INN current": result.inn_current}
        for figure, device in (("NMOS unit", NMOS), ("PMOS unit", PMOS)):
            values[figure] = call(model.unit_current, f"model.unit_current of {device} at {corner.name}",
                                  tables, corner, device, UNIT_VGS, UNIT_VDS)
        if corner.name == TYPICAL:
            values["offset sigma"] = results[("sigma", corner)]
        predicted[corner.name] = {f: number(v, f"the model's {f} at {corner.name}") for f, v in values.items()}
    return predicted


# ---------------------------------------------------------------- figures and node sets
OP_FIGURES  = ["hold_pa"]
GMC_FIGURES = ["offset_mv", "path_fa", "tau_ms", "noise_mv", "own_noise_mv"]
OTA_FIGURES = ["gm_ps", "inn_pa", "idd_ua", "nmos_na", "pmos_na", "go_ps"]
# the OTA bench's range sweep, two centre-out halves of the model's span and step
RANGE_POINTS = round(model.RANGE_SPAN / model.RANGE_STEP)
RANGE_NAMES  = [f"range_{half}_{k}" for half in ("up", "down") for k in range(RANGE_POINTS + 1)]
NODE_LINE   = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$")


def figures(text, expected, where):
    try:
        found = ngspice.parse_figures(text, expected)
    except SimulationError as error:
        raise SimulationError(f"{where}: {error}") from None
    # the benches deselect it; its end state is no DC solution with the capacitor at OUT
    if "Transient op started" in text:
        raise SimulationError(f"{where}: the operating point fell back to a transient op")
    for name, value in found.items():
        if not math.isfinite(value):
            raise SimulationError(f"{where}: figure {name} is {value}")
    return found


def read_nodes(text, where, gmc_cell=True):
    """Node voltages of a wrnodev file; those of the gm-C cell must hold OUT, IBIAS and the OTA's own nodes."""
    nodes = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE_LINE.match(line)
        if not match:
            raise SimulationError(f"{where}: {line.strip()!r} is not a node voltage")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{where}: {line.strip()!r} has no number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{where}: {line.strip()!r} is not a finite voltage")
        nodes[match.group(1)] = value
    if not nodes:
        raise SimulationError(f"{where} holds no node voltage")
    if gmc_cell and ("out" not in nodes or "ibias" not in nodes or
                     not any(name.startswith("xdut.xota.") for name in nodes)):
        raise SimulationError(f"{where} holds no voltage of OUT, of IBIAS or of the OTA's own nodes")
    return nodes


def nodeset(nodes, ota=False):
    """.nodeset lines of the gm-C cell's nodes, or of the same nodes in the OTA bench."""
    if not ota:
        return "\n".join(f".nodeset v({name}) = {value:.9g}" for name, value in nodes.items())
    # xdut.xota.* of the gm-C cell are xdut.* of the OTA bench; every other node there but IBIAS is held
    lines = [f".nodeset v(xdut.{name[len('xdut.xota.'):]}) = {value:.9g}"
             for name, value in nodes.items() if name.startswith("xdut.xota.")]
    return "\n".join([*lines, f".nodeset v(ibias) = {nodes['ibias']:.9g}"])


def cell_nodeset(path):
    """The typical node set of the OTA bench as .nodeset lines of the same nodes in the gm-C cell."""
    lines = [line.replace("v(xdut.", "v(xdut.xota.", 1) for line in Path(path).read_text().splitlines()
             if line.startswith(".nodeset v(xdut.")]
    if not lines:
        raise CompareError(f"node set {path} holds no node of the OTA")
    return "\n".join(lines)


def noise_disagreement(found):
    return abs(found["own_noise_mv"] / found["noise_mv"] - 1)


# ---------------------------------------------------------------- runs
# a test's own folder for a bench run outside a pool, whose workers claim theirs
WORKER_FOLDER = None


def worker_folder():
    return WORKER_FOLDER or kit.worker_run_folder()


def corner_deck(bench, cell, corner, extra=(), mismatch=False, cap=True):
    return ngspice.deck(bench, [cell], process=corner.process, temp=corner.temperature, vdd=corner.vdd,
                        options=OPTIONS, mismatch=mismatch, cap=corner.cap if cap else None, extra=extra)


def operating_point(corner, files):
    started = time.perf_counter()
    folder = worker_folder()
    written = folder / NODE_FILE
    # an earlier corner's file must not pass for this one
    written.unlink(missing_ok=True)
    text = corner_deck(files["compare_op"], files["gmc_cell"], corner, extra=[cell_nodeset(files["nodeset"])])
    where = f"{corner.name} compare_op"
    found = figures(ngspice.batch(text, folder, f"{corner.name}_op"), OP_FIGURES, where)
    if not written.is_file():
        raise SimulationError(f"{where}: ngspice wrote no {NODE_FILE} in {folder}")
    return (read_nodes(written.read_text(), f"{where} {NODE_FILE}"), found), time.perf_counter() - started


def gmc_cell(corner, files, nodes):
    started = time.perf_counter()
    text = corner_deck(files["compare_gmc"], files["gmc_cell"], corner, extra=[nodeset(nodes)] if nodes else [])
    where = f"{corner.name} compare_gmc"
    found = figures(ngspice.batch(text, worker_folder(), f"{corner.name}_gmc"), GMC_FIGURES, where)
    if abs(found["path_fa"]) * 1e-15 > PATH_CURRENT:
        raise SimulationError(f"{where}: the DC path to OUT carries {found['path_fa']:.3g} fA at the operating point, "
                              f"more than {PATH_CURRENT * 1e15:g} fA, so the cell is not in its free state")
    if noise_disagreement(found) > NOISE_AGREEMENT:
        raise SimulationError(f"{where}: onoise_total gives {found['noise_mv']:.4g} mV rms where the integral of "
                              f"onoise_spectrum^2 gives {found['own_noise_mv']:.4g} mV")
    return found, time.perf_counter() - started


def joined_sweep(found, where, figure):
    """Inputs and outputs of the bench's two range-sweep halves as one rising sweep."""
    up = [found[f"range_up_{k}"] for k in range(RANGE_POINTS + 1)]
    down = [found[f"range_down_{k}"] for k in range(RANGE_POINTS + 1)]
    try:
        return model.join_halves(up, down, model.RANGE_STEP)
    except model.ModelError as error:
        raise SimulationError(f"{where}: {figure}: {error}") from None


def range_figure(found, where):
    """The linear range of the bench's two sweep halves, by the model's rule."""
    inputs, outputs = joined_sweep(found, where, "range")
    try:
        return model.span(inputs, outputs)
    except model.ModelError as error:
        raise SimulationError(f"{where}: range: {error}") from None


def full_scale_figure(found, where):
    """The lesser change of the output current from the centre to either end of the range sweep, in pA."""
    outputs = joined_sweep(found, where, "full scale")[1]
    centre = outputs[RANGE_POINTS]
    return 1e12 * min(abs(outputs[-1] - centre), abs(outputs[0] - centre))


def ota(corner, files, nodes):
    started = time.perf_counter()
    sweep = [f".csparam points = {RANGE_POINTS}", f".csparam step = {model.RANGE_STEP:g}"]
    text = corner_deck(files["compare_ota"], files["lowgm_ota"], corner, extra=[nodeset(nodes, ota=True), *sweep],
                       cap=False)
    where = f"{corner.name} compare_ota"
    found = figures(ngspice.batch(text, worker_folder(), f"{corner.name}_ota"), OTA_FIGURES + RANGE_NAMES, where)
    held = {name: found[name] for name in OTA_FIGURES}
    held["range_v"] = range_figure(found, where)
    held["full_scale_pa"] = full_scale_figure(found, where)
    return held, time.perf_counter() - started


def offset_samples(corner, files, nodes, first, last):
    started = time.perf_counter()
    seeds = [f".csparam first_seed = {first}", f".csparam last_seed = {last}"]
    text = corner_deck(files["compare_offset"], files["gmc_cell"], corner, extra=[nodeset(nodes), *seeds], mismatch=True)
    where = f"{corner.name} compare_offset seeds {first} to {last}"
    names = [f"offset_seed_{seed}" for seed in range(first, last + 1)]
    found = figures(ngspice.batch(text, worker_folder(), f"{corner.name}_offset_{first}"), names, where)
    return {seed: found[f"offset_seed_{seed}"] for seed in range(first, last + 1)}, time.perf_counter() - started


def seed_ranges(jobs, seeds=SEEDS):
    parts = min(jobs, len(seeds))
    size, extra = divmod(len(seeds), parts)
    ranges, start = [], 0
    for part in range(parts):
        count = size + (part < extra)
        ranges.append((seeds[start], seeds[start + count - 1]))
        start += count
    return ranges


def run_folders(build, jobs):
    return kit.RunFolders(Path(build) / "run", jobs)


def default_jobs():
    return len(os.sched_getaffinity(0))


def simulate(found, files, build, jobs=None, progress=print):
    """Every bench at every corner: {"figures": {corner: {figure: value}}, "offset_mv": {seed: value}}."""
    jobs = jobs or default_jobs()
    if jobs < 1:
        raise CompareError(f"jobs = {jobs} is below 1")
    ngspice.require()
    record = {"format": FORMAT, "identity": kit.identity(), "ngspice": ngspice.version(), "options": OPTIONS,
              "files": digests(files), "corners": [asdict(c) for c in found]}
    build = Path(build)
    nodeset_folder = build / "nodeset"
    nodeset_folder.mkdir(parents=True, exist_ok=True)

    ranges = seed_ranges(jobs)
    total = 3 * len(found) + len(ranges)
    context = multiprocessing.get_context()
    folders = run_folders(build, jobs)

    results = {c.name: {} for c in found}
    samples = {}
    pending = {}
    done = 0
    started = time.perf_counter()
    with kit.worker_pool(folders, context) as pool:
        # the operating points go first, the typical one ahead for the offset runs, then the
        # cold ones, which take up to ten times as long
        for corner in sorted(found, key=lambda c: (c.name != TYPICAL, c.temperature)):
            pending[pool.submit(operating_point, corner, files)] = ("op", corner, "gm-C cell operating point")
        while pending:
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in [f for f in pending if f in finished]:
                kind, corner, label = pending.pop(future)
                result, seconds = future.result()
                done += 1
                progress(f"[{done}/{total}] {corner.name} {label} ({seconds:.1f} s)")
                if kind == "op":
                    nodes, held = result
                    results[corner.name].update(held)
                    (nodeset_folder / f"{corner.name}.sp").write_text(nodeset(nodes) + "\n")
                    if corner.name == TYPICAL:
                        for first, last in ranges:
                            future = pool.submit(offset_samples, corner, files, nodes, first, last)
                            pending[future] = ("offset", corner, f"gm-C cell offset, seeds {first} to {last}")
                    pending[pool.submit(gmc_cell, corner, files, nodes)] = ("gmc", corner, "gm-C cell")
                    pending[pool.submit(ota, corner, files, nodes)] = ("ota", corner, "OTA")
                elif kind == "offset":
                    samples.update(result)
                else:
                    results[corner.name].update(result)

    record["seconds"] = round(time.perf_counter() - started, 1)
    record["figures"] = results
    record["offset_mv"] = {str(seed): samples[seed] for seed in SEEDS}
    return record


def save(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def load(path, found, files):
    """A saved record, refused unless it was simulated from the files and kit that are here now."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise CompareError(f"simulated figures {path} are missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CompareError(f"simulated figures {path} are not readable: {error}") from None
    if not isinstance(record, dict) or record.get("format") != FORMAT:
        raise CompareError(f"{path} is not a file of the format {FORMAT!r}")

    stored = record.get("files", {})
    for name, value in digests(files).items():
        if stored.get(name) != value:
            raise CompareError(f"{path} was simulated from another {name} (SHA-256 {str(stored.get(name))[:16]}, "
                               f"now {value[:16]}); run the compare without --simulated")
    extra = sorted(set(stored) - set(digests(files)))
    if extra:
        raise CompareError(f"{path} was simulated from {extra[0]}, which this compare does not read")
    if record.get("identity") != kit.identity():
        raise CompareError(f"{path} was simulated on the kit {record.get('identity')}, the kit is now {kit.identity()}")
    if record.get("options") != OPTIONS:
        raise CompareError(f"{path} was simulated with the options {record.get('options')!r}, not {OPTIONS!r}")
    if record.get("corners") != [asdict(c) for c in found]:
        raise CompareError(f"{path} was simulated at other corners than those of {LIMITS.name}")

    for corner in found:
        values = record.get("figures", {}).get(corner.name, {})
        for name in [*OP_FIGURES, *GMC_FIGURES, *OTA_FIGURES, "range_v", "full_scale_pa"]:
            value = values.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CompareError(f"{path} holds no figure {name} at {corner.name}")
    offsets = record.get("offset_mv", {})
    for seed in SEEDS:
        value = offsets.get(str(seed))
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CompareError(f"{path} holds no offset of the mismatch seed {seed}")
    return record


# ---------------------------------------------------------------- rows
@dataclass(frozen=True)
class Row:
    check: Check
    corner: str
    predicted: float
    simulated: float
    error: float
    passed: bool
    floor: bool

    @property
    def ratio(self):
        return self.predicted / self.simulated if self.simulated else math.inf

    @property
    def verdict(self):
        return "pass (floor)" if self.floor else "pass" if self.passed else "FAIL"

    def shown(self, value):
        return f"{value / self.check.scale:.4g}"


def offset_statistics(record):
    values = [record["offset_mv"][str(seed)] for seed in SEEDS]
    return statistics.mean(values) * 1e-3, statistics.stdev(values) * 1e-3


def simulated_values(record, found):
    values = {}
    for corner in found:
        bench = record["figures"][corner.name]
        values[corner.name] = {c.figure: bench[c.bench] * c.scale for c in CHECKS if c.bench}
    values[TYPICAL]["offset sigma"] = offset_statistics(record)[1]
    return values


def rows(found, predicted, simulated):
    """One row a figure and corner, in the order of CHECKS and then of the corners."""
    table = []
    for check in CHECKS:
        for corner in found:
            if check.typical_only and corner.name != TYPICAL:
                continue
            p, s = predicted[corner.name][check.figure], simulated[corner.name][check.figure]
            table.append(Row(check, corner.name, p, s, *judge(check, p, s)))
    return table


def worst(table):
    """The row of the largest error over its tolerance; on a tie the first in table order."""
    return max(table, key=lambda row: row.error)


def verdict(table, corner_count):
    failed = [row for row in table if not row.passed]
    if not failed:
        return f"compare PASS: {len(table)} figures at {corner_count} corners within tolerance"
    row = worst(failed)
    unit = row.check.unit
    return (f"compare FAIL: {row.check.figure} at {row.corner}, predicted {row.shown(row.predicted)} {unit}, "
            f"simulated {row.shown(row.simulated)} {unit}, outside {row.check.limit_text}")


COLUMNS = ("figure", "corner", "unit", "predicted", "simulated", "ratio", "limit", "verdict")


def cells(row):
    return (row.check.figure, row.corner, row.check.unit, row.shown(row.predicted), row.shown(row.simulated),
            f"{row.ratio:.3f}", row.check.limit_text, row.verdict)


def table_text(table):
    lines = [COLUMNS, *(cells(row) for row in table)]
    widths = [max(len(line[k]) for line in lines) for k in range(len(COLUMNS))]
    # text columns to the left, numbers to the right
    right = {3, 4, 5}
    return "\n".join("  ".join(value.rjust(w) if k in right else value.ljust(w)
                               for k, (value, w) in enumerate(zip(line, widths))).rstrip()
                     for line in lines)


def write_csv(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in table:
            writer.writerow(cells(row))


def noise_note(record, found):
    spread = max(noise_disagreement(record["figures"][c.name]) for c in found)
    return (f"noise: onoise_total read as V rms; the root of the integrated onoise_spectrum^2 "
            f"agrees within {spread * 100:.2f} % at every corner")
