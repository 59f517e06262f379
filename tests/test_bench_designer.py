import os
import subprocess
from pathlib import Path

import pytest

from conftest import NETLIST_SCRIPT, ODD_SIZING, REPO, edited_sizing, read_netlist
from cowgm import CowgmError, netlist, schematic, sizes
from cowgm.bench import read_bias
from cowgm.corner import Corner
from test_benches import launch

LAUNCHER = REPO / "benches" / "run"
DESIGN = REPO / "design" / "gmc_lpf.toml"
CASES = REPO / "tests" / "cases"
TT = Corner("tt", 27, 1.8)
SS = Corner("ss", 85, 1.62, "high", "high")
FF_HOT = Corner("ff", 85, 1.98)

# Left out of the snapshots: git's own files, the environment and Python's caches
UNWATCHED = {".git", ".venv", "__pycache__", ".pytest_cache"}

BIAS_AT_TT = ("corner = tt_27C_1v80_res-typ_cap-typ\nibias = 5.436e-09 A\ntail = 5.5e-09 A\n"
              "fc_pred = 1000.02 Hz\nfc_pred_schematic = 1046.99 Hz\n")


def mine(tmp_path):
    """The committed sizing copied into tmp_path/build/mine, naming the repository's design file."""
    folder = tmp_path / "build" / "mine"
    folder.mkdir(parents=True)
    return edited_sizing(folder, {"targets.design": str(DESIGN)})


def designer(arguments, cwd):
    """benches/run started by hand, with no SIGNOFF_ variables."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([str(LAUNCHER), *map(str, arguments)], cwd=cwd, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def snapshot(top):
    """Every file and folder under top, with size and time of each file."""
    entries = {}
    for folder, folders, names in os.walk(top):
        folders[:] = [name for name in folders if name not in UNWATCHED]
        for name in folders:
            entries[Path(folder, name).relative_to(top)] = "folder"
        for name in names:
            status = Path(folder, name).lstat()
            entries[Path(folder, name).relative_to(top)] = (status.st_size, status.st_mtime_ns)
    return entries


def changed(before, after):
    return sorted(str(path) for path in before.keys() | after.keys() if before.get(path) != after.get(path))


def figures(result, names):
    assert result.returncode == 0, f"benches/run failed:\n{result.stderr}"
    printed = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name not in printed, f"benches/run printed {line!r}"
        printed[name] = float(value)
    assert list(printed) == names, f"benches/run printed {result.stdout!r}"
    return printed


# a designer's run

def test_ac_on_own_sizing_writes_only_its_run_folder(tmp_path):
    sizing = mine(tmp_path)
    repository, tree = snapshot(REPO), snapshot(tmp_path)

    result = designer(["ac", "--sizing", "build/mine/sizing.json", "--corner", "tt"], cwd=tmp_path)

    designed = figures(result, ["fc_hz", "q", "fc_error_pct"])
    folder = sizing.parent / "benches" / f"ac_{TT.name}"
    touched = changed(repository, snapshot(REPO))
    assert touched == [], f"the run changed the repository: {touched}"
    run_folder = folder.relative_to(tmp_path)
    outside = [path for path in changed(tree, snapshot(tmp_path))
               if Path(path) not in (run_folder, *run_folder.parents) and run_folder not in Path(path).parents]
    assert outside == [], f"the run wrote outside {folder}: {outside}"
    assert (folder / "cells.spice").read_text() == netlist.netlist(sizes.load(sizing))

    # signoff's form on the same netlist and corner
    header = tmp_path / "signoff" / "header.spice"
    header.parent.mkdir()
    header.write_text(TT.header("sky130A") + f"\n.param vdd={TT.vdd:g}\n")
    assert (folder / "header.spice").read_text() == header.read_text()
    result, _ = launch(tmp_path / "signoff", "ac", folder / "cells.spice", header=header)
    signed = figures(result, ["fc_hz", "q", "fc_error_pct"])
    assert designed["fc_hz"] == pytest.approx(signed["fc_hz"], rel=1e-3)


def test_corner_label_and_process_give_one_run(tmp_path):
    sizing = mine(tmp_path)
    out = tmp_path / "runs"

    labelled = figures(designer(["op", "--sizing", sizing, "--corner", "ss", "--out", out], tmp_path), ["itotal_na"])
    spelled = designer(["op", "--sizing", sizing, "--process", "ss", "--temp", 85, "--vdd", 1.62,
                        "--res", "high", "--cap", "high", "--out", out], tmp_path)

    assert figures(spelled, ["itotal_na"]) == labelled
    assert sorted(path.name for path in out.iterdir()) == [f"op_{SS.name}"]
    assert (out / f"op_{SS.name}" / "bias.txt").read_text().startswith(f"corner = {SS.name}\n")


def test_corner_label_of_the_design_file(tmp_path):
    sizing = mine(tmp_path)

    figures(designer(["op", "--sizing", sizing, "--corner", "ff_hot"], tmp_path), ["itotal_na"])

    assert (sizing.parent / "benches" / f"op_{FF_HOT.name}" / "bias.txt").is_file()


@pytest.mark.parametrize("arguments, message", [
    (["ac", "--sizing", "build/mine/none.json", "--corner", "tt"], "build/mine/none.json does not exist"),
    (["ac", "--sizing", "build/mine/garbled.json", "--corner", "tt"], "garbled.json is not valid JSON"),
    (["ac", "--sizing", "build/mine/sizing.json", "--corner", "hot"],
     "corner 'hot' is not in design/gmc_lpf.toml; its corners are tt, ss, ff, ss_cold, ff_hot_1v62, ss_hot_rc_low, ff_cold_rc_high, ff_hot"),
    (["ac", "--sizing", "build/mine/sizing.json", "--process", "ss", "--temp", "-40", "--vdd", "1.62"],
     "no model card for corner ss_n40C_1v62_res-typ_cap-typ"),
    (["pz", "--sizing", "build/mine/sizing.json", "--corner", "tt"],
     "there is no bench 'pz'; the benches are ac, noise, offset, op, thd"),
    (["ac", "--sizing", "build/mine/sizing.json", "--corner", "tt", "--out", "build/mine/sizing.json"],
     "--out build/mine/sizing.json is a file, not a folder"),
    (["ac", "--sizing", "build/mine/no_fc.json", "--corner", "tt"],
     "the cutoff fc (Hz) must be a positive number, not None"),
    (["thd", "--sizing", "build/mine/far_tone.json", "--corner", "tt"],
     "the THD tone of 500000 Hz from tests/cases/bench_far_tone.toml lies outside the ac sweep of 1 Hz to 100000 Hz"),
], ids=["missing_sizing", "garbled_sizing", "unknown_label", "no_card", "unknown_bench", "out_is_a_file",
        "design_without_fc", "tone_outside_the_sweep"])
def test_designer_refuses(tmp_path, arguments, message):
    mine(tmp_path)
    (tmp_path / "build" / "mine" / "garbled.json").write_text('{"format": 1,\n')
    for name, design in (("no_fc.json", "bench_no_fc.toml"), ("far_tone.json", "bench_far_tone.toml")):
        edited_sizing(tmp_path / "build" / "mine", {"targets.design": str(CASES / design)}, name=name)
    repository, tree = snapshot(REPO), snapshot(tmp_path)

    result = designer(arguments, tmp_path)

    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and message in result.stderr, result.stderr
    assert changed(repository, snapshot(REPO)) == []
    assert changed(tree, snapshot(tmp_path)) == []


def test_cell_goes_without_sizing(tmp_path):
    sizing = mine(tmp_path)

    result = designer(["ac", "--sizing", sizing, "--corner", "tt", "--cell", "gmc_lpf"], tmp_path)

    assert result.returncode == 2 and result.stdout == ""
    assert "give --cell for signoff's run of a committed sizing, or --sizing, not both" in result.stderr
    assert not (sizing.parent / "benches").exists()


# cowgm bias's answer

def test_read_bias():
    assert read_bias(BIAS_AT_TT, TT) == (5.436e-09, 1000.02)


@pytest.mark.parametrize("old, new, message", [
    ("ibias = 5.436e-09 A", "ibias = 5.436e-09", "not a number, one space and the unit A"),
    ("fc_pred = 1000.02 Hz", "fc_pred = 1000.02", "not a number, one space and the unit Hz"),
    ("ibias = 5.436e-09 A", "ibias = 5.436 nA", "ibias in nA, not A"),
    ("fc_pred = 1000.02 Hz", "fc_pred = 1.00002 kHz", "fc_pred in kHz, not Hz"),
    ("fc_pred = 1000.02 Hz\n", "", "printed no fc_pred"),
    ("ibias = 5.436e-09 A", "ibias = 5.436e-09  A", "not a number, one space and the unit A"),
    ("corner = tt_27C_1v80_res-typ_cap-typ", "corner = ss_85C_1v62_res-high_cap-high", "not tt_27C_1v80"),
    ("tail = 5.5e-09 A\n", "tail = 5.5e-09 A\ntail = 5.5e-09 A\n", "tail twice"),
], ids=["ibias_no_unit", "fc_pred_no_unit", "ibias_in_na", "fc_pred_in_khz", "no_fc_pred", "two_spaces",
        "other_corner", "twice"])
def test_read_bias_refuses(old, new, message):
    with pytest.raises(CowgmError, match=message):
        read_bias(BIAS_AT_TT.replace(old, new), TT)


# netlist.sh on a folder of schematics

def test_netlist_script_takes_a_schematic_folder(tmp_path):
    folder = tmp_path / "odd" / "xschem"
    schematic.write(sizes.load(ODD_SIZING), folder)

    result = subprocess.run([str(NETLIST_SCRIPT), "gmc_lpf", str(tmp_path / "schematic"), str(folder)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)

    assert result.returncode == 0, result.stdout + result.stderr
    ota = read_netlist(tmp_path / "schematic" / "gmc_lpf.spice")["gmc_ota"][1]
    assert (ota["XM3"][2]["W"], ota["XM3"][2]["L"]) == ("5", "3")


def test_netlist_script_refuses_a_folder_without_the_cell(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()

    result = subprocess.run([str(NETLIST_SCRIPT), "gmc_lpf", str(tmp_path / "schematic"), str(empty)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)

    assert result.returncode == 1
    assert f"{empty}/gmc_lpf.sch does not exist" in result.stderr
    assert not (tmp_path / "schematic").exists()
