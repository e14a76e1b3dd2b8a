# Guard-ring test layouts

import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
POLYRES = (128, 0)

CELL = "brownout_comparator"
CONTACT = 0.16
GRID = 0.005


def dbu(value):
    return int(round(value * 1000))


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layout, cell, spec, x1, y1, x2, y2):
    cell.shapes(layout.layer(*spec)).insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))


def label(layout, cell, spec, text, x, y):
    cell.shapes(layout.layer(*spec)).insert(db.Text(text, dbu(x), dbu(y)))


def contact(layout, cell, x, y):
    half = CONTACT / 2
    box(layout, cell, CONT, x - half, y - half, x + half, y + half)


# Draw one MOS device as Magic places it, with its own terminal labels
def mos_cell(layout, name, pmos):
    cell = layout.create_cell(name)
    box(layout, cell, ACTIV, 0.0, 0.0, 2.0, 1.0)
    box(layout, cell, GATPOLY, 0.935, -0.18, 1.065, 1.18)
    box(layout, cell, PSD if pmos else NSD, -0.1, -0.1, 2.1, 1.1)
    if pmos:
        box(layout, cell, NWELL, -0.5, -0.5, 2.5, 1.5)
    for terminal, x in (("S", 0.38), ("D", 1.62)):
        contact(layout, cell, x, 0.5)
        box(layout, cell, METAL1, x - 0.18, 0.2, x + 0.18, 0.8)
        label(layout, cell, METAL1_TEXT, terminal, x, 0.5)
    return cell


def mim_cell(layout):
    cell = layout.create_cell("mim_unit")
    box(layout, cell, MIM, 0.0, 0.0, 4.0, 4.0)
    return cell


def resistor_cell(layout):
    cell = layout.create_cell("rppd_unit")
    box(layout, cell, GATPOLY, 0.0, 0.0, 0.5, 4.0)
    box(layout, cell, POLYRES, 0.0, 0.5, 0.5, 3.5)
    box(layout, cell, PSD, -0.18, -0.18, 0.68, 4.18)
    for y in (0.25, 3.75):
        contact(layout, cell, 0.25, y)
        box(layout, cell, METAL1, 0.0, y - 0.2, 0.5, y + 0.2)
    return cell


# Place contacts from one corner centre to the other, at most a pitch apart
def contact_row(start, end, pitch, skip):
    length = end - start
    count = max(1, math.ceil(length / pitch - 1e-9))
    positions = [snap(start + length * k / count) for k in range(count + 1)]
    return [p for p in positions if not (skip and skip[0] <= p <= skip[1])]


def build(path, width=20.6, height=14.6, sides=None, pitch=1.0, skip=None, gap=False,
          metal1=True, metal1_gap=False, labels=(("vss", METAL1_TEXT),), devices=True,
          mim_outside=False, nwell_cross=False, label_in_subcell=False, via_stack=False,
          nested=False):
    layout = db.Layout()
    layout.dbu = 0.001
    comparator = layout.create_cell(CELL)
    side = {"bottom": 0.6, "top": 0.6, "left": 0.6, "right": 0.6}
    side.update(sides or {})

    # Draw the ring as four sides, each cut where a gap is asked for
    bottom, top, left, right = side["bottom"], side["top"], side["left"], side["right"]
    strips = {
        "bottom": (0.0, 0.0, width, bottom),
        "top": (0.0, height - top, width, height),
        "left": (0.0, 0.0, left, height),
        "right": (width - right, 0.0, width, height),
    }
    for name, (x1, y1, x2, y2) in strips.items():
        pieces = [(x1, y1, x2, y2)]
        if gap and name == "top":
            pieces = [(x1, y1, 9.0, y2), (10.0, y1, x2, y2)]
        for piece in pieces:
            box(layout, comparator, ACTIV, *piece)
        box(layout, comparator, PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if metal1:
            pieces = [(x1, y1, x2, y2)]
            if metal1_gap and name == "top":
                pieces = [(x1, y1, 9.0, y2), (10.0, y1, x2, y2)]
            for piece in pieces:
                box(layout, comparator, METAL1, *piece)

    # Place contacts along the centre line of every side
    if pitch:
        xs = contact_row(left / 2, width - right / 2, pitch, skip)
        ys = contact_row(bottom / 2, height - top / 2, pitch, None)[1:-1]
        for x in xs:
            contact(layout, comparator, x, snap(bottom / 2))
            if not (gap and 9.0 - CONTACT <= x <= 10.0 + CONTACT):
                contact(layout, comparator, x, snap(height - top / 2))
        for y in ys:
            contact(layout, comparator, snap(left / 2), y)
            contact(layout, comparator, snap(width - right / 2), y)

    # Place the devices in their own subcells
    if devices:
        nmos = mos_cell(layout, "nmos_unit", pmos=False)
        pmos = mos_cell(layout, "pmos_unit", pmos=True)
        mim = mim_cell(layout)
        resistor = resistor_cell(layout)
        places = [(nmos, 2.0, 2.0), (nmos, 5.0, 2.0), (pmos, 2.0, 9.0),
                  (mim, 24.0 if mim_outside else 10.0, 5.0), (resistor, 16.0, 3.0)]
        for cell, x, y in places:
            comparator.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(x), dbu(y))))

        # Tie the first NMOS source to the ring and name the PMOS source
        if metal1:
            box(layout, comparator, METAL1, 0.3, 2.3, 2.3, 2.7)
        label(layout, comparator, METAL1_TEXT, "vdd", 2.38, 9.5)

    # Draw a PMOS well across the right side of the ring
    if nwell_cross:
        box(layout, comparator, NWELL, width - 1.5, 6.0, width + 1.0, 8.0)

    # Label the ring's Metal1 on its left side
    holder = comparator
    if label_in_subcell:
        holder = layout.create_cell("ring_label")
        box(layout, holder, METAL1, 0.0, 7.0, 0.6, 7.6)
        comparator.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
    for n, (text, spec) in enumerate(labels):
        y = 7.3 + 1.0 * n
        if via_stack:
            box(layout, comparator, VIA1, 0.205, y - 0.095, 0.395, y + 0.095)
            box(layout, comparator, METAL2, 0.0, y - 0.3, 0.6, y + 0.3)
            box(layout, comparator, VIA2, 0.205, y - 0.095, 0.395, y + 0.095)
            box(layout, comparator, METAL3, 0.0, y - 0.3, 0.6, y + 0.3)
        if spec == METAL1_TEXT:
            box(layout, holder, METAL1_PIN, 0.0, y - 0.3, 0.6, y + 0.3)
        label(layout, holder, spec, text, 0.3, y)

    # Instance the comparator rotated in a top cell that labels the ring vdd
    if nested:
        top = layout.create_cell("brownout_monitor")
        top.insert(db.CellInstArray(comparator.cell_index(), db.Trans(1, False, dbu(60.0), dbu(10.0))))
        label(layout, top, METAL1_TEXT, "vdd", 60.0 - 7.3, 10.3)

    layout.write(path)


CASES = {
    "clean": {},
    "nested": {"nested": True},
    "width_exact": {"sides": {"bottom": 0.5}},
    "pitch_exact": {"pitch": 2.0},
    "vss_on_metal3": {"via_stack": True, "labels": (("vss", METAL3_TEXT),)},
    "vss_pin_text": {"labels": (("vss", METAL1_PIN),)},
    "gap": {"gap": True},
    "narrow": {"sides": {"bottom": 0.49}},
    "nwell_cross": {"nwell_cross": True},
    "no_contacts": {"pitch": None},
    "contact_stretch": {"pitch": 2.0, "skip": (6.0, 12.0)},
    "pitch_over": {"pitch": 2.2, "width": 22.6, "height": 13.8},
    "no_metal1": {"metal1": False},
    "metal1_gap": {"metal1_gap": True},
    "device_outside": {"mim_outside": True},
    "no_devices": {"devices": False},
    "wrong_label": {"labels": (("gnd", METAL1_TEXT),)},
    "vss_and_vdd": {"labels": (("vss", METAL1_TEXT), ("vdd", METAL1_TEXT))},
    "label_in_subcell": {"label_in_subcell": True},
}


def main():
    if len(sys.argv) != 2:
        print("guard ring layouts: usage: guard_ring_layouts.py FOLDER", file=sys.stderr)
        return 1
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    for name, options in CASES.items():
        path = os.path.join(folder, f"{name}.gds")
        build(path, **options)
        print(f"guard ring layouts: wrote {path}")

    # Write a text file that only looks like GDS by its name
    path = os.path.join(folder, "not_gds.gds")
    with open(path, "w") as stream:
        stream.write("brownout_comparator guard ring, not a GDS stream\n")
    print(f"guard ring layouts: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
