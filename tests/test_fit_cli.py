import os

import pytest

from conftest import REPO
from cowgm import card
from cowgm.cli import main
from cowgm.corner import Corner

LIMITS = str(REPO / "signoff" / "gmc_lpf.limits.toml")
DESIGN = str(REPO / "design" / "gmc_lpf.toml")
TT = ["--process", "tt", "--temp", "27", "--vdd", "1.8"]
CARD_NAME = f"{Corner('tt', 27, 1.8).name}.json"


@pytest.mark.parametrize("arguments, problem", [
    ([], "name the corners: --limits FILE, --design FILE, or --process, --temp and --vdd"),
    (["--limits", LIMITS, *TT], "give one of --limits, --design or one corner's --process, --temp and --vdd"),
    (["--design", DESIGN, *TT], "give one of --limits, --design or one corner's --process, --temp and --vdd"),
    (["--limits", LIMITS, "--design", DESIGN], "give one of --limits, --design"),
    (["--design", str(REPO / "design" / "absent.toml")], "design file"),
    ([*TT, "--jobs", "0"], "--jobs must be 1 or more, not 0"),
    ([*TT, "--kit", "nokit"], "kit 'nokit' is not supported"),
    (["--process", "xx", "--temp", "27", "--vdd", "1.8"], "process 'xx' is unknown"),
    (["--limits", LIMITS, "--kit", "nokit"], "kit 'nokit' is not supported"),
])
def test_fit_refuses(tmp_path, capsys, arguments, problem):
    out = tmp_path / "models"
    assert main(["fit", *arguments, "--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert problem in capsys.readouterr().err
    assert not out.exists()


def test_fit_refuses_pdk_root_that_is_no_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    out = tmp_path / "models"
    assert main(["fit", *TT, "--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert f"PDK_ROOT={tmp_path / 'none'} is not a folder" in capsys.readouterr().err
    assert not out.exists()


def test_failed_ngspice_keeps_earlier_card(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text('#!/bin/sh\necho "Error: planted"\nexit 1\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    out = tmp_path / "models"
    out.mkdir()
    earlier = b"earlier card \x00\xff\n"
    (out / CARD_NAME).write_bytes(earlier)

    arguments = ["fit", *TT, "--out", str(out), "--runs", str(tmp_path / "runs"), "--jobs", "2"]
    assert main(arguments) == 1
    assert "Error: planted" in capsys.readouterr().err
    assert (out / CARD_NAME).read_bytes() == earlier
    assert [path.name for path in out.iterdir()] == [CARD_NAME]


def test_fit_one_corner(tmp_path, capsys):
    out = tmp_path / "models"
    arguments = ["fit", *TT, "--out", str(out), "--runs", str(tmp_path / "runs"), "--jobs", "8"]
    assert main(arguments) == 0
    assert f"wrote {out / CARD_NAME}" in capsys.readouterr().out
    assert [path.name for path in out.iterdir()] == [CARD_NAME]

    # sanity bounds on the fitted slope and capacitances, not a comparison with the kit
    loaded = card.load(out / CARD_NAME)
    assert loaded.corner_name == Corner("tt", 27, 1.8).name
    assert 0.6 < loaded.device("nfet").kappa(8.0, 8.0, 1e-9, 0.0) < 0.8
    for device_type in ("nfet", "pfet"):
        device = loaded.device(device_type)
        assert 1e-15 < device.drain_junction(4.0, 0.9) < device.drain_junction(4.0, 0.0) < 4e-15
        assert 0 < device.cgd(8.0, 8.0, 1e-9, 0.0) < 0.1 * device.cgg(8.0, 8.0, 1e-9, 0.0)
    assert 1.0 < loaded.pnp.emission < 1.1 and loaded.pnp.misfit_mv < 2.0
    assert 0.4 < loaded.pnp.veb(5e-9) < 0.6 and 0 < loaded.pnp.veb_sigma(5e-9) < 1e-3
    assert 5e3 < loaded.resistor.sheet_per_um < 1e4 and abs(loaded.resistor.head_ohm) < 1e3
    native = loaded.native
    assert 1e-11 < native.current(0.42, 8.0, 0.9) < native.current(0.42, 8.0) < 1e-9
    assert native.current(1.0, 8.0) > native.current(0.42, 8.0) > native.current(0.42, 25.0)
