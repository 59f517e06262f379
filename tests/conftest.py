import shutil
import subprocess
from pathlib import Path

import pytest

from cowgm import schematic, sizes

REPO = Path(__file__).resolve().parent.parent
SIZING = REPO / "design" / "gmc_ota.toml"
NETLIST_SCRIPT = REPO / "xschem" / "netlist.sh"


def write_schematic(sizing, folder):
    """Write the schematic of a sizing into folder/xschem, next to a copy of netlist.sh."""
    xschem_folder = Path(folder) / "xschem"
    paths = schematic.write(sizes.load(sizing), xschem_folder)
    shutil.copy2(NETLIST_SCRIPT, xschem_folder / NETLIST_SCRIPT.name)
    return paths


def run_netlist(xschem_folder, cell, out_folder):
    return subprocess.run(
        [str(Path(xschem_folder) / NETLIST_SCRIPT.name), cell, str(out_folder)],
        capture_output=True, text=True, stdin=subprocess.DEVNULL)


def netlist(sizing, folder, cell="gmc_ota"):
    """Netlist a sizing through xschem and return the .spice path."""
    write_schematic(sizing, folder)
    out_folder = Path(folder) / "schematic"
    result = run_netlist(Path(folder) / "xschem", cell, out_folder)
    assert result.returncode == 0, f"netlist.sh failed:\n{result.stdout}{result.stderr}"
    path = out_folder / f"{cell}.spice"
    assert path.is_file() and path.stat().st_size > 0, f"netlist.sh wrote no {path}"
    return path


@pytest.fixture(scope="session")
def ota_netlist(tmp_path_factory):
    return netlist(SIZING, tmp_path_factory.mktemp("ota_netlist"))


def listed_misses():
    """Keys of the miss: rows in signoff/pending."""
    keys = set()
    for line in (REPO / "signoff" / "pending").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("miss:"):
            keys.add(words[0].removeprefix("miss:"))
    return keys


def judge_case(key, problem):
    """A failing case passes only while signoff/pending lists it as miss:KEY, and a listed one must fail."""
    print(f"{key}: {problem or 'passes'}")
    if problem:
        assert key in listed_misses(), f"{key} fails ({problem}) and signoff/pending has no miss:{key} row"
    else:
        assert key not in listed_misses(), f"{key} now passes; remove its miss:{key} row from signoff/pending"
