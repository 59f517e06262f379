"""Layers, rules and drawing helpers shared by every part of the layout writer."""

import klayout.db as db

from cowgm import CowgmError

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
HVI = (75, 20)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
BOUNDARY = (235, 4)

# Nanometres throughout, so every coordinate stays on the 5 nm grid
TRACK_PITCH = 460
WIRE_WIDTH = 190
VIA_SIZE = 150
VIA_NARROW = 55
VIA_WIDE = 85
SPACING = 140
DEVICE_GAP = 3 * TRACK_PITCH
LABEL_LENGTH = 2 * TRACK_PITCH
STUB_PITCH = VIA_SIZE + 2 * VIA_NARROW + SPACING
MET1_AREA = 83000

# A stack from met1 to met4: via1 under via2 under via3, each with its pads
VIA1_PAD = (VIA_SIZE + 2 * VIA_WIDE, VIA_SIZE + 2 * VIA_NARROW)
MET2_PAD = 400
VIA23_SIZE = 200
MET3_PAD = 500

# The upper metals, drawn at twice their minimum width and spacing
UPPER_WIDTH = 600
UPPER_SPACING = 600
UPPER_PITCH = UPPER_WIDTH + UPPER_SPACING

# Minimum spacings that the stacks are placed by
VIA1_SPACING = 170
VIA2_SPACING = 200


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(x, y, size):
    half = size // 2
    return db.Box(x - half, y - half, x + size - half, y + size - half)


def grid_below(value, pitch=TRACK_PITCH):
    return (value // pitch) * pitch


def grid_above(value, pitch=TRACK_PITCH):
    return -((-value) // pitch) * pitch


class Wiring:
    def __init__(self, layout, top):
        self.top = top
        self.layers = {name: layout.layer(*number) for name, number in {
            "met1": MET1, "via1": VIA1, "met2": MET2, "via2": VIA2, "met3": MET3, "via3": VIA3, "met4": MET4,
            "met1_label": MET1_LABEL, "met1_pin": MET1_PIN, "met3_label": MET3_LABEL, "met3_pin": MET3_PIN,
        }.items()}
        self.met1 = self.layers["met1"]
        self.met2 = self.layers["met2"]
        self.via1 = self.layers["via1"]
        self.label = self.layers["met1_label"]
        self.pin = self.layers["met1_pin"]

    def draw(self, layer, shape):
        self.top.shapes(self.layers[layer]).insert(shape)

    def via(self, x, y, met1_horizontal, met2_horizontal=False):
        half = VIA_SIZE // 2
        self.top.shapes(self.via1).insert(box(x - half, y - half, x + half, y + half))
        for layer, horizontal in ((self.met1, met1_horizontal), (self.met2, met2_horizontal)):
            along, across = half + VIA_WIDE, half + VIA_NARROW
            if horizontal:
                self.top.shapes(layer).insert(box(x - along, y - across, x + along, y + across))
            else:
                self.top.shapes(layer).insert(box(x - across, y - along, x + across, y + along))

    def bridge(self, x1, x2, y):
        """Fills between two via pads on one track, in both metals."""
        half = VIA_SIZE // 2
        self.top.shapes(self.met1).insert(box(x1, y - half - VIA_NARROW, x2, y + half + VIA_NARROW))
        self.top.shapes(self.met2).insert(
            box(x1 - half - VIA_NARROW, y - half - VIA_WIDE, x2 + half + VIA_NARROW, y + half + VIA_WIDE))

    def stub(self, x, y1, y2):
        half = WIRE_WIDTH // 2
        self.top.shapes(self.met2).insert(box(x - half, y1, x + half, y2))

    def track(self, x1, x2, y, width=WIRE_WIDTH):
        self.top.shapes(self.met1).insert(box(x1, y - width // 2, x2, y + width - width // 2))

    def port(self, name, x, y):
        half = WIRE_WIDTH // 2
        self.top.shapes(self.pin).insert(box(x - half, y - half, x + half, y + half))
        self.top.shapes(self.label).insert(db.Text(name, db.Trans(x, y)))

    def stack(self, x, y):
        """Vias from a horizontal met1 strip up to met4 at one point."""
        self.draw("met1", box(x - VIA1_PAD[0] // 2, y - VIA1_PAD[1] // 2, x + VIA1_PAD[0] // 2,
                              y + VIA1_PAD[1] // 2))
        self.draw("via1", square(x, y, VIA_SIZE))
        self.draw("met2", square(x, y, MET2_PAD))
        self.draw("via2", square(x, y, VIA23_SIZE))
        self.draw("met3", square(x, y, MET3_PAD))
        self.draw("via3", square(x, y, VIA23_SIZE))
        self.draw("met4", square(x, y, UPPER_WIDTH))

    def riser(self, x, y1, y2):
        """A met4 wire from y1 to y2, with room for a via3 at either end."""
        half = UPPER_WIDTH // 2
        self.draw("met4", box(x - half, min(y1, y2) - half, x + half, max(y1, y2) + half))

    def landing(self, x, y):
        """A via3 from a met4 wire down to a met3 wire."""
        self.draw("via3", square(x, y, VIA23_SIZE))

    def bus(self, x1, x2, y):
        half = UPPER_WIDTH // 2
        self.draw("met3", box(x1 - half, y - half, x2 + half, y + half))

    def upper_port(self, name, x, y):
        self.draw("met3_pin", square(x, y, UPPER_WIDTH))
        self.top.shapes(self.layers["met3_label"]).insert(db.Text(name, db.Trans(x, y)))


def check_spacing(layout, top, cell_name):
    """Refuses a floorplan whose wires came too close; signoff's DRC is the real check."""
    rules = ((MET1, "met1", SPACING), (MET2, "met2", SPACING), (VIA1, "via1", VIA1_SPACING),
             (VIA2, "via2", VIA2_SPACING), (MET3, "met3", 300), (VIA3, "via3", VIA2_SPACING), (MET4, "met4", 300))
    for layer, name, space in rules:
        region = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
        errors = region.space_check(space)
        if not errors.is_empty():
            where = next(iter(errors.each())).first.bbox().center()
            raise CowgmError(
                f"{cell_name}: {errors.count()} {name} spacing errors, the first near "
                f"({where.x / 1000:.3f}, {where.y / 1000:.3f}) um; these sizes need a wider floorplan")


def write_checked(layout, top, cell_name, area_um2, out_path):
    """Writes a finished top cell once its area is inside the specification's and its wiring keeps
    its spacing; returns its box."""
    block = top.bbox()
    area = block.width() * block.height() / 1e6
    if area > area_um2:
        raise CowgmError(f"{cell_name}: the layout takes {block.width() / 1000:.2f} x {block.height() / 1000:.2f} um, "
                         f"{area:.0f} um2, over the specification's area of {area_um2:g} um2")
    check_spacing(layout, top, cell_name)
    layout.write(str(out_path))
    return block
