"""The pnp pair of ptat_bias: a square of the kit's pnp units with Q1 in the middle.

The generator steps the kit's unit so that neighbours share their collector rings. We
cover the base and collector rings with one met1 frame, which is the ground, and run
the emitters out on met2 tracks, one a net in each row of units.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from cowgm import CowgmError
from cowgm.layout.devices import merged_boxes, read_flat
from cowgm.layout.wiring import MET1, box

# The kit's unit, measured from its emitter's met1 (3.05 um square): the collector
# ring's li begins 1.695 um out, and the li rings run about 0.70 um (base) and
# 1.45 um (collector) out from the emitter's met1 along their middles.
COLLECTOR_OUTSIDE = 1695
BASE_MIDDLE = 700
COLLECTOR_MIDDLE = 1450
FRAME_CLEARANCE = 300        # met1 frame to the emitter's met1, which is wide metal
MCON = 170
TRACK_OFFSET = 600           # met2 tracks above and below the emitter's middle
TRACK_HEIGHT = 260
VIA1 = 150
DUMMY_TIE = 400


@dataclass
class PnpArray:
    cell: object
    box: object
    emitters: list   # [row][column] of met1 boxes, rows from the bottom


def generator_call(name, model, side):
    return f"magic::gencell sky130::{model} {name} nx {side} ny {side}"


def arrange(pnps, ground):
    """{(column, row): part or None} for a square of pnps: the fewer-unit group nearest the middle.

    Returns the side and the places; a place left over holds a dummy, its emitter on ground.
    """
    if not pnps:
        raise CowgmError("the block has no pnp units to place")
    side = math.isqrt(len(pnps) - 1) + 1
    middle = (side - 1) / 2
    places = sorted(((column, row) for column in range(side) for row in range(side)),
                    key=lambda place: ((place[0] - middle) ** 2 + (place[1] - middle) ** 2, place[1], place[0]))
    groups = {}
    for part in pnps:
        groups.setdefault(part.role, []).append(part)
    ordered = [part for _, members in sorted(groups.items(), key=lambda item: len(item[1])) for part in members]
    arrangement = {place: None for place in places}
    arrangement.update(zip(places, ordered))
    for part in ordered:
        if part.nets[0] != ground or part.nets[1] != ground:
            raise CowgmError(f"pnp {part.name} has collector {part.nets[0]} and base {part.nets[1]}; "
                             f"the array ties both to {ground}")
    return side, arrangement


def read(layout, path, side):
    source, top, cell, bbox = read_flat(layout, path)
    emitters = merged_boxes(source, top, MET1)
    if len(emitters) != side * side:
        raise CowgmError(f"{path}: expected {side * side} emitters on met1, found {len(emitters)}")
    emitters.sort(key=lambda shape: (shape.bottom, shape.left))
    return PnpArray(cell, bbox, [emitters[row * side:(row + 1) * side] for row in range(side)])


def placed(array, shift):
    move = db.Trans(shift)
    return PnpArray(array.cell, array.box.transformed(move),
                    [[emitter.transformed(move) for emitter in row] for row in array.emitters])


def _mcons(wiring, emitter, reach):
    """One contact from li to met1 in the middle of each side of the ring reach out from the emitter."""
    centre = emitter.center()
    half_x, half_y = emitter.width() // 2 + reach, emitter.height() // 2 + reach
    for x, y in ((centre.x - half_x, centre.y), (centre.x + half_x, centre.y),
                 (centre.x, centre.y - half_y), (centre.x, centre.y + half_y)):
        wiring.draw("mcon", box(x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2))


def draw_frame(wiring, array, arrangement):
    """The ground frame over the base and collector rings, with dummies' emitters tied to it."""
    frame = db.Region()
    for row, emitters in enumerate(array.emitters):
        for column, emitter in enumerate(emitters):
            outer = emitter.enlarged(COLLECTOR_OUTSIDE, COLLECTOR_OUTSIDE)
            frame += db.Region(outer) - db.Region(emitter.enlarged(FRAME_CLEARANCE, FRAME_CLEARANCE))
            _mcons(wiring, emitter, BASE_MIDDLE)
            _mcons(wiring, emitter, COLLECTOR_MIDDLE)
            if arrangement[(column, row)] is None:
                middle = emitter.center().y
                wiring.draw("met1", box(emitter.left - FRAME_CLEARANCE, middle - DUMMY_TIE // 2,
                                        emitter.left + DUMMY_TIE, middle + DUMMY_TIE // 2))
    for polygon in frame.merged().each():
        wiring.top.shapes(wiring.layers["met1"]).insert(polygon)
    return frame.merged().bbox()


def draw_tracks(wiring, array, arrangement):
    """A met2 track for each emitter net in each row; returns them as (net, y, left, right)."""
    tracks = []
    for row, emitters in enumerate(array.emitters):
        nets = sorted({arrangement[(column, row)].nets[2] for column in range(len(emitters))
                       if arrangement[(column, row)] is not None})
        if len(nets) > 2:
            raise CowgmError(f"pnp row {row} holds {len(nets)} emitter nets and has room for 2 tracks")
        middle = emitters[0].center().y
        levels = {net: middle + offset for net, offset in zip(nets, (-TRACK_OFFSET, TRACK_OFFSET))}
        left, right = emitters[0].left, emitters[-1].right
        for net, y in levels.items():
            wiring.draw("met2", box(left, y - TRACK_HEIGHT // 2, right, y + TRACK_HEIGHT // 2))
            tracks.append((net, y, left, right))
        for column, emitter in enumerate(emitters):
            part = arrangement[(column, row)]
            if part is not None:
                x, y = emitter.center().x, levels[part.nets[2]]
                wiring.draw("via1", box(x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2))
    return tracks
