"""cowgm fit: subthreshold model cards fitted to ngspice sweeps of the kit's devices."""

import json
import math
import multiprocessing
import os
import re
import signal
import tempfile
import traceback
from dataclasses import dataclass
from multiprocessing.connection import wait
from pathlib import Path

import numpy as np

from cowgm import CowgmError, kit as kits, model, spice
from cowgm.kit import DEVICE_LIMITS, PNP, XHIGH_PO_0P35, kit_path

CARD_FORMAT = 3

# Sweep grid
# The kit's models are binned at L = 0.5, 1, 2, 4, 8 um and W = 1, 3, 5, 7 um, and V0
# changes several fold inside some bins, so the grid is denser than the bins.
LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0)
WIDTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 16.0)
BODY_BIASES = (0.0, 0.2, 0.4, 0.6, 0.8)
LOW_VDS = 0.1
LOW_VDS_TOP = 1e-8
NFET_VDS = 0.45
VGS_START = -0.2
VGS_STOP = 1.6
VGS_STEP = 0.002
LOG_DENSITIES = tuple(round(-15 + 0.1 * step, 1) for step in range(101))

# Fit window
FLOOR_MARGIN = 100.0
SQUARE_LAW_SHARE = 0.5
MIN_DECADES = 2.0

# Noise and MIM decks
NOISE_W = 4.0
NOISE_L = 4.0
NOISE_CURRENT = 1e-9
NOISE_START_HZ = 1.0
NOISE_STOP_HZ = 1e5
MIM_UNITS = (20.0, 10.0)
MIM_HZ = 1e3

# Junction decks
# The devices take the kit symbol's diffusion geometry, as cowgm/schematic.py writes
# it: ad = as = 0.29 W um^2 and pd = ps = 2 (W + 0.29) um at nf = 1. The kit's
# junction parameters are the same in every bin, so the length does not matter and
# the capacitance is a straight line in W up to the kit's widest device.
DIFFUSION_LENGTH = 0.29
JUNCTION_LENGTH = 1.0
JUNCTION_WIDTHS = (1.0, 2.0, 4.0, 8.0, 16.0)
JUNCTION_STEP = 0.05
JUNCTION_VOLTAGES = tuple(round(JUNCTION_STEP * step, 2) for step in range(41))
JUNCTION_MISFIT = 0.01
JUNCTION_WIDEST = 100.0

# pnp and resistor decks
# The emitter current covers three decades around the PTAT reference's 0.5 nA to 10 nA
# a unit. The resistors carry 10 nA, a few mV, so the body's voltage coefficient stays out.
PNP_LOW_A = 1e-10
PNP_DECADES = 3
PNP_POINTS_PER_DECADE = 20
PNP_MISFIT_MV = 2.0
RESISTOR_LENGTHS = (20.0, 100.0)
RESISTOR_CURRENT = 1e-8

# Native nfet deck
# The start-up's floor is a native nfet with gate, source and body at 0 V, which conducts
# there. Its drain current is taken at the corner's supply and at half of it on a grid of
# sizes. The kit bins the model at W = 0.42, 1, 10 um and L = 0.9, 1, 2, 4, 8, 25.25 um; the
# narrow-width and short-channel terms bend the current, so the grid is denser than the bins
# where it bends. Log current interpolated in log W and log L between its points came within
# 6 % of ngspice from L 1.25 um and 11 % below it (next to the kit's step at L = 1 um), over
# seven widths and 40 lengths at tt 27 C, ss and ff at -40 C and at 85 C.
NATIVE_WIDTHS = (0.42, 0.5, 0.6, 0.8, 1.0)
NATIVE_LENGTHS = (0.9, 0.95, 1.0, 1.1, 1.25, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 25.0)
NATIVE_SHARES = (0.5, 1.0)

POLARITY = {"nfet": 1, "pfet": -1}

# Tables of a card, each against L, W, Vsb and current per square
TABLES = ("kappa", "log10_i0", "v0", "cgg_per_um2", "cgd_per_um", "cdg_per_um2")


def working_vds(device_type, corner):
    """Vds where each device type works in the OTA: the pair and tail near 0.45 V, the mirror at vdd/2."""
    return NFET_VDS if device_type == "nfet" else round(corner.vdd / 2, 4)


def _device_name(width):
    return f"xw{width:g}".replace(".", "p")


def _internal(device_type, width, quantity):
    model_name = DEVICE_LIMITS[device_type]["model"]
    return f"@m.{_device_name(width)}.m{model_name}[{quantity}]"


def _condition(vds, vsb):
    return f"vds{vds:.3f}_vsb{vsb:.1f}".replace(".", "p")


def _columns(device_type):
    columns = []
    for width in WIDTHS:
        columns += [f"i(vm{_device_name(width)})",
                    *(_internal(device_type, width, quantity) for quantity in ("gds", "cgg", "cgd", "cgdo", "cdg"))]
    return columns


def sweep_deck(device_type, corner, length, kit):
    """Vgs sweeps of every width at one length, at every Vsb and both Vds."""
    sign = POLARITY[device_type]
    model_name = DEVICE_LIMITS[device_type]["model"]
    lines = [
        f"cowgm fit: {model_name} L {length:g} um at {corner.name}",
        corner.header(kit),
        "* Currents run from fA to uA, so the tolerances are absolute fA and nV.",
        spice.OPTIONS,
        "",
        "* sources, all potentials from the grounded source",
        "vg g 0 0",
        "vb b 0 0",
        "vd d 0 0",
        "",
        "* devices, each drain through its own ammeter",
    ]
    for width in WIDTHS:
        name = _device_name(width)
        lines += [f"{name} d{name} g 0 b {model_name} w={width:g} l={length:g}",
                  f"vm{name} d d{name} 0"]
    lines += ["", spice.CONTROL_START, "save " + " ".join(_columns(device_type))]
    for vds in (LOW_VDS, working_vds(device_type, corner)):
        for vsb in BODY_BIASES:
            lines += [
                f"alter vd dc = {sign * vds:g}",
                f"alter vb dc = {-sign * vsb:g}",
                f"dc vg {sign * VGS_START:g} {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
                f"wrdata {_condition(vds, vsb)}.txt " + " ".join(_columns(device_type)),
            ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def diffusion(width):
    """Area in um^2 and perimeter in um of one drain or source of the schematic's devices."""
    return width * DIFFUSION_LENGTH, 2 * (width + DIFFUSION_LENGTH)


def _junction_columns(device_type):
    return [_internal(device_type, width, "capbd") for width in JUNCTION_WIDTHS]


def dc_sweep_control(columns, sweep, written):
    """The control block of a deck that saves columns over one dc sweep and writes them to written."""
    return ["", spice.CONTROL_START, "save " + " ".join(columns), f"dc {sweep}",
            f"wrdata {written} " + " ".join(columns), "quit", ".endc", ".end", ""]


def junction_deck(device_type, corner, kit):
    """Drain junctions of devices held off, with the drain swept over JUNCTION_VOLTAGES of reverse bias."""
    sign = POLARITY[device_type]
    model_name = DEVICE_LIMITS[device_type]["model"]
    lines = [
        f"cowgm fit: {model_name} drain junctions at {corner.name}",
        corner.header(kit),
        spice.OPTIONS,
        "",
        "* gate, source and body grounded, so only the drain moves",
        "vd d 0 0",
    ]
    for width in JUNCTION_WIDTHS:
        area, perimeter = diffusion(width)
        lines.append(f"{_device_name(width)} d 0 0 0 {model_name} w={width:g} l={JUNCTION_LENGTH:g} "
                     f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
    lines += dc_sweep_control(_junction_columns(device_type),
                              f"vd 0 {sign * JUNCTION_VOLTAGES[-1]:g} {sign * JUNCTION_STEP:g}", "junction.txt")
    return "\n".join(lines)


def noise_deck(device_type, corner, kit):
    """Drain-current noise of one device at a fixed current, through a unity transresistance."""
    sign = POLARITY[device_type]
    model_name = DEVICE_LIMITS[device_type]["model"]
    vds = working_vds(device_type, corner)
    device = f"@m.xn.m{model_name}"
    return "\n".join([
        f"cowgm fit: {model_name} noise at {corner.name}",
        corner.header(kit),
        spice.OPTIONS,
        "",
        f"vd d 0 {sign * vds:g}",
        "vg g 0 0 ac 1",
        f"xn dn g 0 0 {model_name} w={NOISE_W:g} l={NOISE_L:g}",
        "vsense d dn 0",
        "* noiseless current-to-voltage conversion, 1 V per A",
        "hsense out 0 vsense 1",
        "",
        spice.CONTROL_START,
        f"dc vg 0 {sign * VGS_STOP:g} {sign * 0.001:g}",
        f"meas dc vbias find v(g) when i(vsense)={sign * NOISE_CURRENT:g}",
        "alter vg dc = vbias",
        "op",
        f"let ids_op = abs({device}[id])",
        f"let gm_op = {device}[gm]",
        "print ids_op gm_op",
        f"noise v(out) vg dec 10 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def mim_deck(corner, kit):
    lines = [f"cowgm fit: cap_mim_m3_1 units at {corner.name}", corner.header(kit), ""]
    for side in MIM_UNITS:
        name = f"{side:g}".replace(".", "p")
        lines += [f"vc{name} top{name} 0 dc 0 ac 1",
                  f"xc{name} top{name} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
    lines += ["", spice.CONTROL_START, f"ac lin 1 {MIM_HZ:g} {MIM_HZ:g}"]
    for side in MIM_UNITS:
        name = f"{side:g}".replace(".", "p")
        lines.append(f"let c{name} = -imag(i(vc{name})) / (2 * pi * {MIM_HZ:g})")
    lines += ["print " + " ".join(f"c{side:g}".replace(".", "p") for side in MIM_UNITS),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pnp_currents():
    steps = PNP_DECADES * PNP_POINTS_PER_DECADE
    return tuple(PNP_LOW_A * 10 ** (step / PNP_POINTS_PER_DECADE) for step in range(steps + 1))


def pnp_copies(pnp):
    """Names of the pnp copies, each with one use of one mismatch term moved by sigma, as
    {(term, use): (name of the copy moved up, name of the copy moved down)}."""
    return {(term.name, use): (f"{term.name}_{use}_up", f"{term.name}_{use}_down")
            for term in pnp.terms for use in term.uses}


def _pnp_copy(pnp, name, moved, use, value):
    lines = list(pnp.lines)
    lines[0] = re.sub(rf"\b{pnp.name}\b", name, lines[0])
    lines[-1] = re.sub(rf"\b{pnp.name}\b", name, lines[-1])
    for term in pnp.terms:
        lines[term.definition] = f"+ {term.name} = 0"
    lines[use] = re.sub(rf"\b{moved}\b", f"({value:.6g})", lines[use])
    return lines


def pnp_columns(pnp):
    columns = ["i(vmnom)", "v(enom)"]
    for up, down in pnp_copies(pnp).values():
        columns += [f"v(e_{up})", f"v(e_{down})"]
    return columns


def pnp_deck(corner, kit, pnp):
    """One pnp unit's emitter current swept in log steps, base and collector grounded.

    Beside the kit's unit sit copies of its subcircuit, each with one use of a mismatch
    term moved by one sigma, because ngspice draws such a term afresh at every use.
    """
    steps = PNP_DECADES * PNP_POINTS_PER_DECADE
    current = f"{PNP_LOW_A:g}*exp(v(step)*{math.log(10) / PNP_POINTS_PER_DECADE:.12g})"
    lines = [
        f"cowgm fit: {PNP} at {corner.name}",
        corner.header(kit),
        spice.OPTIONS,
        "",
        f"* vstep counts the points, and every emitter takes {PNP_LOW_A:g} A times "
        f"10^(step/{PNP_POINTS_PER_DECADE})",
        "vstep step 0 0",
        f"bnom 0 inom i = {current}",
        "vmnom inom enom 0",
        f"xnom 0 0 enom {PNP}",
    ]
    for (moved, use), names in pnp_copies(pnp).items():
        sigma = next(term.sigma for term in pnp.terms if term.name == moved)
        for name, value in zip(names, (sigma, -sigma)):
            lines += ["", *_pnp_copy(pnp, f"cowgm_{name}", moved, use, value),
                      f"b_{name} 0 e_{name} i = {current}",
                      f"x_{name} 0 0 e_{name} cowgm_{name}"]
    lines += dc_sweep_control(pnp_columns(pnp), f"vstep 0 {steps} 1", "pnp.txt")
    return "\n".join(lines)


def _resistor_name(length):
    return f"{length:g}".replace(".", "p")


def resistor_deck(corner, kit):
    """Operating point of two lengths of the xhigh_po cell at RESISTOR_CURRENT."""
    lines = [f"cowgm fit: {XHIGH_PO_0P35} at {corner.name}", corner.header(kit), spice.OPTIONS, "",
             "* far end and substrate grounded, so the substrate term of the body is 1"]
    for length in RESISTOR_LENGTHS:
        name = _resistor_name(length)
        lines += [f"i{name} 0 t{name} {RESISTOR_CURRENT:g}",
                  f"x{name} t{name} 0 0 {XHIGH_PO_0P35} l={length:g}"]
    lines += ["", spice.CONTROL_START, "op"]
    lines += [f"let r{_resistor_name(length)} = v(t{_resistor_name(length)}) / {RESISTOR_CURRENT:g}"
              for length in RESISTOR_LENGTHS]
    lines += ["print " + " ".join(f"r{_resistor_name(length)}" for length in RESISTOR_LENGTHS),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _native_name(width, length):
    return f"xw{width:g}l{length:g}".replace(".", "p")


def native_columns():
    return [f"i(vm{_native_name(width, length)})" for width in NATIVE_WIDTHS for length in NATIVE_LENGTHS]


def native_drains(corner):
    """The drain voltages of the native deck, half the supply and the supply."""
    return tuple(round(share * corner.vdd, 4) for share in NATIVE_SHARES)


def native_deck(corner, kit):
    """Drain current of native nfets at zero gate voltage, every size of the grid, the drain
    stepped from half the supply to the supply."""
    model_name = DEVICE_LIMITS["native"]["model"]
    half, supply = native_drains(corner)
    lines = [
        f"cowgm fit: {model_name} at zero gate voltage at {corner.name}",
        corner.header(kit),
        spice.OPTIONS,
        "",
        "* gate, source and body grounded, each drain through its own ammeter",
        "vd d 0 0",
    ]
    for width in NATIVE_WIDTHS:
        for length in NATIVE_LENGTHS:
            name = _native_name(width, length)
            lines += [f"{name} d{name} 0 0 0 {model_name} w={width:g} l={length:g}",
                      f"vm{name} d d{name} 0"]
    lines += dc_sweep_control(native_columns(), f"vd {half:g} {supply:g} {supply - half:g}", "native.txt")
    return "\n".join(lines)


# Curve analysis

@dataclass
class Window:
    start: int
    stop: int
    kappa: np.ndarray

    @property
    def indices(self):
        return slice(self.start, self.stop)


def local_kappa(vgs, ids, vt):
    """vt times the local slope of ln Ids against Vgs."""
    return vt * np.gradient(np.log(ids), vgs)


def fit_window(vgs, ids, vt, where):
    """The stretch of a curve that the fit uses.

    It opens at FLOOR_MARGIN times the current at the first point (Vgs = -0.2 V),
    so that leakage stays out. It closes where the current stops being exponential
    in Vgs: in saturation the square law makes 1/kappa grow by 1 / (2 VT) per volt,
    and the window ends where 1/kappa grows at SQUARE_LAW_SHARE of that rate. A
    window of under MIN_DECADES is refused.
    """
    vgs = np.asarray(vgs, dtype=float)
    ids = np.asarray(ids, dtype=float)
    if len(vgs) != len(ids) or len(ids) < 5:
        raise CowgmError(f"{where}: the sweep has {len(ids)} points")
    if not np.all(np.isfinite(ids)) or np.any(ids <= 0):
        bad = int(np.argmax(~np.isfinite(ids) | (ids <= 0)))
        raise CowgmError(f"{where}: the drain current at Vgs = {vgs[bad]:.3f} V is {ids[bad]!r}")
    if np.any(np.diff(vgs) <= 0):
        raise CowgmError(f"{where}: the sweep's Vgs does not rise")

    kappa = local_kappa(vgs, ids, vt)
    above = np.nonzero(ids >= FLOOR_MARGIN * ids[0])[0]
    if len(above) == 0:
        raise CowgmError(f"{where}: the current never reaches {FLOOR_MARGIN:g} times its floor "
                         f"of {ids[0]:.3g} A")
    start = int(above[0])
    if np.any(np.diff(ids[start:]) <= 0):
        bad = start + int(np.argmax(np.diff(ids[start:]) <= 0)) + 1
        raise CowgmError(f"{where}: the current falls with Vgs at {vgs[bad]:.3f} V, "
                         f"above the window's start at {ids[start]:.3g} A")
    growth = vt * np.gradient(1 / kappa[start:], vgs[start:])
    square_law = np.nonzero(growth > SQUARE_LAW_SHARE / 2)[0]
    stop = start + int(square_law[0]) if len(square_law) else len(ids)

    if stop - start < 2:
        raise CowgmError(f"{where}: the current is not exponential anywhere above {ids[start]:.3g} A")
    decades = math.log10(ids[stop - 1] / ids[start])
    if decades < MIN_DECADES:
        raise CowgmError(
            f"{where}: the fit window spans {decades:.2f} decades ({ids[start]:.3g} A to "
            f"{ids[stop - 1]:.3g} A), under the {MIN_DECADES:g} that a fit needs")
    return Window(start, stop, kappa)


def tabulate(vgs, ids, gds, cgg, cgd, cdg, width, length, vsb, vds, vt, where):
    """The card's entries of one curve on the density grid, None outside its window."""
    window = fit_window(vgs, ids, vt, where)
    span = window.indices
    drain_gate_curve = np.asarray(cdg, dtype=float)
    if not np.all(np.isfinite(drain_gate_curve)):
        bad = int(np.argmax(~np.isfinite(drain_gate_curve)))
        raise CowgmError(f"{where}: Cdg at Vgs = {vgs[bad]:.3f} V is {drain_gate_curve[bad]:g}")
    ratio = width / length
    log_density = np.log10(np.asarray(ids[span]) / ratio)
    grid = np.asarray(LOG_DENSITIES)
    inside = (grid >= log_density[0]) & (grid <= log_density[-1])

    entries = {name: [None] * len(grid) for name in TABLES}
    for index in np.nonzero(inside)[0]:
        point = grid[index]
        kappa = float(np.interp(point, log_density, window.kappa[span]))
        gate = float(np.interp(point, log_density, np.asarray(vgs[span])))
        conductance = float(np.interp(point, log_density, np.asarray(gds[span])))
        capacitance = float(np.interp(point, log_density, np.asarray(cgg[span])))
        gate_drain = float(np.interp(point, log_density, np.asarray(cgd[span])))
        drain_gate = float(np.interp(point, log_density, drain_gate_curve[span]))
        density = 10.0 ** point
        if conductance <= 0 or capacitance <= 0 or gate_drain <= 0:
            raise CowgmError(f"{where}: gds {conductance:.3g} S, Cgg {capacitance:.3g} F or Cgd "
                             f"{gate_drain:.3g} F at {density:.3g} A per square is not positive")
        # Cdg is negative in weak inversion, so only its size is limited. A diode's node
        # holds Cgg + Cdg, which a Cdg larger than Cgg would make negative.
        if abs(drain_gate) > capacitance:
            raise CowgmError(f"{where}: Cdg {drain_gate:.4g} F at {density:.3g} A per square is larger in "
                             f"magnitude than Cgg {capacitance:.4g} F")
        v0 = density * ratio / conductance
        i0 = model.intercept(density, kappa, gate, vsb, vds, v0, vt)
        entries["kappa"][index] = round(kappa, 6)
        entries["log10_i0"][index] = round(math.log10(i0), 6)
        entries["v0"][index] = float(f"{v0:.6g}")
        entries["cgg_per_um2"][index] = float(f"{capacitance / (width * length):.6g}")
        entries["cgd_per_um"][index] = float(f"{gate_drain / width:.6g}")
        entries["cdg_per_um2"][index] = float(f"{drain_gate / (width * length):.6g}")
    window_info = {"from_a": float(f"{ids[window.start]:.4g}"),
                   "to_a": float(f"{ids[window.stop - 1]:.4g}"),
                   "decades": round(math.log10(ids[window.stop - 1] / ids[window.start]), 3),
                   "kappa_high": round(float(np.max(window.kappa[span])), 4),
                   "kappa_low": round(float(np.min(window.kappa[span])), 4)}
    return entries, window_info


def low_vds_error(vgs, ids_low, ids_working, entries, width, length, vds, vt):
    """Largest error, in per cent, of the working-Vds fit carried down to Vds = LOW_VDS.

    Only densities up to LOW_VDS_TOP count, because higher up 0.1 V no longer saturates the device.
    """
    ratio = width / length
    worst = 0.0
    log_working = np.log10(np.asarray(ids_working) / ratio)
    for index, kappa in enumerate(entries["kappa"]):
        point = LOG_DENSITIES[index]
        if kappa is None or 10 ** point > LOW_VDS_TOP:
            continue
        v0 = entries["v0"][index]
        gate = float(np.interp(point, log_working, np.asarray(vgs)))
        predicted = 10 ** point * ratio * model.saturation(LOW_VDS, v0, vt) / model.saturation(vds, v0, vt)
        measured = float(np.exp(np.interp(gate, vgs, np.log(ids_low))))
        worst = max(worst, abs(predicted / measured - 1) * 100)
    return round(worst, 3)


def read_sweeps(folder, device_type, corner, length, vt):
    """Tables and checks of one length from a finished sweep deck."""
    sign = POLARITY[device_type]
    shape = (len(WIDTHS), len(BODY_BIASES), len(LOG_DENSITIES))
    tables = {name: np.full(shape, None, dtype=object) for name in TABLES}
    windows, worst_low = [], 0.0
    vds = working_vds(device_type, corner)
    columns = _columns(device_type)
    for b, vsb in enumerate(BODY_BIASES):
        data = {value: spice.table(Path(folder) / f"{_condition(value, vsb)}.txt", columns)
                for value in (LOW_VDS, vds)}
        for w, width in enumerate(WIDTHS):
            name = _device_name(width)
            curves = {}
            for value in (LOW_VDS, vds):
                vgs = sign * np.asarray(data[value]["scale"])
                ids = sign * np.asarray(data[value][f"i(vm{name})"])
                curves[value] = (vgs, ids)
            where = f"{device_type} W {width:g} L {length:g} Vsb {vsb:g} V at {corner.name}"
            vgs, ids = curves[vds]
            gds = np.asarray(data[vds][_internal(device_type, width, "gds")])
            cgg = np.asarray(data[vds][_internal(device_type, width, "cgg")])
            # ngspice's cgd is BSIM4's intrinsic dQg/dVd, which is negative and leaves the
            # overlap out, so the gate-drain capacitance is cgdo - cgd.
            cgd = (np.asarray(data[vds][_internal(device_type, width, "cgdo")])
                   - np.asarray(data[vds][_internal(device_type, width, "cgd")]))
            cdg = np.asarray(data[vds][_internal(device_type, width, "cdg")])
            entries, info = tabulate(vgs, ids, gds, cgg, cgd, cdg, width, length, vsb, vds, vt,
                                     f"{where}, Vds {vds:g} V")
            fit_window(*curves[LOW_VDS], vt, f"{where}, Vds {LOW_VDS:g} V")
            for key, values in entries.items():
                tables[key][w, b, :] = values
            windows.append({"w": width, "l": length, "vsb": vsb, **info})
            error = low_vds_error(vgs, curves[LOW_VDS][1], ids, entries, width, length, vds, vt)
            worst_low = max(worst_low, error)
    return tables, windows, worst_low


def read_noise(folder, device_type, output, corner):
    from scipy.optimize import least_squares

    where = f"{device_type} noise at {corner.name}"
    op = spice.printed(output, ("ids_op", "gm_op"), where)
    ids, gm = op["ids_op"], op["gm_op"]
    if not 0.9 * NOISE_CURRENT < ids < 1.1 * NOISE_CURRENT or gm <= 0:
        raise CowgmError(f"{where}: the bias gave Ids {ids:.4g} A and gm {gm:.4g} S")
    data = spice.table(Path(folder) / "noise.txt", ["onoise_spectrum"])
    frequency = np.asarray(data["scale"])
    density = np.asarray(data["onoise_spectrum"]) ** 2
    if np.any(density <= 0):
        raise CowgmError(f"{where}: the noise spectrum holds a value that is not positive")

    # white + flicker, fitted in log so that every decade counts alike
    def residual(parameters):
        white, flicker, exponent = parameters
        return np.log(10 ** white + 10 ** flicker * frequency ** -exponent) - np.log(density)

    guess = (math.log10(density[-1]), math.log10(max(density[0] - density[-1], density[-1] * 1e-3)), 1.0)
    result = least_squares(residual, guess)
    white, flicker, exponent = result.x
    misfit = float(np.max(np.abs(residual(result.x))))
    if not result.success or misfit > 0.05:
        raise CowgmError(f"{where}: white plus 1/f^n leaves {misfit * 100:.1f} % in the spectrum")
    return {
        "white_factor": round(10 ** white / (2 * model.CHARGE * ids), 4),
        "flicker_kf": float(f"{10 ** flicker / gm ** 2 * NOISE_W * NOISE_L:.5g}"),
        "flicker_exponent": round(float(exponent), 4),
        "measured_at": {"w": NOISE_W, "l": NOISE_L, "ids": ids, "vds": working_vds(device_type, corner)},
        "misfit_pct": round(misfit * 100, 3),
    }


def read_junction(folder, device_type, corner):
    """Drain junction capacitance against reverse voltage, as a straight line in W."""
    where = f"{device_type} drain junctions at {corner.name}"
    columns = _junction_columns(device_type)
    data = spice.table(Path(folder) / "junction.txt", columns)
    # Adding 0.0 turns -0.0 into 0.0, so that a message prints 0 V.
    voltages = POLARITY[device_type] * np.asarray(data["scale"]) + 0.0
    expected = np.asarray(JUNCTION_VOLTAGES)
    if len(voltages) != len(expected) or np.any(np.abs(voltages - expected) > 1e-6):
        raise CowgmError(f"{where}: the sweep runs over {len(voltages)} points from "
                         f"{voltages[0]:g} V to {voltages[-1]:g} V, not {len(expected)} from "
                         f"{expected[0]:g} V to {expected[-1]:g} V")
    capacitance = np.array([data[column] for column in columns])
    if np.any(capacitance <= 0):
        w, v = np.argwhere(capacitance <= 0)[0]
        raise CowgmError(f"{where}: W {JUNCTION_WIDTHS[w]:g} um at {expected[v]:g} V has a junction "
                         f"capacitance of {capacitance[w, v]:.4g} F")
    rising = np.diff(capacitance, axis=1) > 1e-9 * capacitance[:, 1:]
    if np.any(rising):
        w, v = np.argwhere(rising)[0]
        raise CowgmError(f"{where}: the junction capacitance of W {JUNCTION_WIDTHS[w]:g} um rises "
                         f"from {expected[v]:g} V to {expected[v + 1]:g} V of reverse bias")

    widths = np.asarray(JUNCTION_WIDTHS)
    slopes, offsets, worst = [], [], 0.0
    for v, voltage in enumerate(expected):
        slope, offset = np.polyfit(widths, capacitance[:, v], 1)
        if slope <= 0:
            raise CowgmError(f"{where}: the junction capacitance at {voltage:g} V does not grow with W")
        misfit = np.abs(capacitance[:, v] / (slope * widths + offset) - 1)
        if misfit.max() > JUNCTION_MISFIT:
            w = int(np.argmax(misfit))
            raise CowgmError(f"{where}: a straight line in W misses W {widths[w]:g} um at {voltage:g} V "
                             f"by {misfit[w] * 100:.2f} %, over the {JUNCTION_MISFIT * 100:g} % allowed")
        slopes.append(float(f"{slope:.6g}"))
        offsets.append(float(f"{offset:.6g}"))
        worst = max(worst, float(misfit.max()))
    return {
        "length_um": JUNCTION_LENGTH,
        "widths_um": list(JUNCTION_WIDTHS),
        "reverse_v": list(JUNCTION_VOLTAGES),
        "f_per_um": slopes,
        "f_offset": offsets,
        "misfit_pct": round(worst * 100, 4),
    }


def read_mim(output, corner):
    names = tuple(f"c{side:g}".replace(".", "p") for side in MIM_UNITS)
    values = spice.printed(output, names, f"MIM units at {corner.name}")
    large, small = (values[name] for name in names)
    if not large > small > 0:
        raise CowgmError(f"MIM units at {corner.name}: {large:.4g} F and {small:.4g} F are not ordered")
    # C = ca (side + dw)^2 for both units
    root_area = (math.sqrt(large) - math.sqrt(small)) / (MIM_UNITS[0] - MIM_UNITS[1])
    dw = math.sqrt(small) / root_area - MIM_UNITS[1]
    return {
        "unit_20um_f": float(f"{large:.6g}"),
        "unit_10um_f": float(f"{small:.6g}"),
        "area_f_per_um2": float(f"{root_area ** 2:.6g}"),
        "dw_um": round(dw, 5),
    }


def read_pnp(folder, corner, pnp):
    """Is and n of VEB = n VT ln(Ie / Is) over the sweep, and the sigma of VEB at each current."""
    where = f"pnp at {corner.name}"
    data = spice.table(Path(folder) / "pnp.txt", pnp_columns(pnp))
    currents = np.asarray(data["i(vmnom)"])
    expected = np.asarray(pnp_currents())
    if len(currents) != len(expected) or np.any(np.abs(currents / expected - 1) > 1e-6):
        raise CowgmError(f"{where}: the sweep runs over {len(currents)} points from {currents[0]:.4g} A to "
                         f"{currents[-1]:.4g} A, not {len(expected)} from {expected[0]:.4g} A to "
                         f"{expected[-1]:.4g} A")
    veb = np.asarray(data["v(enom)"])
    if np.any(veb <= 0) or np.any(np.diff(veb) <= 0):
        bad = int(np.argmax(veb <= 0)) if np.any(veb <= 0) else int(np.argmax(np.diff(veb) <= 0)) + 1
        raise CowgmError(f"{where}: VEB {veb[bad]:.6g} V at {currents[bad]:.4g} A is not positive and rising")

    vt = model.thermal_voltage(corner.temp)
    slope, intercept = np.polyfit(np.log(currents), veb, 1)
    miss = np.abs(veb - (slope * np.log(currents) + intercept))
    misfit = float(np.max(miss)) * 1e3
    if misfit > PNP_MISFIT_MV:
        worst = int(np.argmax(miss))
        raise CowgmError(f"{where}: n VT ln(Ie / Is) misses VEB at {currents[worst]:.4g} A by {misfit:.3f} mV, "
                         f"over the {PNP_MISFIT_MV:g} mV allowed")

    # one unit's sigma at fixed current, each use of each term drawn on its own
    variance = np.zeros(len(currents))
    for up, down in pnp_copies(pnp).values():
        shift = (np.asarray(data[f"v(e_{down})"]) - np.asarray(data[f"v(e_{up})"])) / 2
        variance += shift ** 2
    sigma = np.sqrt(variance)
    if not np.all(sigma > 0):
        bad = int(np.argmax(~(sigma > 0)))
        raise CowgmError(f"{where}: the mismatch terms do not move VEB at {currents[bad]:.4g} A")
    return {
        "model": PNP,
        "from_a": float(f"{currents[0]:.6g}"),
        "to_a": float(f"{currents[-1]:.6g}"),
        "saturation_current_a": float(f"{math.exp(-intercept / slope):.6g}"),
        "emission": round(float(slope / vt), 6),
        "misfit_mv": round(misfit, 4),
        "mismatch_sigma": {term.name: float(f"{term.sigma:.6g}") for term in pnp.terms},
        "sigma_currents_a": [float(f"{value:.6g}") for value in currents],
        "veb_sigma_v": [float(f"{value:.6g}") for value in sigma],
    }


def read_resistor(output, corner, width, body_mismatch):
    """Resistance per um of body and of the rest of one segment, from two lengths."""
    where = f"xhigh_po resistor at {corner.name}"
    names = tuple(f"r{_resistor_name(length)}" for length in RESISTOR_LENGTHS)
    values = spice.printed(output, names, where)
    short, long = (values[name] for name in names)
    if not long > short > 0:
        raise CowgmError(f"{where}: {short:.6g} ohm at {RESISTOR_LENGTHS[0]:g} um and {long:.6g} ohm at "
                         f"{RESISTOR_LENGTHS[1]:g} um do not grow with length")
    per_um = (long - short) / (RESISTOR_LENGTHS[1] - RESISTOR_LENGTHS[0])
    return {
        "model": XHIGH_PO_0P35,
        "w_um": width,
        "lengths_um": list(RESISTOR_LENGTHS),
        "current_a": RESISTOR_CURRENT,
        "resistance_ohm": [float(f"{short:.8g}"), float(f"{long:.8g}")],
        "sheet_ohm_per_um": float(f"{per_um:.8g}"),
        "head_ohm": float(f"{short - per_um * RESISTOR_LENGTHS[0]:.8g}"),
        "body_mismatch_um": body_mismatch,
    }


def read_native(folder, corner):
    """Drain currents of the native deck as [drain voltage][width][length] in A."""
    where = f"native nfet at {corner.name}"
    columns = native_columns()
    data = spice.table(Path(folder) / "native.txt", columns)
    drains = np.asarray(data["scale"])
    expected = np.asarray(native_drains(corner))
    if len(drains) != len(expected) or np.any(np.abs(drains - expected) > 1e-6):
        raise CowgmError(f"{where}: the drain steps over {', '.join(f'{value:g}' for value in drains)} V, "
                         f"not {', '.join(f'{value:g}' for value in expected)} V")
    currents = np.array([data[column] for column in columns]).reshape(
        len(NATIVE_WIDTHS), len(NATIVE_LENGTHS), len(expected)).transpose(2, 0, 1)
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        v, w, l = np.argwhere(~np.isfinite(currents) | (currents <= 0))[0]
        raise CowgmError(f"{where}: W {NATIVE_WIDTHS[w]:g} L {NATIVE_LENGTHS[l]:g} um draws "
                         f"{currents[v, w, l]:.4g} A with the drain at {expected[v]:g} V")
    falling = currents[1:] < currents[:-1]
    if np.any(falling):
        v, w, l = np.argwhere(falling)[0]
        raise CowgmError(f"{where}: W {NATIVE_WIDTHS[w]:g} L {NATIVE_LENGTHS[l]:g} um draws less with the "
                         f"drain at {expected[v + 1]:g} V than at {expected[v]:g} V")
    return {
        "model": DEVICE_LIMITS["native"]["model"],
        "gate_v": 0.0,
        "widths_um": list(NATIVE_WIDTHS),
        "lengths_um": list(NATIVE_LENGTHS),
        "drain_v": [float(value) for value in expected],
        "current_a": [[[float(f"{value:.6g}") for value in row] for row in plane] for plane in currents],
    }


# Running the decks

@dataclass(frozen=True)
class Job:
    corner: object
    kind: str
    device_type: str = ""
    length: float = 0.0

    @property
    def folder_name(self):
        if self.kind == "sweep":
            return f"{self.device_type}_L{self.length:g}".replace(".", "p")
        if self.kind == "noise":
            return f"{self.device_type}_noise"
        if self.kind == "junction":
            return f"{self.device_type}_junction"
        if self.kind in ("pnp", "resistor", "native"):
            return self.kind
        return "mim"

    @property
    def description(self):
        corner = self.corner.name
        if self.kind == "sweep":
            return f"{self.device_type} L {self.length:g} um at {corner}"
        if self.kind == "noise":
            return f"{self.device_type} noise at {corner}"
        if self.kind == "junction":
            return f"{self.device_type} drain junctions at {corner}"
        if self.kind == "pnp":
            return f"pnp at {corner}"
        if self.kind == "resistor":
            return f"xhigh_po resistor at {corner}"
        if self.kind == "native":
            return f"native nfet at {corner}"
        return f"MIM units at {corner}"


def _deck(job, kit):
    if job.kind == "sweep":
        return sweep_deck(job.device_type, job.corner, job.length, kit)
    if job.kind == "noise":
        return noise_deck(job.device_type, job.corner, kit)
    if job.kind == "junction":
        return junction_deck(job.device_type, job.corner, kit)
    if job.kind == "pnp":
        return pnp_deck(job.corner, kit, kits.pnp_model(kit))
    if job.kind == "resistor":
        return resistor_deck(job.corner, kit)
    if job.kind == "native":
        return native_deck(job.corner, kit)
    return mim_deck(job.corner, kit)


def _run(job, kit, runs):
    folder = Path(runs) / job.corner.name / job.folder_name
    output = spice.run(_deck(job, kit), folder, kit, name="fit")
    if job.kind == "pnp":
        return read_pnp(folder, job.corner, kits.pnp_model(kit))
    if job.kind == "resistor":
        return read_resistor(output, job.corner, kits.xhigh_po_0p35_width(kit), kits.xhigh_po_mismatch(kit))
    if job.kind == "native":
        return read_native(folder, job.corner)
    vt = model.thermal_voltage(job.corner.temp)
    if job.kind == "sweep":
        return read_sweeps(folder, job.device_type, job.corner, job.length, vt)
    if job.kind == "noise":
        return read_noise(folder, job.device_type, output, job.corner)
    if job.kind == "junction":
        return read_junction(folder, job.device_type, job.corner)
    return read_mim(output, job.corner)


def jobs_for(corner):
    jobs = [Job(corner, "sweep", device_type, length)
            for device_type in POLARITY for length in LENGTHS]
    jobs += [Job(corner, kind, device_type) for kind in ("noise", "junction") for device_type in POLARITY]
    jobs += [Job(corner, "mim"), Job(corner, "pnp"), Job(corner, "resistor"), Job(corner, "native")]
    return jobs


def card_from(corner, kit, results):
    """Assembles one corner's card from the results of its jobs."""
    devices = {}
    for device_type in POLARITY:
        tables = {}
        windows, worst_low = [], 0.0
        for length in LENGTHS:
            length_tables, length_windows, length_low = results[Job(corner, "sweep", device_type, length)]
            for key, values in length_tables.items():
                tables.setdefault(key, []).append(values.tolist())
            windows += length_windows
            worst_low = max(worst_low, length_low)
        devices[device_type] = {
            "model": DEVICE_LIMITS[device_type]["model"],
            "vds": working_vds(device_type, corner),
            **tables,
            "noise": results[Job(corner, "noise", device_type)],
            "junction": results[Job(corner, "junction", device_type)],
            "windows": windows,
            "low_vds_error_pct": worst_low,
        }
    return {
        "generator": "generated by cowgm fit from ngspice sweeps; do not edit",
        "format": CARD_FORMAT,
        "kit": kit,
        "corner": {"name": corner.name, "process": corner.process, "temp": corner.temp,
                   "vdd": corner.vdd, "res": corner.res, "cap": corner.cap},
        "thermal_voltage": round(model.thermal_voltage(corner.temp), 8),
        "grid": {"lengths": list(LENGTHS), "widths": list(WIDTHS), "vsb": list(BODY_BIASES),
                 "log10_density": list(LOG_DENSITIES)},
        "devices": devices,
        "mim": results[Job(corner, "mim")],
        "pnp": results[Job(corner, "pnp")],
        "resistor": results[Job(corner, "resistor")],
        "native": results[Job(corner, "native")],
    }


def write_card(card, folder):
    """Writes a card through a temporary file, so a failed run leaves the earlier card whole."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{card['corner']['name']}.json"
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{path.stem}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(card, stream, separators=(",", ":"))
            stream.write("\n")
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def default_jobs():
    return len(os.sched_getaffinity(0))


NOTE = "interrupted.txt"


def fit(corners, kit, out, runs, jobs=None, progress=None):
    """Fits a card for every corner, and writes them only once every deck has succeeded.

    progress, when given, is called after each deck as progress(done, total, description).
    SIGTERM and SIGINT end the workers and their ngspice runs and raise spice.Interrupted.
    """
    kit_path(kit)
    for corner in corners:
        corner.model_files(kit)
    for corner in corners:
        (Path(runs) / corner.name / NOTE).unlink(missing_ok=True)
    work = [job for corner in corners for job in jobs_for(corner)]
    outcomes = {}
    with spice.signals_raise():
        try:
            with _Workers(min(jobs or default_jobs(), len(work)), kit, runs) as workers:
                for job, outcome in workers.run(work):
                    outcomes[job] = outcome
                    if progress is not None:
                        progress(len(outcomes), len(work), job.description)
        except spice.Interrupted as interruption:
            _note_interruption(corners, work, outcomes, runs, interruption.signum)
            raise

        failures = [outcomes[job][1] for job in work if outcomes[job][0] == "failed"]
        if failures:
            raise CowgmError("\n".join(failures))
        results = {job: value for job, (_, value) in outcomes.items()}
        cards = [card_from(corner, kit, results) for corner in corners]
        return [write_card(card, out) for card in cards]


def _note_interruption(corners, work, outcomes, runs, signum):
    """Says in each corner's runs folder which decks did not finish, as their folders are partly rewritten."""
    for corner in corners:
        unfinished = [job.folder_name for job in work if job.corner == corner and job not in outcomes]
        if not unfinished:
            continue
        folder = Path(runs) / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        finished = sum(job.corner == corner for job in outcomes)
        lines = [f"cowgm fit was stopped by {signal.Signals(signum).name} after {finished} of "
                 f"{finished + len(unfinished)} decks of {corner.name}, so no card was written.",
                 "These folders hold partial output of that fit or output of an earlier one:",
                 *unfinished]
        (folder / NOTE).write_text("\n".join(lines) + "\n")


# Worker processes
# Processes, not threads, because reading the sweeps takes longer than running them.
# We keep our own processes and pipes rather than a multiprocessing.Pool, because
# Pool.terminate waits on a lock of its task queue that an idle worker holds, so a
# worker ended by a Ctrl-C to the process group hangs it, and a Pool waits forever
# for the job of a worker that died. ProcessPoolExecutor cannot end its workers.

class _Workers:
    """Processes that run jobs one at a time, ended with the fit however it ends."""

    def __init__(self, count, kit, runs):
        self.count = count
        self.kit = kit
        self.runs = runs
        self.processes = []
        self.connections = []

    def __enter__(self):
        try:
            self._start()
        except BaseException:
            self._end(False)
            raise
        return self

    def __exit__(self, kind, error, trace):
        self._end(kind is None)

    def _start(self):
        context = multiprocessing.get_context("fork")
        for _ in range(self.count):
            ours, theirs = context.Pipe()
            self.connections.append(ours)
            process = context.Process(target=_serve, args=(theirs, self.connections, self.kit, self.runs),
                                      daemon=True)
            process.start()
            theirs.close()
            self.processes.append(process)

    def _end(self, finished):
        try:
            if finished:
                for connection in self.connections:
                    connection.send(None)
                for process in self.processes:
                    process.join()
        finally:
            for process in self.processes:
                if process.exitcode is None:
                    process.terminate()
            for process in self.processes:
                process.join()
            for connection in self.connections:
                connection.close()

    def run(self, work):
        """Yields (job, outcome) as each job ends, where outcome is ("done", result) or ("failed", message)."""
        waiting = list(work)
        running = {}
        for connection in self.connections:
            if waiting:
                running[connection] = waiting.pop(0)
                connection.send(running[connection])
        while running:
            for connection in wait(list(running)):
                job = running.pop(connection)
                try:
                    outcome = connection.recv()
                except EOFError:
                    process = self.processes[self.connections.index(connection)]
                    process.join()
                    raise CowgmError(f"the worker that ran {job.description} ended without an answer "
                                     f"(exit {process.exitcode})") from None
                if outcome[0] == "crashed":
                    raise RuntimeError(f"the worker that ran {job.description} failed:\n{outcome[1]}")
                if waiting:
                    running[connection] = waiting.pop(0)
                    connection.send(running[connection])
                yield job, outcome


def _serve(connection, inherited, kit, runs):
    spice.end_on_signals()
    # Close the other workers' pipes, so that each worker sees the end of its own
    # pipe when the fit's process is gone.
    for other in inherited:
        other.close()
    while True:
        try:
            job = connection.recv()
        except EOFError:
            return
        if job is None:
            return
        try:
            outcome = ("done", _run(job, kit, runs))
        except CowgmError as error:
            outcome = ("failed", str(error))
        except Exception:
            outcome = ("crashed", traceback.format_exc())
        try:
            connection.send(outcome)
        except BrokenPipeError:
            return
