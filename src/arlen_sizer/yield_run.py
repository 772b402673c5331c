# ----------------------------------------------------------------------------
# yield_run.py
# Mismatch yield of the OTA's gm window
# ----------------------------------------------------------------------------

import contextlib
import csv
import hashlib
import json
import logging
import math
import os
import re
import statistics
import sys
import time
import uuid
from dataclasses import asdict, dataclass
from pathlib import Path

from . import benches, compare, kit, model, ngspice
from .kit import KitError
from .ngspice import SimulationError

GENERATOR = "arlen-sizer yield (make yield)"
FORMAT    = "arlen-sizer yield samples 1"
COLUMNS   = ("vdd", "seed", "gm_ps", "vos_mv", "in_window")
FIGURES   = ["gm_ps", "go_ps", "gm_in_window"]
VOS_LINE  = re.compile(r"^\s*vos_mv\s*=", re.MULTILINE)

# ---------------------------------------------------------------- run
# the supplies of the rows gm_yield (binding) and gm_yield_1v0 (stretch)
VOLTAGES      = (model.YIELD_VOLTAGE, 1.0)
BINDING       = model.YIELD_VOLTAGE
SAMPLES       = 500
FIRST_SEED    = 1
PROCESS       = "tt"
TEMPERATURE   = 27
# the task decks are composed with this seed, which each task replaces by its own
TEMPLATE_SEED = 1

# ---------------------------------------------------------------- judge
LOW         = 0.5       # window about gm_nominal
HIGH        = 2.0
BOUND       = 0.9       # least yield of the rows
Z           = 1.959964  # two-sided 95 %
ROW_SAMPLES = 40
ROW_PASSES  = 36        # a mean of 0.9 or more over 40 samples

# ---------------------------------------------------------------- model check
# A sample sigma of 500 has a relative standard error near 3 %, so 35 % is left to the
# model while a factor of 2 (100 % over, 50 % under) fails.
SIGMA_TOLERANCE = 0.35
# The model shifts the median by -0.027 in ln gm from 1.2 V to 1.08 V. The median of 500
# samples at sigma 0.17 has a standard error of 1.2533 * 0.17 / sqrt(500) = 0.0095, so
# 0.03 is three of them, and it fails any shift error past 3 % of gm. A factor of 2 of a
# shift as small as today's lies inside it, and only shifts past 0.03 show one.
SHIFT_BAND      = 0.03


class YieldError(RuntimeError):
    pass


# ---------------------------------------------------------------- judge and statistics
def passes(gm, nominal):
    return LOW * nominal <= gm <= HIGH * nominal


def clears(bound):
    return bound >= BOUND


def wilson_lower(passing, count, z=Z):
    """The Wilson score lower bound of a share of passing samples."""
    if count < 1:
        raise YieldError("the Wilson bound needs one sample or more")
    if not 0 <= passing <= count:
        raise YieldError(f"{passing} passing samples of {count} is no share")
    share = passing / count
    square = z * z
    centre = share + square / (2 * count)
    spread = z * math.sqrt(share * (1 - share) / count + square / (4 * count * count))
    return (centre - spread) / (1 + square / count)


def row_probability(share, count=ROW_SAMPLES, needed=ROW_PASSES):
    """P(Binomial(count, share) >= needed), the chance that a row of count samples passes."""
    if not 0 <= share <= 1:
        raise YieldError(f"yield {share} is not a share")
    return sum(math.comb(count, k) * share ** k * (1 - share) ** (count - k) for k in range(needed, count + 1))


def ln_sigma(values):
    """Sample standard deviation of ln gm."""
    if len(values) < 2:
        raise YieldError(f"sigma(ln gm) needs two samples or more, not {len(values)}")
    if any(value <= 0 for value in values):
        raise YieldError(f"sigma(ln gm) is not defined, since {sum(v <= 0 for v in values)} samples have gm <= 0")
    return statistics.stdev(math.log(value) for value in values)


def median_shift(values, nominal):
    """ln(median / nominal) and the same shift in percent."""
    if not values:
        raise YieldError("the median needs one sample or more")
    middle = statistics.median(values)
    if middle <= 0:
        raise YieldError(f"the median gm is {middle:g} pS, so it has no logarithm")
    return math.log(middle / nominal), 100 * (middle / nominal - 1)


def extremes(samples):
    """The samples of least and greatest gm; on a tie the lower seed."""
    ordered = sorted(samples, key=lambda s: s.seed)
    return min(ordered, key=lambda s: s.gm_ps), max(ordered, key=lambda s: s.gm_ps)


# ---------------------------------------------------------------- samples
@dataclass(frozen=True)
class Sample:
    vdd: float
    seed: int
    gm_ps: float
    vos_mv: float = None
    in_window: int = 0

    @property
    def key(self):
        return (self.vdd, self.seed)


def voltage(text):
    """One of VOLTAGES for a text, or None."""
    try:
        value = float(text)
    except ValueError:
        return None
    return next((known for known in VOLTAGES if abs(known - value) < 1e-9), None)


def count(number):
    return f"{number} sample" + "s" * (number != 1)


def label(vdd):
    return f"{vdd:g}"


def record_line(sample):
    vos = "" if sample.vos_mv is None else f"{sample.vos_mv:.7g}"
    return f"{label(sample.vdd)},{sample.seed},{sample.gm_ps:.7g},{vos},{sample.in_window}\n"


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_samples(path):
    """{(vdd, seed): Sample} of a samples file; any garbled line stops the run with its number."""
    path = Path(path)
    found, header = {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}, line {number}"
        if not line.strip() or line.startswith("#"):
            continue
        cells = [cell.strip() for cell in next(csv.reader([line]))]
        if not header:
            if tuple(cells) != COLUMNS:
                raise YieldError(f"{where}: {line!r} is not the header {','.join(COLUMNS)}")
            header = True
            continue
        if len(cells) != len(COLUMNS):
            raise YieldError(f"{where}: {len(cells)} columns where {len(COLUMNS)} are needed")
        vdd = voltage(cells[0])
        if vdd is None:
            raise YieldError(f"{where}: VDD {cells[0]!r} is not one of {', '.join(map(label, VOLTAGES))} V")
        if not re.fullmatch(r"[1-9][0-9]*", cells[1]):
            raise YieldError(f"{where}: seed {cells[1]!r} is not a whole number of 1 or more")
        try:
            gm = finite(cells[2])
        except ValueError:
            raise YieldError(f"{where}: gm_ps {cells[2]!r} is not a number") from None
        try:
            vos = finite(cells[3]) if cells[3] else None
        except ValueError:
            raise YieldError(f"{where}: vos_mv {cells[3]!r} is not a number") from None
        if cells[4] not in ("0", "1"):
            raise YieldError(f"{where}: in_window {cells[4]!r} is neither 0 nor 1")
        sample = Sample(vdd, int(cells[1]), gm, vos, int(cells[4]))
        if sample.key in found:
            raise YieldError(f"{where}: VDD {label(vdd)} V seed {sample.seed} is there twice")
        found[sample.key] = sample
    if not header and found:
        raise YieldError(f"{path} has no header {','.join(COLUMNS)}")
    return found


def sources_line(digest):
    return f"# {FORMAT}; generated by {GENERATOR} from the decks of digest {digest}; do not edit.\n"


def open_samples(path, digest):
    """The stored samples, refused when they were simulated from other decks or another kit."""
    path = Path(path)
    if not path.is_file() or not path.read_text().strip():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(sources_line(digest) + ",".join(COLUMNS) + "\n")
        return {}
    first = path.read_text().splitlines()[0] + "\n"
    if first != sources_line(digest):
        recorded = re.search(r"digest ([0-9a-f]{16})", first)
        raise YieldError(f"{path} holds samples of other decks or another kit (digest "
                         f"{recorded.group(1) if recorded else 'none'}, now {digest}); delete it to start afresh")
    found = read_samples(path)
    if not path.read_text().endswith("\n"):
        raise YieldError(f"{path}: its last line has no end, so a run stopped while writing it; delete that line")
    return found


# ---------------------------------------------------------------- decks and tasks
def decks(root):
    """{vdd: the gm bench at that supply with mismatch}, seeded with TEMPLATE_SEED."""
    root = Path(root)
    return {vdd: benches.compose(root / benches.GM_BENCH, [root / benches.OTA], root, vdd=vdd, process=PROCESS,
                                 temp=TEMPERATURE, mismatch=True, seed=TEMPLATE_SEED)
            for vdd in VOLTAGES}


def sources(found):
    """Digest of the decks at every supply and of the kit, which the stored samples must share."""
    text = json.dumps({"decks": {label(v): found[v] for v in sorted(found)}, "kit": kit.identity()}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def seeded(deck, seed):
    template = f"\n.option seed={TEMPLATE_SEED}\n"
    if template not in deck:
        raise SimulationError(f"the deck holds no line .option seed={TEMPLATE_SEED} to give seed {seed}")
    return deck.replace(template, f"\n.option seed={seed}\n", 1)


def run_name(vdd, seed):
    return f"gm_{label(vdd).replace('.', 'v')}_seed{seed}"


def worker_folder(base):
    """This dask worker's own run folder, named after the worker."""
    try:
        from distributed import get_worker
        name = str(get_worker().name)
    except (ImportError, ValueError):
        name = f"process{os.getpid()}"
    safe = re.sub(r"[^A-Za-z0-9_.-]+", "_", name).strip("._") or "worker"
    return Path(base) / f"worker-{safe}"


def read_figures(output, vdd, seed, log):
    """The sample of one ngspice output; a missing or garbled figure fails it."""
    where = f"VDD {label(vdd)} V seed {seed}"
    try:
        found = ngspice.parse_figures(output, FIGURES)
        vos = ngspice.parse_figures(output, ["vos_mv"])["vos_mv"] if VOS_LINE.search(output) else None
    except SimulationError as error:
        raise SimulationError(f"{where}: {error}; see {log}") from None
    for name, value in [*found.items(), ("vos_mv", vos)]:
        if value is not None and not math.isfinite(value):
            raise SimulationError(f"{where}: figure {name} is {value}; see {log}")
    if found["gm_in_window"] not in (0.0, 1.0):
        raise SimulationError(f"{where}: gm_in_window is {found['gm_in_window']:g}, neither 0 nor 1; see {log}")
    return Sample(vdd, seed, found["gm_ps"], vos, int(found["gm_in_window"]))


def sample_task(deck, vdd, seed, base):
    """One mismatch sample on a dask worker: ("sample", Sample, seconds) or ("failed", message, seconds)."""
    started = time.perf_counter()
    folder = worker_folder(base)
    name = run_name(vdd, seed)
    try:
        output = ngspice.batch(seeded(deck, seed), folder, name)
        found = read_figures(output, vdd, seed, folder / f"{name}.log")
    except (SimulationError, KitError) as error:
        where = f"VDD {label(vdd)} V seed {seed}"
        message = str(error) if str(error).startswith(where) else f"{where}: {error}"
        return "failed", message, time.perf_counter() - started
    # the deck of a sample that failed stays beside its log
    (folder / f"{name}.sp").unlink(missing_ok=True)
    return "sample", found, time.perf_counter() - started


# ---------------------------------------------------------------- cluster
@contextlib.contextmanager
def cluster(workers, scheduler):
    """A dask client of a local cluster of one-thread worker processes, or of the cluster at scheduler."""
    from distributed import Client, LocalCluster

    if scheduler:
        try:
            client = Client(scheduler, timeout="30s")
        except (OSError, TimeoutError) as error:
            raise YieldError(f"no dask scheduler answers at {scheduler}: {error}") from None
        with client:
            yield client, f"the cluster at {scheduler}"
        return
    if workers < 1:
        raise YieldError(f"workers = {workers} is below 1")
    with LocalCluster(n_workers=workers, threads_per_worker=1, processes=True, dashboard_address=None,
                      silence_logs=logging.ERROR) as local, Client(local) as client:
        yield client, f"{workers} local workers"


class Progress:
    """Samples done out of planned, redrawn on a terminal, else a line at every tenth."""

    WIDTH = 30

    def __init__(self, planned, stream=None):
        self.planned, self.stream = planned, stream or sys.stdout
        self.tty = self.stream.isatty()
        self.tenth, self.started = 0, time.perf_counter()

    def text(self, done, failed):
        filled = self.WIDTH * done // max(self.planned, 1)
        elapsed = time.perf_counter() - self.started
        return (f"[{'#' * filled}{'.' * (self.WIDTH - filled)}] {done}/{self.planned} samples, "
                f"{failed} failed, {elapsed:.0f} s")

    def update(self, done, failed):
        if self.tty:
            self.stream.write("\r" + self.text(done, failed) + ("\n" if done == self.planned else ""))
            self.stream.flush()
            return
        tenth = 10 * done // max(self.planned, 1)
        if tenth > self.tenth or done == self.planned:
            self.tenth = tenth
            print(self.text(done, failed), file=self.stream, flush=True)


def simulate(tasks, found, base, path, workers, scheduler, progress=print):
    """Run the tasks, each sample appended to path as it ends; the messages of the failed ones."""
    from distributed import as_completed

    failures, seconds = [], []
    with cluster(workers, scheduler) as (client, where), open(path, "a") as handle:
        progress(f"{count(len(tasks))} on {where}, one ngspice thread each")
        bar = Progress(len(tasks))
        shared = {vdd: client.scatter(deck) for vdd, deck in found.items()}
        # a key of this run alone, so that a long-lived cluster never hands back an earlier result
        run = uuid.uuid4().hex[:8]
        futures = {client.submit(sample_task, shared[vdd], vdd, seed, str(base),
                                 key=f"yield-{run}-{label(vdd)}-{seed}", pure=False): (vdd, seed)
                   for vdd, seed in tasks}
        for done, future in enumerate(as_completed(list(futures)), 1):
            if future.status == "error":
                error = future.exception()
                vdd, seed = futures[future]
                failures.append(f"VDD {label(vdd)} V seed {seed}: its task crashed: {type(error).__name__}: {error}")
            else:
                kind, result, took = future.result()
                seconds.append(took)
                if kind == "sample":
                    handle.write(record_line(result))
                    handle.flush()
                else:
                    failures.append(result)
            bar.update(done, len(failures))
    return failures, seconds


# ---------------------------------------------------------------- summary
@dataclass(frozen=True)
class Summary:
    vdd: float
    samples: int
    passing: int
    share: float
    wilson: float
    clears: bool
    sigma_ln: float          # None where a sample has gm <= 0
    shift_ln: float          # None where the median gm is 0 or below
    shift_percent: float
    row_probability: float
    least_gm: float
    least_seed: int
    greatest_gm: float
    greatest_seed: int
    flag_disagreements: int
    nonpositive: int

    @property
    def binding(self):
        return abs(self.vdd - BINDING) < 1e-9


def summarise(samples, vdd, nominal):
    chosen = [s for s in samples if s.vdd == vdd]
    if not chosen:
        raise YieldError(f"no sample at VDD {label(vdd)} V to summarise")
    gms = [s.gm_ps for s in chosen]
    passing = sum(passes(gm, nominal) for gm in gms)
    share = passing / len(chosen)
    bound = wilson_lower(passing, len(chosen))
    # a sample of gm <= 0 fails the judge but has no logarithm
    nonpositive = sum(gm <= 0 for gm in gms)
    sigma = ln_sigma(gms) if not nonpositive else None
    shift, percent = median_shift(gms, nominal) if statistics.median(gms) > 0 else (None, None)
    least, greatest = extremes(chosen)
    # the bench's own flag, against the judge on the printed gm
    disagreements = sum(s.in_window != passes(s.gm_ps, nominal) for s in chosen)
    return Summary(vdd, len(chosen), passing, share, bound, clears(bound), sigma, shift, percent,
                   row_probability(share), least.gm_ps, least.seed, greatest.gm_ps, greatest.seed, disagreements,
                   nonpositive)


TABLE = (("VDD V", lambda s: label(s.vdd)),
         ("row", lambda s: "binding" if s.binding else "stretch"),
         ("samples", lambda s: str(s.samples)),
         ("passing", lambda s: str(s.passing)),
         ("yield", lambda s: f"{s.share:.4f}"),
         ("Wilson 95 % low", lambda s: f"{s.wilson:.4f}"),
         (f"clears {BOUND:g}", lambda s: "yes" if s.clears else "no"),
         ("sigma(ln gm)", lambda s: "n/a" if s.sigma_ln is None else f"{s.sigma_ln:.4f}"),
         ("ln(median/nom)", lambda s: "n/a" if s.shift_ln is None else f"{s.shift_ln:+.4f}"),
         ("median shift", lambda s: "n/a" if s.shift_ln is None else f"{s.shift_percent:+.2f} %"),
         (f"P({ROW_SAMPLES}-row)", lambda s: f"{s.row_probability:.3f}"),
         ("least gm pS (seed)", lambda s: f"{s.least_gm:.4g} ({s.least_seed})"),
         ("greatest gm pS (seed)", lambda s: f"{s.greatest_gm:.4g} ({s.greatest_seed})"))


def table_text(summaries):
    lines = [[name for name, _ in TABLE], *([cell(s) for _, cell in TABLE] for s in summaries)]
    widths = [max(len(line[k]) for line in lines) for k in range(len(TABLE))]
    return "\n".join("  ".join(value.rjust(width) if k > 1 else value.ljust(width)
                               for k, (value, width) in enumerate(zip(line, widths))).rstrip()
                     for line in lines)


def verdict(summary):
    state = "PASS" if summary.clears else "FAIL"
    kind = "" if summary.binding else " (stretch)"
    return (f"yield {state}{kind}: at VDD {label(summary.vdd)} V the Wilson 95 % lower bound "
            f"{summary.wilson:.4f} {'clears' if summary.clears else 'falls below'} {BOUND:g}, "
            f"{summary.passing} of {summary.samples} samples within {LOW:g}x to {HIGH:g}x nominal")


# ---------------------------------------------------------------- model check
@dataclass(frozen=True)
class ModelCheck:
    sigma_ln: float
    shift_ln: float


def predict(tables, design_path):
    from . import design
    from .tables import TableSet

    point = design.load(design_path)
    sigma, shift, _ = model.gm_spread(point, TableSet(tables), model.TYPICAL)
    return ModelCheck(sigma, shift)


def model_verdict(predicted, summary):
    """(lines, passed) of the model's sigma and median shift against the simulated ones at BINDING."""
    if summary is None:
        return [f"model check FAIL: VDD {label(BINDING)} V was not simulated, where model.gm_spread predicts"], False
    if summary.sigma_ln is None or summary.shift_ln is None:
        return [f"model check FAIL: {summary.nonpositive} samples at {label(BINDING)} V have gm <= 0, so the "
                f"simulated sigma(ln gm) or median shift is not defined"], False
    sigma_error = abs(predicted.sigma_ln - summary.sigma_ln) / summary.sigma_ln
    shift_error = abs(predicted.shift_ln - summary.shift_ln)
    sigma_ok, shift_ok = sigma_error <= SIGMA_TOLERANCE, shift_error <= SHIFT_BAND
    lines = [
        f"{'figure at ' + label(BINDING) + ' V':<22} {'model':>8} {'ngspice':>8} {'apart':>8} {'limit':>8}  verdict",
        f"{'sigma(ln gm)':<22} {predicted.sigma_ln:>8.4f} {summary.sigma_ln:>8.4f} {sigma_error * 100:>6.1f} % "
        f"{SIGMA_TOLERANCE * 100:>6.0f} %  {'pass' if sigma_ok else 'FAIL'}",
        f"{'ln(median/nominal)':<22} {predicted.shift_ln:>+8.4f} {summary.shift_ln:>+8.4f} {shift_error:>8.4f} "
        f"{SHIFT_BAND:>8.3f}  {'pass' if shift_ok else 'FAIL'}",
    ]
    if summary.samples < SAMPLES:
        lines.append(f"model check FAIL: {summary.samples} samples at {label(BINDING)} V, fewer than the "
                     f"{SAMPLES} that its tolerances assume")
        return lines, False
    passed = sigma_ok and shift_ok
    lines.append(f"model check {'PASS' if passed else 'FAIL'}: model.gm_spread against {summary.samples} samples")
    return lines, passed


# ---------------------------------------------------------------- outputs
def write_csv(samples, nominal, path, digest):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {GENERATOR} from the decks of digest {digest}; do not edit.\n")
        handle.write(f"# passes: {LOW:g} x {nominal:g} pS <= gm_ps <= {HIGH:g} x {nominal:g} pS\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow([*COLUMNS, "passes"])
        for s in samples:
            writer.writerow([label(s.vdd), s.seed, f"{s.gm_ps:.7g}", "" if s.vos_mv is None else f"{s.vos_mv:.7g}",
                             s.in_window, int(passes(s.gm_ps, nominal))])


TICKS = (0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 15, 20, 30, 40, 50)


def plot(samples, nominal, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from matplotlib import ticker

    supplies = sorted({s.vdd for s in samples}, reverse=True)
    figure, axes = plt.subplots(len(supplies), 1, figsize=(7, 2.8 * len(supplies)), squeeze=False, sharex=True)
    values = [s.gm_ps for s in samples if s.gm_ps > 0]
    low = min([*values, LOW * nominal]) / 1.1
    high = max([*values, HIGH * nominal]) * 1.1
    edges = np.geomspace(low, high, 61)
    for axis, vdd in zip(axes[:, 0], supplies):
        chosen = [s.gm_ps for s in samples if s.vdd == vdd]
        # gm of 0 or below has no place on the log axis, so it is counted in the title
        shown = [gm for gm in chosen if gm > 0]
        axis.hist(shown, bins=edges, color="tab:blue", alpha=0.8)
        for x, style, name in ((nominal, "-", "nominal"), (LOW * nominal, "--", f"{LOW:g}x"),
                               (HIGH * nominal, "--", f"{HIGH:g}x")):
            axis.axvline(x, color="black", linestyle=style, linewidth=1, label=f"{name} {x:.3g} pS")
        hidden = len(chosen) - len(shown)
        axis.set_title(f"VDD {label(vdd)} V, {len(chosen)} samples" + (f", {hidden} with gm <= 0" if hidden else ""),
                       fontsize=9)
        axis.set_xscale("log")
        axis.set_xticks([tick for tick in TICKS if low <= tick <= high])
        axis.xaxis.set_major_formatter(ticker.ScalarFormatter())
        axis.xaxis.set_minor_formatter(ticker.NullFormatter())
        axis.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
        axis.set_ylabel("samples")
        axis.legend(fontsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    axes[-1, 0].set_xlabel("gm (pS)")
    figure.suptitle(title, fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ---------------------------------------------------------------- command
def plan(vdds, samples, first_seed):
    if samples < 2:
        raise YieldError(f"--samples {samples} is below 2, and sigma(ln gm) needs two")
    if first_seed < 1:
        raise YieldError(f"--first-seed {first_seed} is below 1")
    unknown = [v for v in vdds if voltage(str(v)) is None]
    if unknown:
        raise YieldError(f"VDD {', '.join(map(label, unknown))} V is not one of {', '.join(map(label, VOLTAGES))} V")
    chosen = []
    for vdd in vdds:
        known = voltage(str(vdd))
        if known not in chosen:
            chosen.append(known)
    return chosen, [(vdd, seed) for vdd in chosen for seed in range(first_seed, first_seed + samples)]


def output_folder(out):
    """The folder of yield.csv and yield.png, made and tried with a file before any sample runs."""
    out = Path(out)
    probe = out / f".yield-{uuid.uuid4().hex}"
    try:
        out.mkdir(parents=True, exist_ok=True)
        probe.write_text("")
        probe.unlink()
    except OSError as error:
        raise YieldError(f"the output folder {out} can't be written: {error.strerror or error}") from None
    return out


def run(root, build, out, samples=SAMPLES, first_seed=FIRST_SEED, vdds=VOLTAGES, workers=None, scheduler=None,
        tables=None, design_path=None, progress=print):
    """The whole yield command; its exit code."""
    root, folder = Path(root), Path(build) / "yield"
    chosen, tasks = plan(vdds, samples, first_seed)
    if workers is not None and workers < 1:
        raise YieldError(f"--workers {workers} is below 1")
    out = output_folder(out)
    nominal = benches.check_nominal(root)
    ngspice.require()
    found = decks(root)
    digest = sources(found)
    progress(f"nominal gm {nominal:g} pS from {root / benches.NOMINAL}; window {LOW * nominal:.4g} to "
             f"{HIGH * nominal:.4g} pS")

    # model first, so that broken tables stop the run before the samples
    predicted = None
    if tables is not None:
        progress(f"model.gm_spread at {label(BINDING)} V on the tables in {tables}")
        predicted = predict(tables, design_path)
        progress(f"model: sigma(ln gm) {predicted.sigma_ln:.4f}, ln(median/nominal) {predicted.shift_ln:+.4f}")

    path = folder / "samples.csv"
    stored = open_samples(path, digest)
    todo = [task for task in tasks if task not in stored]
    progress(f"{len(tasks)} samples planned at VDD {' and '.join(map(label, chosen))} V, seeds {first_seed} to "
             f"{first_seed + samples - 1}; {len(tasks) - len(todo)} already in {path}")
    failures, seconds = [], []
    if todo:
        started = time.perf_counter()
        failures, seconds = simulate(todo, found, (folder / "run").resolve(), path,
                                     workers or compare.default_jobs(), scheduler, progress)
        wall = time.perf_counter() - started
        progress(f"{count(len(todo))} in {wall:.0f} s, {wall / len(todo):.2f} s of wall time a sample, "
                 f"{statistics.mean(seconds):.1f} s of ngspice a sample")
    if failures:
        for message in failures:
            progress(f"failed: {message}")
        raise YieldError(f"{len(failures)} of {len(todo)} samples failed, first {failures[0]}; the others are in "
                         f"{path}, and a rerun runs only the failed ones")

    stored = read_samples(path)
    samples_run = [stored[task] for task in tasks]
    summaries = [summarise(samples_run, vdd, nominal) for vdd in chosen]
    progress("")
    progress(table_text(summaries))
    progress("")
    for summary in summaries:
        if summary.nonpositive:
            progress(f"note: at VDD {label(summary.vdd)} V {summary.nonpositive} samples have gm <= 0, which fail "
                     f"the judge and have no ln gm")
        if summary.flag_disagreements:
            progress(f"note: at VDD {label(summary.vdd)} V the bench's gm_in_window disagrees with the judge in "
                     f"{summary.flag_disagreements} samples")

    # model check
    binding = next((s for s in summaries if s.binding), None)
    if predicted is None:
        model_lines, model_passed = [f"model check not run: no device tables; make compare-tables builds them"], True
    else:
        model_lines, model_passed = model_verdict(predicted, binding)
    for line in model_lines:
        progress(line)
    progress("")

    # outputs
    write_csv(samples_run, nominal, out / "yield.csv", digest)
    title = (f"generated by {GENERATOR}: gm of {benches.OTA} (digest {kit.digest(root / benches.OTA)})\n"
             f"{PROCESS}, {TEMPERATURE} C, mos_{PROCESS}_mismatch seeds {first_seed} to {first_seed + samples - 1}, "
             f"nominal {nominal:g} pS at 1.2 V, decks of digest {digest}")
    plot(samples_run, nominal, out / "yield.png", title)
    lines = [verdict(s) for s in summaries]
    if binding is None:
        lines.append(f"yield FAIL: VDD {label(BINDING)} V, the supply of the binding row, was not run")
    record = {"generator": GENERATOR, "digest": digest, "nominal_ps": nominal, "seeds": [first_seed, first_seed + samples - 1],
              "vdd": [asdict(s) for s in summaries],
              "model": None if predicted is None else {**asdict(predicted), "passed": model_passed},
              "verdicts": lines}
    (folder / "summary.json").write_text(json.dumps(record, indent=1) + "\n")
    for name in (out / "yield.csv", out / "yield.png", folder / "summary.json"):
        progress(f"wrote {name}")

    for line in lines:
        progress(line)
    failed = any(s.binding and not s.clears for s in summaries) or binding is None or not model_passed
    return 1 if failed else 0
