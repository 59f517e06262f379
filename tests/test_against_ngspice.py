import math
import re
from dataclasses import dataclass
from string import Template

import pytest

from conftest import REPO, SIZING, judge_case
from cowgm import CowgmError, card, model, sizes, spice
from cowgm.corner import PARAMETER_FILE, Corner
from cowgm.kit import DEVICE_LIMITS, kit_path

KIT = "sky130A"
MODELS = REPO / "build" / "models"
DEVICE_DECK = REPO / "tests" / "cases" / "against_ngspice_device.sp"
PAIR_DECK = REPO / "tests" / "cases" / "against_ngspice_pair.spice"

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
    deck = Template(DEVICE_DECK.read_text()).substitute(
        corner=corner.name,
        header=corner.header(KIT),
        options=spice.OPTIONS,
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
    tail = sizes.load(SIZING).devices["tail"]
    deck = Template(PAIR_DECK.read_text()).substitute(
        corner=corner.name,
        header=corner.header(KIT),
        options=spice.OPTIONS,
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
        pair = sizes.load(SIZING).devices["pair"]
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
                                          CURRENT_LIMIT, MIM_LIMIT, PAIR_LIMIT}))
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
    assert values["sw_cap_mim_ca"] == pytest.approx(2.23e-15, rel=1e-12)
    assert values["sw_cap_mim_dw"] == pytest.approx(5.5e-08, rel=1e-12)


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
    assert slope_at_zero(vd, iout) == pytest.approx(model.pair_transconductance(0.7, 2e-9, vt), rel=1e-3)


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
