import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO, drop_lines, replace, snapshot
from cowgm import CowgmError, datasheet, datasheet_filter

CASE = REPO / "tests" / "cases" / "datasheet"
COMMIT = "0123456789abcdef0123456789abcdef01234567"
VALUES = Path("run/spec/values.csv")
GUARD_S = 300


@pytest.fixture
def project(tmp_path):
    """The fixture project, with its signoff run in run/, copied into tmp_path."""
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    return root


@pytest.fixture
def committed(project):
    """The fixture project as a git repository with one commit."""
    (project / "pyproject.toml").write_text("")
    git(project, "init", "-q")
    git(project, "add", ".")
    git(project, "-c", "user.name=tests", "-c", "user.email=tests@localhost", "commit", "-q", "-m", "fixture")
    return project


def git(root, *words):
    return subprocess.run(["git", "-C", str(root), *words], check=True, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=GUARD_S).stdout


def cowgm(root, *words):
    return subprocess.run([sys.executable, "-m", "cowgm", "datasheet", "lpf", "--run", "run", *words], cwd=root,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=GUARD_S)


def generate(root, out="doc", commit=COMMIT):
    return datasheet.write(root, "lpf", root / "signoff" / "lpf.toml", root / "run", commit, root / out)


def edited_prediction(old, new):
    """An edit of the prediction, with the run's report given its new hash so only the edit is judged."""
    def spoil(root):
        path = root / "design/lpf/prediction.json"
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
        report = json.loads((root / "run/report.json").read_text())
        report["inputs"]["design/lpf/prediction.json"] = hashlib.sha256(path.read_bytes()).hexdigest()
        (root / "run/report.json").write_text(json.dumps(report, indent=1) + "\n")
    return spoil


def amplitude_in_volts(root):
    replace(root / "signoff/lpf.limits.toml", 'min = 50\nunit = "mV"', 'min = 0.05\nunit = "V"')
    for corner, millivolts, volts in (("tt", "100", "0.1"), ("ss", "90", "0.09"), ("ff", "110", "0.11")):
        replace(root / VALUES, f"thd_limit,{corner},{millivolts},mV", f"thd_limit,{corner},{volts},V")


# Refused runs

REFUSED = {
    "missing row": (lambda root: drop_lines(root / VALUES, "noise,"), "has no value of row noise"),
    "missing corner": (lambda root: drop_lines(root / VALUES, "thd,ss,"), "row thd has 0 values at ss, not one"),
    "repeated value": (lambda root: replace(root / VALUES, "thd,tt,-78.5,dB,layout\n",
                                            "thd,tt,-78.5,dB,layout\nthd,tt,-78.4,dB,layout\n"),
                       "row thd has 2 values at tt, not one"),
    "value at an uncovered corner": (lambda root: replace(root / VALUES, "fc_mismatch,tt sample 2,",
                                                          "fc_mismatch,ss sample 2,"),
                                     "row fc_mismatch has a value at ss, which the row does not cover"),
    "one side of 3 sigma": (lambda root: drop_lines(root / VALUES, 'offset,"tt, 3sigma of 5 samples",3.'),
                            "row offset has 1 value at tt, not the two of mean +- 3 sigma"),
    "wrong unit": (lambda root: replace(root / VALUES, "noise,tt,50,uVrms", "noise,tt,50,mVrms"),
                   "unit 'mVrms' of row noise is not the row's 'uVrms'"),
    "garbled number": (lambda root: replace(root / VALUES, "noise,ss,55,", "noise,ss,5S,"),
                       "value '5S' of row noise is not a number"),
    "unknown corner": (lambda root: replace(root / VALUES, "fc,ss,990,", "fc,ss_cold,990,"),
                       "'ss_cold' is not a corner of the configuration"),
    "missing curve file": (lambda root: (root / "run/spec/ac/ss/ac_gain.txt").unlink(),
                           "run/spec/ac/ss/ac_gain.txt is missing"),
    "garbled curve": (lambda root: replace(root / "run/spec/noise/tt/noise_density.txt", "e-08", "e-O8"),
                      "noise_density.txt line 2 is not 2 numbers"),
    "curve header": (lambda root: replace(root / "run/spec/ac/tt/ac_gain.txt", "gain_db", "gain"),
                     "ac_gain.txt does not begin with the header frequency gain_db phase_deg"),
    "density of zero": (lambda root: replace(root / "run/spec/noise/ss/noise_density.txt", "5.4999997e-08",
                                             "0.0000000e+00"),
                        "noise_density.txt holds a density of 0, which a log scale cannot show"),
    "missing sample": (lambda root: drop_lines(root / VALUES, "q_mismatch,tt sample 3,"),
                       "row q_mismatch at tt lacks sample 3"),
    "missing run folder": (lambda root: shutil.rmtree(root / "run/spec/noise/ff"),
                           "run/spec/noise/ff is missing"),
    "sample without its figure": (lambda root: replace(root / "run/spec/offset/tt_sample_3/offset.out",
                                                       "vos_mv =", "vos ="),
                                  "tt_sample_3/offset.out prints vos_mv 0 times"),
    "input differs": (lambda root: replace(root / "netlist/lpf.spice", "159n", "160n"),
                      "input netlist/lpf.spice differs from the file in the working tree"),
    "garbled report": (lambda root: replace(root / "run/report.json", '"verdict": "PASS",', '"verdict": PASS,'),
                       "report.json is not valid JSON"),
    "report without inputs": (lambda root: replace(root / "run/report.json", '"inputs": {', '"inputs_of": {'),
                              "lists no inputs, so its run cannot be matched to a commit"),
    "unread statistic": (lambda root: replace(root / "signoff/lpf.limits.toml", 'statistic = "3sigma"',
                                              'statistic = "sigma"'),
                         "statistic 3sigma or sigma/mean on sampled rows, not 'sigma'"),
    "amplitude in volts": (amplitude_in_volts, "row thd_limit is in 'V', and the dynamic range needs mV or mVpk"),
    "prediction without a figure": (edited_prediction('"thd_db": -79.6', '"thd_dB": -79.6'),
                                    "has no thd_db at tt_27C_1v80_res-typ_cap-typ"),
    "prediction at other corners": (edited_prediction("_cap-", "_capacitor-"),
                                    "design/lpf/prediction.json shares no corner with signoff/lpf.toml"),
    "run of another configuration": (lambda root: replace(root / "run/report.json", '"lpf"', '"lpf_100hz"'),
                                     "is a run of lpf_100hz, not of signoff/lpf.toml"),
    "no amplitude row": (lambda root: replace(root / "signoff/lpf.limits.toml", "thd.thd_limit_mvpk",
                                              "thd.thd_edge_mvpk"),
                         "has no row on thd.thd_limit_mvpk, which the dynamic range needs"),
}


@pytest.fixture(scope="module")
def earlier(tmp_path_factory):
    """A datasheet of the fixture project, drawn once."""
    root = tmp_path_factory.mktemp("earlier") / "project"
    shutil.copytree(CASE, root)
    generate(root)
    return root / "doc"


@pytest.mark.parametrize("case", REFUSED)
def test_refused_run_leaves_earlier_datasheet(project, earlier, case):
    spoil, message = REFUSED[case]
    shutil.copytree(earlier, project / "doc")
    before = snapshot(project / "doc")
    assert len(before) == 6

    spoil(project)
    with pytest.raises(CowgmError, match=re.escape(message)):
        generate(project)
    assert snapshot(project / "doc") == before


def test_uncommitted_input_is_refused(committed):
    replace(committed / "netlist/lpf.spice", "159n", "160n")
    result = cowgm(committed)

    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1 and len(lines) == 1, result.stderr
    assert "netlist/lpf.spice" in lines[0] and "commit" in lines[0]
    assert not (committed / "doc").exists()


# Margins, each worst in both orders and just past its limit

@pytest.mark.parametrize("low, high, points, where, distance", [
    (None, 100, [("tt", 20.0), ("ss", 25.0)], "ss", 75),
    (None, 100, [("ss", 25.0), ("tt", 20.0)], "ss", 75),
    (None, 100, [("tt", 20.0), ("ss", 100.5)], "ss", -0.5),
    (850, None, [("tt", 990.0), ("ss", 870.0)], "ss", 20),
    (850, None, [("ss", 870.0), ("tt", 990.0)], "ss", 20),
    (850, None, [("tt", 990.0), ("ss", 849.5)], "ss", -0.5),
    (0.64, 0.78, [("tt", 0.70), ("ff", 0.77)], "ff", 0.01),
    (0.64, 0.78, [("ff", 0.77), ("tt", 0.70)], "ff", 0.01),
    (0.64, 0.78, [("tt", 0.70), ("ss", 0.65)], "ss", 0.01),
    (0.64, 0.78, [("ss", 0.65), ("tt", 0.70)], "ss", 0.01),
    (0.64, 0.78, [("ss", 0.639), ("ff", 0.77)], "ss", -0.001),
    (0.64, 0.78, [("ss", 0.65), ("ff", 0.781)], "ff", -0.001),
])
def test_margin_picks_worst_corner(low, high, points, where, distance):
    result = datasheet.margin(points, low, high)
    assert result.where == where
    assert result.distance == pytest.approx(distance)


# Dynamic range and figure of merit against the fixture's printed figures

def test_dynamic_range_and_merit_by_hand(project):
    # tt: 100 mV peak over 50 uVrms is 1414.2 in rms, 2e6 as a power ratio; 20 nA at 1.8 V is 36 nW
    assert datasheet_filter.dynamic_range_db(100, 50) == pytest.approx(10 * math.log10(2e6), rel=1e-9)
    assert datasheet_filter.figure_of_merit(1.8, 20, 1000, 10 * math.log10(2e6)) == pytest.approx(9e-18, rel=1e-9)

    # ss: 90 mV peak over 55 uVrms, 25 nA at 1.62 V, fc 990 Hz
    ratio = (90e-3 ** 2 / 2) / 55e-6 ** 2
    merit = 1.62 * 25e-9 / (2 * 990 * ratio)
    assert datasheet_filter.figure_of_merit(1.62, 25, 990, datasheet_filter.dynamic_range_db(90, 55)) == pytest.approx(
        merit, rel=1e-9)

    generate(project)
    text = (project / "doc" / "lpf_datasheet.rst").read_text()
    assert "   * - tt\n     - 100\n     - 50\n     - 63.01\n     - 36\n     - 1000\n     - 9.000e-18\n" in text
    assert (f"   * - ss\n     - 90\n     - 55\n     - {10 * math.log10(ratio):.2f}\n     - 40.5\n     - 990\n"
            f"     - {merit:.3e}\n") in text


# Predictions, matched by the corners' full names

def test_prediction_beside_run(project):
    generate(project)
    text = (project / "doc" / "lpf_datasheet.rst").read_text()
    table = text[text.index("Against the prediction"):]

    assert "   * - figure, run / predicted\n     - tt\n     - ss\n     - ff\n   * -" in table
    assert "ff_hot" not in table
    assert "   * - fc (Hz)\n     - 1000 / 1000\n     - 990 / 1000\n     - 1010 / 1000\n" in table
    assert "   * - offset, the worse of mean +- 3 sigma (mV)\n     - 3.2794 / 3.77\n     -\n     -\n" in table


# The run and its commit

def test_run_section(project):
    os.utime(project / "run" / "report.json", (0, 0))
    generate(project)
    text = (project / "doc" / "lpf_datasheet.rst").read_text()

    assert text.startswith(".. generated by cowgm datasheet from the signoff run run of signoff/lpf.toml")
    assert "1970-01-01 (UTC)" in text
    assert "SIGNOFF PASS" in text
    assert f"The run's inputs match commit {COMMIT}." in text


# Same inputs, same bytes

def test_same_inputs_give_same_bytes(committed):
    commit = git(committed, "rev-parse", "HEAD").strip()
    generate(committed, "first", commit)
    result = cowgm(committed, "--out", "second")
    assert result.returncode == 0, result.stderr

    first, second = snapshot(committed / "first"), snapshot(committed / "second")
    assert sorted(map(str, first)) == ["lpf_datasheet.rst", *(f"lpf_datasheet/{name}.svg" for name in (
        "ac_gain", "fc_mismatch", "noise_density", "offset", "q_mismatch"))]
    assert first == second
    for name, data in first.items():
        assert data.startswith(b"<!-- generated by cowgm datasheet from ") or data.startswith(
            b".. generated by cowgm datasheet from "), name
