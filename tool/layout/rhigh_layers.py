# rhigh implant layers

import os
import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def fail(message):
    print(f"rhigh_layers: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) != 2:
        fail("usage: rhigh_layers.py GDS")
    path = sys.argv[1]
    if not os.path.isfile(path):
        fail(f"{path} does not exist")

    # Read the layout
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]
    print(f"rhigh_layers: reading {path}, top cell {top.name}")

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    # Find the resistor bodies
    bodies = region(POLYRES)
    if bodies.is_empty():
        fail(f"{path} holds no PolyRes ({POLYRES[0]}/{POLYRES[1]})")

    # Mark each resistor's own pSD as nSD and EXTBlock
    # Rhi.b wants nSD identical to pSD over the resistor, and pSD already
    # encloses the whole poly, heads included, by the 0.18 um of Rhi.c and Rhi.e.
    implant = region(PSD).interacting(bodies)
    if implant.is_empty():
        fail("no pSD covers the PolyRes shapes")
    for spec in (NSD, EXTBLOCK):
        index = layout.layer(*spec)
        merged = (db.Region(top.shapes(index)) + implant).merged()
        top.shapes(index).clear()
        top.shapes(index).insert(merged)

    # Write the layout back
    layout.write(path)
    print(f"rhigh_layers: {bodies.count()} PolyRes shapes, "
          f"{implant.count()} implant polygons written as nSD and EXTBlock")


if __name__ == "__main__":
    main()
