"""Sizing of the gm-C low-pass: capacitor units, device sizes and bias, with the predicted figures.

Both OTAs are equal, so C2 / C1 = Q^2 sets Q and the tail current sets fc. The
sizer takes the smallest C2 count at which the supply current, noise, area and its
own rules hold at every corner (the offset and Q range goals too, or as near as the
rest allows), and for each corner it solves the bias that puts the predicted -3 dB
point of the extracted layout on the target.
"""

import functools
import html
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cowgm import CowgmError, card as cards, corner as corners, model, path_text, read_toml, resolve, sizes
from cowgm.kit import kit_path, mismatch_coefficients
from cowgm.size import (SIZING_FORMAT, device_data, generated_line, grid_length, json_text, limit_number, positive,
                        refuse_unknown_keys, required_table, significant, sizing_corners_of, spec_row,
                        write as write_texts)

Q_RANGE = (0.5, 5.0)
MAX_UNITS = 200

# Frequencies of the benches, as multiples of fc: fc and Q against the gain at fc / 100,
# noise from 1 Hz to 10 fc (10 Hz and 1 Hz to 10 kHz at 1 kHz)
REFERENCE_PER_FC = 0.01
NOISE_FROM_HZ = 1.0
NOISE_TO_PER_FC = 10.0
NOISE_POINTS_PER_DECADE = 50

# Fitted sizes the search may pick (the card refuses sizes between some of them)
PAIR_LENGTH = 8.0
PAIR_LOAD = 0.1       # largest pair gate capacitance as a share of the smaller capacitor
BIAS_LENGTH = 8.0

THD_POINT = re.compile(r"([0-9.]+)\s*mVpp\s+sine\s+at\s+([0-9.]+)\s*(k?)Hz\b")


# Targets

@dataclass(frozen=True)
class Unit:
    model: str
    w: float
    l: float
    box: tuple
    pitch: tuple


@dataclass(frozen=True)
class Targets:
    source: Path
    kit: str
    cell: str             # the block's cell name
    ota: str              # its OTA's cell name
    models: Path
    fc: float
    q: float
    noise: float          # V rms, the limit over its margin
    offset: float         # V, the limit over its margin
    area: float           # um2, the limit
    supply: float         # A, the limit over its margin
    noise_limit: float
    offset_limit: float
    supply_limit: float
    offset_goal: bool     # the offset row is a stretch row, so the sizer aims at it but may miss
    q_range: tuple        # the q row's least and greatest Q
    q_goal: bool
    mirror_ratio: float
    fc_mismatch: float
    fc_spread: float      # 3 sigma of fc from every device's mismatch, as a fraction
    q_error: float
    unit: Unit
    unit_added: float     # F that extraction adds to each unit beside the MIM device
    unit_added_by: str
    wiring: float
    row: tuple
    thd_amplitude: float  # V peak
    thd_frequency: float
    reference: float      # Hz, where the gain that fc and Q are taken against is read
    noise_band: tuple     # Hz
    corners: list = field(default_factory=list)
    labels: list = field(default_factory=list)


SPEC_ROWS = ("noise", "offset", "area", "thd", "supply_current", "fc", "q")
DESIGN_KEYS = {"kit", "cell", "ota", "limits", "models", "fc_hz", "q", "margins", "capacitor", "allowance", "corner"}
MARGIN_KEYS = {"noise", "offset", "supply_current", "mirror_pole", "fc_mismatch_pct", "fc_spread", "q_error_pct"}
CAPACITOR_KEYS = {"model", "w", "l", "box_x_um", "box_y_um", "pitch_x_um", "pitch_y_um", "extracted_added_f",
                  "extracted_by"}
ALLOWANCE_KEYS = {"wiring_f", "row_width_um", "row_height_um"}


def load_targets(path, fc=None, q=None, noise_uvrms=None):
    """Targets of a design file, with the command line's fc, Q or noise budget in place of its own."""
    path = Path(path)
    data = read_toml(path, "design file")
    where = f"design file {path}"
    names, kit = _names_and_kit(data, where)
    fc = positive(data.get("fc_hz") if fc is None else fc, "the cutoff fc (Hz)")
    q = _checked_q(data.get("q") if q is None else q)

    # limits
    limits_path = resolve(data["limits"], path)
    limits = read_toml(limits_path, "limits file")
    rows = {name: spec_row(limits, name, f"limits file {limits_path}") for name in SPEC_ROWS}
    margins = required_table(data, "margins", where)
    refuse_unknown_keys(margins, MARGIN_KEYS, f"{where} [margins]")
    noise_limit, offset_limit, supply_limit = _row_limits(rows, limits_path)
    nominal = positive(data.get("fc_hz"), "the cutoff fc (Hz)")
    fc_window = _fc_window(rows["fc"], nominal, limits_path)
    q_range = (limit_number(rows["q"], "min", limits_path), limit_number(rows["q"], "max", limits_path))
    if noise_uvrms is None:
        noise = noise_limit / positive(margins.get("noise"), f"{where}: margins.noise")
    else:
        noise = positive(noise_uvrms, "the noise budget (uVrms)") * 1e-6
    thd_amplitude, thd_frequency = _thd_point(rows["thd"], limits_path)

    unit, unit_added, unit_added_by = _capacitor_unit(data, where, path)
    allowance = required_table(data, "allowance", where)
    refuse_unknown_keys(allowance, ALLOWANCE_KEYS, f"{where} [allowance]")
    sizing_corners, labels = sizing_corners_of(data, where, limits, limits_path)

    return Targets(
        source=path, kit=kit, cell=names[sizes.CELL], ota=names[sizes.OTA], models=resolve(data["models"], path),
        fc=fc, q=q,
        noise=noise, offset=offset_limit / positive(margins.get("offset"), f"{where}: margins.offset"),
        area=positive(rows["area"].get("max"), f"limits file {limits_path}: area max"),
        supply=supply_limit / positive(margins.get("supply_current"), f"{where}: margins.supply_current"),
        noise_limit=noise_limit, offset_limit=offset_limit, supply_limit=supply_limit,
        offset_goal=rows["offset"].get("stretch") is True,
        q_range=q_range, q_goal=rows["q"].get("stretch") is True,
        mirror_ratio=positive(margins.get("mirror_pole"), f"{where}: margins.mirror_pole"),
        fc_mismatch=positive(margins.get("fc_mismatch_pct"), f"{where}: margins.fc_mismatch_pct") / 100,
        fc_spread=fc_window / positive(margins.get("fc_spread"), f"{where}: margins.fc_spread"),
        q_error=positive(margins.get("q_error_pct"), f"{where}: margins.q_error_pct") / 100,
        unit=unit, unit_added=unit_added, unit_added_by=unit_added_by,
        wiring=positive(allowance.get("wiring_f"), f"{where}: allowance.wiring_f"),
        row=(positive(allowance.get("row_width_um"), f"{where}: allowance.row_width_um"),
             positive(allowance.get("row_height_um"), f"{where}: allowance.row_height_um")),
        thd_amplitude=thd_amplitude, thd_frequency=thd_frequency * fc / nominal,
        reference=REFERENCE_PER_FC * fc, noise_band=(NOISE_FROM_HZ, NOISE_TO_PER_FC * fc),
        corners=sizing_corners, labels=labels)


def _names_and_kit(data, where):
    """The block's and its OTA's cell names and the kit, once the design file's keys and paths are checked."""
    refuse_unknown_keys(data, DESIGN_KEYS, where)
    names = sizes.cell_names(data, where)
    kit = data.get("kit")
    if not isinstance(kit, str) or not kit:
        raise CowgmError(f"{where}: 'kit' must name the process kit")
    kit_path(kit)
    for key in ("limits", "models"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise CowgmError(f"{where}: '{key}' must name a path")
    return names, kit


def _checked_q(value):
    q = positive(value, "Q")
    if not Q_RANGE[0] <= q <= Q_RANGE[1]:
        nearest = min(max(q, Q_RANGE[0]), Q_RANGE[1])
        raise CowgmError(f"Q = {q:g} is outside {Q_RANGE[0]:g} to {Q_RANGE[1]:g}; the nearest "
                         f"Q the sizer takes is {nearest:g}")
    return q


def _row_limits(rows, limits_path):
    """The noise (V rms), offset (V) and supply current (A) limits of the specification's rows."""
    noise = positive(rows["noise"].get("max"), f"limits file {limits_path}: noise max") * 1e-6
    offset = min(abs(limit_number(rows["offset"], "max", limits_path)),
                 abs(limit_number(rows["offset"], "min", limits_path))) * 1e-3
    supply = positive(rows["supply_current"].get("max"), f"limits file {limits_path}: supply_current max") * 1e-9
    return noise, offset, supply


def _fc_window(row, nominal, limits_path):
    """How far fc may stray from its target, as a fraction.

    The fc row is the block's, so its window is taken relative to the design file's
    own cutoff and then held at whatever cutoff is asked.
    """
    window = min(1 - limit_number(row, "min", limits_path) / nominal,
                 limit_number(row, "max", limits_path) / nominal - 1)
    if window <= 0:
        raise CowgmError(f"limits file {limits_path}: the fc row does not hold the design file's "
                         f"fc_hz = {nominal:g}; a block at another cutoff needs a limits file of its own, "
                         f"or keep the design file's cutoff and give the new one with --fc")
    return window


def _thd_point(row, limits_path):
    """The THD test's amplitude (V peak) and frequency (Hz at the design file's cutoff) from the row's words."""
    match = THD_POINT.search(str(row.get("about", "")))
    if not match:
        raise CowgmError(f"limits file {limits_path}: the thd row does not say its test point "
                         f"as 'N mVpp sine at F Hz' (or F kHz)")
    return float(match.group(1)) * 1e-3 / 2, float(match.group(2)) * (1e3 if match.group(3) else 1.0)


def _capacitor_unit(data, where, path):
    """The MIM unit, the capacitance that extraction adds to it, and the command that measured that."""
    table = required_table(data, "capacitor", where)
    refuse_unknown_keys(table, CAPACITOR_KEYS, f"{where} [capacitor]")
    if table.get("model") != "cap_mim_m3_1":
        raise CowgmError(f"{where}: the capacitor model must be 'cap_mim_m3_1', not {table.get('model')!r}")
    unit = Unit(
        table["model"],
        positive(table.get("w"), f"{where}: capacitor.w"),
        positive(table.get("l"), f"{where}: capacitor.l"),
        tuple(positive(table.get(key), f"{where}: capacitor.{key}") for key in ("box_x_um", "box_y_um")),
        tuple(positive(table.get(key), f"{where}: capacitor.{key}") for key in ("pitch_x_um", "pitch_y_um")),
    )
    if "extracted_added_f" not in table:
        raise CowgmError(f"{where}: capacitor.extracted_added_f is missing; measure it with "
                         f"cowgm unitcap {path} and write it there")
    added = positive(table["extracted_added_f"], f"{where}: capacitor.extracted_added_f")
    added_by = table.get("extracted_by")
    if not isinstance(added_by, str) or not added_by.strip():
        raise CowgmError(f"{where}: capacitor.extracted_by must give the command that measured "
                         f"extracted_added_f, not {added_by!r}")
    return unit, added, added_by.strip()


# Sizes

@dataclass(frozen=True)
class Size:
    type: str
    w: float
    l: float

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Design:
    c1_units: int
    c2_units: int
    pair: Size
    mirror: Size
    tail: Size
    diode: Size


def array_shape(c1_units, c2_units, unit, row):
    """Columns, rows, width and height of the capacitor array that gives the smallest block.

    Each column holds units of one bank only, so a bank takes ceil(units / rows) columns.
    """
    if c1_units < 1 or c2_units < 1:
        raise CowgmError(f"a capacitor array needs a unit in each bank, not {c1_units} and {c2_units}")
    best = None
    for rows in range(1, max(c1_units, c2_units) + 1):
        columns = math.ceil(c1_units / rows) + math.ceil(c2_units / rows)
        width = unit.box[0] + (columns - 1) * unit.pitch[0]
        height = unit.box[1] + (rows - 1) * unit.pitch[1]
        area = max(width, row[0]) * (height + row[1])
        key = (round(area, 6), abs(width - height))
        if best is None or key < best[0]:
            best = (key, columns, rows, width, height)
    _, columns, rows, width, height = best
    return columns, rows, width, height


def block_area(design, targets):
    _, _, width, height = array_shape(design.c1_units, design.c2_units, targets.unit, targets.row)
    row_width, row_height = targets.row
    return max(width, row_width) * (height + row_height)


# One corner

@dataclass
class Point:
    """Operating point of both OTAs at one tail current, from the corner's card."""
    tail: float
    vs: float
    kappa: float
    gm: float
    go: float
    pole: float          # rad/s
    c_pair: float
    c_out: float
    c_mirror: float
    vsg: float
    kappa_mirror: float
    gm_mirror: float
    dkappa_dvsb: float
    tail_v0: float


def _diode_voltage(device_card, size, ids):
    """Vgs of a diode-connected device, whose Vds is its own Vgs."""
    vgs = device_card.vgs(size.w, size.l, ids, 0.0)
    for _ in range(50):
        previous, vgs = vgs, device_card.vgs(size.w, size.l, ids, 0.0, vds=vgs)
        if abs(vgs - previous) < 1e-9:
            return vgs
    raise CowgmError(f"{device_card.where}: the diode voltage of W {size.w:g} L {size.l:g} does not settle")


@functools.lru_cache(maxsize=8192)
def _pair_point(card, pair, tail, vdd):
    """Source voltage, kappa and gm of the pair with both gates at vdd / 2."""
    nfet = card.device("nfet")
    half = tail / 2
    vs = nfet.source_voltage(pair.w, pair.l, half, vdd / 2)
    kappa = nfet.kappa(pair.w, pair.l, half, vs)
    step = 0.05
    low, high = max(vs - step, float(card.vsb[0])), min(vs + step, float(card.vsb[-1]))
    dkappa = (nfet.kappa(pair.w, pair.l, half, high) - nfet.kappa(pair.w, pair.l, half, low)) / (high - low)
    return vs, kappa, model.transconductance(kappa, half, card.thermal_voltage), dkappa


def operating_point(card, design, tail, vdd):
    nfet, pfet = card.device("nfet"), card.device("pfet")
    pair, mirror = design.pair, design.mirror
    vt = card.thermal_voltage
    half = tail / 2
    inputs = vdd / 2

    vs, kappa, gm, dkappa = _pair_point(card, pair, tail, vdd)

    # the diode sets its own Vds, so its Vsg is found by a few passes
    vsg = _diode_voltage(pfet, mirror, half)
    kappa_mirror = pfet.kappa(mirror.w, mirror.l, half, 0.0)
    gm_mirror = model.transconductance(kappa_mirror, half, vt)

    go = nfet.gds(pair.w, pair.l, half, vs) + pfet.gds(mirror.w, mirror.l, half, 0.0)

    # mirror node: the diode M3 (gate and drain together), M4's gate, both drain
    # junctions on it, and the gate-drain capacitance of M1 and M4
    c_mirror = (pfet.diode_capacitance(mirror.w, mirror.l, half)
                + pfet.cgg(mirror.w, mirror.l, half, 0.0)
                + pfet.drain_junction(mirror.w, vsg)
                + nfet.drain_junction(pair.w, vdd - vsg)
                + nfet.cgd(pair.w, pair.l, half, vs)
                + pfet.cgd(mirror.w, mirror.l, half, 0.0))
    c_out = (nfet.drain_junction(pair.w, inputs) + pfet.drain_junction(mirror.w, vdd - inputs)
             + nfet.cgd(pair.w, pair.l, half, vs) + pfet.cgd(mirror.w, mirror.l, half, 0.0))
    c_pair = nfet.cgg(pair.w, pair.l, half, vs)
    tail_v0 = nfet.v0(design.tail.w, design.tail.l, tail, 0.0)

    return Point(tail, vs, kappa, gm, go, gm_mirror / c_mirror, c_pair, c_out, c_mirror, vsg,
                 kappa_mirror, gm_mirror, dkappa, tail_v0)


class Filter:
    """Small-signal filter at one operating point: nodes n1 and vout, driven by vin."""

    def __init__(self, point, c1, c2, wiring, reference):
        self.point = point
        self.reference = reference
        self.c_n1 = c1 + point.c_out + point.c_pair + wiring
        self.c_out = c2 + point.c_out + 2 * point.c_pair + wiring

    def gm(self, s):
        p = self.point
        return p.gm * (1 + s / (2 * p.pole)) / (1 + s / p.pole)

    def _solve(self, frequency, rhs):
        """Node voltages (n1, vout) for right-hand sides rhs(s, gm) -> (i_n1, i_vout)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        gm, go = self.gm(s), self.point.go
        a11 = s * self.c_n1 + go
        a12 = gm
        a21 = -gm
        a22 = s * self.c_out + go + gm
        b1, b2 = rhs(s, gm)
        determinant = a11 * a22 - a12 * a21
        n1 = (b1 * a22 - a12 * b2) / determinant
        vout = (a11 * b2 - a21 * b1) / determinant
        return n1, vout

    def response(self, frequency):
        """vout / vin, with n1 / vin."""
        n1, vout = self._solve(frequency, lambda s, gm: (gm, 0 * s))
        return vout, n1

    def impedance(self, frequency):
        """vout per unit current into n1, and into vout."""
        _, from_n1 = self._solve(frequency, lambda s, gm: (1 + 0 * s, 0 * s))
        _, from_out = self._solve(frequency, lambda s, gm: (0 * s, 1 + 0 * s))
        return from_n1, from_out

    def _crossing(self, quantity, target):
        low, high = self.reference, self.reference * 1e5
        grid = np.logspace(math.log10(low), math.log10(high), 2001)
        values = quantity(grid)
        above = np.nonzero(values < target)[0]
        if not len(above) or above[0] == 0:
            raise CowgmError("the predicted response never crosses its -3 dB or -90 degree point")
        a, b = grid[above[0] - 1], grid[above[0]]
        for _ in range(60):
            middle = math.sqrt(a * b)
            if quantity(np.array([middle]))[0] < target:
                b = middle
            else:
                a = middle
        return math.sqrt(a * b)

    def _reference(self):
        return abs(self.response(np.array([self.reference]))[0][0])

    def fc(self):
        reference = self._reference()
        return self._crossing(lambda f: np.abs(self.response(f)[0]) / reference, 1 / math.sqrt(2))

    def fc_and_q(self):
        reference = self._reference()
        fc = self.fc()
        phase = lambda f: np.unwrap(np.angle(self.response(np.concatenate(([self.reference], f)))[0]))[1:]
        f90 = self._crossing(lambda f: np.degrees(phase(f)), -90.0)
        q = abs(self.response(np.array([f90]))[0][0]) / reference
        return fc, q


def _device_noise(device_card, size, ids, gm, frequency):
    """Drain current noise in A^2/Hz, white and flicker."""
    white = 2 * model.CHARGE * ids * device_card.white_factor
    flicker = gm ** 2 * device_card.flicker_kf / (size.w * size.l * frequency ** device_card.flicker_exponent)
    return white + flicker


def output_noise(card, design, point, filter_, band):
    low, high = band
    frequency = np.logspace(math.log10(low), math.log10(high),
                            int(round(NOISE_POINTS_PER_DECADE * math.log10(high / low))) + 1)
    half = point.tail / 2
    pair = _device_noise(card.device("nfet"), design.pair, half, point.gm, frequency)
    mirror = _device_noise(card.device("pfet"), design.mirror, half, point.gm_mirror, frequency)
    through_mirror = np.abs(1 / (1 + 2j * np.pi * frequency / point.pole)) ** 2
    ota = (pair + mirror) * through_mirror + pair + mirror
    from_n1, from_out = filter_.impedance(frequency)
    density = ota * (np.abs(from_n1) ** 2 + np.abs(from_out) ** 2)
    return math.sqrt(np.trapezoid(density, frequency))


def offset(card, design, point, vdd, coefficients):
    """Systematic offset of OTA1 (vout - vin) and the sigma of its random part, in V."""
    nfet, pfet = card.device("nfet"), card.device("pfet")
    vt = card.thermal_voltage
    half = point.tail / 2
    v0_pair = nfet.v0(design.pair.w, design.pair.l, half, point.vs)
    v0_mirror = pfet.v0(design.mirror.w, design.mirror.l, half, 0.0)
    mirror_node = vdd - point.vsg

    # M1 and M3 see the mirror node, M2 and M4 the output near vdd / 2
    systematic = 0.0
    for _ in range(3):
        out = vdd / 2 + 2 * systematic
        ratio = (model.saturation(vdd - out, v0_mirror, vt) / model.saturation(point.vsg, v0_mirror, vt)
                 * model.saturation(mirror_node - point.vs, v0_pair, vt)
                 / model.saturation(out - point.vs, v0_pair, vt))
        systematic = vt / point.kappa * math.log(ratio)

    sigma_pair = _threshold_sigma(coefficients["nfet"], design.pair)
    sigma_mirror = _threshold_sigma(coefficients["pfet"], design.mirror) * point.gm_mirror / point.gm
    sigma = math.sqrt(2 * sigma_pair ** 2 + 2 * sigma_mirror ** 2)
    return systematic, sigma


def _threshold_sigma(coefficient, size):
    return coefficient / math.sqrt(size.w * size.l)


def _cutoff_sensitivity(q):
    """d ln fc / d ln Gm of OTA1 and of OTA2 in the ideal biquad at Q.

    w0 goes as sqrt(Gm1 Gm2) and Q as sqrt(Gm1 / Gm2), and the -3 dB point over w0
    moves with Q by d ln fc / d ln Q, which is 1 at Q 0.707. There fc follows OTA1's
    Gm alone.
    """
    a = 1 - 1 / (2 * q ** 2)
    root = math.sqrt(a ** 2 + 1)
    slope = (1 + a / root) / (2 * (a + root) * q ** 2)
    return (1 + slope) / 2, (1 - slope) / 2


def fc_mismatch(card, design, tail, coefficients, q):
    """3 sigma of fc from mismatch, as fractions: the share of the tails and the bias diode,
    and the whole with both mirrors.

    Each tail copies the one diode, so ln Gm of each OTA moves by kappa / VT times (diode
    error - its tail's error), with the diode's part common to both. A mirror whose
    ratio is off by e leaves the pair unbalanced and moves its OTA's Gm by e / 2.
    """
    first, second = _cutoff_sensitivity(q)
    nfet, pfet = card.device("nfet"), card.device("pfet")
    vt = card.thermal_voltage
    tail_gain = nfet.kappa(design.tail.w, design.tail.l, tail, 0.0) / vt
    mirror_gain = pfet.kappa(design.mirror.w, design.mirror.l, tail / 2, 0.0) / vt
    sigma_tail = _threshold_sigma(coefficients["nfet"], design.tail)
    sigma_diode = _threshold_sigma(coefficients["nfet"], design.diode)
    sigma_mirror = _threshold_sigma(coefficients["pfet"], design.mirror)

    tails = tail_gain ** 2 * ((first ** 2 + second ** 2) * sigma_tail ** 2 + (first + second) ** 2 * sigma_diode ** 2)
    # the ratio error of a mirror has sigma sqrt(2) sigma_mirror kappa / VT, and half of it reaches Gm
    mirrors = (first ** 2 + second ** 2) * (mirror_gain * sigma_mirror) ** 2 / 2
    return 3 * math.sqrt(tails), 3 * math.sqrt(tails + mirrors)


def distortion(point, filter_, amplitude, frequency, vt):
    """HD2 and HD3 of vout at a sine of amplitude (V peak) on vin, as fractions.

    HD3 is the tanh of each pair. HD2 comes from the common mode: it moves the pair's
    source by kappa times itself, which changes kappa through Vsb and the tail current
    through the tail's V0, so each OTA's Gm follows the common mode.
    """
    vout, n1 = (value[0] * amplitude for value in filter_.response(np.array([frequency])))
    vin = amplitude
    drives = ((vin - vout, (vin + vout) / 2), (n1 - vout, (n1 + vout) / 2))

    spread = point.kappa * (point.dkappa_dvsb / point.kappa + 1 / (point.tail_v0 + point.vs))
    k = point.kappa / (2 * vt)
    second = [point.gm * spread * common * differential / 2 for differential, common in drives]
    third = [-point.gm * k ** 2 * differential ** 3 / 12 for differential, _ in drives]

    harmonics = []
    for order, currents in ((2, second), (3, third)):
        from_n1, from_out = filter_.impedance(np.array([order * frequency]))
        harmonics.append(abs(from_n1[0] * currents[0] + from_out[0] * currents[1]) / abs(vout))
    return tuple(harmonics)


def _bias_ratio(card, design, tail, vs):
    """Bias current over tail current: the diode and each tail differ only in Vds."""
    nfet = card.device("nfet")
    vt = card.thermal_voltage
    v0 = nfet.v0(design.tail.w, design.tail.l, tail, 0.0)
    vgs = _diode_voltage(nfet, design.diode, tail)
    return model.saturation(vgs, v0, vt) / model.saturation(vs, v0, vt)


def _capacitors(card, design, targets, extracted=True):
    """C1 and C2 from the card's unit, with what extraction adds to each unit unless extracted is False."""
    each = card.mim_capacitance(targets.unit.w, targets.unit.l)
    if extracted:
        each += targets.unit_added
    return design.c1_units * each, design.c2_units * each


def filter_at(card, design, targets, point, extracted=True):
    c1, c2 = _capacitors(card, design, targets, extracted)
    return Filter(point, c1, c2, targets.wiring, targets.reference)


def fc_at(card, design, targets, vdd, tail):
    point = operating_point(card, design, tail, vdd)
    filter_ = filter_at(card, design, targets, point)
    return filter_.fc(), point, filter_


def solve_tail(card, design, targets, vdd):
    """Tail current that puts the predicted -3 dB point of the extracted layout on the target."""
    c1, c2 = _capacitors(card, design, targets)
    tail = 2 * card.thermal_voltage * 2 * math.pi * targets.fc * math.sqrt(c1 * c2) / 0.7
    for _ in range(40):
        fc, _, _ = fc_at(card, design, targets, vdd, tail)
        if abs(fc / targets.fc - 1) < 1e-9:
            return tail
        tail *= targets.fc / fc
    raise CowgmError(f"{card.corner_name}: the bias solve did not settle (fc {fc:.6g} Hz at {tail:.4g} A)")


@dataclass
class CornerFigures:
    corner: str
    label: str
    ibias: float
    tail: float
    fc: float            # of the extracted layout, on which the bias is solved
    q: float
    fc_schematic: float  # at the same bias, with the card's unit alone
    q_schematic: float
    noise: float
    hd2: float
    hd3: float
    itotal: float
    offset_systematic: float
    offset_sigma: float
    mirror_ratio: float
    gain: float
    fc_mismatch_tails: float
    fc_mismatch: float
    point: Point

    @property
    def offset_worst(self):
        return abs(self.offset_systematic) + 3 * self.offset_sigma

    @property
    def thd(self):
        return math.hypot(self.hd2, self.hd3)


def bias(card, design, targets, vdd):
    """Bias current for the target fc, rounded as written, with the tail current and fc it gives."""
    tail = solve_tail(card, design, targets, vdd)
    point = operating_point(card, design, tail, vdd)
    ibias = significant(tail * _bias_ratio(card, design, tail, point.vs))

    # every figure is taken at the rounded bias
    tail = ibias
    for _ in range(50):
        point = operating_point(card, design, tail, vdd)
        previous, tail = tail, ibias / _bias_ratio(card, design, tail, point.vs)
        if abs(tail / previous - 1) < 1e-9:
            break
    else:
        raise CowgmError(f"{card.corner_name}: the tail current at {ibias:.4g} A of bias does not settle")
    fc, point, filter_ = fc_at(card, design, targets, vdd, tail)
    return ibias, tail, fc, point, filter_


def predict_corner(card, design, targets, vdd, label, coefficients):
    """Every figure at one corner, at the bias that the benches are given."""
    vt = card.thermal_voltage
    ibias, tail, fc, point, filter_ = bias(card, design, targets, vdd)
    _, q = filter_.fc_and_q()
    fc_schematic, q_schematic = filter_at(card, design, targets, point, extracted=False).fc_and_q()
    systematic, sigma = offset(card, design, point, vdd, coefficients)
    hd2, hd3 = distortion(point, filter_, targets.thd_amplitude, targets.thd_frequency, vt)
    tails, spread = fc_mismatch(card, design, tail, coefficients, q)
    return CornerFigures(
        corner=card.corner_name, label=label, ibias=ibias, tail=tail, fc=fc, q=q,
        fc_schematic=fc_schematic, q_schematic=q_schematic,
        noise=output_noise(card, design, point, filter_, targets.noise_band), hd2=hd2, hd3=hd3,
        itotal=ibias + 2 * tail, offset_systematic=systematic, offset_sigma=sigma,
        mirror_ratio=point.pole / (2 * math.pi * targets.fc), gain=point.gm / point.go,
        fc_mismatch_tails=tails, fc_mismatch=spread, point=point)


# Search

@dataclass
class Result:
    design: Design
    figures: list
    area: float
    binding: str
    tried: list          # (c1, c2, [failed constraints]) of every count tried
    notes: list
    search: list = field(default_factory=list)   # worst noise, offset and area of each count predicted
    verdicts: dict = field(default_factory=dict)


def _grid(card_list):
    first = card_list[0]
    return [float(value) for value in first.widths], [float(value) for value in first.lengths]


def _pick_pair(card_list, smaller_each, smaller_units, rough_tails, vdds, length=PAIR_LENGTH):
    """The widest fitted W at length whose gate load stays a small share of the smaller
    capacitor, which the pair's gates load most in proportion."""
    widths, _ = _grid(card_list)
    for width in reversed(widths):
        try:
            # the source sits near vdd / 2 - 0.45 V, close enough for a gate capacitance
            loads = [card.device("nfet").cgg(width, length, tail / 2, vdd / 2 - 0.45)
                     for card, tail, vdd in zip(card_list, rough_tails, vdds)]
        except CowgmError:
            continue
        if max(loads) <= PAIR_LOAD * smaller_units * min(smaller_each):
            return Size("nfet", width, length)
    return Size("nfet", widths[0], length)


def _pair_candidates(card_list, smaller_each, smaller_units, rough_tails, vdds):
    """Pairs from the longest fitted L down, each at its widest W that the gate-load share allows."""
    _, lengths = _grid(card_list)
    seen = set()
    for length in sorted((value for value in lengths if value <= PAIR_LENGTH), reverse=True):
        pair = _pick_pair(card_list, smaller_each, smaller_units, rough_tails, vdds, length)
        if pair not in seen:
            seen.add(pair)
            yield pair


def _design_at(c2, pair, bias, smallest_mirror, card_list, targets, vdds, coefficients):
    """C1, the mirror and every figure for a C2 count and pair, as (design, figures, verdicts,
    failed), or the reason in words when no design can be predicted."""
    try:
        c1 = _pick_c1(c2, pair, smallest_mirror, bias, card_list[:1], targets, vdds[:1])
        mirrors = _pick_mirror(Design(c1, c2, pair, smallest_mirror, bias, bias), card_list, targets,
                               vdds, coefficients)
    except CowgmError as error:
        return f"prediction: {error}"
    if not mirrors:
        return "mirror pole"

    # C1 again with the chosen mirror's doublet, then the full prediction, which
    # moves the pole a little, so the next mirror may be needed
    try:
        for mirror in mirrors:
            c1 = _pick_c1(c2, pair, mirror, bias, card_list[:1], targets, vdds[:1])
            design = Design(c1, c2, pair, mirror, bias, bias)
            figures, verdicts, failed = _evaluate(design, card_list, targets, coefficients)
            if "mirror pole" not in failed:
                break
    except CowgmError as error:
        return f"prediction: {error}"
    return design, figures, verdicts, failed


def _pick_bias(card_list, tails, coefficients, limit, pair, mirror, units, q):
    """Narrowest fitted W at the longest L whose tail and diode mismatch keep fc inside limit."""
    widths, _ = _grid(card_list)
    worst = None
    for width in widths:
        size = Size("nfet", width, BIAS_LENGTH)
        design = Design(*units, pair, mirror, size, size)
        try:
            spread = max(fc_mismatch(card, design, tail, coefficients, q)[0]
                         for card, tail in zip(card_list, tails))
        except CowgmError:
            continue
        worst = (spread, size)
        if spread <= limit:
            return size, spread
    if worst is None:
        raise CowgmError("no fitted tail size holds the bias current in every card's window")
    return worst[1], worst[0]


def _mirror_candidates(card_list):
    widths, lengths = _grid(card_list)
    sizes = [Size("pfet", w, l) for w in widths for l in lengths]
    return sorted(sizes, key=lambda size: (-size.area, -size.l))


def _rough_tail(card, c1, c2, unit, fc):
    """Tail current from Gm = kappa Ib / 2 VT with kappa 0.7, for the first picks."""
    each = card.mim_capacitance(unit.w, unit.l)
    return 2 * card.thermal_voltage * 2 * math.pi * fc * math.sqrt(c1 * c2) * each / 0.7


def _pick_c1(c2, pair, mirror, bias, card_list, targets, vdds):
    """C1 count whose realised Q, parasitics and mirror doublet included, is nearest the target."""
    centre = c2 / targets.q ** 2
    best = None
    for c1 in range(max(1, math.floor(centre) - 2), math.ceil(centre) + 3):
        design = Design(c1, c2, pair, mirror, bias, bias)
        error = 0.0
        for card, vdd in zip(card_list, vdds):
            point = operating_point(card, design, solve_tail(card, design, targets, vdd), vdd)
            _, q = filter_at(card, design, targets, point).fc_and_q()
            error = max(error, abs(q / targets.q - 1))
        if best is None or error < best[0]:
            best = (error, c1)
    return best[1]


def _pick_mirror(design, card_list, targets, vdds, coefficients):
    """Pole-worthy mirrors, least offset first (|systematic| + 3 sigma at the worst corner)."""
    tails = [solve_tail(card, design, targets, vdd) for card, vdd in zip(card_list, vdds)]
    ranked = []
    for candidate in _mirror_candidates(card_list):
        trial = Design(design.c1_units, design.c2_units, design.pair, candidate, design.tail, design.diode)
        try:
            worst_pole, worst_offset = math.inf, 0.0
            for card, tail, vdd in zip(card_list, tails, vdds):
                point = operating_point(card, trial, tail, vdd)
                worst_pole = min(worst_pole, point.pole / (2 * math.pi * targets.fc))
                systematic, sigma = offset(card, trial, point, vdd, coefficients)
                worst_offset = max(worst_offset, abs(systematic) + 3 * sigma)
        except CowgmError:
            continue
        if worst_pole >= targets.mirror_ratio:
            ranked.append((worst_offset, -candidate.l, candidate))
    return [candidate for _, _, candidate in sorted(ranked, key=lambda entry: entry[:2])]


@dataclass(frozen=True)
class Constraint:
    """A bound on one predicted figure, judged at the corner where the figure is worst.

    kind is "row" for a row of the specification (over its margin), "rule" for one of
    the sizer's own, and "goal" for a stretch row, which a design may miss.
    """
    name: str
    kind: str
    figure: object         # CornerFigures -> value
    unit: str
    scale: float           # value * scale is in unit
    least: float = None
    most: float = None
    first_only: bool = False
    asked: str = ""

    def excess(self, value):
        """How far value lies outside the bounds, as a fraction of the bound; 0 or less inside."""
        parts = []
        if self.least is not None:
            parts.append((self.least - value) / abs(self.least))
        if self.most is not None:
            parts.append((value - self.most) / abs(self.most))
        return max(parts)

    def worst(self, figures):
        """The worst figure over the corners and the label of its corner."""
        judged = figures[:1] if self.first_only else figures
        corner = max(judged, key=lambda f: self.excess(self.figure(f)))
        return self.figure(corner), corner.label

    def meets(self, value):
        return bool(self.excess(value) <= 0)

    def shown(self, value):
        return f"{value * self.scale:.4g}{' ' + self.unit if self.unit else ''}"

    def reached(self, value):
        word = "nearest" if self.least is not None and self.most is not None else (
            "highest" if self.least is not None else "lowest")
        return f"the {word} reachable is {self.shown(value)}"


# Q is held at the first (typical) corner, because the others move with the mirror doublet.
def _constraints(targets):
    offset_kind = "goal" if targets.offset_goal else "row"
    q_kind = "goal" if targets.q_goal else "row"
    low, high = targets.q_range
    return (
        Constraint("supply current", "row", lambda f: f.itotal, "nA", 1e9, most=targets.supply,
                   asked=f"the supply current budget is {targets.supply * 1e9:.4g} nA (the "
                         f"{targets.supply_limit * 1e9:g} nA row over its margin)"),
        Constraint("noise", "row", lambda f: f.noise, "uVrms", 1e6, most=targets.noise,
                   asked=f"the noise budget is {targets.noise * 1e6:.4g} uVrms"),
        Constraint("mirror pole", "rule", lambda f: f.mirror_ratio, "fc", 1.0, least=targets.mirror_ratio,
                   asked=f"the mirror pole must sit at {targets.mirror_ratio:g} fc"),
        Constraint("Q", "rule", lambda f: f.q, "", 1.0, least=targets.q * (1 - targets.q_error),
                   most=targets.q * (1 + targets.q_error), first_only=True,
                   asked=f"Q {targets.q:g} is asked within {targets.q_error * 100:g} %"),
        Constraint("fc mismatch", "rule", lambda f: f.fc_mismatch_tails, "%", 100.0, most=targets.fc_mismatch,
                   asked=f"3 sigma of fc from tail mismatch must stay under {targets.fc_mismatch * 100:g} %"),
        Constraint("fc spread", "rule", lambda f: f.fc_mismatch, "%", 100.0, most=targets.fc_spread,
                   asked=f"3 sigma of fc from all mismatch must stay under {targets.fc_spread * 100:.3g} %"),
        Constraint("offset", offset_kind, lambda f: f.offset_worst, "mV", 1e3, most=targets.offset,
                   asked=f"the offset budget (|systematic| + 3 sigma) is {targets.offset * 1e3:.4g} mV"),
        Constraint("Q range", q_kind, lambda f: f.q, "", 1.0, least=low, most=high,
                   asked=f"Q must lie within {low:g} to {high:g} at every corner"),
    )


@dataclass(frozen=True)
class Verdict:
    constraint: Constraint
    figure: float
    label: str

    @property
    def met(self):
        return self.constraint.meets(self.figure)


def judge(figures, targets):
    """Each constraint's worst figure over the corners, as {name: Verdict}."""
    verdicts = {}
    for constraint in _constraints(targets):
        figure, label = constraint.worst(figures)
        verdicts[constraint.name] = Verdict(constraint, figure, label)
    return verdicts


def _nearer(verdict, best):
    """Whether a verdict comes nearer its bound than the best one so far."""
    return best is None or verdict.constraint.excess(verdict.figure) < best.constraint.excess(best.figure)


def _evaluate(design, card_list, targets, coefficients):
    """Predicted figures at every corner, the verdict of each constraint, and those it breaks."""
    figures = [predict_corner(card, design, targets, corner.vdd, label, coefficients)
               for card, corner, label in zip(card_list, targets.corners, targets.labels)]
    verdicts = judge(figures, targets)
    failed = [name for name, verdict in verdicts.items() if not verdict.met]
    return figures, verdicts, failed


def _goals(targets):
    return {constraint.name for constraint in _constraints(targets) if constraint.kind == "goal"}


def _goal_distance(verdicts, goals):
    """How far a design misses its goals: the sum of each missed goal's excess over its bound."""
    return sum(max(0.0, verdicts[name].constraint.excess(verdicts[name].figure)) for name in sorted(goals))


def tail_window(card_list, length=BIAS_LENGTH):
    """The tail currents that the widest fitted nfet at length holds at Vsb 0 in every card's
    window, in A. The widest holds the least current, and it is the tail with the least mismatch."""
    low, high = 0.0, math.inf
    for card in card_list:
        table = card.device("nfet").tables["kappa"]
        row, column = list(card.lengths).index(length), len(card.widths) - 1
        fitted = np.nonzero(~np.isnan(table[row, column, 0]))[0]
        if not len(fitted):
            raise CowgmError(f"model card {card.path}: no fitted nfet at W {card.widths[-1]:g} L {length:g} um")
        squares = card.widths[-1] / length
        low = max(low, 10.0 ** card.log_density[fitted[0]] * squares)
        high = min(high, 10.0 ** card.log_density[fitted[-1]] * squares)
    return low, high


def supported_fc(card_list, targets):
    """The cutoffs whose rough tail current lies in the tails' window, from the smallest array
    to the largest inside the area, as (lowest, highest) in Hz."""
    low, high = tail_window(card_list)
    largest = 1
    while block_area(Design(max(1, round((largest + 1) / targets.q ** 2)), largest + 1, None, None, None, None),
                     targets) <= targets.area and largest < MAX_UNITS:
        largest += 1
    per_hz = [max(_rough_tail(card, max(1, round(count / targets.q ** 2)), count, targets.unit, 1.0)
                  for card in card_list) for count in (1, largest)]
    return low / per_hz[1], high / per_hz[0]


def size(targets, log=None, progress=None):
    """The smallest design that meets every constraint at every corner.

    A constraint from a stretch row of the specification (the offset, the Q range) is a
    goal. When no design that meets every row and rule meets the goals too, the one
    that comes nearest them is taken, and the result says so.
    """
    tell = progress or (lambda text: None)
    coefficients = mismatch_coefficients(targets.kit)
    card_list = [cards.for_corner(corner, targets.models) for corner in targets.corners]
    _refuse_unsupported_fc(card_list, targets)
    search = _Search(targets, card_list, coefficients, log or (lambda text: None))
    predicted = 0

    for c2 in range(1, MAX_UNITS + 1):
        c1_guess = max(1, round(c2 / targets.q ** 2))
        if block_area(Design(c1_guess, c2, None, None, None, None), targets) > targets.area:
            break
        outcomes = search.outcomes(c1_guess, c2)
        if outcomes is None:
            continue
        designs = [outcome for outcome in outcomes if not isinstance(outcome, str)]
        predicted += len(designs)
        tell(f"C2 {c2} units searched, {predicted} candidate designs predicted")
        over_current = bool(designs) and all("supply current" in outcome[3] for outcome in designs)
        chosen = next((outcome for outcome in designs if not set(outcome[3]) - search.goals), outcomes[0])
        if isinstance(chosen, str):
            search.refused(None if chosen.startswith("prediction") else c1_guess, c2, chosen, chosen)
            continue

        design, figures, verdicts, failed = chosen
        area = block_area(design, targets)
        inside = area <= targets.area
        if not inside:
            failed.append("area")
        search.record(design, verdicts, failed, area)
        if not inside:
            continue
        search.keep_nearest(design, figures, verdicts, failed, area)
        if not failed:
            return Result(design, figures, area, _binding(search.tried), search.tried, [], search.entries, verdicts)
        if over_current:
            # more capacitance only takes more current
            break

    return search.nearest_goals()


def _refuse_unsupported_fc(card_list, targets):
    lowest, highest = supported_fc(card_list, targets)
    if not lowest <= targets.fc <= highest:
        window = tail_window(card_list)
        side, edge = ("least", lowest) if targets.fc < lowest else ("most", highest)
        raise CowgmError(f"fc = {targets.fc:g} Hz is outside what the model cards support: a tail inside "
                         f"their fitted window of {window[0]:.3g} to {window[1]:.3g} A puts fc at {side} "
                         f"{edge:.3g} Hz at Q {targets.q:g} inside {targets.area:g} um2")


class _Search:
    """The cards a search predicts with, and what the counts it has tried gave."""

    def __init__(self, targets, card_list, coefficients, say):
        self.targets = targets
        self.card_list = card_list
        self.vdds = [corner.vdd for corner in targets.corners]
        self.coefficients = coefficients
        self.say = say
        self.smallest_mirror = _mirror_candidates(card_list)[-1]
        self.goals = _goals(targets)
        self.tried = []            # (c1, c2, [failed constraints]) of every count tried
        self.entries = []          # worst noise, offset and area of each count predicted
        self.nearest_miss = None   # the count inside the area that breaks the fewest rows and rules
        self.best = {}             # the verdict nearest its bound of each constraint, with its counts, inside the area
        self.nearest = None        # the design nearest the goals among those meeting every other constraint

    def outcomes(self, c1_guess, c2):
        """The designs predicted at a C2 count, each (design, figures, verdicts, failed) or the reason
        in words, or None when no bias device can be picked.

        The pair and bias devices come from rough tails, then C1 and the mirror. A shorter pair is
        tried only when the supply current fails, since the pair's gates load both
        capacitors and a shorter pair trades offset for current.
        """
        targets, card_list = self.targets, self.card_list
        rough = [_rough_tail(card, c1_guess, c2, targets.unit, targets.fc) for card in card_list]
        each = [card.mim_capacitance(targets.unit.w, targets.unit.l) for card in card_list]
        try:
            bias, _ = _pick_bias(card_list, rough, self.coefficients, targets.fc_mismatch, None,
                                 self.smallest_mirror, (1, c2), targets.q)
        except CowgmError as error:
            self.refused(None, c2, f"prediction: {error}", error)
            return None
        outcomes = []
        for pair in _pair_candidates(card_list, each, min(c1_guess, c2), rough, self.vdds):
            outcome = _design_at(c2, pair, bias, self.smallest_mirror, card_list, targets, self.vdds,
                                 self.coefficients)
            outcomes.append(outcome)
            if not isinstance(outcome, str) and not set(outcome[3]) - self.goals:
                break
            if len(outcomes) == 1 and (isinstance(outcome, str) or "supply current" not in outcome[3]):
                break
        return outcomes

    def refused(self, c1, c2, reason, said):
        self.tried.append((c1, c2, [reason]))
        self.say(f"C2 {c2} units: {said}")

    def record(self, design, verdicts, failed, area):
        """Says and keeps the worst figures of a design and the constraints it fails."""
        c1, c2, pair, mirror, bias = design.c1_units, design.c2_units, design.pair, design.mirror, design.tail
        self.say(f"C1 {c1} + C2 {c2} units: pair W {pair.w:g} L {pair.l:g}, mirror W {mirror.w:g} L {mirror.l:g}, "
                 f"tail W {bias.w:g} L {bias.l:g}: noise {verdicts['noise'].figure * 1e6:.1f} uVrms, "
                 f"offset {verdicts['offset'].figure * 1e3:.2f} mV, Q {verdicts['Q'].figure:.4f}, "
                 f"supply {verdicts['supply current'].figure * 1e9:.1f} nA"
                 f"{'; fails ' + ', '.join(failed) if failed else ''}")
        self.tried.append((c1, c2, failed))
        self.entries.append({"c1_units": c1, "c2_units": c2, "fails": list(failed),
                             "onoise_uvrms": significant(verdicts["noise"].figure * 1e6),
                             "offset_worst_mv": significant(verdicts["offset"].figure * 1e3),
                             "itotal_worst_na": significant(verdicts["supply current"].figure * 1e9),
                             "area_um2": significant(area)})

    def keep_nearest(self, design, figures, verdicts, failed, area):
        """Keeps what a design inside the area comes nearest: each bound, every row and rule, the goals."""
        c1, c2 = design.c1_units, design.c2_units
        for name, verdict in verdicts.items():
            if _nearer(verdict, self.best.get(name, (None,))[0]):
                self.best[name] = (verdict, c1, c2)
        hard = [name for name in failed if name not in self.goals]
        if self.nearest_miss is None or len(hard) < self.nearest_miss[0]:
            self.nearest_miss = (len(hard), c1, c2, verdicts)
        if failed and set(failed) <= self.goals:
            distance = _goal_distance(verdicts, self.goals)
            if self.nearest is None or distance < self.nearest[0]:
                self.nearest = (distance, design, figures, area, verdicts, len(self.tried) - 1)

    def nearest_goals(self):
        """The result of the design nearest the goals, with a note on each goal it misses, or the
        refusal when no design meets every row and rule."""
        if self.nearest is None:
            raise CowgmError(_infeasible(self.targets, self.best, self.goals, self.tried, self.nearest_miss))
        _, design, figures, area, verdicts, index = self.nearest
        notes = []
        for name in sorted(self.goals):
            verdict = verdicts[name]
            if not verdict.met:
                notes.append(f"{name} goal unmet: {verdict.constraint.shown(verdict.figure)} at {verdict.label}; "
                             f"{verdict.constraint.asked}, and no design that meets every row and rule inside "
                             f"{self.targets.area:g} um2 comes nearer")
        return Result(design, figures, area, _binding_after(self.tried, index, self.goals), self.tried, notes,
                      self.entries, verdicts)


def _binding(tried):
    """What the count before the chosen one broke: it keeps the design from being smaller."""
    if len(tried) < 2:
        return "none: the smallest array meets every constraint"
    return ", ".join(tried[-2][2])


def _binding_after(tried, index, goals):
    """What the first larger count breaks apart from the goals: it keeps a goal from being met."""
    for _, _, failed in tried[index + 1:]:
        hard = [name for name in failed if name not in goals]
        if hard:
            return ", ".join(hard)
    return "area"


def _infeasible(targets, best, goals, tried, nearest_miss=None):
    """The message of a search that found nothing: each hard constraint and the nearest figure."""
    message = f"no design inside the area limit of {targets.area:g} um2 meets every constraint"
    if not best:
        if tried and all(failed == ["mirror pole"] for _, _, failed in tried):
            return message + f"; no fitted mirror keeps its pole at {targets.mirror_ratio:g} fc at any count"
        reasons = [reason for _, _, failed in tried for reason in failed]
        return (f"fc = {targets.fc:g} Hz at Q {targets.q:g}: not one unit count inside {targets.area:g} um2 "
                f"could be predicted from the model cards"
                + (f"; the last refusal: {reasons[-1].removeprefix('prediction: ')}" if reasons else ""))
    parts = []
    for constraint in _constraints(targets):
        if constraint.name in goals or constraint.name not in best:
            continue
        verdict, c1, c2 = best[constraint.name]
        if verdict.met:
            continue
        parts.append(f"{constraint.asked} and {constraint.reached(verdict.figure)} ({c1} + {c2} units)")
    if not parts and nearest_miss is not None:
        _, c1, c2, verdicts = nearest_miss
        missed = [f"{name} ({verdict.constraint.shown(verdict.figure)} at {verdict.label}; "
                  f"{verdict.constraint.asked})"
                  for name, verdict in verdicts.items() if not verdict.met and name not in goals]
        parts.append(f"each constraint is met by some count, but none meets them all; the nearest, "
                     f"{c1} + {c2} units, misses {' and '.join(missed)}")
    elif not parts:
        parts.append("each constraint is met by some count, but no count meets them all")
    return message + "; " + "; ".join(parts)


# Files

def _db(fraction):
    return 20 * math.log10(fraction)


def constraint_data(result, targets):
    """Each constraint and goal of the chosen design: its bounds, worst figure and corner, met, binding."""
    binding = set(result.binding.split(", "))
    entries = {}
    for name, verdict in result.verdicts.items():
        constraint = verdict.constraint
        entry = {"kind": constraint.kind, "unit": constraint.unit}
        if constraint.least is not None:
            entry["least"] = significant(constraint.least * constraint.scale)
        if constraint.most is not None:
            entry["most"] = significant(constraint.most * constraint.scale)
        entry.update({"figure": significant(verdict.figure * constraint.scale), "at": verdict.label,
                      "met": verdict.met, "binds": name in binding})
        entries[name] = entry
    entries["area"] = {"kind": "row", "unit": "um2", "most": significant(targets.area),
                       "figure": significant(result.area), "met": result.area <= targets.area,
                       "binds": "area" in binding}
    return entries


def sizing_data(result, targets, folder):
    design = result.design
    return {
        "generated": generated_line(targets.source),
        "format": SIZING_FORMAT,
        "kit": targets.kit,
        "cell": targets.cell,
        "ota": targets.ota,
        "targets": {"design": path_text(targets.source, Path(folder) / "sizing.json"),
                    "fc_hz": significant(targets.fc),
                    "q": significant(targets.q), "noise_budget_uvrms": significant(targets.noise * 1e6),
                    "unit_added_f": significant(targets.unit_added)},
        "binding": result.binding,
        "constraints": constraint_data(result, targets),
        "devices": {role: device_data(getattr(design, role)) for role in ("pair", "mirror", "tail", "diode")},
        "capacitors": {"model": targets.unit.model, "w": grid_length(targets.unit.w), "l": grid_length(targets.unit.l),
                       "c1_units": design.c1_units, "c2_units": design.c2_units},
        "bias": {f.corner: {"ibias_a": significant(f.ibias), "tail_a": significant(f.tail),
                            "fc_hz": significant(f.fc), "fc_schematic_hz": significant(f.fc_schematic)}
                 for f in result.figures},
    }


def prediction_data(result, targets):
    design = result.design
    columns, rows, width, height = array_shape(design.c1_units, design.c2_units, targets.unit, targets.row)
    corners_out = {}
    for f in result.figures:
        p = f.point
        figures = {
            "label": f.label,
            "ibias_a": f.ibias, "tail_a": f.tail, "itotal_na": f.itotal * 1e9,
            "fc_hz": f.fc, "q": f.q, "fc_schematic_hz": f.fc_schematic, "q_schematic": f.q_schematic,
            "onoise_uvrms": f.noise * 1e6,
            "hd2_db": _db(f.hd2), "hd3_db": _db(f.hd3), "thd_db": _db(f.thd),
            "offset_systematic_mv": f.offset_systematic * 1e3, "offset_sigma_mv": f.offset_sigma * 1e3,
            "offset_worst_mv": f.offset_worst * 1e3,
            "fc_mismatch_3sigma_pct": f.fc_mismatch * 100,
            "fc_mismatch_tails_3sigma_pct": f.fc_mismatch_tails * 100,
            "mirror_pole_over_fc": f.mirror_ratio, "ota_gain": f.gain,
            "pair_vsb_v": p.vs, "pair_kappa": p.kappa, "pair_gm_s": p.gm, "mirror_kappa": p.kappa_mirror,
            "mirror_vsg_v": p.vsg, "mirror_node_f": p.c_mirror, "pair_gate_f": p.c_pair, "ota_output_f": p.c_out,
        }
        corners_out[f.corner] = {key: value if isinstance(value, str) else significant(value)
                                 for key, value in figures.items()}
    return {
        "generated": generated_line(targets.source),
        "format": SIZING_FORMAT,
        "binding": result.binding,
        "notes": result.notes,
        "budgets": {"onoise_uvrms": significant(targets.noise * 1e6),
                    "offset_worst_mv": significant(targets.offset * 1e3),
                    "area_um2": significant(targets.area),
                    "itotal_na": significant(targets.supply * 1e9),
                    "mirror_pole_over_fc": significant(targets.mirror_ratio),
                    "fc_mismatch_tails_3sigma_pct": significant(targets.fc_mismatch * 100),
                    "fc_mismatch_3sigma_pct": significant(targets.fc_spread * 100),
                    "q_error_pct": significant(targets.q_error * 100)},
        "block": {"area_um2": significant(result.area), "c1_units": design.c1_units,
                  "c2_units": design.c2_units, "array_columns": columns, "array_rows": rows,
                  "array_width_um": significant(width), "array_height_um": significant(height),
                  "thd_test_vpp": significant(2 * targets.thd_amplitude),
                  "thd_test_hz": significant(targets.thd_frequency)},
        "corners": corners_out,
        "search": result.search,
    }


def write(result, targets, folder):
    """Write sizing.json, prediction.json and search.svg; a failure before the renames leaves the earlier files."""
    folder = Path(folder)
    return write_texts({folder / "sizing.json": json_text(sizing_data(result, targets, folder)),
                        folder / "prediction.json": json_text(prediction_data(result, targets)),
                        folder / "search.svg": search_plot(result, targets)})


def report(result, targets):
    design = result.design
    lines = [
        f"C1 {design.c1_units} + C2 {design.c2_units} units of {targets.unit.model} "
        f"{targets.unit.w:g} x {targets.unit.l:g} um, block {result.area:.0f} um2",
        f"pair nfet W {design.pair.w:g} um L {design.pair.l:g} um, mirror pfet W {design.mirror.w:g} um "
        f"L {design.mirror.l:g} um, tail and bias diode nfet W {design.tail.w:g} um L {design.tail.l:g} um",
        f"binding: {result.binding}",
    ]
    lines += [f"note: {note}" for note in result.notes]

    # constraints and goals
    lines += ["", f"{'constraint':15} {'kind':5} {'bound':>22} {'worst':>14} {'at':>8}  verdict"]
    for name, entry in constraint_data(result, targets).items():
        unit = f" {entry['unit']}" if entry["unit"] else ""
        if "least" in entry and "most" in entry:
            bound = f"{entry['least']:g} to {entry['most']:g}{unit}"
        elif "least" in entry:
            bound = f"at least {entry['least']:g}{unit}"
        else:
            bound = f"at most {entry['most']:g}{unit}"
        verdict = ("met" if entry["met"] else "missed") + (", binds" if entry["binds"] else "")
        lines.append(f"{name:15} {entry['kind']:5} {bound:>22} {entry['figure']:>11g}{unit:6} "
                     f"{entry.get('at', ''):>8}  {verdict}")

    header = (f"{'corner':32} {'Ibias':>7} {'supply':>7} {'fc':>7} {'fc sch':>7} {'Q':>6} {'noise':>6} "
              f"{'HD2':>6} {'HD3':>7} {'Vos':>6} {'3sigma':>6} {'pole':>6}")
    units = (f"{'':32} {'nA':>7} {'nA':>7} {'Hz':>7} {'Hz':>7} {'':>6} {'uVrms':>6} "
             f"{'dB':>6} {'dB':>7} {'mV':>6} {'mV':>6} {'x fc':>6}")
    lines += ["", header, units]
    for f in result.figures:
        lines.append(f"{f.corner:32} {f.ibias * 1e9:7.3f} {f.itotal * 1e9:7.2f} {f.fc:7.1f} {f.fc_schematic:7.1f} "
                     f"{f.q:6.3f} {f.noise * 1e6:6.1f} {_db(f.hd2):6.1f} {_db(f.hd3):7.1f} "
                     f"{f.offset_systematic * 1e3:6.2f} {3 * f.offset_sigma * 1e3:6.2f} {f.mirror_ratio:6.1f}")
    band = f"{targets.noise_band[0]:g} Hz to {targets.noise_band[1]:g} Hz"
    lines += ["",
              f"Ibias: the bias reference current; supply: vdd current plus Ibias; fc: -3 dB point of the "
              f"extracted layout, and of the schematic (fc sch), against the gain at {targets.reference:g} Hz; "
              f"noise: output noise from {band}; HD2, HD3: at {2 * targets.thd_amplitude * 1e3:g} mVpp and "
              f"{targets.thd_frequency:g} Hz; Vos: systematic offset; 3sigma: 3 sigma of the random offset; "
              f"pole: the mirror pole over fc"]
    return "\n".join(lines)


def read_sizing(path):
    """The design of a sizing file and the targets of the design file it names."""
    loaded = sizes.load(path)
    ota, block = loaded.cells["gmc_ota"], loaded.cells["gmc_lpf"]
    roles = {**ota.devices, **block.devices}
    design = Design(block.units["C1"], block.units["C2"],
                    *(Size(roles[role].type, roles[role].w, roles[role].l)
                      for role in ("pair", "mirror", "tail", "diode")))
    asked = json.loads(Path(path).read_text()).get("targets")
    if not isinstance(asked, dict) or not isinstance(asked.get("design"), str):
        raise CowgmError(f"sizing file {path} does not name its design file in targets.design")
    return design, load_targets(resolve(asked["design"], path), fc=asked.get("fc_hz"), q=asked.get("q"))


def bias_at(sizing_path, corner, models=None):
    """Bias and tail current of the sized filter at any corner that has a card, with its predicted
    fc on the extracted layout and on the schematic."""
    design, targets = read_sizing(sizing_path)
    card = cards.for_corner(corner, targets.models if models is None else models)
    ibias, tail, fc, point, _ = bias(card, design, targets, corner.vdd)
    return ibias, tail, fc, filter_at(card, design, targets, point, extracted=False).fc()


# Search plot

NOISE_COLOUR = "#1f5fa8"
AREA_COLOUR = "#b5471b"


def search_plot(result, targets):
    """SVG of the worst-corner noise and the block area against the C2 count of each step, with
    their limits and a mark on the chosen design."""
    points = [entry for entry in result.search if entry["c1_units"] is not None]
    counts = [entry["c2_units"] for entry in points]
    frame = _PlotFrame(counts,
                       max([entry["onoise_uvrms"] for entry in points] + [targets.noise * 1e6]) * 1.1,
                       max([entry["area_um2"] for entry in points] + [targets.area]) * 1.1)
    title = (f"cowgm size: fc {targets.fc:g} Hz, Q {targets.q:g}, C1 {result.design.c1_units} + "
             f"C2 {result.design.c2_units} units chosen, {result.binding} binding")
    lines = [
        f"<!-- {generated_line(targets.source)} -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{frame.width}" height="{frame.height}" '
        f'font-family="sans-serif" font-size="11">',
        f"<title>{html.escape(title)}</title>",
        f'<text x="{frame.width / 2:.0f}" y="16" text-anchor="middle" font-weight="bold">{html.escape(title)}</text>',
    ]
    lines += _plot_curves(frame, points, targets)
    lines += _chosen_mark(frame, points, result.design)
    lines += _plot_legend(frame)
    lines += _plot_axes(frame, counts)
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


class _PlotFrame:
    """Where a C2 count and a figure land in the search plot, with noise and area on scales of their own."""

    def __init__(self, counts, noise_top, area_top):
        self.width, self.height = 480, 300
        self.left, self.right, self.top, self.bottom = 60, 70, 58, 45
        self.plot_bottom = self.height - self.bottom
        self.low, self.high = min(counts), max(max(counts), min(counts) + 1)
        self.noise_top, self.area_top = noise_top, area_top

    def x(self, count):
        return self.left + (count - self.low) / (self.high - self.low) * (self.width - self.left - self.right)

    def y(self, value, top_value):
        return self.top + (1 - value / top_value) * (self.height - self.top - self.bottom)

    def path(self, points, key, top_value):
        return " ".join(f"{'M' if index == 0 else 'L'}{self.x(entry['c2_units']):.1f},"
                        f"{self.y(entry[key], top_value):.1f}" for index, entry in enumerate(points))


def _plot_curves(frame, points, targets):
    """The plot's box, the noise and area of each count, and their limits dashed."""
    left, right, top = frame.left, frame.width - frame.right, frame.top
    noise_at = frame.y(targets.noise * 1e6, frame.noise_top)
    area_at = frame.y(targets.area, frame.area_top)
    return [
        f'<rect x="{left}" y="{top}" width="{right - left}" height="{frame.plot_bottom - top}" '
        f'fill="none" stroke="black"/>',
        f'<path d="{frame.path(points, "onoise_uvrms", frame.noise_top)}" fill="none" stroke="{NOISE_COLOUR}" '
        f'stroke-width="2"/>',
        f'<path d="{frame.path(points, "area_um2", frame.area_top)}" fill="none" stroke="{AREA_COLOUR}" '
        f'stroke-width="2"/>',
        f'<line x1="{left}" x2="{right}" y1="{noise_at:.1f}" y2="{noise_at:.1f}" stroke="{NOISE_COLOUR}" '
        f'stroke-dasharray="4 3"/>',
        f'<line x1="{left}" x2="{right}" y1="{area_at:.1f}" y2="{area_at:.1f}" stroke="{AREA_COLOUR}" '
        f'stroke-dasharray="4 3"/>',
    ]


def _chosen_mark(frame, points, design):
    chosen = next((entry for entry in points if entry["c2_units"] == design.c2_units
                   and entry["c1_units"] == design.c1_units), None)
    if chosen is None:
        return []
    at = frame.x(chosen["c2_units"])
    return [
        f'<line x1="{at:.1f}" x2="{at:.1f}" y1="{frame.top}" y2="{frame.plot_bottom}" stroke="black" '
        f'stroke-dasharray="1 3"/>',
        f'<circle cx="{at:.1f}" cy="{frame.y(chosen["onoise_uvrms"], frame.noise_top):.1f}" r="4" '
        f'fill="{NOISE_COLOUR}"/>',
        f'<circle cx="{at:.1f}" cy="{frame.y(chosen["area_um2"], frame.area_top):.1f}" r="4" fill="{AREA_COLOUR}"/>',
        f'<text x="{at - 4:.1f}" y="{frame.top + 12}" text-anchor="end">chosen</text>',
    ]


def _plot_legend(frame):
    legend = ((NOISE_COLOUR, "", "worst-corner noise"), (NOISE_COLOUR, "4 3", "noise budget"),
              (AREA_COLOUR, "", "block area"), (AREA_COLOUR, "4 3", "area limit"))
    lines = []
    for index, (colour, dashes, label) in enumerate(legend):
        row, column = divmod(index, 2)
        x0, y0 = frame.left + column * 190, 32 + row * 13
        dashed = f' stroke-dasharray="{dashes}"' if dashes else ""
        lines += [f'<line x1="{x0}" x2="{x0 + 22}" y1="{y0 - 4}" y2="{y0 - 4}" stroke="{colour}" '
                  f'stroke-width="2"{dashed}/>',
                  f'<text x="{x0 + 28}" y="{y0}">{label}</text>']
    return lines


def _plot_axes(frame, counts):
    """The counts under the plot, the noise scale on its left, the area scale on its right, and their titles."""
    width, left, right = frame.width, frame.left, frame.right
    noise_top, area_top = frame.noise_top, frame.area_top
    middle = (frame.top + frame.plot_bottom) / 2
    lines = [f'<text x="{frame.x(count):.1f}" y="{frame.plot_bottom + 15}" text-anchor="middle">{count}</text>'
             for count in counts]
    for fraction in (0, 0.25, 0.5, 0.75, 1):
        lines.append(f'<text x="{left - 6}" y="{frame.y(fraction * noise_top, noise_top) + 4:.1f}" '
                     f'text-anchor="end" fill="{NOISE_COLOUR}">{fraction * noise_top:.0f}</text>')
        lines.append(f'<text x="{width - right + 6}" y="{frame.y(fraction * area_top, area_top) + 4:.1f}" '
                     f'fill="{AREA_COLOUR}">{fraction * area_top:.0f}</text>')
    lines += [
        f'<text x="{(left + width - right) / 2:.0f}" y="{frame.height - 8}" text-anchor="middle">C2 units</text>',
        f'<text x="14" y="{middle:.0f}" transform="rotate(-90 14 {middle:.0f})" '
        f'text-anchor="middle" fill="{NOISE_COLOUR}">worst-corner noise, uVrms</text>',
        f'<text x="{width - 8}" y="{middle:.0f}" '
        f'transform="rotate(90 {width - 8} {middle:.0f})" text-anchor="middle" '
        f'fill="{AREA_COLOUR}">block area, um2</text>',
    ]
    return lines
