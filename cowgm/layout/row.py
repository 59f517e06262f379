"""OTA placement: the devices of a cell in one row, wired on met1 and met2.

The devices stand in one row, nfets to the left with their rings joined into a vss
rail along the bottom, pfets to the right with a vdd rail along the top. Every other
net runs on met1 tracks in a channel above or below the row, reached by met2 stubs
that drop straight onto the devices' own met1 strips.
"""

from dataclasses import dataclass

import klayout.db as db

from cowgm import CowgmError
from cowgm.circuit import DEVICES, PORTS
from cowgm.layout.devices import RING_SIDE, read_device
from cowgm.layout.wiring import (DEVICE_GAP, LABEL_LENGTH, MET1_AREA, SPACING, STUB_PITCH, TRACK_PITCH, VIA_NARROW,
                                 VIA_SIZE, VIA_WIDE, Wiring, check_spacing, grid_above, grid_below)


@dataclass(frozen=True)
class Row:
    devices: tuple   # circuit Devices, in the order of the row
    ports: tuple
    channel: dict    # device: {terminal: "above" or "below"}


def _devices(cell, names):
    found = {device.name: device for device in DEVICES[cell]}
    return tuple(found[name] for name in names)


ROWS = {
    "gmc_ota": Row(
        _devices("gmc_ota", ("M5", "M1", "M2", "M3", "M4")),
        PORTS["gmc_ota"],
        {
            "M5": {"drain": "below", "gate": "below", "source": "below"},
            "M1": {"drain": "above", "gate": "below", "source": "below"},
            "M2": {"drain": "above", "gate": "below", "source": "below"},
            "M3": {"drain": "above", "gate": "above", "source": "above"},
            "M4": {"drain": "above", "gate": "above", "source": "above"},
        },
    ),
    # gmc_lpf's bias diode, drawn as a row of its own beside the OTAs
    "gmc_lpf_bias": Row(
        _devices("gmc_lpf", ("M1",)),
        ("ibias", "vss"),
        {"M1": {"drain": "below", "gate": "below", "source": "below"}},
    ),
}


# Half the across-width of a via's met1 pad
HALF_PAD = VIA_SIZE // 2 + VIA_NARROW


@dataclass
class PlacedRow:
    devices: dict    # name: circuit Device, in the order of the row
    views: dict      # name: DeviceView
    shifts: dict     # name: the device's placement
    box: object      # the devices' drawn box

    def moved(self, shape, name):
        return shape.transformed(self.shifts[name])


def place_and_wire(kind, cell_name, sizes, device_gds, out_path):
    """Draws ROWS[kind] as the cell cell_name with {role: size} from the devices' GDS into out_path."""
    plan = ROWS[kind]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    wiring = Wiring(layout, top)

    views = {device.name: read_device(layout, device_gds[device.name], device.name, sizes[device.role].type)
             for device in plan.devices}
    placed = place_row(top, plan, views)
    rails = draw_rails(wiring, cell_name, placed)
    pad_short_gates(wiring, placed)
    stubs = terminal_stubs(wiring, plan, placed)
    check_channels(cell_name, stubs, rails)

    label_at = {}
    for side, entries in stubs.items():
        draw_channel(wiring, side, entries, placed.box, rails, label_at)
    for side, (net, y, left) in rails.items():
        label_at.setdefault(net, (left + 2 * TRACK_PITCH, y))
    for port in plan.ports:
        if port not in label_at:
            raise CowgmError(f"{cell_name}: port {port} has no wire to carry its label")
        wiring.port(port, *label_at[port])

    check_spacing(layout, top, cell_name)
    layout.write(str(out_path))
    return top.bbox()


def place_row(top, plan, views):
    """Places the devices left to right, the nfets on one bottom line and the pfets on one top line."""
    heights = {kind: max((v.box.height() for v in views.values() if v.type == kind), default=0)
               for kind in ("nfet", "pfet")}
    x = 0
    shifts = {}
    for name, view in views.items():
        y = 0 if view.type == "nfet" else heights["pfet"] - view.box.height()
        shift = db.Trans(x - view.box.left, y - view.box.bottom)
        top.insert(db.CellInstArray(view.cell.cell_index(), shift))
        shifts[name] = shift
        x = grid_above(x + view.box.width() + DEVICE_GAP)

    row_box = db.Box()
    for name, view in views.items():
        row_box += view.box.transformed(shifts[name])
    return PlacedRow({device.name: device for device in plan.devices}, views, shifts, row_box)


def draw_rails(wiring, cell_name, placed):
    """Joins the rings on each side into one rail; returns {side: (net, y, left end)}."""
    rails = {}
    for side in ("below", "above"):
        members = [name for name, view in placed.views.items() if RING_SIDE[view.type] == side]
        if not members:
            continue
        nets = {placed.devices[name].body for name in members}
        if len(nets) != 1:
            raise CowgmError(f"{cell_name}: rings on the {side} side belong to {sorted(nets)}")
        rings = [placed.moved(placed.views[name].ring, name) for name in members]
        levels = {(ring.bottom, ring.top) for ring in rings}
        if len(levels) != 1:
            raise CowgmError(f"{cell_name}: the {side} rings are not in line")
        bottom, top_edge = levels.pop()
        rail_net = nets.pop()
        wiring.track(min(r.left for r in rings), max(r.right for r in rings),
                     (bottom + top_edge) // 2, width=top_edge - bottom)
        rails[side] = (rail_net, (bottom + top_edge) // 2, min(r.left for r in rings))
    return rails


def pad_short_gates(wiring, placed):
    """A short gate's strip falls under the met1 area rule when no wire lands on it, so it is drawn out."""
    for name, view in placed.views.items():
        offset = placed.shifts[name].disp
        for key in ("gate_below", "gate_above"):
            strip = view.terminals[key]
            height = strip.y_high - strip.y_low
            length = 2 * (strip.x - strip.x_low)
            if length * height < MET1_AREA:
                half = -(-MET1_AREA // height) // 2 + 10
                half = -(-half // 5) * 5
                wiring.track(strip.x - half + offset.x, strip.x + half + offset.x,
                             (strip.y_low + strip.y_high) // 2 + offset.y, width=height)


def terminal_stubs(wiring, plan, placed):
    """Where each terminal's met2 stub starts, by channel: {side: [(net, x, y, horizontal, where)]}."""
    stubs = {"below": [], "above": []}
    for name, view in placed.views.items():
        device = placed.devices[name]
        offset = placed.shifts[name].disp
        channel = plan.channel[name]
        for terminal, side in channel.items():
            net = getattr(device, terminal)
            strip = view.terminals[f"gate_{side}" if terminal == "gate" else terminal]
            x_at = strip.x + offset.x
            if strip.horizontal:
                y_at = (strip.y_low + strip.y_high) // 2 + offset.y
            elif side == "above":
                y_at = strip.y_high + offset.y - (VIA_SIZE // 2 + VIA_WIDE)
            else:
                y_at = strip.y_low + offset.y + (VIA_SIZE // 2 + VIA_WIDE)

            # On a short device the gate's via would crowd the source and drain
            # stubs, so the gate strip is carried out past the source in met1.
            neighbours = [view.terminals[other].x for other in ("source", "drain")
                          if channel[other] == side]
            if terminal == "gate" and any(abs(strip.x - other) < STUB_PITCH for other in neighbours):
                x_at = view.terminals["source"].x - STUB_PITCH + offset.x
                wiring.track(x_at, strip.x_low + offset.x, y_at, width=strip.y_high - strip.y_low)
            stubs[side].append((net, x_at, y_at, strip.horizontal, f"{name}.{terminal}"))
    return stubs


def check_channels(cell_name, stubs, rails):
    """Refuses a net that the channel plan sends both above and below the row."""
    nets_seen = {}
    for side, entries in stubs.items():
        for net, *_ in entries:
            nets_seen.setdefault(net, set()).add(side)
    for net, sides in nets_seen.items():
        rail_sides = {s for s, rail in rails.items() if rail[0] == net}
        if len(sides | rail_sides) > 1:
            raise CowgmError(f"{cell_name}: net {net} would need both channels")


def draw_channel(wiring, side, entries, row_box, rails, label_at):
    """One channel's met1 tracks and the met2 stubs down to them or to the side's rail."""
    track_of = draw_tracks(wiring, side, entries, row_box, rails, label_at)
    landings = {}
    for net, x_at, y_at, horizontal, _ in entries:
        if side in rails and rails[side][0] == net:
            y_to = rails[side][1]
        else:
            y_to = track_of[net]
        wiring.via(x_at, y_at, met1_horizontal=horizontal)
        wiring.stub(x_at, y_at, y_to)
        wiring.via(x_at, y_to, met1_horizontal=True)
        landings.setdefault((y_to, net), []).append(x_at)

    # Vias of one net that land close together on a track leave notches
    # narrower than the spacing rule between their pads, so they are bridged.
    for (y_to, _), places in landings.items():
        places.sort()
        for left, right in zip(places, places[1:]):
            if right - left < 2 * (HALF_PAD + VIA_WIDE - VIA_NARROW) + SPACING:
                wiring.bridge(left, right, y_to)


def draw_tracks(wiring, side, entries, row_box, rails, label_at):
    """A met1 track for each net of the channel but its rail's, nearest the row first, sharing a
    track where spans leave room; returns {net: track y} and puts each net's label place in label_at."""
    metal_edge = row_box.top if side == "above" else row_box.bottom
    clearance = SPACING + HALF_PAD + VIA_WIDE
    if side == "above":
        first = grid_above(metal_edge + clearance)
        step = TRACK_PITCH
    else:
        first = grid_below(metal_edge - clearance)
        step = -TRACK_PITCH

    spans = {}
    for net, x_at, *_ in entries:
        if side in rails and rails[side][0] == net:
            continue
        low, high = spans.get(net, (x_at, x_at))
        spans[net] = (min(low, x_at), max(high, x_at))
    track_ends = []
    track_of = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        if high - low < LABEL_LENGTH:
            middle = (low + high) // 2
            low, high = middle - LABEL_LENGTH // 2, middle + LABEL_LENGTH // 2
        low -= HALF_PAD + VIA_WIDE - VIA_NARROW
        high += HALF_PAD + VIA_WIDE - VIA_NARROW
        for index, end in enumerate(track_ends):
            if end + SPACING + 2 * VIA_WIDE < low:
                track_ends[index] = high
                break
        else:
            index = len(track_ends)
            track_ends.append(high)
        y = first + index * step
        track_of[net] = y
        wiring.track(low, high, y)
        label_at.setdefault(net, ((low + high) // 2, y))
    return track_of
