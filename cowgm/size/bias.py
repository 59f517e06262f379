"""Sizing of the PTAT reference ptat_bias, with its predicted figures at every corner.

R carries n VT ln(Q2 / Q1) over R, where n is the pnp's fitted emission coefficient, so the
sizer sets R's segment length for the target current at tt from the card's pnp and sheet
resistance. The amplifier's load is the one size it searches: the smallest count of unit
pfets that keeps the output's mismatch and the supply current inside their rows, with every
device of the current path in saturation. The trim table is checked against the window in
which both trim rows hold against the nominal code.

The start-up's floor U2, a native nfet at zero gate voltage, draws its current from the supply
at all times through U1, the sense copy of the core's current, so the supply adds it. U1's copy
must exceed U2's current by the design file's startup_release margin at each held corner, or
sense never rises and the start-up keeps pulling the running core's gate line down.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from cowgm import CowgmError, card as cards, ptat, read_toml, resolve
from cowgm.kit import mismatch_coefficients, xhigh_po_body_temperature_coefficients, xhigh_po_sheet
from cowgm.sizes import whole_number
from cowgm.size import (SIZING_FORMAT, device_data, generated_line, grid_length, json_text, limit_number, positive,
                        refuse_unknown_keys, required_table, significant, sizing_corners_of, spec_row,
                        write as write_texts)

TOP_KEYS = {"kit", "block", "cell", "limits", "models", "iout_na", "margins", "pnp", "resistor", "trim", "devices",
            "load", "corner"}
MARGIN_KEYS = {"supply_current", "iout_mismatch", "saturation_vt", "startup_release"}
SPEC_ROWS = ("supply_current", "iout", "iout_mismatch", "trim_low", "trim_high", "trim_step", "area")

# Both trim rows are taken against the nominal code: with equal steps they hold only for a
# step of 5.0 to 6.0 % of the nominal output and the nominal at code 6 or 7.
STEP_WINDOW_PCT = (5.0, 6.0)
NOMINAL_CODES = (6, 7)

# The ptat bench's temperatures, and the corners whose cards give each process's ends
COLD_C, HOT_C = -40.0, 85.0
LOAD_MAX = 24


# Targets

@dataclass(frozen=True)
class Trim:
    base: int
    legs: tuple
    nominal: int

    def units(self, code):
        return self.base + sum(count for bit, count in enumerate(self.legs) if code >> bit & 1)

    @property
    def codes(self):
        return range(2 ** len(self.legs))


@dataclass(frozen=True)
class BiasTargets:
    source: Path
    kit: str
    cell: str
    models: Path
    iout: float                  # A at tt, 27 C, nominal code
    supply: float                # A, the row's limit over its margin
    supply_limit: float
    mismatch: float              # sigma / mean, the row's limit over its margin
    mismatch_limit: float
    saturation_vt: float
    startup_release: float       # least U1 / U2 at the limits file's corners
    area: float                  # um2, the area row's limit, which the layout holds
    q2_units: int
    segments: int
    trim: Trim
    rows: dict                   # {row: (min, max)} of the trim and iout rows
    devices: dict                # role: sizes.DeviceSize
    load: tuple                  # (w, l) of the bench's diode
    corners: list
    labels: list
    checked: int                 # the first this many corners are the limits file's, which the rows hold at


def _rows(limits, limits_path):
    rows = {name: spec_row(limits, name, f"limits file {limits_path}") for name in SPEC_ROWS}
    bounds = {}
    for name, row in rows.items():
        bounds[name] = (limit_number(row, "min", limits_path) if "min" in row else None,
                        limit_number(row, "max", limits_path) if "max" in row else None)
    return bounds


def _trim(data, where):
    table = required_table(data, "trim", where)
    refuse_unknown_keys(table, {"base_units", "legs", "nominal_code"}, f"{where} [trim]")
    base, legs, nominal = table.get("base_units"), table.get("legs"), table.get("nominal_code")
    if isinstance(base, bool) or not isinstance(base, int) or base < 1:
        raise CowgmError(f"{where}: trim.base_units must be a whole number of units, not {base!r}")
    if (not isinstance(legs, list) or len(legs) != ptat.TRIM_BITS
            or any(isinstance(leg, bool) or not isinstance(leg, int) or leg < 1 for leg in legs)):
        raise CowgmError(f"{where}: trim.legs must list {ptat.TRIM_BITS} whole unit counts, not {legs!r}")
    if isinstance(nominal, bool) or not isinstance(nominal, int) or not 0 <= nominal < 2 ** len(legs):
        raise CowgmError(f"{where}: trim.nominal_code must be one of the {2 ** len(legs)} codes, not {nominal!r}")
    return Trim(base, tuple(legs), nominal)


def _devices(data, where):
    table = required_table(data, "devices", where)
    refuse_unknown_keys(table, set(ptat.ROLES), f"{where} [devices]")
    missing = [role for role in ptat.ROLES if role not in table]
    if missing:
        raise CowgmError(f"{where} [devices] lacks {', '.join(missing)}")
    return {role: ptat.device(role, table[role], f"{where}: devices.{role}") for role in ptat.ROLES}


def load_targets(path):
    path = Path(path)
    data = read_toml(path, "design file")
    where = f"design file {path}"
    refuse_unknown_keys(data, TOP_KEYS, where)
    if data.get("block") != "ptat_bias":
        raise CowgmError(f"{where} is not a ptat_bias design (block = {data.get('block')!r})")
    cell = data.get("cell")
    if not isinstance(cell, str) or not ptat.CELL_NAME.match(cell):
        raise CowgmError(f"{where}: cell must be a cell name of lower-case letters, digits and underscores")
    for key in ("kit", "limits", "models"):
        if not isinstance(data.get(key), str):
            raise CowgmError(f"{where}: {key} must be given as a string")

    limits_path = resolve(data["limits"], path)
    limits = read_toml(limits_path, "limits file")
    rows = _rows(limits, limits_path)
    margins = required_table(data, "margins", where)
    refuse_unknown_keys(margins, MARGIN_KEYS, f"{where} [margins]")
    supply_limit = rows["supply_current"][1] * 1e-9
    mismatch_limit = rows["iout_mismatch"][1]
    if supply_limit is None or mismatch_limit is None:
        raise CowgmError(f"limits file {limits_path}: supply_current and iout_mismatch need a max")

    pnp = required_table(data, "pnp", where)
    refuse_unknown_keys(pnp, {"q2_units"}, f"{where} [pnp]")
    resistor = required_table(data, "resistor", where)
    refuse_unknown_keys(resistor, {"segments"}, f"{where} [resistor]")
    load = required_table(data, "load", where)
    refuse_unknown_keys(load, {"w", "l"}, f"{where} [load]")
    found, labels = sizing_corners_of(data, where, limits, limits_path)
    checked = len(limits["corner"])

    return BiasTargets(
        source=path, kit=data["kit"], cell=cell, models=resolve(data["models"], path),
        iout=positive(data.get("iout_na"), f"{where}: iout_na") * 1e-9,
        supply=supply_limit / positive(margins.get("supply_current"), f"{where}: margins.supply_current"),
        supply_limit=supply_limit,
        mismatch=mismatch_limit / positive(margins.get("iout_mismatch"), f"{where}: margins.iout_mismatch"),
        mismatch_limit=mismatch_limit,
        saturation_vt=positive(margins.get("saturation_vt"), f"{where}: margins.saturation_vt"),
        startup_release=positive(margins.get("startup_release"), f"{where}: margins.startup_release"),
        area=positive(rows["area"][1], f"limits file {limits_path}: area max"),
        q2_units=whole_number(pnp, "q2_units", f"{where} [pnp]"),
        segments=whole_number(resistor, "segments", f"{where} [resistor]"),
        trim=_trim(data, where), rows=rows, devices=_devices(data, where),
        load=(positive(load.get("w"), f"{where}: load.w"), positive(load.get("l"), f"{where}: load.l")),
        corners=found, labels=labels, checked=checked)


# The trim window

def check_trim(trim, source_units, rows):
    """Refuses a trim table whose step, range or nominal code leaves the window of both trim rows.

    Returns {code: output over nominal}."""
    step = trim.legs[0] / source_units * 100
    if any(count != trim.legs[0] * 2 ** bit for bit, count in enumerate(trim.legs)):
        raise CowgmError(f"the trim legs {list(trim.legs)} are not binary-weighted from {trim.legs[0]} units")
    if trim.units(trim.nominal) != source_units:
        raise CowgmError(f"the nominal code {trim.nominal} gives {trim.units(trim.nominal)} output units, "
                         f"not the {source_units} of each source, so the nominal output is not the core's current")
    low, high = STEP_WINDOW_PCT
    if not low <= step <= high:
        nearest = math.ceil(trim.legs[0] * 100 / high) if step > high else math.floor(trim.legs[0] * 100 / low)
        raise CowgmError(f"the trim step is {step:.3g} % of the nominal output, outside {low:g} to {high:g} %, "
                         f"where both trim rows hold against the nominal code; {nearest} source units would "
                         f"give {trim.legs[0] / nearest * 100:.3g} %")
    if trim.nominal not in NOMINAL_CODES:
        raise CowgmError(f"the nominal trim code is {trim.nominal}; it must be "
                         f"{' or '.join(map(str, NOMINAL_CODES))} for both trim rows to hold")
    ratios = {code: trim.units(code) / source_units for code in trim.codes}
    lowest, highest = ratios[min(trim.codes)], ratios[max(trim.codes)]
    if lowest > rows["trim_low"][1] or highest < rows["trim_high"][0]:
        raise CowgmError(f"the trim range {lowest:.3f} to {highest:.3f} of nominal misses the trim rows "
                         f"(at most {rows['trim_low'][1]:g} and at least {rows['trim_high'][0]:g})")
    return ratios


# One corner

@dataclass
class BiasCorner:
    label: str
    corner: object
    iout: float = 0.0            # A at the nominal code
    core: float = 0.0            # A in each of P1, P2
    supply: float = 0.0          # A, the start-up's standing current included
    standing: float = 0.0        # A, U2's current with sense at the supply
    sense: float = 0.0           # A, U1's copy at the core's source-gate voltage, drain at half the supply
    veb: float = 0.0             # Q1's emitter, V
    gate_line: float = 0.0       # pg, V
    margins: dict = field(default_factory=dict)     # {device: saturation margin in VT}

    @property
    def release(self):
        """U1's copy over U2's current, which lets sense rise while the core runs."""
        return self.sense / self.standing


def delta_veb(card, current, q2_units):
    """VEB of Q1 minus VEB of Q2 at equal emitter currents."""
    return card.pnp.veb(current, 1) - card.pnp.veb(current, q2_units)


def core_current(card, resistance, q2_units):
    """The current that puts delta VEB across R. The fitted law makes delta VEB n VT ln(Q2 / Q1)
    at any current, so one step settles it; a second step checks it."""
    current = card.pnp.emission * card.thermal_voltage * math.log(q2_units) / resistance
    return delta_veb(card, current, q2_units) / resistance


def supply_units(design, trim):
    """Unit pfets that carry the core's unit current at the nominal code: both sources, the
    output, the amplifier's tail mirror, and the amplifier's branch (as much as its tail)."""
    units = design["units"]
    return 2 * units["source"] + trim.units(trim.nominal) + 2 * units["amplifier_tail"]


def predict_corner(card, design, targets, label, corner):
    units = design["units"]
    figures = BiasCorner(label, corner)
    resistance = card.resistor.resistance(design["segment_l"], targets.segments)
    figures.core = core_current(card, resistance, targets.q2_units)
    unit = figures.core / units["source"]
    figures.iout = unit * targets.trim.units(targets.trim.nominal)
    figures.supply = unit * supply_units(design, targets.trim)

    vt = card.thermal_voltage
    size = targets.devices["unit"]
    pfet = card.device("pfet")
    figures.veb = card.pnp.veb(figures.core, 1)
    source_gate = pfet.vgs(size.w, size.l, unit, 0.0)
    figures.gate_line = corner.vdd - source_gate

    # the start-up: U2 holds its current against U1 with sense near the supply
    floor, sense = targets.devices["floor"], targets.devices["sense"]
    figures.standing = card.native.current(floor.w, floor.l)
    figures.supply += figures.standing
    figures.sense = pfet.current(sense.w, sense.l, source_gate, 0.0)

    # saturation margins: the sources, the output into the bench's diode, the amplifier's tail
    nfet = card.device("nfet")
    load_w, load_l = targets.load
    load_voltage = nfet.vgs(load_w, load_l, figures.iout, 0.0)
    pair = targets.devices["pair"]
    tail_current = unit * units["amplifier_tail"]
    common = nfet.source_voltage(pair.w, pair.l, tail_current / 2, figures.veb)
    figures.margins = {
        "sources": (corner.vdd - figures.veb) / vt,
        "output": (corner.vdd - load_voltage) / vt,
        "amplifier tail": common / vt,
        "amplifier pair": (figures.gate_line - common) / vt,
    }
    return figures


# Mismatch

def mismatch(card, design, targets, coefficients):
    """sigma / mean of the output over mismatch: the output leg against P2, P1 against P2 and the
    amplifier's offset (each through delta VEB), and the pnp and R."""
    units = design["units"]
    unit_size = targets.devices["unit"]
    pair = targets.devices["pair"]
    core = design["core_tt"]
    unit_current = core / units["source"]
    pfet, nfet = card.device("pfet"), card.device("nfet")
    kappa_p = pfet.kappa(unit_size.w, unit_size.l, unit_current, 0.0)
    kappa_n = nfet.kappa(pair.w, pair.l, unit_current * units["amplifier_tail"] / 2, 0.45)
    vt = card.thermal_voltage
    unit_sigma = coefficients["pfet"] / math.sqrt(unit_size.w * unit_size.l)
    output = targets.trim.units(targets.trim.nominal)

    output_leg = unit_sigma * math.sqrt(1 / output + 1 / units["source"]) * kappa_p / vt
    delta = card.pnp.emission * vt * math.log(targets.q2_units)
    sources = unit_sigma * math.sqrt(2 / units["source"]) * kappa_p / vt * vt / delta
    pair_sigma = coefficients["nfet"] / math.sqrt(pair.w * pair.l)
    load_sigma = unit_sigma / math.sqrt(units["amplifier_load"]) * kappa_p / kappa_n
    offset = math.sqrt(2) * math.hypot(pair_sigma, load_sigma)
    pnp = math.hypot(card.pnp.veb_sigma(core, 1), card.pnp.veb_sigma(core, targets.q2_units))
    resistor = card.resistor.sigma_relative(design["segment_l"], targets.segments)
    parts = {"output leg": output_leg, "sources": sources, "amplifier offset": offset / delta,
             "pnp": pnp / delta, "resistor": resistor}
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts, offset


# The sizing

@dataclass
class BiasResult:
    design: dict
    figures: list
    mismatch: float
    mismatch_parts: dict
    offset: float
    trim_ratios: dict
    binding: str
    ratios: dict = field(default_factory=dict)


def segment_length(card, targets, source_units):
    """R's segment length for the target output at tt, on the 5 nm grid."""
    core = targets.iout * source_units / targets.trim.units(targets.trim.nominal)
    resistance = delta_veb(card, core, targets.q2_units) / core
    each = resistance / targets.segments
    length = (each - card.resistor.head_ohm) / card.resistor.sheet_per_um
    return grid_length(length)


def _cards(targets):
    return [cards.for_corner(corner, targets.models) for corner in targets.corners]


def size(targets):
    card_list = _cards(targets)
    tt = card_list[0]
    if targets.corners[0].process != "tt":
        raise CowgmError("the limits file's first corner must be tt, where the output is set")
    source_units = targets.trim.units(targets.trim.nominal)
    trim_ratios = check_trim(targets.trim, source_units, targets.rows)
    length = segment_length(tt, targets, source_units)
    coefficients = mismatch_coefficients(targets.kit)

    tried = []
    for load in range(1, LOAD_MAX + 1):
        design = {"units": {"source": source_units, "base": targets.trim.base, "amplifier_tail": 2 * load,
                            "amplifier_load": load},
                  "segment_l": length}
        figures = [predict_corner(card, design, targets, label, corner)
                   for card, label, corner in zip(card_list, targets.labels, targets.corners)]
        design["core_tt"] = figures[0].core
        sigma, parts, offset = mismatch(tt, design, targets, coefficients)
        checked = figures[:targets.checked]
        supply = max(checked, key=lambda item: item.supply)
        saturation = min(((name, value, item) for item in checked for name, value in item.margins.items()),
                         key=lambda entry: entry[1])
        release = min(checked, key=lambda item: item.release)
        tried.append((load, sigma, supply, saturation))
        if supply.supply > targets.supply:
            raise CowgmError(
                f"no amplifier load meets the iout_mismatch row's {targets.mismatch_limit * 100:g} % over its "
                f"margin ({targets.mismatch * 100:.3g} %) inside the supply row: with {load} load units the "
                f"supply reaches {supply.supply * 1e9:.4g} nA at {supply.label} against {targets.supply * 1e9:.4g} nA, "
                f"and the output's sigma is {sigma * 100:.3g} %")
        if saturation[1] < targets.saturation_vt:
            raise CowgmError(f"the {saturation[0]} sits {saturation[1]:.3g} VT from saturation at "
                             f"{saturation[2].label}, under the {targets.saturation_vt:g} VT the design "
                             f"file asks for")
        if release.release < targets.startup_release:
            raise CowgmError(
                f"the start-up's sense copy U1 carries {release.sense * 1e9:.4g} nA at {release.label}, "
                f"{release.release:.3g} times the {release.standing * 1e9:.4g} nA of the floor U2, under the "
                f"{targets.startup_release:g} times of the design file's margins.startup_release, so sense "
                f"could stay low and the start-up pull the running core's gate line down")
        if sigma <= targets.mismatch:
            result = BiasResult(design, figures, sigma, parts, offset, trim_ratios,
                                binding="iout mismatch" if load > 1 else "none")
            result.ratios = temperature_ratios(card_list, targets, design)
            return result
    raise CowgmError(f"no amplifier load up to {LOAD_MAX} units brings the output's sigma under "
                     f"{targets.mismatch * 100:.3g} %; the nearest is {min(entry[1] for entry in tried) * 100:.3g} %")


# Over temperature

def _end_cards(card_list, targets, process):
    """The cards of a process at -40 and 85 C, the nearest in supply to the process's own corner."""
    by_temp = {}
    for card, corner in zip(card_list, targets.corners):
        if corner.process == process and corner.temp in (COLD_C, HOT_C):
            by_temp.setdefault(corner.temp, []).append((card, corner))
    if set(by_temp) != {COLD_C, HOT_C}:
        return None
    return by_temp[COLD_C], by_temp[HOT_C]


def declared_factor(kit, sheet_ohm, temp):
    """R at temp over R at 27 C with the kit's declared tc1 and tc2 of the body."""
    tc1, tc2, tnom = xhigh_po_body_temperature_coefficients(kit, sheet_ohm)

    def ratio(t):
        return 1 + tc1 * (t - tnom) + tc2 * (t - tnom) ** 2

    return ratio(temp) / ratio(27.0)


def ideal_ratio(cold_c=COLD_C, hot_c=HOT_C):
    """The output's ratio for a current proportional to absolute temperature."""
    return (hot_c + 273.15) / (cold_c + 273.15)


def temperature_ratios(card_list, targets, design):
    """Output at 85 C over -40 C for each limits corner's process and supply, as ngspice sees R
    (flat) and with the kit's declared coefficients, from the cards at both ends."""
    ratios = {}
    for label, corner in zip(targets.labels[:targets.checked], targets.corners[:targets.checked]):
        ends = _end_cards(card_list, targets, corner.process)
        if ends is None:
            raise CowgmError(f"the design file has no {corner.process} corners at {COLD_C:g} and {HOT_C:g} C, "
                             f"which the temperature ratio at {label} needs")
        cold = min(ends[0], key=lambda item: abs(item[1].vdd - corner.vdd))[0]
        hot = min(ends[1], key=lambda item: abs(item[1].vdd - corner.vdd))[0]
        flat = (hot.pnp.emission * hot.thermal_voltage) / (cold.pnp.emission * cold.thermal_voltage)
        sheet = xhigh_po_sheet(targets.kit, corner.res)
        declared = flat * declared_factor(targets.kit, sheet, COLD_C) / declared_factor(targets.kit, sheet, HOT_C)
        ratios[label] = {"ngspice": flat, "declared": declared}
    return ratios


# Files

def sizing_data(result, targets):
    design = result.design
    return {
        "generated": generated_line(targets.source),
        "format": SIZING_FORMAT,
        "block": "ptat_bias",
        "kit": targets.kit,
        "cell": targets.cell,
        "targets": {"design": ptat.shown(targets.source), "iout_na": significant(targets.iout * 1e9)},
        "binding": result.binding,
        "devices": {role: device_data(size) for role, size in targets.devices.items()},
        "units": dict(design["units"]),
        "trim": {"legs": list(targets.trim.legs), "nominal_code": targets.trim.nominal},
        "pnp": {"model": ptat.PNP_MODEL, "q1": 1, "q2": targets.q2_units},
        "resistor": {"model": ptat.RESISTOR_MODEL, "segments": targets.segments, "l": design["segment_l"]},
    }


def _corner_data(figures, targets):
    return {
        "corner": figures.corner.name,
        "held": figures.label in targets.labels[:targets.checked],
        "iout_na": significant(figures.iout * 1e9),
        "core_na": significant(figures.core * 1e9),
        "supply_na": significant(figures.supply * 1e9),
        "veb_v": significant(figures.veb),
        "gate_line_v": significant(figures.gate_line),
        "startup": {"standing_na": significant(figures.standing * 1e9), "sense_na": significant(figures.sense * 1e9),
                    "release": significant(figures.release, 3)},
        "saturation_vt": {name: significant(value, 3) for name, value in figures.margins.items()},
    }


def prediction_data(result, targets):
    return {
        "generated": generated_line(targets.source),
        "format": SIZING_FORMAT,
        "cell": targets.cell,
        "corners": {figures.label: _corner_data(figures, targets) for figures in result.figures},
        "temperature_ratio": {label: {view: significant(value) for view, value in ratios.items()}
                              for label, ratios in result.ratios.items()},
        "ideal_ratio": significant(ideal_ratio()),
        "trim": {str(code): significant(ratio) for code, ratio in result.trim_ratios.items()},
        "iout_mismatch": {
            "sigma_over_mean": significant(result.mismatch, 3),
            "most": significant(targets.mismatch, 3),
            "parts": {name: significant(value, 3) for name, value in result.mismatch_parts.items()},
            "amplifier_offset_mv": significant(result.offset * 1e3, 3),
        },
    }


def write(result, targets, folder):
    folder = Path(folder)
    return write_texts({folder / "sizing.json": json_text(sizing_data(result, targets)),
                        folder / "prediction.json": json_text(prediction_data(result, targets))})


def report(result, targets):
    lines = [f"{targets.cell}: R of {targets.segments} x {result.design['segment_l']:g} um, "
             f"amplifier load {result.design['units']['amplifier_load']} units, binding: {result.binding}"]
    for figures in result.figures:
        held = "" if figures.label in targets.labels[:targets.checked] else " (not held)"
        tightest = min(figures.margins.items(), key=lambda item: item[1])
        lines.append(f"  {figures.label:16s} iout {figures.iout * 1e9:6.3f} nA  supply {figures.supply * 1e9:6.2f} nA  "
                     f"least saturation {tightest[1]:5.2f} VT ({tightest[0]})  start-up {figures.standing * 1e9:.3g} nA, "
                     f"U1 / U2 {figures.release:.1f}{held}")
    for label, ratios in result.ratios.items():
        lines.append(f"  ratio 85 C / -40 C at {label}: {ratios['ngspice']:.4f} with R flat, "
                     f"{ratios['declared']:.4f} with the declared tc1 and tc2")
    lines.append(f"  output sigma / mean {result.mismatch * 100:.3g} % (at most {targets.mismatch * 100:.3g} %)")
    return "\n".join(lines)
