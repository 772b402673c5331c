# ----------------------------------------------------------------------------
# draw_rows.py
# KLayout drawing of rows of kit unit transistors
# ----------------------------------------------------------------------------

import json
import os
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field

import pya

# the shared module lies beside this script, which klayout runs by path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import CONT, GRID, LAYERS, PSD_TAP, TAP_PITCH, TAP_WIDTH, even_points, ring, square, write_gds, write_labels  # noqa: E402

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


# ---------------------------------------------------------------- rounding
def up(value, step=10):
    return -(-value // step) * step


def snap(value):
    return GRID * (value // GRID)


# ---------------------------------------------------------------- rules in nm
W_RANGE        = (150, 10000)
L_RANGE        = (130, 10000)
NARROW_FINGER  = 300
FINGER_STEP    = 10
ACTIV_SPACE    = 210
POLY_SPACE     = 180
POLY_CONT      = 70
M1_SPACE       = 220
ENDCAP         = 50
M1_AREA        = 90000
VIA            = 190
M2_SPACE       = 210
M2_AREA        = 144000
NWELL_TAP      = 240
NWELL_PTAP     = 240
GATPOLY_ACTIV  = 70
PSD_NFET_GATE  = 300
LATCHUP        = 20000

# ---------------------------------------------------------------- drawing choices
SEGMENT_GAP    = 300
PAD            = CONT + 2 * POLY_CONT
PAD_M1_WIDTH   = 290
PAD_M1_HEIGHT  = up(M1_AREA // PAD_M1_WIDTH + 1)
HEAD_M1        = (25, 275)
HEAD_M1_LENGTH = up(M1_AREA // (HEAD_M1[1] - HEAD_M1[0]) + 1)
WIRE           = 240
STEP           = WIRE + M2_SPACE
LOWER_FIRST    = 250
UPPER_FIRST    = 150
VIA_M1         = VIA // 2 + ENDCAP
VIA_M2         = VIA // 2 + ENDCAP
COLUMN_OFFSET  = 600
RING_MARGIN    = 400
PSD_ENCLOSURE  = 200
TIE_ACTIV      = PSD_NFET_GATE + PSD_TAP
TIE_POLY       = GATPOLY_ACTIV + PSD_TAP
PIN_LENGTH     = 500
LONE_PIN       = (800, 300)
LONE_PIN_STEP  = 1200


class PlanError(Exception):
    pass


# ---------------------------------------------------------------- sheet of boxes
class Sheet:
    def __init__(self):
        self.boxes = defaultdict(list)

    def add(self, layer, left, bottom, right, top):
        self.boxes[layer].append(pya.Box(left, bottom, right, top))

    def region(self, layers):
        region = pya.Region()
        for layer in layers:
            for box in self.boxes.get(layer, []):
                region.insert(box)
        return region

    def bbox(self, layers):
        return self.region(layers).bbox()


# ---------------------------------------------------------------- reading the plan
LENGTH = re.compile(r"^(\d+(?:\.\d+)?)u$")
NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def length(text, what, limits):
    match = LENGTH.match(text) if isinstance(text, str) else None
    if not match:
        raise PlanError(f"{what} = {text!r} is not a length such as \"0.5u\"")
    value = float(match.group(1)) * 1000
    nm = round(value)
    if abs(value - nm) > 1e-6 or nm % GRID:
        raise PlanError(f"{what} = {text} is off the {GRID} nm grid")
    if not limits[0] <= nm <= limits[1]:
        raise PlanError(f"{what} = {text} is outside {limits[0] / 1000:g}u to {limits[1] / 1000:g}u")
    return nm


def net_name(value, what):
    if not isinstance(value, str) or not NET.match(value):
        raise PlanError(f"{what} = {value!r} is not a net name (a letter, then letters, digits or _)")
    return value


def read_plan(path):
    try:
        with open(path) as handle:
            plan = json.load(handle)
    except OSError as error:
        raise PlanError(f"floorplan {path} can't be read: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PlanError(f"floorplan {path} is not JSON: {error}")
    if not isinstance(plan, dict):
        raise PlanError(f"floorplan {path} is not a JSON object")
    if "unit" in plan or "well" in plan:
        raise PlanError(f"floorplan {path} is in the old array form ('unit', 'well'); "
                        "give model and bulk at the top and w and l in each row")
    for key in ("cell", "model", "bulk", "substrate", "pins", "rows"):
        if key not in plan:
            raise PlanError(f"floorplan {path} has no '{key}'")
    net_name(plan["cell"], "cell")
    if plan["model"] not in MODELS:
        raise PlanError(f"model = {plan['model']!r} is not drawn; allowed {', '.join(MODELS)}")
    net_name(plan["bulk"], "bulk")
    net_name(plan["substrate"], "substrate")
    if plan["model"] == "sg13_lv_nmos" and plan["bulk"] != plan["substrate"]:
        raise PlanError(f"an NMOS cell's bulk {plan['bulk']} must be its substrate net {plan['substrate']}")
    if plan["model"] == "sg13_lv_pmos" and plan["bulk"] == plan["substrate"]:
        raise PlanError(f"a PMOS cell's NWell net {plan['bulk']} can't be its substrate net")
    if not isinstance(plan["pins"], list):
        raise PlanError("pins is not a list of net names")
    for pin in plan["pins"]:
        net_name(pin, "pin")
    repeated = [pin for pin, count in Counter(plan["pins"]).items() if count > 1]
    if repeated:
        raise PlanError(f"pin {repeated[0]} is listed twice")
    if not isinstance(plan["rows"], list) or not plan["rows"]:
        raise PlanError(f"floorplan {path} has no rows")
    for number, row in enumerate(plan["rows"]):
        if not isinstance(row, dict):
            raise PlanError(f"row {number} is not an object")
        name = row.get("name", f"number {number}")
        if "tie" in row:
            read_tie(plan, number, row, name)
            continue
        for key in ("name", "w", "l", "segments"):
            if key not in row:
                raise PlanError(f"row {name} has no '{key}'")
        width = length(row["w"], f"row {name}: w", W_RANGE)
        if width < NARROW_FINGER and width % FINGER_STEP:
            raise PlanError(f"row {name}: w = {row['w']} is under 0.3u and no multiple of 10 nm; "
                            "the kit's PCell draws such a finger without contacts")
        length(row["l"], f"row {name}: l", L_RANGE)
        if not isinstance(row["segments"], list) or not row["segments"]:
            raise PlanError(f"row {name} has no segments")
        for segment in row["segments"]:
            if not isinstance(segment, dict):
                raise PlanError(f"row {name}: a segment is not an object")
            gates, diffusions = segment.get("gates"), segment.get("diffusions")
            if not isinstance(gates, list) or not isinstance(diffusions, list) or not gates:
                raise PlanError(f"row {name}: a segment needs a list of gates and a list of diffusions")
            if len(diffusions) != len(gates) + 1:
                raise PlanError(f"row {name}: a segment of {len(gates)} gates needs {len(gates) + 1} diffusions, not {len(diffusions)}")
            for net in gates + diffusions:
                net_name(net, f"row {name}: net")
    names = [row["name"] for row in plan["rows"]]
    repeated = [name for name, count in Counter(names).items() if count > 1]
    if repeated:
        raise PlanError(f"row {repeated[0]} is named twice")
    return plan


def read_tie(plan, number, row, name):
    if row["tie"] is not True or set(row) != {"name", "tie"}:
        raise PlanError(f"row {name}: a tie row holds only a name and \"tie\": true")
    if plan["model"] != "sg13_lv_nmos":
        raise PlanError(f"row {name}: tie rows are drawn in NMOS cells only")
    rows = plan["rows"]
    if number in (0, len(rows) - 1) or any(isinstance(rows[k], dict) and "tie" in rows[k] for k in (number - 1, number + 1)):
        raise PlanError(f"row {name}: a tie row must lie between two rows of devices")


# ---------------------------------------------------------------- kit unit
@dataclass
class Unit:
    cell: object
    head: int
    pitch: int
    height: int
    gate: tuple
    gate_y: tuple
    metal: tuple

    @property
    def centre(self):
        return snap((self.gate[0] + self.gate[1]) // 2)


def measure_unit(layout, model, w, l):
    params = {"model": model, "w": w, "l": l, "ng": "1"}
    cell = layout.create_cell(MODELS[model], "SG13_dev", params)
    if cell is None:
        raise PlanError("the kit's SG13_dev library is not loaded; KLAYOUT_PATH must name the kit's klayout folder")

    def region(name):
        return pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))

    activ, poly = region("Activ").bbox(), region("GatPoly").bbox()
    contacts, metal = region("Cont"), region("Metal1")
    where = f"the {MODELS[model]} PCell for w={w} l={l}"
    if activ.empty() or poly.empty() or contacts.is_empty() or metal.is_empty():
        raise PlanError(f"{where} draws no Activ, GatPoly, Cont or Metal1")
    if (activ.left, activ.bottom) != (0, 0):
        raise PlanError(f"{where} puts Activ at {activ}, where this script expects its corner at the origin")

    # the head is the contact column left of the gate, centred in its Activ
    left_contacts = (contacts & pya.Region(pya.Box(activ.left, activ.bottom, poly.left, activ.top))).bbox()
    head = left_contacts.left + left_contacts.right
    spacing = poly.left - head
    pitch = activ.width() - head
    left_metal = (metal & pya.Region(pya.Box(activ.left, -activ.height(), poly.left, 2 * activ.height()))).bbox()
    wanted_l = length(l, "l", L_RANGE)
    checks = [
        (poly.width() == wanted_l, f"a gate {poly.width()} nm long"),
        (spacing > 0 and activ.right - poly.right == spacing + head, f"gate {poly.left}..{poly.right} off the middle of Activ 0..{activ.right}"),
        (pitch == wanted_l + head + 2 * spacing, f"a unit pitch of {pitch} nm"),
        (poly.bottom < 0 and poly.top > activ.top, f"GatPoly {poly.bottom}..{poly.top} that ends inside Activ 0..{activ.top}"),
        (not left_metal.empty() and HEAD_M1[0] <= left_metal.left and left_metal.right <= HEAD_M1[1],
         f"head Metal1 {left_metal} outside {HEAD_M1[0]}..{HEAD_M1[1]}"),
        (activ.height() == max(length(w, "w", W_RANGE), head), f"Activ {activ.height()} nm high"),
    ]
    for good, found in checks:
        if not good:
            raise PlanError(f"{where} draws {found}; the row geometry of this script does not fit it")
    return Unit(cell, head, pitch, activ.height(), (poly.left, poly.right), (poly.bottom, poly.top),
                (left_metal.bottom, left_metal.top))


# ---------------------------------------------------------------- floorplan
@dataclass
class Segment:
    diffusions: list
    gates: list
    x: int = 0


@dataclass
class Row:
    name: str
    unit: Unit
    segments: list
    x: int = 0
    y: int = 0
    tie_below: bool = False
    gate_nets: list = field(default_factory=list)
    head_nets: list = field(default_factory=list)

    @property
    def width(self):
        last = self.segments[-1]
        return last.x + self.unit.pitch * len(last.gates) + self.unit.head

    def heads(self):
        for segment in self.segments:
            for k, net in enumerate(segment.diffusions):
                yield net, self.x + segment.x + self.unit.pitch * k

    def gates(self):
        for segment in self.segments:
            for k, net in enumerate(segment.gates):
                yield net, self.x + segment.x + self.unit.pitch * k

    # row-local levels, y 0 at the bottom of Activ
    @property
    def contact_y(self):
        unit = self.unit
        above_gate = unit.gate_y[1] + POLY_CONT + CONT // 2
        above_heads = unit.metal[1] + M1_SPACE + ENDCAP + CONT // 2
        return up(max(above_gate, above_heads))

    def lower_track(self, level):
        return self.contact_y + LOWER_FIRST + level * STEP

    @property
    def free_head_bottom(self):
        return min(self.unit.metal[0], self.unit.metal[1] - HEAD_M1_LENGTH)

    def upper_track(self, level):
        return snap(min(self.unit.gate_y[0], self.free_head_bottom) - UPPER_FIRST) - level * STEP

    # Metal1 reach into the channels above and below
    @property
    def top_m1(self):
        if self.gate_nets:
            return self.lower_track(len(self.gate_nets) - 1) + VIA_M1
        return self.contact_y - CONT // 2 - ENDCAP + PAD_M1_HEIGHT

    @property
    def bottom_m1(self):
        if self.head_nets:
            return min(self.free_head_bottom, self.upper_track(len(self.head_nets) - 1) - VIA_M1)
        return self.free_head_bottom


def build_rows(plan, units):
    rows = []
    tie = False
    for entry in plan["rows"]:
        if "tie" in entry:
            tie = True
            continue
        unit = units[(entry["w"], entry["l"])]
        segments = [Segment(list(s["diffusions"]), list(s["gates"])) for s in entry["segments"]]
        x = 0
        for segment in segments:
            segment.x = x
            x += unit.pitch * len(segment.gates) + unit.head + SEGMENT_GAP
        rows.append(Row(entry["name"], unit, segments, tie_below=tie))
        tie = False
    widest = max(row.width for row in rows)
    for row in rows:
        row.x = 10 * ((widest - row.width) // 20)
    return rows


def stacking_step(lower, upper):
    """Least step from the lower row's origin to the upper one's, over the channel between them."""
    needed = [
        lower.top_m1 + M1_SPACE - upper.bottom_m1,
        lower.contact_y + PAD // 2 + POLY_SPACE - upper.unit.gate_y[0],
        lower.unit.height + ACTIV_SPACE,
    ]
    if lower.gate_nets and upper.head_nets:
        needed.append(lower.lower_track(len(lower.gate_nets) - 1) + WIRE // 2 + M2_SPACE
                      - upper.upper_track(len(upper.head_nets) - 1) + WIRE // 2)
    return up(max(needed))


def tie_steps(lower, upper):
    """Least steps from the lower row's origin to a tie strip's bottom, and from its top to the upper row's origin.

    The strip's pSD keeps 0.3 um from both rows' gates (pSD.j) and off their
    poly, and its Metal1 keeps the Metal1 space to both rows' stubs.
    """
    below = [
        lower.unit.height + TIE_ACTIV,
        lower.contact_y + PAD // 2 + TIE_POLY,
        lower.top_m1 + M1_SPACE,
    ]
    above = [
        TIE_ACTIV,
        TIE_POLY - upper.unit.gate_y[0],
        M1_SPACE - upper.bottom_m1,
    ]
    return up(max(below)), up(max(above))


# ---------------------------------------------------------------- drawing
class Drawer:
    def __init__(self, plan, layout):
        self.plan = plan
        self.layout = layout
        self.pmos = plan["model"] == "sg13_lv_pmos"
        self.bulk, self.substrate = plan["bulk"], plan["substrate"]
        self.pins = list(plan["pins"])
        self.sheet = Sheet()
        self.instances = []
        self.labels = []
        self.tracks = defaultdict(list)

    def prepare(self):
        units = {}
        for entry in self.plan["rows"]:
            if "tie" in entry:
                continue
            key = (entry["w"], entry["l"])
            if key not in units:
                units[key] = measure_unit(self.layout, self.plan["model"], *key)
        self.rows = build_rows(self.plan, units)

        counts = Counter()
        for row in self.rows:
            counts.update(net for net, _ in row.heads())
            counts.update(net for net, _ in row.gates())
        self.ring_nets = {self.bulk, self.substrate}
        self.routed = {net for net, count in counts.items() if count > 1 or net in self.pins}
        for row in self.rows:
            row.gate_nets = list(dict.fromkeys(net for net, _ in row.gates() if net in self.routed))
            row.head_nets = list(dict.fromkeys(net for net, _ in row.heads() if net in self.routed))

        self.ties = []
        for lower, upper in zip(self.rows, self.rows[1:]):
            if upper.tie_below:
                below, above = tie_steps(lower, upper)
                self.ties.append(lower.y + below)
                upper.y = lower.y + below + TAP_WIDTH + above
                print(f"  {lower.name} to {upper.name}: {upper.y - lower.y} nm over a tie row")
            else:
                upper.y = lower.y + stacking_step(lower, upper)
                print(f"  {lower.name} to {upper.name}: {upper.y - lower.y} nm")

    # ------------------------------------------------ devices and their metal
    def draw_row(self, row):
        unit, sheet = row.unit, self.sheet
        for segment in row.segments:
            for k in range(len(segment.gates)):
                self.instances.append((unit.cell, row.x + segment.x + unit.pitch * k, row.y))

        for net, x in row.heads():
            left, right = x + HEAD_M1[0], x + HEAD_M1[1]
            top = row.y + unit.metal[1]
            if net in self.routed:
                level = row.head_nets.index(net)
                y = row.y + row.upper_track(level)
                sheet.add("Via1", *square(x + unit.head // 2, y, VIA))
                sheet.add("Metal1", left, y - VIA_M1, right, top)
                self.tracks[net].append((y, x + unit.head // 2))
            else:
                sheet.add("Metal1", left, row.y + row.free_head_bottom, right, top)

        contact = row.y + row.contact_y
        for net, x in row.gates():
            gate = (x + unit.gate[0], x + unit.gate[1])
            centre = x + unit.centre
            if gate[1] - gate[0] >= PAD:
                pad = gate
            else:
                pad = (centre - PAD // 2, centre + PAD // 2)
            sheet.add("GatPoly", gate[0], row.y + unit.gate_y[1] - 10, gate[1], max(contact - PAD // 2, row.y + unit.gate_y[1]))
            sheet.add("GatPoly", pad[0], contact - PAD // 2, pad[1], contact + PAD // 2)
            sheet.add("Cont", *square(centre, contact, CONT))
            bottom = contact - CONT // 2 - ENDCAP
            half = PAD_M1_WIDTH // 2
            if net in self.routed:
                level = row.gate_nets.index(net)
                y = row.y + row.lower_track(level)
                sheet.add("Via1", *square(centre, y, VIA))
                sheet.add("Metal1", centre - half, bottom, centre + half, max(y + VIA_M1, bottom + PAD_M1_HEIGHT))
                self.tracks[net].append((y, centre))
            else:
                sheet.add("Metal1", centre - half, bottom, centre + half, bottom + PAD_M1_HEIGHT)

    # ------------------------------------------------ Metal2 tracks and Metal3 columns
    def plan_columns(self):
        levels = {net: sorted({y for y, _ in places}) for net, places in self.tracks.items()}
        self.columns = [net for net in levels if net not in self.ring_nets
                        and (len(levels[net]) > 1 or net in self.pins)]
        right = max(row.x + row.width for row in self.rows)
        self.column_x = {net: right + COLUMN_OFFSET + k * STEP for k, net in enumerate(self.columns)}

    def track_spans(self):
        """(net, y, left, right) of every track; ring nets still end at their last via."""
        spans = []
        for net, places in self.tracks.items():
            for y in sorted({y for y, _ in places}):
                xs = [x for level, x in places if level == y]
                left, right = min(xs) - VIA_M2, max(xs) + VIA_M2
                if net in self.column_x:
                    right = self.column_x[net] + VIA_M2
                if (right - left) * WIRE < M2_AREA:
                    right = left + up(M2_AREA // WIRE)
                spans.append((net, y, left, right))
        return spans

    def draw_tracks(self, spans, rings, top):
        sheet = self.sheet
        for net, y, left, right in spans:
            if net in self.ring_nets:
                ring_x = rings[net].left + TAP_WIDTH // 2
                sheet.add("Via1", *square(ring_x, y, VIA))
                left = ring_x - VIA_M2
            sheet.add("Metal2", left, y - WIRE // 2, right, y + WIRE // 2)
        for net in self.columns:
            x = self.column_x[net]
            levels = sorted({y for y, _ in self.tracks[net]})
            for y in levels:
                sheet.add("Via2", *square(x, y, VIA))
            high = top if net in self.pins else levels[-1] + VIA_M2
            sheet.add("Metal3", x - WIRE // 2, levels[0] - VIA_M2, x + WIRE // 2, high)
            if net in self.pins:
                self.labels.append(("Metal3", net, pya.Box(x - WIRE // 2, top - PIN_LENGTH, x + WIRE // 2, top)))

    # ------------------------------------------------ whole cell
    def draw(self):
        self.prepare()
        for row in self.rows:
            self.draw_row(row)
        self.plan_columns()
        spans = self.track_spans()

        core = Sheet()
        for layer in ("Activ", "GatPoly", "Metal1", "Metal3"):
            core.boxes[layer] = list(self.sheet.boxes.get(layer, []))
        for net, y, left, right in spans:
            core.add("Metal2", left, y - WIRE // 2, right, y + WIRE // 2)
        for net in self.columns:
            x = self.column_x[net]
            levels = sorted({y for y, _ in self.tracks[net]})
            core.add("Metal3", x - WIRE // 2, levels[0] - VIA_M2, x + WIRE // 2, levels[-1] + VIA_M2)
        for cell, x, y in self.instances:
            for layer in ("Activ", "GatPoly"):
                core.boxes[layer].append(cell.bbox_per_layer(self.layout.layer(*LAYERS[layer])).moved(x, y))
        inside = core.bbox(("Activ", "GatPoly", "Metal1", "Metal2", "Metal3"))

        # guard rings
        sheet = self.sheet
        rings = {}
        if self.pmos:
            implant = inside.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE)
            sheet.add("pSD", implant.left, implant.bottom, implant.right, implant.top)
            ntap = implant.enlarged(PSD_TAP, PSD_TAP)
            ring(sheet, ntap, with_implant=False)
            well = ntap.enlarged(TAP_WIDTH + NWELL_TAP, TAP_WIDTH + NWELL_TAP)
            sheet.add("NWell", well.left, well.bottom, well.right, well.top)
            ptap = well.enlarged(NWELL_PTAP, NWELL_PTAP)
            ring(sheet, ptap, with_implant=True)
            rings[self.bulk] = ntap.enlarged(TAP_WIDTH, TAP_WIDTH)
            rings[self.substrate] = ptap.enlarged(TAP_WIDTH, TAP_WIDTH)
            ties = pya.Region(ntap.enlarged(TAP_WIDTH, TAP_WIDTH)) - pya.Region(ntap)
        else:
            ptap = inside.enlarged(RING_MARGIN, RING_MARGIN)
            ring(sheet, ptap, with_implant=True)
            rings[self.substrate] = ptap.enlarged(TAP_WIDTH, TAP_WIDTH)
            ties = pya.Region(rings[self.substrate]) - pya.Region(ptap)
            for bottom in self.ties:
                ties.insert(self.draw_tie(ptap.left, bottom, ptap.right))
        outline = rings[self.substrate]
        self.draw_tracks(spans, rings, outline.top)
        self.check_latchup(core.region(("Activ",)), ties, outline)

        # pins
        middle = snap((outline.bottom + outline.top) // 2)
        for net in dict.fromkeys((self.bulk, self.substrate)):
            if net in self.pins:
                edge = rings[net].left
                self.labels.append(("Metal1", net, pya.Box(edge, middle - PIN_LENGTH, edge + TAP_WIDTH, middle + PIN_LENGTH)))
        named = {net for _, net, _ in self.labels}
        lone = [pin for pin in self.pins if pin not in named]
        if lone and outline.left + LONE_PIN_STEP * (len(lone) - 1) + LONE_PIN[0] > outline.right:
            raise PlanError(f"{len(lone)} pins reach no device ({', '.join(lone)}), more than the bottom ring holds")
        for number, pin in enumerate(lone):
            left = outline.left + LONE_PIN_STEP * number
            box = pya.Box(left, outline.bottom, left + LONE_PIN[0], outline.bottom + LONE_PIN[1])
            sheet.add("Metal2", box.left, box.bottom, box.right, box.top)
            self.labels.append(("Metal2", pin, box))
            print(f"note: pin {pin} reaches no device; drawn as a lone pin")
        return outline

    def draw_tie(self, left, bottom, right):
        """A contacted ptap strip across the ring, joined to its sides."""
        box = pya.Box(left, bottom, right, bottom + TAP_WIDTH)
        sheet = self.sheet
        sheet.add("Activ", box.left, box.bottom, box.right, box.top)
        sheet.add("Metal1", box.left, box.bottom, box.right, box.top)
        sheet.add("pSD", box.left, box.bottom - PSD_TAP, box.right, box.top + PSD_TAP)
        for x in even_points(left + TAP_PITCH, right - TAP_PITCH, TAP_PITCH):
            sheet.add("Cont", *square(x, box.center().y, CONT))
        return box

    def check_latchup(self, devices, ties, outline):
        """Stop where any part of a device's Activ lies farther from a tie than LU.a and LU.b allow.

        Sizing mode 0 grows each tie corner into an octagon whose corners lie
        on the round reach, so the grown ties stay inside it and a pass here
        is a pass of the rule.
        """
        far = devices - ties.sized(LATCHUP, LATCHUP, 0)
        if far.is_empty():
            return
        places = sorted((box.bottom, box.left) for box in (polygon.bbox() for polygon in far.each()))
        shown = ", ".join(f"({(x - outline.left) / 1000:g}, {(y - outline.bottom) / 1000:g})" for y, x in places[:3])
        raise PlanError(f"{len(places)} parts of device Activ lie over {LATCHUP / 1000:g} um from a substrate or well tie "
                        f"(LU.a, LU.b), from the lower left corners {shown} um; add a tie row between the rows there")

    def write(self, gds_path):
        layout = self.layout
        top = layout.create_cell(self.plan["cell"])
        outline = self.draw()
        for name, boxes in self.sheet.boxes.items():
            region = pya.Region()
            for box in boxes:
                region.insert(box)
            top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
        for cell, x, y in sorted(self.instances, key=lambda item: (item[2], item[1])):
            top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))
        write_labels(layout, top, self.labels)
        top.transform(pya.Trans(-outline.left, -outline.bottom))
        write_gds(layout, gds_path, self.plan["cell"])
        box = top.dbbox()
        print(f"{self.plan['cell']}: {box.width():.3f} x {box.height():.3f} um, "
              f"{len(self.instances)} units, {len(self.rows)} rows, {len(self.columns)} columns")


def main(plan_path, gds_path):
    plan = read_plan(plan_path)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    Drawer(plan, layout).write(gds_path)


# ---------------------------------------------------------------- entry
try:
    main(plan, gds)
except PlanError as error:
    sys.stderr.write(f"draw_rows: {error}\n")
    sys.exit(2)
except NameError as error:
    sys.stderr.write(f"draw_rows: run as klayout -zz -r draw_rows.py -rd plan=PLAN -rd gds=GDS ({error})\n")
    sys.exit(2)
