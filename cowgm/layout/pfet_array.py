"""The unit pfets of ptat_bias: rows of fingers in generator cells stacked to share their guard rings.

Every unit is its own finger with its own source and drain, so the units can be mixed freely.
A row's drains reach met2 tracks, one a net, and each net has a met3 column through the
whole array that the tracks of every row join. Sources go to the supply's track, and the
gates sit on a met2 line above the row.
"""

import math
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from cowgm import CowgmError
from cowgm.layout.devices import merged_boxes, read_flat
from cowgm.layout.wiring import MET1, TAP, box


# Nanometres
LATCHUP_SPAN = 28000           # between two rings, so that no diffusion lies 15 um from a tap
ROW_OVERHEAD = 825             # a row's pitch over its width, with gate contacts above only
SLOT_PITCH = 460
TRACK_HEIGHT = 260             # the via1 pad's height across a horizontal track
VIA1 = 150
VIA1_PAD = (260, 320)          # met1 across and along a strip
VIA2 = 200
VIA2_PAD = (370, 280)          # met2 along and across a track
COLUMN_WIDTH = 400
JUMPER_REACH = 300             # how far a gate-to-drain jumper reaches down the drain strip


@dataclass(frozen=True)
class Slot:
    name: str
    drain: str
    gate: str
    kind: str   # "line" (gate on the row's gate line), "diode", "borrowed" (gate from the diode beside it) or "dummy"


@dataclass
class Finger:
    source: object   # met1 strips and gate strip, in the array's placed coordinates
    drain: object
    gate: object


@dataclass
class PfetArray:
    cells: list      # the generator's cell of each block
    box: object
    fingers: list    # [row][column] of Finger, rows from the bottom
    ring: object     # the ring's met1 along the top


def generator_call(name, size, columns, rows):
    # doverlap 0 gives each finger its own diffusion, and topc 1 botc 0 a gate contact
    # above each row only, so the rows stack at the smallest pitch.
    return (f"magic::gencell sky130::{size.model} {name} w {size.w:.3f} l {size.l:.3f} nf {columns} m {rows} "
            f"guard 1 doverlap 0 topc 1 botc 0 viagt 100")


# Which unit goes where

def _items(units):
    """The units as placement items of one slot, or two for a diode and the unit that borrows its gate."""
    gate_line = Counter(unit.nets[1] for unit in units).most_common(1)[0][0]
    diodes = {}
    for unit in units:
        if unit.nets[1] == unit.nets[0] and unit.nets[1] != gate_line:
            diodes.setdefault(unit.nets[0], []).append(unit)
    paired = set()
    items = []
    for unit in units:
        gate = unit.nets[1]
        if gate in (gate_line, unit.nets[0]):
            continue
        if not diodes.get(gate):
            raise CowgmError(f"unit pfet {unit.name} takes its gate from {gate}, and no free diode-connected "
                             f"unit of {gate} can sit beside it")
        diode = diodes[gate].pop(0)
        paired |= {diode.name, unit.name}
        items.append((f"{diode.group}+{unit.group}", (Slot(diode.name, diode.nets[0], gate, "diode"),
                                                      Slot(unit.name, unit.nets[0], gate, "borrowed"))))
    for unit in units:
        if unit.name not in paired:
            kind = "line" if unit.nets[1] == gate_line else "diode"
            items.append((unit.group, (Slot(unit.name, unit.nets[0], unit.nets[1], kind),)))
    return gate_line, items


def _spread(items):
    """Items in an order that spreads every group evenly, so that each group's centroid sits in the middle."""
    groups = {}
    for group, item in items:
        groups.setdefault(group, []).append(item)
    ranked = []
    for order, (group, members) in enumerate(groups.items()):
        for index, item in enumerate(members):
            ranked.append(((index + 0.5) / len(members), order, item))
    return [item for *_, item in sorted(ranked, key=lambda entry: entry[:2])]


def arrange(units, columns, supply):
    """Rows of slots, bottom first and left to right, for the unit pfets in columns columns.

    The spread order runs along a serpentine through the array, and dummies (gate, drain
    and source on the supply) fill the slots left over.
    """
    if not units:
        raise CowgmError("the block has no unit pfets to place")
    gate_line, items = _items(units)
    used = sum(len(item) for _, item in items)
    rows = math.ceil(used / columns)
    items += [("dummy", (Slot(f"dummy{index}", supply, supply, "dummy"),)) for index in range(rows * columns - used)]

    queue = _spread(items)
    placed = []
    while queue:
        row = []
        while len(row) < columns and queue:
            fitting = next((index for index, item in enumerate(queue) if len(row) + len(item) <= columns), None)
            if fitting is None:
                raise CowgmError(f"the unit pfets do not fill rows of {columns}: a diode and its neighbour "
                                 f"would be split across two rows")
            row += queue.pop(fitting)
        if len(row) < columns:
            raise CowgmError(f"the unit pfets leave a row of {len(row)} in rows of {columns}")
        placed.append(row if len(placed) % 2 == 0 else row[::-1])
    return gate_line, placed


# The array's blocks

def block_rows(rows, width_um):
    """Rows in each block, bottom first. Every diffusion must lie within 15 um of a well tap (LU.3),
    so the array is cut into blocks whose rings are no more than about 28 um apart."""
    most = max(1, LATCHUP_SPAN // (round(width_um * 1000) + ROW_OVERHEAD))
    count = -(-rows // most)
    return [rows // count + (1 if index < rows % count else 0) for index in range(count)]


def _read_block(layout, path, columns, rows):
    """One block's cell and its fingers, with the met1 of every finger found by position."""
    source, top, cell, bbox = read_flat(layout, path)
    shapes = merged_boxes(source, top, MET1)
    ring = [shape for shape in shapes if shape.width() > bbox.width() // 2 and shape.top >= bbox.top - 500]
    strips = [shape for shape in shapes if shape.height() > shape.width()]
    gates = [shape for shape in shapes if shape.width() >= shape.height() and shape not in ring]
    taps = merged_boxes(source, top, TAP)
    if len(ring) != 1 or len(taps) != 1 or len(strips) != 2 * columns * rows or len(gates) != columns * rows:
        raise CowgmError(f"{path}: expected a ring, {2 * columns * rows} diffusion strips and {columns * rows} "
                         f"gate strips on met1, found {len(ring)}, {len(strips)} and {len(gates)}")

    fingers = []
    for row in range(rows):
        bottom = sorted({strip.bottom for strip in strips})[row]
        row_strips = sorted((strip for strip in strips if strip.bottom == bottom), key=lambda strip: strip.left)
        row_gates = sorted((gate for gate in gates if row_strips[0].top < gate.bottom < row_strips[0].top + 1000),
                           key=lambda gate: gate.left)
        if len(row_strips) != 2 * columns or len(row_gates) != columns:
            raise CowgmError(f"{path}: row {row} has {len(row_strips)} diffusion strips and {len(row_gates)} gates")
        fingers.append([Finger(row_strips[2 * column], row_strips[2 * column + 1], row_gates[column])
                        for column in range(columns)])
    # The ring is symmetric, so its lower side's middle lies as far above the tap's bottom
    # as the upper side's middle lies below the tap's top.
    lower_ring = taps[0].bottom + taps[0].top - ring[0].center().y
    return PfetArray([cell], bbox, fingers, ring[0]), lower_ring


def _moved(array, move):
    fingers = [[Finger(*(strip.transformed(move) for strip in (finger.source, finger.drain, finger.gate)))
                for finger in row] for row in array.fingers]
    return PfetArray(array.cells, array.box.transformed(move), fingers, array.ring.transformed(move))


def place(layout, top, paths, columns, rows_per_block, origin):
    """Stacks the blocks from origin up, each one's lower ring laid over the upper ring of the one
    below, so that they share it; returns the whole array, placed."""
    whole = None
    for path, rows in zip(paths, rows_per_block):
        block, lower_ring = _read_block(layout, path, columns, rows)
        if whole is None:
            move = db.Vector(origin.x - block.box.left, origin.y - block.box.bottom)
        else:
            move = db.Vector(whole.box.left - block.box.left, whole.ring.center().y - lower_ring)
        top.insert(db.CellInstArray(block.cells[0].cell_index(), db.Trans(move)))
        block = _moved(block, db.Trans(move))
        if whole is None:
            whole = block
        else:
            whole = PfetArray(whole.cells + block.cells, whole.box + block.box, whole.fingers + block.fingers,
                              block.ring)
    return whole


# Wiring

def track_count(width_um):
    """How many met2 tracks fit over a row of units of this width."""
    return (round(width_um * 1000) - VIA1_PAD[1]) // SLOT_PITCH + 1


def slot_levels(finger):
    """The y of each met2 track over a row, bottom first, inside the strips' height."""
    low = finger.source.bottom + VIA1_PAD[1] // 2
    high = finger.source.top - VIA1_PAD[1] // 2
    return [low + index * SLOT_PITCH for index in range((high - low) // SLOT_PITCH + 1)]


def row_tracks(row_slots, supply, levels, where):
    """{net: track y} for one row: the supply lowest, then the drains' nets in the order they appear."""
    nets = [supply] + [net for net in dict.fromkeys(slot.drain for slot in row_slots) if net != supply]
    if len(nets) > len(levels):
        raise CowgmError(f"{where} needs {len(nets)} met2 tracks ({', '.join(nets)}) and the strips hold "
                         f"{len(levels)}; give the array fewer columns")
    return dict(zip(nets, levels))


def column_nets(rows, supply, gate_line):
    """The nets that need a met3 column: the supply, the gate line and every drain's net."""
    return list(dict.fromkeys([supply, gate_line] + [slot.drain for row in rows for slot in row]))


def column_span(array):
    """Where the columns may lie: over the strips, from the array's bottom to its top."""
    left, right = array.fingers[0][0].source.left, array.fingers[0][-1].drain.right
    return left + COLUMN_WIDTH, right - COLUMN_WIDTH, array.box.bottom, array.box.top


def via1(wiring, x, y, along_vertical):
    across, along = VIA1_PAD
    width, height = (across, along) if along_vertical else (along, across)
    wiring.draw("met1", box(x - width // 2, y - height // 2, x + width // 2, y + height // 2))
    wiring.draw("via1", box(x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2))
    wiring.draw("met2", box(x - VIA1_PAD[1] // 2, y - TRACK_HEIGHT // 2, x + VIA1_PAD[1] // 2, y + TRACK_HEIGHT // 2))


def via2(wiring, x, y):
    wiring.draw("met2", box(x - VIA2_PAD[0] // 2, y - VIA2_PAD[1] // 2, x + VIA2_PAD[0] // 2, y + VIA2_PAD[1] // 2))
    wiring.draw("via2", box(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2))


def tie_gate(wiring, finger, neighbour=None):
    """Joins a finger's gate strip to its own drain strip, or to the gate strip of the finger beside it."""
    gate, drain = finger.gate, finger.drain
    if neighbour is None:
        wiring.draw("met1", box(min(gate.right, drain.left), drain.top - JUMPER_REACH, drain.right, gate.top))
        return
    other = neighbour.gate
    wiring.draw("met1", box(min(gate.right, other.right), gate.bottom, max(gate.left, other.left), gate.top))


def wire_row(wiring, fingers, row_slots, supply, gate_line, columns, where):
    """One row's vias, gate ties and met2 tracks: a track for each drain net and the gate line above."""
    tracks = row_tracks(row_slots, supply, slot_levels(fingers[0]), where)
    reach = {net: [columns[net]] for net in tracks}
    gate_y = fingers[0].gate.center().y
    gate_reach = [columns[gate_line]]
    for index, (finger, slot) in enumerate(zip(fingers, row_slots)):
        via1(wiring, finger.source.center().x, tracks[supply], True)
        reach[supply].append(finger.source.center().x)
        via1(wiring, finger.drain.center().x, tracks[slot.drain], True)
        reach[slot.drain].append(finger.drain.center().x)
        if slot.kind == "line":
            via1(wiring, finger.gate.center().x, gate_y, False)
            gate_reach.append(finger.gate.center().x)
        elif slot.kind in ("diode", "dummy"):
            tie_gate(wiring, finger)
        else:
            partner = next(other for other in (index - 1, index + 1) if 0 <= other < len(row_slots)
                           and row_slots[other].kind == "diode" and row_slots[other].drain == slot.gate)
            tie_gate(wiring, finger, fingers[partner])

    lines = [(net, y, reach[net]) for net, y in tracks.items()] + [(gate_line, gate_y, gate_reach)]
    for net, y, xs in lines:
        wiring.draw("met2", box(min(xs) - VIA2_PAD[0] // 2, y - TRACK_HEIGHT // 2,
                                max(xs) + VIA2_PAD[0] // 2, y + TRACK_HEIGHT // 2))
        via2(wiring, columns[net], y)


def draw(wiring, array, rows, supply, gate_line, columns, cell_name):
    """Wires the placed array to its met3 columns at {net: x}."""
    for index, (fingers, row_slots) in enumerate(zip(array.fingers, rows)):
        wire_row(wiring, fingers, row_slots, supply, gate_line, columns, f"{cell_name}: pfet row {index}")

    # The supply's column also takes the ring, which taps the well
    ring_y = array.ring.center().y
    via1(wiring, columns[supply], ring_y, False)
    wiring.draw("met2", box(columns[supply] - VIA2_PAD[0] // 2, ring_y - VIA2_PAD[0] // 2,
                            columns[supply] + VIA2_PAD[0] // 2, ring_y + VIA2_PAD[0] // 2))
    via2(wiring, columns[supply], ring_y)

    for x in columns.values():
        wiring.draw("met3", box(x - COLUMN_WIDTH // 2, array.box.bottom, x + COLUMN_WIDTH // 2, array.box.top))
