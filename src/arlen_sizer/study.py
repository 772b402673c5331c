# ----------------------------------------------------------------------------
# study.py
# Sizing study of the tail ratio and cascode form
# ----------------------------------------------------------------------------

import csv
import hashlib
import json
import math
import multiprocessing
import os
import statistics
import time
from concurrent.futures import FIRST_COMPLETED, wait
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import characterise, compare, design, kit, model, ngspice
from .blocks.ota import body
from .devices import Device, micron
from .ngspice import SimulationError
from .tables import TableError

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"

FORMAT    = "arlen-sizer study 1"
GENERATOR = "arlen-sizer study (make study)"
# Each run goes first on KLU and, where it finds no operating point, again on SPARSE
# 1.3. Either solver loses single points of some sweeps, 10 mV from points that
# converge (ss_cold, fs_cold), and rarely the same ones.
OPTIONS       = f"{compare.OPTIONS} klu"
SOLVERS       = (OPTIONS, compare.OPTIONS)
# The front-end sweeps lose single points at abstol 1e-15 on both solvers, so they
# run at 1e-14 A, 1e-3 of the least split step of 10 mV that they measure.
SWEEP_OPTIONS = "gmin=1e-18 abstol=1e-14 reltol=1e-4"
SWEEP_SOLVERS = (f"{SWEEP_OPTIONS} klu", SWEEP_OPTIONS)
# ngspice 45 has no noise analysis on KLU, so the gm-C cell runs as in the compare
NOISE_SOLVERS = (compare.OPTIONS,)
NMOS      = "sg13_lv_nmos"

# ---------------------------------------------------------------- configurations
BIAS_STACKS  = 25
TAIL_STACKS  = (25, 12, 6, 3, 2, 1)
FORMS        = ("pair", "splitter")
AREAS        = {"0.5/0.5": Device(NMOS, 0.5e-6, 0.5e-6), "1/1": Device(NMOS, 1e-6, 1e-6)}
SMALL        = "0.5/0.5"
CHOSEN_FORM  = "splitter"
ATTEMPT_UNIT = Device(NMOS, 0.15e-6, 10e-6)

# ---------------------------------------------------------------- corners and runs
STUDY_CORNERS = ("typical", "ff_hot", "ss_cold", "sf_hot", "fs_cold")
TYPICAL       = "typical"
SEEDS         = range(1, 41)
SEED_PARTS    = 2
SWEEP_SPAN    = 0.5       # each half of the input sweep, V
SWEEP_STEP    = 10e-3
MIRROR_INPUT  = 16.4e-9   # the mirror's input at k = 1
CAPACITORS    = (1e-12, 2e-12, 4e-12)
NODE_BUDGET   = 0.1       # V, architecture section 1.9
NODE_FILE     = "study_nodes.ic"

# ---------------------------------------------------------------- mirror rows
RATIO_900   = (810.0, 990.0)
RATIO_300   = (270.0, 330.0)
HEADROOM_UT = 4.0

# groups of the model that sit behind the split drains; the rest is the front end
BACK_END_GROUPS = {"M10_1", "M10_2", "M14_1", "M14_2", "M16", "M17", "MF", "MB", "ML"}
FRONT_END       = ("Xtail", "Xpair", "Xdegeneration", "Xcascode", "Xbias", "Xdump")

PARTS = ("offset", "range", "ota", "node", "mirror", "noise", "attempt")
SIDES = ("ngspice", "model", "both")


class StudyError(RuntimeError):
    pass


# ---------------------------------------------------------------- configurations
@dataclass(frozen=True)
class Config:
    form: str
    tail_stacks: int
    area: str = SMALL
    attempt: bool = False

    @property
    def k(self):
        return self.tail_stacks / BIAS_STACKS

    @property
    def label(self):
        if self.attempt:
            return f"attempt triode 0.15/10 k={self.k:g}"
        return f"{self.form} {self.area} k={self.k:g}"

    @property
    def key(self):
        return self.label.replace(" ", "_").replace("/", "-").replace("=", "")


CONFIGS = tuple(Config(form, stacks, area) for form in FORMS for area in AREAS for stacks in TAIL_STACKS)
NODE_CONFIGS = tuple(Config(form, stacks) for form in FORMS for stacks in TAIL_STACKS)
CHOSEN = tuple(Config(CHOSEN_FORM, stacks) for stacks in TAIL_STACKS)
ATTEMPT = Config(CHOSEN_FORM, BIAS_STACKS, SMALL, attempt=True)


def variant(point, config, capacitance=None):
    """The design point with the configuration's tail ratio, cascode form and split-unit area.

    The study keeps the circuit of its recorded run: MCB on the IBIAS line, and
    the output stacks' drain ends of the stacks' own unit.
    """
    ota = point.ota
    diode = [bias for bias in point.biases if bias.form == "diode"]
    if not diode:
        raise StudyError(f"{point.path} holds no diode form of the cascode bias")
    cascodes = {c.form: c for c in point.cascodes}
    if config.form not in cascodes:
        raise StudyError(f"{point.path} holds no cascode of the form {config.form!r}")
    cascode = replace(cascodes[config.form], unit=AREAS[SMALL])
    pair = replace(ota.pair, unit=AREAS[SMALL])
    degeneration = ota.degeneration
    if config.attempt:
        pair = replace(pair, unit=ATTEMPT_UNIT)
        triode = [c for c in point.candidates if c.kind == "triode"]
        if not triode:
            raise StudyError(f"{point.path} holds no triode degeneration")
        degeneration = replace(triode[0], unit=ATTEMPT_UNIT)
    elif config.form == "pair":
        pair = replace(pair, unit=AREAS[config.area])
    else:
        cascode = replace(cascode, unit=AREAS[config.area])
    tail = replace(ota.tail, bias_stacks=BIAS_STACKS, tail_stacks=config.tail_stacks)
    output = replace(ota.output, drain_end=ota.output.unit)
    mirror = replace(ota.mirror, drain_end=ota.mirror.unit)
    ota = replace(ota, tail=tail, pair=pair, degeneration=degeneration, cascode=cascode, bias=diode[0],
                  output=output, mirror=mirror)
    gmc = replace(point.gmc, ota=ota)
    if capacitance is not None:
        side = capacitor_side(capacitance)
        gmc = replace(gmc, capacitor_w=side, capacitor_l=side)
    return replace(point, ota=ota, gmc=gmc)


def capacitor_side(capacitance):
    """Side of the square cap_cmim on the 5 nm grid."""
    from .blocks.ota import CMIM_DENSITY

    return round(math.sqrt(capacitance / CMIM_DENSITY) / 5e-9) * 5e-9


def frontend_netlist(ota):
    """Tails, pair, degeneration, cascode, its bias diode and dump diodes, wired as the OTA wires them."""
    if ota.bias.form != "diode":
        raise StudyError(f"the study's front end holds the diode form of the cascode bias, not {ota.bias.form!r}")
    lines = []
    for block in (ota.tail, ota.pair, ota.degeneration, ota.cascode, ota.bias, ota.dump):
        lines += body(block.spice()) + [""]
    instances = [line for line in ota.instances() if line.split()[0] in FRONT_END]
    if len(instances) != len(FRONT_END):
        raise StudyError(f"the OTA names {len(instances)} of the front-end instances {', '.join(FRONT_END)}")
    return "\n".join([
        "* study_frontend: the OTA's front end, written by arlen-sizer study; do not edit.",
        *lines,
        ".subckt study_frontend VDD VSS INP INN DA1 DA2 IBIAS",
        *instances,
        ".ends study_frontend",
        "",
    ])


def split_node(config):
    return "xdut.x1" if config.form == "splitter" else "xdut.xa1"


# ---------------------------------------------------------------- measurements
def offset_sigma(samples):
    """Sample standard deviation (ddof 1) of the offsets."""
    values = list(samples)
    if len(values) < 2:
        raise StudyError(f"an offset sigma needs two samples or more, not {len(values)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"offset sample {value!r} is not a finite number")
    return statistics.stdev(values)


def join_halves(up, down, step=SWEEP_STEP):
    """Inputs and outputs of two centre-out sweeps as one rising sweep."""
    try:
        return model.join_halves(up, down, step)
    except model.ModelError as error:
        raise StudyError(str(error)) from None


def sweep_figures(up, down, scale, step=SWEEP_STEP):
    """gm at zero, linear range by the model's 20 % slope rule, and full scale; currents over scale."""
    inputs, outputs = join_halves(up, down, step)
    if not np.all(np.isfinite(outputs)):
        raise StudyError("a sweep holds a current that is not a number")
    centre = len(inputs) // 2
    gm = (outputs[centre + 1] - outputs[centre - 1]) / (2 * step) / scale
    try:
        span = model.span(inputs, outputs)
    except model.ModelError as error:
        raise StudyError(f"range: {error}") from None
    full_scale = min(abs(outputs[-1]), abs(outputs[0])) / scale
    return {"gm": float(gm), "range": span, "full_scale": float(full_scale)}


def node_figure(inn, out, gm):
    """INN current and OUT current at zero input over gm, in V."""
    if not gm > 0:
        raise StudyError(f"gm = {gm:.3g} S is not positive, so no node figure can be taken against it")
    return (abs(inn) + abs(out)) / gm


def mirror_holds(rows, typical=TYPICAL):
    """Whether one k meets the mirror rows: the ratios at typical and the headroom at every corner.

    rows are (corner, ratio_900, ratio_300, vsd_ut).
    """
    found = [r for r in rows if r[0] == typical]
    if len(found) != 1:
        raise StudyError(f"the mirror rows hold {len(found)} results at {typical}, not 1")
    _, ratio_900, ratio_300, _ = found[0]
    reasons = []
    if not RATIO_900[0] <= ratio_900 <= RATIO_900[1]:
        reasons.append(f"ratio_900 {ratio_900:.1f} outside {RATIO_900[0]:g} to {RATIO_900[1]:g} at {typical}")
    if not RATIO_300[0] <= ratio_300 <= RATIO_300[1]:
        reasons.append(f"ratio_300 {ratio_300:.1f} outside {RATIO_300[0]:g} to {RATIO_300[1]:g} at {typical}")
    corner, _, _, least = min(rows, key=lambda r: r[3])
    if not least >= HEADROOM_UT:
        reasons.append(f"Vsd {least:.2f} UT below {HEADROOM_UT:g} UT at {corner}")
    return not reasons, reasons


def bound_on_k(results):
    """The least k at which the mirror meets its rows, or None with the reason.

    results maps k to the rows of mirror_holds.
    """
    if not results:
        raise StudyError("the mirror bound needs results at one k or more")
    meeting = sorted(k for k, rows in results.items() if mirror_holds(rows)[0])
    if meeting:
        return meeting[0], ""
    greatest = max(results)
    return None, f"out of reach: no k up to {greatest:g} meets the mirror rows; at {greatest:g} " + \
        "; ".join(mirror_holds(results[greatest])[1])


# ---------------------------------------------------------------- node files
def read_nodes(text, where):
    return compare.read_nodes(text, where, gmc_cell=False)


def pick(nodes, names, where):
    missing = [n for n in names.values() if n not in nodes]
    if missing:
        raise SimulationError(f"{where} holds no voltage of {', '.join(missing)}")
    return {label: nodes[name] for label, name in names.items()}


def nodeset(nodes):
    """.nodeset lines of the OTA's own nodes and its bias input."""
    return "\n".join(f".nodeset v({name}) = {value:.9g}" for name, value in nodes.items()
                     if name.startswith("xdut.") or name == "ibias")


# ---------------------------------------------------------------- runs
@dataclass(frozen=True)
class Task:
    part: str
    step: str
    config: Config = None
    corner: object = None
    detail: tuple = ()
    needs: tuple = ()

    @property
    def name(self):
        words = [self.part, self.step]
        if self.config is not None:
            words.append(self.config.label)
        if self.detail:
            words.append(" ".join(str(d) for d in self.detail))
        if self.corner is not None:
            words.append(self.corner.name)
        return " ".join(words)

    @property
    def file(self):
        text = self.name.replace(" ", "_").replace("/", "-").replace("=", "")
        return f"{self.part}/{text}.json"


WORKER_FOLDER = None
WORKER_TABLES = None


def use_folder(folder):
    global WORKER_FOLDER
    WORKER_FOLDER = kit.prepare_run_folder(folder)
    return WORKER_FOLDER


def solvers_of(step):
    if step == "range":
        return SWEEP_SOLVERS
    return NOISE_SOLVERS if step in ("noise op", "noise") else SOLVERS


def corner_deck(bench, cells, corner, options, extra=(), mismatch=False, cap=False):
    return ngspice.deck(BENCHES / bench, cells, process=corner.process, temp=corner.temperature, vdd=corner.vdd,
                        options=options, mismatch=mismatch, cap=corner.cap if cap else None, extra=extra)


def write_cell(name, text):
    path = WORKER_FOLDER / name
    path.write_text(text)
    return path


def simulate(bench, cells, corner, expected, where, options, extra=(), mismatch=False, cap=False, nodes=False):
    (WORKER_FOLDER / NODE_FILE).unlink(missing_ok=True)
    text = corner_deck(bench, cells, corner, options, extra, mismatch, cap)
    found = compare.figures(ngspice.batch(text, WORKER_FOLDER, Path(bench).stem), expected, where)
    if not nodes:
        return found, None
    written = WORKER_FOLDER / NODE_FILE
    if not written.is_file():
        raise SimulationError(f"{where}: ngspice wrote no {NODE_FILE} in {WORKER_FOLDER}")
    return found, read_nodes(written.read_text(), f"{where} {NODE_FILE}")


BENCHES_OF = {
    "offset":   ("study_offset.sp",),
    "range":    ("study_frontend_op.sp", "study_range.sp"),
    "op":       ("study_op.sp",),
    "node":     ("study_node.sp",),
    "ota":      ("study_ota.sp",),
    "mirror":   ("study_mirror.sp",),
    "noise op": ("compare_op.sp",),
    "noise":    ("compare_gmc.sp",),
}


def netlist(task, point):
    """(file name, text) of the netlist that a run reads."""
    if task.step == "mirror":
        return "spmirror.spice", dict(mirror_candidates(point))[task.detail[0]]
    if task.step in ("noise op", "noise"):
        return "gmc_cell.spice", variant(point, task.config, task.detail[0]).gmc.spice()
    ota = variant(point, task.config).ota
    if task.step in ("offset", "range"):
        return "frontend.spice", frontend_netlist(ota)
    return "lowgm_ota.spice", ota.spice()


def run_offset(task, point, inputs, tables, options):
    first, last = task.detail
    cell = write_cell(*netlist(task, point))
    names = [f"offset_seed_{seed}" for seed in range(first, last + 1)]
    found, _ = simulate("study_offset.sp", [cell], task.corner, names, task.name, mismatch=True,
                        extra=[f".csparam first_seed = {first}", f".csparam last_seed = {last}"], options=options)
    return {str(seed): found[f"offset_seed_{seed}"] * 1e-3 for seed in range(first, last + 1)}


def sweep_extra():
    return [f".csparam points = {round(SWEEP_SPAN / SWEEP_STEP)}", f".csparam step = {SWEEP_STEP:g}"]


def sweep_names(prefix):
    points = round(SWEEP_SPAN / SWEEP_STEP)
    return [f"{prefix}_{half}_{k}" for half in ("up", "down") for k in range(points + 1)]


def halves(found, prefix):
    points = round(SWEEP_SPAN / SWEEP_STEP)
    return ([found[f"{prefix}_up_{k}"] for k in range(points + 1)],
            [found[f"{prefix}_down_{k}"] for k in range(points + 1)])


def run_range(task, point, inputs, tables, options):
    cell = write_cell(*netlist(task, point))
    _, nodes = simulate("study_frontend_op.sp", [cell], task.corner, ["split_na"], task.name, nodes=True,
                        options=options)
    found, _ = simulate("study_range.sp", [cell], task.corner, sweep_names("split"), task.name,
                        extra=[nodeset(nodes), *sweep_extra()], options=options)
    up, down = halves(found, "split")
    names = {"nb": "xdut.nb", "vcas": "ibias", "x": split_node(task.config), "db1": "xdut.db1", "s1": "xdut.s1"}
    return {"up": up, "down": down, "nodes": pick(nodes, names, task.name)}


def run_op(task, point, inputs, tables, options):
    cell = write_cell(*netlist(task, point))
    found, nodes = simulate("study_op.sp", [cell], task.corner, ["supply_ua"], task.name, options=options, nodes=True)
    return {"supply": found["supply_ua"] * 1e-6, "nodes": nodes}


def run_node(task, point, inputs, tables, options):
    (op,) = inputs
    cell = write_cell(*netlist(task, point))
    found, _ = simulate("study_node.sp", [cell], task.corner, ["gm_ps", "inn_pa", "out_pa", "high_pa", "low_pa"],
                        task.name, extra=[nodeset(op["nodes"])], options=options)
    names = {"nb": "xdut.nb", "vcas": "ibias", "x": split_node(task.config), "da1": "xdut.da1", "db1": "xdut.db1",
             "s1": "xdut.s1"}
    result = {name: found[f"{name}_pa"] * 1e-12 for name in ("inn", "out", "high", "low")}
    return {**result, "gm": found["gm_ps"] * 1e-12, "nodes": pick(op["nodes"], names, task.name)}


def run_ota(task, point, inputs, tables, options):
    (op,) = inputs
    cell = write_cell(*netlist(task, point))
    found, _ = simulate("study_ota.sp", [cell], task.corner, sweep_names("out"), task.name,
                        extra=[nodeset(op["nodes"]), *sweep_extra()], options=options)
    up, down = halves(found, "out")
    return {"up": up, "down": down}


def mirror_candidates(point):
    """(name, netlist) of the drawn mirror and of the unit-study candidates."""
    found = [("drawn", point.ota.mirror.spice())]
    for parallel, series, length in characterise.UNIT_STUDY:
        found.append((f"p{parallel}_s{series}_l{micron(length)}", characterise.study_netlist(parallel, series, length)))
    return found


def run_mirror(task, point, inputs, tables, options):
    _, stacks = task.detail
    cell = write_cell(*netlist(task, point))
    current = MIRROR_INPUT * stacks / BIAS_STACKS
    found, _ = simulate("study_mirror.sp", [cell], task.corner, ["ratio_900", "ratio_300", "vsd_ut"], task.name,
                        extra=[f".param iin = {current:.6g}", f".csparam input = {current:.6g}"], options=options)
    return {**found, "input": current}


def run_noise_op(task, point, inputs, tables, options):
    cell = write_cell(*netlist(task, point))
    written = WORKER_FOLDER / compare.NODE_FILE
    written.unlink(missing_ok=True)
    text = corner_deck("compare_op.sp", [cell], task.corner, cap=True, options=options)
    compare.figures(ngspice.batch(text, WORKER_FOLDER, "compare_op"), compare.OP_FIGURES, task.name)
    if not written.is_file():
        raise SimulationError(f"{task.name}: ngspice wrote no {compare.NODE_FILE} in {WORKER_FOLDER}")
    return {"nodes": compare.read_nodes(written.read_text(), f"{task.name} {compare.NODE_FILE}")}


def run_noise(task, point, inputs, tables, options):
    (op,) = inputs
    cell = write_cell(*netlist(task, point))
    text = corner_deck("compare_gmc.sp", [cell], task.corner, extra=[compare.nodeset(op["nodes"])], cap=True,
                       options=options)
    found = compare.figures(ngspice.batch(text, WORKER_FOLDER, "compare_gmc"), compare.GMC_FIGURES, task.name)
    if abs(found["path_fa"]) * 1e-15 > compare.PATH_CURRENT:
        raise SimulationError(f"{task.name}: the DC path to OUT carries {found['path_fa']:.3g} fA at the operating "
                              f"point, so the cell is not in its free state")
    if compare.noise_disagreement(found) > compare.NOISE_AGREEMENT:
        raise SimulationError(f"{task.name}: onoise_total gives {found['noise_mv']:.4g} mV where the integral of "
                              f"onoise_spectrum^2 gives {found['own_noise_mv']:.4g} mV")
    return {"noise": found["noise_mv"] * 1e-3, "offset": found["offset_mv"] * 1e-3, "tau": found["tau_ms"] * 1e-3}


# ---------------------------------------------------------------- model runs
def model_tables(path):
    global WORKER_TABLES
    from .tables import TableSet

    if WORKER_TABLES is None or WORKER_TABLES[0] != path:
        WORKER_TABLES = (path, TableSet(path))
    return WORKER_TABLES[1]


def run_model(task, point, inputs, tables, options):
    tables = model_tables(tables)
    capacitance = task.detail[0] if task.step == "model noise" else None
    point = variant(point, task.config, capacitance)
    corner = task.corner
    try:
        if task.step == "model offset":
            sigma, rows = model.offset_contributions(point, tables, corner)
            front = [r for r in rows if r[0] not in BACK_END_GROUPS]
            front_sigma = math.sqrt(sum(a * a + b * b for _, a, b in front))
            return {"sigma": sigma, "front_end": front_sigma}
        if task.step == "model noise":
            prediction = model.predict(point, tables, corner)
            return {"noise": prediction.noise, "gm": prediction.gm, "tau": prediction.tau}
        circuit = model.Circuit(point, tables, corner)
        gm = circuit.gm()
        if task.step == "model range":
            return {"gm": gm, "range": circuit.linear_range()[0]}
        budget = model.node_budget(circuit, gm)
        return {"gm": gm, "inn": circuit.inn_current(), "out": budget["leakage_v"] * gm, "node": budget["node_v"],
                "full_scale": budget["full_scale"]}
    except (model.ModelError, TableError) as error:
        return {"not_found": str(error).replace("\n", " ")}


STEPS = {
    "offset": run_offset, "range": run_range, "op": run_op, "node": run_node, "ota": run_ota, "mirror": run_mirror,
    "noise op": run_noise_op, "noise": run_noise, "model offset": run_model, "model range": run_model,
    "model node": run_model, "model noise": run_model,
}


def cache_key(task, point, identity, inputs, tables):
    """Digest of everything a run reads: kit, ngspice, task, netlist, bench, inputs, or model and tables."""
    digest = hashlib.sha256()
    for part in (FORMAT, solvers_of(task.step)[0], json.dumps(identity, sort_keys=True), repr(task),
                 json.dumps(inputs, sort_keys=True)):
        digest.update(part.encode())
    if task.step.startswith("model"):
        digest.update(repr(variant(point, task.config, task.detail[0] if task.detail else None)).encode())
        for source in sorted((ROOT / "src" / "arlen_sizer" / "model").glob("*.py")):
            digest.update(source.read_bytes())
        digest.update((Path(tables) / "manifest.json").read_bytes())
    else:
        digest.update(netlist(task, point)[1].encode())
        for bench in BENCHES_OF[task.step]:
            digest.update((BENCHES / bench).read_bytes())
    return digest.hexdigest()


def stored(path, key):
    try:
        entry = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError, UnicodeDecodeError):
        return None
    return entry if isinstance(entry, dict) and entry.get("key") == key and "result" in entry else None


def solve(task, point, inputs, tables):
    """The run's result on the first solver that finds every operating point, with that solver's options."""
    errors = []
    for options in solvers_of(task.step):
        try:
            result = STEPS[task.step](task, point, inputs, tables, options)
        except SimulationError as error:
            errors.append(str(error).splitlines()[0])
            continue
        return {**result, "options": options}
    raise SimulationError(" and then ".join(errors))


def execute(task, point, inputs, identity, cache, tables):
    """(result, seconds, stored); a run's result is kept under its key, so that an unchanged run is read back."""
    global WORKER_FOLDER
    started = time.perf_counter()
    path = Path(cache) / task.file
    key = cache_key(task, point, identity, inputs, tables)
    entry = stored(path, key)
    if entry:
        return entry["result"], time.perf_counter() - started, True
    if task.step.startswith("model"):
        result = run_model(task, point, inputs, tables, None)
    else:
        WORKER_FOLDER = kit.worker_run_folder()
        result = solve(task, point, inputs, tables)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"key": key, "task": task.name, "result": result}, indent=1) + "\n")
    return result, time.perf_counter() - started, False


# ---------------------------------------------------------------- plan
def seed_parts(parts=SEED_PARTS, seeds=SEEDS):
    size = math.ceil(len(seeds) / parts)
    return [(seeds[k], seeds[min(k + size, len(seeds)) - 1]) for k in range(0, len(seeds), size)]


def plan(parts, sides, corners, point):
    """Every task of the chosen parts and sides, each listed once, dependencies ahead of their users."""
    found = {c.name: c for c in corners}
    study = [found[name] for name in STUDY_CORNERS]
    typical = found[TYPICAL]
    tasks = {}

    def add(task):
        tasks.setdefault(task.name, task)
        return task.name

    def op(config, corner):
        return add(Task("node", "op", config, corner))

    if "ngspice" in sides:
        if "offset" in parts:
            for config in CONFIGS:
                for first, last in seed_parts():
                    add(Task("offset", "offset", config, typical, (first, last)))
        if "range" in parts:
            for config in CONFIGS:
                for corner in study:
                    add(Task("range", "range", config, corner))
        if "node" in parts:
            for config in NODE_CONFIGS:
                for corner in corners:
                    add(Task("node", "node", config, corner, needs=(op(config, corner),)))
        if "ota" in parts:
            for config in CHOSEN:
                for corner in study:
                    add(Task("ota", "ota", config, corner, needs=(op(config, corner),)))
        if "mirror" in parts:
            for name, _ in mirror_candidates(point):
                for stacks in TAIL_STACKS:
                    for corner in corners:
                        add(Task("mirror", "mirror", None, corner, (name, stacks)))
        if "noise" in parts:
            for config in CHOSEN:
                for capacitance in CAPACITORS:
                    first = add(Task("noise", "noise op", config, typical, (capacitance,)))
                    add(Task("noise", "noise", config, typical, (capacitance,), needs=(first,)))
        if "attempt" in parts:
            for corner in study:
                add(Task("attempt", "range", ATTEMPT, corner))
            first = add(Task("attempt", "op", ATTEMPT, typical))
            add(Task("attempt", "node", ATTEMPT, typical, needs=(first,)))

    if "model" in sides:
        if "offset" in parts:
            for config in CONFIGS:
                add(Task("offset", "model offset", config, typical))
        if "range" in parts or "ota" in parts:
            for config in CONFIGS:
                for corner in study:
                    add(Task("range", "model range", config, corner))
        if "node" in parts:
            for config in NODE_CONFIGS:
                for corner in corners:
                    add(Task("node", "model node", config, corner))
        if "noise" in parts:
            for config in CHOSEN:
                for capacitance in CAPACITORS:
                    add(Task("noise", "model noise", config, typical, (capacitance,)))
        if "attempt" in parts:
            for corner in study:
                add(Task("attempt", "model range", ATTEMPT, corner))
            add(Task("attempt", "model node", ATTEMPT, typical))
    return list(tasks.values())


def default_jobs():
    return os.cpu_count() or 1


def identity():
    return {"kit": kit.identity(), "ngspice": ngspice.version()}


def run(tasks, point, build, tables, jobs, progress=print):
    """{task name: {"result": ...} or {"error": message}}, every task run on a pool of one folder a worker."""
    if jobs < 1:
        raise StudyError(f"jobs = {jobs} is below 1")
    build = Path(build)
    cache = build / "runs"
    found = identity()

    context = multiprocessing.get_context("fork")
    folders = kit.RunFolders(build / "run", jobs)

    outcome, pending = {}, {}
    waiting = list(tasks)
    total, done = len(tasks), 0
    with kit.worker_pool(folders, context) as pool:
        while waiting or pending:
            for task in list(waiting):
                if any(name not in outcome for name in task.needs):
                    continue
                waiting.remove(task)
                failed = [name for name in task.needs if "error" in outcome[name]]
                if failed:
                    outcome[task.name] = {"error": f"{failed[0]} failed"}
                    done += 1
                    progress(f"[{done}/{total}] {task.name} (not run: {failed[0]} failed)")
                    continue
                inputs = [outcome[name]["result"] for name in task.needs]
                pending[pool.submit(execute, task, point, inputs, found, str(cache), str(tables))] = task
            if not pending:
                continue
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in [f for f in pending if f in finished]:
                task = pending.pop(future)
                done += 1
                try:
                    result, seconds, cached = future.result()
                except (SimulationError, StudyError, compare.CompareError, kit.KitError) as error:
                    outcome[task.name] = {"error": str(error).splitlines()[0]}
                    progress(f"[{done}/{total}] {task.name} FAILED: {outcome[task.name]['error']}")
                    continue
                except Exception as error:
                    # a crash of a run is a failed run, never a result
                    outcome[task.name] = {"error": f"crashed: {type(error).__name__}: {error}".splitlines()[0]}
                    progress(f"[{done}/{total}] {task.name} FAILED: {outcome[task.name]['error']}")
                    continue
                outcome[task.name] = {"result": result, "seconds": seconds}
                progress(f"[{done}/{total}] {task.name} ({'stored' if cached else f'{seconds:.1f} s'})")
    return outcome


# ---------------------------------------------------------------- tables
def not_found(reason):
    return f"not found: {reason}"


class Results:
    """Results by task name, read with the reason of any missing or failed run."""

    def __init__(self, outcome, scale):
        self.outcome = outcome
        self.scale = scale

    def get(self, part, step, config=None, corner=None, detail=()):
        name = Task(part, step, config, corner, detail).name
        entry = self.outcome.get(name)
        if entry is None:
            raise LookupError(f"not run ({name})")
        if "error" in entry:
            raise LookupError(f"failed ({entry['error']})")
        result = entry["result"]
        if "not_found" in result:
            raise LookupError(not_found(result["not_found"]))
        return result


def cell(function, digits=4):
    """A table cell: the value shown, or the reason that there is none."""
    try:
        value = function()
    except LookupError as error:
        return str(error.args[0])
    except StudyError as error:
        return f"failed ({error})"
    if isinstance(value, str):
        return value
    if not math.isfinite(value):
        return f"failed (value {value})"
    return f"{value:.{digits}g}"


def offset_rows(results, corners):
    typical = corners[TYPICAL]
    rows = []
    for config in CONFIGS:
        def samples(config=config):
            values = {}
            for first, last in seed_parts():
                values.update(results.get("offset", "offset", config, typical, (first, last)))
            return [values[str(seed)] for seed in SEEDS]

        rows.append([
            config.form, config.area, f"{config.k:g}",
            cell(lambda: offset_sigma(samples()) * 1e3),
            cell(lambda: statistics.mean(samples()) * 1e3),
            cell(lambda: max(abs(v) for v in samples()) * 1e3),
            cell(lambda: results.get("offset", "model offset", config, typical)["sigma"] * 1e3),
            cell(lambda: results.get("offset", "model offset", config, typical)["front_end"] * 1e3),
        ])
    header = ["form", "area_um", "k", "sigma_mv", "mean_mv", "largest_mv", "model_sigma_mv", "model_front_end_mv"]
    return header, rows


def range_rows(results, corners):
    scale = results.scale
    rows = []
    for config in CONFIGS:
        for name in STUDY_CORNERS:
            corner = corners[name]

            def figures(config=config, corner=corner):
                found = results.get("range", "range", config, corner)
                return sweep_figures(found["up"], found["down"], scale)

            def nodes(label, config=config, corner=corner):
                return results.get("range", "range", config, corner)["nodes"][label]

            def predicted(figure, config=config, corner=corner):
                return results.get("range", "model range", config, corner)[figure]

            rows.append([
                config.form, config.area, f"{config.k:g}", name,
                cell(lambda: figures()["gm"] * 1e12), cell(lambda: figures()["range"]),
                cell(lambda: figures()["full_scale"] * 1e12),
                cell(lambda: predicted("gm") * 1e12), cell(lambda: predicted("range")),
                *(cell(lambda label=label: nodes(label)) for label in ("nb", "vcas", "x", "db1", "s1")),
            ])
    header = ["form", "area_um", "k", "corner", "gm_ps", "range_v", "full_scale_pa", "model_gm_ps", "model_range_v",
              "nb_v", "vcas_v", "x_v", "db1_v", "s1_v"]
    return header, rows


def ota_rows(results, corners):
    scale = results.scale
    rows = []
    for config in CHOSEN:
        for name in STUDY_CORNERS:
            corner = corners[name]

            def whole(config=config, corner=corner):
                found = results.get("ota", "ota", config, corner)
                return sweep_figures(found["up"], found["down"], 1)

            def front(config=config, corner=corner):
                found = results.get("range", "range", config, corner)
                return sweep_figures(found["up"], found["down"], scale)

            def predicted(figure, config=config, corner=corner):
                return results.get("range", "model range", config, corner)[figure]

            rows.append([
                config.form, config.area, f"{config.k:g}", name,
                cell(lambda: whole()["gm"] * 1e12), cell(lambda: whole()["range"]),
                cell(lambda: whole()["full_scale"] * 1e12),
                cell(lambda: front()["gm"] * 1e12), cell(lambda: front()["range"]),
                cell(lambda: predicted("gm") * 1e12), cell(lambda: predicted("range")),
            ])
    header = ["form", "area_um", "k", "corner", "gm_ps", "range_v", "full_scale_pa", "front_end_gm_ps",
              "front_end_range_v", "model_gm_ps", "model_range_v"]
    return header, rows


def node_rows(results, corners):
    rows = []
    for config in NODE_CONFIGS:
        for corner in corners.values():
            def found(config=config, corner=corner):
                return results.get("node", "node", config, corner)

            def predicted(figure, config=config, corner=corner):
                return results.get("node", "model node", config, corner)[figure]

            def full_scale(config=config, corner=corner):
                return min(abs(found(config, corner)["high"]), abs(found(config, corner)["low"]))

            def over_node(config=config, corner=corner):
                figures = found(config, corner)
                return full_scale(config, corner) / (abs(figures["inn"]) + abs(figures["out"]))

            rows.append([
                config.form, config.area, f"{config.k:g}", corner.name,
                cell(lambda: found()["gm"] * 1e12), cell(lambda: found()["inn"] * 1e12),
                cell(lambda: found()["out"] * 1e12),
                cell(lambda: node_figure(found()["inn"], found()["out"], found()["gm"]) * 1e3),
                cell(lambda: full_scale() * 1e12), cell(over_node),
                *(cell(lambda label=label: found()["nodes"][label]) for label in ("nb", "vcas", "x", "da1", "db1", "s1")),
                cell(lambda: predicted("gm") * 1e12), cell(lambda: predicted("inn") * 1e12),
                cell(lambda: predicted("out") * 1e12), cell(lambda: predicted("node") * 1e3),
                cell(lambda: predicted("full_scale") * 1e12),
            ])
    header = ["form", "area_um", "k", "corner", "gm_ps", "inn_pa", "out_pa", "node_mv", "full_scale_pa",
              "full_scale_over_node", "nb_v", "vcas_v", "x_v", "da1_v", "db1_v", "s1_v", "model_gm_ps",
              "model_inn_pa", "model_out_pa", "model_node_mv", "model_full_scale_pa"]
    return header, rows


def mirror_rows(results, corners, point):
    rows = []
    for name, _ in mirror_candidates(point):
        for stacks in TAIL_STACKS:
            for corner in corners.values():
                def found(figure, name=name, stacks=stacks, corner=corner):
                    return results.get("mirror", "mirror", None, corner, (name, stacks))[figure]

                rows.append([name, f"{stacks / BIAS_STACKS:g}", corner.name,
                             f"{MIRROR_INPUT * stacks / BIAS_STACKS * 1e9:.4g}",
                             cell(lambda: found("ratio_900")), cell(lambda: found("ratio_300")),
                             cell(lambda: found("vsd_ut"))])
    return ["mirror", "k", "corner", "input_na", "ratio_900", "ratio_300", "vsd_ut"], rows


def mirror_bounds(results, corners, point):
    """{mirror: (least k, reason)} of every candidate whose runs are all there."""
    bounds = {}
    for name, _ in mirror_candidates(point):
        try:
            table = {stacks / BIAS_STACKS: [
                (corner.name, *(results.get("mirror", "mirror", None, corner, (name, stacks))[figure]
                                for figure in ("ratio_900", "ratio_300", "vsd_ut")))
                for corner in corners.values()] for stacks in TAIL_STACKS}
        except LookupError as error:
            bounds[name] = (None, str(error.args[0]))
            continue
        bounds[name] = bound_on_k(table)
    return bounds


def noise_rows(results, corners):
    typical = corners[TYPICAL]
    rows = []
    for config in CHOSEN:
        for capacitance in CAPACITORS:
            def found(figure, config=config, capacitance=capacitance):
                return results.get("noise", "noise", config, typical, (capacitance,))[figure]

            def predicted(config=config, capacitance=capacitance):
                return results.get("noise", "model noise", config, typical, (capacitance,))["noise"]

            rows.append([config.form, config.area, f"{config.k:g}", f"{capacitance * 1e12:g}",
                         cell(lambda: found("noise") * 1e3), cell(lambda: found("offset") * 1e3),
                         cell(lambda: found("tau") * 1e3), cell(lambda: predicted() * 1e3)])
    return ["form", "area_um", "k", "capacitor_pf", "noise_mv", "offset_mv", "tau_ms", "model_noise_mv"], rows


def attempt_rows(results, corners):
    scale = results.scale
    typical = corners[TYPICAL]
    rows = []
    for name in STUDY_CORNERS:
        corner = corners[name]

        def front(corner=corner):
            found = results.get("attempt", "range", ATTEMPT, corner)
            return sweep_figures(found["up"], found["down"], scale)

        def predicted(figure, corner=corner):
            return results.get("attempt", "model range", ATTEMPT, corner)[figure]

        rows.append(["gm", name, "pS", cell(lambda: front()["gm"] * 1e12), cell(lambda: predicted("gm") * 1e12)])
        rows.append(["linear range", name, "V", cell(lambda: front()["range"]), cell(lambda: predicted("range"))])
    rows.append(["INN current", TYPICAL, "pA",
                 cell(lambda: results.get("attempt", "node", ATTEMPT, typical)["inn"] * 1e12),
                 cell(lambda: results.get("attempt", "model node", ATTEMPT, typical)["inn"] * 1e12)])
    rows.append(["OTA gm", TYPICAL, "pS",
                 cell(lambda: results.get("attempt", "node", ATTEMPT, typical)["gm"] * 1e12),
                 cell(lambda: results.get("attempt", "model node", ATTEMPT, typical)["gm"] * 1e12)])
    return ["figure", "corner", "unit", "ngspice", "model"], rows


def write_csv(header, rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {GENERATOR}; do not edit.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


# ---------------------------------------------------------------- plots
def number(text):
    try:
        value = float(text)
    except ValueError:
        return math.nan
    return value


def plot_lines(path, title, panels):
    """panels: (axis title, y label, [(label, xs, ys, style)], log y)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(panels), figsize=(5.5 * len(panels), 4.2), squeeze=False)
    for axis, (name, ylabel, lines, log) in zip(axes[0], panels):
        drawn = 0
        for label, xs, ys, style in lines:
            # cells without a figure are left out of the line, never drawn as zero
            points = [(x, y) for x, y in zip(xs, ys) if math.isfinite(x) and math.isfinite(y) and (y > 0 or not log)]
            if points:
                axis.plot(*zip(*points), style, marker="o", markersize=3, label=label)
                drawn += 1
        axis.set_xscale("log")
        if log and drawn:
            axis.set_yscale("log")
        if drawn:
            axis.legend(fontsize=7)
        else:
            axis.text(0.5, 0.5, "no figures", ha="center", va="center", transform=axis.transAxes)
        axis.set_xlabel("tail ratio k")
        axis.set_ylabel(ylabel)
        axis.set_title(name, fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"{title} (generated by {GENERATOR})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def series(rows, select, x, y):
    chosen = [r for r in rows if select(r)]
    return [number(r[x]) for r in chosen], [number(r[y]) for r in chosen]


def plot_offset(rows, path):
    lines = []
    for form in FORMS:
        for area in AREAS:
            pick_rows = lambda r, form=form, area=area: r[0] == form and r[1] == area
            lines.append((f"{form} {area} ngspice", *series(rows, pick_rows, 2, 3), "-"))
            lines.append((f"{form} {area} model", *series(rows, pick_rows, 2, 6), "--"))
    plot_lines(path, "Offset sigma of the front end at typical, 40 samples",
               [("offset sigma against k", "sigma (mV)", lines, True)])


def plot_range(rows, path):
    panels = []
    for form in FORMS:
        for area in AREAS:
            lines = [(name, *series(rows, lambda r, f=form, a=area, n=name: r[:2] == [f, a] and r[3] == n, 2, 5), "-")
                     for name in STUDY_CORNERS]
            panels.append((f"{form} {area}", "linear range (V)", lines, False))
    plot_lines(path, "Front-end linear range against k", panels)


def plot_mirror(rows, path):
    ratio, headroom = [], []
    names = list(dict.fromkeys(r[0] for r in rows))
    for name in names:
        ratio.append((name, *series(rows, lambda r, n=name: r[0] == n and r[2] == TYPICAL, 1, 4), "-"))
        ks = sorted({number(r[1]) for r in rows if r[0] == name})
        least = [min((number(r[6]) for r in rows if r[0] == name and number(r[1]) == k), default=math.nan) for k in ks]
        headroom.append((name, ks, least, "-"))
    plot_lines(path, "Mirror at k x 16.4 nA", [("ratio_900 at typical", "Iin / Iout", ratio, False),
                                                ("least Vsd over the corners", "Vsd / UT", headroom, False)])


def plot_node(rows, path):
    panels = []
    for form in FORMS:
        lines = []
        for name in dict.fromkeys(r[3] for r in rows):
            lines.append((name, *series(rows, lambda r, f=form, n=name: r[0] == f and r[3] == n, 2, 7), "-"))
        panels.append((f"{form}, budget {NODE_BUDGET * 1e3:g} mV", "node figure (mV)", lines, True))
    plot_lines(path, "Node currents over gm against k", panels)


def plot_noise(rows, path):
    lines = []
    for capacitance in CAPACITORS:
        label = f"{capacitance * 1e12:g} pF"
        lines.append((f"{label} ngspice", *series(rows, lambda r, c=label: f"{r[3]} pF" == c, 2, 4), "-"))
        lines.append((f"{label} model", *series(rows, lambda r, c=label: f"{r[3]} pF" == c, 2, 7), "--"))
    plot_lines(path, "Output noise of the gm-C cell, 1 Hz to 1 kHz, typical",
               [("noise against k", "noise (mV rms)", lines, True)])


# ---------------------------------------------------------------- study
def write_outputs(parts, results, corners, point, out, progress=print):
    out = Path(out)
    written = []
    builders = {
        "offset":  (offset_rows, plot_offset),
        "range":   (range_rows, plot_range),
        "ota":     (ota_rows, None),
        "node":    (node_rows, plot_node),
        "mirror":  (lambda r, c: mirror_rows(r, c, point), plot_mirror),
        "noise":   (noise_rows, plot_noise),
        "attempt": (attempt_rows, None),
    }
    for part in PARTS:
        if part not in parts:
            continue
        rows_of, plot = builders[part]
        header, rows = rows_of(results, corners)
        path = out / f"study_{part}.csv"
        write_csv(header, rows, path)
        written.append(path)
        if plot:
            picture = out / f"study_{part}.png"
            plot(rows, picture)
            written.append(picture)
    for path in written:
        progress(f"wrote {path}")
    return written


def study(design_path, build, out, tables, jobs, parts, side, progress=print):
    unknown = [p for p in parts if p not in PARTS]
    if unknown:
        raise StudyError(f"part {unknown[0]!r} is not a part of the study; the parts are {', '.join(PARTS)}")
    if side not in SIDES:
        raise StudyError(f"side {side!r} is not one of {', '.join(SIDES)}")
    sides = ("ngspice", "model") if side == "both" else (side,)
    point = design.load(design_path)
    corners = {c.name: c for c in compare.corners()}
    missing = [name for name in STUDY_CORNERS if name not in corners]
    if missing:
        raise StudyError(f"the specification has no corner {', '.join(missing)}")
    tables = Path(tables)
    if "model" in sides and not (tables / "manifest.json").is_file():
        raise StudyError(f"the device tables {tables} are missing; run make compare-tables")

    build = Path(build) / "study"
    tasks = plan(parts, sides, list(corners.values()), point)
    progress(f"{len(tasks)} runs of {', '.join(parts)} ({side}) on {jobs} workers, one ngspice thread each")
    started = time.perf_counter()
    ngspice.require()
    outcome = run(tasks, point, build, tables, jobs, progress)

    # the other side's results are read back where they were stored
    other = [s for s in ("ngspice", "model") if s not in sides]
    if other:
        outcome.update(read_back(plan(parts, other, list(corners.values()), point), point, build, tables))

    seconds = time_by_part(tasks, outcome)
    save(outcome, build / "results.json")
    results = Results(outcome, point.ota.mirror.scale)
    write_outputs(parts, results, corners, point, out, progress)
    if "mirror" in parts:
        for name, (bound, reason) in mirror_bounds(results, corners, point).items():
            progress(f"mirror {name}: least k {bound:g}" if bound is not None else f"mirror {name}: {reason}")
    for part, value in seconds.items():
        progress(f"{part}: {value:.0f} s of run time")
    progress(f"study took {time.perf_counter() - started:.0f} s")

    failed = [(name, entry["error"]) for name, entry in outcome.items()
              if "error" in entry and name in {t.name for t in tasks}]
    if failed:
        raise StudyError(f"{len(failed)} of {len(tasks)} runs failed; the first: {failed[0][0]}: {failed[0][1]}")
    return 0


def read_back(tasks, point, build, tables):
    """Stored results of the side that this study does not run; a missing one is left out."""
    found = identity()
    outcome = {}
    for task in tasks:
        inputs = [outcome.get(name, {}).get("result") for name in task.needs]
        if any(i is None for i in inputs):
            continue
        if task.step.startswith("model") and not (Path(tables) / "manifest.json").is_file():
            continue
        entry = stored(Path(build) / "runs" / task.file, cache_key(task, point, found, inputs, tables))
        if entry:
            outcome[task.name] = {"result": entry["result"], "seconds": 0.0}
    return outcome


def time_by_part(tasks, outcome):
    seconds = {}
    for task in tasks:
        entry = outcome.get(task.name, {})
        seconds[task.part] = seconds.get(task.part, 0.0) + entry.get("seconds", 0.0)
    return seconds


def save(outcome, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"format": FORMAT, "runs": outcome}, indent=1) + "\n")
