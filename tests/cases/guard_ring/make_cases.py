import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
THICK_GATE_OX = (44, 0)

TOP = "ring_test"

# two transistor groups, each an Activ strip with two gate fingers (um)
GROUPS = {
    "left": (2.0, 2.0, 6.0, 3.0),
    "right": (14.0, 2.0, 18.0, 3.0),
}

MARGIN = 1.0
PSD_ENCLOSURE = 0.03
CONT_SIZE = 0.16
CONT_ENCLOSURE = 0.07


def nm(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(nm(x1), nm(y1), nm(x2), nm(y2))


def draw_group(cell, layers, extent):
    x1, y1, x2, y2 = extent
    cell.shapes(layers[ACTIV]).insert(box(x1, y1, x2, y2))
    for offset in (1.0, 2.6):
        cell.shapes(layers[GATPOLY]).insert(
            box(x1 + offset, y1 - 0.4, x1 + offset + 0.4, y2 + 0.4))


def ring_boxes(x1, y1, x2, y2, width, gap, left_width=None):
    # four abutting sides as Magic writes them, with an optional cut in the right side
    middle = (y1 + y2) / 2
    sides = [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1 + width, x1 + (left_width or width), y2 - width),
    ]
    if gap > 0:
        sides.append((x2 - width, y1 + width, x2, middle))
        sides.append((x2 - width, middle + gap, x2, y2 - width))
    else:
        sides.append((x2 - width, y1 + width, x2, y2 - width))
    return sides


def make_layers(layout):
    return {spec: layout.layer(*spec)
            for spec in (ACTIV, GATPOLY, CONT, PSD, NWELL, METAL1, VIA1, METAL2, THICK_GATE_OX)}


def build(path, ring=True, ring_width=0.5, left_width=None, gap=0.0,
          groups=("left", "right"), ring_around=("left", "right"),
          transistors=True, contacts=True, metal=True, label="vss",
          label_datatype=25, via_tie=False, via=True, pplus=True, nwell=False,
          hierarchical=False, extra_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    layers = make_layers(layout)

    # transistors
    device_cell = top
    if hierarchical:
        device_cell = layout.create_cell("devices")
        top.insert(db.CellInstArray(device_cell.cell_index(), db.Trans()))
    if transistors:
        for name in groups:
            draw_group(device_cell, layers, GROUPS[name])

    # ring
    if ring:
        extents = [GROUPS[name] for name in ring_around]
        x1 = min(extent[0] for extent in extents) - MARGIN - ring_width
        y1 = min(extent[1] for extent in extents) - MARGIN - ring_width
        x2 = max(extent[2] for extent in extents) + MARGIN + ring_width
        y2 = max(extent[3] for extent in extents) + MARGIN + ring_width
        for side in ring_boxes(x1, y1, x2, y2, ring_width, gap, left_width):
            top.shapes(layers[ACTIV]).insert(box(*side))
        if pplus:
            for side in ring_boxes(x1 - PSD_ENCLOSURE, y1 - PSD_ENCLOSURE,
                                   x2 + PSD_ENCLOSURE, y2 + PSD_ENCLOSURE,
                                   ring_width + 2 * PSD_ENCLOSURE, 0.0):
                top.shapes(layers[PSD]).insert(box(*side))
        if nwell:
            top.shapes(layers[NWELL]).insert(box(x1 - 1, y1 - 1, x2 + 1, y2 + 1))

        # tie along the bottom side
        bottom = y1 + CONT_ENCLOSURE
        if contacts:
            x = x1 + 1.0
            while x + CONT_SIZE < x2 - 1.0:
                top.shapes(layers[CONT]).insert(box(x, bottom, x + CONT_SIZE, bottom + CONT_SIZE))
                x += 0.5
        if metal:
            strip = box(x1, y1, x2, y1 + ring_width)
            top.shapes(layers[METAL1]).insert(strip)
            label_layer, text_y = METAL1, y1 + CONT_ENCLOSURE
            if via_tie:
                top.shapes(layers[METAL2]).insert(box(x1, y1 - 2.0, x1 + 1.0, y1 + ring_width))
                if via:
                    top.shapes(layers[VIA1]).insert(box(x1 + 0.3, bottom, x1 + 0.49, bottom + 0.19))
                label_layer, text_y = METAL2, y1 - 1.0
            if label:
                layer = layout.layer(label_layer[0], label_datatype)
                top.shapes(layer).insert(db.Text(label, db.Trans(db.Vector(nm(x1 + 0.5), nm(text_y)))))

    if extra_top:
        layout.create_cell("spare")

    layout.write(str(path))
    return path


# thin-oxide group left and thick-oxide group right, each in its own ring as in
# pa2g45_main. Only the thin-oxide ring carries the vss label, and the
# thick-oxide ring reaches it over a Metal1 bridge along the bottom.
def build_pair(path, thin_ring=True, thick_ring=True, bridge=True,
               thick_oxide_x0=13.5, ring_width=0.5):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    layers = make_layers(layout)

    for name in ("left", "right"):
        draw_group(top, layers, GROUPS[name])
    x1, y1, x2, y2 = GROUPS["right"]
    top.shapes(layers[THICK_GATE_OX]).insert(box(thick_oxide_x0, y1 - 0.5, x2 + 0.5, y2 + 0.5))

    rings = {}
    for name, drawn in (("left", thin_ring), ("right", thick_ring)):
        x1, y1, x2, y2 = GROUPS[name]
        extent = (x1 - MARGIN - ring_width, y1 - MARGIN - ring_width,
                  x2 + MARGIN + ring_width, y2 + MARGIN + ring_width)
        rings[name] = extent
        if not drawn:
            continue
        x1, y1, x2, y2 = extent
        for side in ring_boxes(x1, y1, x2, y2, ring_width, 0.0):
            top.shapes(layers[ACTIV]).insert(box(*side))
        for side in ring_boxes(x1 - PSD_ENCLOSURE, y1 - PSD_ENCLOSURE, x2 + PSD_ENCLOSURE,
                               y2 + PSD_ENCLOSURE, ring_width + 2 * PSD_ENCLOSURE, 0.0):
            top.shapes(layers[PSD]).insert(box(*side))
        x = x1 + 1.0
        while x + CONT_SIZE < x2 - 1.0:
            top.shapes(layers[CONT]).insert(
                box(x, y1 + CONT_ENCLOSURE, x + CONT_SIZE, y1 + CONT_ENCLOSURE + CONT_SIZE))
            x += 0.5
        top.shapes(layers[METAL1]).insert(box(x1, y1, x2, y1 + ring_width))

    left_x1, left_y1 = rings["left"][0], rings["left"][1]
    top.shapes(layout.layer(METAL1[0], 25)).insert(
        db.Text("vss", db.Trans(db.Vector(nm(left_x1 + 0.5), nm(left_y1 + CONT_ENCLOSURE)))))
    if bridge:
        top.shapes(layers[METAL1]).insert(
            box(rings["left"][2] - ring_width, left_y1, rings["right"][0] + ring_width, left_y1 + ring_width))

    layout.write(str(path))
    return path
