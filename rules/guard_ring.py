#!/usr/bin/env python3
import argparse
import os
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"guard ring: FAIL klayout.db not importable ({error})")
    sys.exit(2)

# SG13G2 GDS layers as the kit's layer table gives them. Magic writes the
# taps of both oxides (psd and hvpsd) as Activ under pSD.
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_GATE_OX = (44, 0)

# metal stack from Metal1 up: drawing layer, via to the metal above
METALS = [
    ("Metal1", 8, (19, 0)),
    ("Metal2", 10, (29, 0)),
    ("Metal3", 30, (49, 0)),
    ("Metal4", 50, (66, 0)),
    ("Metal5", 67, (125, 0)),
    ("TopMetal1", 126, (133, 0)),
    ("TopMetal2", 134, None),
]

# labels on drawing, pin and text datatypes all name the metal net
LABEL_DATATYPES = (0, 2, 25)

GROUND_NAME = "vss"

# one row of contacts needs Cnt.a + 2 * Cnt.c = 0.16 + 2 * 0.07 um
MIN_RING_WIDTH = 0.30

# geometry is worked at twice the database resolution so that the opening
# used for the width test keeps a ring of exactly the minimum width and
# drops a ring one database unit narrower
SCALE = 2


class CheckError(Exception):
    pass


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        message = str(error).split(" in Layout.read")[0]
        raise CheckError(f"cannot read GDS {path} ({message})")
    return layout


def find_top(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"top cell {name} not in GDS")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise CheckError("GDS holds no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"GDS has several top cells ({names}), give --top")
    return tops[0]


class Flat:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.scale = db.ICplxTrans(float(SCALE))

    def region(self, spec):
        index = self.layout.find_layer(spec[0], spec[1])
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        return region.transformed(self.scale).merged()

    def labels(self, layer):
        texts = db.Texts()
        for datatype in LABEL_DATATYPES:
            index = self.layout.find_layer(layer, datatype)
            if index is not None:
                texts += db.Texts(self.cell.begin_shapes_rec(index))
        return texts.transformed(self.scale)

    def to_um(self, point):
        return (point.x * self.layout.dbu / SCALE,
                point.y * self.layout.dbu / SCALE)


def opening(region, width):
    half = width // 2 - 1
    return region.sized(-half).sized(half) & region


def enclosed_area(rings):
    hulls = db.Region()
    for polygon in rings.each():
        hulls.insert(db.Polygon(list(polygon.each_point_hull())))
    return hulls - rings


def label_names(texts):
    return sorted({text.string for text in texts.each()})


# region walk from the ring's Metal1 through vias and metals until no shape joins
class MetalNet:
    def __init__(self, flat):
        self.metals = [flat.region((layer, 0)) for _, layer, _ in METALS]
        self.vias = [flat.region(via) if via else db.Region()
                     for _, _, via in METALS]
        self.labels = [flat.labels(layer) for _, layer, _ in METALS]

    def walk(self, metal1):
        net = [db.Region() for _ in METALS]
        net[0] = metal1
        changed = True
        while changed:
            changed = False
            for level in range(len(METALS) - 1):
                for source, target in ((level, level + 1), (level + 1, level)):
                    cuts = self.vias[level].overlapping(net[source])
                    reached = self.metals[target].overlapping(cuts)
                    grown = (net[target] + reached).merged()
                    if grown.count() > net[target].count():
                        net[target] = grown
                        changed = True

        names = set()
        for level, shapes in enumerate(net):
            names.update(label_names(self.labels[level].interacting(shapes)))
        return names


def tie_status(ring, contacts, metal_net):
    ring_region = db.Region(ring)
    cuts = contacts & ring_region
    if cuts.is_empty():
        return "no Cont on the ring"
    metal1 = metal_net.metals[0].overlapping(cuts)
    if metal1.is_empty():
        return "no Metal1 on its Cont"
    names = metal_net.walk(metal1)
    if any(name.lower() == GROUND_NAME for name in names):
        return None
    if names:
        return "its metal net is labelled " + ", ".join(sorted(names))
    return "its metal net carries no label"


def check(layout, cell):
    flat = Flat(layout, cell)
    activ = flat.region(ACTIV)
    gatpoly = flat.region(GATPOLY)

    gates = (activ & gatpoly).merged()
    if gates.is_empty():
        raise CheckError(f"no transistors (GatPoly over Activ) in {cell.name}")
    total = gates.count()
    thick_oxide = flat.region(THICK_GATE_OX)

    def oxides(region):
        thick = region.overlapping(thick_oxide).count()
        counts = [(region.count() - thick, "thin-oxide"), (thick, "thick-oxide")]
        return ", ".join(f"{count} {kind}" for count, kind in counts if count)

    # p+ ring candidates. GatPoly is cut out because poly across the ring
    # forms a channel there and breaks the loop electrically.
    pplus = ((activ & flat.region(PSD)) - flat.region(NWELL) - gatpoly).merged()
    width = int(round(MIN_RING_WIDTH / layout.dbu)) * SCALE
    wide = opening(pplus, width).merged()

    contacts = flat.region(CONT)
    metal_net = MetalNet(flat)
    tied = db.Region()
    untied = []
    for ring in wide.each():
        parent = next(pplus.interacting(db.Region(ring)).each())
        status = tie_status(parent, contacts, metal_net)
        if status is None:
            tied.insert(ring)
        else:
            untied.append((db.Region(ring), status))

    inside_any = gates.inside(enclosed_area(pplus))
    inside_wide = gates.inside(enclosed_area(wide))
    inside_tied = gates.inside(enclosed_area(tied.merged()))

    failures = []
    open_gates = gates - inside_any
    if not open_gates.is_empty():
        failures.append(
            f"{open_gates.count()} of {total} transistor regions not enclosed "
            f"by a closed p+ ring ({oxides(open_gates)}), first at "
            f"{where(flat, open_gates)}")

    narrow_gates = inside_any - inside_wide
    if not narrow_gates.is_empty():
        failures.append(
            f"p+ ring around {narrow_gates.count()} transistor regions "
            f"({oxides(narrow_gates)}) narrower than {MIN_RING_WIDTH:.2f} um, "
            f"first at {where(flat, narrow_gates)}")

    loose_gates = inside_wide - inside_tied
    if not loose_gates.is_empty():
        first = first_polygon(loose_gates)
        reason = "ring not tied"
        for ring, status in untied:
            if not first.inside(enclosed_area(ring)).is_empty():
                reason = status
                break
        failures.append(
            f"p+ ring around {loose_gates.count()} transistor regions "
            f"({oxides(loose_gates)}) not tied to {GROUND_NAME} ({reason}), "
            f"first at {where(flat, loose_gates)}")

    rings = sum(1 for ring in tied.merged().each()
                if not gates.inside(enclosed_area(db.Region(ring))).is_empty())
    return f"{total} transistor regions in {cell.name} ({oxides(gates)})", rings, failures


def first_polygon(region):
    polygons = sorted(region.each(),
                      key=lambda polygon: (polygon.bbox().left,
                                           polygon.bbox().bottom))
    return db.Region(polygons[0])


def where(flat, region):
    center = first_polygon(region).bbox().center()
    x, y = flat.to_um(center)
    return f"({x:.3f}, {y:.3f}) um"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check that every transistor of a cell sits inside a "
                    "closed p+ guard ring tied to vss.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout = read_layout(args.gds)
        cell = find_top(layout, args.top)
        counted, rings, failures = check(layout, cell)
    except CheckError as error:
        print(f"guard ring: FAIL {error}")
        return 2
    except Exception as error:
        print(f"guard ring: FAIL check could not run ({type(error).__name__}: {error})")
        return 2

    if failures:
        print("guard ring: FAIL " + "; ".join(failures))
        return 1
    print(f"guard ring: pass {counted} inside {rings} closed p+ "
          f"ring{'' if rings == 1 else 's'} at least {MIN_RING_WIDTH:.2f} um wide "
          f"tied to {GROUND_NAME}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
