"""Where the process kit lives, and the few of its rules that the writers need."""

import os
import re
from pathlib import Path

from cowgm import CowgmError

KITS = ("sky130A",)

GRID_UM = 0.005

# Drawn limits of the 1.8 V devices, from the kit's device generators
DEVICE_LIMITS = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8", "w": (0.42, 100.0), "l": (0.15, 100.0)},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8", "w": (0.42, 100.0), "l": (0.15, 100.0)},
}


DEFAULT_PDK_ROOT = "/opt/pdk"


def pdk_root():
    """PDK_ROOT, or /opt/pdk when it is unset or empty, as in the Makefile."""
    root = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    path = Path(root)
    if not path.is_dir():
        raise CowgmError(f"PDK_ROOT={root} is not a folder; point PDK_ROOT at the folder that holds sky130A")
    return path


def kit_path(name):
    """The kit's folder under PDK_ROOT, for a kit the tool supports."""
    root = pdk_root()
    if name not in KITS:
        present = sorted(p.name for p in root.iterdir() if p.is_dir())
        raise CowgmError(
            f"kit '{name}' is not supported; cowgm knows {', '.join(KITS)} "
            f"(PDK_ROOT={root} holds {', '.join(present) or 'nothing'})")
    path = root / name
    if not path.is_dir():
        raise CowgmError(f"kit '{name}' is not installed under PDK_ROOT={root}")
    return path


def magicrc(kit):
    path = kit_path(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise CowgmError(f"Magic start-up file {path} is missing")
    return path


def xschemrc(kit):
    path = kit_path(kit) / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise CowgmError(f"xschem start-up file {path} is missing")
    return path


def on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


MISMATCH = re.compile(r"^\+\s*sw_mm_vth0_sky130_fd_pr__(nfet|pfet)_01v8\s*=\s*([0-9.eE+-]+)")


def mismatch_coefficients(kit):
    """Threshold mismatch of one device, sigma = A / sqrt(W L), as A in V um per device type.

    The nfet model scales its draw by a size factor of 1.00 to 1.03 for W of 4 um and
    more at L 8 um, which is left out.
    """
    path = kit_path(kit) / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not path.is_file():
        raise CowgmError(f"the kit's mismatch parameters {path} are missing")
    found = {}
    for line in path.read_text().splitlines():
        match = MISMATCH.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if set(found) != {"nfet", "pfet"}:
        raise CowgmError(f"{path}: no threshold mismatch for {', '.join(sorted({'nfet', 'pfet'} - set(found)))}")
    return found
