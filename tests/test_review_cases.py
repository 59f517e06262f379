import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import REPO, judge_case

CASES = REPO / "tests" / "cases"
LIMITS = tomllib.loads((REPO / "signoff" / "gmc_lpf.limits.toml").read_text())

FIGURE = re.compile(r"^(\w+) = (\S+)$")
TROUBLE = re.compile(r"error|fatal|abort|singular|timestep too small", re.I)


def spec(name):
    (row,) = [row for row in LIMITS["spec"] if row["name"] == name]
    return row


def figures(output, section=None):
    """Figures printed as 'name = value', from the whole output or after one echoed section line."""
    found, inside = {}, section is None
    for line in output.splitlines():
        line = line.strip()
        if section is not None and line.startswith("set "):
            inside = line == section
            continue
        match = FIGURE.match(line)
        if inside and match:
            found[match.group(1)] = float(match.group(2))
    return found


def offset_misses(found):
    limit = spec("offset")
    if "worst_mv" not in found:
        raise AssertionError("the deck printed no worst_mv")
    worst = found["worst_mv"]
    if not limit["min"] <= worst <= limit["max"]:
        return f"|mean| + 3 sigma of {worst:.2f} mV is outside {limit['min']} to {limit['max']} mV"
    return None


def bias_misses(found):
    fc, q = spec("fc"), spec("q")
    needed = ("fc_3sigma_direct", "q_low", "q_high")
    missing = [name for name in needed if name not in found]
    if missing:
        raise AssertionError(f"the deck printed no {', '.join(missing)}")
    centre = (fc["min"] + fc["max"]) / 2
    window = 100 * (fc["max"] - centre) / centre
    problems = []
    if found["fc_3sigma_direct"] > window:
        problems.append(f"3 sigma fc of {found['fc_3sigma_direct']:.1f} % against {window:.0f} %")
    if found["q_low"] < q["min"] or found["q_high"] > q["max"]:
        problems.append(f"Q from {found['q_low']:.3f} to {found['q_high']:.3f}")
    return ", ".join(problems) or None


# deck, section of the first OTA sizes, judge
REVIEW_CASES = {
    "review_bias_mismatch": ("set a at 2n", bias_misses),
    "review_bias_mismatch_ff_cold": ("set a at 2n", bias_misses),
    "review_ota_offset_tt": (None, offset_misses),
    "review_ota_offset_ss_hot": (None, offset_misses),
    "review_ota_offset_ff_cold": (None, offset_misses),
    "review_ota_offset_ff_hot": (None, offset_misses),
}


def run_deck(name, folder):
    text = (CASES / f"{name}.sp").read_text().replace("/opt/pdk/", os.environ["PDK_ROOT"].rstrip("/") + "/")
    (folder / f"{name}.sp").write_text(text)
    for body in CASES.glob("review_*_body.sp"):
        shutil.copy2(body, folder / body.name)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env={**os.environ, "HOME": str(folder)})
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    trouble = [line for line in output.splitlines() if TROUBLE.search(line)]
    assert not trouble, "\n".join(trouble)
    return output


@pytest.mark.parametrize("name", sorted(REVIEW_CASES))
def test_review_case(name, tmp_path):
    """A failing case passes here only while signoff/pending lists it as a miss."""
    section, judge = REVIEW_CASES[name]
    found = figures(run_deck(name, tmp_path), section)
    judge_case(name, judge(found))


# the judges themselves

def test_offset_judge_just_past_each_limit():
    assert offset_misses({"worst_mv": 4.99}) is None
    assert offset_misses({"worst_mv": 5.01})
    assert offset_misses({"worst_mv": -5.01})


def test_bias_judge_just_past_each_limit():
    inside = {"fc_3sigma_direct": 14.9, "q_low": 0.641, "q_high": 0.779}
    assert bias_misses(inside) is None
    assert bias_misses({**inside, "fc_3sigma_direct": 15.1})
    assert bias_misses({**inside, "q_low": 0.639})
    assert bias_misses({**inside, "q_high": 0.781})


def test_judges_refuse_missing_figures():
    with pytest.raises(AssertionError, match="worst_mv"):
        offset_misses({"sigma_mv": 1.0})
    with pytest.raises(AssertionError, match="q_high"):
        bias_misses({"fc_3sigma_direct": 1.0, "q_low": 0.7})


def test_figures_read_only_the_named_section():
    output = "set a at 2n\nq_low = 6.8e-01\nset b at 2n\nq_low = 6.9e-01\n"
    assert figures(output, "set a at 2n") == {"q_low": 0.68}
    assert figures(output, "set b at 2n") == {"q_low": 0.69}
    assert figures(output, "set c at 2n") == {}
