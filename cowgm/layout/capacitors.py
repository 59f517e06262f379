"""The capacitor array: identical MIM units, C1 and C2 interleaved by column.

Every unit's met3 plate sits on one met3 sheet, which is vss. The top plates of a
column are joined in met4 from unit to unit, and each column's lowest unit drops a
met4 strap to its bank's bus below the array. Slots left over become dummies, whose
top plate is tied to their own met3 plate.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from cowgm import CowgmError
from cowgm.layout.wiring import UPPER_WIDTH, Wiring, box

BRIDGE_WIDTH = 2000


@dataclass(frozen=True)
class ArrayPlan:
    columns: tuple   # bank of each column, left to right
    slots: tuple     # (column, row, bank or None for a dummy), rows counted from the bus side


def column_order(first_columns, second_columns, first="C1", second="C2"):
    """Banks of the columns, the fewer spread evenly among the more, so both share one centroid."""
    total = first_columns + second_columns
    few, many = (second, first) if second_columns <= first_columns else (first, second)
    count = min(first_columns, second_columns)
    order = [many] * total
    for index in range(count):
        order[math.floor((index + 0.5) * total / count)] = few
    return tuple(order)


def plan(units, columns, rows):
    """Where each unit of {bank: count} goes in columns x rows, each column holding one bank."""
    needed = {bank: math.ceil(count / rows) for bank, count in units.items()}
    if any(count < 1 for count in units.values()):
        raise CowgmError(f"every bank needs a unit, not {units}")
    if sum(needed.values()) != columns:
        raise CowgmError(f"{units} in columns of {rows} need {sum(needed.values())} columns, not {columns}")
    order = column_order(needed["C1"], needed["C2"])
    slots = []
    for bank, count in units.items():
        where = [column for column, owner in enumerate(order) if owner == bank]
        # the units of a bank spread over its columns, the fuller columns first from the middle out
        middle = (columns - 1) / 2
        ranked = sorted(where, key=lambda column: (abs(column - middle), column))
        share = {column: count // len(where) for column in where}
        for column in ranked[:count % len(where)]:
            share[column] += 1
        for column in where:
            for row in range(rows):
                slots.append((column, row, bank if row < share[column] else None))
    return ArrayPlan(order, tuple(sorted(slots)))


@dataclass
class ArrayView:
    box: object       # the met3 sheet
    straps: dict      # bank: [(x_low, x_high, y_bottom)] of each column's lowest met4 plate
    rows: int


def draw(layout, top, unit, array_plan, origin, pitch):
    """Places the units of array_plan with their lower-left unit at origin; returns the array's view."""
    wiring = Wiring(layout, top)
    rows = 1 + max(row for _, row, _ in array_plan.slots)
    at = {}
    for column, row, bank in array_plan.slots:
        x = origin[0] + column * pitch[0] - unit.box.left
        y = origin[1] + row * pitch[1] - unit.box.bottom
        top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(x, y)))
        at[(column, row)] = (db.Trans(x, y), bank)

    sheet = db.Box()
    for trans, _ in at.values():
        sheet += unit.box.transformed(trans)
    wiring.draw("met3", sheet)

    straps = {}
    for (column, row), (trans, bank) in sorted(at.items()):
        plate = unit.top_plate.transformed(trans)
        middle = plate.center().x
        if bank is None:
            strip = unit.bottom_contact.transformed(trans)
            y = plate.center().y
            wiring.draw("met4", box(plate.right - UPPER_WIDTH, y - BRIDGE_WIDTH // 2, strip.left + UPPER_WIDTH,
                                    y + BRIDGE_WIDTH // 2))
            continue
        above = at.get((column, row + 1))
        if above is not None and above[1] == bank:
            upper = unit.top_plate.transformed(above[0])
            wiring.draw("met4", box(middle - BRIDGE_WIDTH // 2, plate.top - UPPER_WIDTH,
                                    middle + BRIDGE_WIDTH // 2, upper.bottom + UPPER_WIDTH))
        if row == 0:
            straps.setdefault(bank, []).append((plate.left, plate.right, plate.bottom))
    return ArrayView(sheet, straps, rows)
