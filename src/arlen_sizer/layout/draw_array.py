# ----------------------------------------------------------------------------
# draw_array.py
# KLayout drawing of a unit-transistor array floorplan
# ----------------------------------------------------------------------------

import json
import os
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field

import pya

# the shared module lies beside this script, which klayout runs by path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import CONT, LAYERS, PSD_TAP, TAP_WIDTH, ring, write_gds, write_labels  # noqa: E402

# ---------------------------------------------------------------- unit geometry
# Measured on the kit's pmos PCell with w=0.15u l=1u ng=1; checked at run time.
PITCH   = 1440
HEAD    = 300
UNIT    = 1740
GATE    = (370, 1370)
GATE_Y  = (-105, 405)
CENTRE  = 870

# ---------------------------------------------------------------- rules in nm
ACTIV_SPACE    = 210
POLY_SPACE     = 180
POLY_ACTIV     = 70
CONT_SPACE     = 180
M1_SPACE       = 180
VIA            = 190
M2_SPACE       = 210
PSD_ENCLOSURE  = 180
NWELL_TAP      = 240
NWELL_PTAP     = 240
SEGMENT_GAP    = 300
PIN_LENGTH     = 500
LONE_PIN       = (800, 300)
LONE_PIN_STEP  = 1200

# ---------------------------------------------------------------- row zones
# Row coordinates put a unit's contact heads at y 0..300.
BAR       = (370, 740)
BAR_CONT  = (510, 670)
STRIP     = (460, 720)
HEAD_M1   = (-100, 280)
PAD_POLY  = -370
PAD_CONT  = (-300, -140)
PAD_M1    = ((710, 1030), (-380, -60))
PAD_VIA   = (-315, -125)
PAD_EXIT  = (-340, -100)
HEAD_VIA  = (55, 245)
TRACK     = (-445, -205)
TRACK_STEP = 450
WIRE      = 240
LANDING   = 400

STACKING = [
    ("Activ", "Activ", ACTIV_SPACE),
    ("GatPoly", "GatPoly", POLY_SPACE),
    ("GatPoly", "Activ", POLY_ACTIV),
    ("Activ", "GatPoly", POLY_ACTIV),
    ("Cont", "Cont", CONT_SPACE),
    ("Metal1", "Metal1", M1_SPACE),
    ("Metal2", "Metal2", M2_SPACE),
]


class PlanError(Exception):
    pass


# ---------------------------------------------------------------- sheets of boxes
class Sheet:
    def __init__(self):
        self.boxes = defaultdict(list)
        self.units = []

    def add(self, layer, left, bottom, right, top):
        self.boxes[layer].append(pya.Box(left, bottom, right, top))

    def extend(self, other, dx=0, dy=0):
        for layer, boxes in other.boxes.items():
            self.boxes[layer] += [box.moved(dx, dy) for box in boxes]
        self.units += [(x + dx, y + dy, flip) for x, y, flip in other.units]

    def flipped(self):
        mirrored = Sheet()
        for layer, boxes in self.boxes.items():
            mirrored.boxes[layer] = [pya.Box(b.left, HEAD - b.top, b.right, HEAD - b.bottom) for b in boxes]
        mirrored.units = [(x, y, not flip) for x, y, flip in self.units]
        return mirrored


def via_box(x, y):
    half = VIA // 2
    return x - half, y - half, x + half, y + half


# ---------------------------------------------------------------- floorplan
@dataclass
class Head:
    net: str
    x: int
    row: int
    segment: int
    index: int
    end: str = ""


@dataclass
class Segment:
    diffusions: list
    gates: list
    x: int = 0

    @property
    def width(self):
        return PITCH * len(self.gates) + HEAD


@dataclass
class Row:
    name: str
    segments: list
    x: int = 0
    y: int = 0
    main: str = ""
    flip: bool = False
    strip: tuple = ()
    heads: list = field(default_factory=list)

    @property
    def width(self):
        return self.segments[-1].x + self.segments[-1].width


def read_plan(path):
    try:
        with open(path) as handle:
            plan = json.load(handle)
    except OSError as error:
        raise PlanError(f"floorplan {path} can't be read: {error.strerror}")
    except json.JSONDecodeError as error:
        raise PlanError(f"floorplan {path} is not JSON: {error}")
    for key in ("cell", "unit", "well", "substrate", "pins", "rows"):
        if key not in plan:
            raise PlanError(f"floorplan {path} has no '{key}'")
    for key in ("model", "w", "l"):
        if key not in plan["unit"]:
            raise PlanError(f"floorplan {path} gives no unit {key}")
    if not plan["rows"]:
        raise PlanError(f"floorplan {path} has no rows")
    for row in plan["rows"]:
        if not row.get("segments"):
            raise PlanError(f"row {row.get('name')} has no segments")
        for segment in row["segments"]:
            gates, diffusions = segment.get("gates", []), segment.get("diffusions", [])
            if not gates or len(diffusions) != len(gates) + 1:
                raise PlanError(f"row {row['name']}: a segment of {len(gates)} gates needs {len(gates) + 1} diffusions, not {len(diffusions)}")
    return plan


def build_rows(plan):
    supply = plan["well"]
    rows = []
    for number, entry in enumerate(plan["rows"]):
        segments = [Segment(list(s["diffusions"]), list(s["gates"])) for s in entry["segments"]]
        x = 0
        for segment in segments:
            segment.x = x
            x += segment.width + SEGMENT_GAP
        signal = Counter(net for s in segments for net in s.gates if net != supply)
        main = signal.most_common(1)[0][0] if signal else supply
        rows.append(Row(entry["name"], segments, main=main))

    # align rows on the head grid of the widest row, centred
    widest = max(rows, key=lambda row: row.width)
    reference = max(widest.segments, key=lambda s: len(s.gates)).x
    for row in rows:
        longest = max(row.segments, key=lambda s: len(s.gates))
        start = (widest.width - row.width) // 2 + longest.x
        start = reference + PITCH * round((start - reference) / PITCH)
        row.x = start - longest.x
        if row.x < 0 or row.x + row.width > widest.width:
            raise PlanError(f"row {row.name} does not fit beside row {widest.name} on the head grid")

    rows[0].flip = rows[0].main == supply
    for number, row in enumerate(rows):
        for s_index, segment in enumerate(row.segments):
            last = len(segment.diffusions) - 1
            for index, net in enumerate(segment.diffusions):
                end = "left" if index == 0 else "right" if index == last else ""
                row.heads.append(Head(net, row.x + segment.x + PITCH * index, number, s_index, index, end))
    return rows


def is_island(segment, supply):
    return len(segment.gates) == 1 and set(segment.gates + segment.diffusions) == {supply}


# ---------------------------------------------------------------- kit unit
def make_unit(layout, unit):
    params = {"model": unit["model"], "w": unit["w"], "l": unit["l"], "ng": "1"}
    cell = layout.create_cell("pmos", "SG13_dev", params)
    if cell is None:
        raise PlanError("the kit's SG13_dev library is not loaded; KLAYOUT_PATH must name the kit's klayout folder")
    activ = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"])))
    poly = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"])))
    found = (activ.bbox(), poly.bbox())
    wanted = (pya.Box(0, 0, UNIT, HEAD), pya.Box(GATE[0], GATE_Y[0], GATE[1], GATE_Y[1]))
    if found != wanted:
        raise PlanError(f"the pmos PCell for {params} draws Activ {found[0]} and GatPoly {found[1]}, "
                        f"where this script expects {wanted[0]} and {wanted[1]}")
    return cell


# ---------------------------------------------------------------- one row
class RowDrawer:
    def __init__(self, rows, number, plan, counts):
        self.rows, self.number, self.row = rows, number, rows[number]
        self.supply, self.pins, self.counts = plan["well"], plan["pins"], counts
        self.sheet = Sheet()
        self.head_bottom = {}
        self.exits = []
        self.stubs = []
        self.links = []
        self.tracks = []
        self.ring_bridges = []

    def local(self, x):
        return x - self.row.x

    def draw(self):
        row, sheet = self.row, self.sheet
        for segment in row.segments:
            for k in range(len(segment.gates)):
                sheet.units.append((segment.x + PITCH * k, 0, False))
        if row.main == self.supply:
            self.draw_dummy_row()
        else:
            self.draw_signal_row()
        self.draw_heads()
        return sheet.flipped() if row.flip else sheet

    # ------------------------------------------------ gates
    def bar(self, segment, first, last):
        left, right = segment.x + PITCH * first, segment.x + PITCH * last
        self.sheet.add("GatPoly", left + GATE[0], BAR[0], right + GATE[1], BAR[1])
        for k in range(first, last + 1):
            centre = segment.x + PITCH * k + CENTRE
            self.sheet.add("Cont", centre - CONT // 2, BAR_CONT[0], centre + CONT // 2, BAR_CONT[1])

    def pad(self, segment, k):
        unit = segment.x + PITCH * k
        centre = unit + CENTRE
        self.sheet.add("GatPoly", unit + GATE[0], PAD_POLY, unit + GATE[1], GATE_Y[0])
        self.sheet.add("Cont", centre - CONT // 2, PAD_CONT[0], centre + CONT // 2, PAD_CONT[1])
        self.sheet.add("Metal1", unit + PAD_M1[0][0], PAD_M1[1][0], unit + PAD_M1[0][1], PAD_M1[1][1])
        return centre

    def draw_dummy_row(self):
        for segment in self.row.segments:
            self.bar(segment, 0, len(segment.gates) - 1)
            self.sheet.add("Metal1", segment.x, STRIP[0], segment.x + segment.width, STRIP[1])
        self.row.strip = STRIP
        self.ring_bridges.append(("strip", STRIP))

    def draw_signal_row(self):
        row, sheet, supply = self.row, self.sheet, self.supply
        contacts = []
        for s_index, segment in enumerate(row.segments):
            if is_island(segment, supply):
                if s_index not in (0, len(row.segments) - 1):
                    raise PlanError(f"row {row.name}: a shorted island inside the row can't reach the ring")
                self.bar(segment, 0, 0)
                sheet.add("Metal1", segment.x, STRIP[0], segment.x + segment.width, STRIP[1])
                side = "left" if s_index == 0 else "right"
                self.ring_bridges.append((side, segment.x if side == "left" else segment.x + segment.width))
                continue
            k = 0
            while k < len(segment.gates):
                net = segment.gates[k]
                if net == row.main:
                    last = k
                    while last + 1 < len(segment.gates) and segment.gates[last + 1] == net:
                        last += 1
                    self.bar(segment, k, last)
                    contacts += [segment.x + PITCH * j + CENTRE for j in range(k, last + 1)]
                    k = last + 1
                    continue
                if net == supply:
                    if segment.diffusions[k] != supply or segment.diffusions[k + 1] != supply:
                        raise PlanError(f"row {row.name}: the shorted dummy at gate {k} sits on a signal diffusion")
                    self.pad(segment, k)
                    unit = segment.x + PITCH * k
                    sheet.add("Metal1", unit, PAD_M1[1][0], unit + UNIT, PAD_M1[1][1])
                    self.head_bottom[(id(segment), k)] = PAD_M1[1][0]
                    self.head_bottom[(id(segment), k + 1)] = PAD_M1[1][0]
                elif net in self.pins:
                    centre = self.pad(segment, k)
                    sheet.add("Via1", *via_box(centre, sum(PAD_VIA) // 2))
                    self.exits.append(("Metal2", PAD_EXIT, centre - VIA // 2 - 50, net))
                else:
                    raise PlanError(f"row {row.name}: gate net {net} is neither the row's gate net, the supply nor a pin")
                k += 1
        main_heads = [h.x - row.x for h in row.heads if h.net == row.main]
        reach = VIA // 2 + 55
        left = min([c - reach for c in contacts] + main_heads)
        right = max([c + reach for c in contacts] + [x + HEAD for x in main_heads])
        sheet.add("Metal1", left, STRIP[0], right, STRIP[1])
        row.strip = (left, right)

    # ------------------------------------------------ heads
    def draw_heads(self):
        row, supply = self.row, self.supply
        islands = [is_island(s, supply) for s in row.segments]
        track_nets = []
        for head in row.heads:
            segment = row.segments[head.segment]
            x = head.x - row.x
            bottom, top = self.head_bottom.get((id(segment), head.index), HEAD_M1[0]), HEAD_M1[1]
            if row.main == supply or islands[head.segment]:
                top = STRIP[1]
            elif head.net == row.main:
                top = STRIP[1]
            elif head.net == supply:
                neighbour = head.segment + (-1 if head.end == "left" else 1)
                if head.end and 0 <= neighbour < len(row.segments) and islands[neighbour]:
                    edge = row.segments[neighbour].x + (row.segments[neighbour].width if head.end == "left" else 0)
                    self.sheet.add("Metal1", min(x, edge - HEAD), 20, max(x + HEAD, edge + HEAD), HEAD_M1[1])
                else:
                    self.stubs.append(head)
            elif self.counts[head.net] == 1 and head.net in self.pins:
                if not head.end:
                    raise PlanError(f"pin {head.net} lies inside row {row.name}; it must end a segment")
                self.sheet.add("Via1", *via_box(x + HEAD // 2, HEAD // 2))
                self.exits.append(("Metal2", (HEAD // 2 - WIRE // 2, HEAD // 2 + WIRE // 2), x + HEAD_VIA[0] - 50, head.net))
            elif self.counts[head.net] == 1:
                pass
            elif self.linked(head):
                pass
            else:
                if head.net not in track_nets:
                    track_nets.append(head.net)
                level = track_nets.index(head.net)
                low = TRACK[0] - level * TRACK_STEP
                centre = (low + TRACK[1] - level * TRACK_STEP) // 2
                self.sheet.add("Via1", *via_box(x + HEAD // 2, centre))
                bottom = min(bottom, centre - VIA // 2 - 10)
                self.tracks.append((head.net, level, x))
            self.sheet.add("Metal1", x, bottom, x + HEAD, top)
        for net in track_nets:
            places = [x for name, level, x in self.tracks if name == net]
            level = track_nets.index(net)
            others = [h for r in self.rows if r is not row for h in r.heads if h.net == net]
            if others:
                raise PlanError(f"net {net} spans rows {row.name} and {self.rows[others[0].row].name} away from their ends")
            low, high = TRACK[0] - level * TRACK_STEP, TRACK[1] - level * TRACK_STEP
            self.sheet.add("Metal2", min(places) + HEAD_VIA[0] - 50, low, max(places) + HEAD_VIA[1] + 50, high)

    def linked(self, head):
        if not head.end or self.counts[head.net] != 2:
            return False
        for other_row in (self.number - 1, self.number + 1):
            if 0 <= other_row < len(self.rows):
                for other in self.rows[other_row].heads:
                    if other.net == head.net and other.x == head.x and other.end:
                        if other_row > self.number:
                            self.links.append((head, other))
                        return True
        return False


# ---------------------------------------------------------------- gate spine
def place_spine(rows, sheets, supply):
    """The column of the Metal3 spine that joins the gate strips, with its landings drawn into the rows."""
    spine_rows = [n for n, row in enumerate(rows) if row.main != supply]
    if not spine_rows:
        return None, []
    nets = {rows[n].main for n in spine_rows}
    if len(nets) > 1:
        raise PlanError(f"rows are gated by several nets ({', '.join(sorted(nets))}); one spine joins one net")
    columns = None
    for n in spine_rows:
        row = rows[n]
        here = {row.x + s.x + PITCH * k + CENTRE for s in row.segments for k, net in enumerate(s.gates) if net == row.main}
        columns = here if columns is None else columns & here
    if not columns:
        raise PlanError(f"no gate column of net {rows[spine_rows[0]].main} is common to rows {', '.join(rows[n].name for n in spine_rows)}")

    def crowded(column):
        reach = LANDING // 2 + M2_SPACE
        for n in spine_rows:
            for other in (n - 1, n + 1):
                if 0 <= other < len(rows):
                    for box in sheets[other].boxes.get("Metal2", []):
                        if box.left + rows[other].x < column + reach and column - reach < box.right + rows[other].x:
                            return True
        return False

    middle = max(row.x + row.width for row in rows) // 2
    spine = min(sorted(columns), key=lambda c: (crowded(c), abs(c - middle), c))
    level = sum(STRIP) // 2
    for n in spine_rows:
        x = spine - rows[n].x
        sheets[n].add("Via1", *via_box(x, level))
        sheets[n].add("Metal2", x - LANDING // 2, level - LANDING // 2, x + LANDING // 2, level + LANDING // 2)
        sheets[n].add("Via2", *via_box(x, level))
    return spine, [rows[n] for n in spine_rows]


# ---------------------------------------------------------------- stacking
def spacing_offset(lower, upper, shift):
    """The least step from the lower row to the upper one; shift is the upper row's x less the lower row's."""
    needed = 0
    for below, above, space in STACKING:
        for a in lower.boxes.get(below, []):
            for b in upper.boxes.get(above, []):
                if a.left - space < b.right + shift and b.left + shift < a.right + space:
                    needed = max(needed, a.top + space - b.bottom)
    return -(-needed // 10) * 10


def footprint(sheet, unit_boxes):
    measured = Sheet()
    measured.extend(sheet)
    for x, y, flip in sheet.units:
        for layer, box in unit_boxes.items():
            shape = pya.Box(box.left, HEAD - box.top, box.right, HEAD - box.bottom) if flip else box
            measured.boxes[layer].append(shape.moved(x, y))
    return measured


# ---------------------------------------------------------------- whole array
def draw(plan_path, gds_path):
    plan = read_plan(plan_path)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(plan["cell"])
    unit = make_unit(layout, plan["unit"])
    unit_boxes = {name: pya.Region(unit.begin_shapes_rec(layout.layer(*LAYERS[name]))).bbox()
                  for name in ("Activ", "GatPoly", "Cont", "Metal1")}

    rows = build_rows(plan)
    supply = plan["well"]
    counts = Counter(h.net for row in rows for h in row.heads)
    for row in rows:
        for segment in row.segments:
            counts.update(segment.gates)

    # rows, bottom to top
    drawers = [RowDrawer(rows, n, plan, counts) for n in range(len(rows))]
    sheets = [drawer.draw() for drawer in drawers]
    spine, spine_rows = place_spine(rows, sheets, supply)
    y = 0
    for n, row in enumerate(rows):
        if n:
            step = spacing_offset(footprint(sheets[n - 1], unit_boxes), footprint(sheets[n], unit_boxes), row.x - rows[n - 1].x)
            print(f"  {rows[n - 1].name} to {row.name}: {step} nm")
            y += step
        row.y = y
    array = Sheet()
    for row, sheet in zip(rows, sheets):
        array.extend(sheet, row.x, row.y)

    # links between row ends
    for drawer in drawers:
        for lower, upper in drawer.links:
            array.add("Metal1", lower.x, rows[lower.row].y, lower.x + HEAD, rows[upper.row].y + HEAD_M1[1])

    # supply stubs to the dummy row above
    for drawer in drawers:
        for head in drawer.stubs:
            target = next((n for n in (head.row + 1, head.row - 1) if 0 <= n < len(rows) and rows[n].main == supply
                           and any(h.x == head.x for h in rows[n].heads)), None)
            if target is None:
                raise PlanError(f"the {supply} head at {head.x / 1000:g} um in row {rows[head.row].name} has no dummy row above or below to tie to")
            ends = sorted([rows[head.row].y, rows[target].y])
            for level in ends:
                array.add("Via1", *via_box(head.x + HEAD // 2, level + HEAD // 2))
            array.add("Metal2", head.x + HEAD // 2 - WIRE // 2, ends[0] + HEAD_VIA[0] - 50,
                      head.x + HEAD // 2 + WIRE // 2, ends[1] + HEAD_VIA[1] + 50)
    if spine is not None:
        spine_bottom = min(row.y for row in spine_rows) + sum(STRIP) // 2 - VIA // 2 - 50

    # well, implant and rings
    core = pya.Region()
    for name in ("Activ", "GatPoly"):
        for box in footprint(array, unit_boxes).boxes.get(name, []):
            core.insert(box)
    implant = core.bbox().enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE)
    array.add("pSD", implant.left, implant.bottom, implant.right, implant.top)
    ntap = implant.enlarged(PSD_TAP, PSD_TAP)
    ring(array, ntap, with_implant=False)
    well = ntap.enlarged(TAP_WIDTH + NWELL_TAP, TAP_WIDTH + NWELL_TAP)
    array.add("NWell", well.left, well.bottom, well.right, well.top)
    ptap = well.enlarged(NWELL_PTAP, NWELL_PTAP)
    ring(array, ptap, with_implant=True)
    outline = ptap.enlarged(TAP_WIDTH + PSD_TAP, TAP_WIDTH + PSD_TAP)

    # dummy rows and islands onto the ntap ring
    for drawer, row in zip(drawers, rows):
        for kind, value in drawer.ring_bridges:
            if kind == "strip":
                band = (row.y + (HEAD - STRIP[1] if row.flip else STRIP[0]), row.y + (HEAD - STRIP[0] if row.flip else STRIP[1]))
                array.add("Metal1", ntap.left, band[0], row.x, band[1])
                array.add("Metal1", row.x + row.width, band[0], ntap.right, band[1])
            elif kind == "left":
                array.add("Metal1", ntap.left, row.y + 20, row.x + value + HEAD, row.y + HEAD_M1[1])
            else:
                array.add("Metal1", row.x + value - HEAD, row.y + 20, ntap.right, row.y + HEAD_M1[1])

    # ports
    labels = []
    for drawer, row in zip(drawers, rows):
        for layer, band, start, net in drawer.exits:
            low, high = row.y + band[0], row.y + band[1]
            start += row.x
            edge = outline.right if start > (outline.left + outline.right) // 2 else outline.left
            array.add(layer, min(start, edge), low, max(start, edge), high)
            tip = (edge - PIN_LENGTH, edge) if edge == outline.right else (edge, edge + PIN_LENGTH)
            labels.append((layer, net, pya.Box(tip[0], low, tip[1], high)))
    if spine is not None:
        array.add("Metal3", spine - WIRE // 2, spine_bottom, spine + WIRE // 2, outline.top)
        labels.append(("Metal3", spine_rows[0].main, pya.Box(spine - WIRE // 2, outline.top - PIN_LENGTH, spine + WIRE // 2, outline.top)))
    middle = (outline.bottom + outline.top) // 2
    labels.append(("Metal1", supply, pya.Box(ntap.left - TAP_WIDTH, middle - PIN_LENGTH, ntap.left, middle + PIN_LENGTH)))
    labels.append(("Metal1", plan["substrate"], pya.Box(ptap.left - TAP_WIDTH, middle - PIN_LENGTH, ptap.left, middle + PIN_LENGTH)))
    # a port that reaches no device keeps a lone pin on the bottom ring
    named = {net for _, net, _ in labels}
    lone = [pin for pin in plan["pins"] if pin not in named]
    for number, pin in enumerate(lone):
        left = outline.left + LONE_PIN_STEP * number
        box = pya.Box(left, ptap.bottom - TAP_WIDTH, left + LONE_PIN[0], ptap.bottom - TAP_WIDTH + LONE_PIN[1])
        array.add("Metal2", box.left, box.bottom, box.right, box.top)
        labels.append(("Metal2", pin, box))
        print(f"note: pin {pin} reaches no device; drawn as a lone pin")

    # write the cell
    for name, boxes in array.boxes.items():
        target = top.shapes(layout.layer(*LAYERS[name]))
        region = pya.Region()
        for box in boxes:
            region.insert(box)
        target.insert(region.merged())
    for x, y, flip in sorted(array.units):
        move = pya.Trans(pya.Trans.M0, x, y + HEAD) if flip else pya.Trans(x, y)
        top.insert(pya.CellInstArray(unit.cell_index(), move))
    write_labels(layout, top, labels)
    top.transform(pya.Trans(-outline.left, -outline.bottom))
    write_gds(layout, gds_path, plan["cell"])
    box = top.dbbox()
    print(f"{plan['cell']}: {box.width():.3f} x {box.height():.3f} um, {len(array.units)} units, {len(rows)} rows")


# ---------------------------------------------------------------- entry
try:
    draw(plan, gds)
except PlanError as error:
    sys.stderr.write(f"draw_array: {error}\n")
    sys.exit(2)
except NameError as error:
    sys.stderr.write(f"draw_array: run as klayout -zz -r draw_array.py -rd plan=PLAN -rd gds=GDS ({error})\n")
    sys.exit(2)
