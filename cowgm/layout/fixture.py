"""A small MIM array, drawn as gmc_lpf's array is, for measuring what extraction adds to each unit."""

from dataclasses import dataclass

import klayout.db as db

from cowgm import CowgmError
from cowgm.layout import capacitors
from cowgm.layout.devices import read_capacitor
from cowgm.layout.wiring import MET3_LABEL, check_spacing

MET4_LABEL = (71, 5)
CELL = "unitcap"

# Columns C1 C2 C1, so the middle of the C2 column is surrounded by units on every side
COLUMNS = 3
ROWS = 3
UNITS = {"C1": 6, "C2": 3}
NETS = {"C1": "c1", "C2": "c2"}
SHEET = "vss"

# Keeps a label off the via3 array that the generator puts inside the plate
LABEL_INSET = 50


@dataclass(frozen=True)
class Fixture:
    path: object
    plan: object
    units: dict     # bank: unit count
    nets: dict      # bank: label of its top plates
    sheet: str
    inner: str      # bank of the unit in the middle of the array
    edge: str       # bank of the outer columns


def draw(unit_gds, unit_box_um, pitch_um, out_path):
    """Writes the fixture's GDS into out_path from one MIM unit of the kit's generator."""
    layout = db.Layout()
    layout.dbu = 0.001
    unit = read_capacitor(layout, unit_gds)
    drawn = (round(unit.box.width() * layout.dbu, 3), round(unit.box.height() * layout.dbu, 3))
    if drawn != tuple(unit_box_um):
        raise CowgmError(f"Magic's MIM unit is {drawn[0]} x {drawn[1]} um, but the design file "
                         f"gives {unit_box_um[0]} x {unit_box_um[1]} um")
    top = layout.create_cell(CELL)

    pitch = (round(pitch_um[0] * 1000), round(pitch_um[1] * 1000))
    array_plan = capacitors.plan(UNITS, COLUMNS, ROWS)
    array = capacitors.draw(layout, top, unit, array_plan, (0, 0), pitch)
    banks = {(column, row): bank for column, row, bank in array_plan.slots}
    inner = banks[(COLUMNS // 2, ROWS // 2)]
    edge = banks[(0, ROWS // 2)]
    if inner == edge or banks[(COLUMNS - 1, ROWS // 2)] != edge:
        raise CowgmError(f"{CELL}: the columns {' '.join(array_plan.columns)} put no other bank beside the "
                         f"middle unit")

    # Labels
    # The two C1 columns are joined by their common label alone, because a wire between them
    # would load C1 with capacitance that is not the units'. Magic warns that the label sits on
    # two unconnected nodes, and ext2spice then writes them as one net of that name.
    met4_label = layout.layer(*MET4_LABEL)
    for bank, plates in sorted(array.straps.items()):
        for low, high, bottom in plates:
            top.shapes(met4_label).insert(db.Text(NETS[bank], db.Trans((low + high) // 2, bottom + LABEL_INSET)))
    sheet = array.box
    top.shapes(layout.layer(*MET3_LABEL)).insert(
        db.Text(SHEET, db.Trans(sheet.left + LABEL_INSET, sheet.bottom + LABEL_INSET)))

    check_spacing(layout, top, CELL)
    layout.write(str(out_path))
    return Fixture(out_path, array_plan, dict(UNITS), dict(NETS), SHEET, inner, edge)
