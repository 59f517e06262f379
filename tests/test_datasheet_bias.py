import hashlib
import json
import re
import shutil
from pathlib import Path

import pytest

from conftest import REPO, drop_lines, replace, snapshot
from cowgm import CowgmError, datasheet, datasheet_bias

CASE = REPO / "tests" / "cases" / "datasheet_bias"
COMMIT = "0123456789abcdef0123456789abcdef01234567"
SPEC = Path("run/spec")
VALUES = SPEC / "values.csv"
PLOTS = ["iout_mismatch.svg", "startup.svg", "temperature.svg", "trim.svg"]


@pytest.fixture
def project(tmp_path):
    """The fixture project of a ptat_bias block named bias, with its signoff run in run/."""
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    return root


def generate(root, out="doc"):
    return datasheet.write(root, "bias", root / "signoff" / "bias.toml", root / "run", COMMIT, root / out)


def edited_prediction(old, new):
    """An edit of the prediction, with the run's report given its new hash so only the edit is judged."""
    def spoil(root):
        path = root / "design/bias/prediction.json"
        replace(path, old, new)
        report = json.loads((root / "run/report.json").read_text())
        report["inputs"]["design/bias/prediction.json"] = hashlib.sha256(path.read_bytes()).hexdigest()
        (root / "run/report.json").write_text(json.dumps(report, indent=1) + "\n")
    return spoil


# The fixture's figures, each worked out from its values and written into the test

def test_datasheet_of_fixture(project):
    generate(project)
    text = (project / "doc/bias_datasheet.rst").read_text()

    assert sorted(path.name for path in (project / "doc/bias_datasheet").iterdir()) == PLOTS
    assert "Dynamic range" not in text and "figure of merit" not in text
    assert "is taken at the nominal trim code, 6." in " ".join(text.split())

    # sigma over mean of 4.9, 5.0, 5.1 and 5.0 nA: sqrt(0.02 / 3) / 5 = 1.633 %
    assert ("   * - ``iout_mismatch``, sigma over mean of 4 samples at tt\n     - output spread over mismatch\n"
            "     - at most 0.02\n     - 0.01633 (tt)\n     - 0.01633\n     - 0.01633 (tt)\n"
            "     - 0.00367 (18.4 %) at tt\n") in text
    assert "   * - output sigma over mean, 4 samples (%)\n     - 1.633 / 1.5\n     -\n     -\n" in text

    # the ramp leaves the 5 % band last at 5.5 nA, 200 us, and reaches 5.0 nA at 300 us: 250 us
    assert "settling times, 250 us (row ``startup``)" in text
    assert "The ramp output rises to 12 nA up to 100 us, off the axis." in text

    assert ("   * - output at 85 C over -40 C, R flat\n     - 1.5 / 1.51\n     - 1.5 / 1.51\n     - 1.5 / 1.52\n"
            in text)
    assert "   * - lowest code over the nominal code\n     - 0.66667 / 0.6667\n" in text


# Refused runs

REFUSED = {
    "missing row": (lambda root: drop_lines(root / VALUES, "ptat_ratio,"), "has no value of row ptat_ratio"),
    "statistic given twice": (lambda root: replace(root / VALUES, "iout_mismatch,", 'iout_mismatch,"tt, sigma/mean '
                                                   'of 4 samples",0.02,,layout\niout_mismatch,'),
                              "row iout_mismatch has 2 values at tt, not one"),
    "missing start curve": (lambda root: (root / SPEC / "startup/tt/startup_dead.txt").unlink(),
                            "startup/tt/startup_dead.txt is missing"),
    "garbled start curve": (lambda root: replace(root / SPEC / "startup/tt/startup_ramp.txt", "5.50000000e+00",
                                                 "5.5000000Oe+00"),
                            "startup_ramp.txt line 5 is not 2 numbers"),
    "start curve of another run": (lambda root: replace(root / VALUES, "startup,tt,250,", "startup,tt,260,"),
                                   "the settling time of startup_ramp and startup_dead gives 250, where "
                                   "values.csv holds 260"),
    "start times that fall": (lambda root: replace(root / SPEC / "startup/tt/startup_dead.txt", "1.50000000e-04",
                                                   "0.90000000e-04"),
                              "startup_dead.txt: the times do not rise"),
    "missing trim code": (lambda root: drop_lines(root / SPEC / "trim/ss/trim.out", "iout_code15_na"),
                          "trim/ss/trim.out prints iout_code15_na 0 times"),
    "garbled trim code": (lambda root: replace(root / SPEC / "trim/ff/trim.out", "iout_code3_na = 3.",
                                               "iout_code3_na = x."),
                          "iout_code3_na = x.9166666667e+00 is not a number"),
    "temperature curve of another run": (lambda root: replace(root / SPEC / "ptat/ff/ptat.out", "5.7000000000e+00",
                                                              "5.8000000000e+00"),
                                         "iout_hot_na / iout_cold_na gives 1.526316, where values.csv holds 1.5"),
    "missing temperature": (lambda root: replace(root / SPEC / "ptat/tt/points.spice", "temp_cold=-40.0 ", ""),
                            "ptat/tt/points.spice sets no temp_cold"),
    "missing sample": (lambda root: (root / SPEC / "op/tt_sample_3/op.out").unlink(),
                       "op/tt_sample_3/op.out is missing"),
    "prediction without a ratio": (edited_prediction('"declared": 2.1', '"declared_ratio": 2.1'),
                                   "design/bias/prediction.json has no temperature_ratio.ss.declared"),
}


@pytest.fixture(scope="module")
def earlier(tmp_path_factory):
    root = tmp_path_factory.mktemp("earlier") / "project"
    shutil.copytree(CASE, root)
    generate(root)
    return root / "doc"


@pytest.mark.parametrize("case", REFUSED)
def test_refused_run_leaves_earlier_datasheet(project, earlier, case):
    spoil, message = REFUSED[case]
    shutil.copytree(earlier, project / "doc")
    before = snapshot(project / "doc")
    assert len(before) == 1 + len(PLOTS)

    spoil(project)
    with pytest.raises(CowgmError, match=re.escape(message)):
        generate(project)
    assert snapshot(project / "doc") == before


# A curve and values.csv agree to a millionth, just inside and just past

@pytest.mark.parametrize("found, recorded, held", [
    (250.0, 250.0 * (1 + 0.9e-6), True),
    (250.0 * (1 + 0.9e-6), 250.0, True),
    (250.0, 250.0 * (1 + 1.1e-6), False),
    (250.0 * (1 + 1.1e-6), 250.0, False),
])
def test_agreement(found, recorded, held):
    if held:
        datasheet_bias.agree(found, recorded, "the curve")
    else:
        with pytest.raises(CowgmError, match="the curve gives .* so the two are not of one run"):
            datasheet_bias.agree(found, recorded, "the curve")


# Same inputs, same bytes

def test_same_inputs_give_same_bytes(project):
    generate(project, "first")
    generate(project, "second")
    first, second = snapshot(project / "first"), snapshot(project / "second")

    assert sorted(map(str, first)) == ["bias_datasheet.rst", *(f"bias_datasheet/{name}" for name in PLOTS)]
    assert first == second
    for name, data in first.items():
        assert data.startswith(b"<!-- generated by cowgm datasheet from ") or data.startswith(
            b".. generated by cowgm datasheet from "), name
