import itertools
import math
import os
import re
import subprocess
from string import Template
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import BLOCKS, REPO, SIZING, judge_case, printed_figures, refused
from cowgm import CowgmError, netlist, sizes, spice
from cowgm.bench import committed_sizing, figures_of, points_of
from cowgm.corner import Corner
from cowgm.size import block_of, filter as size

CASES = REPO / "tests" / "cases"
HEADER = CASES / "bench_header.spice"
LAUNCHER = REPO / "benches" / "run"
CORNER = {"PROCESS": "tt", "TEMP": "27", "VDD": "1.8", "RES": "typ", "CAP": "typ"}
# the filters' design files; ptat_bias has benches of its own
DESIGNS = sorted(path for path in (REPO / "design").glob("*.toml") if block_of(path) == "gmc_lpf")

VDD = 1.8
KELVIN = 273.15 + 27
BOLTZMANN = 1.380649e-23
FIGURES = {"op": ["itotal_na"], "ac": ["fc_hz", "q", "fc_error_pct"],
           "thd": ["thd_db", "hd2_db", "hd3_db", "thd_limit_mvpk"], "noise": ["onoise_uvrms"], "offset": ["vos_mv"]}

# thd bench: its test tone, the top of its bracket and the THD it looks for
TEST_AMPLITUDE = 10e-3
TOP = VDD / 2
THD_AT_LIMIT = 0.01

RUNS = itertools.count()


def filled(tmp_path, name, **values):
    """tests/cases/bench_NAME.spice with its $ values filled in."""
    path = tmp_path / f"bench_{name}_{next(RUNS)}.spice"
    path.write_text(Template((CASES / f"bench_{name}.spice").read_text()).substitute(values))
    return path


def launch(tmp_path, bench, netlist, unset=(), path=None, header=HEADER, folder=None, options=(), **corner):
    """benches/run BENCH started the way signoff starts it, in a fresh run folder unless folder is given."""
    folder = folder or tmp_path / f"run_{next(RUNS)}"
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    settings = {**CORNER, **corner, "DIR": str(folder), "HEADER": str(header), "NETLIST": str(netlist)}
    environment.update({f"SIGNOFF_{key}": value for key, value in settings.items() if key not in unset})
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    result = subprocess.run([str(LAUNCHER), bench, *options], cwd=REPO, env=environment, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    return result, folder


def measure(tmp_path, bench, netlist, **launched):
    """The figures that benches/run printed, which must be exactly the deck's."""
    result, folder = launch(tmp_path, bench, netlist, **launched)
    return printed_figures(result, bench, FIGURES[bench]), folder


def bias(folder):
    """ibias and fc_pred as the launcher wrote them to bias.spice."""
    text = (folder / "bias.spice").read_text()
    match = re.search(r"^\.param ibias=(\S+) fc_pred=(\S+)$", text, re.MULTILINE)
    assert match, f"cannot read bias.spice:\n{text}"
    return float(match.group(1)), float(match.group(2))


def off(name, figure, hand, relative=None, absolute=None):
    """None when figure is within the tolerance of hand, else the miss in words."""
    limit = absolute if absolute is not None else relative * abs(hand)
    if abs(figure - hand) <= limit:
        return None
    shown = f"{absolute:g}" if absolute is not None else f"{relative * 100:g} %"
    return f"{name} {figure:.6g} against a hand value of {hand:.6g} (tolerance {shown})"


def judge(key, *problems):
    judge_case(key, "; ".join(problem for problem in problems if problem) or None)


def lowpass_fc(f0, q):
    """-3 dB frequency of 1 / (1 + s / (w0 Q) + s^2 / w0^2)."""
    middle = 2 - 1 / q ** 2
    return f0 * math.sqrt((middle + math.sqrt(middle ** 2 + 4)) / 2)


def biquad(tmp_path, f0, q):
    """The gm-C fixture at w0 = gm / sqrt(C1 C2) and Q = sqrt(C2 / C1)."""
    c1 = 5e-12
    c2 = c1 * q ** 2
    return filled(tmp_path, "biquad", gm=2 * math.pi * f0 * math.sqrt(c1 * c2), c1=c1, c2=c2)


def curve(folder, name, columns, start, stop, per_decade):
    """A wrdata file that a bench left in its run folder, as frequency and columns, on the bench's sweep."""
    path = folder / name
    data = spice.table(path, columns)
    header = path.read_text().split()[0]
    assert header == "frequency", f"{path} has {header!r} as its scale, not frequency"
    frequency = np.array(data["scale"])
    points = round(per_decade * math.log10(stop / start)) + 1
    assert len(frequency) == points, f"{path} has {len(frequency)} points, not {points}"
    assert np.allclose(frequency, np.logspace(math.log10(start), math.log10(stop), points), rtol=1e-6), \
        f"{path} is not the sweep from {start:g} Hz to {stop:g} Hz at {per_decade} points per decade"
    return frequency, *(np.array(data[column]) for column in columns)


def at(frequency, values, where):
    """values at the frequency where, linear in log frequency."""
    return float(np.interp(math.log(where), np.log(frequency), values))


def falling(frequency, values, level):
    """The first frequency at which values fall through level, linear in log frequency."""
    below = np.nonzero(values < level)[0]
    assert len(below) and below[0] > 0, f"the curve never falls through {level:g}"
    index = below[0]
    share = (values[index - 1] - level) / (values[index - 1] - values[index])
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)


# ac

def test_ac_two_rc_sections(tmp_path):
    resistance, capacitance = 100e3, 1e-9
    figures, _ = measure(tmp_path, "ac", filled(tmp_path, "two_rc", resistance=resistance,
                                                 capacitance=capacitance))
    fc = math.sqrt(math.sqrt(2) - 1) / (2 * math.pi * resistance * capacitance)
    judge("bench_ac_two_rc", off("fc_hz", figures["fc_hz"], fc, relative=0.01),
          off("q", figures["q"], 0.5, relative=0.01))


@pytest.mark.parametrize("q, f0", [(0.707, 1000.0), (2.0, 700.0)])
def test_ac_gmc_biquad(tmp_path, q, f0):
    figures, _ = measure(tmp_path, "ac", biquad(tmp_path, f0, q))
    judge(f"bench_ac_biquad_q{q:g}", off("fc_hz", figures["fc_hz"], lowpass_fc(f0, q), relative=0.01),
          off("q", figures["q"], q, relative=0.01))


@pytest.mark.parametrize("f0", [700.0, 1400.0])
def test_ac_fc_error_either_side(tmp_path, f0):
    figures, folder = measure(tmp_path, "ac", biquad(tmp_path, f0, 0.707))
    _, fc_pred = bias(folder)
    assert abs(figures["fc_hz"] / fc_pred - 1) > 0.2, f"fc {figures['fc_hz']} is too near fc_pred {fc_pred}"
    error = 100 * abs(figures["fc_hz"] / fc_pred - 1)
    judge(f"bench_ac_fc_error_{f0:g}hz", off("fc_error_pct", figures["fc_error_pct"], error, relative=1e-6))


def test_ac_refuses_a_single_pole(tmp_path):
    # The phase of one RC only nears -90 degrees, so the Q measure finds no crossing.
    resistance = 100e3
    netlist = filled(tmp_path, "rc", resistance=resistance, capacitance=1 / (2 * math.pi * 1e3 * resistance))
    refused(launch(tmp_path, "ac", netlist)[0], "meas ac f_90 when phase_deg=-9.000000e+01 fall=1 failed")


def test_ac_gain_file(tmp_path):
    figures, folder = measure(tmp_path, "ac", biquad(tmp_path, 1000.0, 0.707))
    frequency, gain_db, phase_deg = curve(folder, "ac_gain.txt", ["gain_db", "phase_deg"], 1.0, 1e5, 50)

    # The deck interpolates linearly in frequency and this check in log frequency, which
    # differ by under 1e-3 dB at 50 points per decade.
    reference = at(frequency, gain_db, 10.0)
    edge = at(frequency, gain_db, figures["fc_hz"]) - reference
    quadrature = falling(frequency, phase_deg, -90.0)
    peak = at(frequency, gain_db, quadrature) - reference
    judge("bench_ac_gain_file", off("gain at fc_hz over the gain at 10 Hz in dB", edge, -3.0, absolute=0.01),
          off("gain at -90 degrees over the gain at 10 Hz in dB", peak, 20 * math.log10(figures["q"]),
              absolute=0.01))


@pytest.mark.parametrize("bench, name", [("ac", "ac_gain.txt"), ("noise", "noise_density.txt")])
def test_curve_that_cannot_be_written(tmp_path, bench, name):
    # A folder in the file's place stops wrdata, which says so only on stderr.
    folder = tmp_path / "blocked"
    (folder / name).mkdir(parents=True)
    refused(launch(tmp_path, bench, biquad(tmp_path, 1000.0, 0.707), folder=folder)[0], f"ngspice wrote no {name}")


# noise

def test_noise_rc(tmp_path):
    capacitance, fc, low, high = 1e-12, 100.0, 1.0, 10e3
    netlist = filled(tmp_path, "rc", resistance=1 / (2 * math.pi * fc * capacitance), capacitance=capacitance)
    figures, _ = measure(tmp_path, "noise", netlist)
    total = BOLTZMANN * KELVIN / capacitance
    band = total * 2 / math.pi * (math.atan(high / fc) - math.atan(low / fc))
    judge("bench_noise_rc", off("onoise_uvrms", figures["onoise_uvrms"], 1e6 * math.sqrt(total), relative=0.05),
          off("onoise_uvrms over 1 Hz to 10 kHz", figures["onoise_uvrms"], 1e6 * math.sqrt(band), relative=0.02))


def test_noise_density_file(tmp_path):
    capacitance, fc = 1e-12, 100.0
    resistance = 1 / (2 * math.pi * fc * capacitance)
    netlist = filled(tmp_path, "rc", resistance=resistance, capacitance=capacitance)
    figures, folder = measure(tmp_path, "noise", netlist)
    frequency, density = curve(folder, "noise_density.txt", ["onoise_spectrum"], 1.0, 10e3, 20)

    # The trapezoid over 20 points per decade reads the RC's power about 0.3 % high.
    power = float(np.trapezoid(density ** 2, frequency))
    resistor = math.sqrt(4 * BOLTZMANN * KELVIN * resistance / (1 + (frequency[0] / fc) ** 2))
    judge("bench_noise_density_file",
          off("integral of the density squared in uV^2", 1e12 * power, figures["onoise_uvrms"] ** 2, relative=0.02),
          off("density at 1 Hz in V/sqrt(Hz)", density[0], resistor, relative=0.01))


# thd

@pytest.mark.parametrize("hd2_target, hd3_target", [(-50, -60), (-60, -50)])
def test_thd_polynomial(tmp_path, hd2_target, hd3_target):
    amplitude = 10e-3
    a2 = 2 * 10 ** (hd2_target / 20) / amplitude
    a3 = 4 * 10 ** (hd3_target / 20) / amplitude ** 2
    figures, _ = measure(tmp_path, "thd", filled(tmp_path, "polynomial", a2=a2, a3=a3))

    fundamental = amplitude + 3 * a3 * amplitude ** 3 / 4
    hd2 = a2 * amplitude ** 2 / 2 / fundamental
    hd3 = a3 * amplitude ** 3 / 4 / fundamental
    hand = {"thd_db": 10 * math.log10(hd2 ** 2 + hd3 ** 2), "hd2_db": 20 * math.log10(hd2),
            "hd3_db": 20 * math.log10(hd3)}
    judge(f"bench_thd_hd2_{-hd2_target}_hd3_{-hd3_target}",
          *(off(name, figures[name], value, absolute=0.5) for name, value in hand.items()))


def polynomial_thd(a2, a3, amplitude):
    """Exact THD of the polynomial fixture for a tone of amplitude (V peak): its d^2 and d^3 give
    a2 A^2 / 2 at the second harmonic, a3 A^3 / 4 at the third and 3 a3 A^3 / 4 more fundamental."""
    fundamental = amplitude + 3 * a3 * amplitude ** 3 / 4
    return math.hypot(a2 * amplitude ** 2 / 2, a3 * amplitude ** 3 / 4) / abs(fundamental)


def polynomial_reaching(limit, ratio):
    """a2 and a3 whose first-order HD2 (a2 A / 2) and HD3 (a3 A^2 / 4) give 1 % THD at limit
    (V peak), with HD3 / HD2 = ratio there."""
    hd2 = THD_AT_LIMIT / math.hypot(1, ratio)
    return 2 * hd2 / limit, 4 * ratio * hd2 / limit ** 2


def one_percent(a2, a3):
    """The amplitude in V peak at which the fixture's exact THD reaches 1 %."""
    return brentq(lambda amplitude: polynomial_thd(a2, a3, amplitude) - THD_AT_LIMIT, 1e-4, 10.0, xtol=1e-12)


@pytest.mark.parametrize("key, limit, ratio", [
    ("hd2_dominant", 0.2, 0.3),
    ("hd3_dominant", 0.2, 3.0),
    ("over_the_bottom", 1.02 * TEST_AMPLITUDE, 0.3),
    ("under_the_top", 0.98 * TOP, 0.3),
])
def test_thd_limit_polynomial(tmp_path, key, limit, ratio):
    a2, a3 = polynomial_reaching(limit, ratio)
    figures, _ = measure(tmp_path, "thd", filled(tmp_path, "polynomial", a2=a2, a3=a3))
    hand = 1e3 * one_percent(a2, a3)
    judge(f"bench_thd_limit_{key}", off("thd_limit_mvpk", figures["thd_limit_mvpk"], hand, relative=0.01))


def test_thd_limit_over_at_the_test_amplitude(tmp_path):
    a2, a3 = polynomial_reaching(0.98 * TEST_AMPLITUDE, 0.3)
    assert polynomial_thd(a2, a3, TEST_AMPLITUDE) > THD_AT_LIMIT
    result, _ = launch(tmp_path, "thd", filled(tmp_path, "polynomial", a2=a2, a3=a3))
    refused(result, "error: thd reaches 1 % at the test amplitude of 10 mV peak, the bottom of the bracket")


def test_thd_limit_under_at_the_top(tmp_path):
    a2, a3 = polynomial_reaching(1.02 * TOP, 0.3)
    assert polynomial_thd(a2, a3, TOP) < THD_AT_LIMIT
    result, _ = launch(tmp_path, "thd", filled(tmp_path, "polynomial", a2=a2, a3=a3))
    refused(result, "error: thd stays under 1 % up to 900 mV peak (vdd/2), the top of the bracket")


# offset

@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_offset_follower(tmp_path, offset):
    gain = 1e6
    figures, _ = measure(tmp_path, "offset", filled(tmp_path, "follower", offset=offset, gain=gain))

    # The finite gain also pulls vout low by vin / (1 + A), about 1 uV.
    vin = VDD / 2
    hand = 1e3 * (gain * (vin + offset) / (1 + gain) - vin)
    assert abs(hand - 1e3 * offset * gain / (1 + gain)) < 0.001
    judge(f"bench_offset_{'plus' if offset > 0 else 'minus'}_3mv",
          off("vos_mv", figures["vos_mv"], hand, absolute=0.01))


# op

def test_op_supply_current(tmp_path):
    # A load near ibias in size, so that leaving out either current is plain to see
    resistance = 360e6
    figures, folder = measure(tmp_path, "op", filled(tmp_path, "load", resistance=resistance))
    ibias, _ = bias(folder)
    hand = 1e9 * (VDD / resistance + ibias)
    sense = None if figures["itotal_na"] > 0 else f"itotal_na {figures['itotal_na']:.6g} is not positive"
    judge("bench_op_load", sense, off("itotal_na", figures["itotal_na"], hand, relative=0.001))


# test points of each block

def points(folder):
    """The .params that the launcher wrote to points.spice."""
    text = (folder / "points.spice").read_text()
    assert text.startswith("* generated by benches/run"), f"points.spice begins {text.splitlines()[0]!r}"
    values = {}
    for line in text.splitlines()[1:]:
        match = re.fullmatch(r"\.param ([a-z_]+)=(\S+)", line)
        assert match and match.group(1) not in values, f"points.spice has {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def test_every_block_has_a_design():
    assert [path.stem for path in DESIGNS] == sorted(BLOCKS)


@pytest.mark.parametrize("design", DESIGNS, ids=[path.stem for path in DESIGNS])
def test_ac_sweep_around_fc(tmp_path, design):
    targets = size.load_targets(design)
    sizing = REPO / "design" / targets.cell / "sizing.json"
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist.netlist(sizes.load(sizing)))
    header = tmp_path / "header.spice"
    header.write_text(Corner("tt", 27, 1.8).header(targets.kit) + "\n.param vdd=1.8\n")

    _, folder = measure(tmp_path, "ac", cells, header=header, options=["--cell", targets.cell])

    fc = targets.fc
    found = points(folder)
    assert found["fc"] == fc
    assert found["ac_start"] <= fc / 100 and found["ac_stop"] >= 100 * fc, found
    assert found["gain_reference"] == pytest.approx(fc / 100, rel=1e-12)
    assert found["thd_tone"] == pytest.approx(fc / 10, rel=1e-12)
    assert (found["noise_start"], found["noise_stop"]) == pytest.approx((1.0, 10 * fc), rel=1e-12)
    frequency = spice.table(folder / "ac_gain.txt", ["gain_db", "phase_deg"])["scale"]
    assert (frequency[0], frequency[-1]) == pytest.approx((found["ac_start"], found["ac_stop"]), rel=1e-6)
    assert f"xblock vdd vss vin vout ibias {targets.cell}\n" in (folder / "dut.spice").read_text()


def tone_at(frequency, fc=1000.0):
    return SimpleNamespace(fc=fc, thd_frequency=frequency, thd_amplitude=0.01, reference=fc / 100,
                           noise_band=(1.0, 10 * fc), source=REPO / "design" / "gmc_lpf.toml")


def test_points_of_the_1khz_block():
    # the transient that the thd figures of gmc_lpf were signed off with
    found = points_of(tone_at(100.0))
    assert (found["thd_fundamental"], found["thd_step_us"], found["thd_stop"]) == (20.0, 10.0, 0.07)
    assert (found["ac_start"], found["ac_stop"], found["gain_reference"]) == (1.0, 1e5, 10.0)


def test_points_of_an_odd_tone():
    found = points_of(tone_at(123.4567))
    assert found["thd_fundamental"] == 24.6913
    assert found["thd_tone"] == 5 * found["thd_fundamental"]


@pytest.mark.parametrize("frequency", [1.0, 1e5], ids=["bottom", "top"])
def test_tone_at_the_ends_of_the_sweep(frequency):
    assert points_of(tone_at(frequency))["thd_tone"] == pytest.approx(frequency, rel=1e-6)


@pytest.mark.parametrize("frequency, shown", [(0.999, "0.999 Hz"), (100100.0, "100100 Hz")], ids=["under", "over"])
def test_tone_just_past_the_sweep(frequency, shown):
    with pytest.raises(CowgmError, match=f"the THD tone of {shown} from design/gmc_lpf.toml lies outside "
                                         f"the ac sweep of 1 Hz to 100000 Hz"):
        points_of(tone_at(frequency))


# launcher failures

def test_launcher_missing_netlist(tmp_path):
    refused(launch(tmp_path, "op", tmp_path / "missing.spice")[0], "missing.spice, which does not exist")


def test_launcher_unset_run_folder(tmp_path):
    refused(launch(tmp_path, "op", filled(tmp_path, "load", resistance=1e6), unset=("DIR",))[0],
            "SIGNOFF_DIR is not set")


def test_launcher_garbled_netlist(tmp_path):
    refused(launch(tmp_path, "op", CASES / "bench_garbled.spice")[0], "unknown parameter (ten)")


def test_launcher_unknown_bench(tmp_path):
    refused(launch(tmp_path, "pz", filled(tmp_path, "load", resistance=1e6))[0], "there is no bench 'pz'")


@pytest.mark.parametrize("printed, reason", [
    ("fc_hz = abc\nq = 0.7\nfc_error_pct = 1\n", "cannot read 'abc' as a number"),
    ("fc_hz = 1000\nq = 0.7\nfc_error_pct = 1\n" * 2, "fc_hz is printed twice"),
    ("", "ngspice printed no fc_hz, q, fc_error_pct"),
], ids=["garbled", "twice", "nothing"])
def test_launcher_fake_ngspice(tmp_path, printed, reason):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat <<'END'\n{printed}END\n")
    fake.chmod(0o755)
    refused(launch(tmp_path, "ac", filled(tmp_path, "load", resistance=1e6), path=folder)[0], reason)


def test_launcher_thd_without_its_limit(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\necho 'thd_db = -78.5'\necho 'hd2_db = -78.5'\necho 'hd3_db = -107.5'\n")
    fake.chmod(0o755)
    refused(launch(tmp_path, "thd", filled(tmp_path, "load", resistance=1e6), path=folder)[0],
            "ngspice printed no thd_limit_mvpk")


@pytest.mark.parametrize("cell, reason", [
    ("gmc_lpf_unsized", "cell gmc_lpf_unsized has no committed sizing design/gmc_lpf_unsized/sizing.json"),
    ("../gmc_lpf", "--cell '../gmc_lpf' is not a cell name"),
], ids=["unsized", "garbled"])
def test_launcher_cell_without_sizing(tmp_path, cell, reason):
    result, folder = launch(tmp_path, "op", filled(tmp_path, "load", resistance=1e6), options=["--cell", cell])
    refused(result, reason)
    assert result.returncode == 1 and len(result.stderr.splitlines()) == 1, result.stderr
    assert not folder.exists()


def test_launcher_cell_of_another_block(tmp_path, monkeypatch):
    folder = tmp_path / "gmc_lpf_100hz"
    folder.mkdir()
    (folder / "sizing.json").write_text(SIZING.read_text())
    monkeypatch.setattr("cowgm.bench.DESIGNS", tmp_path)
    with pytest.raises(CowgmError, match="sizes the block gmc_lpf, not gmc_lpf_100hz"):
        committed_sizing("gmc_lpf_100hz")


def test_launcher_corner_without_card(tmp_path):
    result, _ = launch(tmp_path, "op", filled(tmp_path, "load", resistance=1e6),
                       PROCESS="ss", TEMP="-40", VDD="1.62")
    refused(result, "no model card for corner ss_n40C_1v62_res-typ_cap-typ")


# figures line of a deck

@pytest.mark.parametrize("deck", [
    "title\nv1 a 0 1\n.end\n",
    "title\n* figures: fc_hz\n* figures: q\n.end\n",
    "title\n* figures: fc_hz q fc_hz\n.end\n",
], ids=["none", "two_lines", "repeated"])
def test_figures_line(deck):
    with pytest.raises(CowgmError):
        figures_of(deck, "deck")
