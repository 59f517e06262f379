import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from conftest import REPO, SIZING, judge_case
from cowgm import CowgmError, card, fit, model, sizes, spice
from cowgm.corner import PARAMETER_FILE, Corner
from cowgm.kit import DEVICE_LIMITS, kit_path
from cowgm.size import filter as size

KIT = "sky130A"
MODELS = REPO / "build" / "models"
DEVICE_DECK = REPO / "tests" / "cases" / "against_ngspice_device.sp"
PAIR_DECK = REPO / "tests" / "cases" / "against_ngspice_pair.spice"
JUNCTION_DECK = REPO / "tests" / "cases" / "against_ngspice_junction.sp"
GATE_DRAIN_DECK = REPO / "tests" / "cases" / "against_ngspice_junction_gate_drain.sp"
MIRROR_NODE_DECK = REPO / "tests" / "cases" / "against_ngspice_mirror_node.sp"

CORNERS = {
    "tt": Corner("tt", 27, 1.8),
    "ss": Corner("ss", 85, 1.62, "high", "high"),
    "ff": Corner("ff", -40, 1.98, "low", "low"),
}

SIGN = {"nfet": 1, "pfet": -1}

# Limits, as a fraction of the reference figure
KAPPA_LIMIT = 0.03
TRANSCONDUCTANCE_LIMIT = 0.05
CONDUCTANCE_LIMIT = 0.05
CURRENT_LIMIT = 0.05
MIM_LIMIT = 0.01
PAIR_LIMIT = 0.05
JUNCTION_LIMIT = 0.05
GATE_DRAIN_LIMIT = 0.05
MIRROR_NODE_LIMIT = 0.05

# Pair and mirror of gmc_ota at a 2 nA tail
PAIR_W = 8.0
PAIR_L = 8.0
PAIR_CURRENT = 1e-9
PAIR_VDS = 0.45
HELD_OUT_CURRENT = 1.7e-9
HELD_OUT_VSB = 0.45
MIRROR_W = 4.0
MIRROR_L = 4.0

# Transfer sweep
TAIL_BIAS = 2e-9
SPAN = 0.3
STEP = 0.001
REACH_FRACTION = 0.9

MIM_SIDES = (20.0, 10.0)

# Junction points lie off the fitted widths and reverse voltages, and W 40 um lies
# past the widest fitted junction. Gate-drain points are (device, W, L, Vsb).
JUNCTION_POINTS = ((6.0, 4.0, 0.93), (12.0, 8.0, 1.47), (40.0, 4.0, 1.47))
GATE_DRAIN_POINTS = (("nfet", 16.0, 8.0, 0.45), ("pfet", MIRROR_W, MIRROR_L, 0.0))
AC_HZ = 1e3

# Bare pfet mirrors (W, L) at 1 nA, the node's impedance swept from 10 Hz to 100 MHz
MIRROR_NODE_POINTS = ((2.0, 8.0), (MIRROR_W, MIRROR_L))
MIRROR_NODE_CURRENT = 1e-9
MIRROR_NODE_POINTS_PER_DECADE = 100


def corner_deck(template, corner, **values):
    """A deck of tests/cases with the corner's name, model header and simulator options filled in."""
    return Template(Path(template).read_text()).substitute(
        corner=corner.name, header=corner.header(KIT), options=spice.OPTIONS, **values)


# Judging

def relative_error(card_value, reference):
    """card / reference - 1, or None when either figure is missing, not finite or not positive."""
    for value in (card_value, reference):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            return None
        if not math.isfinite(value) or value <= 0:
            return None
    return card_value / reference - 1


def judge(label, card_value, reference, limit, source="ngspice"):
    """None when the card's figure is within limit of the reference, else the problem."""
    error = relative_error(card_value, reference)
    if error is None:
        return f"{label}: card {card_value!r} and {source} {reference!r} cannot be compared"
    if abs(error) > limit:
        return (f"{label}: card {card_value:.4g}, {source} {reference:.4g}, "
                f"{error * 100:+.2f} % against {limit * 100:g} %")
    return None


def judge_worse(label, card_value, references, limit):
    """Judges the ngspice figure, of several keyed by side, that lies furthest from the card's."""
    if not references:
        return f"{label}: ngspice gives no figure"
    errors = {}
    for side, value in references.items():
        error = relative_error(card_value, value)
        if error is None:
            return f"{label}, {side} side: card {card_value!r} and ngspice {value!r} cannot be compared"
        errors[side] = abs(error)
    worse = max(errors, key=errors.get)
    return judge(f"{label}, {worse} side", card_value, references[worse], limit)


def show(label, card_value, reference, source="ngspice"):
    error = relative_error(card_value, reference)
    percent = "not comparable" if error is None else f"{error * 100:+.2f} %"
    print(f"\n{label}: card {card_value:.5g}, {source} {reference:.5g}, error {percent}")


# Cards and device points

def card_for(corner, folder=MODELS):
    try:
        return card.for_corner(corner, folder)
    except CowgmError as error:
        pytest.fail(f"{error}; run `make models` to fit the cards", pytrace=False)


@dataclass(frozen=True)
class Point:
    vgs: float
    ids: float
    gm: float
    gds: float


def measure(corner, device_type, w, l, ids, vsb, vds, folder):
    """ngspice's figures at the gate voltage that the card gives for ids."""
    device = card_for(corner).device(device_type)
    gate = device.vgs(w, l, ids, vsb, vds)
    sign = SIGN[device_type]
    deck = corner_deck(
        DEVICE_DECK, corner,
        model=DEVICE_LIMITS[device_type]["model"],
        w=f"{w:g}",
        l=f"{l:g}",
        vg=f"{sign * gate:.9g}",
        vb=f"{-sign * vsb:g}",
        vd=f"{sign * vds:g}",
    )
    output = spice.run(deck, folder, KIT, name="device")
    where = f"{device_type} W {w:g} L {l:g} at {corner.name}"
    figures = spice.printed(output, ("ids_op", "gm_op", "gds_op"), where)
    print(f"\n{where}, Vsb {vsb:g} V, Vds {vds:g} V: card Vgs {gate * 1e3:.2f} mV "
          f"for {ids * 1e9:.4g} nA, ngspice Ids {figures['ids_op'] * 1e9:.4g} nA")
    return Point(gate, figures["ids_op"], figures["gm_op"], figures["gds_op"])


def name_of(value):
    return f"{value:g}".replace(".", "p")


# Kit parameter files

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(.*)$", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_VALUE = re.compile(
    rf"^\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}"
    r"\s*(?:\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*A?GAUSS\([^()]*\))?\s*$",
    re.IGNORECASE)


def kit_parameters(text, names, where):
    """Values of .param lines written {nominal + corner_factor * shift} with an optional
    MC_PR_SWITCH term, taken at corner_factor = 1 and MC_PR_SWITCH = 0."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = PARAMETER.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise ValueError(f"{where} line {number}: {name} is set twice")
        value = CORNER_VALUE.match(match.group(2).strip())
        if not value:
            raise ValueError(f"{where} line {number}: cannot read {line.strip()!r}")
        found[name] = float(value.group(1)) + float(value.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{where} sets no {', '.join(missing)}")
    return found


def kit_mim_capacitance(corner, side):
    """C = ca (w + dw)(l + dw) from the corner's own capacitor parameters, in F."""
    path = (kit_path(KIT) / "libs.tech" / "combined" / "continuous"
            / f"parameters_cap_{PARAMETER_FILE[corner.cap]}.spice")
    if not path.is_file():
        pytest.fail(f"the kit has no {path}")
    values = kit_parameters(path.read_text(), ("sw_cap_mim_ca", "sw_cap_mim_dw"), path)
    dw_um = values["sw_cap_mim_dw"] * 1e6
    return values["sw_cap_mim_ca"] * (side + dw_um) ** 2


# Pair transfer

def zero_index(vd):
    zero = min(range(len(vd)), key=lambda index: abs(vd[index]))
    if abs(vd[zero]) > 1e-9 or zero == 0 or zero == len(vd) - 1:
        raise ValueError("the sweep has no inner point at Vd = 0")
    return zero


def slope_at_zero(vd, iout):
    """dIout/dVd at Vd = 0 by a centred difference."""
    zero = zero_index(vd)
    return (iout[zero + 1] - iout[zero - 1]) / (vd[zero + 1] - vd[zero - 1])


def reach(vd, iout, itail, fraction, side):
    """|Vd| where Iout / Itail first reaches side * fraction going out from 0, or None.

    side is +1 for the positive half of the sweep and -1 for the negative half.
    """
    step = 1 if side > 0 else -1
    previous = zero_index(vd)
    index = previous + step
    while 0 <= index < len(vd):
        before = side * iout[previous] / itail[previous]
        after = side * iout[index] / itail[index]
        if before < fraction <= after:
            share = (fraction - before) / (after - before)
            return abs(vd[previous] + share * (vd[index] - vd[previous]))
        previous, index = index, index + step
    return None


def run_pair(corner, netlist, folder):
    tail = sizes.load(SIZING).cells["gmc_ota"].devices["tail"]
    deck = corner_deck(
        PAIR_DECK, corner,
        netlist=netlist,
        vdd=f"{corner.vdd:g}",
        middle=f"{corner.vdd / 2:g}",
        ibias=f"{TAIL_BIAS:g}",
        tail_w=f"{tail.w:g}",
        tail_l=f"{tail.l:g}",
        span=f"{SPAN:g}",
        step=f"{STEP:g}",
    )
    spice.run(deck, folder, KIT, name="pair")
    data = spice.table(folder / "pair.txt", ["i(vout)", "i(vsense)"])
    points = round(2 * SPAN / STEP) + 1
    assert len(data["scale"]) == points, f"the sweep has {len(data['scale'])} points, not {points}"
    return data["scale"], data["i(vout)"], data["i(vsense)"]


@dataclass(frozen=True)
class PairFigures:
    tail: float
    common_node: float
    kappa: float
    predicted_slope: float
    predicted_reach: float
    slope: float
    reaches: dict


@pytest.fixture(scope="module")
def pair_figures(tmp_path_factory, ota_netlist):
    """One transfer sweep for each corner, run when a test first asks for it."""
    found = {}

    def figures(corner):
        if corner.name in found:
            return found[corner.name]
        vd, iout, itail = run_pair(corner, ota_netlist, tmp_path_factory.mktemp(f"pair_{corner.process}"))
        pair = sizes.load(SIZING).cells["gmc_ota"].devices["pair"]
        nfet = card_for(corner).device("nfet")
        vt = model.thermal_voltage(corner.temp)

        # prediction at the simulated tail current
        tail = itail[zero_index(vd)]
        common_node = nfet.source_voltage(pair.w, pair.l, tail / 2, corner.vdd / 2)
        kappa = nfet.kappa(pair.w, pair.l, tail / 2, common_node)
        print(f"\npair at {corner.name}: tail {tail * 1e9:.4f} nA at balance, common node "
              f"{common_node * 1e3:.1f} mV, card kappa {kappa:.4f}")
        found[corner.name] = PairFigures(
            tail=tail,
            common_node=common_node,
            kappa=kappa,
            predicted_slope=model.pair_transconductance(kappa, tail, vt),
            predicted_reach=model.pair_input_for_fraction(REACH_FRACTION, kappa, vt),
            slope=slope_at_zero(vd, iout),
            reaches={"positive": reach(vd, iout, itail, REACH_FRACTION, 1),
                     "negative": reach(vd, iout, itail, REACH_FRACTION, -1)},
        )
        return found[corner.name]

    return figures


# Judges, cards, parser and sweep reading

@pytest.mark.parametrize("limit", sorted({KAPPA_LIMIT, TRANSCONDUCTANCE_LIMIT, CONDUCTANCE_LIMIT,
                                          CURRENT_LIMIT, MIM_LIMIT, PAIR_LIMIT, JUNCTION_LIMIT,
                                          GATE_DRAIN_LIMIT, MIRROR_NODE_LIMIT}))
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_judge_at_limit(limit, sign):
    reference = 2.5e-9
    assert judge("figure", reference * (1 + sign * limit * 0.99), reference, limit) is None
    problem = judge("figure", reference * (1 + sign * limit * 1.01), reference, limit)
    assert problem and problem.startswith("figure:") and f"{limit * 100:g} %" in problem


@pytest.mark.parametrize("card_value, ngspice_value", [
    (None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, math.inf), (1.0, 0.0), (1.0, -1.0), ("1", 1.0),
    (True, 1.0),
])
def test_judge_refuses_missing_figure(card_value, ngspice_value):
    assert "cannot be compared" in judge("figure", card_value, ngspice_value, 0.05)


def test_judge_worse_picks_larger_error():
    inside, past = 1.0 / 1.04, 1.0 / 1.06
    assert judge_worse("reach", 1.0, {"positive": inside, "negative": 1.0}, 0.05) is None
    for values in ({"positive": past, "negative": inside}, {"negative": inside, "positive": past}):
        assert "positive side" in judge_worse("reach", 1.0, values, 0.05)
    for values in ({"positive": inside, "negative": past}, {"negative": past, "positive": inside}):
        assert "negative side" in judge_worse("reach", 1.0, values, 0.05)

    # the worse side is judged even when it lies below the card and the other above
    assert "negative side" in judge_worse("reach", 1.0, {"positive": 1.0 / 0.97, "negative": past}, 0.05)


@pytest.mark.parametrize("values", [{}, {"positive": 1.0, "negative": None},
                                    {"positive": math.nan, "negative": 1.0}])
def test_judge_worse_refuses_missing_figure(values):
    assert judge_worse("reach", 1.0, values, 0.05) is not None


def test_missing_card_asks_for_models(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="make models"):
        card_for(CORNERS["tt"], tmp_path)


KIT_LINES = """\
* capacitor corner
.param sw_cap_mim_ca = {2e-15+corner_factor*2.299999999999998e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027000000000000003,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*-9.499999999999999e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
.param sw_cap_other = 1
"""


def test_kit_parameters_reads_corner_value():
    values = kit_parameters(KIT_LINES, ("sw_cap_mim_ca", "sw_cap_mim_dw"), "sample")
    assert values["sw_cap_mim_ca"] == pytest.approx(2.23e-15, rel=1e-12, abs=0)
    assert values["sw_cap_mim_dw"] == pytest.approx(5.5e-08, rel=1e-12, abs=0)


@pytest.mark.parametrize("line", [
    ".param sw_cap_mim_ca = {2e-15+corner_factor*}",
    ".param sw_cap_mim_ca = 2e-15",
    ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16",
    ".param sw_cap_mim_ca = {2e-15*corner_factor+2.3e-16}",
    ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_MM_SWITCH*GAUSS(0,0.027,1)",
    ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} * 2",
])
def test_kit_parameters_refuses_garbled_line(line):
    text = KIT_LINES.replace(KIT_LINES.splitlines()[1], line)
    with pytest.raises(ValueError, match="cannot read"):
        kit_parameters(text, ("sw_cap_mim_ca", "sw_cap_mim_dw"), "sample")


def test_kit_parameters_refuses_missing_parameter():
    text = "\n".join(line for line in KIT_LINES.splitlines() if "sw_cap_mim_dw" not in line)
    with pytest.raises(ValueError, match="sets no sw_cap_mim_dw"):
        kit_parameters(text, ("sw_cap_mim_ca", "sw_cap_mim_dw"), "sample")


def test_kit_parameters_refuses_second_setting():
    text = KIT_LINES + KIT_LINES.splitlines()[1] + "\n"
    with pytest.raises(ValueError, match="set twice"):
        kit_parameters(text, ("sw_cap_mim_ca", "sw_cap_mim_dw"), "sample")


def synthetic_pair(offset=0.0, ceiling=1.0):
    """A tanh pair at kappa 0.7 and 27 C whose output saturates at ceiling times its tail."""
    vt = model.thermal_voltage(27)
    vd = [round(-SPAN + STEP * index, 6) for index in range(round(2 * SPAN / STEP) + 1)]
    itail = [2e-9 * (1 + 0.01 * value) for value in vd]
    iout = [ceiling * tail * math.tanh(0.7 * (value - offset) / (2 * vt)) for value, tail in zip(vd, itail)]
    return vd, iout, itail, vt


def test_slope_at_zero_of_synthetic_pair():
    vd, iout, itail, vt = synthetic_pair()
    assert slope_at_zero(vd, iout) == pytest.approx(model.pair_transconductance(0.7, 2e-9, vt), rel=1e-3, abs=0)


def test_slope_at_zero_needs_a_zero_point():
    vd, iout, _, _ = synthetic_pair()
    with pytest.raises(ValueError, match="Vd = 0"):
        slope_at_zero([value + 0.0005 for value in vd], iout)
    with pytest.raises(ValueError, match="Vd = 0"):
        slope_at_zero(vd[:301], iout[:301])


def test_reach_of_synthetic_pair():
    vd, iout, itail, vt = synthetic_pair(offset=0.005)
    expected = model.pair_input_for_fraction(REACH_FRACTION, 0.7, vt)
    positive = reach(vd, iout, itail, REACH_FRACTION, 1)
    negative = reach(vd, iout, itail, REACH_FRACTION, -1)
    assert positive == pytest.approx(expected + 0.005, abs=2e-4)
    assert negative == pytest.approx(expected - 0.005, abs=2e-4)


def test_reach_is_none_when_never_reached():
    vd, iout, itail, _ = synthetic_pair(ceiling=0.85)
    assert reach(vd, iout, itail, REACH_FRACTION, 1) is None
    assert reach(vd, iout, itail, REACH_FRACTION, -1) is None


# Device points

@pytest.mark.parametrize("process, vsb", [("tt", 0.0), ("tt", 0.45), ("ss", 0.0), ("ss", 0.45)],
                         ids=["tt-vsb0", "tt-vsb0p45", "ss-vsb0", "ss-vsb0p45"])
def test_kappa_at_pair_density(process, vsb, tmp_path):
    corner = CORNERS[process]
    point = measure(corner, "nfet", PAIR_W, PAIR_L, PAIR_CURRENT, vsb, PAIR_VDS, tmp_path)
    expected = card_for(corner).device("nfet").kappa(PAIR_W, PAIR_L, point.ids, vsb)
    simulated = point.gm * model.thermal_voltage(corner.temp) / point.ids
    label = f"kappa nfet W 8 L 8 at {point.ids * 1e9:.4g} nA, Vsb {vsb:g} V, {process}"
    show(label, expected, simulated)
    judge_case(f"against_ngspice_kappa_{process}_vsb{name_of(vsb)}",
               judge(label, expected, simulated, KAPPA_LIMIT))


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_gm_at_held_out_current(process, tmp_path):
    corner = CORNERS[process]
    nfet = card_for(corner).device("nfet")
    point = measure(corner, "nfet", PAIR_W, PAIR_L, HELD_OUT_CURRENT, HELD_OUT_VSB, nfet.vds, tmp_path)
    expected = nfet.gm(PAIR_W, PAIR_L, point.ids, HELD_OUT_VSB)
    label = f"gm nfet W 8 L 8 at {point.ids * 1e9:.4g} nA, Vsb {HELD_OUT_VSB:g} V, {process}"
    show(label, expected, point.gm)
    judge_case(f"against_ngspice_gm_{process}_{name_of(HELD_OUT_CURRENT * 1e9)}na",
               judge(label, expected, point.gm, TRANSCONDUCTANCE_LIMIT))


@pytest.mark.parametrize("role, process", [("pair", "tt"), ("pair", "ss"), ("mirror", "tt"), ("mirror", "ss")])
def test_output_conductance_at_working_vds(role, process, tmp_path):
    corner = CORNERS[process]
    device_type, w, l, vsb, vds = {
        "pair": ("nfet", PAIR_W, PAIR_L, 0.45, PAIR_VDS),
        "mirror": ("pfet", MIRROR_W, MIRROR_L, 0.0, corner.vdd / 2),
    }[role]
    point = measure(corner, device_type, w, l, PAIR_CURRENT, vsb, vds, tmp_path)
    expected = card_for(corner).device(device_type).gds(w, l, point.ids, vsb)
    label = (f"gds {role} {device_type} W {w:g} L {l:g} at {point.ids * 1e9:.4g} nA, Vsb {vsb:g} V, "
             f"Vds {vds:g} V, {process}")
    show(label, expected, point.gds)
    judge_case(f"against_ngspice_gds_{role}_{process}", judge(label, expected, point.gds, CONDUCTANCE_LIMIT))


def test_kappa_at_dr4_density(tmp_path):
    corner = CORNERS["ff"]
    w, l = 1.0, 8.0
    current = 1e-9 * w / l
    point = measure(corner, "nfet", w, l, current, 0.0, PAIR_VDS, tmp_path)
    expected = card_for(corner).device("nfet").kappa(w, l, point.ids, 0.0)
    simulated = point.gm * model.thermal_voltage(corner.temp) / point.ids
    label = f"kappa nfet W 1 L 8 at {point.ids * 1e12:.4g} pA, Vsb 0 V, ff -40 C"
    show(label, expected, simulated)
    judge_case("against_ngspice_kappa_ff_dr4", judge(label, expected, simulated, KAPPA_LIMIT))


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_current_from_card_gate_voltage(process, tmp_path):
    corner = CORNERS[process]
    point = measure(corner, "nfet", PAIR_W, PAIR_L, PAIR_CURRENT, 0.45, PAIR_VDS, tmp_path)
    label = f"Ids nfet W 8 L 8 at the card's Vgs {point.vgs * 1e3:.2f} mV, Vsb 0.45 V, {process}"
    show(label, PAIR_CURRENT, point.ids)
    judge_case(f"against_ngspice_current_{process}", judge(label, PAIR_CURRENT, point.ids, CURRENT_LIMIT))


# MIM unit

@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
@pytest.mark.parametrize("side", MIM_SIDES, ids=["20um", "10um"])
def test_mim_unit_against_kit_parameters(process, side):
    corner = CORNERS[process]
    expected = card_for(corner).mim_capacitance(side, side)
    kit_value = kit_mim_capacitance(corner, side)
    label = f"MIM {side:g} x {side:g} um, {corner.name}"
    show(label, expected, kit_value, source="kit")
    judge_case(f"against_ngspice_mim_{process}_{side:g}um",
               judge(label, expected, kit_value, MIM_LIMIT, source="kit"))


# Pair transfer of gmc_ota

@pytest.mark.parametrize("process", ["tt", "ss"])
def test_pair_transfer_kappa_slope(process, pair_figures):
    figures = pair_figures(CORNERS[process])
    label = f"pair Gm at Vd = 0, {process}"
    show(label, figures.predicted_slope, figures.slope)
    judge_case(f"against_ngspice_pair_slope_{process}",
               judge(label, figures.predicted_slope, figures.slope, PAIR_LIMIT))


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_pair_transfer_kappa_reach(process, pair_figures):
    figures = pair_figures(CORNERS[process])
    label = f"pair Vd for {REACH_FRACTION:g} of the tail, {process}"
    for side, value in figures.reaches.items():
        if value is None:
            print(f"\n{label}, {side} side: ngspice never reaches {REACH_FRACTION:g} of the tail")
        else:
            show(f"{label}, {side} side", figures.predicted_reach, value)
    judge_case(f"against_ngspice_pair_reach_{process}",
               judge_worse(label, figures.predicted_reach, figures.reaches, PAIR_LIMIT))


# Drain junction and gate-drain capacitance

def capacitance_deck(template, corner, device_type, w, l, **values):
    area, perimeter = fit.diffusion(w)
    return corner_deck(
        template, corner,
        model=DEVICE_LIMITS[device_type]["model"],
        w=f"{w:g}",
        l=f"{l:g}",
        ad=f"{area:.6g}",
        pd=f"{perimeter:.6g}",
        frequency=f"{AC_HZ:g}",
        **values,
    )


def test_capacitance_deck_has_schematic_geometry():
    deck = capacitance_deck(JUNCTION_DECK, CORNERS["tt"], "pfet", 6.0, 4.0, reverse="0.93", vd="-0.93")
    assert "ad=1.74 as=1.74 pd=12.58 ps=12.58" in deck
    assert "vd d 0 -0.93 ac 1" in deck


@pytest.mark.parametrize("process", ["tt", "ss"])
@pytest.mark.parametrize("device_type", ["nfet", "pfet"])
@pytest.mark.parametrize("w, l, reverse", JUNCTION_POINTS,
                         ids=[f"w{name_of(w)}_{name_of(v)}v" for w, _, v in JUNCTION_POINTS])
def test_drain_junction(process, device_type, w, l, reverse, tmp_path):
    corner = CORNERS[process]
    expected = card_for(corner).device(device_type).drain_junction(w, reverse)
    deck = capacitance_deck(JUNCTION_DECK, corner, device_type, w, l, reverse=f"{reverse:g}",
                            vd=f"{SIGN[device_type] * reverse:g}")
    output = spice.run(deck, tmp_path, KIT, name="junction")
    simulated = spice.printed(output, ("cdb_ac",), f"{device_type} junction at {corner.name}")["cdb_ac"]
    label = f"drain junction {device_type} W {w:g} L {l:g} at {reverse:g} V reverse, {process}"
    show(label, expected, simulated)
    judge_case(f"against_ngspice_junction_{device_type}_{process}_w{name_of(w)}",
               judge(label, expected, simulated, JUNCTION_LIMIT))


@pytest.mark.parametrize("process", ["tt", "ss"])
@pytest.mark.parametrize("device_type, w, l, vsb", GATE_DRAIN_POINTS, ids=["nfet", "pfet"])
def test_gate_drain_capacitance(process, device_type, w, l, vsb, tmp_path):
    corner = CORNERS[process]
    device = card_for(corner).device(device_type)
    sign = SIGN[device_type]
    gate = device.vgs(w, l, PAIR_CURRENT, vsb)
    deck = capacitance_deck(GATE_DRAIN_DECK, corner, device_type, w, l, vg=f"{sign * gate:.9g}",
                            vb=f"{-sign * vsb:g}", vd=f"{sign * device.vds:g}")
    output = spice.run(deck, tmp_path, KIT, name="gate_drain")
    figures = spice.printed(output, ("ids_op", "cgd_ac"), f"{device_type} gate-drain at {corner.name}")
    expected = device.cgd(w, l, figures["ids_op"], vsb)
    label = (f"Cgd {device_type} W {w:g} L {l:g} at {figures['ids_op'] * 1e9:.4g} nA, Vsb {vsb:g} V, "
             f"Vds {device.vds:g} V, {process}")
    show(label, expected, figures["cgd_ac"])
    judge_case(f"against_ngspice_cgd_{device_type}_{process}",
               judge(label, expected, figures["cgd_ac"], GATE_DRAIN_LIMIT))


# Mirror node

def mirror_node_deck(corner, w, l):
    return corner_deck(
        MIRROR_NODE_DECK, corner,
        model=DEVICE_LIMITS["pfet"]["model"],
        w=f"{w:g}",
        l=f"{l:g}",
        current=f"{MIRROR_NODE_CURRENT:g}",
        vdd=f"{corner.vdd:g}",
        middle=f"{corner.vdd / 2:g}",
        points=MIRROR_NODE_POINTS_PER_DECADE,
    )


def test_mirror_node_deck_takes_every_value():
    deck = mirror_node_deck(CORNERS["ss"], 2.0, 8.0)
    assert "xdiode node node vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8" in deck
    assert "xcopy copy node vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8" in deck
    assert "ibias node 0 dc 1e-09 ac 1" in deck and "vcopy copy 0 0.81" in deck and "vdd vdd 0 1.62" in deck
    assert "ac dec 100 10 100meg" in deck and ".temp 85" in deck and "set num_threads=1" in deck


@pytest.mark.parametrize("process", ["tt", "ss"])
@pytest.mark.parametrize("w, l", MIRROR_NODE_POINTS,
                         ids=[f"w{name_of(w)}_l{name_of(l)}" for w, l in MIRROR_NODE_POINTS])
def test_mirror_node_capacitance(process, w, l, tmp_path):
    corner = CORNERS[process]
    pfet = card_for(corner).device("pfet")
    where = f"pfet mirror W {w:g} L {l:g} at {corner.name}"
    output = spice.run(mirror_node_deck(corner, w, l), tmp_path, KIT, name="mirror_node")
    figures = spice.printed(output, ("ids_op", "gm_op", "gds_op"), where)
    data = spice.table(tmp_path / "mirror_node.txt", ["impedance_db"])
    pole = pole_frequency(data["scale"], data["impedance_db"])

    # the diode's gm + gds is the node's only conductance
    conductance = figures["gm_op"] + figures["gds_op"]
    simulated = conductance / (2 * math.pi * pole)
    ids = figures["ids_op"]
    gate = pfet.cgg(w, l, ids, 0.0)
    expected = pfet.diode_capacitance(w, l, ids) + gate
    print(f"\n{where}: node pole {pole:.5g} Hz at gm + gds {conductance:.5g} S; card Cgg {gate:.4g} F, "
          f"Cdg {pfet.cdg(w, l, ids, 0.0):.4g} F, 2 Cgg {2 * gate:.4g} F")
    label = f"mirror node pfet W {w:g} L {l:g} at {ids * 1e9:.4g} nA, {process}"
    show(label, expected, simulated)
    judge_case(f"against_ngspice_mirror_node_{process}_w{name_of(w)}_l{name_of(l)}",
               judge(label, expected, simulated, MIRROR_NODE_LIMIT))


# Sized filter against ngspice

FILTER_AC_DECK = REPO / "tests" / "cases" / "against_ngspice_filter_ac.sp"
FILTER_NOISE_DECK = REPO / "tests" / "cases" / "against_ngspice_filter_noise.sp"
FILTER_THD_DECK = REPO / "tests" / "cases" / "against_ngspice_filter_thd.sp"
FILTER_MISMATCH_DECK = REPO / "tests" / "cases" / "against_ngspice_filter_mismatch.sp"
FILTER_MIRROR_DECK = REPO / "tests" / "cases" / "against_ngspice_filter_mirror.sp"
FILTER_FC_MISMATCH_DECK = REPO / "tests" / "cases" / "against_ngspice_filter_fc_mismatch.sp"
PREDICTION = REPO / "design" / "gmc_lpf" / "prediction.json"

FF_HOT = Corner("ff", 85, 1.98)

# Limits as a fraction of the ngspice figure, except where a unit is named
FC_LIMIT = 0.02
Q_LIMIT = 0.02
NOISE_LIMIT = 0.15
HARMONIC_LIMIT_DB = 3.0
SUPPLY_LIMIT = 0.05
OFFSET_LIMIT_MV = 0.3
OFFSET_LIMIT_SHARE = 0.3
SIGMA_LIMIT = 0.3
# a sigma over 40 samples carries about 11 % of sampling error, and the fault to catch is a factor of 2
FC_SPREAD_LIMIT = 0.25
MIRROR_POLE_LIMIT = 0.1
# Both still catch a factor of 2. The amplitude's is the wider because the hand figure grows
# the tool's HD2 and HD3 as A and A^2 alone, while near 1 % the bench also sees higher orders.
THD_AMPLITUDE_LIMIT = 0.3
NOISE_DENSITY_LIMIT = 0.2

# The thd bench's thd_limit_mvpk is the amplitude at which THD reaches this
THD_AT_LIMIT = 0.01
NOISE_DENSITY_HZ = 10e3

# Halving the input lowers HD2 by 6 dB and HD3 by 12 dB. A numerical floor near a
# harmonic shows as a smaller drop, so a drop further than this from its ideal means
# that ngspice does not resolve the harmonic.
HALVING_TOLERANCE_DB = 1.0

# Sweeps
REFERENCE_HZ = 10.0
HALF_POWER_DB = -10 * math.log10(2)
AC_POINTS_PER_DECADE = 200
NOISE_POINTS_PER_DECADE = 50
MIRROR_POINTS_PER_DECADE = 100

# Transient: two periods to settle and five analysed, at a fixed step of 1/1000 period
SETTLE_PERIODS = 2
ANALYSED_PERIODS = 5
STEPS_PER_PERIOD = 1000

MISMATCH_SAMPLES = 40
SIZED_Q = (0.5, 0.707, 5.0)


# Predictions and decks

def predicted(corner, path=PREDICTION):
    """The sizing tool's figures at one corner, from its prediction file."""
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"{path} does not exist; run cowgm size", pytrace=False)
    try:
        figures = json.loads(path.read_text())["corners"][corner.name]
        if not isinstance(figures, dict):
            raise TypeError(f"the figures of {corner.name} are {figures!r}")
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        pytest.fail(f"{path} has no figures for {corner.name}: {type(error).__name__} {error}", pytrace=False)
    return figures


def positive(figures, key, where):
    value = figures.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        pytest.fail(f"{where}: {key} is {value!r}, not a positive number", pytrace=False)
    return float(value)


def filter_deck(template, corner, netlist, **values):
    return corner_deck(
        template, corner,
        netlist=netlist,
        vdd=f"{corner.vdd:g}",
        middle=f"{corner.vdd / 2:g}",
        **values,
    )


# Sweep and record reading

def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_sweep(frequency, *columns):
    if len(frequency) < 2 or any(len(column) != len(frequency) for column in columns):
        raise ValueError("the sweep needs two or more points and columns of its length")
    if not all(finite(value) for value in frequency) or frequency[0] <= 0:
        raise ValueError("the sweep's frequencies must be positive numbers")
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise ValueError("the sweep's frequencies must rise")
    if not all(finite(value) for column in columns for value in column):
        raise ValueError("the sweep holds a value that is not a finite number")


def value_at(frequency, values, at):
    """values at the frequency at, on a parabola in log frequency through the three points nearest it.

    A straight line would read the gain near a Q of 5 peak about 0.15 % low at 200 points a decade.
    """
    check_sweep(frequency, values)
    if len(frequency) < 3 or not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not hold {at:g} Hz")
    middle = min(range(1, len(frequency) - 1), key=lambda index: abs(math.log(frequency[index] / at)))
    points = [(math.log(frequency[index]), values[index]) for index in (middle - 1, middle, middle + 1)]
    result = 0.0
    for x, y in points:
        weight = 1.0
        for other, _ in points:
            if other != x:
                weight *= (math.log(at) - other) / (x - other)
        result += weight * y
    return result


def falling_through(frequency, values, level, above):
    """The first frequency past above at which values fall through level, linear in log frequency."""
    check_sweep(frequency, values)
    for index in range(1, len(frequency)):
        if frequency[index] <= above:
            continue
        before, after = values[index - 1], values[index]
        if before >= level > after:
            share = (before - level) / (before - after)
            return frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
    raise ValueError(f"the sweep never falls through {level:g} above {above:g} Hz")


def response_figures(frequency, gain_db, phase_deg):
    """fc at -3 dB against the gain at 10 Hz, and Q as the gain at -90 degrees over the gain at 10 Hz."""
    check_sweep(frequency, gain_db, phase_deg)
    reference = value_at(frequency, gain_db, REFERENCE_HZ)
    fc = falling_through(frequency, [gain - reference for gain in gain_db], HALF_POWER_DB, REFERENCE_HZ)
    quadrature = falling_through(frequency, phase_deg, -90.0, REFERENCE_HZ)
    q = 10 ** ((value_at(frequency, gain_db, quadrature) - reference) / 20)
    return fc, q


def pole_frequency(frequency, impedance_db):
    """-3 dB point of an impedance against its value at the sweep's first frequency."""
    check_sweep(frequency, impedance_db)
    relative = [value - impedance_db[0] for value in impedance_db]
    return falling_through(frequency, relative, HALF_POWER_DB, frequency[0])


def harmonics(time, values, frequency, start, periods, samples_per_period):
    """Amplitude of the fundamental, and HD2 and HD3 as fractions of it, over exactly
    periods periods from start.

    The simulator's steps are not quite even, so the record is put on an even grid by
    a cubic spline ahead of the FFT.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 4:
        raise ValueError("the record needs four or more points and one value a point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("the record holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the record's times must rise")
    end = start + periods / frequency
    if time[0] > start or time[-1] < end:
        raise ValueError(f"the record from {time[0]:g} s to {time[-1]:g} s does not cover {start:g} s to {end:g} s")
    inside = np.count_nonzero((time >= start) & (time <= end))
    if inside < periods * samples_per_period // 2:
        raise ValueError(f"the record has {inside} points in {periods} periods, too few for the spline")

    count = periods * samples_per_period
    grid = start + np.arange(count) / (samples_per_period * frequency)
    spectrum = np.abs(np.fft.rfft(CubicSpline(time, values)(grid))) * 2 / count
    fundamental = spectrum[periods]
    if not fundamental > 0:
        raise ValueError("the record has no fundamental")
    return fundamental, spectrum[2 * periods] / fundamental, spectrum[3 * periods] / fundamental


# Judging, with every figure printed

def judge_filter(label, tool, ngspice, limit, name="tool"):
    """None when tool lies within limit (a fraction) of the ngspice figure, else the problem."""
    error = relative_error(tool, ngspice)
    if error is None:
        text = f"{label}: {name} {tool!r} and ngspice {ngspice!r} cannot be compared"
        print(f"\n{text}")
        return text
    text = f"{label}: {name} {tool:.5g}, ngspice {ngspice:.5g}, {error * 100:+.2f} % against {limit * 100:g} %"
    print(f"\n{text}")
    return text if abs(error) > limit else None


def judge_filter_db(label, tool_db, ngspice_db, limit_db):
    if not (finite(tool_db) and finite(ngspice_db)):
        text = f"{label}: tool {tool_db!r} and ngspice {ngspice_db!r} cannot be compared"
        print(f"\n{text}")
        return text
    error = tool_db - ngspice_db
    text = f"{label}: tool {tool_db:.2f} dB, ngspice {ngspice_db:.2f} dB, {error:+.2f} dB against {limit_db:g} dB"
    print(f"\n{text}")
    return text if abs(error) > limit_db else None


def judge_filter_offset(label, tool_mv, ngspice_mv, floor_mv=OFFSET_LIMIT_MV, share=OFFSET_LIMIT_SHARE):
    """Offsets agree within floor_mv or share of the ngspice figure, whichever is larger."""
    if not (finite(tool_mv) and finite(ngspice_mv)):
        text = f"{label}: tool {tool_mv!r} and ngspice {ngspice_mv!r} cannot be compared"
        print(f"\n{text}")
        return text
    limit = max(floor_mv, share * abs(ngspice_mv))
    error = tool_mv - ngspice_mv
    text = (f"{label}: tool {tool_mv:.4f} mV, ngspice {ngspice_mv:.4f} mV, {error:+.4f} mV "
            f"against {limit:.3g} mV")
    print(f"\n{text}")
    return text if abs(error) > limit else None


def judge_halving(label, full_db, half_db, drop_db, tolerance_db=HALVING_TOLERANCE_DB):
    """None when halving the input lowers a harmonic by drop_db within tolerance_db, else the problem."""
    if not (finite(full_db) and finite(half_db)):
        text = f"{label}: {full_db!r} and {half_db!r} at half input cannot be compared"
        print(f"\n{text}")
        return text
    drop = full_db - half_db
    text = (f"{label}: {full_db:.2f} dB, {half_db:.2f} dB at half input, a drop of {drop:.2f} dB "
            f"against {drop_db:g} +- {tolerance_db:g} dB")
    print(f"\n{text}")
    if abs(drop - drop_db) > tolerance_db:
        return f"{text}, so ngspice does not resolve it"
    return None


# Hand figures from the tool

def thd_limit_from_harmonics(hd2_db, hd3_db, amplitude):
    """Amplitude (V peak) at which HD2, growing as A, and HD3, growing as A^2, from their values
    at amplitude, give sqrt(HD2^2 + HD3^2) = 1 %.

    With x = (A / amplitude)^2 this is hd3^2 x^2 + hd2^2 x = 1 %^2, solved in the form that
    stays exact when either harmonic is negligible.
    """
    if not all(finite(value) for value in (hd2_db, hd3_db, amplitude)) or amplitude <= 0:
        raise ValueError(f"HD2 {hd2_db!r} dB and HD3 {hd3_db!r} dB at {amplitude!r} V give no amplitude")
    hd2, hd3 = 10 ** (hd2_db / 20), 10 ** (hd3_db / 20)
    x = 2 * THD_AT_LIMIT ** 2 / (hd2 ** 2 + math.sqrt(hd2 ** 4 + 4 * hd3 ** 2 * THD_AT_LIMIT ** 2))
    return amplitude * math.sqrt(x)


def schematic_noise_model(corner, sizing=SIZING):
    """cowgm size's card, design, operating point and schematic filter at a corner, at the bias the benches get."""
    design, targets = size.read_sizing(sizing)
    corner_card = card_for(corner)
    _, _, _, point, _ = size.bias(corner_card, design, targets, corner.vdd)
    return corner_card, design, point, size.filter_at(corner_card, design, targets, point, extracted=False)


def tool_noise_density(noise_model, frequency):
    """cowgm size's output noise density in V/sqrt(Hz) at frequency.

    The tool gives the noise as an integral only, so this is its integral over one step of
    its own grid centred on frequency, divided by the step. Over 2 % either side, even a
    density falling as f^-4 reads under 0.5 % high.
    """
    corner_card, design, point, filter_ = noise_model
    ratio = 10 ** (1 / (2 * size.NOISE_POINTS_PER_DECADE))
    noise = size.output_noise(corner_card, design, point, filter_, (frequency / ratio, frequency * ratio))
    return math.sqrt(noise ** 2 / (frequency * (ratio - 1 / ratio)))


# Runs

@dataclass(frozen=True)
class FilterPoint:
    offset_mv: float
    block_na: float
    bias_na: float
    fc: float
    q: float


def run_filter_ac(corner, netlist, ibias, folder):
    deck = filter_deck(FILTER_AC_DECK, corner, netlist, ibias=f"{ibias:.6g}", points=AC_POINTS_PER_DECADE)
    output = spice.run(deck, folder, KIT, name="filter_ac")
    figures = spice.printed(output, ("offset_mv", "block_na", "bias_na"), f"gmc_lpf at {corner.name}")
    data = spice.table(Path(folder) / "filter_ac.txt", ["gain_db", "phase_deg"])
    fc, q = response_figures(data["scale"], data["gain_db"], data["phase_deg"])
    return FilterPoint(figures["offset_mv"], figures["block_na"], figures["bias_na"], fc, q)


@pytest.fixture(scope="module")
def filter_points(tmp_path_factory, lpf_netlist):
    """Operating point and ac sweep of the committed filter, one run a corner when first asked for."""
    found = {}

    def point(corner):
        if corner.name not in found:
            ibias = positive(predicted(corner), "ibias_a", corner.name)
            found[corner.name] = run_filter_ac(corner, lpf_netlist, ibias,
                                               tmp_path_factory.mktemp(f"filter_ac_{corner.process}"))
        return found[corner.name]

    return point


@pytest.fixture(scope="module")
def filter_noise(tmp_path_factory, lpf_netlist):
    corner = CORNERS["tt"]
    ibias = positive(predicted(corner), "ibias_a", corner.name)
    deck = filter_deck(FILTER_NOISE_DECK, corner, lpf_netlist, ibias=f"{ibias:.6g}",
                       points=NOISE_POINTS_PER_DECADE)
    output = spice.run(deck, tmp_path_factory.mktemp("filter_noise"), KIT, name="filter_noise")
    return spice.printed(output, ("onoise_uvrms",), f"gmc_lpf noise at {corner.name}")["onoise_uvrms"]


def run_designer_bench(bench, label, folder):
    """benches/run BENCH on the committed sizing at a corner label, as a designer runs it; what it printed."""
    command = [str(REPO / "benches" / "run"), bench, "--sizing", str(SIZING), "--corner", label, "--out", str(folder)]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        pytest.fail(f"benches/run {bench} on {SIZING} at {label} failed:\n{result.stderr}", pytrace=False)
    return result.stdout


@pytest.fixture(scope="module")
def bench_thd_limit(tmp_path_factory):
    """The thd bench's amplitude of 1 % THD in mV peak, on the committed schematic at tt."""
    output = run_designer_bench("thd", "tt", tmp_path_factory.mktemp("bench_thd"))
    return spice.printed(output, ("thd_limit_mvpk",), "benches/run thd at tt")["thd_limit_mvpk"]


@pytest.fixture(scope="module")
def bench_noise_density(tmp_path_factory):
    """The noise bench's output density in V/sqrt(Hz) at 10 kHz, on the committed schematic at tt."""
    corner = CORNERS["tt"]
    folder = tmp_path_factory.mktemp("bench_noise")
    run_designer_bench("noise", "tt", folder)
    data = spice.table(folder / f"noise_{corner.name}" / "noise_density.txt", ["onoise_spectrum"])
    return value_at(data["scale"], data["onoise_spectrum"], NOISE_DENSITY_HZ)


def run_filter_thd(corner, netlist, ibias, amplitude, frequency, folder):
    """Fundamental, HD2 and HD3 of vout over five periods after two of settling."""
    step = 1 / (frequency * STEPS_PER_PERIOD)
    start = SETTLE_PERIODS / frequency
    deck = filter_deck(FILTER_THD_DECK, corner, netlist, ibias=f"{ibias:.6g}", amplitude=f"{amplitude:.6g}",
                       frequency=f"{frequency:.6g}", step=f"{step:.6g}",
                       stop=f"{(SETTLE_PERIODS + ANALYSED_PERIODS) / frequency:.9g}",
                       start=f"{start - 10 * step:.9g}")
    spice.run(deck, folder, KIT, name="filter_thd")
    data = spice.table(Path(folder) / "filter_thd.txt", ["vout_ac"])
    return harmonics(data["scale"], data["vout_ac"], frequency, start, ANALYSED_PERIODS, STEPS_PER_PERIOD)


@pytest.fixture(scope="module")
def filter_harmonics(tmp_path_factory, lpf_netlist):
    """HD2 and HD3 in dB at the tool's test amplitude and at half of it, at tt."""
    corner = CORNERS["tt"]
    ibias = positive(predicted(corner), "ibias_a", corner.name)
    try:
        block = json.loads(PREDICTION.read_text())["block"]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        pytest.fail(f"{PREDICTION} gives no thd test point: {type(error).__name__} {error}", pytrace=False)
    amplitude = positive(block, "thd_test_vpp", PREDICTION) / 2
    frequency = positive(block, "thd_test_hz", PREDICTION)
    found = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {share: pool.submit(run_filter_thd, corner, lpf_netlist, ibias, amplitude * share, frequency,
                                   tmp_path_factory.mktemp(f"filter_thd_{name_of(share)}"))
                for share in (1.0, 0.5)}
        for share, job in jobs.items():
            fundamental, hd2, hd3 = job.result()
            print(f"\nvout at {amplitude * share * 1e3:g} mV peak, {frequency:g} Hz: fundamental "
                  f"{fundamental * 1e3:.4f} mV, HD2 {20 * math.log10(hd2):.2f} dB, HD3 {20 * math.log10(hd3):.2f} dB")
            found[share] = {2: 20 * math.log10(hd2), 3: 20 * math.log10(hd3)}
    return found


@pytest.fixture(scope="module")
def filter_mismatch(tmp_path_factory, lpf_netlist):
    corner = CORNERS["tt"]
    ibias = positive(predicted(corner), "ibias_a", corner.name)
    deck = filter_deck(FILTER_MISMATCH_DECK, corner, lpf_netlist, ibias=f"{ibias:.6g}", samples=MISMATCH_SAMPLES)
    output = spice.run(deck, tmp_path_factory.mktemp("filter_mismatch"), KIT, name="filter_mismatch")
    figures = spice.printed(output, ("samples_run", "mean_mv", "sigma_mv"), f"gmc_lpf mismatch at {corner.name}")
    assert figures["samples_run"] == MISMATCH_SAMPLES, f"ngspice ran {figures['samples_run']:g} samples"
    print(f"\noffset over {MISMATCH_SAMPLES} samples at {corner.name}: mean {figures['mean_mv']:.4f} mV, "
          f"sigma {figures['sigma_mv']:.4f} mV")
    return figures["sigma_mv"]


@pytest.fixture(scope="module")
def filter_fc_mismatch(tmp_path_factory, lpf_netlist):
    """3 sigma of the -3 dB frequency over the mismatch samples at tt, in % of its mean."""
    corner = CORNERS["tt"]
    ibias = positive(predicted(corner), "ibias_a", corner.name)
    deck = filter_deck(FILTER_FC_MISMATCH_DECK, corner, lpf_netlist, ibias=f"{ibias:.6g}",
                       samples=MISMATCH_SAMPLES, points=50)
    output = spice.run(deck, tmp_path_factory.mktemp("filter_fc_mismatch"), KIT, name="filter_fc_mismatch")
    figures = spice.printed(output, ("samples_run", "mean_hz", "sigma_hz"), f"gmc_lpf fc mismatch at {corner.name}")
    assert figures["samples_run"] == MISMATCH_SAMPLES, f"ngspice ran {figures['samples_run']:g} samples"
    print(f"\nfc over {MISMATCH_SAMPLES} samples at {corner.name}: mean {figures['mean_hz']:.2f} Hz, "
          f"sigma {figures['sigma_hz']:.3f} Hz")
    return 300 * figures["sigma_hz"] / figures["mean_hz"]


DEVICE_LINE = re.compile(r"^(X\S+ .* sky130_fd_pr__[np]fet_01v8 .*\bW=)([0-9.]+)(.*)$", re.I)


def with_diffusion(netlist, folder):
    """A copy of an LVS netlist whose transistors carry the schematic's diffusion geometry,
    the geometry that the card's junctions and so the sizer take."""
    lines, found = [], 0
    for line in Path(netlist).read_text().splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            area, perimeter = fit.diffusion(float(match.group(2)))
            line += f" ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"
            found += 1
        lines.append(line)
    assert found, f"{netlist}: no transistor lines to give diffusion geometry"
    path = Path(folder) / "with_diffusion.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def filter_mirror_pole(tmp_path_factory, lpf_netlist):
    """-3 dB point in Hz of the mirror node of one gmc_ota at the tool's tt tail current.

    The sizer counts the drain junctions on that node, so the netlist gets diffusion areas.
    """
    corner = CORNERS["tt"]
    tail = positive(predicted(corner), "tail_a", corner.name)
    folder = tmp_path_factory.mktemp("filter_mirror")
    netlist = with_diffusion(lpf_netlist, folder)
    deck = filter_deck(FILTER_MIRROR_DECK, corner, netlist, tail=f"{tail:.6g}", points=MIRROR_POINTS_PER_DECADE)
    output = spice.run(deck, folder, KIT, name="filter_mirror")
    servoed = spice.printed(output, ("tail_na",), f"gmc_ota mirror at {corner.name}")["tail_na"]
    assert servoed == pytest.approx(tail * 1e9, rel=1e-4), f"the tail carries {servoed:.5g} nA, not {tail * 1e9:.5g}"
    data = spice.table(folder / "filter_mirror.txt", ["impedance_db"])
    return pole_frequency(data["scale"], data["impedance_db"])


@dataclass(frozen=True)
class SizedFilter:
    problem: str = None     # why the sizing could not be simulated
    predicted_q: float = None
    fc: float = None
    q: float = None


def size_and_measure(q, folder):
    """cowgm size and cowgm netlist at Q, then the ac sweep of that netlist at tt."""
    corner = CORNERS["tt"]
    folder.mkdir(parents=True, exist_ok=True)
    commands = [
        ("size", "--q", f"{q:g}", "--out", str(folder)),
        ("netlist", str(folder / "sizing.json"), "--out", str(folder / "gmc_lpf.spice")),
    ]
    for arguments in commands:
        result = subprocess.run([sys.executable, "-m", "cowgm", *arguments], cwd=REPO, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
        if result.returncode != 0:
            said = (result.stderr.strip() or result.stdout.strip() or "no message").splitlines()[-1]
            return SizedFilter(problem=f"cowgm {arguments[0]} at Q {q:g} exits {result.returncode}: {said}")
    # a run that cannot be measured becomes the case's problem, so the other Q values still run
    try:
        figures = predicted(corner, folder / "prediction.json")
        ibias = positive(figures, "ibias_a", folder / "prediction.json")
        point = run_filter_ac(corner, folder / "gmc_lpf.spice", ibias, folder / "ac")
    except (CowgmError, ValueError, pytest.fail.Exception) as error:
        return SizedFilter(problem=f"gmc_lpf sized at Q {q:g} cannot be measured: {error}")
    return SizedFilter(predicted_q=figures.get("q"), fc=point.fc, q=point.q)


@pytest.fixture(scope="module")
def sized_filters(tmp_path_factory):
    folder = tmp_path_factory.mktemp("filter_sized")
    with ThreadPoolExecutor(max_workers=len(SIZED_Q)) as pool:
        jobs = {q: pool.submit(size_and_measure, q, folder / f"q{name_of(q)}") for q in SIZED_Q}
        return {q: job.result() for q, job in jobs.items()}


# Filter measurements and judges

def second_order(f0, q, points_per_decade=AC_POINTS_PER_DECADE):
    """Gain in dB and continuous phase in degrees of an ideal low-pass, 1 Hz to 100 kHz."""
    frequency = np.logspace(0, 5, 5 * points_per_decade + 1)
    s = 1j * frequency / f0
    response = 1 / (s ** 2 + s / q + 1)
    return list(frequency), list(20 * np.log10(np.abs(response))), list(np.degrees(np.unwrap(np.angle(response))))


@pytest.mark.parametrize("q", [0.5, 0.707, 5.0])
def test_filter_response_figures_of_second_order(q):
    frequency, gain_db, phase_deg = second_order(1020.0, q)
    fc, measured_q = response_figures(frequency, gain_db, phase_deg)
    shape = 1 - 1 / (2 * q ** 2)
    assert fc == pytest.approx(1020.0 * math.sqrt(shape + math.sqrt(shape ** 2 + 1)), rel=1e-3)
    assert measured_q == pytest.approx(q, rel=1e-3)


def test_filter_response_reference_is_taken_at_10_hz():
    frequency, gain_db, phase_deg = second_order(1e3, 0.707)
    fc, q = response_figures(frequency, [gain - 6.0 for gain in gain_db], phase_deg)
    assert fc == pytest.approx(1e3, rel=1e-3)
    assert q == pytest.approx(0.707, rel=1e-3)


def test_filter_response_refuses_garbled_sweep():
    frequency, gain_db, phase_deg = second_order(1e3, 0.707)
    above = next(index for index, value in enumerate(frequency) if value > 11)
    with pytest.raises(ValueError, match="does not hold 10 Hz"):
        response_figures(frequency[above:], gain_db[above:], phase_deg[above:])
    with pytest.raises(ValueError, match="never falls"):
        response_figures(frequency, [0.0] * len(frequency), phase_deg)
    with pytest.raises(ValueError, match="never falls"):
        response_figures(frequency, gain_db, [0.0] * len(frequency))
    with pytest.raises(ValueError, match="finite"):
        response_figures(frequency, gain_db[:-1] + [math.nan], phase_deg)
    with pytest.raises(ValueError, match="rise"):
        response_figures(frequency[::-1], gain_db, phase_deg)
    with pytest.raises(ValueError, match="columns of its length"):
        response_figures(frequency, gain_db[:-1], phase_deg)


def test_filter_pole_frequency_of_single_pole():
    frequency = list(np.logspace(2, 7, 501))
    impedance_db = [140 - 10 * math.log10(1 + (f / 7e4) ** 2) for f in frequency]
    assert pole_frequency(frequency, impedance_db) == pytest.approx(7e4, rel=1e-3)
    with pytest.raises(ValueError, match="never falls"):
        pole_frequency(frequency[:200], impedance_db[:200])


def synthetic_record(hd2, hd3, frequency=100.0, amplitude=0.01, stop=0.07):
    """A sine with its second and third harmonics, on uneven steps near 1/1000 period."""
    generator = np.random.default_rng(7)
    steps = (1 + 0.3 * generator.random(int(stop * frequency * 1100))) / (1000 * frequency)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    phase = 2 * np.pi * frequency * time
    values = 1e-4 + amplitude * (np.sin(phase) + hd2 * np.cos(2 * phase + 0.3) + hd3 * np.sin(3 * phase - 1.1))
    return time, values


def test_filter_harmonics_of_synthetic_record():
    hd2, hd3 = 10 ** (-80 / 20), 10 ** (-106 / 20)
    time, values = synthetic_record(hd2, hd3)
    fundamental, found_hd2, found_hd3 = harmonics(time, values, 100.0, 0.02, 5, 1000)
    assert fundamental == pytest.approx(0.01, rel=1e-6)
    assert 20 * math.log10(found_hd2) == pytest.approx(-80, abs=0.05)
    assert 20 * math.log10(found_hd3) == pytest.approx(-106, abs=0.05)


def test_filter_harmonics_refuses_short_or_garbled_record():
    time, values = synthetic_record(1e-4, 1e-5)
    with pytest.raises(ValueError, match="does not cover"):
        harmonics(time[time < 0.065], values[time < 0.065], 100.0, 0.02, 5, 1000)
    with pytest.raises(ValueError, match="does not cover"):
        harmonics(time[time > 0.021], values[time > 0.021], 100.0, 0.02, 5, 1000)
    coarse = np.append(np.arange(0, len(time) - 1, 4), len(time) - 1)
    with pytest.raises(ValueError, match="too few"):
        harmonics(time[coarse], values[coarse], 100.0, 0.02, 5, 1000)
    with pytest.raises(ValueError, match="rise"):
        harmonics(time[::-1], values, 100.0, 0.02, 5, 1000)
    garbled = values.copy()
    garbled[3000] = np.nan
    with pytest.raises(ValueError, match="finite"):
        harmonics(time, garbled, 100.0, 0.02, 5, 1000)
    with pytest.raises(ValueError, match="no fundamental"):
        harmonics(time, np.zeros_like(values), 100.0, 0.02, 5, 1000)


@pytest.mark.parametrize("hd2_db, hd3_db, limit", [(-60.0, -200.0, 0.1), (-200.0, -60.0, math.sqrt(10) * 0.01)],
                         ids=["hd2", "hd3"])
def test_thd_limit_from_either_harmonic(hd2_db, hd3_db, limit):
    assert thd_limit_from_harmonics(hd2_db, hd3_db, 0.01) == pytest.approx(limit, rel=1e-9)


@pytest.mark.parametrize("hd2_db, hd3_db", [(-80.0, -100.0), (-100.0, -80.0)], ids=["hd2_larger", "hd3_larger"])
def test_thd_limit_from_both_harmonics(hd2_db, hd3_db):
    amplitude = thd_limit_from_harmonics(hd2_db, hd3_db, 0.01)
    growth = amplitude / 0.01
    thd = math.hypot(10 ** (hd2_db / 20) * growth, 10 ** (hd3_db / 20) * growth ** 2)
    assert thd == pytest.approx(THD_AT_LIMIT, rel=1e-9)


@pytest.mark.parametrize("hd2_db, hd3_db, amplitude", [(None, -100.0, 0.01), (-80.0, math.nan, 0.01),
                                                       (-80.0, -100.0, 0.0), (-80.0, "-100", 0.01)],
                         ids=["missing", "nan", "no_amplitude", "text"])
def test_thd_limit_refuses_garbled_harmonics(hd2_db, hd3_db, amplitude):
    with pytest.raises(ValueError, match="give no amplitude"):
        thd_limit_from_harmonics(hd2_db, hd3_db, amplitude)


def test_tool_noise_density_is_the_integrand():
    noise_model = schematic_noise_model(CORNERS["tt"])
    low, high = 2e3, 20e3
    frequency = np.logspace(math.log10(low), math.log10(high), 201)
    densities = [tool_noise_density(noise_model, value) ** 2 for value in frequency]
    whole = size.output_noise(*noise_model, (low, high)) ** 2
    assert np.trapezoid(densities, frequency) == pytest.approx(whole, rel=0.005)


@pytest.mark.parametrize("limit", sorted({FC_LIMIT, Q_LIMIT, NOISE_LIMIT, SUPPLY_LIMIT, SIGMA_LIMIT,
                                          MIRROR_POLE_LIMIT, THD_AMPLITUDE_LIMIT, NOISE_DENSITY_LIMIT}))
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_filter_judge_at_limit(limit, sign):
    reference = 1000.0
    assert judge_filter("figure", reference * (1 + sign * limit * 0.99), reference, limit) is None
    problem = judge_filter("figure", reference * (1 + sign * limit * 1.01), reference, limit)
    assert problem and problem.startswith("figure:") and f"{limit * 100:g} %" in problem


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_filter_judge_db_at_limit(sign):
    assert judge_filter_db("HD3", -106.4 + sign * 2.99, -106.4, HARMONIC_LIMIT_DB) is None
    assert "3 dB" in judge_filter_db("HD3", -106.4 + sign * 3.01, -106.4, HARMONIC_LIMIT_DB)


@pytest.mark.parametrize("ngspice_mv, limit_mv", [(0.163, 0.3), (-0.163, 0.3), (2.0, 0.6), (-2.0, 0.6)],
                         ids=["floor", "floor-negative", "share", "share-negative"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_filter_judge_offset_at_limit(ngspice_mv, limit_mv, sign):
    assert judge_filter_offset("offset", ngspice_mv + sign * limit_mv * 0.99, ngspice_mv) is None
    assert judge_filter_offset("offset", ngspice_mv + sign * limit_mv * 1.01, ngspice_mv) is not None


@pytest.mark.parametrize("drop_db", [6.0, 12.0])
@pytest.mark.parametrize("sign", [1, -1], ids=["more", "less"])
def test_filter_judge_halving_at_limit(drop_db, sign):
    full = -80.0
    assert judge_halving("HD", full, full - drop_db - sign * HALVING_TOLERANCE_DB * 0.99, drop_db) is None
    problem = judge_halving("HD", full, full - drop_db - sign * HALVING_TOLERANCE_DB * 1.01, drop_db)
    assert problem and "does not resolve" in problem


@pytest.mark.parametrize("tool, ngspice", [(None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, math.inf),
                                           ("1", 1.0), (True, 1.0)])
def test_filter_judges_refuse_missing_figure(tool, ngspice):
    assert "cannot be compared" in judge_filter("figure", tool, ngspice, FC_LIMIT)
    assert "cannot be compared" in judge_filter_db("figure", tool, ngspice, HARMONIC_LIMIT_DB)
    assert "cannot be compared" in judge_filter_offset("figure", tool, ngspice)
    assert "cannot be compared" in judge_halving("figure", tool, ngspice, 6.0)


def test_filter_prediction_must_exist_and_hold_the_corner(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run cowgm size"):
        predicted(CORNERS["tt"], tmp_path / "prediction.json")
    path = tmp_path / "prediction.json"
    for text in ("{\"corners\": {", "{\"corners\": {\"tt_27C_1v80_res-typ_cap-typ\": 5}}",
                 "{\"corners\": {\"ss_85C_1v62_res-high_cap-high\": {\"ibias_a\": 7e-9}}}"):
        path.write_text(text)
        with pytest.raises(pytest.fail.Exception, match="has no figures for tt_27C_1v80_res-typ_cap-typ"):
            predicted(CORNERS["tt"], path)


@pytest.mark.parametrize("value", [None, 0.0, -5e-9, math.nan, "5e-9", True])
def test_filter_bias_must_be_positive(value):
    with pytest.raises(pytest.fail.Exception, match="not a positive number"):
        positive({"ibias_a": value}, "ibias_a", "sample")


def test_filter_decks_take_every_value():
    netlist = REPO / "netlist" / "gmc_lpf.spice"
    decks = {
        FILTER_AC_DECK: {"ibias": "5e-09", "points": 100},
        FILTER_NOISE_DECK: {"ibias": "5e-09", "points": 50},
        FILTER_THD_DECK: {"ibias": "5e-09", "amplitude": "0.01", "frequency": "100", "step": "1e-05",
                          "stop": "0.07", "start": "0.0199"},
        FILTER_MISMATCH_DECK: {"ibias": "5e-09", "samples": 40},
        FILTER_MIRROR_DECK: {"tail": "5e-09", "points": 100},
    }
    for template, values in decks.items():
        deck = filter_deck(template, FF_HOT, netlist, **values)
        assert deck.startswith("against_ngspice: "), template.name
        assert ".option gmin=1e-15" in deck and "set num_threads=1" in deck, template.name
        assert f".include {netlist}" in deck and ".temp 85" in deck, template.name
    deck = filter_deck(FILTER_AC_DECK, FF_HOT, netlist, **decks[FILTER_AC_DECK])
    assert "xdut vdd 0 vin vout ibias gmc_lpf" in deck and "vin vin 0 0.99 ac 1" in deck


# Filter cases

# The schematic has no extracted capacitance, so it is held to the tool's schematic figures.
@pytest.mark.parametrize("process", ["tt", "ss"])
@pytest.mark.parametrize("figure, key, limit", [("fc", "fc_schematic_hz", FC_LIMIT), ("q", "q_schematic", Q_LIMIT)],
                         ids=["fc", "q"])
def test_filter_response(process, figure, key, limit, filter_points):
    corner = CORNERS[process]
    measured = getattr(filter_points(corner), figure)
    judge_case(f"against_ngspice_filter_{figure}_{process}",
               judge_filter(f"gmc_lpf {figure} at {process}", predicted(corner).get(key), measured, limit))


def test_filter_noise(filter_noise):
    figures = predicted(CORNERS["tt"])
    judge_case("against_ngspice_filter_noise_tt",
               judge_filter("gmc_lpf output noise 1 Hz to 10 kHz in uVrms, tt", figures.get("onoise_uvrms"),
                            filter_noise, NOISE_LIMIT))


def test_filter_thd_limit(bench_thd_limit):
    figures = predicted(CORNERS["tt"])
    try:
        amplitude = positive(json.loads(PREDICTION.read_text())["block"], "thd_test_vpp", PREDICTION) / 2
        tool = 1e3 * thd_limit_from_harmonics(figures.get("hd2_db"), figures.get("hd3_db"), amplitude)
    except (OSError, json.JSONDecodeError, KeyError, ValueError) as error:
        pytest.fail(f"{PREDICTION} gives no amplitude of 1 % THD: {type(error).__name__} {error}", pytrace=False)
    judge_case("against_ngspice_filter_thd_limit_tt",
               judge_filter("gmc_lpf amplitude of 1 % THD in mV peak, tt", tool, bench_thd_limit, THD_AMPLITUDE_LIMIT))


def test_filter_noise_density(bench_noise_density):
    tool = tool_noise_density(schematic_noise_model(CORNERS["tt"]), NOISE_DENSITY_HZ)
    judge_case("against_ngspice_filter_noise_density_tt",
               judge_filter("gmc_lpf output noise density at 10 kHz in nV/sqrt(Hz), tt", 1e9 * tool,
                            1e9 * bench_noise_density, NOISE_DENSITY_LIMIT))


@pytest.mark.parametrize("order", [2, 3])
def test_filter_harmonic(order, filter_harmonics):
    figures = predicted(CORNERS["tt"])
    full, half = filter_harmonics[1.0][order], filter_harmonics[0.5][order]
    problems = [
        judge_halving(f"gmc_lpf HD{order} halving, tt", full, half, 6.0 * (order - 1)),
        judge_filter_db(f"gmc_lpf HD{order}, tt", figures.get(f"hd{order}_db"), full, HARMONIC_LIMIT_DB),
    ]
    judge_case(f"against_ngspice_filter_hd{order}_tt", "; ".join(filter(None, problems)) or None)


@pytest.mark.parametrize("q", SIZED_Q, ids=[f"q{name_of(q)}" for q in SIZED_Q])
def test_filter_sized_q(q, sized_filters):
    sized = sized_filters[q]
    if sized.problem:
        problem = sized.problem
    else:
        print(f"\ngmc_lpf sized at Q {q:g}: ngspice fc {sized.fc:.5g} Hz at tt, the tool predicts Q "
              f"{sized.predicted_q!r}")
        problem = judge_filter(f"gmc_lpf sized at Q {q:g}, Q at tt", q, sized.q, Q_LIMIT, name="asked")
    judge_case(f"against_ngspice_filter_sized_q{name_of(q)}", problem)


def test_filter_supply_current(filter_points):
    corner = CORNERS["tt"]
    point = filter_points(corner)
    print(f"\ngmc_lpf at tt: vdd {point.block_na:.4f} nA, bias {point.bias_na:.4f} nA")
    judge_case("against_ngspice_filter_supply_tt",
               judge_filter("gmc_lpf vdd plus bias current in nA, tt", predicted(corner).get("itotal_na"),
                            point.block_na + point.bias_na, SUPPLY_LIMIT))


def run_op_bench(corner, netlist, folder):
    """benches/run op on a netlist at a corner, started as signoff starts it, with a header of the corner's models."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.spice"
    header.write_text(corner.header(KIT) + f"\n.param vdd={corner.vdd:g}\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(folder / "op"), "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_PROCESS": corner.process,
                        "SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_VDD": f"{corner.vdd:g}",
                        "SIGNOFF_RES": corner.res, "SIGNOFF_CAP": corner.cap})
    result = subprocess.run([str(REPO / "benches" / "run"), "op"], cwd=REPO, env=environment, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        pytest.fail(f"benches/run op at {corner.name} failed:\n{result.stderr}", pytrace=False)
    return spice.printed(result.stdout, ("itotal_na",), f"benches/run op at {corner.name}")["itotal_na"]


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_filter_supply_current_against_op_bench(process, lpf_netlist, tmp_path):
    corner = CORNERS[process]
    measured = run_op_bench(corner, lpf_netlist, tmp_path)
    print(f"\nop bench on the schematic at {process}: {measured:.4f} nA")
    judge_case(f"against_ngspice_filter_supply_op_{process}",
               judge_filter(f"gmc_lpf supply current in nA from the op bench, {process}",
                            predicted(corner).get("itotal_na"), measured, SUPPLY_LIMIT))


@pytest.mark.parametrize("label", ["tt", "ff_hot"])
def test_filter_systematic_offset(label, filter_points):
    corner = {"tt": CORNERS["tt"], "ff_hot": FF_HOT}[label]
    point = filter_points(corner)
    judge_case(f"against_ngspice_filter_offset_{label}",
               judge_filter_offset(f"gmc_lpf vout - vin, {corner.name}",
                                   predicted(corner).get("offset_systematic_mv"), point.offset_mv))


def test_filter_offset_sigma(filter_mismatch):
    judge_case("against_ngspice_filter_offset_sigma_tt",
               judge_filter(f"gmc_lpf offset sigma in mV over {MISMATCH_SAMPLES} samples, tt",
                            predicted(CORNERS["tt"]).get("offset_sigma_mv"), filter_mismatch, SIGMA_LIMIT))


def test_filter_fc_mismatch(filter_fc_mismatch):
    judge_case("against_ngspice_filter_fc_mismatch_tt",
               judge_filter(f"gmc_lpf 3 sigma of fc in % over {MISMATCH_SAMPLES} samples, tt",
                            predicted(CORNERS["tt"]).get("fc_mismatch_3sigma_pct"), filter_fc_mismatch,
                            FC_SPREAD_LIMIT))


def test_filter_mirror_pole(filter_mirror_pole):
    figures = predicted(CORNERS["tt"])
    try:
        target_fc = json.loads(SIZING.read_text())["targets"]["fc_hz"]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        pytest.fail(f"{SIZING} gives no target fc: {type(error).__name__} {error}", pytrace=False)
    ratio = figures.get("mirror_pole_over_fc")
    tool = ratio * target_fc if finite(ratio) and finite(target_fc) else None
    judge_case("against_ngspice_filter_mirror_pole_tt",
               judge_filter("gmc_ota mirror pole in Hz at the tool's tail current, tt", tool, filter_mirror_pole,
                            MIRROR_POLE_LIMIT))


# The 10 kHz block is the one the supply current row binds, so its prediction is held to the
# op bench on its own schematic as well.
TEN_KHZ = REPO / "design" / "gmc_lpf_10khz"


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_ten_khz_supply_current_against_op_bench(process, tmp_path):
    corner = CORNERS[process]
    command = [str(REPO / "benches" / "run"), "op", "--sizing", str(TEN_KHZ / "sizing.json"), "--corner", process,
               "--out", str(tmp_path)]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        pytest.fail(f"benches/run op on {TEN_KHZ} at {process} failed:\n{result.stderr}", pytrace=False)
    measured = spice.printed(result.stdout, ("itotal_na",), f"benches/run op at {process}")["itotal_na"]
    print(f"\ngmc_lpf_10khz op bench on the schematic at {process}: {measured:.4f} nA")
    judge_case(f"against_ngspice_ten_khz_supply_op_{process}",
               judge_filter(f"gmc_lpf_10khz supply current in nA from the op bench, {process}",
                            predicted(corner, TEN_KHZ / "prediction.json").get("itotal_na"), measured,
                            SUPPLY_LIMIT))
