import math
import os
import re
from pathlib import Path
from string import Template

import numpy as np
import pytest

from conftest import REPO, judge_case
from cowgm import CowgmError, card, kit as kits, spice
from cowgm.corner import Corner

KIT = "sky130A"
# The cards of `make models`, or another folder of cards named by COWGM_MODELS
MODELS = Path(os.environ.get("COWGM_MODELS") or REPO / "build" / "models")
CASES = REPO / "tests" / "cases"
PNP_DECK = CASES / "card_pnp_veb.sp"
RESISTOR_DECK = CASES / "card_resistor.sp"
MISMATCH_DECK = CASES / "card_mismatch.sp"
TEMPERATURE_DECK = CASES / "res_xhigh_po_temperature.sp"

CORNERS = {
    "tt": Corner("tt", 27, 1.8),
    "ss": Corner("ss", 85, 1.62, "high", "high"),
    "ff": Corner("ff", -40, 1.98, "low", "low"),
}

# Limits
VEB_LIMIT_MV = 2.0
RESISTANCE_LIMIT = 0.01
SIGMA_LIMIT = 0.15
TEMPERATURE_LIMIT = 0.001

# Points the fit never ran: Q2 of the PTAT reference at 0.525 nA a unit, between two of the
# sweep's currents, and a chain of segments of a length other than the fit's 20 and 100 um
PNP_UNITS = 8
PNP_CURRENT = 4.2e-9
SEGMENTS = 5
SEGMENT_LENGTH = 73.0
SEGMENT_CURRENT = 1e-8

# Mismatch samples, each unit its own draw of one seeded run. 400 samples put the
# sample sigma within about 3.5 % of the true one, a quarter of SIGMA_LIMIT.
SAMPLES = 400
SEED = 1
SIGMA_PNP_CURRENT = 0.625e-9
SIGMA_SEGMENT_LENGTH = 20.0

TEMPERATURES = (-40, 27, 85)
TEMPERATURE_LENGTH = 100.0
TEMPERATURE_LINE = re.compile(r"^resistance at (-?\d+) C = (\S+)\s*$")


def corner_deck(template, corner, **values):
    return Template(Path(template).read_text()).substitute(
        corner=corner.name, header=corner.header(KIT), options=spice.OPTIONS, **values)


def entry_for(corner, name):
    """The pnp or resistor entry of the corner's card."""
    try:
        return getattr(card.for_corner(corner, MODELS), name)
    except CowgmError as error:
        pytest.fail(f"{error}; run `make models` to fit the cards", pytrace=False)


# Judging

def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def judge_difference(label, card_value, reference, limit, unit, scale):
    """None when |card - reference| is within limit, in unit after multiplying by scale."""
    if not (finite(card_value) and finite(reference)):
        return f"{label}: card {card_value!r} and ngspice {reference!r} cannot be compared"
    difference = (card_value - reference) * scale
    if abs(difference) > limit:
        return (f"{label}: card {card_value * scale:.4f} {unit}, ngspice {reference * scale:.4f} {unit}, "
                f"{difference:+.3f} {unit} against {limit:g} {unit}")
    return None


def judge_ratio(label, card_value, reference, limit):
    """None when card / reference - 1 is within limit."""
    if not (finite(card_value) and finite(reference)) or card_value <= 0 or reference <= 0:
        return f"{label}: card {card_value!r} and ngspice {reference!r} cannot be compared"
    error = card_value / reference - 1
    if abs(error) > limit:
        return (f"{label}: card {card_value:.5g}, ngspice {reference:.5g}, {error * 100:+.2f} % "
                f"against {limit * 100:g} %")
    return None


def sample_sigma(values, where):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"{where}: {len(values)} samples, or one that is not a number")
    return float(np.std(values, ddof=1))


def temperature_resistances(output):
    """{temperature: resistance} from the deck's echo lines, every temperature exactly once."""
    found = {}
    for line in output.splitlines():
        match = TEMPERATURE_LINE.match(line.strip())
        if not match:
            continue
        temperature = int(match.group(1))
        if temperature in found:
            raise ValueError(f"the deck printed {temperature} C twice")
        try:
            found[temperature] = float(match.group(2))
        except ValueError:
            raise ValueError(f"cannot read {line.strip()!r}") from None
    if sorted(found) != sorted(TEMPERATURES):
        raise ValueError(f"the deck printed {sorted(found)} C, not {list(TEMPERATURES)} C")
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise ValueError(f"the deck printed resistances {found} that are not all positive")
    return found


def spread(values):
    """Largest over smallest, less one."""
    return max(values) / min(values) - 1


# Judges and readers

@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_judge_difference_at_limit(sign):
    reference = 0.5
    assert judge_difference("veb", reference + sign * 1.99e-3, reference, VEB_LIMIT_MV, "mV", 1e3) is None
    problem = judge_difference("veb", reference + sign * 2.01e-3, reference, VEB_LIMIT_MV, "mV", 1e3)
    assert problem and problem.startswith("veb:") and "against 2 mV" in problem


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_judge_ratio_at_limit(sign):
    assert judge_ratio("r", 1e6 * (1 + sign * 0.0099), 1e6, RESISTANCE_LIMIT) is None
    assert "against 1 %" in judge_ratio("r", 1e6 * (1 + sign * 0.0101), 1e6, RESISTANCE_LIMIT)


@pytest.mark.parametrize("card_value, reference", [(None, 1.0), (1.0, math.nan), ("1", 1.0), (True, 1.0),
                                                   (1.0, math.inf)])
def test_judges_refuse_missing_figure(card_value, reference):
    assert "cannot be compared" in judge_difference("veb", card_value, reference, 2.0, "mV", 1e3)
    assert "cannot be compared" in judge_ratio("r", card_value, reference, 0.01)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan]])
def test_sample_sigma_refuses_too_few_or_garbled(values):
    with pytest.raises(ValueError):
        sample_sigma(values, "sample")


def test_card_without_entry_asks_for_models(tmp_path, monkeypatch):
    monkeypatch.setitem(globals(), "MODELS", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="make models"):
        entry_for(CORNERS["tt"], "pnp")


def echo(pairs):
    return "\n".join(f"resistance at {temperature} C = {value}" for temperature, value in pairs)


def test_temperature_resistances_read_every_temperature():
    output = "Doing analysis at TEMP = -40\n" + echo([(-40, 737375), (27, 737381), (85, 737365)])
    assert temperature_resistances(output) == {-40: 737375.0, 27: 737381.0, 85: 737365.0}


@pytest.mark.parametrize("output, problem", [
    (echo([(-40, 737375), (27, 737381)]), "not"),
    (echo([(-40, 737375), (27, 737381), (85, 737365), (85, 737365)]), "twice"),
    (echo([(-40, 737375), (27, "7.3e+O5"), (85, 737365)]), "cannot read"),
    (echo([(-40, 737375), (27, -1), (85, 737365)]), "not all positive"),
    ("", "not"),
])
def test_temperature_resistances_refuse_garbled_output(output, problem):
    with pytest.raises(ValueError, match=problem):
        temperature_resistances(output)


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 0, 2), (2, 1, 0)])
@pytest.mark.parametrize("top, kept", [(1.000999, True), (1.001001, False)])
def test_spread_takes_largest_over_smallest(order, top, kept):
    values = [(1.0, top, 1.0005)[index] for index in order]
    assert spread(values) == pytest.approx(top - 1, rel=1e-9, abs=0)
    assert (spread(values) <= TEMPERATURE_LIMIT) == kept


# pnp

@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_pnp_veb_of_eight_units(process, tmp_path):
    corner = CORNERS[process]
    expected = entry_for(corner, "pnp").veb(PNP_CURRENT, PNP_UNITS)
    units = "\n".join(f"xq{unit} 0 0 e {kits.PNP}" for unit in range(1, PNP_UNITS + 1))
    deck = corner_deck(PNP_DECK, corner, units=PNP_UNITS, current=f"{PNP_CURRENT:g}", units_lines=units)
    output = spice.run(deck, tmp_path, KIT, name="pnp")
    simulated = spice.printed(output, ("veb_op",), f"pnp at {corner.name}")["veb_op"]
    label = f"VEB of {PNP_UNITS} pnp units at {PNP_CURRENT * 1e9:g} nA, {corner.name}"
    print(f"\n{label}: card {expected * 1e3:.3f} mV, ngspice {simulated * 1e3:.3f} mV")
    judge_case(f"card_pnp_veb_{process}", judge_difference(label, expected, simulated, VEB_LIMIT_MV, "mV", 1e3))


def mismatch_samples(corner, cell, lines, probes, current, folder):
    deck = corner_deck(MISMATCH_DECK, corner, samples=SAMPLES, cell=cell, current=f"{current:g}",
                       seed=SEED, unit_lines="\n".join(lines), probes=" ".join(probes))
    output = spice.run(deck, folder, KIT, name="mismatch")
    values = spice.printed(output, tuple(probes), f"{cell} mismatch at {corner.name}")
    return [values[probe] for probe in probes]


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_pnp_veb_sigma(process, tmp_path):
    corner = CORNERS[process]
    expected = entry_for(corner, "pnp").veb_sigma(SIGMA_PNP_CURRENT)
    lines, probes = [], []
    for unit in range(1, SAMPLES + 1):
        lines += [f"i{unit} 0 e{unit} {SIGMA_PNP_CURRENT:g}", f"xq{unit} 0 0 e{unit} {kits.PNP}"]
        probes.append(f"v(e{unit})")
    simulated = sample_sigma(mismatch_samples(corner, kits.PNP, lines, probes, SIGMA_PNP_CURRENT, tmp_path),
                             f"pnp mismatch at {corner.name}")
    label = f"sigma of one pnp unit's VEB at {SIGMA_PNP_CURRENT * 1e9:g} nA, {corner.name}"
    print(f"\n{label}: card {expected * 1e6:.2f} uV, ngspice {simulated * 1e6:.2f} uV over {SAMPLES} units")
    judge_case(f"card_pnp_sigma_{process}", judge_ratio(label, expected, simulated, SIGMA_LIMIT))


# xhigh_po resistor

@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_resistance_of_segments(process, tmp_path):
    corner = CORNERS[process]
    expected = entry_for(corner, "resistor").resistance(SEGMENT_LENGTH, SEGMENTS)
    segments = "\n".join(f"xr{index} n{index - 1} {f'n{index}' if index < SEGMENTS else '0'} 0 "
                         f"{kits.XHIGH_PO_0P35} l={SEGMENT_LENGTH:g}" for index in range(1, SEGMENTS + 1))
    deck = corner_deck(RESISTOR_DECK, corner, segments=SEGMENTS, length=f"{SEGMENT_LENGTH:g}",
                       current=f"{SEGMENT_CURRENT:g}", segment_lines=segments)
    output = spice.run(deck, tmp_path, KIT, name="resistor")
    simulated = spice.printed(output, ("resistance_op",), f"resistor at {corner.name}")["resistance_op"]
    label = f"{SEGMENTS} segments of {SEGMENT_LENGTH:g} um, {corner.name}"
    print(f"\n{label}: card {expected:.6g} ohm, ngspice {simulated:.6g} ohm")
    judge_case(f"card_resistance_{process}", judge_ratio(label, expected, simulated, RESISTANCE_LIMIT))


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_resistor_sigma(process, tmp_path):
    corner = CORNERS[process]
    expected = entry_for(corner, "resistor").sigma_relative(SIGMA_SEGMENT_LENGTH)
    lines, probes = [], []
    for unit in range(1, SAMPLES + 1):
        lines += [f"i{unit} 0 t{unit} {SEGMENT_CURRENT:g}",
                  f"xr{unit} t{unit} 0 0 {kits.XHIGH_PO_0P35} l={SIGMA_SEGMENT_LENGTH:g}"]
        probes.append(f"v(t{unit})")
    voltages = mismatch_samples(corner, kits.XHIGH_PO_0P35, lines, probes, SEGMENT_CURRENT, tmp_path)
    simulated = sample_sigma(voltages, f"resistor mismatch at {corner.name}") / float(np.mean(voltages))
    label = f"relative sigma of one {SIGMA_SEGMENT_LENGTH:g} um segment, {corner.name}"
    print(f"\n{label}: card {expected * 100:.3f} %, ngspice {simulated * 100:.3f} % over {SAMPLES} segments")
    judge_case(f"card_resistor_sigma_{process}", judge_ratio(label, expected, simulated, SIGMA_LIMIT))


def test_resistor_body_takes_no_temperature_coefficient(tmp_path):
    corner = CORNERS["tt"]
    deck = corner_deck(TEMPERATURE_DECK, corner, length=f"{TEMPERATURE_LENGTH:g}", current=f"{SEGMENT_CURRENT:g}")
    resistances = temperature_resistances(spice.run(deck, tmp_path, KIT, name="temperature"))
    tc1, tc2, tnom = kits.xhigh_po_body_temperature_coefficients(KIT, 2000.0)
    declared = {temperature: 1 + tc1 * (temperature - tnom) + tc2 * (temperature - tnom) ** 2
                for temperature in TEMPERATURES}
    for temperature in TEMPERATURES:
        print(f"\n{TEMPERATURE_LENGTH:g} um at {temperature} C: {resistances[temperature]:.6g} ohm in ngspice, "
              f"{declared[temperature] / declared[27] * resistances[27]:.6g} ohm by the body's declared tc1 and tc2")
    assert spread(resistances.values()) <= TEMPERATURE_LIMIT, (
        f"the resistances {resistances} spread by {spread(resistances.values()) * 100:.3f} %, "
        f"over {TEMPERATURE_LIMIT * 100:g} %")
