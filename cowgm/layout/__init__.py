"""Layout of cowgm's cells: devices from Magic's generators, placed and wired in klayout.db.

Parts: ``devices`` runs the kit's generators and reads their GDS, ``row`` places and
wires a row of devices (gmc_ota and the bias diode), ``capacitors`` lays out the MIM
array, and ``top`` puts gmc_lpf together and routes it. ``bias`` draws ptat_bias from
``pfet_array``, ``pnp_array`` and ``resistor``, and ``risers`` routes it.
"""

import os
import shutil
import tempfile
from dataclasses import dataclass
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
    array = block_array(sizing) if "gmc_lpf" in cells else None
    names = cell_names(sizing.names)
    calls = device_calls(sizing, cells, names)

    work = Path(tempfile.mkdtemp(prefix=".layout-", dir=build_folder)).resolve()
    try:
        drawn = devices.draw(calls, sizing.kit, work)
        written = draw_cells(sizing, cells, array, names, drawn, work)
        for path in list(drawn.values()) + written:
            os.replace(path, gds_folder / path.name)
        os.replace(work / "devices.tcl", script_folder / f"{names['gmc_lpf']}_devices.tcl")
    finally:
        if not os.environ.get("COWGM_KEEP"):
            shutil.rmtree(work, ignore_errors=True)
    return {cell: gds_folder / f"{names[cell]}.gds" for cell in cells}


def cell_names(names):
    """The name of each cell we draw, by kind, in a block whose OTA and block are named {kind: name}.

    Each device's cell is its row's name and the device's own, such as gmc_ota_100hz_M1
    or gmc_lpf_100hz_bias_M1.
    """
    block = names["gmc_lpf"]
    return {"gmc_ota": names["gmc_ota"], "gmc_lpf_bias": f"{block}_bias", "gmc_lpf_unit": f"{block}_unit",
            "gmc_lpf": block}


@dataclass(frozen=True)
class BlockArray:
    unit: object     # the design file's MIM unit
    shape: tuple     # columns and rows
    area: float      # um2, the specification's limit


def block_array(sizing):
    """The MIM unit, array shape and area limit of the block, from the design file its sizing names."""
    from cowgm.size import filter as filter_sizing
    _, targets = filter_sizing.read_sizing(sizing.source)
    block = sizing.cells["gmc_lpf"]
    columns, rows, _, _ = filter_sizing.array_shape(block.units["C1"], block.units["C2"], targets.unit, targets.row)
    return BlockArray(targets.unit, (columns, rows), targets.area)


def device_calls(sizing, cells, names):
    """{cell: generator call} of every device the cells hold."""
    ota = sizing.cells["gmc_ota"]
    calls = {f"{names['gmc_ota']}_{device.name}": transistor_call(device.name, ota.devices[device.role])
             for device in DEVICES["gmc_ota"]}
    if "gmc_lpf" in cells:
        block = sizing.cells["gmc_lpf"]
        calls.update({f"{names['gmc_lpf_bias']}_{device.name}":
                      transistor_call(device.name, block.devices[device.role]) for device in DEVICES["gmc_lpf"]})
        calls[names["gmc_lpf_unit"]] = capacitor_call("C", block.capacitor)
    return calls


def draw_cells(sizing, cells, array, names, drawn, work):
    """Draws the OTA, and for the block its bias row and the block itself, into work; returns their GDS paths."""
    written = {kind: work / f"{names[kind]}.gds" for kind in ("gmc_ota", "gmc_lpf_bias", "gmc_lpf")}
    draw_row("gmc_ota", sizing.cells["gmc_ota"], names, drawn, written["gmc_ota"])
    if "gmc_lpf" not in cells:
        return [written["gmc_ota"]]

    block = sizing.cells["gmc_lpf"]
    unit = drawn[names["gmc_lpf_unit"]]
    unit_box = _unit_box_um(unit)
    if unit_box != tuple(array.unit.box):
        raise CowgmError(f"Magic's MIM unit is {unit_box[0]} x {unit_box[1]} um, but the design file "
                         f"gives {array.unit.box[0]} x {array.unit.box[1]} um")
    draw_row("gmc_lpf_bias", block, names, drawn, written["gmc_lpf_bias"])
    top.draw_block(block.units, array.shape, array.unit.pitch, array.area,
                   {"gmc_ota": written["gmc_ota"], "gmc_lpf_bias": written["gmc_lpf_bias"], "unit": unit},
                   names, written["gmc_lpf"])
    return list(written.values())


def draw_row(kind, cell_sizes, names, drawn, out_path):
    """Places and wires the row of kind (gmc_ota or gmc_lpf_bias) from its devices' GDS."""
    device_gds = {device.name: drawn[f"{names[kind]}_{device.name}"] for device in row.ROWS[kind].devices}
    row.place_and_wire(kind, names[kind], cell_sizes.devices, device_gds, out_path)


__all__ = ["build", "run_magic", "MET1_LABEL", "MET3_LABEL", "CELLS"]
