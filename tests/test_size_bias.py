import dataclasses
import json
import re

import pytest

from conftest import REPO, judge_case
from cowgm import CowgmError, card, ptat, read_toml
from cowgm.size import bias, spec_row

DESIGN = REPO / "design" / "ptat_bias.toml"
LIMITS = REPO / "signoff" / "ptat_bias.limits.toml"
COMMITTED = REPO / "design" / "ptat_bias"


def design_copy(folder, *edits):
    """A copy of design/ptat_bias.toml with (pattern, replacement) edits, each matching once."""
    text = DESIGN.read_text()
    edits = edits + ((r'^limits = .*$', f'limits = "{LIMITS}"'),
                     (r'^models = .*$', f'models = "{REPO / "build" / "models"}"'))
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        assert count == 1, pattern
    path = folder / "ptat_bias.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def targets():
    return bias.load_targets(DESIGN)


@pytest.fixture(scope="module")
def sized(targets):
    return bias.size(targets)


# trim window

def trim_rows():
    return bias.load_targets(DESIGN).rows


# Legs of two units give steps of 2 / source: 6.06 % at 33 source units and 4.88 % at 41
# are the nearest tables outside the 5.0 to 6.0 % window, 5.88 % and 5.0 % the nearest inside.
@pytest.mark.parametrize("base, accepted", [(21, False), (22, True), (28, True), (29, False)])
def test_trim_step_window(base, accepted):
    trim = bias.Trim(base, (2, 4, 8, 16), 6)
    source = trim.units(6)
    if accepted:
        ratios = bias.check_trim(trim, source, trim_rows())
        assert ratios[6] == 1.0
    else:
        with pytest.raises(CowgmError, match=r"trim step is (6\.06|4\.88) %.*outside 5 to 6 %"):
            bias.check_trim(trim, source, trim_rows())


@pytest.mark.parametrize("nominal, accepted", [(5, False), (6, True), (7, True), (8, False)])
def test_trim_nominal_code(nominal, accepted):
    # 18 source units hold the step at 5.56 % for each nominal code
    legs = (1, 2, 4, 8)
    trim = bias.Trim(18 - bias.Trim(0, legs, nominal).units(nominal), legs, nominal)
    if accepted:
        bias.check_trim(trim, 18, trim_rows())
    else:
        with pytest.raises(CowgmError, match=f"nominal trim code is {nominal}"):
            bias.check_trim(trim, 18, trim_rows())


def test_trim_legs_must_be_binary():
    with pytest.raises(CowgmError, match="not binary-weighted"):
        bias.check_trim(bias.Trim(11, (1, 2, 5, 8), 6), 18, trim_rows())


def test_trim_nominal_must_match_the_sources():
    with pytest.raises(CowgmError, match="gives 18 output units, not the 19"):
        bias.check_trim(bias.Trim(12, (1, 2, 4, 8), 6), 19, trim_rows())


def test_committed_trim_table(sized):
    assert sized.trim_ratios[0] == pytest.approx(12 / 18)
    assert sized.trim_ratios[15] == pytest.approx(27 / 18)


# saturation headroom

def test_headroom_just_past_the_limit(targets, sized):
    held = sized.figures[:targets.checked]
    least = min(value for figures in held for value in figures.margins.values())
    just_under = dataclasses.replace(targets, saturation_vt=least * 0.999)
    bias.size(just_under)
    just_over = dataclasses.replace(targets, saturation_vt=least * 1.001)
    with pytest.raises(CowgmError, match=r"sits [0-9.]+ VT from saturation at"):
        bias.size(just_over)


def test_headroom_is_checked_at_every_held_corner(targets, sized):
    margins = {figures.label: min(figures.margins.values()) for figures in sized.figures[:targets.checked]}
    assert set(margins) == {"tt", "ss", "ff"}
    # the amplifier's tail is tightest where VEB is lowest, hot
    assert min(margins, key=margins.get) == "ss"


# the start-up

def test_standing_current_is_added_to_the_supply(targets, sized):
    design = sized.design
    floor = targets.devices["floor"]
    for figures, corner in zip(sized.figures, targets.corners):
        native = card.for_corner(corner, targets.models).native
        # U2 with its drain at the corner's supply, as sense sits while the core runs
        assert figures.standing == native.current(floor.w, floor.l, corner.vdd)
        mirror = figures.core / design["units"]["source"] * bias.supply_units(design, targets.trim)
        assert figures.supply == pytest.approx(mirror + figures.standing, rel=1e-12, abs=0), figures.label
        assert figures.standing > 0


def test_sense_copy_at_the_core_source_gate_voltage(targets, sized):
    sense = targets.devices["sense"]
    for figures, corner in zip(sized.figures, targets.corners):
        pfet = card.for_corner(corner, targets.models).device("pfet")
        source_gate = corner.vdd - figures.gate_line
        assert figures.sense == pytest.approx(pfet.current(sense.w, sense.l, source_gate, 0.0), rel=1e-9)
        assert figures.release == figures.sense / figures.standing


def test_start_up_release_just_past_the_margin(targets, sized):
    # held at the limits file's corners only: the corners beyond are predicted, and may sit lower
    held = sized.figures[:targets.checked]
    tightest = min(held, key=lambda figures: figures.release)
    assert tightest.label == "ss"
    assert all(figures.release >= targets.startup_release for figures in held)
    just_inside = bias.size(dataclasses.replace(targets, startup_release=tightest.release * 0.999))
    assert just_inside.design == sized.design
    just_past = dataclasses.replace(targets, startup_release=tightest.release * 1.001)
    with pytest.raises(CowgmError, match=rf"the start-up's sense copy U1 carries [0-9.]+ nA at ss, "
                                         rf"{tightest.release:.3g} times the [0-9.]+ nA of the floor U2"):
        bias.size(just_past)


def test_prediction_writes_the_start_up_at_every_corner(tmp_path, targets, sized):
    bias.write(sized, targets, tmp_path)
    corners = json.loads((tmp_path / "prediction.json").read_text())["corners"]
    assert list(corners) == targets.labels
    for figures in sized.figures:
        startup = corners[figures.label]["startup"]
        assert startup == {"standing_na": pytest.approx(figures.standing * 1e9, rel=1e-3),
                           "sense_na": pytest.approx(figures.sense * 1e9, rel=1e-3),
                           "release": pytest.approx(figures.release, rel=5e-3)}


# over temperature

def test_ideal_ratio_by_hand():
    assert bias.ideal_ratio() == pytest.approx(1.536, abs=5e-4)
    assert bias.ideal_ratio() == pytest.approx(358.15 / 233.15, rel=1e-12)


def test_ratio_with_resistor_flat_stays_near_absolute_temperature(sized):
    for label, ratios in sized.ratios.items():
        assert ratios["ngspice"] == pytest.approx(1.536, rel=0.03), label


def test_ratio_with_declared_coefficients(sized):
    # the plan's hand figure: about 2.06 for 85 C over -40 C
    for label, ratios in sized.ratios.items():
        assert 2.0 < ratios["declared"] < 2.12, label
    assert sized.ratios["tt"]["declared"] == pytest.approx(2.06, abs=0.01)


def test_declared_factor_by_hand():
    # tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3, tc2 = 2.7e-6, tnom = 25 C
    def r(t):
        return 1 - 2.47e-3 * (t - 25) + 2.7e-6 * (t - 25) ** 2
    assert bias.declared_factor("sky130A", 2000.0, -40) == pytest.approx(r(-40) / r(27), rel=1e-9)


def test_ratio_needs_both_ends(tmp_path):
    path = design_copy(tmp_path, (r'^\[\[corner\]\]\nname = "tt_hot"\nprocess = "tt"\ntemp = 85\nvdd = 1.8\n\n', ''))
    with pytest.raises(CowgmError, match="no tt corners at -40 and 85 C"):
        bias.size(bias.load_targets(path))


# the design file

@pytest.mark.parametrize("edit, named", [
    ((r"^iout_na = .*$", "iout_na = -5.0"), "iout_na"),
    ((r"^segments = .*$", "segments = 0"), "segments"),
    ((r"^q2_units = .*$", 'q2_units = "8"'), "q2_units"),
    ((r"^block = .*$", 'block = "nokit_bias"'), "not a ptat_bias design"),
    ((r"^legs = .*$", "legs = [1, 2, 4]"), "trim.legs"),
    ((r"^nominal_code = .*$", "nominal_code = 16"), "nominal_code"),
    ((r"^unit = .*$", 'unit = {type = "nfet", w = 4.0, l = 8.0}'), "devices.unit"),
    ((r"^kick = .*\n", ""), "lacks kick"),
    ((r"^startup_release = .*\n", ""), "margins.startup_release must be a positive number, not None"),
    ((r"^startup_release = .*$", "startup_release = 0"), "margins.startup_release"),
])
def test_garbled_design_file_is_refused(edit, named, tmp_path):
    with pytest.raises(CowgmError, match=re.escape(named)):
        bias.load_targets(design_copy(tmp_path, edit))


@pytest.mark.parametrize("entry", ["pnp", "native"])
def test_missing_entry_in_a_card_is_refused(tmp_path, targets, entry):
    models = tmp_path / "models"
    models.mkdir()
    for path in targets.models.glob("*.json"):
        data = json.loads(path.read_text())
        del data[entry]
        (models / path.name).write_text(json.dumps(data))
    with pytest.raises(CowgmError, match=f"no {entry} entry"):
        bias.size(dataclasses.replace(targets, models=models))


# the written files

def test_rebuild_writes_the_committed_bytes(tmp_path, targets, sized):
    bias.write(sized, targets, tmp_path)
    for name in ("sizing.json", "prediction.json"):
        assert (tmp_path / name).read_bytes() == (COMMITTED / name).read_bytes(), name


def test_sizing_reads_back(tmp_path, targets, sized):
    bias.write(sized, targets, tmp_path)
    loaded = ptat.load(tmp_path / "sizing.json")
    assert loaded.units == sized.design["units"]
    assert loaded.segment_l == sized.design["segment_l"]
    assert len(ptat.parts(loaded)) == len(ptat.parts(ptat.load(COMMITTED / "sizing.json")))


def test_declared_coefficient_ratio_against_the_row(sized):
    """With the kit's declared tc1 and tc2, which ngspice leaves out, the output's ratio leaves the
    ptat_ratio row at every corner; the case stays listed until gmc_lpf_ptat centres fc."""
    row = spec_row(read_toml(LIMITS, "limits file"), "ptat_ratio", "limits")
    low, high = row["min"], row["max"]
    outside = {label: ratios["declared"] for label, ratios in sized.ratios.items()
               if not low <= ratios["declared"] <= high}
    problem = ", ".join(f"{value:.3f} at {label}" for label, value in outside.items())
    judge_case("ptat_bias_declared_tc_ratio", f"{problem} against {low} to {high}" if outside else "")
