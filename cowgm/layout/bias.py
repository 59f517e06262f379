"""Layout of ptat_bias: every device from the kit's Magic generators, placed and wired in klayout.db.

The block is three bands. The resistor lies along the bottom, the unit pfets fill the
middle, and the pnp square, the amplifier's input pair and the small devices share the
top. Every net runs on a met4 bus over the pfet array, reached by met3 risers.
"""

import itertools
import os
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cowgm import CowgmError, ptat, resolve
from cowgm.layout import devices, pfet_array, pnp_array, resistor
from cowgm.layout.devices import RING_SIDE, check_thick_oxide, merged_boxes, read_flat, read_device, transistor_call
from cowgm.layout.risers import NoRoom, Pin, Router, bus_levels, route
from cowgm.layout.wiring import MET1, Wiring, box, write_checked

MCON = (67, 44)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
QUARTER_TURN = db.Trans.R270

# Nanometres
BAND_GAP = 1400
SMALL_GAP = 2000          # between the boxes of two small devices side by side
TAB_OUT = 800             # how far a source or drain tab runs out past its device's box
TAB_HEIGHT = 260
PAD_HALF = 160            # half a via1 pad along its met1
MET1_AREA = 83000
COLUMNS_LEAST = 4
FINGER_OVERHEAD = 860     # a unit pfet's pitch across the array, over its length
RESISTOR_OVERHEAD = 5500  # the resistor cell's length over a segment's, ends and ring


@dataclass
class Parts:
    units: list
    pair: list
    small: list
    pnps: list
    resistors: list
    supply: str
    ground: str


def area_of(sizing):
    """The area row's limit in um2, from the design file that the sizing names."""
    from cowgm.size import bias
    return bias.load_targets(resolve(ptat.design_of(sizing.source), sizing.source)).area


def build_bias(sizing, build_folder="build", area_um2=None):
    """Draws the block of a ptat sizing into build_folder/gds; nothing is left in place on failure."""
    area_um2 = area_of(sizing) if area_um2 is None else area_um2
    parts = sort_parts(ptat.parts(sizing))
    build_folder = Path(build_folder)
    gds_folder, script_folder = build_folder / "gds", build_folder / "layout"
    for folder in (gds_folder, script_folder):
        folder.mkdir(parents=True, exist_ok=True)
    gate_line, rows = arrange_units(sizing, parts)
    calls = device_calls(sizing, parts, rows)

    work = Path(tempfile.mkdtemp(prefix=".layout-", dir=build_folder)).resolve()
    try:
        drawn = devices.draw(calls, sizing.kit, work)
        out = work / f"{sizing.cell}.gds"
        draw_block(sizing.cell, parts, (gate_line, rows), drawn, area_um2, out)
        for path in [*drawn.values(), out]:
            os.replace(path, gds_folder / path.name)
        os.replace(work / "devices.tcl", script_folder / f"{sizing.cell}_devices.tcl")
    finally:
        if not os.environ.get("COWGM_KEEP"):
            shutil.rmtree(work, ignore_errors=True)
    return gds_folder / f"{sizing.cell}.gds"


# Draw devices

def sort_parts(parts):
    """The block's parts by how they are drawn, refusing any the layout has no place for."""
    units = [part for part in parts if part.role == "unit"]
    pair = [part for part in parts if part.role == "pair"]
    pnps = [part for part in parts if part.kind == "pnp"]
    resistors = [part for part in parts if part.kind == "res"]
    small = [part for part in parts if part.kind in RING_SIDE and part.role not in ("unit", "pair")]
    left = set(parts) - set(units + pair + pnps + resistors + small)
    if left:
        raise CowgmError(f"the layout has no place for {', '.join(sorted(part.name for part in left))}")
    supplies = {part.nets[2] for part in units} | {part.nets[3] for part in units}
    grounds = {net for part in pnps for net in part.nets[:2]}
    if len(supplies) != 1 or len(grounds) != 1:
        raise CowgmError(f"the unit pfets must share one source and well, found {sorted(supplies)}, and the pnps "
                         f"one collector and base, found {sorted(grounds)}")
    if len(pair) != 2 or pair[0].nets[2] != pair[1].nets[2] or (pair[0].w, pair[0].l) != (pair[1].w, pair[1].l):
        raise CowgmError("the input pair must be two equal nfets with one source")
    if len({(part.w, part.l) for part in units}) != 1:
        raise CowgmError("the unit pfets must all have one size")
    return Parts(units, pair, small, pnps, resistor.chain(resistors), supplies.pop(), grounds.pop())


def arrange_units(sizing, parts):
    """The unit pfets' rows, as wide as the resistor's length allows (the block's width) or
    narrower where a row would need more met2 tracks than its strips hold."""
    unit = sizing.devices[parts.units[0].role]
    tracks = pfet_array.track_count(unit.w)
    length = round(parts.resistors[0].l * 1000) + RESISTOR_OVERHEAD
    widest = min(len(parts.units), length // (round(unit.l * 1000) + FINGER_OVERHEAD))
    for columns in range(max(widest, COLUMNS_LEAST), COLUMNS_LEAST - 1, -1):
        gate_line, rows = pfet_array.arrange(parts.units, columns, parts.supply)
        if all(len({parts.supply} | {slot.drain for slot in row}) <= tracks for row in rows):
            return gate_line, rows
    raise CowgmError(f"no arrangement of the unit pfets keeps each row within the {tracks} met2 tracks "
                     f"that a unit of W {unit.w:g} um holds")


def device_calls(sizing, parts, rows):
    """{cell: generator call} of every cell the block holds."""
    cell = sizing.cell
    unit = sizing.devices[parts.units[0].role]
    columns = len(rows[0])
    side = pnp_array.arrange(parts.pnps, parts.ground)[0]
    segment = parts.resistors[0]
    calls = {
        f"{cell}_pnps": pnp_array.generator_call("Q", ptat.PNP_MODEL, side),
        f"{cell}_resistor": resistor.generator_call("R", ptat.RESISTOR_MODEL, segment.w, segment.l,
                                                    len(parts.resistors)),
        f"{cell}_pair": pair_call("M", sizing.devices[parts.pair[0].role]),
    }
    for index, count in enumerate(pfet_array.block_rows(len(rows), unit.w)):
        calls[f"{cell}_pfets{index}"] = pfet_array.generator_call("P", unit, columns, count)
    for part in parts.small:
        calls[f"{cell}_{part.name}"] = transistor_call(part.name, sizing.devices[part.role])
    return calls


def pair_call(name, size):
    # Both gates sit in one ring with their sources shared; the ring's met1 is drawn on
    # the left, which comes out on top once the cell is turned.
    return (f"magic::gencell sky130::{size.model} {name} w {size.w:.3f} l {size.l:.3f} nf 2 m 1 "
            f"guard 1 topc 1 botc 1 viagl 100")


# The block

def block_wiring(layout, top):
    wiring = Wiring(layout, top)
    for name, layer in (("mcon", MCON), ("met4_label", MET4_LABEL), ("met4_pin", MET4_PIN)):
        wiring.layers[name] = layout.layer(*layer)
    return wiring


@dataclass
class Floorplan:
    layout: object
    top: object
    ladder: object
    array: object
    pnps: object
    square: dict
    pair: object
    small: list


def draw_block(cell_name, parts, arrangement, drawn, area_um2, out_path):
    """Places and wires every part into out_path; returns the block's box. When the risers find no
    room, the block is placed again with the small devices on their next packing, under a higher
    limit that moves some of them to other shelves."""
    for looser in itertools.count():
        plan = place_parts(cell_name, parts, arrangement[1], drawn, looser)
        if plan is None:
            raise CowgmError(f"{crowded} on each of the {looser} packings of the small devices") from crowded
        try:
            wire_parts(plan, parts, arrangement, cell_name)
        except NoRoom as error:
            crowded = error
            continue
        check_thick_oxide(plan.layout, plan.top, cell_name)
        return write_checked(plan.layout, plan.top, cell_name, area_um2, out_path)


def place_parts(cell_name, parts, rows, drawn, looser):
    """The three bands in a new layout, the small devices on their looser-th packing; None past the last."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    ladder = place_resistor(layout, top, drawn[f"{cell_name}_resistor"], len(parts.resistors))
    array = place_pfet_array(layout, top, drawn, cell_name, rows, parts.units[0].w, ladder.box.top + BAND_GAP)
    band = array.box.top + BAND_GAP
    pnps, square = place_pnp_array(layout, top, drawn[f"{cell_name}_pnps"], parts, band)
    pair = place_pair(layout, top, drawn[f"{cell_name}_pair"], db.Point(pnps.box.right + SMALL_GAP, band))

    right = max(array.box.right, ladder.box.right)
    regions = [(pair.box.left + TAB_OUT, pair.box.right - TAB_OUT, pair.box.top + BAND_GAP),
               (pair.box.right + SMALL_GAP, right - TAB_OUT, band)]
    small = place_small(layout, top, drawn, parts.small, cell_name, regions, pnps.box.top, looser)
    if small is None:
        return None
    return Floorplan(layout, top, ladder, array, pnps, square, pair, small)


def wire_parts(plan, parts, arrangement, cell_name):
    wiring = block_wiring(plan.layout, plan.top)
    pnp_pins, tracks = wire_pnp_array(wiring, plan.pnps, plan.square, parts.ground)
    pins = resistor_pins(wiring, plan.ladder, parts) + pnp_pins + pair_pins(wiring, plan.pair, parts.pair)
    pins += shelf_rails(wiring, plan.small)
    for placed_part in plan.small:
        pins += small_pins(wiring, placed_part)
    wire_nets(wiring, plan.array, arrangement, parts, pins, tracks, cell_name)


def wire_nets(wiring, array, arrangement, parts, pins, tracks, cell_name):
    """Risers from every pin to its net's bus, then the pfet array's columns where the risers
    leave room, the array's own wiring, the buses and the labels."""
    gate_line, rows = arrangement
    met2 = [(net, box(left, y - 130, right, y + 130)) for net, y, left, right in tracks]
    nets = pfet_array.column_nets(rows, parts.supply, gate_line)
    heights = [pin.y for pin in pins]
    bus_y = bus_levels(pins, nets, (array.box.bottom, array.box.top), (min(heights), max(heights)))
    router = route(lambda: Router(wiring, met2), pins, bus_y)
    columns = router.choose_columns(nets, *pfet_array.column_span(array))
    pfet_array.draw(wiring, array, rows, parts.supply, gate_line, columns, cell_name)
    label_ports(wiring, router.buses(bus_y), bus_y)


# Place the resistor, the pfet array and the pnp array

def _instance(top, cell, trans):
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def strip_pin(wiring, net, strip, where):
    """A pin along a horizontal met1 strip. The strip is thickened to the via1 pad's height
    first, so that no pad overhangs it and leaves a sliver beside another shape."""
    middle = strip.center().y
    if strip.height() < TAB_HEIGHT:
        wiring.draw("met1", box(strip.left, middle - TAB_HEIGHT // 2, strip.right, middle + TAB_HEIGHT // 2))
    return Pin(net, "met1", middle, strip.left + PAD_HALF, strip.right - PAD_HALF, where)


def place_resistor(layout, top, path, segments):
    ladder, trans = resistor.placed(resistor.read(layout, path, segments), db.Point(0, 0))
    _instance(top, ladder.cell, trans)
    return ladder


def place_pfet_array(layout, top, drawn, cell_name, rows, unit_width, bottom):
    blocks = pfet_array.block_rows(len(rows), unit_width)
    paths = [drawn[f"{cell_name}_pfets{index}"] for index in range(len(blocks))]
    return pfet_array.place(layout, top, paths, len(rows[0]), blocks, db.Point(0, bottom))


def place_pnp_array(layout, top, path, parts, bottom):
    side, square = pnp_array.arrange(parts.pnps, parts.ground)
    pnps = pnp_array.read(layout, path, side)
    shift = db.Vector(-pnps.box.left, bottom - pnps.box.bottom)
    _instance(top, pnps.cell, db.Trans(shift))
    return pnp_array.placed(pnps, shift), square


def wire_pnp_array(wiring, pnps, square, ground):
    """The frame and emitter tracks; returns the pins and the tracks."""
    frame = pnp_array.draw_frame(wiring, pnps, square)
    tracks = pnp_array.draw_tracks(wiring, pnps, square)
    pins = [Pin(net, "met2", y, left + PAD_HALF + 30, right - PAD_HALF - 30, f"pnp track {net}")
            for net, y, left, right in tracks]
    strip = pnp_array.COLLECTOR_OUTSIDE - pnp_array.FRAME_CLEARANCE
    pins.append(Pin(ground, "met1", frame.bottom + strip // 2 // 5 * 5, frame.left + PAD_HALF,
                    frame.right - PAD_HALF, "pnp frame"))
    return pins, tracks


def resistor_pins(wiring, ladder, parts):
    first, last = resistor.join(wiring, ladder)
    body = parts.resistors[0].nets[2]
    ends = [(first, parts.resistors[0].nets[0]), (last, parts.resistors[-1].nets[1]), (ladder.ring, body)]
    return [strip_pin(wiring, net, shape, f"resistor {net}") for shape, net in ends]


# Place the input pair and the small devices

@dataclass
class PairView:
    box: object
    strips: list     # the three diffusion strips, bottom first
    gates: list      # the first finger's gate strip at the left end and the second's at the right
    ring: object


def place_pair(layout, top, path, origin):
    """The pair's two-finger cell, turned so that its strips lie along the band and its ring's met1 is on top."""
    source, flat, cell, bbox = read_flat(layout, path)
    turned = bbox.transformed(db.Trans(QUARTER_TURN, 0, 0))
    trans = db.Trans(QUARTER_TURN, origin.x - turned.left, origin.y - turned.bottom)
    _instance(top, cell, trans)
    shapes = [shape.transformed(trans) for shape in merged_boxes(source, flat, MET1)]
    placed_box = bbox.transformed(trans)
    long = sorted((shape for shape in shapes if shape.width() > placed_box.width() // 2), key=lambda shape: shape.bottom)
    gates = sorted((shape for shape in shapes if shape.height() > shape.width()), key=lambda shape: shape.bottom)
    middle = placed_box.center().x
    ends = ([gate for gate in gates if gate.center().x < middle], [gate for gate in gates if gate.center().x > middle])
    if len(long) != 4 or any(len(end) != 2 for end in ends):
        raise CowgmError(f"{path}: expected three diffusion strips, a ring and two gate strips at each end on met1, "
                         f"found {len(long)} long strips and {len(gates)} gate strips")
    return PairView(placed_box, long[:3], [ends[0][0], ends[1][1]], long[3])


def _tab(wiring, strip, toward, reach):
    """A met1 tab from the middle of a vertical strip out to x reach; returns its pin range."""
    middle = strip.center().y
    left, right = (reach, strip.right) if toward == "left" else (strip.left, reach)
    wiring.draw("met1", box(left, middle - TAB_HEIGHT // 2, right, middle + TAB_HEIGHT // 2))
    if toward == "left":
        return middle, left + PAD_HALF, strip.center().x
    return middle, strip.center().x, right - PAD_HALF


def pair_pins(wiring, pair, devices):
    first, second = devices
    pins = [strip_pin(wiring, net, strip, f"pair {net}")
            for strip, net in zip(pair.strips, (first.nets[0], first.nets[2], second.nets[0]))]
    for gate, device, toward, reach in ((pair.gates[0], first, "left", pair.box.left - TAB_OUT),
                                        (pair.gates[1], second, "right", pair.box.right + TAB_OUT)):
        y, low, high = _tab(wiring, gate, toward, reach)
        pins.append(Pin(device.nets[1], "met1", y, low, high, f"{device.name} gate"))
    pins.append(strip_pin(wiring, first.nets[3], pair.ring, "pair ring"))
    return pins


@dataclass
class Region:
    left: int
    right: int
    bottom: int
    top: int = None    # a bay's top is its shelf's; the band's own regions reach up to the limit
    shelves: list = field(default_factory=list)


@dataclass
class Shelf:
    side: str        # below or above: a shelf holds devices whose rings face one way, so that they line up
    bottom: int
    height: int
    cursor: int
    members: list
    bay: Region = None   # the room beside the members, once a device under half the shelf's height takes it


def shelves(devices, regions, lowest, looser=0):
    """Shelves of devices [(ring side, width, height)], tallest first, filling regions [(left, right, bottom)]
    up to a limit: the lowest from lowest on at which they all fit, or with looser n the n-th higher
    limit after it that moves a device. Returns each device's lower left corner and its shelf, or
    None past the last packing. Devices with their ring below (nfets and the native) stand on the
    shelf's bottom and pfets hang from its top, and each shelf is spread over its region's width to
    leave the risers room between the devices."""
    order = sorted(range(len(devices)), key=lambda index: -devices[index][2])
    limit, fits = lowest, 0
    while True:
        bands = [Region(left, right, bottom) for left, right, bottom in regions]
        refused = []
        if all(any(_shelf_place(band, limit, refused, index, *devices[index]) for band in bands)
               for index in order):
            if fits == looser:
                corners = [None] * len(devices)
                for band in bands:
                    _spread(band, devices, corners)
                return corners
            fits += 1
        if not refused:
            if fits:
                return None
            widest = max(width for _, width, _ in devices)
            raise CowgmError(f"a small device of {widest / 1000:.2f} um is wider than the band beside the pair")
        # The packing only changes where the limit passes a height that a shelf was refused, so
        # the least of those is the next limit worth trying.
        limit = min(refused)


def _shelf_place(region, limit, refused, index, side, width, height):
    """Puts one device beside the members of a shelf of its side with room, in a shelf's bay, or on
    a new shelf; returns False, noting in refused the limit it would have needed, if none has room."""
    for shelf in region.shelves:
        if shelf.bay is not None:
            if _shelf_place(shelf.bay, limit, refused, index, side, width, height):
                return True
        elif (shelf.side == side and shelf.cursor + width <= region.right
              and shelf.height < 2 * height <= 2 * shelf.height):
            shelf.cursor += width + SMALL_GAP
            shelf.members.append(index)
            return True
    for shelf in region.shelves:
        if shelf.bay is None and 2 * height <= shelf.height and shelf.cursor + width <= region.right:
            shelf.bay = Region(shelf.cursor, region.right, shelf.bottom, shelf.bottom + shelf.height)
            return _shelf_place(shelf.bay, limit, refused, index, side, width, height)
    last = region.shelves[-1] if region.shelves else None
    level = last.bottom + last.height + BAND_GAP if last else region.bottom
    if region.left + width > region.right:
        return False
    if level + height > (limit if region.top is None else region.top):
        if region.top is None:
            refused.append(level + height)
        return False
    region.shelves.append(Shelf(side, level, height, region.left + width + SMALL_GAP, [index]))
    return True


def _spread(region, devices, corners):
    """Each shelf's corners, its members spread over the width its bay leaves them."""
    for shelf in region.shelves:
        right = region.right if shelf.bay is None else shelf.bay.left - SMALL_GAP
        spare = (right - shelf.cursor + SMALL_GAP) // len(shelf.members)
        x = region.left + spare // 2
        for index in shelf.members:
            side, width, height = devices[index]
            y = shelf.bottom if side == "below" else shelf.bottom + shelf.height - height
            corners[index] = (x // 5 * 5, y, shelf)
            x += width + SMALL_GAP + spare
        if shelf.bay is not None:
            _spread(shelf.bay, devices, corners)


@dataclass
class SmallDevice:
    part: object
    view: object     # read_device's view, moved into place
    shelf: object


def footprints(views):
    """Each device's box, grown on its ring's side so that every ring of a side lies at one depth
    in its footprint: the native's hvi reaches further past its ring than an nfet's implant does,
    and a shelf lines up footprints."""
    def depth(view):
        return view.ring.bottom - view.box.bottom if RING_SIDE[view.type] == "below" else view.box.top - view.ring.top
    deepest = {}
    for view in views:
        side = RING_SIDE[view.type]
        deepest[side] = max(deepest.get(side, 0), depth(view))
    grown = []
    for view in views:
        more = deepest[RING_SIDE[view.type]] - depth(view)
        outline = view.box
        grown.append(box(outline.left, outline.bottom - more, outline.right, outline.top)
                     if RING_SIDE[view.type] == "below" else box(outline.left, outline.bottom, outline.right, outline.top + more))
    return grown


def place_small(layout, top, drawn, small, cell_name, regions, lowest, looser=0):
    """The small devices placed on their looser-th packing; None past the last."""
    views = [read_device(layout, drawn[f"{cell_name}_{part.name}"], part.name, part.kind) for part in small]
    feet = footprints(views)
    sizes = [(RING_SIDE[view.type], foot.width(), foot.height()) for view, foot in zip(views, feet)]
    corners = shelves(sizes, regions, lowest, looser)
    if corners is None:
        return None
    placed_parts = []
    for part, view, foot, (x, y, shelf) in zip(small, views, feet, corners):
        trans = db.Trans(db.Vector(x - foot.left, y - foot.bottom))
        _instance(top, view.cell, trans)
        view.box = view.box.transformed(trans)
        view.ring = view.ring.transformed(trans)
        for terminal in view.terminals.values():
            terminal.x += trans.disp.x
            terminal.x_low += trans.disp.x
            terminal.y_low += trans.disp.y
            terminal.y_high += trans.disp.y
        placed_parts.append(SmallDevice(part, view, shelf))
    return placed_parts


def _strip(terminal):
    return box(terminal.x_low, terminal.y_low, 2 * terminal.x - terminal.x_low, terminal.y_high)


def shelf_rails(wiring, small):
    """Joins the rings of each shelf into one met1 rail; returns a pin for each rail."""
    pins = []
    for shelf in {id(device.shelf): device.shelf for device in small}.values():
        members = [device for device in small if device.shelf is shelf]
        rings = [device.view.ring for device in members]
        nets = {device.part.nets[3] for device in members}
        if len(nets) != 1 or len({(ring.bottom, ring.top) for ring in rings}) != 1:
            raise CowgmError(f"the rings of a shelf of {', '.join(device.part.name for device in members)} "
                             f"are not in line or not on one net ({sorted(nets)})")
        # The rail runs on under the outer tabs, whose drops land on it
        rail = box(min(device.view.box.left for device in members) - TAB_OUT, rings[0].bottom,
                   max(device.view.box.right for device in members) + TAB_OUT, rings[0].top)
        wiring.draw("met1", rail)
        pins.append(strip_pin(wiring, nets.pop(), rail, f"rail of {members[0].part.name}'s shelf"))
    return pins


def small_pins(wiring, device):
    """A tab out of each side for source and drain, which drops onto the ring's rail when it is on
    the ring's net, and the gate strip away from the ring, drawn out across the device. A gate on
    the ring's net (the native's, held at vss) is drawn out to a drop instead of rising to its bus."""
    part, view = device.part, device.view
    drain, gate, source, body = part.nets
    pins, drops = [], []
    for terminal, net, toward, reach in (("source", source, "left", view.box.left - TAB_OUT),
                                         ("drain", drain, "right", view.box.right + TAB_OUT)):
        y, low, high = _tab(wiring, _strip(view.terminals[terminal]), toward, reach)
        if net == body:
            edge = reach if toward == "left" else reach - TAB_HEIGHT
            drops.append((edge, y))
        else:
            pins.append(Pin(net, "met1", y, low, high, f"{part.name} {terminal}"))

    below = RING_SIDE[view.type] == "below"
    used, spare = ("gate_above", "gate_below") if below else ("gate_below", "gate_above")
    strip = _strip(view.terminals[used])
    drawn_out = box(view.box.left, strip.bottom, view.box.right, strip.top)
    if gate == body and drops:
        # the drop reaches on past its tab to the gate strip, which is drawn out to it
        edge, _ = drops[0]
        drawn_out = box(min(edge, drawn_out.left), strip.bottom, max(edge + TAB_HEIGHT, drawn_out.right), strip.top)
        drops[0] = (edge, strip.top if below else strip.bottom)
    for edge, y in drops:
        wiring.draw("met1", box(edge, y, edge + TAB_HEIGHT, view.ring.center().y))
    wiring.draw("met1", drawn_out)
    if gate != body or not drops:
        pins.append(strip_pin(wiring, gate, drawn_out, f"{part.name} gate"))
    pad_gate(wiring, _strip(view.terminals[spare]))
    return pins


def pad_gate(wiring, strip):
    """A gate strip that no wire lands on is drawn out to met1's area rule."""
    if strip.width() * strip.height() < MET1_AREA:
        half = -(-MET1_AREA // strip.height()) // 2 + 10
        middle = strip.center()
        wiring.draw("met1", box(middle.x - half, strip.bottom, middle.x + half, strip.top))


# Label the ports

def label_ports(wiring, ends, bus_y):
    """Each port and each labelled inner net at the middle of its met4 bus."""
    for net in ptat.PORTS + ptat.LABELLED:
        if net not in ends:
            raise CowgmError(f"net {net} has no bus to carry its label")
        left, right = ends[net]
        x, y = (left + right) // 2 // 5 * 5, bus_y[net]
        wiring.draw("met4_pin", box(x - 150, y - 150, x + 150, y + 150))
        wiring.top.shapes(wiring.layers["met4_label"]).insert(db.Text(net, db.Trans(x, y)))
