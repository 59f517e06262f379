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

        for path in list(drawn.values()) + written:
            os.replace(path, gds_folder / path.name)
        os.replace(work / "devices.tcl", script_folder / "devices.tcl")
    finally:
        if not os.environ.get("COWGM_KEEP"):
            shutil.rmtree(work, ignore_errors=True)
    return {cell: gds_folder / f"{cell}.gds" for cell in cells}


__all__ = ["build", "run_magic", "MET1_LABEL", "MET3_LABEL", "CELLS"]
