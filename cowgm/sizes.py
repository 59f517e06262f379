"""Reading and checking a cell's sizing file."""

import math
from dataclasses import dataclass
from pathlib import Path

from cowgm import CowgmError, read_toml
from cowgm.kit import DEVICE_LIMITS, GRID_UM, on_grid


@dataclass(frozen=True)
class DeviceSize:
    role: str
    type: str
    w: float
    l: float

    @property
    def model(self):
        return DEVICE_LIMITS[self.type]["model"]


@dataclass(frozen=True)
class CellSizes:
    kit: str
    cell: str
    devices: dict
    source: Path


# Roles of each cell and the device type each must be
ROLES = {
    "gmc_ota": {"pair": "nfet", "mirror": "pfet", "tail": "nfet"},
}


def _number(table, key, where):
    if key not in table:
        raise CowgmError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CowgmError(f"{where}: '{key}' must be a number of um, not {value!r}")
    return float(value)


def _dimension(device_type, key, value, where):
    low, high = DEVICE_LIMITS[device_type][key]
    if value < low - 1e-9:
        raise CowgmError(f"{where}: {key} = {value} um is below the kit's minimum of {low} um")
    if value > high + 1e-9:
        raise CowgmError(f"{where}: {key} = {value} um is above the kit's maximum of {high} um")
    if not on_grid(value):
        nearest = round(value / GRID_UM) * GRID_UM
        raise CowgmError(
            f"{where}: {key} = {value} um is off the {GRID_UM * 1000:.0f} nm grid; "
            f"the nearest legal value is {nearest:.3f} um")
    return round(value / GRID_UM) * GRID_UM


def load(path):
    path = Path(path)
    data = read_toml(path, "sizing file")

    for key in ("kit", "cell"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise CowgmError(f"{path}: '{key}' must name the {key}")
    cell = data["cell"]
    if cell not in ROLES:
        raise CowgmError(f"{path}: cell '{cell}' is unknown; cowgm draws {', '.join(ROLES)}")

    devices = {}
    for role, device_type in ROLES[cell].items():
        where = f"{path} [{role}]"
        table = data.get(role)
        if not isinstance(table, dict):
            raise CowgmError(f"{where}: the table is missing")
        if table.get("type") != device_type:
            raise CowgmError(f"{where}: type must be '{device_type}', not {table.get('type')!r}")
        unknown = set(table) - {"type", "w", "l"}
        if unknown:
            raise CowgmError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
        w = _dimension(device_type, "w", _number(table, "w", where), where)
        l = _dimension(device_type, "l", _number(table, "l", where), where)
        devices[role] = DeviceSize(role, device_type, w, l)

    unknown = set(data) - {"kit", "cell"} - set(ROLES[cell])
    if unknown:
        raise CowgmError(f"{path}: unknown tables or keys {', '.join(sorted(unknown))}")
    return CellSizes(data["kit"], cell, devices, path)
