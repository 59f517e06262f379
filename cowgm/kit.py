"""Where the process kit lives, and the few of its rules that the writers need."""

import os
from pathlib import Path

from cowgm import CowgmError

KITS = ("sky130A",)

GRID_UM = 0.005

# Drawn limits of the 1.8 V devices, from the kit's device generators
DEVICE_LIMITS = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8", "w": (0.42, 100.0), "l": (0.15, 100.0)},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8", "w": (0.42, 100.0), "l": (0.15, 100.0)},
}


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise CowgmError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    path = Path(root)
    if not path.is_dir():
        raise CowgmError(f"PDK_ROOT={root} is not a folder")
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
