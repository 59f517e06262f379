"""Reading and checking the sizing file that every view of gmc_lpf is drawn from."""

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from cowgm import CowgmError, path_text
from cowgm.circuit import BANKS
from cowgm.kit import DEVICE_LIMITS, GRID_UM, on_grid

FORMAT = 1
CELL = "gmc_lpf"
OTA = "gmc_ota"
CELL_NAME = re.compile(r"^[a-z][a-z0-9_]*$")

# Limits of one MIM unit from wmin, wmax, lmin and lmax in
# sky130::sky130_fd_pr__cap_mim_m3_1_defaults of the kit's Magic device generator
# (libs.tech/magic/sky130A.tcl). The generator clamps a size outside them
# without failing, so they are checked here.
CAPACITOR_LIMITS = {
    "cap_mim_m3_1": {"model": "sky130_fd_pr__cap_mim_m3_1", "w": (2.0, 30.0), "l": (2.0, 30.0)},
}

# Roles of each cell and the device type each must be
ROLES = {
    "gmc_ota": {"pair": "nfet", "mirror": "pfet", "tail": "nfet"},
    "gmc_lpf": {"diode": "nfet"},
}

# Keys that cowgm size writes for other readers
IGNORED_KEYS = {"targets", "binding", "constraints", "bias"}
TEXT_KEYS = {"generated", "note"}
TOP_KEYS = {"format", "kit", "cell", "ota", "devices", "capacitors"} | IGNORED_KEYS | TEXT_KEYS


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
class CapacitorSize:
    type: str
    w: float
    l: float

    @property
    def model(self):
        return CAPACITOR_LIMITS[self.type]["model"]


@dataclass(frozen=True)
class CellSizes:
    kit: str
    cell: str             # the cell's kind, gmc_ota or gmc_lpf, which names its topology
    devices: dict
    source: Path
    name: str = None      # the cell's name in the views
    capacitor: CapacitorSize = None
    units: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Sizing:
    kit: str
    source: Path
    cells: dict

    @property
    def names(self):
        """{kind: name} of the cells, such as {'gmc_ota': 'gmc_ota_100hz', 'gmc_lpf': 'gmc_lpf_100hz'}."""
        return {kind: cell.name for kind, cell in self.cells.items()}


def size_text(value):
    """A size in um as the views write it: at most three decimals, no trailing zeros."""
    words = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if words == "-0" else words


def shown(path):
    """A file's path as generated files name their source: from its project's root, or absolute
    outside a project, so the text does not depend on the working folder."""
    return path_text(path, path)


class _DuplicateKey(ValueError):
    pass


def _unique(pairs):
    table = {}
    for key, value in pairs:
        if key in table:
            raise _DuplicateKey(f"key '{key}' appears twice in one object")
        table[key] = value
    return table


def read_json(path):
    if not path.is_file():
        raise CowgmError(f"sizing file {path} does not exist")
    try:
        return json.loads(path.read_text(), object_pairs_hook=_unique)
    except OSError as error:
        raise CowgmError(f"cannot read sizing file {path}: {error}") from None
    except (ValueError, UnicodeDecodeError) as error:
        raise CowgmError(f"sizing file {path} is not valid JSON: {error}") from None


def number(table, key, where):
    if key not in table:
        raise CowgmError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CowgmError(f"{where}: '{key}' must be a number of um, not {value!r}")
    return float(value)


def whole_number(table, key, where, least=1):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise CowgmError(f"{where}: '{key}' must be a whole number of at least {least}, not {value!r}")
    return value


def dimension(limits, key, value, where):
    low, high = limits[key]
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


def object_table(data, key, where):
    table = data.get(key)
    if not isinstance(table, dict):
        raise CowgmError(f"{where}: '{key}' must be an object, not {table!r}")
    return table


def device(table, role, device_type, where):
    if not isinstance(table, dict):
        raise CowgmError(f"{where}: the device must be an object, not {table!r}")
    if table.get("type") != device_type:
        raise CowgmError(f"{where}: type must be '{device_type}', not {table.get('type')!r}")
    unknown = set(table) - {"type", "w", "l"}
    if unknown:
        raise CowgmError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    limits = DEVICE_LIMITS[device_type]
    w = dimension(limits, "w", number(table, "w", where), where)
    l = dimension(limits, "l", number(table, "l", where), where)
    return DeviceSize(role, device_type, w, l)


def _capacitors(table, where):
    count_keys = {f"{bank.lower()}_units": bank for bank, _, _ in BANKS[CELL]}
    unknown = set(table) - {"model", "w", "l"} - set(count_keys)
    if unknown:
        raise CowgmError(f"{where}: unknown keys {', '.join(sorted(unknown))}")

    capacitor_type = table.get("model")
    if capacitor_type not in CAPACITOR_LIMITS:
        raise CowgmError(f"{where}: model must be {' or '.join(map(repr, CAPACITOR_LIMITS))}, "
                         f"not {capacitor_type!r}")
    limits = CAPACITOR_LIMITS[capacitor_type]
    w = dimension(limits, "w", number(table, "w", where), where)
    l = dimension(limits, "l", number(table, "l", where), where)

    # Counts must be JSON integers, so 3.0 is refused as well
    units = {}
    for key, bank in count_keys.items():
        if key not in table:
            raise CowgmError(f"{where}: '{key}' is missing")
        count = table[key]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise CowgmError(f"{where}: {key} must be a whole number of 1 or more, not {count!r}")
        units[bank] = count
    return CapacitorSize(capacitor_type, w, l), units


def cell_names(data, where):
    """{kind: name} from the 'cell' and 'ota' keys of a design or sizing file."""
    names = {}
    for key, kind in (("cell", CELL), ("ota", OTA)):
        value = data.get(key)
        if not isinstance(value, str) or not CELL_NAME.match(value):
            raise CowgmError(f"{where}: '{key}' must be a cell name of lower-case letters, digits and "
                             f"underscores, not {value!r}")
        names[kind] = value
    if names[CELL] == names[OTA]:
        raise CowgmError(f"{where}: the block and its OTA cannot both be named {names[CELL]}")
    return names


def load(path):
    """The sizes of gmc_ota and gmc_lpf from a sizing file, as a Sizing with one CellSizes a cell."""
    path = Path(path)
    data = read_json(path)
    if not isinstance(data, dict):
        raise CowgmError(f"{path}: the sizing must be a JSON object, not {type(data).__name__}")

    value = data.get("format")
    if isinstance(value, bool) or not isinstance(value, int) or value != FORMAT:
        raise CowgmError(f"{path}: format must be {FORMAT}, not {value!r}")
    unknown = set(data) - TOP_KEYS
    if unknown:
        raise CowgmError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    for key in TEXT_KEYS & set(data):
        if not isinstance(data[key], str):
            raise CowgmError(f"{path}: '{key}' must be text, not {data[key]!r}")
    kit = data.get("kit")
    if not isinstance(kit, str) or not kit:
        raise CowgmError(f"{path}: 'kit' must name the kit as text, not {kit!r}")
    names = cell_names(data, path)

    # devices of every cell
    devices = object_table(data, "devices", str(path))
    roles = {role: device_type for cell_roles in ROLES.values() for role, device_type in cell_roles.items()}
    unknown = set(devices) - set(roles)
    if unknown:
        raise CowgmError(f"{path} devices: unknown roles {', '.join(sorted(unknown))}")
    missing = set(roles) - set(devices)
    if missing:
        raise CowgmError(f"{path} devices: missing roles {', '.join(sorted(missing))}")
    sized = {role: device(devices[role], role, device_type, f"{path} devices.{role}")
             for role, device_type in roles.items()}

    capacitor, units = _capacitors(object_table(data, "capacitors", str(path)), f"{path} capacitors")

    cells = {}
    for cell, cell_roles in ROLES.items():
        cell_devices = {role: sized[role] for role in cell_roles}
        if cell == CELL:
            cells[cell] = CellSizes(kit, cell, cell_devices, path, names[cell], capacitor, units)
        else:
            cells[cell] = CellSizes(kit, cell, cell_devices, path, names[cell])
    return Sizing(kit, path, cells)
