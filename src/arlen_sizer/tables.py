# ----------------------------------------------------------------------------
# tables.py
# Device tables over cornerMOSlv, generation and lookup
# ----------------------------------------------------------------------------

import bisect
import csv
import itertools
import json
import math
import multiprocessing
import os
import time
from concurrent.futures import as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import kit, ngspice
from .devices import Device

FORMAT       = "arlen-sizer device table 2"
DEVICES      = ("sg13_lv_nmos", "sg13_lv_pmos")
TEMPERATURES = (-20, 27, 85)
# Every device terminal is held by a source, so abstol only sets the convergence test of the
# branch currents. At 1e-15 the PMOS of W = 2 um and L = 5 um or more stall in source stepping,
# while 1e-12 moves no tabulated value by more than 2e-6 of itself.
OPTIONS      = "gmin=1e-18 abstol=1e-12 reltol=1e-4"
AXES         = ("width", "length", "vsb", "vds", "vgs")
LOG_AXES     = {"width", "length"}


class TableError(RuntimeError):
    pass


class TableRangeError(TableError):
    pass


# ---------------------------------------------------------------- quantities
# PSP operating-point values read at every point
OPERATING_POINT = ("ids", "ide", "ige", "ibe", "igs", "igd", "igcs", "igcd", "igb",
                   "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth")

QUANTITIES = {
    "id":          ("A", "drain terminal current with junction, GIDL and tunnelling parts (PSP ide)"),
    "id_channel":  ("A", "channel current (PSP ids)"),
    "ig":          ("A", "gate terminal current (PSP ige)"),
    "ib":          ("A", "bulk terminal current, the junctions of both diffusions and GIDL (PSP ibe)"),
    "igc":         ("A", "gate-to-channel tunnelling (PSP igcs + igcd)"),
    "igs_overlap": ("A", "gate-to-source overlap tunnelling (PSP igs - igcs)"),
    "igd_overlap": ("A", "gate-to-drain overlap tunnelling (PSP igd - igcd)"),
    "igb":         ("A", "gate-to-bulk tunnelling (PSP igb)"),
    "gm":          ("S", "transconductance"),
    "gds":         ("S", "output conductance"),
    "gmb":         ("S", "bulk transconductance"),
    "cgg":         ("F", "gate capacitance"),
    "cgs":         ("F", "gate-source capacitance"),
    "cgd":         ("F", "gate-drain capacitance"),
    "vth":         ("V", "threshold voltage with back and drain bias"),
}

# PSP's gm is the slope of ide, so ID in gm/ID is the drain terminal current.
# PSP's igs and igd are whole gate-to-terminal currents, channel parts included.
SOURCES = {
    "id":          (("ide", 1),),
    "id_channel":  (("ids", 1),),
    "ig":          (("ige", 1),),
    "ib":          (("ibe", 1),),
    "igc":         (("igcs", 1), ("igcd", 1)),
    "igs_overlap": (("igs", 1), ("igcs", -1)),
    "igd_overlap": (("igd", 1), ("igcd", -1)),
}

# interpolated on a straight line; every other quantity on a log scale where its sign holds
LINEAR = {"cgg", "cgs", "cgd", "vth"}

NOISE_QUANTITIES  = ("vgs", "id", "gm", "gm_id", "s_1hz", "s_10hz", "s_100hz", "s_white")
NOISE_FREQUENCIES = {1: "s_1hz", 10: "s_10hz", 100: "s_100hz", "white": "s_white"}
NOISE_POINTS      = 3
NOISE_PEAK_MARGIN = 0.98
CHARGE            = 1.602176634e-19


# ---------------------------------------------------------------- grids
@dataclass(frozen=True)
class Grid:
    name: str
    widths: tuple
    lengths: tuple
    vsb: tuple
    vds: tuple
    vgs_start: float
    vgs_stop: float
    vgs_step: float
    gm_id: tuple
    noise_vds: tuple = (0.6,)
    noise_vsb: float = 0.0

    @property
    def vgs(self):
        count = round((self.vgs_stop - self.vgs_start) / self.vgs_step) + 1
        return tuple(round(self.vgs_start + k * self.vgs_step, 6) for k in range(count))

    @property
    def devices(self):
        return [(w, l) for w in self.widths for l in self.lengths]

    def shape(self):
        return (len(self.widths), len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))

    def noise_shape(self):
        return (len(self.widths), len(self.lengths), len(self.noise_vds), len(self.gm_id) + 1)

    def target(self, index):
        return f"gm/ID {self.gm_id[index]}" if index < len(self.gm_id) else "the peak of gm/ID"

    def axis(self, name):
        return {"width": self.widths, "length": self.lengths, "vsb": self.vsb,
                "vds": self.vds, "vgs": self.vgs, "noise_vds": self.noise_vds}[name]


NOISE_TARGETS = (2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 18, 20, 22, 24, 26, 28, 30, 32, 34)

FULL = Grid(
    name      = "full",
    widths    = (0.15e-6, 0.5e-6, 2e-6),
    lengths   = (0.13e-6, 0.25e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6),
    vsb       = (0.0, 0.2, 0.4),
    vds       = (0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2),
    vgs_start = -0.2,
    vgs_stop  = 1.2,
    vgs_step  = 0.025,
    gm_id     = NOISE_TARGETS,
    noise_vds = (0.1, 0.3, 0.6, 0.8, 1.2),
)

SLICE = Grid(
    name      = "slice",
    widths    = (0.5e-6,),
    lengths   = (0.13e-6, 0.5e-6, 2e-6),
    vsb       = (0.0, 0.4),
    vds       = (0.05, 0.6, 1.2),
    vgs_start = -0.2,
    vgs_stop  = 1.2,
    vgs_step  = 0.05,
    gm_id     = NOISE_TARGETS,
    noise_vds = (0.6, 1.2),
)

# The design grid carries the design's own unit sizes, so the model interpolates only in voltage.
# Its low VDS and wide VSB and VGS reach the inner units of long stacks and their reverse ends.
DESIGN_VSB       = (0.0, 0.15, 0.3, 0.45, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
DESIGN_VDS       = (0.01, 0.025, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2)
DESIGN_NOISE_VDS = (0.1, 0.3, 0.6, 1.0)


def design_grid(point):
    """The grid of the compare table set: every unit size of the design point."""
    units = {array.unit for cell in point.drawn() for array in cell.arrays()}
    return Grid(
        name      = "design",
        widths    = tuple(sorted({unit.w for unit in units})),
        lengths   = tuple(sorted({unit.l for unit in units})),
        vsb       = DESIGN_VSB,
        vds       = DESIGN_VDS,
        vgs_start = -0.6,
        vgs_stop  = 1.2,
        vgs_step  = 0.025,
        gm_id     = NOISE_TARGETS,
        noise_vds = DESIGN_NOISE_VDS,
    )


SLICE_PROCESSES    = ("tt", "ff")
SLICE_TEMPERATURES = (27,)


def table_name(device, process, temperature):
    return f"{device}_{process}_{temperature}C"


def in_microns(value):
    return f"{value * 1e6:g} um"


# ---------------------------------------------------------------- decks
def polarity(device):
    if device not in DEVICES:
        raise TableError(f"device {device!r} is not tabulated; allowed {', '.join(DEVICES)}")
    return -1 if device == "sg13_lv_pmos" else 1


def vector(device, number, name):
    return f"@n.x{number}.n{device}[{name}]"


def title(device, process, temperature, part):
    return f"* device table {device} {kit.mos_section(process)} {temperature} C, {part}"


def dc_deck(device, process, temperature, grid, stem):
    sign = polarity(device)
    lines = [title(device, process, temperature, "DC sweeps"),
             ngspice.header(process, temperature, 1.2, OPTIONS),
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    vectors = []
    for number, (w, l) in enumerate(grid.devices, 1):
        lines.append(Device(device, w, l).spice(number, "d", "g", "0", "b"))
        vectors += [vector(device, number, q) for q in OPERATING_POINT]

    lines += [".control", "save " + " ".join(vectors), "set wr_singlescale", "set wr_vecnames"]
    for b, vsb in enumerate(grid.vsb):
        for d, vds in enumerate(grid.vds):
            lines += [
                f"alter vb dc = {-sign * vsb:g}",
                f"alter vd dc = {sign * vds:g}",
                f"dc vg {sign * grid.vgs_start:g} {sign * grid.vgs_stop:g} {sign * grid.vgs_step:g}",
                f"wrdata {stem}_dc_{b}_{d}.txt " + " ".join(vectors),
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vectors


def noise_deck(device, process, temperature, grid, points):
    """points: (device number, VDS index, target index, vgs); one .noise run per point on its own output."""
    sign = polarity(device)
    lines = [title(device, process, temperature, "noise"),
             ngspice.header(process, temperature, 1.2, OPTIONS),
             "vg g 0 dc 0 ac 1", "vd d 0 0", f"vb b 0 {-sign * grid.noise_vsb:g}"]
    # the noise-free CCVS turns each drain current into a voltage of one volt per ampere
    for number, (w, l) in enumerate(grid.devices, 1):
        lines += [f"vm{number} d d{number} 0", f"h{number} out{number} 0 vm{number} 1",
                  Device(device, w, l).spice(number, f"d{number}", "g", "0", "b")]

    lines.append(".control")
    for number, d, target, vgs in points:
        key = f"{number} {d} {target}"
        lines += [
            f"alter vd dc = {sign * grid.noise_vds[d]:g}",
            f"alter vg dc = {sign * vgs:.6f}",
            "op",
            f"echo point {key} " + " ".join(f"$&{vector(device, number, q)}" for q in ("ide", "gm", "sid")),
            f"noise v(out{number}) vg dec 1 1 100",
            "setplot noise1",
            "let s = onoise_spectrum * onoise_spectrum",
            f"echo noise {key} $&s",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- parsers
def numbers(words, where):
    try:
        return [float(w) for w in words]
    except ValueError:
        raise TableError(f"{where}: a value is not a number: {' '.join(words)!r}") from None


def parse_sweep(path, vectors, vgs, sign):
    if not path.is_file():
        raise TableError(f"ngspice wrote no sweep file {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise TableError(f"{path.name} is empty")
    header = lines[0].split()
    if header[1:] != vectors:
        raise TableError(f"{path.name} has the columns {' '.join(header[:3])} ... where the deck saved {len(vectors)} vectors")
    rows = [numbers(line.split(), f"{path.name} line {n}") for n, line in enumerate(lines[1:], 2)]
    if len(rows) != len(vgs):
        raise TableError(f"{path.name} holds {len(rows)} sweep points where the grid has {len(vgs)}")
    for n, row in enumerate(rows):
        if len(row) != len(header):
            raise TableError(f"{path.name} line {n + 2} has {len(row)} values where the header names {len(header)}")
        if abs(row[0] - sign * vgs[n]) > 1e-6:
            raise TableError(f"{path.name} line {n + 2} is at vg = {row[0]:g} V, not {sign * vgs[n]:g} V")
    return np.array(rows)[:, 1:]


def parse_dc(folder, stem, vectors, device, grid):
    sign = polarity(device)
    raw = {q: np.empty(grid.shape()) for q in OPERATING_POINT}
    for b in range(len(grid.vsb)):
        for d in range(len(grid.vds)):
            path = folder / f"{stem}_dc_{b}_{d}.txt"
            values = parse_sweep(path, vectors, grid.vgs, sign)
            for column, name in enumerate(vectors):
                number = int(name.split(".")[1][1:]) - 1
                w, l = divmod(number, len(grid.lengths))
                raw[name[name.index("[") + 1:-1]][w, l, b, d, :] = values[:, column]
            path.unlink()

    return {name: sum(factor * raw[part] for part, factor in SOURCES.get(name, ((name, 1),))) for name in QUANTITIES}


def parse_noise(text, points, grid):
    ngspice.check_output(text)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("point", "noise"):
            continue
        if len(words) < 4:
            raise TableError(f"noise output line {line.strip()!r} is cut short")
        try:
            key = (words[0], int(words[1]), int(words[2]), int(words[3]))
        except ValueError:
            raise TableError(f"noise output line {line.strip()!r} names no device, VDS and target") from None
        where = f"noise output {' '.join(words[:4])}"
        if key in found:
            raise TableError(f"{where} is repeated")
        count = 3 if words[0] == "point" else NOISE_POINTS
        values = numbers(words[4:], where)
        if len(values) != count:
            raise TableError(f"{where} has {len(values)} values, not {count}")
        found[key] = values

    noise = {q: np.full(grid.noise_shape(), np.nan) for q in NOISE_QUANTITIES}
    for number, d, target, vgs in points:
        where = f"device {number} at VDS {grid.noise_vds[d]:g} V and {grid.target(target)}"
        if ("point", number, d, target) not in found or ("noise", number, d, target) not in found:
            raise TableError(f"ngspice printed no noise result for {where}")
        # PSP's sid is the white level; above 1 MHz the induced gate noise lifts the spectrum of long devices
        current, gm, white = found[("point", number, d, target)]
        spectrum = found[("noise", number, d, target)]
        if current <= 0 or gm <= 0 or white <= 0:
            raise TableError(f"{where} gave id {current:g}, gm {gm:g}, white {white:g}")
        w, l = divmod(number - 1, len(grid.lengths))
        for name, value in zip(NOISE_QUANTITIES, (vgs, current, gm, gm / current, *spectrum[:3], white)):
            noise[name][w, l, d, target] = value
    return noise


# ---------------------------------------------------------------- one table
def manifest(device, process, temperature, grid, versions):
    return {
        **versions,
        "library": "cornerMOSlv.lib",
        "section": kit.mos_section(process),
        "device": device,
        "process": process,
        "temperature": temperature,
        "options": OPTIONS,
        "instance": "ng=1, the kit's default pre_layout=1",
        "convention": "PMOS voltages and currents are those of the mirrored device (VSG, VSD, VBS), as PSP reports them",
        "grid": asdict(grid),
        "vgs": list(grid.vgs),
        "axes": list(AXES),
        "noise_axes": ["width", "length", "noise_vds", "gm_id target, then the peak of gm/ID"],
    }


def noise_points(table, grid):
    points = []
    for d, vds in enumerate(grid.noise_vds):
        for number, (w, l) in enumerate(grid.devices, 1):
            vgs, branch = table.gm_id_branch(w, l, vds, grid.noise_vsb)
            low, peak = branch[-1], branch[0]
            for target, value in enumerate(grid.gm_id):
                if low < value < NOISE_PEAK_MARGIN * peak:
                    points.append((number, d, target, table.vgs_at_gm_id(value, w, l, vds, grid.noise_vsb)))
            points.append((number, d, len(grid.gm_id), float(vgs[0])))
    return points


def build(device, process, temperature, grid, folder, versions, generator):
    folder = Path(folder)
    stem = table_name(device, process, temperature)
    text, vectors = dc_deck(device, process, temperature, grid, stem)
    ngspice.check_output(ngspice.batch(text, folder, f"{stem}_dc"))
    dc = parse_dc(folder, stem, vectors, device, grid)

    head = manifest(device, process, temperature, grid, versions)
    table = DeviceTable(head, dc, None)
    points = noise_points(table, grid) if grid.gm_id else []
    output = ngspice.batch(noise_deck(device, process, temperature, grid, points), folder, f"{stem}_noise") if points else ""
    noise = parse_noise(output, points, grid)
    return {"format": FORMAT, "generator": generator, "manifest": head, "dc": dc, "noise": noise}


def number_text(value):
    return "null" if value is None or not math.isfinite(value) else f"{value:.6g}"


def dump(document):
    parts = ["{",
             f' "format": {json.dumps(document["format"])},',
             f' "generator": {json.dumps(document["generator"])},',
             ' "manifest": ' + json.dumps(document["manifest"], indent=1).replace("\n", "\n ") + ","]
    for section in ("dc", "noise"):
        arrays = document[section]
        rows = [f'  {json.dumps(name)}: [{",".join(number_text(v) for v in np.ravel(arrays[name]))}]'
                for name in arrays]
        closing = "," if section == "dc" else ""
        parts += [f' "{section}": {{', ",\n".join(rows), f" }}{closing}"]
    parts.append("}")
    return "\n".join(parts) + "\n"


# ---------------------------------------------------------------- runner
def build_task(device, process, temperature, grid, out, versions, generator):
    started = time.perf_counter()
    document = build(device, process, temperature, grid, kit.worker_run_folder(), versions, generator)
    path = Path(out) / f"{table_name(device, process, temperature)}.json"
    path.write_text(dump(document))
    return path, time.perf_counter() - started


def default_jobs():
    return len(os.sched_getaffinity(0))


def generate(out, runs, devices=DEVICES, processes=kit.PROCESSES, temperatures=TEMPERATURES,
             grid=FULL, jobs=None, generator="arlen-sizer tables", progress=print):
    for device in devices:
        polarity(device)
    for process in processes:
        kit.mos_section(process)
    for temperature in temperatures:
        if isinstance(temperature, bool) or not isinstance(temperature, int) or not -55 <= temperature <= 125:
            raise TableError(f"temperature {temperature!r} is not a whole number of degrees from -55 to 125")
    jobs = jobs or default_jobs()
    if jobs < 1:
        raise TableError(f"jobs = {jobs} is below 1")
    versions = {"identity": kit.identity(), "ngspice": ngspice.version()}

    out, runs = Path(out), Path(runs)
    out.mkdir(parents=True, exist_ok=True)
    tasks = [(d, p, t) for d in devices for p in processes for t in temperatures]
    context = multiprocessing.get_context()
    folders = kit.RunFolders(runs, jobs)

    started = time.perf_counter()
    written = {}
    with kit.worker_pool(folders, context) as pool:
        futures = {pool.submit(build_task, *task, grid, out, versions, generator): task for task in tasks}
        for done, future in enumerate(as_completed(futures), 1):
            path, seconds = future.result()
            written[futures[future]] = path
            progress(f"[{done}/{len(tasks)}] {path.name} ({seconds:.1f} s)")

    listing = [{"file": written[task].name, "device": task[0], "section": kit.mos_section(task[1]),
                "temperature": task[2]} for task in tasks]
    summary = {"format": FORMAT, "generator": generator, **versions, "grid": asdict(grid), "tables": listing}
    (out / "manifest.json").write_text(json.dumps(summary, indent=1) + "\n")
    return [written[task] for task in tasks], time.perf_counter() - started


# ---------------------------------------------------------------- lookup
class DeviceTable:
    """One device, process and temperature; values in SI units, PMOS mirrored."""

    def __init__(self, head, dc, noise):
        self.manifest = head
        self.dc = dc
        self.noise_data = noise
        self.grid = Grid(**{k: tuple(v) if isinstance(v, list) else v for k, v in head["grid"].items()})
        self.axes = {name: np.array(self.grid.axis(name), dtype=float) for name in (*AXES, "noise_vds")}
        self.nodes = {name: [float(v) for v in values] for name, values in self.axes.items()}

    @property
    def label(self):
        m = self.manifest
        return f"{m['device']} {m['section']} {m['temperature']} C"

    # ------------------------------------------------------------ loading
    @classmethod
    def load(cls, path, device=None, process=None, temperature=None):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"table {path} is missing")
        try:
            document = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise TableError(f"table {path} is not readable, truncated or garbled: {error}") from None
        if not isinstance(document, dict) or document.get("format") != FORMAT:
            raise TableError(f"table {path} is not a file of the format {FORMAT!r}")
        try:
            head = document["manifest"]
            expected = {"device": device, "process": process, "temperature": temperature}
            for key, value in expected.items():
                if value is not None and head[key] != value:
                    raise TableError(f"table {path} holds {key} {head[key]!r} in its manifest, not {value!r}")
            if head["section"] != kit.mos_section(head["process"]):
                raise TableError(f"table {path} names section {head['section']} for process {head['process']}")
            table = cls(head, {}, {})
            table.dc = cls.arrays(document["dc"], QUANTITIES, table.grid.shape(), path, "dc", nulls=False)
            table.noise_data = cls.arrays(document["noise"], NOISE_QUANTITIES, table.grid.noise_shape(), path,
                                          "noise", nulls=True)
        except (KeyError, TypeError) as error:
            raise TableError(f"table {path} lacks the entry {error}") from None
        table.check_noise(path)
        return table

    @staticmethod
    def arrays(section, names, shape, path, part, nulls):
        arrays = {}
        for name in names:
            values = section[name]
            if not isinstance(values, list) or len(values) != math.prod(shape):
                count = len(values) if isinstance(values, list) else "no"
                raise TableError(f"table {path}: {part} {name} has {count} values where the grid has {math.prod(shape)}")
            if not nulls and any(v is None for v in values):
                raise TableError(f"table {path}: {part} {name} has an empty value")
            try:
                arrays[name] = np.array([np.nan if v is None else float(v) for v in values]).reshape(shape)
            except (TypeError, ValueError):
                raise TableError(f"table {path}: {part} {name} holds a value that is not a number") from None
        return arrays

    def check_noise(self, path):
        reached = np.isfinite(self.noise_data["gm_id"])
        for name in NOISE_QUANTITIES:
            if not np.array_equal(np.isfinite(self.noise_data[name]), reached):
                raise TableError(f"table {path}: noise {name} is empty where gm/ID is not")
        for w, l, d in np.ndindex(reached.shape[:3]):
            values = self.noise_data["gm_id"][w, l, d][reached[w, l, d]]
            if np.any(np.diff(values) <= 0):
                raise TableError(f"table {path}: noise gm/ID does not rise along the targets at "
                                 f"W = {in_microns(self.grid.widths[w])}, L = {in_microns(self.grid.lengths[l])}, "
                                 f"VDS = {self.grid.noise_vds[d]:g} V")

    # ------------------------------------------------------------ interpolation
    def bracket(self, quantity, axis, value):
        grid = self.axes[axis]
        is_length = axis in LOG_AXES
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableRangeError(f"{quantity}: {axis} = {value!r} is not a number ({self.label})")
        shown = f"{value * 1e6:.9g} um" if is_length else f"{value:.9g} V"
        low, high = float(grid[0]), float(grid[-1])
        slack = 1e-9 * max(abs(low), abs(high)) + (0.0 if is_length else 1e-12)
        if value < low - slack:
            bound = in_microns(low) if is_length else f"{low:g} V"
            raise TableRangeError(f"{quantity}: {axis} = {shown} is below the grid's lower bound {bound} ({self.label})")
        if value > high + slack:
            bound = in_microns(high) if is_length else f"{high:g} V"
            raise TableRangeError(f"{quantity}: {axis} = {shown} is above the grid's upper bound {bound} ({self.label})")
        if len(grid) == 1:
            return [(0, 1.0)]
        value = min(max(value, low), high)
        index = min(max(bisect.bisect_right(self.nodes[axis], value) - 1, 0), len(grid) - 2)
        a, b = float(grid[index]), float(grid[index + 1])
        if is_length:
            t = math.log(value / a) / math.log(b / a)
        else:
            t = (value - a) / (b - a)
        return [(index, 1.0 - t), (index + 1, t)]

    @staticmethod
    def blend(values, weights, linear):
        """Weighted sum down the first axis; on a log scale where a column keeps one sign."""
        values, weights = np.asarray(values, dtype=float), np.asarray(weights, dtype=float)
        if len(weights) == 1:
            return values[0]
        # tensordot, since matmul would pair the weights with the second-last axis of a block
        result = np.tensordot(weights, values, axes=1)
        if linear:
            return result
        positive = np.all(values > 0, axis=0)
        negative = np.all(values < 0, axis=0)
        with np.errstate(divide="ignore", invalid="ignore"):
            magnitude = np.exp(np.tensordot(weights, np.log(np.abs(values)), axes=1))
        return np.where(positive, magnitude, np.where(negative, -magnitude, result))

    def corners(self, quantity, point, axes):
        rows, weights = [], []
        brackets = [self.bracket(quantity, axis, point[axis]) for axis in axes]
        for corner in itertools.product(*brackets):
            weight = math.prod(w for _, w in corner)
            if weight > 0:
                rows.append(tuple(i for i, _ in corner))
                weights.append(weight)
        return rows, weights

    def check_quantity(self, quantity):
        if quantity not in self.dc:
            raise TableError(f"quantity {quantity!r} is not tabulated; known: {', '.join(self.dc)}")

    def value(self, quantity, width, length, vgs, vds, vsb=0.0):
        self.check_quantity(quantity)
        point = {"width": width, "length": length, "vsb": vsb, "vds": vds, "vgs": vgs}
        rows, weights = self.corners(quantity, point, AXES)
        values = [[self.dc[quantity][row]] for row in rows]
        return float(self.blend(values, weights, quantity in LINEAR)[0])

    def over_vgs(self, quantity, width, length, vds, vsb=0.0):
        """The quantity at every VGS of the grid."""
        self.check_quantity(quantity)
        point = {"width": width, "length": length, "vsb": vsb, "vds": vds}
        rows, weights = self.corners(quantity, point, AXES[:-1])
        values = [self.dc[quantity][row] for row in rows]
        return self.blend(values, weights, quantity in LINEAR)

    # ------------------------------------------------------------ derived figures
    def gm_id(self, width, length, vgs, vds, vsb=0.0):
        return self.value("gm", width, length, vgs, vds, vsb) / self.value("id", width, length, vgs, vds, vsb)

    def id_per_width(self, width, length, vgs, vds, vsb=0.0):
        return self.value("id", width, length, vgs, vds, vsb) / width

    def off_current(self, width, length, vds, vsb=0.0):
        return self.value("id", width, length, 0.0, vds, vsb)

    def gate_current(self, width, length, vgs, vgd, vsb=0.0):
        vds = vgs - vgd
        return {q: self.value(q, width, length, vgs, vds, vsb)
                for q in ("ig", "igc", "igs_overlap", "igd_overlap", "igb")}

    def gate_density(self, width, length, vgs, vds, vsb=0.0):
        """Gate-to-channel and gate-to-bulk current per square metre of drawn gate."""
        channel = self.value("igc", width, length, vgs, vds, vsb) + self.value("igb", width, length, vgs, vds, vsb)
        return channel / (width * length)

    def overlap_per_edge(self, width, length, vgs, vgd, vsb=0.0):
        """Gate-to-drain overlap current per metre of drain edge."""
        return self.value("igd_overlap", width, length, vgs, vgs - vgd, vsb) / width

    def gm_id_branch(self, width, length, vds, vsb=0.0):
        """VGS and gm/ID from the peak of gm/ID up to the top of the grid, falling all the way."""
        vgs = self.axes["vgs"]
        ratio = self.over_vgs("gm", width, length, vds, vsb) / self.over_vgs("id", width, length, vds, vsb)
        peak = int(np.argmax(ratio))
        end = len(vgs)
        for k in range(peak + 1, len(vgs)):
            if ratio[k] >= ratio[k - 1]:
                end = k
                break
        return vgs[peak:end], ratio[peak:end]

    def vgs_at_gm_id(self, target, width, length, vds, vsb=0.0):
        vgs, ratio = self.gm_id_branch(width, length, vds, vsb)
        if target > ratio[0]:
            raise TableRangeError(f"gm/ID = {target:g} /V is above the peak {ratio[0]:.4g} /V at W = {in_microns(width)}, "
                                  f"L = {in_microns(length)} ({self.label})")
        if target < ratio[-1]:
            raise TableRangeError(f"gm/ID = {target:g} /V is below {ratio[-1]:.4g} /V, reached at VGS = {vgs[-1]:g} V, "
                                  f"at W = {in_microns(width)}, L = {in_microns(length)} ({self.label})")
        return float(np.interp(target, ratio[::-1], vgs[::-1]))

    def vgs_at_current(self, current, width, length, vds, vsb=0.0):
        """VGS that gives the drain current, on the rising part of the curve above the peak of gm/ID."""
        vgs, _ = self.gm_id_branch(width, length, vds, vsb)
        start = int(np.searchsorted(self.axes["vgs"], vgs[0]))
        currents = self.over_vgs("id", width, length, vds, vsb)[start:start + len(vgs)]
        if not currents[0] <= current <= currents[-1]:
            raise TableRangeError(f"id = {current:g} A is outside {currents[0]:.4g} to {currents[-1]:.4g} A above the "
                                  f"peak of gm/ID at W = {in_microns(width)}, L = {in_microns(length)} ({self.label})")
        return float(np.interp(math.log(current), np.log(currents), vgs))

    def noise_ratio(self, width, length, gm_id, frequency, vds):
        """S_id / ID^2 at 1, 10 or 100 Hz, or the white level over 2 q ID; both vary slowly with gm/ID."""
        if frequency not in NOISE_FREQUENCIES:
            raise TableError(f"noise is tabulated at {', '.join(str(f) for f in NOISE_FREQUENCIES)}, not {frequency!r}")
        name = NOISE_FREQUENCIES[frequency]
        quantity = f"noise {name}"
        point = {"width": width, "length": length, "noise_vds": vds}
        rows, weights = self.corners(quantity, point, ("width", "length", "noise_vds"))
        values = []
        for row in rows:
            reached = np.isfinite(self.noise_data["gm_id"][row])
            nodes = self.noise_data["gm_id"][row][reached]
            if len(nodes) < 2 or not nodes[0] <= gm_id <= nodes[-1]:
                w, l, d = row
                span = f"{nodes[0]:.4g} to {nodes[-1]:.4g} /V" if len(nodes) else "no point"
                raise TableRangeError(f"{quantity}: gm/ID = {gm_id:g} /V is outside the tabulated {span} at "
                                      f"W = {in_microns(self.grid.widths[w])}, L = {in_microns(self.grid.lengths[l])}, "
                                      f"VDS = {self.grid.noise_vds[d]:g} V ({self.label})")
            current = self.noise_data["id"][row][reached]
            scale = 2 * CHARGE * current if frequency == "white" else current ** 2
            level = np.log(self.noise_data[name][row][reached] / scale)
            values.append(float(np.exp(np.interp(gm_id, nodes, level))))
        return float(self.blend([[v] for v in values], weights, linear=False)[0])

    def noise(self, width, length, gm_id, frequency, current, vds):
        """Drain current noise density in A^2/Hz of a device that carries current at gm_id."""
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not current > 0:
            raise TableError(f"noise: current = {current!r} is not a positive number of amperes ({self.label})")
        ratio = self.noise_ratio(width, length, gm_id, frequency, vds)
        return ratio * (2 * CHARGE * current if frequency == "white" else current ** 2)


# the make target that writes each of the project's table folders
TARGETS = {("build", "tables"): "make tables", ("build", "compare-tables"): "make compare-tables",
           ("build", "study-tables"): "make study-tables", ("cases", "tables"): "make table-slice"}


def build_hint(folder, manifest=None):
    """What to run to build the tables of a folder: the manifest's own generator, else the target of the folder."""
    folder = Path(folder)
    if isinstance(manifest, dict) and isinstance(manifest.get("generator"), str):
        return f"run {manifest['generator']}"
    target = TARGETS.get((folder.parent.name, folder.name))
    if target:
        return f"run {target}"
    return f"build them with arlen-sizer tables --out {folder} (with --design DESIGN for the model's grid)"


class TableSet:
    """The tables of one folder, checked against the kit that is installed."""

    def __init__(self, folder, check_kit=True):
        self.folder = Path(folder)
        path = self.folder / "manifest.json"
        if not path.is_file():
            raise TableError(f"no table manifest at {path}; {build_hint(self.folder)}")
        try:
            self.manifest = json.loads(path.read_text())
            built = self.manifest["identity"]
        except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
            raise TableError(f"table manifest {path} is not readable: {error}; {build_hint(self.folder)}") from None
        self.hint = build_hint(self.folder, self.manifest)
        if check_kit:
            installed = kit.identity()
            if built != installed:
                raise TableError(f"the tables in {self.folder} were built on {built}, the kit is now {installed}; "
                                 f"{self.hint}")
        self.cache = {}

    def table(self, device, process, temperature):
        key = (device, process, temperature)
        if key not in self.cache:
            path = self.folder / f"{table_name(*key)}.json"
            if not path.is_file():
                raise TableError(f"table {path} is missing; {self.hint}")
            self.cache[key] = DeviceTable.load(path, device=device, process=process, temperature=temperature)
        return self.cache[key]


# ---------------------------------------------------------------- plots
PLOT_WIDTH   = 0.5e-6
PLOT_LENGTHS = (0.13e-6, 0.5e-6, 10e-6)
PLOT_VDS     = 0.6
STYLES       = ("--", "-", ":")
COLOURS      = {-20: "tab:blue", 27: "tab:green", 85: "tab:red"}
GATE_CORNERS = (("ss", -20), ("tt", 27), ("ff", 85))


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_gm_id(tables, process, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for axis, device in zip(axes, DEVICES):
        for temperature in TEMPERATURES:
            table = tables.table(device, process, temperature)
            for length, style in zip(PLOT_LENGTHS, STYLES):
                current = table.over_vgs("id", PLOT_WIDTH, length, PLOT_VDS)
                ratio = table.over_vgs("gm", PLOT_WIDTH, length, PLOT_VDS) / current
                # below the peak GIDL and junction current turn gm/ID over; show the branch above it
                start = int(np.argmax(ratio))
                axis.plot(current[start:] / (PLOT_WIDTH * 1e6), ratio[start:], style, color=COLOURS[temperature],
                          label=f"{temperature} C, L = {in_microns(length)}")
        axis.set_xscale("log")
        axis.set_xlim(1e-13, 1e-3)
        axis.set_ylim(0, 40)
        axis.set_xlabel("ID / W (A/um)")
        axis.set_title(device)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("gm / ID (1/V)")
    axes[1].legend(fontsize=7, ncol=1)
    figure.suptitle(f"gm/ID against ID/W, mos_{process}, W = {in_microns(PLOT_WIDTH)}, VDS = {PLOT_VDS} V, VSB = 0")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_gate(tables, path):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(10, 7))
    wide, long = FULL.widths[-1], FULL.lengths[-1]
    for column, device in enumerate(DEVICES):
        for process, temperature in GATE_CORNERS:
            table = tables.table(device, process, temperature)
            label = f"mos_{process}, {temperature} C"
            vgs = table.axes["vgs"]
            area = wide * long * 1e12
            channel = table.over_vgs("igc", wide, long, PLOT_VDS) + table.over_vgs("igb", wide, long, PLOT_VDS)
            axes[0, column].plot(vgs, np.abs(channel) / area, color=COLOURS[temperature], label=label)
            axes[0, column].set_ylabel("gate-to-channel |igc + igb| per area (A/um2)")

            vds = table.axes["vds"]
            edge = [table.value("igd_overlap", PLOT_WIDTH, PLOT_WIDTH, 0.0, float(v)) for v in vds]
            axes[1, column].plot(-vds, np.abs(edge) / (PLOT_WIDTH * 1e6), marker="o",
                                 color=COLOURS[temperature], label=label)

        axes[0, column].set_title(f"{device}, W/L = {in_microns(wide)} / {in_microns(long)}, VDS = {PLOT_VDS} V", fontsize=9)
        axes[0, column].set_xlabel("VGS (V)")
        axes[1, column].set_title(f"{device}, W/L = {in_microns(PLOT_WIDTH)} / {in_microns(PLOT_WIDTH)}, VGS = 0", fontsize=9)
        axes[1, column].set_xlabel("VGD (V)")
        axes[1, column].set_ylabel("drain overlap |igd - igcd| per edge (A/um)")
        for axis in axes[:, column]:
            axis.set_yscale("log")
            axis.grid(True, which="both", linewidth=0.3)
            axis.legend(fontsize=7)
    figure.suptitle("Gate tunnelling current against VGS and VGD (PMOS mirrored)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_all(tables, out):
    out = Path(out)
    paths = []
    for process in kit.PROCESSES:
        path = out / f"tables_gm_id_{process}.png"
        plot_gm_id(tables, process, path)
        paths.append(path)
    path = out / "tables_gate_current.png"
    plot_gate(tables, path)
    paths.append(path)
    return paths


# ---------------------------------------------------------------- comparisons
BENCHES = Path(__file__).resolve().parents[2] / "benches"
UNIT    = 0.5e-6

# architecture, section 1.1: VGS = 0 and 0.6 V across a 0.5/0.5 um device
PLAN_OFF_CURRENT = (
    ("sg13_lv_nmos", "ss", -20, 0.4e-12), ("sg13_lv_nmos", "tt", 27, 79e-12),
    ("sg13_lv_nmos", "ff", 27, 0.50e-9), ("sg13_lv_nmos", "tt", 85, 1.1e-9),
    ("sg13_lv_nmos", "ff", 85, 5.1e-9),
    ("sg13_lv_pmos", "ss", -20, 0.03e-12), ("sg13_lv_pmos", "tt", 27, 2.4e-12),
    ("sg13_lv_pmos", "ff", 27, 15e-12), ("sg13_lv_pmos", "tt", 85, 44e-12),
    ("sg13_lv_pmos", "ff", 85, 196e-12),
)
PLAN_OVERLAP_PER_UNIT = 42e-15
PLAN_GATE_DENSITY     = ((0.6, 3.6e-12), (0.2, 0.03e-12))
REVIEW_FLICKER        = (16.6e-9, 3.0e-7)
GATE_FIGURES          = ["n_overlap_fa", "n_gate_fa", "p_overlap_fa", "p_gate_fa",
                         "n_overlap_off_grid_fa", "n_gate_off_grid_fa"]
NOISE_FIGURES         = [f"{side}_{q}" for side in "npw" for q in ("id", "gm", "s_1hz", "s_10hz", "s_100hz", "s_white")]
NOISE_SIDES           = (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos"), ("w", "sg13_lv_nmos"))


def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / CHARGE


def slope_factor(table, span=0.05):
    """n from the slope of ln ID over VGS just above the peak of gm/ID, where leakage no longer counts.

    Returns n and the two gate voltages, at 0.6 V across a 0.5/0.5 um device."""
    vgs, _ = table.gm_id_branch(UNIT, UNIT, 0.6)
    low, high = float(vgs[0]), float(vgs[0]) + span
    ratio = table.value("id", UNIT, UNIT, high, 0.6) / table.value("id", UNIT, UNIT, low, 0.6)
    return (high - low) / math.log(ratio) / thermal_voltage(table.manifest["temperature"]), low, high


def gate_rows(nmos, pmos, gate):
    """The overlap and gate current rows of the typical tables, against the plan and the unit_gate.sp probe."""
    overlap = nmos.overlap_per_edge(UNIT, UNIT, 0.0, -0.6) * UNIT
    return [
        ("overlap current at VGD -0.6 V (A)", "sg13_lv_nmos", "tt 27 C", -overlap, PLAN_OVERLAP_PER_UNIT,
         "architecture, section 1.1"),
        ("overlap current at VGD -0.6 V (A)", "sg13_lv_nmos", "tt 27 C", overlap, 1e-15 * gate["n_overlap_fa"],
         "unit_gate.sp"),
        ("overlap current at VGD -0.6 V (A)", "sg13_lv_pmos", "tt 27 C", pmos.overlap_per_edge(UNIT, UNIT, 0.0, -0.6) * UNIT,
         1e-15 * gate["p_overlap_fa"], "unit_gate.sp"),
        ("gate current at VGS 0.125 V, VGD -0.475 V (A)", "sg13_lv_nmos", "tt 27 C",
         nmos.gate_current(UNIT, UNIT, 0.125, -0.475)["ig"], 1e-15 * gate["n_gate_off_grid_fa"], "unit_gate.sp"),
    ]


def comparisons(tables, folder):
    """(figure, device, corner, table value, reference, what the reference is) for each comparison."""
    rows = []
    for device, process, temperature, plan in PLAN_OFF_CURRENT:
        table = tables.table(device, process, temperature)
        rows.append(("off current (A)", device, f"{process} {temperature} C", table.off_current(UNIT, UNIT, 0.6),
                     plan, "architecture, section 1.1"))

    for device in DEVICES:
        for process in kit.PROCESSES:
            for temperature in TEMPERATURES:
                table = tables.table(device, process, temperature)
                factor, low, high = slope_factor(table)
                gm_id = 0.5 * (table.gm_id(UNIT, UNIT, low, 0.6) + table.gm_id(UNIT, UNIT, high, 0.6))
                rows.append(("weak-inversion gm/ID (1/V)", device, f"{process} {temperature} C", gm_id,
                             1 / (factor * thermal_voltage(temperature)),
                             f"1/(n UT), n = {factor:.3f} from VGS {low:g} to {high:g} V"))

    gate = ngspice.run(ngspice.deck(BENCHES / "unit_gate.sp", []), Path(folder) / "gate", GATE_FIGURES)
    nmos, pmos = tables.table("sg13_lv_nmos", "tt", 27), tables.table("sg13_lv_pmos", "tt", 27)
    rows += gate_rows(nmos, pmos, gate)
    for vgs, plan in PLAN_GATE_DENSITY:
        rows.append((f"gate density at VGS {vgs} V, VDS 0.6 V (A/um2)", "sg13_lv_nmos", "tt 27 C",
                     nmos.gate_density(FULL.widths[-1], FULL.lengths[-1], vgs, 0.6) * 1e-12, plan,
                     "architecture, section 1.1; W/L = 2/10 um"))

    noise = ngspice.run(ngspice.deck(BENCHES / "unit_noise.sp", []), Path(folder) / "noise", NOISE_FIGURES)
    for side, device in NOISE_SIDES:
        table = tables.table(device, "tt", 27)
        current = noise[f"{side}_id"]
        gm_id = noise[f"{side}_gm"] / current
        for frequency, name in NOISE_FREQUENCIES.items():
            rows.append((f"noise {name} at gm/ID {gm_id:.2f} (A2/Hz)", device, "tt 27 C",
                         table.noise(UNIT, UNIT, gm_id, frequency, current, 0.6), noise[f"{side}_{name}"],
                         "unit_noise.sp"))
    current, plan = REVIEW_FLICKER
    for vds in nmos.grid.noise_vds:
        gm_id = nmos.gm_id(UNIT, UNIT, nmos.vgs_at_current(current, UNIT, UNIT, vds), vds)
        rows.append((f"S_id / ID^2 at 1 Hz, 16.6 nA and VDS {vds:g} V", "sg13_lv_nmos", "tt 27 C",
                     nmos.noise_ratio(UNIT, UNIT, gm_id, 1, vds), plan, "design review, finding 1.4"))
    gm_id = noise["w_gm"] / noise["w_id"]
    rows.append(("white noise over 2 q ID at 16.6 nA", "sg13_lv_nmos", "tt 27 C",
                 nmos.noise_ratio(UNIT, UNIT, gm_id, "white", 0.6), 1.0, "shot noise in weak inversion"))
    return rows


def farthest(rows):
    """The comparison whose table value lies farthest from its reference, by ratio."""
    if not rows:
        raise TableError("there are no comparisons to rank")
    return max(rows, key=lambda row: abs(math.log(row[3] / row[4])))


def write_comparisons(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["figure", "device", "corner", "table", "reference", "ratio", "reference source"])
        for figure, device, corner, value, reference, source in rows:
            writer.writerow([figure, device, corner, f"{value:.4g}", f"{reference:.4g}", f"{value / reference:.3f}", source])
