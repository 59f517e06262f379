"""The bias sizer's predictions against ngspice of the ptat_bias netlist: output, supply,
temperature ratio, trim codes and the voltages that set the headroom."""

import re
from string import Template

import pytest

from conftest import REPO
from cowgm import bias_netlist, ptat, spice
from cowgm.size import bias

CASES = REPO / "tests" / "cases"
KIT = "sky130A"
FIGURES = re.compile(r"^figures (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def design():
    targets = bias.load_targets(REPO / "design" / "ptat_bias.toml")
    return targets, bias.size(targets)


def powered_up(corner, folder, codes):
    """{code: (iout, supply, veb, gate line, common)} from ngspice, currents in A."""
    sizing = ptat.load(REPO / "design" / "ptat_bias" / "sizing.json")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ptat_bias.spice"
    netlist.write_text(bias_netlist.netlist(sizing))
    targets = bias.load_targets(REPO / "design" / "ptat_bias.toml")
    deck = Template((CASES / "against_ngspice_ptat.sp").read_text()).substitute(
        corner=corner.name, header=corner.header(KIT), netlist=netlist, vdd=corner.vdd,
        load_w=targets.load[0], load_l=targets.load[1], codes=" ".join(map(str, codes)))
    output = spice.run(deck, folder, KIT, name="ptat")
    found = {int(match.group(1)): tuple(float(value) for value in match.groups()[1:])
             for match in FIGURES.finditer(output)}
    assert sorted(found) == sorted(codes), output[-2000:]
    return found


def predicted(design, label):
    targets, result = design
    return next(figures for figures in result.figures if figures.label == label)


@pytest.fixture(scope="module")
def runs(design, tmp_path_factory):
    targets, _ = design
    nominal = targets.trim.nominal
    found = {}
    for label, corner in zip(targets.labels, targets.corners):
        if label in ("tt", "ss", "tt_cold", "tt_hot"):
            codes = (0, nominal, 15) if label == "tt" else (nominal,)
            found[label] = powered_up(corner, tmp_path_factory.mktemp(label), codes)
    return found


@pytest.mark.parametrize("label", ["tt", "ss"])
def test_output_and_supply(design, runs, label):
    nominal = design[0].trim.nominal
    iout, supply, *_ = runs[label][nominal]
    figures = predicted(design, label)
    assert figures.iout == pytest.approx(iout, rel=0.02)
    assert figures.supply == pytest.approx(-supply, rel=0.03)


def test_temperature_ratio_at_tt(design, runs):
    nominal = design[0].trim.nominal
    simulated = runs["tt_hot"][nominal][0] / runs["tt_cold"][nominal][0]
    assert design[1].ratios["tt"]["ngspice"] == pytest.approx(simulated, rel=0.015)
    # and both within a few per cent of the absolute temperatures' 1.536
    assert simulated == pytest.approx(bias.ideal_ratio(), rel=0.03)


def test_trim_codes(design, runs):
    targets, result = design
    at_tt = runs["tt"]
    nominal = at_tt[targets.trim.nominal][0]
    for code in (0, 15):
        assert result.trim_ratios[code] == pytest.approx(at_tt[code][0] / nominal, rel=0.005), code


@pytest.mark.parametrize("label", ["tt", "ss"])
def test_headroom_voltages(design, runs, label):
    nominal = design[0].trim.nominal
    _, _, veb, gate, common = runs[label][nominal]
    figures = predicted(design, label)
    vt = figures.corner.kelvin * 8.617333262e-5
    assert figures.veb == pytest.approx(veb, abs=0.01)
    assert figures.gate_line == pytest.approx(gate, abs=0.03)
    assert figures.margins["amplifier tail"] * vt == pytest.approx(common, rel=0.2)


STARTUP = re.compile(r"^startup (\S+) (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)


@pytest.mark.parametrize("label", ["tt", "ss"])
def test_start_up_standing_and_sense_currents(design, tmp_path, label):
    """U2's current in the running block, which the supply adds, and the current of U1's size with its
    gate on the running block's pg and its drain at half the supply, which must exceed U2's."""
    targets, _ = design
    figures = predicted(design, label)
    corner = figures.corner
    sizing = ptat.load(REPO / "design" / "ptat_bias" / "sizing.json")
    netlist = tmp_path / "ptat_bias.spice"
    netlist.write_text(bias_netlist.netlist(sizing))
    sense = targets.devices["sense"]
    assert targets.trim.nominal == 6, "the deck drives code 6 with trim1 and trim2"
    deck = Template((CASES / "against_ngspice_ptat_startup.sp").read_text()).substitute(
        corner=corner.name, header=corner.header(KIT), netlist=netlist, vdd=corner.vdd,
        load_w=targets.load[0], load_l=targets.load[1], sense_w=sense.w, sense_l=sense.l)
    output = spice.run(deck, tmp_path, KIT, name="startup")
    found = STARTUP.findall(output)
    assert len(found) == 1, output[-2000:]
    floor, copy, sense_v, kick_v, gate_v = map(float, found[0])
    print(f"{label}: U2 {floor * 1e9:.4g} nA (predicted {figures.standing * 1e9:.4g}), U1's copy {copy * 1e9:.4g} nA "
          f"(predicted {figures.sense * 1e9:.4g}), sense {sense_v:.4f} V, kick {kick_v:.4f} V")
    # the running point the prediction takes: sense near the supply, so U2's drain sits at it, and kick low
    assert sense_v > corner.vdd - 0.05 and kick_v < 0.05
    assert figures.gate_line == pytest.approx(gate_v, abs=0.003)
    assert figures.standing == pytest.approx(floor, rel=0.05)
    assert figures.sense == pytest.approx(copy, rel=0.05)
    assert figures.release == pytest.approx(copy / floor, rel=0.1)


SAMPLE = re.compile(r"^sample (\d+) (\S+)$", re.MULTILINE)
SAMPLES = 40
# The sampling error of a 40-sample sigma is about 11 %; the fault to catch is a factor of 2.
SIGMA_LIMIT = 0.25


def test_output_mismatch_against_samples(design, tmp_path):
    targets, result = design
    assert targets.trim.nominal == 6, "the deck drives code 6 with trim1 and trim2"
    sizing = ptat.load(REPO / "design" / "ptat_bias" / "sizing.json")
    netlist = tmp_path / "ptat_bias.spice"
    netlist.write_text(bias_netlist.netlist(sizing))
    corner = targets.corners[0]
    deck = Template((CASES / "against_ngspice_ptat_mismatch.sp").read_text()).substitute(
        corner=corner.name, header=corner.header(KIT), netlist=netlist, vdd=corner.vdd, bit1=1, bit2=1,
        load_w=targets.load[0], load_l=targets.load[1], samples=SAMPLES)
    output = spice.run(deck, tmp_path, KIT, name="mismatch")
    values = [float(match.group(2)) for match in SAMPLE.finditer(output)]
    assert len(values) == SAMPLES, output[-2000:]
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    print(f"sigma / mean {sigma / mean * 100:.3f} % on {SAMPLES} samples, predicted {result.mismatch * 100:.3f} %")
    assert result.mismatch == pytest.approx(sigma / mean, rel=SIGMA_LIMIT)
