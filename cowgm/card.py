"""A corner's model card: reading it, and the device figures that the tool takes from it."""

import json
import math
import numbers
from itertools import product
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from cowgm import CowgmError, model
from cowgm.fit import CARD_FORMAT, JUNCTION_WIDEST, TABLES

# Largest change of V0 between neighbouring fitted sizes that the card interpolates across
V0_JUMP = 0.25


def path_for(corner, folder):
    return Path(folder) / f"{corner.name}.json"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CowgmError(f"model card {path} does not exist; run cowgm fit for its corner")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CowgmError(f"model card {path} is not valid JSON: {error}") from None
    return Card(data, path)


def for_corner(corner, folder):
    path = path_for(corner, folder)
    if not path.is_file():
        raise CowgmError(f"no model card for corner {corner.name} in {folder}; "
                         f"run cowgm fit for that corner first")
    card = load(path)
    if card.corner_name != corner.name:
        raise CowgmError(f"model card {path} is for corner {card.corner_name}, not {corner.name}")
    return card


def _axis(values, where):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < 2 or not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
        raise CowgmError(f"{where} must be a rising list of numbers")
    return array


class Card:
    def __init__(self, data, path):
        where = f"model card {path}"
        self.path = Path(path)
        if not isinstance(data, dict):
            raise CowgmError(f"{where} is not a JSON object")
        if data.get("format") != CARD_FORMAT:
            raise CowgmError(f"{where} has format {data.get('format')!r}; this cowgm reads format "
                             f"{CARD_FORMAT}, so fit it again")
        try:
            corner = data["corner"]
            self.corner_name = corner["name"]
            self.temp = float(corner["temp"])
            self.vdd = float(corner["vdd"])
            grid = data["grid"]
            self.lengths = _axis(grid["lengths"], f"{where}: grid.lengths")
            self.widths = _axis(grid["widths"], f"{where}: grid.widths")
            self.vsb = _axis(grid["vsb"], f"{where}: grid.vsb")
            self.log_density = _axis(grid["log10_density"], f"{where}: grid.log10_density")
            self.devices = {name: DeviceCard(self, name, table, f"{where}: device {name}")
                            for name, table in data["devices"].items()}
            self.mim = {key: float(data["mim"][key])
                        for key in ("unit_20um_f", "unit_10um_f", "area_f_per_um2", "dw_um")}
        except (KeyError, TypeError, ValueError) as error:
            raise CowgmError(f"{where} is garbled: {type(error).__name__} {error}") from None
        for name in ("nfet", "pfet"):
            if name not in self.devices:
                raise CowgmError(f"{where} has no {name}")
        self.thermal_voltage = model.thermal_voltage(self.temp)

    def device(self, device_type):
        if device_type not in self.devices:
            raise CowgmError(f"model card {self.path} has no device '{device_type}'")
        return self.devices[device_type]

    def mim_capacitance(self, w, l):
        """Capacitance in F of one cap_mim_m3_1 unit, C = ca (w + dw)(l + dw)."""
        return self.mim["area_f_per_um2"] * (w + self.mim["dw_um"]) * (l + self.mim["dw_um"])


class DeviceCard:
    """One device type of a card. Currents and voltages are magnitudes, so a pfet's are positive."""

    def __init__(self, card, name, table, where):
        self.card = card
        self.name = name
        self.where = where
        self.vds = float(table["vds"])
        shape = (len(card.lengths), len(card.widths), len(card.vsb), len(card.log_density))
        self.tables = {}
        for key in TABLES:
            array = np.array(table[key], dtype=float)
            if array.shape != shape:
                raise CowgmError(f"{where}: table {key} has shape {array.shape}, expected {shape}")
            if np.all(np.isnan(array)):
                raise CowgmError(f"{where}: table {key} holds no values")
            self.tables[key] = array
        larger = np.abs(self.tables["cdg_per_um2"]) > self.tables["cgg_per_um2"]
        if np.any(larger):
            a, b, c, d = np.argwhere(larger)[0]
            raise CowgmError(f"{where}: Cdg is larger in magnitude than Cgg at L {card.lengths[a]:g} um, "
                             f"W {card.widths[b]:g} um, Vsb {card.vsb[c]:g} V and "
                             f"{10 ** card.log_density[d]:.3g} A per square")
        noise = table["noise"]
        self.white_factor = float(noise["white_factor"])
        self.flicker_kf = float(noise["flicker_kf"])
        self.flicker_exponent = float(noise["flicker_exponent"])
        for key, value in (("white_factor", self.white_factor), ("flicker_kf", self.flicker_kf),
                           ("flicker_exponent", self.flicker_exponent)):
            if not math.isfinite(value) or value <= 0:
                raise CowgmError(f"{where}: noise {key} is {value}")
        self._read_junction(table.get("junction"), where)

    def _read_junction(self, junction, where):
        if not isinstance(junction, dict):
            raise CowgmError(f"{where}: the drain junction data is missing")
        for key in ("widths_um", "reverse_v", "f_per_um", "f_offset"):
            if key not in junction:
                raise CowgmError(f"{where}: junction {key} is missing")
            values = junction[key]
            if not isinstance(values, list) or not all(
                    isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
                raise CowgmError(f"{where}: junction {key} must be a list of numbers")
        self.junction_widths = _axis(junction["widths_um"], f"{where}: junction widths_um")
        self.junction_voltages = _axis(junction["reverse_v"], f"{where}: junction reverse_v")
        per_um = np.array(junction["f_per_um"], dtype=float)
        offset = np.array(junction["f_offset"], dtype=float)
        for key, array in (("f_per_um", per_um), ("f_offset", offset)):
            if array.shape != self.junction_voltages.shape or not np.all(np.isfinite(array)):
                raise CowgmError(f"{where}: junction {key} must hold one number per reverse voltage")
        smallest = per_um * self.junction_widths[0] + offset
        if np.any(per_um <= 0) or np.any(smallest <= 0):
            raise CowgmError(f"{where}: the junction capacitance is not positive at every fitted "
                             f"width and reverse voltage")
        self.junction_per_um = per_um
        self.junction_offset = offset

    # Interpolation: log L, log W, Vsb and log current per square

    def _weights(self, axis, value, label, unit, log):
        points = np.log(axis) if log else axis
        target = math.log(value) if log else value
        if target < points[0] - 1e-9 or target > points[-1] + 1e-9:
            raise CowgmError(f"{self.where}: {label} = {value:g} {unit} is outside the fitted "
                             f"{axis[0]:g} to {axis[-1]:g} {unit}")
        upper = int(np.searchsorted(points, target))
        if upper < len(points) and abs(points[upper] - target) < 1e-9:
            return [(upper, 1.0)]
        if upper > 0 and abs(points[upper - 1] - target) < 1e-9:
            return [(upper - 1, 1.0)]
        lower = upper - 1
        fraction = (target - points[lower]) / (points[upper] - points[lower])
        return [(lower, 1 - fraction), (upper, fraction)]

    def _neighbours(self, w, l, vsb):
        """Weighted grid indices of the fitted curves around a size and Vsb."""
        # Wider than the widest fitted device, the narrow-width terms have died away.
        width = min(w, self.card.widths[-1])
        return [
            self._weights(self.card.lengths, l, "L", "um", True),
            self._weights(self.card.widths, width, "W", "um", True),
            self._weights(self.card.vsb, vsb, "Vsb", "V", False),
        ]

    def _lookup(self, key, w, l, ids, vsb, jump=None):
        if not (w > 0 and l > 0 and ids > 0 and math.isfinite(vsb)):
            raise CowgmError(f"{self.where}: W {w}, L {l} and Ids {ids} must be positive and "
                             f"Vsb {vsb} finite")
        density = ids / (w / l)
        weights = self._neighbours(w, l, vsb) + [
            self._weights(10.0 ** self.card.log_density, density, "current per square", "A", True)]
        table = self.tables[key]
        total = 0.0
        for (a, wa), (b, wb), (c, wc), (d, wd) in product(*weights):
            value = table[a, b, c, d]
            if np.isnan(value):
                raise CowgmError(self._outside(w, l, ids, vsb, a, b, c))
            total += wa * wb * wc * wd * value
        if jump is not None:
            self._check_jump(key, table, weights, jump, w, l)
        return total

    def _check_jump(self, key, table, weights, jump, w, l):
        """Refuses a size between two fitted sizes whose values differ by more than jump."""
        for axis, label, grid in ((0, "L", self.card.lengths), (1, "W", self.card.widths)):
            if len(weights[axis]) < 2:
                continue
            (first, _), (second, _) = weights[axis]
            others = [[index for index, _ in weights[other]] for other in range(4) if other != axis]
            for rest in product(*others):
                low = table[tuple(rest[:axis]) + (first,) + tuple(rest[axis:])]
                high = table[tuple(rest[:axis]) + (second,) + tuple(rest[axis:])]
                if max(low, high) > (1 + jump) * min(low, high):
                    raise CowgmError(
                        f"{self.where}: the kit's {key} changes from {low:.3g} to {high:.3g} "
                        f"between {label} = {grid[first]:g} and {grid[second]:g} um, so "
                        f"W {w:g} L {l:g} cannot be interpolated; choose a fitted {label}")

    def _outside(self, w, l, ids, vsb, a, b, c):
        row = self.tables["kappa"][a, b, c]
        fitted = np.nonzero(~np.isnan(row))[0]
        span = (f"{10 ** self.card.log_density[fitted[0]]:.3g} to "
                f"{10 ** self.card.log_density[fitted[-1]]:.3g} A" if len(fitted) else "nothing")
        return (f"{self.where}: {ids / (w / l):.3g} A per square (W {w:g} L {l:g}, Vsb {vsb:g} V) is "
                f"outside the fitted window; the neighbouring curve holds {span} per square")

    def kappa(self, w, l, ids, vsb):
        return self._lookup("kappa", w, l, ids, vsb)

    def i0(self, w, l, ids, vsb):
        """I0 per square, in A."""
        return 10.0 ** self._lookup("log10_i0", w, l, ids, vsb)

    def v0(self, w, l, ids, vsb):
        """Early voltage Ids / gds at the device type's working Vds."""
        return self._lookup("v0", w, l, ids, vsb, jump=V0_JUMP)

    def cgg(self, w, l, ids, vsb):
        """Gate capacitance in F."""
        return self._lookup("cgg_per_um2", w, l, ids, vsb) * w * l

    def cgd(self, w, l, ids, vsb):
        """Gate-drain capacitance in F at the device type's working Vds, overlap included."""
        return self._lookup("cgd_per_um", w, l, ids, vsb) * w

    def cdg(self, w, l, ids, vsb):
        """Drain-gate transcapacitance dQd/dVg in F at the working Vds, negative in weak inversion."""
        return self._lookup("cdg_per_um2", w, l, ids, vsb) * w * l

    def diode_capacitance(self, w, l, ids):
        """Capacitance in F of the node of a diode-connected device, source and body tied (Vsb 0)."""
        # the gate-drain terms cancel, because gate and drain share the node
        return self.cgg(w, l, ids, 0.0) + self.cdg(w, l, ids, 0.0)

    def drain_junction(self, w, reverse_voltage):
        """Drain-bulk junction capacitance in F of one device with the schematic's diffusion geometry."""
        for label, value in (("W", w), ("reverse voltage", reverse_voltage)):
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise CowgmError(f"{self.where}: the junction's {label} {value!r} is not a number")
        low, high = self.junction_widths[0], JUNCTION_WIDEST
        if not low - 1e-9 <= w <= high + 1e-9:
            raise CowgmError(f"{self.where}: W = {w:g} um is outside the junction's {low:g} to {high:g} um")
        first, last = self.junction_voltages[0], self.junction_voltages[-1]
        if not first - 1e-9 <= reverse_voltage <= last + 1e-9:
            raise CowgmError(f"{self.where}: a reverse voltage of {reverse_voltage:g} V is outside the "
                             f"fitted {first:g} to {last:g} V")
        voltage = min(max(reverse_voltage, first), last)
        per_um = np.interp(voltage, self.junction_voltages, self.junction_per_um)
        offset = np.interp(voltage, self.junction_voltages, self.junction_offset)
        return float(per_um * w + offset)

    def gm(self, w, l, ids, vsb):
        return model.transconductance(self.kappa(w, l, ids, vsb), ids, self.card.thermal_voltage)

    def gds(self, w, l, ids, vsb):
        return model.output_conductance(ids, self.v0(w, l, ids, vsb))

    def vgs(self, w, l, ids, vsb, vds=None):
        """Gate-source voltage that carries ids (magnitudes for a pfet)."""
        vds = self.vds if vds is None else vds
        return model.gate_voltage(self.i0(w, l, ids, vsb), w, l, self.kappa(w, l, ids, vsb), ids,
                                  vsb, vds, self.v0(w, l, ids, vsb), self.card.thermal_voltage)

    def current(self, w, l, vgs, vsb, vds=None):
        """Drain current at a gate-source voltage, by bisection on the card's own Vgs."""
        low, high = self._fitted_currents(w, l, vsb)
        if not self.vgs(w, l, low, vsb, vds) <= vgs <= self.vgs(w, l, high, vsb, vds):
            raise CowgmError(f"{self.where}: Vgs {vgs:g} V (W {w:g} L {l:g}, Vsb {vsb:g} V) is outside "
                             f"the fitted window")
        for _ in range(100):
            middle = math.sqrt(low * high)
            if self.vgs(w, l, middle, vsb, vds) < vgs:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def source_voltage(self, w, l, ids, gate, vds=None):
        """Source voltage of a device whose body is grounded, carrying ids with its gate at gate.

        This is the common node of a source-coupled pair, where Vsb equals the source voltage.
        """
        low, high = float(self.card.vsb[0]), float(self.card.vsb[-1])

        def excess(source):
            return gate - source - self.vgs(w, l, ids, source, vds)

        if excess(low) < 0:
            raise CowgmError(f"{self.where}: a gate at {gate:g} V cannot carry {ids:.3g} A even with "
                             f"the source grounded (W {w:g} L {l:g})")
        if excess(high) > 0:
            raise CowgmError(f"{self.where}: the source of W {w:g} L {l:g} at {ids:.3g} A with the "
                             f"gate at {gate:g} V sits above the fitted Vsb of {high:g} V")
        return brentq(excess, low, high, xtol=1e-12, maxiter=100)

    def _fitted_currents(self, w, l, vsb):
        """The narrowest span of currents that every neighbouring curve holds."""
        low, high = 0.0, math.inf
        for (a, _), (b, _), (c, _) in product(*self._neighbours(w, l, vsb)):
            fitted = np.nonzero(~np.isnan(self.tables["kappa"][a, b, c]))[0]
            if not len(fitted):
                raise CowgmError(f"{self.where}: no fitted curve at W {w:g} L {l:g} Vsb {vsb:g} V")
            low = max(low, 10 ** self.card.log_density[fitted[0]])
            high = min(high, 10 ** self.card.log_density[fitted[-1]])
        if not low < high:
            raise CowgmError(f"{self.where}: the neighbouring curves of W {w:g} L {l:g} share no window")
        ratio = w / l
        return low * ratio, high * ratio

    def flicker_psd(self, w, l, frequency):
        """Gate-referred flicker noise in V^2/Hz, Kf / (W L f^n)."""
        return self.flicker_kf / (w * l * frequency ** self.flicker_exponent)
