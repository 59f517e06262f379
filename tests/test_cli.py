import json
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import REPO, SIZING

DESIGN = REPO / "design" / "gmc_lpf.toml"
MODELS = REPO / "build" / "models"
TT = ["--process", "tt", "--temp", "27", "--vdd", "1.8"]
COMMITTED = ("design/gmc_lpf", "netlist", "xschem")

# a hung command fails its test after this long instead of stalling the run
GUARD_S = 600


def cowgm(*arguments, cwd=REPO, environment=None):
    return subprocess.run([sys.executable, "-m", "cowgm", *map(str, arguments)], cwd=cwd, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, env=environment, timeout=GUARD_S)


def passed(result):
    assert result.returncode == 0, f"exit {result.returncode}:\n{result.stdout}{result.stderr}"
    return result


def refused(result, *named):
    """One line on stderr naming each of named, exit 1 and no traceback."""
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1, f"exit {result.returncode}:\n{result.stdout}{result.stderr}"
    assert len(lines) == 1 and "Traceback" not in result.stderr, result.stderr
    for words in named:
        assert words in lines[0], f"{words!r} not in {lines[0]!r}"
    return lines[0]


def committed_bytes():
    return {path: path.read_bytes() for folder in COMMITTED for path in sorted((REPO / folder).rglob("*"))
            if path.is_file()}


def same_layout(first, second):
    a, b = db.Layout(), db.Layout()
    a.read(str(first))
    b.read(str(second))
    return db.LayoutDiff().compare(a, b)


# Own sizings stay out of the committed views

def test_size_without_out_leaves_committed_views(tmp_path):
    before = committed_bytes()

    result = passed(cowgm("size", "--quiet"))
    passed(cowgm("netlist", SIZING))
    passed(cowgm("schematic", SIZING))

    assert committed_bytes() == before
    assert "wrote build/sizing/sizing.json" in result.stdout


# From another folder with absolute paths

@pytest.fixture(scope="module")
def elsewhere(tmp_path_factory):
    """An empty working folder outside the repository."""
    return tmp_path_factory.mktemp("elsewhere")


def test_size_from_another_folder(elsewhere, tmp_path):
    root = passed(cowgm("size", DESIGN, "--out", tmp_path / "root", "--quiet"))
    away = passed(cowgm("size", DESIGN, "--out", tmp_path / "away", "--quiet", cwd=elsewhere))

    assert away.stdout == root.stdout.replace(str(tmp_path / "root"), str(tmp_path / "away"))
    for name in ("sizing.json", "prediction.json", "search.svg"):
        assert (tmp_path / "away" / name).read_bytes() == (tmp_path / "root" / name).read_bytes(), name


def test_sizing_names_its_design_file(elsewhere, tmp_path):
    rebuilt = passed(cowgm("size", DESIGN, "--out", tmp_path, "--quiet", cwd=elsewhere))

    # a sizing inside the project names its design file from the project's root
    assert rebuilt.returncode == 0
    assert json.loads((tmp_path / "sizing.json").read_text())["targets"]["design"] == str(DESIGN)
    assert json.loads(SIZING.read_text())["targets"]["design"] == "design/gmc_lpf.toml"


@pytest.mark.parametrize("arguments", [
    ("bias", *TT, "--sizing", SIZING),
    ("card", MODELS / "tt_27C_1v80_res-typ_cap-typ.json", "nfet", "--w", "16", "--l", "8", "--ids", "3e-9",
     "--vsb", "0.45"),
], ids=["bias", "card"])
def test_printing_commands_from_another_folder(arguments, elsewhere):
    assert passed(cowgm(*arguments, cwd=elsewhere)).stdout == passed(cowgm(*arguments)).stdout


@pytest.mark.parametrize("command, name", [("netlist", "gmc_lpf.spice"), ("schematic", "gmc_lpf.sch")])
def test_writers_from_another_folder(command, name, elsewhere, tmp_path):
    out = {"netlist": lambda folder: folder / name, "schematic": lambda folder: folder}[command]
    passed(cowgm(command, SIZING, "--out", out(tmp_path / "root")))
    passed(cowgm(command, SIZING, "--out", out(tmp_path / "away"), cwd=elsewhere))

    for path in (tmp_path / "root").iterdir():
        assert (tmp_path / "away" / path.name).read_bytes() == path.read_bytes(), path.name


def test_layout_from_another_folder(elsewhere, tmp_path):
    passed(cowgm("layout", SIZING, "--build", tmp_path / "root"))
    passed(cowgm("layout", SIZING, "--build", tmp_path / "away", cwd=elsewhere))

    # GDS carries the time it was written, so the shapes are compared
    for cell in ("gmc_ota", "gmc_lpf"):
        assert same_layout(tmp_path / "root" / "gds" / f"{cell}.gds", tmp_path / "away" / "gds" / f"{cell}.gds")


def test_unitcap_from_another_folder(elsewhere, tmp_path):
    root = passed(cowgm("unitcap", DESIGN, "--build", tmp_path / "root"))
    away = passed(cowgm("unitcap", DESIGN, "--build", tmp_path / "away", cwd=elsewhere))

    assert away.stdout == root.stdout.replace(str(tmp_path / "root"), str(tmp_path / "away"))


def test_fit_from_another_folder(elsewhere, tmp_path):
    passed(cowgm("fit", *TT, "--out", tmp_path / "cards", "--runs", tmp_path / "runs", "--quiet", cwd=elsewhere))

    name = "tt_27C_1v80_res-typ_cap-typ.json"
    assert (tmp_path / "cards" / name).read_bytes() == (MODELS / name).read_bytes()


def test_pdk_root_defaults_to_opt_pdk(elsewhere):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}

    result = passed(cowgm("bias", *TT, "--sizing", SIZING, cwd=elsewhere, environment=environment))

    assert result.stdout == passed(cowgm("bias", *TT, "--sizing", SIZING)).stdout


# Messages that name the input at fault

@pytest.mark.parametrize("fc, side", [("1e-06", "at least"), ("2", "at least"), ("1e12", "at most")])
def test_cutoff_outside_the_cards(fc, side, tmp_path):
    line = refused(cowgm("size", "--fc", fc, "--out", tmp_path, "--quiet"), f"fc = {float(fc):g} Hz",
                   "outside what the model cards support", side)

    assert re.search(r"puts fc at (least|most) [0-9.e+]+ Hz", line), line


def test_cutoff_below_every_count(tmp_path):
    refused(cowgm("size", "--fc", "5", "--out", tmp_path, "--quiet"), "fc = 5 Hz",
            "not one unit count inside 20000 um2 could be predicted", "outside the fitted window")


def test_layout_build_that_is_a_file(tmp_path):
    path = tmp_path / "file"
    path.write_text("")

    refused(cowgm("layout", SIZING, "--build", path), f"--build {path} is a file, not a folder")


@pytest.mark.parametrize("command, option", [("size", "--out"), ("schematic", "--out"), ("unitcap", "--build"),
                                             ("fit", "--out"), ("datasheet", "--out")])
def test_output_folder_that_is_a_file(command, option, tmp_path):
    path = tmp_path / "file"
    path.write_text("")
    arguments = {"size": ("size", "--quiet"), "schematic": ("schematic", SIZING), "unitcap": ("unitcap",),
                 "fit": ("fit", *TT, "--quiet"), "datasheet": ("datasheet", "gmc_lpf")}[command]

    # refused before any work, so no progress line comes first
    refused(cowgm(*arguments, option, path), f"{option} {path} is a file, not a folder")


def test_output_under_a_file(tmp_path):
    path = tmp_path / "file"
    path.write_text("")

    refused(cowgm("size", "--out", path / "inside"), f"--out {path / 'inside'} cannot be made",
            f"because {path} is a file")


def test_netlist_out_that_is_a_folder(tmp_path):
    refused(cowgm("netlist", SIZING, "--out", tmp_path), f"--out {tmp_path} is a folder, not a file")


def test_sizing_given_as_card():
    refused(cowgm("card", SIZING, "nfet", "--w", "16", "--l", "8", "--ids", "1e-9"),
            f"{SIZING} is not a model card of cowgm fit", "generated by cowgm size")


def test_typo_in_margins_is_named(tmp_path):
    path = tmp_path / "design.toml"
    text = DESIGN.read_text().replace("\nnoise = 1.3\n", "\nnosie = 1.3\n")
    text = text.replace('limits = "signoff/', f'limits = "{REPO}/signoff/').replace('models = "build/', f'models = "{REPO}/build/')
    path.write_text(text)

    refused(cowgm("size", path, "--out", tmp_path / "out"), "[margins]: unknown keys nosie")


# Interrupts

def interrupted(signal_number, tmp_path):
    """cowgm size stopped by a signal once it reports its first unit count."""
    process = subprocess.Popen([sys.executable, "-m", "cowgm", "size", "--out", str(tmp_path)], cwd=REPO,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, stdin=subprocess.DEVNULL, text=True)
    first = process.stderr.readline()
    assert "searched" in first, first
    process.send_signal(signal_number)
    out, err = process.communicate(timeout=GUARD_S)
    return process.returncode, first + err


@pytest.mark.parametrize("number, code, words", [(signal.SIGINT, 130, "stopped by SIGINT"),
                                                 (signal.SIGTERM, 143, "stopped by SIGTERM")],
                         ids=["sigint", "sigterm"])
def test_size_stops_with_one_line(number, code, words, tmp_path):
    returncode, err = interrupted(number, tmp_path)

    assert returncode == code, err
    assert "Traceback" not in err
    assert err.strip().splitlines()[-1] == f"cowgm size: {words}"
    assert not (tmp_path / "sizing.json").exists()


# Progress and units

def test_size_progress_on_stderr_and_quiet(tmp_path):
    loud = passed(cowgm("size", "--out", tmp_path / "loud"))
    quiet = passed(cowgm("size", "--out", tmp_path / "quiet", "--quiet"))

    counts = [int(match) for match in re.findall(r"^cowgm size: C2 \d+ units searched, (\d+) candidate designs "
                                                 r"predicted$", loud.stderr, flags=re.M)]
    assert counts and counts == sorted(counts) and counts[-1] > 0, loud.stderr
    assert quiet.stderr == ""
    assert loud.stdout == quiet.stdout.replace(str(tmp_path / "quiet"), str(tmp_path / "loud"))


def test_bias_prints_units():
    lines = passed(cowgm("bias", *TT, "--sizing", SIZING)).stdout.splitlines()

    assert re.fullmatch(r"ibias = [0-9.e+-]+ A", lines[1])
    assert re.fullmatch(r"tail = [0-9.e+-]+ A", lines[2])
    assert re.fullmatch(r"fc_pred = [0-9.e+-]+ Hz", lines[3])
    assert re.fullmatch(r"fc_pred_schematic = [0-9.e+-]+ Hz", lines[4])


@pytest.mark.parametrize("command", ["fit", "card", "size", "bias", "layout", "netlist", "schematic", "unitcap",
                                     "datasheet"])
def test_help_gives_defaults(command):
    text = passed(cowgm(command, "--help")).stdout

    if command in ("size", "netlist", "schematic", "layout", "unitcap", "fit"):
        assert "(default: build" in re.sub(r"\s+", " ", text), text
    if command == "size":
        flat = re.sub(r"\s+", " ", text)
        assert "about 10 Hz to 10 kHz" in flat and "0.5 to 5" in flat and "uVrms" in flat


def test_search_plot_has_title_legend_and_mark():
    text = (REPO / "design" / "gmc_lpf" / "search.svg").read_text()

    assert "<title>cowgm size: fc 1000 Hz, Q 0.707, C1 20 + C2 9 units chosen" in text
    for label in ("worst-corner noise", "noise budget", "block area", "area limit", "chosen"):
        assert f">{label}</text>" in text, label
    assert text.count("<circle ") == 2
