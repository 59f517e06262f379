"""Where the process kit lives, and the few of its rules that the writers need."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from cowgm import CowgmError

KITS = ("sky130A",)

GRID_UM = 0.005

# Drawn limits of the 1.8 V devices, from the kit's device generators, and of the native nfet,
# whose lengths end where the kit's model bins end
DEVICE_LIMITS = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8", "w": (0.42, 100.0), "l": (0.15, 100.0)},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8", "w": (0.42, 100.0), "l": (0.15, 100.0)},
    "native": {"model": "sky130_fd_pr__nfet_05v0_nvt", "w": (0.42, 100.0), "l": (0.9, 25.0)},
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


# Bipolar and resistor models of the PTAT reference

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
XHIGH_PO_0P35 = "sky130_fd_pr__res_xhigh_po_0p35"
XHIGH_PO_SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GLOBAL_PARAMETER = re.compile(rf"^\+\s*(\w+)\s*=\s*({NUMBER})\s*(?:;.*)?$")
# A term such as mm_is = {0.13*sw_mm_..._is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
MISMATCH_TERM = re.compile(
    rf"^\+\s*(mm_\w+)\s*=\s*\{{\s*(?:({NUMBER})\s*\*\s*)?(sw_mm_\w+)\s*\*\s*mismatch_factor\s*\*\s*"
    r"MC_MM_SWITCH\s*\*\s*AGAUSS\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)\s*/\s*sqrt\(\s*mult\s*\)\s*\}\s*$",
    re.IGNORECASE)
XHIGH_PO_BODY = re.compile(
    r"^\+\s*rbody\s*=\s*\{\s*rbody0\s*\*\s*\(\s*1\s*\+\s*(sw_mm_\w+)\s*\*\s*mismatch_factor\s*\*\s*"
    r"MC_MM_SWITCH\s*\*\s*AGAUSS\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)\s*/\s*sqrt\(\s*w\s*\*\s*l\s*\*\s*mult\s*\)"
    r"\s*\)\s*\}\s*$",
    re.IGNORECASE)
BODY_MODEL = re.compile(r"^\.model\s+resbody\s+r\s+(.*)$", re.IGNORECASE)
MODEL_VALUE = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|\S+)")
SHEET_VALUE = re.compile(rf"^\{{\s*({NUMBER})\s*(?:([-+])\s*({NUMBER})\s*\*\s*{XHIGH_PO_SHEET})?\s*\}}$",
                         re.IGNORECASE)


def model_file(kit, name):
    path = kit_path(kit) / "libs.tech" / "combined" / "continuous" / f"{name}.spice"
    if not path.is_file():
        raise CowgmError(f"the kit's model file {path} is missing")
    return path


def subcircuit(text, name, where):
    """The lines of one .subckt, from its .subckt line to its .ends line."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1] == name]
    if len(starts) != 1:
        raise CowgmError(f"{where} defines subcircuit {name} {len(starts)} times, not once")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            break
        if words and words[0].lower() == ".ends":
            return lines[starts[0]:index + 1]
    raise CowgmError(f"{where}: subcircuit {name} has no .ends")


def global_parameters(text, names, where):
    """Plain numbers set as '+ name = value' in models_global.spice, each exactly once."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.lstrip("+ \t").split("=")[0].split()
        if not line.startswith("+") or not words or words[0] not in names:
            continue
        match = GLOBAL_PARAMETER.match(line.strip())
        if not match:
            raise CowgmError(f"{where} line {number}: cannot read {line.strip()!r}")
        if match.group(1) in found:
            raise CowgmError(f"{where} line {number}: {match.group(1)} is set twice")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise CowgmError(f"{where} sets no {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class MismatchTerm:
    """One mismatch parameter of a subcircuit, its sigma for one unit and the lines that use it."""
    name: str
    sigma: float
    definition: int
    uses: tuple


@dataclass(frozen=True)
class Subcircuit:
    name: str
    lines: tuple
    terms: tuple


def read_pnp(bjt_text, global_text, where):
    """The pnp's subcircuit and its mismatch terms, at mismatch_factor 1 and mult 1."""
    lines = subcircuit(bjt_text, PNP, where)
    defined = {}
    for index, line in enumerate(lines):
        match = MISMATCH_TERM.match(line.strip())
        if match:
            if match.group(1) in defined:
                raise CowgmError(f"{where}: {PNP} sets {match.group(1)} twice")
            defined[match.group(1)] = (index, float(match.group(2) or 1.0), match.group(3))
        elif re.match(r"^\+\s*mm_\w+\s*=", line.strip()):
            raise CowgmError(f"{where}: cannot read the mismatch term {line.strip()!r} of {PNP}")
    if "mm_is" not in defined:
        raise CowgmError(f"{where}: {PNP} has no mismatch term mm_is")
    values = global_parameters(global_text, {name for _, _, name in defined.values()}, f"{where} (global)")

    terms = []
    for name, (index, factor, parameter) in defined.items():
        pattern = re.compile(rf"\b{name}\b")
        uses = tuple(number for number, line in enumerate(lines)
                     if number != index and pattern.search(line) and not line.lstrip().startswith("*"))
        if not uses:
            raise CowgmError(f"{where}: {PNP} never uses {name}")
        # ngspice draws a random parameter afresh wherever it is used, so the fit moves
        # one use at a time, and a line that used it twice would be moved as one.
        for number in uses:
            if len(pattern.findall(lines[number])) > 1:
                raise CowgmError(f"{where}: {PNP} uses {name} twice in {lines[number].strip()!r}")
        terms.append(MismatchTerm(name, factor * values[parameter], index, uses))
    return Subcircuit(PNP, tuple(lines), tuple(terms))


def pnp_model(kit):
    bjt = model_file(kit, "models_bjt")
    return read_pnp(bjt.read_text(), model_file(kit, "models_global").read_text(), str(bjt))


def pnp_is_sigma(kit):
    """Relative sigma of Is of one pnp unit that the kit's mismatch statistics give."""
    return next(term.sigma for term in pnp_model(kit).terms if term.name == "mm_is")


def read_xhigh_po_mismatch(resistor_text, global_text, where):
    """A of the xhigh_po body, whose relative sigma is A / sqrt(w l mult) with w and l in um."""
    lines = subcircuit(resistor_text, XHIGH_PO, where)
    found = [XHIGH_PO_BODY.match(line.strip()) for line in lines if re.match(r"^\+\s*rbody\s*=", line.strip())]
    if len(found) != 1 or found[0] is None:
        raise CowgmError(f"{where}: {XHIGH_PO} has no body mismatch of the form "
                         f"rbody0*(1+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))")
    parameter = found[0].group(1)
    return global_parameters(global_text, {parameter}, f"{where} (global)")[parameter]


def xhigh_po_mismatch(kit):
    resistors = model_file(kit, "models_resistors")
    return read_xhigh_po_mismatch(resistors.read_text(), model_file(kit, "models_global").read_text(),
                                  str(resistors))


def read_body_temperature_coefficients(resistor_text, sheet_ohm, where):
    """(tc1, tc2, tnom) that the xhigh_po body's model declares, at a sheet resistance in ohm per square."""
    if isinstance(sheet_ohm, bool) or not isinstance(sheet_ohm, (int, float)) or not sheet_ohm > 0 \
            or not math.isfinite(sheet_ohm):
        raise CowgmError(f"a sheet resistance of {sheet_ohm!r} ohm is not a positive number")
    lines = subcircuit(resistor_text, XHIGH_PO, where)
    models = [BODY_MODEL.match(line.strip()) for line in lines]
    models = [match for match in models if match]
    if len(models) != 1:
        raise CowgmError(f"{where}: {XHIGH_PO} declares the body model resbody {len(models)} times, not once")
    text = models[0].group(1)
    values = dict(MODEL_VALUE.findall(text))
    if MODEL_VALUE.sub("", text).strip() or set(values) != {"tc1", "tc2", "tnom"}:
        raise CowgmError(f"{where}: cannot read the body model of {XHIGH_PO}, {text.strip()!r}; "
                         f"expected tc1, tc2 and tnom")
    result = []
    for key in ("tc1", "tc2", "tnom"):
        value = values[key]
        if re.fullmatch(NUMBER, value):
            result.append(float(value))
            continue
        match = SHEET_VALUE.match(value)
        if not match:
            raise CowgmError(f"{where}: cannot read {key} = {value} of the body model of {XHIGH_PO}")
        constant = float(match.group(1))
        if match.group(2):
            slope = float(match.group(3)) * (-1 if match.group(2) == "-" else 1)
            constant += slope * sheet_ohm
        result.append(constant)
    return tuple(result)


def xhigh_po_body_temperature_coefficients(kit, sheet_ohm):
    """The body's declared tc1 (1/K), tc2 (1/K^2) and tnom (C). ngspice does not apply them, because
    the body's resistance is an expression of its own voltage."""
    resistors = model_file(kit, "models_resistors")
    return read_body_temperature_coefficients(resistors.read_text(), sheet_ohm, str(resistors))


WIDTH_OF = re.compile(rf"^x\w*\s+r0\s+r1\s+sub\s+{XHIGH_PO}\s+l\s*=\s*l\s+w\s*=\s*({NUMBER})\s+mult\s*=\s*mult\s*$",
                      re.IGNORECASE)


def read_xhigh_po_0p35_width(text, where):
    """Drawn width in um that the 0p35 cell gives its xhigh_po body."""
    lines = [line.strip() for line in subcircuit(text, XHIGH_PO_0P35, where)[1:-1]
             if line.strip() and not line.strip().startswith("*")]
    match = WIDTH_OF.match(lines[0]) if len(lines) == 1 else None
    if not match:
        raise CowgmError(f"{where}: {XHIGH_PO_0P35} is not one {XHIGH_PO} of a fixed width")
    return float(match.group(1))


def xhigh_po_0p35_width(kit):
    path = kit_path(kit) / "libs.tech" / "combined" / "rescap" / "sky130_fd_pr__model__res.model.spice"
    if not path.is_file():
        raise CowgmError(f"the kit's resistor cells {path} are missing")
    return read_xhigh_po_0p35_width(path.read_text(), str(path))


SHEET_OF = re.compile(rf"^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*"
                      rf"({NUMBER})\s*\}}")
RES_PARAMETER_FILES = {"typ": "nom", "low": "low", "high": "high"}


def read_xhigh_po_sheet(text, where):
    """Sheet resistance in ohm per square of the xhigh_po body that a res corner's parameter file
    sets, with corner_factor at 1 as the corners load it."""
    found = [SHEET_OF.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise CowgmError(f"{where}: no single sw_sky130_fd_pr__res_xhigh_po_rs = {{A + corner_factor * B}}")
    return float(found[0].group(1)) + float(found[0].group(2))


def xhigh_po_sheet(kit, res):
    if res not in RES_PARAMETER_FILES:
        raise CowgmError(f"res corner '{res}' is unknown; use {', '.join(RES_PARAMETER_FILES)}")
    path = kit_path(kit) / "libs.tech" / "combined" / "continuous" / f"parameters_res_{RES_PARAMETER_FILES[res]}.spice"
    if not path.is_file():
        raise CowgmError(f"the kit's resistor parameters {path} are missing")
    return read_xhigh_po_sheet(path.read_text(), str(path))
