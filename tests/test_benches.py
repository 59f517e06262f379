import itertools
import math
import os
import re
import subprocess
from string import Template

import pytest

from conftest import REPO, judge_case
from cowgm import CowgmError
from cowgm.bench import figures_of

CASES = REPO / "tests" / "cases"
HEADER = CASES / "bench_header.spice"
LAUNCHER = REPO / "benches" / "run"
CORNER = {"PROCESS": "tt", "TEMP": "27", "VDD": "1.8", "RES": "typ", "CAP": "typ"}

VDD = 1.8
KELVIN = 273.15 + 27
BOLTZMANN = 1.380649e-23
FIGURES = {"op": ["itotal_na"], "ac": ["fc_hz", "q", "fc_error_pct"], "thd": ["thd_db", "hd2_db", "hd3_db"],
           "noise": ["onoise_uvrms"], "offset": ["vos_mv"]}

RUNS = itertools.count()


def filled(tmp_path, name, **values):
    """tests/cases/bench_NAME.spice with its $ values filled in."""
    path = tmp_path / f"bench_{name}_{next(RUNS)}.spice"
    path.write_text(Template((CASES / f"bench_{name}.spice").read_text()).substitute(values))
    return path


def launch(tmp_path, bench, netlist, unset=(), path=None, header=HEADER, **corner):
    """benches/run BENCH started the way signoff starts it, in a fresh run folder."""
    folder = tmp_path / f"run_{next(RUNS)}"
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    settings = {**CORNER, **corner, "DIR": str(folder), "HEADER": str(header), "NETLIST": str(netlist)}
    environment.update({f"SIGNOFF_{key}": value for key, value in settings.items() if key not in unset})
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    result = subprocess.run([str(LAUNCHER), bench], cwd=REPO, env=environment, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    return result, folder


def measure(tmp_path, bench, netlist):
    """The figures that benches/run printed, which must be exactly the deck's."""
    result, folder = launch(tmp_path, bench, netlist)
    assert result.returncode == 0, f"benches/run {bench} failed:\n{result.stderr}"
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name not in figures, f"benches/run {bench} printed {line!r}"
        figures[name] = float(value)
    assert list(figures) == FIGURES[bench], f"benches/run {bench} printed {result.stdout!r}"
    return figures, folder


def refused(result, reason):
    """A launch that failed for reason (text its stderr must hold) and printed no figure."""
    printed = [line for line in result.stdout.splitlines() if "=" in line]
    assert result.returncode != 0, f"benches/run passed:\n{result.stdout}"
    assert not printed, f"benches/run failed but printed {printed}"
    assert reason in result.stderr, f"benches/run failed for another reason than {reason!r}:\n{result.stderr}"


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


# noise

def test_noise_rc(tmp_path):
    capacitance, fc, low, high = 1e-12, 100.0, 1.0, 10e3
    netlist = filled(tmp_path, "rc", resistance=1 / (2 * math.pi * fc * capacitance), capacitance=capacitance)
    figures, _ = measure(tmp_path, "noise", netlist)
    total = BOLTZMANN * KELVIN / capacitance
    band = total * 2 / math.pi * (math.atan(high / fc) - math.atan(low / fc))
    judge("bench_noise_rc", off("onoise_uvrms", figures["onoise_uvrms"], 1e6 * math.sqrt(total), relative=0.05),
          off("onoise_uvrms over 1 Hz to 10 kHz", figures["onoise_uvrms"], 1e6 * math.sqrt(band), relative=0.02))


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
