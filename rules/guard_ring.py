# Comparator guard-ring rule

import argparse
import math
import os
import sys

# Fail in the rule's own words when the interpreter has no KLayout module
try:
    import klayout.db as db
except ImportError as error:
    print(f"guard ring: FAIL: cannot import klayout.db ({error}), run with $PYTHON_EXE", flush=True)
    sys.exit(1)

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
POLYRES = (128, 0)

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4}
VIAS = {"Via1": VIA1, "Via2": VIA2, "Via3": VIA3}
STACK = [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4")]
TEXT_DATATYPES = (25, 2)
GROUND = "vss"


class Failure(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure(f"usage: {message}")


def say(message):
    print(f"guard ring: {message}", flush=True)


def parse(argv):
    parser = Parser(prog="guard_ring.py", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="brownout_comparator")
    parser.add_argument("--width", type=float, default=0.5)
    parser.add_argument("--pitch", type=float, default=2.0)
    options = parser.parse_args(argv)
    if not (options.width > 0 and math.isfinite(options.width)):
        raise Failure(f"--width must be a positive number of um, not {options.width}")
    if not (options.pitch > 0 and math.isfinite(options.pitch)):
        raise Failure(f"--pitch must be a positive number of um, not {options.pitch}")
    return options


def read(path, name):
    if not os.path.isfile(path):
        raise Failure(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"cannot read {path} as GDS: {str(error).strip()}")
    if layout.cells() == 0:
        raise Failure(f"{path} holds no cell")
    cell = layout.cell(name)
    if cell is None:
        raise Failure(f"no cell {name} in {path}")
    return layout, cell


def um(layout, value):
    return value * layout.dbu


def point_text(layout, point):
    return f"({um(layout, point.x):.3f}, {um(layout, point.y):.3f})"


def count_text(count, one, many):
    return f"{count} {one if count == 1 else many}"


def holes_of(polygon):
    holes = db.Region()
    for n in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(n))))
    return holes


def hull_area(polygon):
    return db.Polygon(list(polygon.each_point_hull())).area()


# Pick the holed polygon around the most devices, then the largest
def enclosing_ring(region, devices):
    best = None
    for polygon in region.each():
        if polygon.holes() == 0:
            continue
        inside = devices.inside(holes_of(polygon)).count()
        key = (inside, hull_area(polygon))
        if best is None or key > best[0]:
            best = (key, polygon)
    return None if best is None else best[1]


class Judge:
    def __init__(self, layout, cell, options):
        self.layout = layout
        self.cell = cell
        self.options = options
        self.reasons = []

    def region(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def dbu(self, value):
        return int(round(value / self.layout.dbu))

    def fail(self, reason):
        self.reasons.append(reason)

    # Collect the flattened layers
    def collect(self):
        self.activ = self.region(ACTIV)
        self.gatpoly = self.region(GATPOLY)
        self.tap = ((self.activ & self.region(PSD)) - self.region(NWELL) - self.gatpoly).merged()
        self.cont = self.region(CONT)
        self.metal1 = self.region(METAL1)
        self.devices = {
            ("MOS gate", "MOS gates"): (self.gatpoly & self.activ).merged(),
            ("resistor body", "resistor bodies"): self.region(POLYRES),
            ("MIM capacitor", "MIM capacitors"): self.region(MIM),
        }
        self.all_devices = db.Region()
        for region in self.devices.values():
            self.all_devices += region

    # Find the closed tap ring
    def find_ring(self):
        self.closed = False
        self.ring = db.Region()
        if self.tap.is_empty():
            say("no p+ tap in the cell")
            self.fail("no p+ tap in the cell")
            return
        polygon = enclosing_ring(self.tap, self.all_devices)
        if polygon is not None:
            self.closed = True
            self.ring = db.Region(polygon)
            self.hole = holes_of(polygon)
            return

        # Judge the largest open tap shape, so that its other faults are still named
        self.ring = db.Region(max(self.tap.each(), key=hull_area))
        self.fail("tap ring not closed (a gap or a break leaves no hole)")

    # Check the least width of the ring
    def check_width(self):
        if self.ring.is_empty():
            return
        box = self.ring.bbox()
        survey = self.ring.width_check(max(box.width(), box.height()) + 1)
        least = min((pair.distance() for pair in survey.each()), default=None)
        least_text = "unknown" if least is None else f"{um(self.layout, least):.3f} um"
        state = "closed" if self.closed else "not closed, judging its largest shape"
        say(f"tap ring {state}, {um(self.layout, box.width()):.3f} x {um(self.layout, box.height()):.3f} um "
            f"at {point_text(self.layout, box.p1)}, least width {least_text} "
            f"(rule {self.options.width:.3f} um)")
        violations = self.ring.width_check(self.dbu(self.options.width))
        if not violations.is_empty():
            where = point_text(self.layout, violations.bbox().center())
            self.fail(f"tap ring narrower than {self.options.width:.3f} um "
                      f"(least {least_text}, near {where})")

    # Check the Metal1 ring over the tap
    def check_metal1(self):
        if self.ring.is_empty():
            return
        cover = (self.metal1 & self.ring).merged()
        if cover.is_empty():
            say("no Metal1 on the tap ring")
            self.fail("no Metal1 on the tap ring")
            return
        # Ask only for the devices that the tap ring holds, so that a stray device is named once
        enclosed = self.all_devices.inside(self.hole) if self.closed else self.all_devices
        polygon = enclosing_ring(cover, enclosed)
        if polygon is not None and enclosed.not_inside(holes_of(polygon)).is_empty():
            say("Metal1 ring closed")
            return
        say("Metal1 ring not closed")
        self.fail("Metal1 ring not closed over the tap ring")

    # Check the contacts along the ring
    def check_contacts(self):
        if self.ring.is_empty():
            return
        if (self.cont & self.ring).is_empty():
            say("no contacts on the tap ring")
            self.fail("no contacts on the tap ring")
            return
        reach = self.dbu(self.options.pitch / 2)
        bare = (self.ring - self.cont.sized(reach)).merged()
        if bare.is_empty():
            say(f"contacts along the whole ring, pitch {self.options.pitch:.3f} um")
            return
        largest = max(bare.each(), key=lambda polygon: polygon.area())
        extent = largest.bbox()
        patch = (f"{um(self.layout, extent.width()):.3f} x {um(self.layout, extent.height()):.3f} um "
                 f"at {point_text(self.layout, extent.center())}")
        say(f"{count_text(bare.count(), 'patch', 'patches')} of the ring lie farther than "
            f"{um(self.layout, reach):.3f} um from a contact, the largest {patch}")
        self.fail(f"contacts sparser than pitch {self.options.pitch:.3f} um along the ring "
                  f"(largest bare patch {patch})")

    # Check that every device lies in the hole
    def check_devices(self):
        total = self.all_devices.count()
        counts = ", ".join(count_text(region.count(), *names) for names, region in self.devices.items())
        if total == 0:
            say("no device in the cell")
            self.fail("no device in the cell")
            return
        if not self.closed:
            say(f"{total} devices ({counts}), not judged without a closed ring")
            self.fail("devices not judged without a closed ring")
            return
        outside = []
        for (name, _), region in self.devices.items():
            for polygon in region.not_inside(self.hole).each():
                outside.append(f"{name} at {point_text(self.layout, polygon.bbox().center())}")
        if not outside:
            say(f"{total} devices ({counts}), all inside")
            return
        say(f"{total} devices ({counts}), {len(outside)} outside the ring")
        self.fail(f"{len(outside)} of {total} devices outside the ring: " + ", ".join(outside))

    # Check that the ring's net carries vss
    def check_net(self):
        if self.ring.is_empty():
            return
        names = sorted(self.ring_labels())
        if names == [GROUND]:
            say(f"ring on {GROUND}")
            return
        if not names:
            say("ring net carries no label")
            self.fail(f"ring net carries no label in cell {self.cell.name}, not {GROUND}")
        elif GROUND in names:
            others = ", ".join(name for name in names if name != GROUND)
            say(f"ring net carries {GROUND} and {others}")
            self.fail(f"ring net carries {others} besides {GROUND}")
        else:
            say(f"ring net carries {', '.join(names)}")
            self.fail(f"ring net carries {', '.join(names)}, not {GROUND}")

    def ring_labels(self):
        # Copy the flat conductors and only the judged cell's own texts into a scratch layout.
        # The subcells' terminal labels sit on the same text layers and must not name the ring.
        scratch = db.Layout()
        scratch.dbu = self.layout.dbu
        top = scratch.create_cell(self.cell.name)

        def put(name, region):
            index = scratch.layer(db.LayerInfo(name))
            top.shapes(index).insert(region)
            return index

        conductors = {
            "tap": self.ring,
            "other_tap": self.tap - self.ring,
            "diffusion": self.activ - self.gatpoly - self.tap,
            "poly": self.gatpoly,
            "Cont": self.cont,
        }
        for name, spec in list(VIAS.items()) + list(METALS.items()):
            conductors[name] = self.region(spec)
        indexes = {name: put(name, region) for name, region in conductors.items()}

        text_indexes = {}
        for name, spec in METALS.items():
            index = scratch.layer(db.LayerInfo(f"{name}.text"))
            for datatype in TEXT_DATATYPES:
                source = self.layout.find_layer(spec[0], datatype)
                if source is None:
                    continue
                for shape in self.cell.shapes(source).each(db.Shapes.STexts):
                    top.shapes(index).insert(shape.text)
            text_indexes[name] = index

        # Extract the nets
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(scratch, top, []))
        layers = {name: l2n.make_layer(index, name) for name, index in indexes.items()}
        texts = {name: l2n.make_text_layer(index, f"{name}.text") for name, index in text_indexes.items()}
        for name in ("tap", "other_tap", "diffusion", "poly"):
            l2n.connect(layers[name], layers["Cont"])
        l2n.connect(layers["Cont"], layers["Metal1"])
        for lower, via, upper in STACK:
            l2n.connect(layers[lower], layers[via])
            l2n.connect(layers[via], layers[upper])
        for name in METALS:
            l2n.connect(layers[name])
            l2n.connect(layers[name], texts[name])
        l2n.extract_netlist()

        # Gather the labels on the ring's nets
        circuit = l2n.netlist().circuit_by_name(self.cell.name)
        if circuit is None:
            raise Failure("net extraction produced no circuit for the judged cell")
        names = set()
        for net in circuit.each_net():
            if l2n.shapes_of_net(net, layers["tap"], True).is_empty():
                continue
            for name in METALS:
                for text in l2n.texts_of_net(net, l2n.layer_index(texts[name]), True).each():
                    names.add(text.string)
        return names

    def run(self):
        self.collect()
        self.find_ring()
        self.check_width()
        self.check_metal1()
        self.check_contacts()
        self.check_devices()
        self.check_net()
        return self.reasons


def main(argv):
    try:
        options = parse(argv)
        layout, cell = read(options.gds, options.cell)
        tops = ", ".join(top.name for top in layout.top_cells())
        say(f"cell {cell.name} in {options.gds} (top {tops})")
        reasons = Judge(layout, cell, options).run()
    except Failure as failure:
        say(f"FAIL: {failure}")
        return 1
    except Exception as error:
        say(f"FAIL: the check crashed, {type(error).__name__}: {error}")
        return 1
    if reasons:
        say("FAIL: " + "; ".join(reasons))
        return 1
    say("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
