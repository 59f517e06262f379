import os
from pathlib import Path

import pytest

from conftest import REPO
from cowgm import CowgmError
from cowgm.corner import Corner, from_limits

LIMITS = REPO / "signoff" / "gmc_lpf.limits.toml"

CORNER_TABLE = """
[[corner]]
name = "{name}"
process = "tt"
vdd = 1.8
temp = 27
"""


@pytest.mark.parametrize("corner, name", [
    (Corner("tt", 27, 1.8), "tt_27C_1v80_res-typ_cap-typ"),
    (Corner("ff", -40, 1.98, "low", "low"), "ff_n40C_1v98_res-low_cap-low"),
    (Corner("ss", 85, 1.62, "high", "high"), "ss_85C_1v62_res-high_cap-high"),
])
def test_corner_name(corner, name):
    assert corner.name == name


@pytest.mark.parametrize("arguments, problem", [
    (("xx", 27, 1.8), "process 'xx' is unknown"),
    (("tt", 27, 1.8, "typ", "high"), "moves resistors and capacitors together"),
    (("tt", 27, 1.8, "high", "typ"), "moves resistors and capacitors together"),
    (("tt", 27, 1.8, "hot", "hot"), "res corner 'hot' is unknown"),
    (("tt", "27", 1.8), "temp must be a number"),
    (("tt", float("nan"), 1.8), "temp must be a number"),
    (("tt", True, 1.8), "temp must be a number"),
    (("tt", 27, "1.8"), "vdd must be a number"),
])
def test_corner_refuses(arguments, problem):
    with pytest.raises(CowgmError, match=problem):
        Corner(*arguments)


def test_from_limits_gives_corners_in_order():
    assert [corner.name for corner in from_limits(LIMITS)] == [
        "tt_27C_1v80_res-typ_cap-typ", "ss_85C_1v62_res-high_cap-high", "ff_n40C_1v98_res-low_cap-low"]


@pytest.mark.parametrize("text, problem", [
    (None, "does not exist"),
    ("[[corner]\nprocess = 'tt'\n", "not valid TOML"),
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\] tables"),
    (CORNER_TABLE.format(name="typical") + CORNER_TABLE.format(name="nominal"), "names a corner twice"),
    (CORNER_TABLE.format(name="typical")
     + "[[corner]]\nname = 'typical'\nprocess = 'ss'\ntemp = 85\nvdd = 1.62\n", "the same name"),
    ("[[corner]]\nprocess = 'tt'\ntemp = 27\n", "'vdd' is missing"),
    ("[[corner]]\nprocess = 'tt'\ntemp = 27\nvdd = 1.8\nvoltage = 1.8\n", "unknown keys voltage"),
])
def test_from_limits_refuses(tmp_path, text, problem):
    path = tmp_path / "block.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CowgmError, match=problem):
        from_limits(path)


@pytest.mark.parametrize("corner, parameters, rescap", [
    (Corner("tt", 27, 1.8), ("tt", "nom", "nom"), "res_typical__cap_typical"),
    (Corner("ss", 85, 1.62, "high", "high"), ("ss", "high", "high"), "res_high__cap_high"),
    (Corner("ff", -40, 1.98, "low", "low"), ("ff", "low", "low"), "res_low__cap_low"),
])
def test_model_files_in_order(corner, parameters, rescap):
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    process, res, cap = parameters
    names = [f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
             "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
             "models_capacitors"]
    expected = [combined / "continuous" / f"{name}.spice" for name in names]
    expected += [combined / "corners" / f"{process}.spice",
                 combined / "corners" / process / "specialized_cells.spice",
                 combined / "rescap" / f"{rescap}.spice",
                 combined / "rescap" / f"{rescap}__lin.spice"]
    assert corner.model_files("sky130A") == expected


def test_model_files_refuses_unknown_kit():
    with pytest.raises(CowgmError, match="kit 'nokit' is not supported"):
        Corner("tt", 27, 1.8).model_files("nokit")


def test_model_files_take_opt_pdk_when_pdk_root_is_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    files = Corner("tt", 27, 1.8).model_files("sky130A")
    assert all(str(path).startswith("/opt/pdk/sky130A/") for path in files)


def test_model_files_refuse_pdk_root_that_is_no_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    with pytest.raises(CowgmError, match=f"PDK_ROOT={tmp_path / 'none'} is not a folder"):
        Corner("tt", 27, 1.8).model_files("sky130A")
