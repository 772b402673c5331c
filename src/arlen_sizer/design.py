# ----------------------------------------------------------------------------
# design.py
# Design points read from designs/*.toml
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import units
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
    "design":                 {"generator": "word", "degeneration": "word", "cascode": "word"},
    "ota":                    {"ibias": "A"},
    "tail":                   {"unit": NMOS, "bias_stacks": "count", "tail_stacks": "count", "length": "count",
                               "stacks_per_row": "count"},
    "pair":                   {"unit": NMOS, "units": "count", "split": "count"},
    "degeneration.resistor":  {"unit": NMOS, "length": "count", "per_row": "count"},
    "degeneration.triode":    {"unit": NMOS, "length": "count", "per_row": "count"},
    "cascode.pair":           {"unit": NMOS, "bias": NMOS, "bias_length": "count", "per_row": "count"},
    "cascode.splitter":       {"unit": NMOS, "bias": NMOS, "bias_length": "count", "per_row": "count"},
    "dump":                   {"unit": PMOS, "stacks": "count", "length": "count"},
    "mirror":                 {"unit": PMOS, "parallel": "count", "series": "count", "scale": "count",
                               "stack_rows": "count"},
    "output":                 {"unit": NMOS, "length": "count", "follower": NMOS, "follower_length": "count",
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

    def drawn(self):
        """Every sub-block cell with a layout, both candidates of the degeneration and the cascode included."""
        return [self.ota.mirror, self.ota.tail, self.ota.pair, self.ota.dump, *self.candidates, *self.cascodes,
                self.ota.output]

    def schematic_only(self):
        return [self.ota, self.gmc]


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


def load(path=DEFAULT):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"design {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"design {path} can't be read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design {path} is not TOML: {error}") from None
    top = set(data) - {name.split(".")[0] for name in SECTIONS}
    if top:
        raise DesignError(f"design {path} has unknown section [{sorted(top)[0]}]")
    for group, choices in (("degeneration", KINDS), ("cascode", FORMS)):
        extra = set(data.get(group, {})) - set(choices)
        if extra:
            raise DesignError(f"design {path} has unknown section [{group}.{sorted(extra)[0]}]; allowed {', '.join(choices)}")

    head = read_section(data, "design")
    if head["degeneration"] not in KINDS:
        raise DesignError(f"design.degeneration = {head['degeneration']!r} is not a candidate; allowed {', '.join(KINDS)}")
    candidates = tuple(build(Degeneration, f"degeneration.{kind}", {"kind": kind, **read_section(data, f"degeneration.{kind}")})
                       for kind in KINDS)
    chosen = candidates[KINDS.index(head["degeneration"])]

    # the cascode repeats the pair's units and split
    if head["cascode"] not in FORMS:
        raise DesignError(f"design.cascode = {head['cascode']!r} is not a cascode form; allowed {', '.join(FORMS)}")
    pair = build(SplitPair, "pair", read_section(data, "pair"))
    cascodes = tuple(build(Cascode, f"cascode.{form}", {"form": form, "units": pair.units, "split": pair.split,
                                                        **read_section(data, f"cascode.{form}")})
                     for form in FORMS)

    ota = build(LowGmOta, "ota", {
        **read_section(data, "ota"),
        "tail": build(TailBias, "tail", read_section(data, "tail")),
        "pair": pair,
        "degeneration": chosen,
        "cascode": cascodes[FORMS.index(head["cascode"])],
        "dump": build(DumpDiodes, "dump", read_section(data, "dump")),
        "mirror": build(SeriesParallelMirror, "mirror", read_section(data, "mirror")),
        "output": build(OutputMirror, "output", read_section(data, "output")),
    })
    gmc = build(GmcCell, "gmc", {"ota": ota, **read_section(data, "gmc")})
    return Design(path, head["generator"], ota, gmc, candidates, cascodes)
