# ----------------------------------------------------------------------------
# lef.py
# LEF abstract writer for drawn cells
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from . import LayoutError

# ---------------------------------------------------------------- kit layers
# (LEF name, GDS layer, GDS layer of the cut below)
METALS = [
    ("Metal1",    8,   6),
    ("Metal2",    10,  19),
    ("Metal3",    30,  29),
    ("Metal4",    50,  49),
    ("Metal5",    67,  66),
    ("TopMetal1", 126, 125),
    ("TopMetal2", 134, 133),
]
ACTIV, GATPOLY = (1, 0), (5, 0)
DRAWING, PIN, LABEL = 0, 2, 25

# ---------------------------------------------------------------- pin kinds
USES = {
    "VDD": "POWER",
    "VSS": "GROUND",
}
DIRECTIONS = {
    "IN":     "INPUT",
    "SEL300": "INPUT",
    "OUT":    "OUTPUT",
}


def micron(value):
    return f"{value / 1000:.3f}"


def rectangles(region):
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes, polygons = [], []
    for polygon in pieces.each():
        if polygon.is_box():
            box = polygon.bbox()
            boxes.append((box.bottom, box.left, box.top, box.right))
        else:
            polygons.append([(point.x, point.y) for point in polygon.each_point_hull()])
    return sorted(boxes), sorted(polygons)


def shape_lines(region, indent):
    boxes, polygons = rectangles(region)
    lines = [f"{indent}RECT {micron(l)} {micron(b)} {micron(r)} {micron(t)} ;" for b, l, t, r in boxes]
    lines += [f"{indent}POLYGON {' '.join(f'{micron(x)} {micron(y)}' for x, y in points)} ;" for points in polygons]
    return lines


# ---------------------------------------------------------------- reading
def read_cell(gds, cell):
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"GDS {gds} is missing; draw the layout first")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"GDS {gds} can't be read: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(cell):
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise LayoutError(f"GDS {gds} has no cell {cell}; its top cells are {tops}")
    return layout, layout.cell(cell)


def trace(layout, top):
    """Nets of the cell through diffusion, poly, contacts, metals and vias; wells conduct nothing."""
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ = tracer.make_layer(layout.layer(*ACTIV), "activ")
    poly = tracer.make_layer(layout.layer(*GATPOLY), "poly")
    diffusion = activ - poly
    tracer.register(diffusion, "diffusion")
    below = [poly, diffusion]
    for layer in below:
        tracer.connect(layer)
    metals = {}
    for name, number, cut_number in METALS:
        metal = tracer.make_layer(layout.layer(number, DRAWING), name)
        cut = tracer.make_layer(layout.layer(cut_number, DRAWING), f"cut{cut_number}")
        tracer.connect(metal)
        tracer.connect(cut)
        for layer in (*below, metal):
            tracer.connect(cut, layer)
        metals[name] = metal
        below = [metal]
    tracer.extract_netlist()
    return tracer, metals


def labels(layout, top):
    """{text: [(metal name, point)]} of the texts on metal in the top cell."""
    numbers = {number: name for name, number, _ in METALS}
    found = {}
    for index in sorted(layout.layer_indexes()):
        info = layout.get_info(index)
        if info.layer not in numbers or info.datatype not in (DRAWING, PIN, LABEL):
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.setdefault(text.string, []).append((numbers[info.layer], db.Point(text.x, text.y)))
    return found


# ---------------------------------------------------------------- writing
def write_lef(gds: Path, cell: str, pins: list[str], lef: Path) -> None:
    layout, top = read_cell(gds, cell)
    tracer, metals = trace(layout, top)
    texts = labels(layout, top)

    ports = {}
    for pin in pins:
        if pin not in texts:
            raise LayoutError(f"pin {pin} has no label on metal in cell {cell} of {gds}")
        shapes = {}
        for metal, point in texts[pin]:
            net = tracer.probe_net(metals[metal], point)
            if net is None:
                raise LayoutError(f"the label {pin} at ({point.x / 1000:g}, {point.y / 1000:g}) lies on no {metal} shape in cell {cell}")
            shapes.setdefault(metal, db.Region())
            shapes[metal] += tracer.shapes_of_net(net, metals[metal], True)
        ports[pin] = shapes

    drawn = {name: db.Region(top.begin_shapes_rec(layout.layer(number, DRAWING))) for name, number, _ in METALS}

    box = top.bbox()
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {micron(-box.left)} {micron(-box.bottom)} ;",
        f"  FOREIGN {cell} 0.000 0.000 ;",
        f"  SIZE {micron(box.width())} BY {micron(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for pin in pins:
        lines += [f"  PIN {pin}", f"    DIRECTION {DIRECTIONS.get(pin, 'INOUT')} ;", f"    USE {USES.get(pin, 'SIGNAL')} ;", "    PORT"]
        for name, _, _ in METALS:
            if name in ports[pin]:
                lines += [f"      LAYER {name} ;", *shape_lines(ports[pin][name], "        ")]
        lines += ["    END", f"  END {pin}"]

    # every other metal, Metal1 to the highest used
    hidden = []
    for name, _, _ in METALS:
        covered = sum((ports[pin].get(name, db.Region()) for pin in pins), db.Region())
        rest = drawn[name] - covered
        if not rest.is_empty():
            hidden += [f"    LAYER {name} ;", *shape_lines(rest, "      ")]
    if hidden:
        lines += ["  OBS", *hidden, "  END"]
    lines += [f"END {cell}", "", "END LIBRARY", ""]

    lef = Path(lef)
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text("\n".join(lines))
