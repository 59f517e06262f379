"""The resistor of ptat_bias: side-by-side segments of one generator cell, joined in series in met1.

The cell is turned a quarter so that the segments lie along the block's width, and
the ring's met1 (drawn on the generator's left) comes out on top.
"""

from dataclasses import dataclass

import klayout.db as db

from cowgm import CowgmError
from cowgm.layout.devices import merged_boxes, read_flat
from cowgm.layout.wiring import MET1, box

TURN = db.Trans.R270


@dataclass
class Ladder:
    cell: object
    box: object
    heads: list      # per segment, its two end contacts' met1, in the order of the chain
    ring: object


def generator_call(name, model, width, length, segments):
    return f"magic::gencell sky130::{model} {name} w {width:.3f} l {length:.3f} nx {segments} viagl 100"


def chain(resistors):
    """The segments in series order; refuses a set that is not one unbranched chain."""
    for first, second in zip(resistors, resistors[1:]):
        if first.nets[1] != second.nets[0]:
            raise CowgmError(f"resistor {second.name} starts at {second.nets[0]}, not at {first.name}'s "
                             f"end {first.nets[1]}; the ladder draws one series chain")
    lengths = {(part.w, part.l) for part in resistors}
    if len(lengths) != 1:
        raise CowgmError(f"the resistor segments differ in size ({sorted(lengths)}); the ladder draws equal ones")
    return resistors


def read(layout, path, segments):
    """The ladder's cell and, per segment from left to right, its lower and upper end contacts."""
    source, top, cell, bbox = read_flat(layout, path)
    shapes = merged_boxes(source, top, MET1)
    ring = [shape for shape in shapes if shape.height() > bbox.height() // 2]
    heads = sorted((shape for shape in shapes if shape not in ring), key=lambda shape: (shape.left, shape.bottom))
    if len(ring) != 1 or len(heads) != 2 * segments:
        raise CowgmError(f"{path}: expected a ring and {2 * segments} end contacts on met1, "
                         f"found {len(ring)} and {len(heads)}")
    return Ladder(cell, bbox, [heads[2 * index:2 * index + 2] for index in range(segments)], ring[0])


def placed(ladder, origin):
    """The ladder turned and moved so that its box's lower left corner sits at origin."""
    turned = ladder.box.transformed(db.Trans(TURN, 0, 0))
    trans = db.Trans(TURN, origin.x - turned.left, origin.y - turned.bottom)
    return Ladder(ladder.cell, ladder.box.transformed(trans),
                  [[head.transformed(trans) for head in pair] for pair in ladder.heads],
                  ladder.ring.transformed(trans)), trans


def join(wiring, ladder):
    """Bridges each segment to the next at alternate ends; returns the two free end contacts."""
    segments = len(ladder.heads)
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        one, other = ladder.heads[index][end], ladder.heads[index + 1][end]
        wiring.draw("met1", box(min(one.left, other.left), min(one.bottom, other.bottom),
                                max(one.right, other.right), max(one.top, other.top)))
    last_free = 0 if segments % 2 == 0 else 1
    return ladder.heads[0][0], ladder.heads[-1][last_free]
