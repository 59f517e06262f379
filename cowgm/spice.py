"""Running ngspice decks, one thread each, in run folders of their own."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from cowgm import CowgmError
from cowgm.kit import kit_path

OPTIONS = ".option gmin=1e-15 reltol=1e-6 abstol=1e-18 vntol=1e-9"

CONTROL_START = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames"""

# Lines of ngspice's output that void a run
TROUBLE = re.compile(
    r"\berror|fatal|abort|singular matrix|timestep too small|could not find|no such vector|"
    r"unknown (?:parameter|model|subckt|device)|undefined|not found|can't find|cannot|failed|"
    r"not a valid|ignored|"
    r"warning: .*(?:no dc path|floating)",
    re.IGNORECASE)

PRINTED = re.compile(r"^\s*([A-Za-z_][\w.\[\]@()]*)\s*=\s*(\S+)\s*$")


def spiceinit(kit):
    path = kit_path(kit) / "libs.tech" / "combined" / "spinit"
    if not path.is_file():
        raise CowgmError(f"ngspice start-up file {path} is missing")
    return path


def run(deck, folder, kit, name="deck"):
    """Runs a deck in folder and returns what ngspice printed, after checking it for trouble."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise CowgmError("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(spiceinit(kit).read_text())
    (folder / f"{name}.sp").write_text(deck)

    # HOME is the run folder so that no user start-up file takes part
    environment = {**os.environ, "HOME": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, env=environment)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
    if result.returncode != 0 or trouble:
        shown = "\n".join(trouble[:10] or output.splitlines()[-10:])
        raise CowgmError(f"ngspice failed on {folder / name}.sp (exit {result.returncode}):\n{shown}")
    return output


def printed(output, names, where):
    """Values printed as 'name = number', one of each name."""
    found = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise CowgmError(f"{where}: {match.group(1)} is printed twice")
            found[match.group(1)] = _number(match.group(2), f"{where}: {line.strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise CowgmError(f"{where}: ngspice printed no {', '.join(missing)}")
    return found


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CowgmError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise CowgmError(f"{where}: {text} is not a finite number")
    return value


def table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as lists keyed by name.

    The first column is the scale and is returned under 'scale'.
    """
    path = Path(path)
    if not path.is_file():
        raise CowgmError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CowgmError(f"{path} is empty")
    header = lines[0].split()
    if header[1:] != list(columns):
        raise CowgmError(f"{path} has columns {header[1:]}, expected {list(columns)}")
    data = {name: [] for name in ["scale", *columns]}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns) + 1:
            raise CowgmError(f"{path} line {number}: expected {len(columns) + 1} numbers, found {line!r}")
        for name, word in zip(data, words):
            data[name].append(_number(word, f"{path} line {number}"))
    if not data["scale"]:
        raise CowgmError(f"{path} holds no data")
    return data
