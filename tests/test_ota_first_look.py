import math
import os
import re
import subprocess
from string import Template

import pytest

from conftest import REPO, SIZING, judge_case
from cowgm import sizes
from cowgm.kit import kit_path

DECK = REPO / "tests" / "cases" / "ota_first_look.spice"

SUPPLY = 1.8
TAIL_BIAS = 2e-9
SPAN = 0.3
STEP = 0.001
KAPPA = 0.695
OXIDE_CAPACITANCE = 8.3e-3
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
THERMAL_VOLTAGE = BOLTZMANN * (273.15 + 27) / CHARGE

TROUBLE = re.compile(r"error|warning|fatal|abort|not found|unknown|singular|timestep too small", re.I)


def read_columns(path, names):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    assert path.is_file(), f"ngspice wrote no {path.name}"
    lines = path.read_text().splitlines()
    assert lines, f"{path.name} is empty"
    assert lines[0].split()[1:] == names, f"{path.name} has columns {lines[0].split()}"
    rows = []
    for line in lines[1:]:
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            pytest.fail(f"{path.name}: cannot read {line!r}")
        assert len(row) == len(names) + 1, f"{path.name}: cannot read {line!r}"
        assert all(math.isfinite(value) for value in row), f"{path.name}: {line!r}"
        rows.append(row)
    assert rows, f"{path.name} holds no data"
    return rows


@pytest.fixture(scope="session")
def extracted_netlist(tmp_path_factory):
    """Magic's extraction of the built layout, with wiring capacitance."""
    # The extraction and its logs go outside the repository, which other tests snapshot
    # while this one runs beside them.
    folder = tmp_path_factory.mktemp("ota_extraction")
    result = subprocess.run(["signoff", "extract", "signoff/gmc_lpf.toml", "gmc_ota", "--out", str(folder / "logs"),
                             "--to", str(folder)], cwd=REPO, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    path = folder / "gmc_ota.spice"
    assert result.returncode == 0, f"signoff extract failed (run make layout first):\n{result.stdout}{result.stderr}"
    assert path.is_file() and path.stat().st_size > 0, f"signoff extract wrote no {path}"
    return path


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_ota_first_look(view, request, tmp_path):
    ota_netlist = request.getfixturevalue({"schematic": "ota_netlist", "extracted": "extracted_netlist"}[view])
    ota = sizes.load(SIZING).cells["gmc_ota"]
    tail = ota.devices["tail"]
    mirror = ota.devices["mirror"]
    run = tmp_path / "run"
    run.mkdir()

    # deck and the kit's ngspice settings
    deck = Template(DECK.read_text()).substitute(
        models=kit_path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice",
        netlist=ota_netlist,
        vsupply=SUPPLY,
        ibias=TAIL_BIAS,
        tail_w=tail.w,
        tail_l=tail.l,
        span=SPAN,
        step=STEP,
    )
    (run / "ota_first_look.spice").write_text(deck)
    spinit = kit_path("sky130A") / "libs.tech" / "ngspice" / "spinit"
    (run / ".spiceinit").write_text(spinit.read_text())

    result = subprocess.run(
        ["ngspice", "-b", "ota_first_look.spice"],
        cwd=run, capture_output=True, text=True, stdin=subprocess.DEVNULL,
        env={**os.environ, "HOME": str(run), "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (run / "ngspice.log").write_text(log)
    assert result.returncode == 0, log
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    assert not trouble, "\n".join(trouble)

    # results
    (op,) = read_columns(run / "op.txt", ["i(vout)", "i(vsense)"])
    sweep = read_columns(run / "dc.txt", ["i(vout)", "i(vsense)"])
    (ac,) = read_columns(run / "ac.txt", ["gm"])
    assert (run / "pole.txt").is_file(), "ngspice wrote no pole.txt"
    try:
        (mirror_pole,) = [float(word) for word in (run / "pole.txt").read_text().split()]
    except ValueError:
        pytest.fail(f"pole.txt holds {(run / 'pole.txt').read_text()!r}")

    points = round(2 * SPAN / STEP) + 1
    assert len(sweep) == points
    assert sweep[0][0] == pytest.approx(-SPAN, abs=1e-9)
    assert sweep[-1][0] == pytest.approx(SPAN, abs=1e-9)
    assert ac[0] == pytest.approx(1.0)

    tail_current = op[2]
    low, high = sweep[0], sweep[-1]
    gm = ac[1]
    hand_gm = KAPPA * tail_current / (2 * THERMAL_VOLTAGE)

    # weak-inversion Cgg of the two mirror devices is about (1 - kappa) Cox W L each
    mirror_gm = KAPPA * tail_current / 2 / THERMAL_VOLTAGE
    mirror_capacitance = 2 * (1 - KAPPA) * OXIDE_CAPACITANCE * mirror.w * mirror.l * 1e-12
    hand_pole = mirror_gm / (2 * math.pi * mirror_capacitance)
    print(
        f"\ntail {tail_current * 1e9:.4f} nA ({tail_current / TAIL_BIAS:.4f} of 2 nA)"
        f"\nIout at -{SPAN * 1e3:.0f} mV {low[1] * 1e9:.4f} nA, tail {low[2] * 1e9:.4f} nA,"
        f" ratio {abs(low[1]) / low[2]:.4f}"
        f"\nIout at +{SPAN * 1e3:.0f} mV {high[1] * 1e9:.4f} nA, tail {high[2] * 1e9:.4f} nA,"
        f" ratio {abs(high[1]) / high[2]:.4f}"
        f"\nGm {gm * 1e9:.3f} nS, hand {hand_gm * 1e9:.3f} nS, ratio {gm / hand_gm:.4f}"
        f"\nmirror pole {mirror_pole / 1e3:.2f} kHz, hand {hand_pole / 1e3:.2f} kHz,"
        f" ratio {mirror_pole / hand_pole:.4f} ({view})")

    # the mirror of 2 nA must be flowing before the ratios below mean anything
    assert tail_current == pytest.approx(TAIL_BIAS, rel=0.10)

    # saturation at the tail current at both ends
    assert abs(low[1]) == pytest.approx(low[2], rel=0.05)
    assert abs(high[1]) == pytest.approx(high[2], rel=0.05)

    # out current rises with inp
    assert gm > 0
    assert low[1] < 0 < high[1]
    rises = [later[1] > earlier[1] for earlier, later in zip(sweep, sweep[1:])]
    assert all(rises), f"Iout falls at {rises.index(False)} steps from -{SPAN} V"

    # Gm at zero differential input against kappa Ib / 2 VT
    assert gm == pytest.approx(hand_gm, rel=0.15)

    # The hand value leaves out junctions and wiring, so it is held to the
    # extracted netlist only, where they are present.
    if view == "extracted":
        ratio = mirror_pole / hand_pole
        problem = None if abs(ratio - 1) <= 0.25 else (
            f"mirror pole {mirror_pole / 1e3:.2f} kHz against a hand value of {hand_pole / 1e3:.2f} kHz, "
            f"ratio {ratio:.4f}, more than 25 % off")
        judge_case("ota_first_look_mirror_pole_extracted", problem)
