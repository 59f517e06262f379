"""Layout of cowgm's cells: devices from Magic's generators, placed and wired in klayout.db.

Parts: ``devices`` runs the kit's generators and reads their GDS, ``row`` places and
wires a row of devices (gmc_ota and the bias diode), ``capacitors`` lays out the MIM
array, and ``top`` puts gmc_lpf together and routes it.
"""

import os
import shutil
import tempfile
from pathlib import Path

from cowgm import CowgmError
from cowgm.circuit import DEVICES
from cowgm.layout import devices, row, top
from cowgm.layout.devices import capacitor_call, run_magic, transistor_call
from cowgm.layout.wiring import MET1_LABEL, MET3_LABEL

CELLS = ("gmc_ota", "gmc_lpf")


def _unit_box_um(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return round(box.width(), 3), round(box.height(), 3)


def build(sizing, build_folder="build", cells=CELLS):
    """Draws the cells of a sizing into build_folder/gds; nothing is left in place on failure."""
    unknown = set(cells) - set(CELLS)
    if unknown or "gmc_ota" not in cells:
        raise CowgmError(f"cowgm draws gmc_ota, and gmc_lpf on top of it, not {', '.join(sorted(cells))}")
    build_folder = Path(build_folder)
    gds_folder = build_folder / "gds"
    script_folder = build_folder / "layout"
    for folder in (gds_folder, script_folder):
        folder.mkdir(parents=True, exist_ok=True)
    ota = sizing.cells["gmc_ota"]
    block = sizing.cells["gmc_lpf"]

    calls = {f"gmc_ota_{device.name}": transistor_call(device.name, ota.devices[device.role])
             for device in DEVICES["gmc_ota"]}
    if "gmc_lpf" in cells:
        from cowgm import size
        _, targets = size.read_sizing(sizing.source)
        columns, rows, _, _ = size.array_shape(block.units["C1"], block.units["C2"], targets.unit, targets.row)
        calls.update({f"gmc_lpf_bias_{device.name}": transistor_call(device.name, block.devices[device.role])
                      for device in DEVICES["gmc_lpf"]})
        calls["gmc_lpf_unit"] = capacitor_call("C", block.capacitor)

    work = Path(tempfile.mkdtemp(prefix=".layout-", dir=build_folder)).resolve()
    try:
        drawn = devices.draw(calls, sizing.kit, work)
        written = [work / "gmc_ota.gds"]
        row.place_and_wire("gmc_ota", ota.devices,
                           {device.name: drawn[f"gmc_ota_{device.name}"] for device in DEVICES["gmc_ota"]},
                           written[-1])
        if "gmc_lpf" in cells:
            unit_box = _unit_box_um(drawn["gmc_lpf_unit"])
            if unit_box != tuple(targets.unit.box):
                raise CowgmError(f"Magic's MIM unit is {unit_box[0]} x {unit_box[1]} um, but the design file "
                                 f"gives {targets.unit.box[0]} x {targets.unit.box[1]} um")
            written.append(work / "gmc_lpf_bias.gds")
            row.place_and_wire("gmc_lpf_bias", block.devices,
                               {device.name: drawn[f"gmc_lpf_bias_{device.name}"] for device in DEVICES["gmc_lpf"]},
                               written[-1])
            written.append(work / "gmc_lpf.gds")
            top.draw_block(block.units, (columns, rows), targets.unit.pitch, targets.area,
                           {"gmc_ota": written[0], "gmc_lpf_bias": written[1], "unit": drawn["gmc_lpf_unit"]},
                           written[-1])

        names = sizing.names
        for path in list(drawn.values()) + written:
            placed = gds_folder / f"{renamed(path.stem, names)}.gds"
            if placed.stem == path.stem:
                os.replace(path, placed)
            else:
                rename_cells(path, placed, names)
        os.replace(work / "devices.tcl", script_folder / f"{names['gmc_lpf']}_devices.tcl")
    finally:
        if not os.environ.get("COWGM_KEEP"):
            shutil.rmtree(work, ignore_errors=True)
    return {cell: gds_folder / f"{sizing.names[cell]}.gds" for cell in cells}


def renamed(name, names):
    """A cell's name in a block of other names: gmc_ota_M1 of gmc_ota_100hz becomes gmc_ota_100hz_M1."""
    for kind, name_of_kind in names.items():
        if name == kind or name.startswith(f"{kind}_"):
            return name_of_kind + name[len(kind):]
    return name


def rename_cells(source, target, names):
    """Copies a GDS with every one of our cells given the block's names."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(source))
    for cell in list(layout.each_cell()):
        new_name = renamed(cell.name, names)
        if new_name != cell.name:
            layout.rename_cell(cell.cell_index(), new_name)
    layout.write(str(target))
    os.remove(source)


__all__ = ["build", "run_magic", "MET1_LABEL", "MET3_LABEL", "CELLS"]
