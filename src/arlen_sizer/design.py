# ----------------------------------------------------------------------------
# design.py
# Design points read from designs/*.toml
# ----------------------------------------------------------------------------

import contextlib
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import units
from .blocks.bias import FORMS as BIAS_FORMS
from .blocks.bias import BiasDiode, CascodeReplica, DumpReplica, SourceBias, SupplyBias
from .blocks.cascode import FORMS, Cascode
from .blocks.degeneration import KINDS, Degeneration
from .blocks.ota import GmcCell, LowGmOta
from .blocks.output import OutputMirror
from .blocks.pair import DumpDiodes, SplitPair
from .blocks.spmirror import SeriesParallelMirror
from .blocks.tail import TailBias
from .devices import Device, DesignError

DEFAULT = Path("designs/lowgm_ota.toml")
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# ---------------------------------------------------------------- sections
# Keys of each section with their kind: a unit table, a count, a quantity
# in a base unit, or a word.
SECTIONS = {
    "design":                 {"generator": "word", "degeneration": "word", "cascode": "word", "bias": "word"},
    "ota":                    {"ibias": "A"},
    "tail":                   {"unit": NMOS, "bias_stacks": "count", "tail_stacks": "count", "length": "count",
                               "stacks_per_row": "count"},
    "pair":                   {"unit": NMOS, "units": "count", "split": "count"},
    "degeneration.resistor":  {"unit": NMOS, "length": "count", "per_row": "count"},
    "degeneration.triode":    {"unit": NMOS, "length": "count", "per_row": "count"},
    "cascode.pair":           {"unit": NMOS},
    "cascode.splitter":       {"unit": NMOS},
    "bias.diode":             {"unit": NMOS, "length": "count", "per_row": "count"},
    "bias.supply":            {"replica": PMOS, "replica_stacks": "count", "replica_length": "count",
                               "source": PMOS, "source_length": "count", "cascode": NMOS, "cascode_units": "count",
                               "sink": NMOS, "sink_stacks": "count", "sink_length": "count", "per_row": "count"},
    "bias.source":            {"pair": NMOS, "sink": NMOS, "sink_length": "count", "mirror": PMOS,
                               "mirror_length": "count", "cascode": NMOS, "cascode_units": "count", "shift": NMOS,
                               "shift_length": "count"},
    "dump":                   {"unit": PMOS, "stacks": "count", "length": "count"},
    "mirror":                 {"unit": PMOS, "drain_end": PMOS, "parallel": "count", "series": "count", "scale": "count",
                               "stack_rows": "count"},
    "output":                 {"unit": NMOS, "length": "count", "drain_end": NMOS, "follower": NMOS, "follower_length": "count",
                               "sink": NMOS, "sink_stacks": "count", "sink_length": "count", "lift": NMOS, "lift_length": "count",
                               "per_row": "count"},
    "gmc":                    {"capacitor_w": "m", "capacitor_l": "m"},
}


@dataclass(frozen=True)
class Design:
    path: Path
    generator: str
    ota: LowGmOta
    gmc: GmcCell
    candidates: tuple
    cascodes: tuple
    biases: tuple

    def drawn(self):
        """Every sub-block cell with a layout, the candidates of the degeneration, cascode and bias included."""
        drawn_biases = [cell for bias in self.biases if bias.form != "source" for cell in bias.cells()]
        return [self.ota.mirror, self.ota.tail, self.ota.pair, self.ota.dump, *self.candidates, *self.cascodes,
                *drawn_biases, self.ota.output]

    def schematic_only(self):
        """Cells with a netlist and no layout: the OTA, the gm-C cell and the pair-source bias."""
        return [self.ota, self.gmc, *(bias for bias in self.biases if bias.form == "source")]


def section(data, name):
    node = data
    for part in name.split("."):
        if not isinstance(node, dict) or part not in node:
            raise DesignError(f"section [{name}] is missing")
        node = node[part]
    if not isinstance(node, dict):
        raise DesignError(f"[{name}] is not a section")
    return node


def unit_device(field, value, model):
    if not isinstance(value, dict):
        raise DesignError(f"{field} = {value!r} is not a unit table; write {{w = \"0.5 um\", l = \"0.5 um\"}}")
    extra = set(value) - {"w", "l", "model"}
    if extra:
        raise DesignError(f"{field} has unknown key {sorted(extra)[0]!r}; allowed w, l and model")
    for key in ("w", "l"):
        if key not in value:
            raise DesignError(f"{field} gives no {key}")
    if value.get("model", model) != model:
        raise DesignError(f"{field}.model = {value['model']!r} is not allowed here; this block is drawn from {model} units")
    try:
        return Device(model, units.parse(f"{field}.w", value["w"], "m"), units.parse(f"{field}.l", value["l"], "m"))
    except DesignError as error:
        message = str(error)
        raise DesignError(message if message.startswith(field) else f"{field}.{message}") from None


def read_section(data, name, required=True):
    table = section(data, name)
    kinds = SECTIONS[name]
    extra = set(table) - set(kinds)
    if extra:
        raise DesignError(f"[{name}] has unknown key {sorted(extra)[0]!r}; allowed {', '.join(kinds)}")
    values = {}
    for key, kind in kinds.items():
        field = f"{name}.{key}"
        if key not in table:
            # counts that only arrange the floorplan keep their block's default
            if kind == "count" and key in ("stacks_per_row", "per_row", "stack_rows"):
                continue
            raise DesignError(f"{field} is missing")
        value = table[key]
        if kind in (NMOS, PMOS):
            values[key] = unit_device(field, value, kind)
        elif kind == "count":
            if isinstance(value, bool) or not isinstance(value, int):
                raise DesignError(f"{field} = {value!r} is not a whole number")
            values[key] = value
        elif kind == "word":
            if not isinstance(value, str) or not value.strip():
                raise DesignError(f"{field} = {value!r} is not text")
            values[key] = value
        else:
            values[key] = units.parse(field, value, kind)
    return values


def build(kind, name, values):
    try:
        return kind(**values)
    except DesignError as error:
        raise DesignError(f"[{name}] {error}") from None


class Lines:
    """Line numbers of a design file's sections and keys, for messages."""

    HEADER = re.compile(r"^\s*\[\s*([A-Za-z0-9_.]+)\s*\]")
    KEY    = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=")

    def __init__(self, text):
        self.count = len(text.splitlines())
        self.places = {}
        current = ""
        for number, line in enumerate(text.splitlines(), 1):
            header, key = self.HEADER.match(line), self.KEY.match(line)
            if header:
                current = header.group(1)
                self.places.setdefault(current, number)
            elif key:
                self.places.setdefault(f"{current}.{key.group(1)}", number)

    def of(self, name, message):
        """The line of the key that a message names, else of its section; the last line when the section is absent."""
        keys = [field for field in re.findall(r"[A-Za-z0-9_]+(?:\.[A-Za-z0-9_]+)+", message)
                if field.startswith(name + ".") and field.rsplit(".", 1)[0] == name]
        # a block's own check names its key bare, as in "[pair] units = 7"
        keys += [f"{name}.{key}" for key in re.findall(r"(?<![.\w])([A-Za-z0-9_]+) =", message)]
        for key in keys:
            if key in self.places:
                return self.places[key], ""
        if name in self.places:
            return self.places[name], ""
        return self.count, ", where the file ends"


@contextlib.contextmanager
def located(path, lines, name):
    """A design error of one section, told with the file and line that it concerns."""
    try:
        yield
    except DesignError as error:
        number, where = lines.of(name, str(error))
        raise DesignError(f"design {path}, line {number}{where}: {error}") from None


def load(path=DEFAULT):
    path = Path(path)
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except FileNotFoundError:
        raise DesignError(f"design {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"design {path} can't be read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        # tomllib names no line for an error at the end of the document
        message = str(error)
        if "at end of document" in message:
            message = message.replace("at end of document", f"at the end of the document, line {len(text.splitlines())}")
        raise DesignError(f"design {path} is not TOML: {message}") from None
    lines = Lines(text)
    top = set(data) - {name.split(".")[0] for name in SECTIONS}
    if top:
        raise DesignError(f"design {path} has unknown section [{sorted(top)[0]}]")
    for group, choices in (("degeneration", KINDS), ("cascode", FORMS), ("bias", BIAS_FORMS)):
        extra = set(data.get(group, {})) - set(choices)
        if extra:
            raise DesignError(f"design {path} has unknown section [{group}.{sorted(extra)[0]}]; allowed {', '.join(choices)}")

    def block(kind, name, extra=None):
        with located(path, lines, name):
            return build(kind, name, {**(extra or {}), **read_section(data, name)})

    with located(path, lines, "design"):
        head = read_section(data, "design")
        if head["degeneration"] not in KINDS:
            raise DesignError(f"design.degeneration = {head['degeneration']!r} is not a candidate; "
                              f"allowed {', '.join(KINDS)}")
        if head["cascode"] not in FORMS:
            raise DesignError(f"design.cascode = {head['cascode']!r} is not a cascode form; allowed {', '.join(FORMS)}")
        if head["bias"] not in BIAS_FORMS:
            raise DesignError(f"design.bias = {head['bias']!r} is not a form of the cascode bias; "
                              f"allowed {', '.join(BIAS_FORMS)}")
    candidates = tuple(block(Degeneration, f"degeneration.{kind}", {"kind": kind}) for kind in KINDS)
    chosen = candidates[KINDS.index(head["degeneration"])]

    # the cascode repeats the pair's units and split
    pair = block(SplitPair, "pair")
    cascodes = tuple(block(Cascode, f"cascode.{form}", {"form": form, "units": pair.units, "split": pair.split})
                     for form in FORMS)

    with located(path, lines, "bias.supply"):
        supply = supply_bias(read_section(data, "bias.supply"))
    biases = (block(BiasDiode, "bias.diode"), supply, block(SourceBias, "bias.source"))

    parts = {
        "tail": block(TailBias, "tail"),
        "pair": pair,
        "degeneration": chosen,
        "cascode": cascodes[FORMS.index(head["cascode"])],
        "dump": block(DumpDiodes, "dump"),
        "mirror": block(SeriesParallelMirror, "mirror"),
        "output": block(OutputMirror, "output"),
        "bias": biases[BIAS_FORMS.index(head["bias"])],
    }
    ota = block(LowGmOta, "ota", parts)
    gmc = block(GmcCell, "gmc", {"ota": ota})
    return Design(path, head["generator"], ota, gmc, candidates, cascodes, biases)


# the dump replica's keys of [bias.supply]; the cascode replica takes the rest, and both take per_row
REPLICA_KEYS = ("replica", "replica_stacks", "replica_length", "source", "source_length")


def supply_bias(values):
    """The supply form's two cells from the one section [bias.supply]."""
    shared = {key: values[key] for key in ("per_row",) if key in values}
    replica = {key: values[key] for key in REPLICA_KEYS}
    cascode = {key: value for key, value in values.items() if key not in REPLICA_KEYS}
    return SupplyBias(build(DumpReplica, "bias.supply", {**replica, **shared}),
                      build(CascodeReplica, "bias.supply", cascode))
