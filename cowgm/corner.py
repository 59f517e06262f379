"""Process, temperature, supply and passive corners, and the model files each one loads."""

import math
from dataclasses import dataclass
from pathlib import Path

from cowgm import CowgmError, read_toml
from cowgm.kit import kit_path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")

# Passive corner names as the kit's file names spell them
PARAMETER_FILE = {"typ": "nom", "low": "low", "high": "high"}
RESCAP_FILE = {"typ": "typical", "low": "low", "high": "high"}

MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors")


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise CowgmError(f"process '{self.process}' is unknown; the kit has {', '.join(PROCESSES)}")
        for key in ("res", "cap"):
            value = getattr(self, key)
            if value not in PASSIVES:
                raise CowgmError(f"{key} corner '{value}' is unknown; use {', '.join(PASSIVES)}")
        if (self.res == "typ") != (self.cap == "typ"):
            raise CowgmError(
                f"res '{self.res}' and cap '{self.cap}': the kit moves resistors and capacitors "
                f"together, so give both as typ or each as low or high")
        for key, low, high in (("temp", -55.0, 150.0), ("vdd", 0.5, 2.2)):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CowgmError(f"{key} must be a number, not {value!r}")
            if not low <= value <= high:
                raise CowgmError(f"{key} = {value} is outside {low} to {high}")
            # 27 from a TOML file and 27.0 from the command line name one corner, and write one card
            object.__setattr__(self, key, float(value))

    @property
    def name(self):
        """The whole corner in one file name, such as ss_85C_1v62_res-high_cap-high."""
        temp = f"{self.temp:g}".replace("-", "n").replace(".", "p")
        vdd = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{temp}C_{vdd}_res-{self.res}_cap-{self.cap}"

    @property
    def kelvin(self):
        return self.temp + 273.15

    def model_files(self, kit):
        """The files that load this corner's models, in the order signoff's header includes them."""
        combined = kit_path(kit) / "libs.tech" / "combined"
        continuous = combined / "continuous"
        files = [
            continuous / f"parameters_fet_{self.process}.spice",
            continuous / f"parameters_res_{PARAMETER_FILE[self.res]}.spice",
            continuous / f"parameters_cap_{PARAMETER_FILE[self.cap]}.spice",
        ]
        files += [continuous / f"{name}.spice" for name in MODEL_FILES]
        rescap = f"res_{RESCAP_FILE[self.res]}__cap_{RESCAP_FILE[self.cap]}"
        files += [
            combined / "corners" / f"{self.process}.spice",
            combined / "corners" / self.process / "specialized_cells.spice",
            combined / "rescap" / f"{rescap}.spice",
            combined / "rescap" / f"{rescap}__lin.spice",
        ]
        missing = [str(path) for path in files if not path.is_file()]
        if missing:
            raise CowgmError(f"corner {self.name}: the kit has no {', '.join(missing)}")
        return files

    def header(self, kit):
        """SPICE lines that load this corner's models without mismatch, and set its temperature."""
        lines = [f"* models for {self.name}"]
        lines += [f".param {name}={value}" for name, value in (
            ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
            ("process_mc_factor", 1), ("mismatch_factor", 1))]
        lines += [f".include {path}" for path in self.model_files(kit)]
        lines.append(f".temp {self.temp:g}")
        return "\n".join(lines)


def from_table(table, where):
    """A corner from a [[corner]] table of a limits file."""
    if not isinstance(table, dict):
        raise CowgmError(f"{where}: a corner must be a table")
    unknown = set(table) - {"name", "process", "temp", "vdd", "res", "cap", "params"}
    if unknown:
        raise CowgmError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    for key in ("process", "temp", "vdd"):
        if key not in table:
            raise CowgmError(f"{where}: '{key}' is missing")
    try:
        return Corner(table["process"], table["temp"], table["vdd"],
                      table.get("res", "typ"), table.get("cap", "typ"))
    except CowgmError as error:
        raise CowgmError(f"{where}: {error}") from None


def from_limits(path):
    """The corners of a limits file, in its order."""
    path = Path(path)
    data = read_toml(path, "limits file")
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise CowgmError(f"limits file {path} has no [[corner]] tables")
    corners = [from_table(table, f"{path} corner {index + 1}") for index, table in enumerate(tables)]
    labels = [table.get("name") for table in tables if "name" in table]
    if len(set(labels)) != len(labels):
        raise CowgmError(f"limits file {path} gives two corners the same name")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CowgmError(f"limits file {path} names a corner twice")
    return corners
