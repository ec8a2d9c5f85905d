"""Add EXTBlock and nSD over every rhigh that Magic wrote into a GDS.

Magic writes an rhigh as GatPoly, pSD, SalBlock and the POLYRES marker only,
while the kit's DRC and LVS decks find the resistor by EXTBlock and nSD as
well (Rhi.b, Rhi.c, Rhi.e). Both layers are copied from the pSD shape around
each body, so that pSD and nSD stay identical. Every POLYRES body is taken to
be an rhigh, because the cells drawn here hold no other poly resistor.
"""

import argparse
import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def add_layers(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    bodies = region(POLYRES)
    if bodies.is_empty():
        raise SystemExit(f"{path}: no rhigh body (POLYRES {POLYRES[0]}/{POLYRES[1]}) in {top.name}")
    implant = region(PSD).interacting(bodies)
    uncovered = bodies - implant
    if not uncovered.is_empty():
        raise SystemExit(f"{path}: {uncovered.count()} rhigh bodies have no pSD over them")

    for pair in (NSD, EXTBLOCK):
        top.shapes(layout.layer(*pair)).insert(implant)
    layout.write(path)
    return bodies.count()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args()
    count = add_layers(args.gds)
    print(f"{args.gds}: EXTBlock and nSD over {count} rhigh bodies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
