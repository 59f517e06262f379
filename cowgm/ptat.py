"""The PTAT reference ptat_bias: its topology, and the sizing file that its views are drawn from.

Q1 (one pnp unit) and Q2 (eight in parallel) take equal currents from two pfet sources.
An nfet-input amplifier drives the pfet gate line pg until P1's drain (Q1's emitter) and
the top of R sit at one voltage, so R carries VT ln 8 / R. The output mirror is a base leg
and four binary legs, each leg switched onto iout by an nfet under trim[3:0]. The start-up
compares a copy of the core's current with the current of a native nfet at zero gate voltage,
and pulls pg down whenever the copy is the smaller, at power-up or at any later time.
"""

import json
import re
from dataclasses import dataclass
from pathlib import Path

from cowgm import CowgmError, path_text, sizes
from cowgm.kit import GRID_UM, on_grid
from cowgm.sizes import number, object_table, read_json, whole_number

FORMAT = 1
CELL_NAME = re.compile(r"^[a-z][a-z0-9_]*$")

PORTS = ("vdd", "vss", "iout", "trim0", "trim1", "trim2", "trim3")
# Inner nets labelled in the layout's top cell, so that benches reach them on the extraction
LABELLED = ("pg", "tail", "sense", "kick")
TRIM_BITS = 4

PNP_MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"

# Each MOS role and its device type
ROLES = {
    "unit": "pfet",         # every pfet of the mirror family: P1, P2, the output legs, P4, PA, PB
    "pair": "nfet",         # the amplifier's input pair
    "tail": "nfet",         # the amplifier's tail and its diode
    "switch": "nfet",       # a trim leg's switch onto iout
    "sense": "pfet",        # start-up: a copy of the core's current onto sense
    "floor": "native",      # start-up: native nfet at zero gate voltage, pulls sense down
    "inverter": "pfet",     # start-up: lifts kick once sense has fallen
    "release": "nfet",      # start-up: pulls kick down once the amplifier's tail line carries current
    "kick": "nfet",         # start-up: pulls pg down
    "kick_hold": "pfet",    # start-up: gate capacitance that lets kick follow vdd
}

# Counts of unit pfets that the sizing sets
UNIT_GROUPS = ("source", "base", "amplifier_tail", "amplifier_load")


@dataclass(frozen=True)
class Part:
    """One device instance: kind is nfet, pfet, pnp or res; nets follow the model's pins
    (d g s b for a MOS, c b e for the pnp, r0 r1 b for a resistor segment)."""
    name: str
    kind: str
    role: str
    model: str
    nets: tuple
    w: float = 0.0
    l: float = 0.0

    @property
    def group(self):
        """The name without its unit index: P1 for P1_7, Q2 for Q2_3."""
        return self.name.split("_")[0]


@dataclass(frozen=True)
class BiasSizing:
    kit: str
    cell: str
    source: Path
    devices: dict        # role: sizes.DeviceSize
    units: dict          # group: count of unit pfets
    legs: tuple          # units of trim legs 0 to 3
    nominal_code: int
    q1_units: int
    q2_units: int
    segments: int
    segment_l: float


# Reading the sizing file

# Blocks that a sizing file's "block" key names; a filter's sizing has no such key
BLOCKS = ("gmc_lpf", "ptat_bias")


def sizing_block(path):
    """The block that a sizing file sizes: its block key, or gmc_lpf for the filters' files, which have none."""
    # A file that is missing or not JSON goes to the filter's reader, whose messages say why
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError, UnicodeDecodeError):
        return "gmc_lpf"
    block = data.get("block", "gmc_lpf") if isinstance(data, dict) else "gmc_lpf"
    if block not in BLOCKS:
        raise CowgmError(f"sizing file {path} sizes block {block!r}; cowgm draws {', '.join(BLOCKS)}")
    return block


def device(role, table, where):
    """One MOS role's size, checked against the kit and of the role's device type."""
    return sizes.device(table, role, ROLES[role], where)


def load(path):
    """The sizing of a ptat_bias block, checked, from design/CELL/sizing.json."""
    path = Path(path)
    data = read_json(path)
    where = f"sizing file {path}"
    if not isinstance(data, dict):
        raise CowgmError(f"{where} is not a JSON object")
    if data.get("format") != FORMAT:
        raise CowgmError(f"{where} has format {data.get('format')!r}; this cowgm reads format {FORMAT}")
    if data.get("block") != "ptat_bias":
        raise CowgmError(f"{where} sizes block {data.get('block')!r}, not a ptat_bias")
    cell = data.get("cell")
    if not isinstance(cell, str) or not CELL_NAME.match(cell):
        raise CowgmError(f"{where}: 'cell' must be a cell name of lower-case letters, digits and "
                         f"underscores, not {cell!r}")
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise CowgmError(f"{where}: 'kit' must be a kit name, not {kit!r}")

    devices_table = object_table(data, "devices", where)
    unknown = sorted(set(devices_table) - set(ROLES))
    if unknown:
        raise CowgmError(f"{where}: devices have unknown roles {', '.join(unknown)}")
    missing = [role for role in ROLES if role not in devices_table]
    if missing:
        raise CowgmError(f"{where}: devices lack {', '.join(missing)}")
    devices = {role: device(role, devices_table[role], f"{where}: devices.{role}") for role in ROLES}

    units_table = object_table(data, "units", where)
    units = {group: whole_number(units_table, group, f"{where}: units") for group in UNIT_GROUPS}

    trim = object_table(data, "trim", where)
    legs = trim.get("legs")
    if (not isinstance(legs, list) or len(legs) != TRIM_BITS
            or any(isinstance(leg, bool) or not isinstance(leg, int) or leg < 1 for leg in legs)):
        raise CowgmError(f"{where}: trim.legs must list {TRIM_BITS} whole unit counts, not {legs!r}")
    nominal = whole_number(trim, "nominal_code", f"{where}: trim", least=0)
    if nominal >= 2 ** TRIM_BITS:
        raise CowgmError(f"{where}: trim.nominal_code {nominal} is not one of the {2 ** TRIM_BITS} codes")

    pnp = object_table(data, "pnp", where)
    if pnp.get("model") != PNP_MODEL:
        raise CowgmError(f"{where}: pnp.model must be {PNP_MODEL}, not {pnp.get('model')!r}")
    resistor = object_table(data, "resistor", where)
    if resistor.get("model") != RESISTOR_MODEL:
        raise CowgmError(f"{where}: resistor.model must be {RESISTOR_MODEL}, not {resistor.get('model')!r}")
    segment_l = number(resistor, "l", f"{where}: resistor")
    if segment_l <= 0 or not on_grid(segment_l):
        raise CowgmError(f"{where}: resistor.l = {segment_l} um must be positive and on the "
                         f"{GRID_UM * 1000:.0f} nm grid")

    return BiasSizing(
        kit=kit, cell=cell, source=path, devices=devices, units=units, legs=tuple(legs),
        nominal_code=nominal, q1_units=whole_number(pnp, "q1", f"{where}: pnp"),
        q2_units=whole_number(pnp, "q2", f"{where}: pnp"),
        segments=whole_number(resistor, "segments", f"{where}: resistor"),
        segment_l=round(segment_l / GRID_UM) * GRID_UM)


def design_of(path):
    """The design file that a sizing file says it was sized from, as written there."""
    data = read_json(path)
    design = data.get("targets", {}).get("design") if isinstance(data, dict) else None
    if not isinstance(design, str) or not design:
        raise CowgmError(f"sizing file {path} names no design file in targets.design")
    return design


# Topology

def _mos(name, role, sizing, drain, gate, source, body):
    size = sizing.devices[role]
    return Part(name, size.type, role, size.model, (drain, gate, source, body), size.w, size.l)


def _units(prefix, count, sizing, drain, gate):
    return [_mos(f"{prefix}_{index}", "unit", sizing, drain, gate, "vdd", "vdd") for index in range(1, count + 1)]


def core_parts(sizing):
    """The mirror family, the amplifier, the pnp pair and R."""
    units = sizing.units
    parts = []
    parts += _units("P1", units["source"], sizing, "e1", "pg")
    parts += _units("P2", units["source"], sizing, "r", "pg")
    parts += _units("P4", units["amplifier_tail"], sizing, "tail", "pg")
    parts += _units("PA", units["amplifier_load"], sizing, "amid", "amid")
    parts += _units("PB", units["amplifier_load"], sizing, "pg", "amid")
    parts += [
        _mos("MA", "pair", sizing, "amid", "r", "common", "vss"),
        _mos("MB", "pair", sizing, "pg", "e1", "common", "vss"),
        _mos("MT", "tail", sizing, "common", "tail", "vss", "vss"),
        _mos("MD", "tail", sizing, "tail", "tail", "vss", "vss"),
    ]
    parts += [Part(f"Q1_{index}" if sizing.q1_units > 1 else "Q1", "pnp", "q1", PNP_MODEL, ("vss", "vss", "e1"))
              for index in range(1, sizing.q1_units + 1)]
    parts += [Part(f"Q2_{index}", "pnp", "q2", PNP_MODEL, ("vss", "vss", "e2"))
              for index in range(1, sizing.q2_units + 1)]
    nodes = ["r"] + [f"rn{index}" for index in range(1, sizing.segments)] + ["e2"]
    parts += [Part(f"R{index + 1}", "res", "resistor", RESISTOR_MODEL, (nodes[index], nodes[index + 1], "vss"),
                   0.35, sizing.segment_l)
              for index in range(sizing.segments)]
    return parts


def output_parts(sizing):
    """The output mirror: the base leg on iout, and each trim leg through its switch."""
    parts = _units("P3B", sizing.units["base"], sizing, "iout", "pg")
    for bit, count in enumerate(sizing.legs):
        parts += _units(f"P3L{bit}", count, sizing, f"t{bit}", "pg")
        parts.append(_mos(f"S{bit}", "switch", sizing, "iout", f"trim{bit}", f"t{bit}", "vss"))
    return parts


def startup_parts(sizing):
    """The start-up: U1's copy of the core's current holds sense high against U2, and once the
    copy is missing, U2 pulls sense down, U3 lifts kick and U5 pulls pg down."""
    return [
        _mos("U1", "sense", sizing, "sense", "pg", "vdd", "vdd"),
        _mos("U2", "floor", sizing, "sense", "vss", "vss", "vss"),
        _mos("U3", "inverter", sizing, "kick", "sense", "vdd", "vdd"),
        _mos("U4", "release", sizing, "kick", "tail", "vss", "vss"),
        _mos("U5", "kick", sizing, "pg", "kick", "vss", "vss"),
        _mos("U6", "kick_hold", sizing, "vdd", "kick", "vdd", "vdd"),
    ]


def parts(sizing):
    """Every device of the block, in the order the views write them."""
    return tuple(core_parts(sizing) + output_parts(sizing) + startup_parts(sizing))


def shown(path):
    return path_text(path, path)
