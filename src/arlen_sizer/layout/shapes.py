# ----------------------------------------------------------------------------
# shapes.py
# Layers, contact rows and tap rings of both drawers
# ----------------------------------------------------------------------------

import os

import pya

# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "pSD":     (14, 0),
    "NWell":   (31, 0),
    "Metal1":  (8, 0),
    "Via1":    (19, 0),
    "Metal2":  (10, 0),
    "Via2":    (29, 0),
    "Metal3":  (30, 0),
}
PIN_PURPOSE, LABEL_PURPOSE = 2, 25

# ---------------------------------------------------------------- rules in nm
GRID       = 5
CONT       = 160
PSD_TAP    = 30
TAP_WIDTH  = 300
TAP_PITCH  = 360


def square(x, y, size):
    half = size // 2
    return x - half, y - half, x + half, y + half


def even_points(start, stop, pitch):
    count = max(1, (stop - start) // pitch + 1)
    first = start + ((stop - start) - (count - 1) * pitch) // 2
    first -= first % GRID
    return [first + k * pitch for k in range(count)]


def ring(sheet, inner, with_implant):
    """A contacted tap ring of TAP_WIDTH around the box inner, with pSD for a ptap."""
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    sides = [
        (outer.left, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.top, outer.right, outer.top),
        (outer.left, inner.bottom, inner.left, inner.top),
        (inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        sheet.add("Activ", *side)
        sheet.add("Metal1", *side)
        if with_implant:
            sheet.add("pSD", side[0] - PSD_TAP, side[1] - PSD_TAP, side[2] + PSD_TAP, side[3] + PSD_TAP)
    half = TAP_WIDTH // 2
    low, high = outer.bottom + half, outer.top - half
    left, right = outer.left + half, outer.right - half
    for x in even_points(left, right, TAP_PITCH):
        for y in (low, high):
            sheet.add("Cont", *square(x, y, CONT))
    for y in even_points(low + TAP_PITCH, high - TAP_PITCH, TAP_PITCH):
        for x in (left, right):
            sheet.add("Cont", *square(x, y, CONT))


# ---------------------------------------------------------------- output
def write_labels(layout, top, labels):
    """Pin boxes and label texts of (metal, net, box) on the pin and label purposes."""
    for layer, net, box in labels:
        number = LAYERS[layer][0]
        top.shapes(layout.layer(number, PIN_PURPOSE)).insert(box)
        top.shapes(layout.layer(number, LABEL_PURPOSE)).insert(pya.Text(net, pya.Trans(box.center().x, box.center().y)))


def write_gds(layout, path, name):
    """GDS without timestamps, written aside and moved in place, so a failed run leaves none."""
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = name
    partial = path + ".part"
    layout.write(partial, options)
    os.replace(partial, path)
