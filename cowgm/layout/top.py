"""Top-level routing of gmc_lpf: two gmc_ota cells and the bias diode in a row under the array.

Every connection leaves a child's met1 port through a via stack to met4 and runs up or
down in met4 to a met3 bus: vin and ibias in a channel below the row, vdd, n1 and vout
in a channel above it. Above those lies the met3 sheet under the capacitor array,
which is vss, and the array's columns drop their met4 straps onto the n1 and vout
buses. Met4 runs only vertically and met3 only horizontally, so wires cross freely.
"""

from dataclasses import dataclass

import klayout.db as db

from cowgm import CowgmError
from cowgm.circuit import INSTANCES
from cowgm.layout import capacitors
from cowgm.layout.devices import read_capacitor
from cowgm.layout.wiring import (DEVICE_GAP, MET1, MET1_LABEL, MET2, MET2_PAD, MET3_PAD, SPACING, UPPER_PITCH,
                                 UPPER_SPACING, UPPER_WIDTH, VIA1, VIA1_PAD, VIA1_SPACING, VIA_SIZE, Wiring,
                                 box, grid_above, grid_below, write_checked)

# Buses in the order they lie away from the row, and the bank each array column feeds
BELOW = ("vin", "ibias")
ABOVE = ("vdd", "n1", "vout")
SHEET = "vss"
BANK_NET = {"C1": "n1", "C2": "vout"}
GRID = 5
REACH = 5000


@dataclass
class Port:
    instance: str
    name: str
    net: str
    x: int
    y: int
    low: int    # x extent of the met1 shape that carries the label
    high: int


@dataclass
class Riser:
    net: str
    x: int
    low: int
    high: int


def child_ports(layout, cell, trans, instance, nets):
    """The labelled met1 ports of a placed child, with the x extent of the shape under each label."""
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*MET1))).merged().transformed(trans)
    ports = []
    for shape in cell.shapes(layout.layer(*MET1_LABEL)).each():
        if not shape.is_text() or shape.text_string not in nets:
            continue
        point = shape.text.trans.disp
        point = trans * db.Point(point.x, point.y)
        under = [polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(point)]
        if len(under) != 1:
            raise CowgmError(f"{instance}: the label {shape.text_string} is on {len(under)} met1 shapes")
        ports.append(Port(instance, shape.text_string, nets[shape.text_string], point.x, point.y,
                          under[0].left, under[0].right))
    missing = set(nets) - {port.name for port in ports}
    if missing:
        raise CowgmError(f"{instance}: no label for {', '.join(sorted(missing))}")
    return ports


class Obstacles:
    """Shapes of the children and of the stacks placed so far, for placing the next stack."""

    def __init__(self, layout, top):
        self.boxes = {name: [polygon.bbox() for polygon in
                             db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged().each()]
                      for name, layer in (("met1", MET1), ("met2", MET2), ("via1", VIA1))}
        self.risers = []

    def blocked(self, layer, y_low, y_high, reach):
        """x intervals that a shape spanning y_low to y_high must keep out of, reach around each obstacle."""
        return [(shape.left - reach, shape.right + reach) for shape in self.boxes[layer]
                if shape.bottom < y_high + reach and shape.top > y_low - reach]

    def riser_blocked(self, low, high):
        return [(riser.x - UPPER_PITCH, riser.x + UPPER_PITCH) for riser in self.risers
                if riser.low < high + UPPER_SPACING and riser.high > low - UPPER_SPACING]


def _free(intervals, x):
    return all(not (low < x < high) for low, high in intervals)


def nearest_free(intervals, preferred, low, high):
    """The grid point nearest preferred inside [low, high] and outside every open interval."""
    candidates = [preferred] + [edge for interval in intervals for edge in interval]
    candidates = [grid_above(value, GRID) if value >= preferred else grid_below(value, GRID) for value in candidates]
    chosen = [value for value in candidates if low <= value <= high and _free(intervals, value)]
    if not chosen:
        return None
    return min(chosen, key=lambda value: (abs(value - preferred), value))


def place_stack(port, bus_y, obstacles, wiring):
    """Puts a via stack on the port's met1, extending the met1 where needed, and its riser to bus_y."""
    y = port.y
    pad = VIA1_PAD[0] // 2
    own = [shape for shape in obstacles.boxes["met1"]
           if shape.left <= port.x <= shape.right and shape.bottom <= y <= shape.top]
    others = [shape for shape in obstacles.boxes["met1"] if shape not in own]
    band = (y - VIA1_PAD[1] // 2, y + VIA1_PAD[1] // 2)

    # how far the port's met1 may be drawn out along its own line
    left_limit = max([shape.right + SPACING + pad for shape in others
                      if shape.right <= port.low and shape.bottom < band[1] + SPACING
                      and shape.top > band[0] - SPACING], default=port.low - REACH)
    right_limit = min([shape.left - SPACING - pad for shape in others
                       if shape.left >= port.high and shape.bottom < band[1] + SPACING
                       and shape.top > band[0] - SPACING], default=port.high + REACH)
    riser = (min(y, bus_y) - UPPER_WIDTH // 2, max(y, bus_y) + UPPER_WIDTH // 2)
    intervals = (obstacles.blocked("met2", y - MET2_PAD // 2, y + MET2_PAD // 2, SPACING + MET2_PAD // 2)
                 + obstacles.blocked("via1", y - VIA_SIZE // 2, y + VIA_SIZE // 2, VIA1_SPACING + VIA_SIZE // 2)
                 + [(low - SPACING - pad, high + SPACING + pad) for low, high in
                    ((shape.left, shape.right) for shape in others
                     if shape.bottom < band[1] + SPACING and shape.top > band[0] - SPACING)]
                 + obstacles.riser_blocked(*riser))
    x = nearest_free(intervals, port.x, max(left_limit, port.low - REACH), min(right_limit, port.high + REACH))
    if x is None:
        raise CowgmError(f"{port.instance}.{port.name}: no room for a via stack to net {port.net}")

    if x - pad < port.low or x + pad > port.high:
        wiring.draw("met1", box(min(x - pad, port.low), band[0], max(x + pad, port.high), band[1]))
    wiring.stack(x, y)
    wiring.riser(x, y, bus_y)
    wiring.landing(x, bus_y)

    # the stack's own pads are obstacles to the next
    obstacles.boxes["met1"].append(box(x - pad, band[0], x + pad, band[1]))
    obstacles.boxes["met2"].append(box(x - MET2_PAD // 2, y - MET2_PAD // 2, x + MET2_PAD // 2, y + MET2_PAD // 2))
    obstacles.boxes["via1"].append(box(x - VIA_SIZE // 2, y - VIA_SIZE // 2, x + VIA_SIZE // 2, y + VIA_SIZE // 2))
    obstacles.risers.append(Riser(port.net, x, *riser))
    return x


def draw_block(units, shape, pitch_um, area_um2, gds, names, out_path):
    """Writes the block into out_path from the GDS of its OTA, the bias row and one MIM unit.

    units is {bank: count}, shape the array's (columns, rows), gds {"gmc_ota": path,
    "gmc_lpf_bias": path, "unit": path} and names the cells' names by kind, such as
    {"gmc_ota": "gmc_ota_100hz", "gmc_lpf_bias": "gmc_lpf_100hz_bias", "gmc_lpf": "gmc_lpf_100hz"}.
    Returns the block's box.
    """
    cell_name = names["gmc_lpf"]
    layout = db.Layout()
    layout.dbu = 0.001
    for kind in ("gmc_ota", "gmc_lpf_bias"):
        layout.read(str(gds[kind]))
    unit = read_capacitor(layout, gds["unit"])
    top = layout.create_cell(cell_name)
    wiring = Wiring(layout, top)

    ports = place_children(layout, top, names)
    row = top.bbox()
    obstacles = Obstacles(layout, top)
    bus_y = bus_levels(row, ports)
    landings = {net: [] for net in bus_y}
    for port in sorted(ports, key=lambda port: (port.x, port.instance)):
        if port.net not in bus_y:
            raise CowgmError(f"{cell_name}: net {port.net} of {port.instance}.{port.name} has no bus")
        landings[port.net].append(place_stack(port, bus_y[port.net], obstacles, wiring))

    array, sheet = draw_array(layout, top, wiring, unit, capacitors.plan(units, *shape), pitch_um, bus_y[SHEET], row)
    drop_straps(cell_name, wiring, array, bus_y, obstacles, landings)
    draw_buses(cell_name, wiring, landings, bus_y, sheet)

    return write_checked(layout, top, cell_name, area_um2, out_path)


def place_children(layout, top, names):
    """Places X1, X2 and the bias diode in a row, bottoms in line; returns the ports they carry."""
    children = [(instance.name, layout.cell(names[instance.cell]), instance.nets)
                for instance in INSTANCES["gmc_lpf"]]
    children.append(("bias", layout.cell(names["gmc_lpf_bias"]), {"ibias": "ibias", "vss": "vss"}))
    x = 0
    ports = []
    for name, cell, nets in children:
        if cell is None:
            raise CowgmError(f"{top.name}: the GDS holds no cell for {name}")
        trans = db.Trans(x - cell.bbox().left, 0)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        ports += child_ports(layout, cell, trans, name, nets)
        x = grid_above(x + cell.bbox().width() + DEVICE_GAP)
    return ports


def bus_levels(row, ports):
    """The y of each bus in the channels below and above the row, and of the vss sheet above them."""
    reach = MET3_PAD // 2 + UPPER_SPACING + UPPER_WIDTH // 2
    first_above = grid_above(max([row.top] + [port.y + MET3_PAD // 2 for port in ports]) + reach, GRID)
    first_below = grid_below(min([row.bottom] + [port.y - MET3_PAD // 2 for port in ports]) - reach, GRID)
    bus_y = {net: first_above + index * UPPER_PITCH for index, net in enumerate(ABOVE)}
    bus_y.update({net: first_below - index * UPPER_PITCH for index, net in enumerate(BELOW)})
    bus_y[SHEET] = bus_y[ABOVE[-1]] + UPPER_PITCH
    return bus_y


def draw_array(layout, top, wiring, unit, array_plan, pitch_um, sheet_y, row):
    """The capacitor array above the sheet's lower edge, its lowest met4 plates clear of the risers'
    ends, and the met3 sheet under it; returns the array's view and the sheet."""
    pitch = (round(pitch_um[0] * 1000), round(pitch_um[1] * 1000))
    plate_gap = unit.top_plate.bottom - unit.box.bottom
    origin_y = grid_above(sheet_y + UPPER_WIDTH // 2 + UPPER_SPACING - plate_gap + UPPER_WIDTH, GRID)
    array = capacitors.draw(layout, top, unit, array_plan, (0, origin_y), pitch)
    sheet = box(min(array.box.left, row.left), sheet_y - UPPER_WIDTH // 2, max(array.box.right, row.right),
                array.box.bottom)
    wiring.draw("met3", sheet)
    return array, sheet


def drop_straps(cell_name, wiring, array, bus_y, obstacles, landings):
    """Each column's met4 strap down to its bank's bus."""
    for bank, plates in sorted(array.straps.items()):
        net = BANK_NET[bank]
        for low, high, bottom in plates:
            span = (bus_y[net] - UPPER_WIDTH // 2, bottom + UPPER_WIDTH)
            x = nearest_free(obstacles.riser_blocked(*span), (low + high) // 2,
                             low + UPPER_WIDTH, high - UPPER_WIDTH)
            if x is None:
                raise CowgmError(f"{cell_name}: no room for the strap of a {bank} column at x {low / 1000:.3f} um")
            wiring.riser(x, bus_y[net], bottom + UPPER_WIDTH // 2)
            wiring.landing(x, bus_y[net])
            obstacles.risers.append(Riser(net, x, *span))
            landings[net].append(x)


def draw_buses(cell_name, wiring, landings, bus_y, sheet):
    """Each bus across the risers that land on it, with its port label; vss lands on the sheet."""
    for net, places in landings.items():
        if not places:
            raise CowgmError(f"{cell_name}: nothing lands on the {net} bus")
        if net == SHEET:
            for x in places:
                if not sheet.left + UPPER_WIDTH <= x <= sheet.right - UPPER_WIDTH:
                    raise CowgmError(f"{cell_name}: a vss riser at x {x / 1000:.3f} um misses the array's sheet")
            wiring.upper_port(net, (sheet.left + sheet.right) // 2, sheet.bottom + UPPER_WIDTH // 2)
            continue
        low, high = min(places), max(places)
        if high - low < 2 * UPPER_PITCH:
            middle = (low + high) // 2
            low, high = middle - UPPER_PITCH, middle + UPPER_PITCH
        wiring.bus(low, high, bus_y[net])
        if net in ("vin", "ibias", "vdd", "vout"):
            wiring.upper_port(net, grid_below((low + high) // 2, GRID), bus_y[net])
