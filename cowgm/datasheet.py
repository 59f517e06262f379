"""A block's datasheet and plots, from the newest signoff run of its configuration."""

import csv
import datetime
import hashlib
import io
import json
import math
import re
import statistics
import string
import subprocess
import textwrap
from dataclasses import dataclass
from pathlib import Path

from cowgm import CowgmError, project_root, read_toml, write_files
from cowgm import corner as corner_tables

GENERATOR = "cowgm datasheet"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic")
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")
STATISTICS = ("3sigma",)

# Figures that the dynamic range and the figure of merit are built from, with the units they must carry
THD_LIMIT = ("thd.thd_limit_mvpk", ("mV", "mVpk"))
NOISE = ("noise.onoise_uvrms", ("uVrms",))
CURRENT = ("op.itotal_na", ("nA",))
CUTOFF = ("ac.fc_hz", ("Hz",))
POLES = 2

# Curve files that the ac and noise decks write into each run folder
GAIN_CURVE = ("ac", "ac_gain.txt", ("frequency", "gain_db", "phase_deg"))
NOISE_CURVE = ("noise", "noise_density.txt", ("frequency", "onoise_spectrum"))

# Plots are rendered with fixed ids and no date, so the same run gives the same bytes
PLOT_STYLE = {
    "svg.hashsalt": GENERATOR,
    "svg.fonttype": "path",
    "figure.figsize": (6.4, 3.6),
    "font.size": 9,
    "axes.grid": True,
    "grid.alpha": 0.3,
}
SVG_METADATA = {"Date": None, "Creator": GENERATOR}


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    samples: int
    statistic: str | None
    stretch: bool
    corners: tuple
    about: str
    kind: str

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]


@dataclass(frozen=True)
class Value:
    corner: str | None
    sample: int | None
    value: float
    netlist: str
    where: str


@dataclass(frozen=True)
class Margin:
    where: str
    worst: float
    limit: float
    distance: float

    @property
    def share(self):
        """The distance as a share of the limit, or None for a limit of 0."""
        return None if self.limit == 0 else self.distance / abs(self.limit)


@dataclass
class Config:
    path: Path
    shown: str
    name: str
    limits_files: list
    corners: dict
    spec_corners: list
    benches: set
    rows: list

    def typical(self):
        for label, point in self.corners.items():
            if point.process == "tt":
                return label
        raise CowgmError(f"{self.shown} has no tt corner, which the typical figures need")


def shown(path, root):
    """A path as the datasheet names it: from the project's root when it lies inside."""
    path = Path(path).resolve()
    try:
        return path.relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def counted(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CowgmError(f"{what} must be a number, not {value!r}")
    return float(value)


# Configuration and its limits files

def _files(root, path, what, seen):
    """The tables of a configuration and of every file it includes, included ones first."""
    if path.resolve() in seen:
        raise CowgmError(f"{shown(path, root)} includes itself")
    data = read_toml(path, what)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise CowgmError(f"{shown(path, root)}: include must be a path or a list of paths")
    files = []
    for name in included:
        files += _files(root, Path(root) / name, f"limits file named by {shown(path, root)},",
                        seen | {path.resolve()})
    return files + [(path, data)]


def _row(table, where, corners, benches):
    if not isinstance(table, dict):
        raise CowgmError(f"{where}: a [[spec]] row must be a table")
    name = table.get("name")
    figure = table.get("figure")
    if not isinstance(name, str) or not name:
        raise CowgmError(f"{where}: a [[spec]] row has no name")
    where = f"{where} row {name}"
    if not isinstance(figure, str) or figure.count(".") != 1:
        raise CowgmError(f"{where}: figure must read BENCH.NAME, not {figure!r}")
    if "at" in table:
        raise CowgmError(f"{where}: the datasheet does not read rows with 'at' conditions")
    low = None if "min" not in table else _number(table["min"], f"{where}: min")
    high = None if "max" not in table else _number(table["max"], f"{where}: max")
    if low is None and high is None:
        raise CowgmError(f"{where}: the row has neither min nor max")
    samples = table.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0 or samples == 1:
        raise CowgmError(f"{where}: samples must be a whole number of 2 or more, not {samples!r}")
    statistic = table.get("statistic")
    if statistic is not None and (not samples or statistic not in STATISTICS):
        raise CowgmError(f"{where}: the datasheet reads statistic {', '.join(STATISTICS)} on sampled rows, "
                         f"not {statistic!r}")
    named = table.get("corners", [])
    if not isinstance(named, list) or any(label not in corners for label in named):
        raise CowgmError(f"{where}: corners {named!r} are not all corners of the configuration")

    bench, quantity = figure.split(".")
    if bench in benches:
        kind = "statistic" if statistic else "each" if samples else "corner"
    elif quantity in LAYOUT_FIGURES and not samples:
        kind = "layout"
    else:
        raise CowgmError(f"{where}: figure {figure} names no bench of the configuration")
    return Row(name, figure, str(table.get("unit", "")), low, high, samples, statistic,
               table.get("stretch") is True, tuple(named), str(table.get("about", "")), kind)


def read_config(root, path):
    path = Path(path)
    files = _files(root, path, "signoff configuration", frozenset())
    data = files[-1][1]
    variables = data.get("vars", {}) if isinstance(data.get("vars", {}), dict) else {}
    name = string.Template(str(data.get("name", path.stem))).safe_substitute(
        {key: str(value) for key, value in variables.items()})

    corners, spec_corners, benches = {}, [], set()
    for file, tables in files:
        for index, table in enumerate(tables.get("corner", [])):
            where = f"{shown(file, root)} corner {index + 1}"
            label = table.get("name") if isinstance(table, dict) else None
            if not isinstance(label, str) or not label:
                raise CowgmError(f"{where}: a corner has no name")
            if label in corners:
                raise CowgmError(f"{where}: corner {label} is named twice")
            corners[label] = corner_tables.from_table(table, where)
            if file != path:
                spec_corners.append(label)
        for table in tables.get("bench", []):
            if isinstance(table, dict) and isinstance(table.get("name"), str):
                benches.add(table["name"])
    if not corners:
        raise CowgmError(f"{shown(path, root)} has no [[corner]] tables")

    rows = []
    for file, tables in files:
        for table in tables.get("spec", []):
            rows.append(_row(table, shown(file, root), corners, benches))
    names = [row.name for row in rows]
    if not rows:
        raise CowgmError(f"{shown(path, root)} has no [[spec]] rows")
    if len(set(names)) != len(names):
        raise CowgmError(f"{shown(path, root)} names a row twice")
    return Config(path, shown(path, root), name, [shown(file, root) for file, _ in files[:-1]], corners,
                  spec_corners or list(corners), benches, rows)


# Run folder and report

def read_report(run):
    run = Path(run)
    if not run.is_dir():
        raise CowgmError(f"run folder {run} does not exist")
    path = run / "report.json"
    if not path.is_file():
        raise CowgmError(f"run folder {run} has no report.json")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CowgmError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(report, dict):
        raise CowgmError(f"{path} holds no report")
    for key in ("name", "verdict"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise CowgmError(f"{path} has no {key}")
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise CowgmError(f"{path} lists no inputs, so its run cannot be matched to a commit")
    for name, digest in inputs.items():
        if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
            raise CowgmError(f"{path}: input {name} has no sha256")
    return report


def check_inputs(root, inputs):
    """Refuse a run whose inputs are not the files now in the working tree."""
    for name, digest in sorted(inputs.items()):
        path = Path(root) / name
        if not path.is_file():
            raise CowgmError(f"the run's input {name} is missing from the working tree, so the run is not "
                             f"of this commit")
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise CowgmError(f"the run's input {name} differs from the file in the working tree, so the run "
                             f"is not of this commit; run signoff again")


def commit_of(root, run):
    """HEAD of the project, refused when a tracked input of the run has changes that HEAD does not hold."""
    inputs = read_report(run)["inputs"]

    def git(*words):
        try:
            result = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CowgmError(f"cannot run git in {root}: {error}") from None
        if result.returncode != 0:
            raise CowgmError(f"git {words[0]} failed in {root}: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "HEAD").strip()
    changed = git("status", "--porcelain", "--", *sorted(inputs)).splitlines()
    if changed:
        names = ", ".join(line[3:] for line in changed)
        raise CowgmError(f"the run's inputs {names} are not as commit {commit} holds them; commit them first")
    return commit


# values.csv

def _where(text, row, corners):
    """The corner and sample that a values.csv 'where' names for row."""
    if row.kind == "layout":
        if text != f"the bounding box of {row.bench}":
            raise CowgmError(f"'{text}' is not the bounding box of {row.bench}")
        return None, None
    if row.kind == "statistic":
        match = re.fullmatch(r"(\S+), (\S+) of (\d+) samples", text)
        if not match:
            raise CowgmError(f"'{text}' does not name a corner and the row's statistic")
        label = match[1]
        if (match[2], int(match[3])) != (row.statistic, row.samples):
            raise CowgmError(f"'{text}' is not the row's {row.statistic} of {row.samples} samples")
        sample = None
    elif row.kind == "each":
        match = re.fullmatch(r"(\S+) sample (\d+)", text)
        if not match:
            raise CowgmError(f"'{text}' does not name a corner and a sample")
        label, sample = match[1], int(match[2])
        if not 1 <= sample <= row.samples:
            raise CowgmError(f"'{text}' is not one of the row's {row.samples} samples")
    else:
        label, sample = text, None
    if label not in corners:
        raise CowgmError(f"'{label}' is not a corner of the configuration")
    return label, sample


def row_corners(row, config):
    if row.corners:
        return list(row.corners)
    if row.kind in ("each", "statistic"):
        return [config.typical()]
    return list(config.corners)


def read_values(path, config):
    """Every row's values, as {row name: [Value]}, each checked against the configuration."""
    if not path.is_file():
        raise CowgmError(f"{path} is missing")
    rows = {row.name: row for row in config.rows}
    values = {name: [] for name in rows}
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise CowgmError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")

    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(fields) != len(VALUES_HEADER):
            raise CowgmError(f"{where} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, place, text, unit, netlist = fields
        row = rows.get(name)
        if row is None:
            raise CowgmError(f"{where}: row {name} is not a row of {config.shown}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CowgmError(f"{where}: value '{text}' of row {name} is not a number")
        if unit != row.unit:
            raise CowgmError(f"{where}: unit '{unit}' of row {name} is not the row's '{row.unit}'")
        if netlist not in NETLISTS:
            raise CowgmError(f"{where}: netlist '{netlist}' is neither {' nor '.join(NETLISTS)}")
        try:
            label, sample = _where(place, row, config.corners)
        except CowgmError as error:
            raise CowgmError(f"{where}: row {name}: {error}") from None
        values[name].append(Value(label, sample, value, netlist, place))

    for name, row in rows.items():
        _check_coverage(row, values[name], config, path)
    return values


def _check_coverage(row, values, config, path):
    if not values:
        raise CowgmError(f"{path} has no value of row {row.name}")
    if row.kind == "layout":
        if len(values) != 1:
            raise CowgmError(f"{path} holds {len(values)} values of row {row.name}, not one")
        return
    wanted = row_corners(row, config)
    uncovered = sorted({value.corner for value in values} - set(wanted))
    if uncovered:
        raise CowgmError(f"{path}: row {row.name} has a value at {uncovered[0]}, which the row does not cover")
    for label in wanted:
        found = [value for value in values if value.corner == label]
        if row.kind == "corner" and len(found) != 1:
            raise CowgmError(f"{path}: row {row.name} has {counted(len(found), 'value')} at {label}, not one")
        if row.kind == "statistic" and len(found) != 2:
            raise CowgmError(f"{path}: row {row.name} has {counted(len(found), 'value')} at {label}, not the "
                             f"two of mean +- 3 sigma")
        if row.kind == "each":
            samples = [value.sample for value in found]
            missing = sorted(set(range(1, row.samples + 1)) - set(samples))
            if missing:
                raise CowgmError(f"{path}: row {row.name} at {label} lacks sample "
                                 f"{', '.join(map(str, missing))}")
            if len(samples) != row.samples:
                raise CowgmError(f"{path}: row {row.name} at {label} repeats a sample")


# Margins, dynamic range and figure of merit

def margin(points, low, high):
    """The worst of points [(where, value)] against the row's bound, as a Margin.

    A max row is judged on its largest value, a min row on its smallest, and a row with
    both on whichever of the two lies nearer its own limit. A negative distance is a miss.
    """
    if not points:
        raise CowgmError("a margin needs at least one value")
    candidates = []
    if high is not None:
        where, worst = max(points, key=lambda point: point[1])
        candidates.append(Margin(where, worst, high, high - worst))
    if low is not None:
        where, worst = min(points, key=lambda point: point[1])
        candidates.append(Margin(where, worst, low, worst - low))
    return min(candidates, key=lambda candidate: candidate.distance)


def dynamic_range_db(amplitude_mvpk, noise_uvrms):
    """Largest sine in rms over the integrated output noise, in dB."""
    if amplitude_mvpk <= 0 or noise_uvrms <= 0:
        raise CowgmError(f"a dynamic range needs a positive amplitude and noise, not {amplitude_mvpk:g} mV "
                         f"and {noise_uvrms:g} uVrms")
    return 20 * math.log10((amplitude_mvpk * 1e-3 / math.sqrt(2)) / (noise_uvrms * 1e-6))


def figure_of_merit(vdd, current_na, fc_hz, range_db):
    """P / (N fc DR) in J, with DR as a power ratio."""
    return vdd * current_na * 1e-9 / (POLES * fc_hz * 10 ** (range_db / 10))


# Curves and sample figures from the run folders

def run_folder(run, bench, label):
    folder = Path(run) / "spec" / bench / label
    if not folder.is_dir():
        raise CowgmError(f"run folder {folder} is missing")
    return folder


def read_curve(path, columns):
    """The columns of a wrdata file, as lists, with a header line of the vector names."""
    if not path.is_file():
        raise CowgmError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(columns):
        raise CowgmError(f"{path} does not begin with the header {' '.join(columns)}")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            numbers = []
        if len(numbers) != len(columns) or not all(math.isfinite(value) for value in numbers):
            raise CowgmError(f"{path} line {number} is not {len(columns)} numbers: {line.strip()!r}")
        table.append(numbers)
    if len(table) < 2:
        raise CowgmError(f"{path} holds fewer than two points")
    frequency = [point[0] for point in table]
    if frequency[0] <= 0 or any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise CowgmError(f"{path}: the frequencies do not rise from above 0 Hz")
    return [list(column) for column in zip(*table)]


def read_figure(path, name):
    """The one 'name = number' line of a bench's output."""
    if not path.is_file():
        raise CowgmError(f"{path} is missing")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise CowgmError(f"{path} prints {name} {counted(len(found), 'time')}, not once")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CowgmError(f"{path}: {name} = {found[0]} is not a number")
    return value


def sample_values(row, label, values, run):
    """A sampled row's values at one corner: from values.csv, or from each sample's bench output when
    values.csv keeps only the statistic."""
    if row.kind == "each":
        found = sorted((value for value in values if value.corner == label), key=lambda value: value.sample)
        return [value.value for value in found]
    return [read_figure(run_folder(run, row.bench, f"{label}_sample_{sample}") / f"{row.bench}.out",
                        row.quantity) for sample in range(1, row.samples + 1)]


# Plots

def _svg(figure, source):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="svg", metadata=SVG_METADATA)
    text = buffer.getvalue().decode("utf-8")
    declaration, _, body = text.partition("\n")
    if not declaration.startswith("<?xml"):
        raise CowgmError(f"matplotlib's SVG does not begin with an XML declaration: {declaration[:60]!r}")

    # The declaration must come first in a file, so it gives way to the generated-by comment.
    return f"<!-- generated by {GENERATOR} from {source}, do not edit -->\n{body}"


def _plot(draw, source):
    import matplotlib
    from matplotlib.figure import Figure

    with matplotlib.rc_context(PLOT_STYLE):
        figure = Figure()
        axes = figure.subplots()
        draw(axes)
        figure.tight_layout()
        return _svg(figure, source)


def gain_plot(curves, source):
    def draw(axes):
        for label, (frequency, gain, _) in curves.items():
            axes.semilogx(frequency, gain, label=label, linewidth=1)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("gain (dB)")
        axes.legend(fontsize=8)
    return _plot(draw, source)


def noise_plot(curves, source):
    def draw(axes):
        for label, (frequency, density) in curves.items():
            axes.loglog(frequency, [value * 1e9 for value in density], label=label, linewidth=1)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("output noise (nV/sqrt(Hz))")
        axes.legend(fontsize=8)
    return _plot(draw, source)


def histogram(row, values, source):
    from matplotlib.ticker import MaxNLocator

    def draw(axes):
        axes.hist(values, bins=10, color="tab:blue", edgecolor="black", linewidth=0.5)
        for limit in (row.low, row.high):
            if limit is not None:
                axes.axvline(limit, color="tab:red", linestyle="--", linewidth=1)
        axes.set_xlabel(f"{row.name} ({row.unit})" if row.unit else row.name)
        axes.set_ylabel("samples")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    return _plot(draw, source)


# reStructuredText

def literal(text):
    return f"``{text}``"


def escaped(text):
    return re.sub(r"([\\`*|_])", r"\\\1", text)


def number(value, digits=5):
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return lines + [""]


def paragraph(text):
    return textwrap.fill(text, width=100, break_long_words=False, break_on_hyphens=False).splitlines() + [""]


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def heading(text, mark):
    return [text, mark * len(text), ""]


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}"
    if row.high is not None:
        return f"at most {number(row.high)}"
    return f"at least {number(row.low)}"


def _points(row, values):
    """A row's values as [(where, value)], where naming the corner, sample or statistic."""
    if row.kind != "statistic":
        return [(value.where, value.value) for value in values]
    points = []
    for label in dict.fromkeys(value.corner for value in values):
        lower, upper = sorted(value.value for value in values if value.corner == label)
        points += [(f"{label}, mean - 3 sigma", lower), (f"{label}, mean + 3 sigma", upper)]
    return points


def typical_value(row, values, typical):
    if row.kind == "layout":
        return values[0].value
    found = [value.value for value in values if value.corner == typical]
    if not found:
        return None
    return statistics.fmean(found)


def row_label(row, config):
    label = literal(row.name)
    if row.unit:
        label += f" ({row.unit})"
    if row.stretch:
        label += ", stretch"
    at = ", ".join(row_corners(row, config))
    if row.kind == "each":
        label += f", each of {row.samples} samples at {at}"
    elif row.kind == "statistic":
        label += f", mean +- 3 sigma of {row.samples} samples at {at}"
    return label


def spec_table(config, values):
    typical = config.typical()
    rows = []
    for row in config.rows:
        found = values[row.name]
        points = _points(row, found)
        lowest = min(points, key=lambda point: point[1])
        highest = max(points, key=lambda point: point[1])
        middle = typical_value(row, found, typical)
        worst = margin(points, row.low, row.high)
        share = "" if worst.share is None else f" ({100 * worst.share:.1f} %)"
        unit = f" {row.unit}" if row.unit else ""
        netlists = sorted({value.netlist for value in found})
        rows.append([
            row_label(row, config) + ("" if netlists == ["layout"] else f", on the {' and '.join(netlists)}"),
            escaped(row.about),
            limit_text(row),
            number(lowest[1]) + ("" if row.kind == "layout" else f" ({lowest[0]})"),
            "" if middle is None else number(middle),
            number(highest[1]) + ("" if row.kind == "layout" else f" ({highest[0]})"),
            f"{number(worst.distance, 4)}{unit}{share} at {worst.where}",
        ])
    header = ["row", "condition", "limit", "minimum", f"typical ({typical})", "maximum", "margin"]
    return list_table(header, rows, (16, 20, 10, 14, 10, 14, 16))


def _plain(config, values, figure, purpose):
    name, units = figure
    for row in config.rows:
        if row.figure == name and row.kind == "corner":
            if row.unit not in units:
                raise CowgmError(f"row {row.name} is in '{row.unit}', and {purpose} needs {' or '.join(units)}")
            return row, {value.corner: value.value for value in values[row.name]}
    raise CowgmError(f"{config.shown} has no row on {name}, which {purpose} needs")


def dynamic_range_table(config, values):
    purpose = "the dynamic range"
    limit_row, amplitudes = _plain(config, values, THD_LIMIT, purpose)
    noise_row, noise = _plain(config, values, NOISE, purpose)
    current_row, current = _plain(config, values, CURRENT, "the figure of merit")
    cutoff_row, cutoff = _plain(config, values, CUTOFF, "the figure of merit")

    rows = []
    for label, amplitude in amplitudes.items():
        for row, found in ((noise_row, noise), (current_row, current), (cutoff_row, cutoff)):
            if label not in found:
                raise CowgmError(f"row {row.name} has no value at {label}, where row {limit_row.name} has one")
        vdd = config.corners[label].vdd
        range_db = dynamic_range_db(amplitude, noise[label])
        merit = figure_of_merit(vdd, current[label], cutoff[label], range_db)
        rows.append([label, number(amplitude), number(noise[label]), f"{range_db:.2f}",
                     number(vdd * current[label], 4), number(cutoff[label]), f"{merit:.3e}"])
    header = ["corner", "A (mV peak)", "noise (uVrms)", "DR (dB)", "P (nW)", "fc (Hz)", "FOM (J)"]
    text = paragraph(
        f"The dynamic range (DR) is the largest input amplitude A at the THD tone that keeps THD under "
        f"1 % (row {literal(limit_row.name)}), taken in rms, over the integrated output noise (row "
        f"{literal(noise_row.name)}). It is a ratio of signal power to noise power::")
    text += ["   DR = 20 log10((A / sqrt(2)) / noise)", ""]
    text += paragraph(
        f"The figure of merit is FOM = P / (N fc DR) in J, with N = {POLES} poles, P the corner's vdd times "
        f"the supply current (row {literal(current_row.name)}), fc from row {literal(cutoff_row.name)}, and "
        f"DR as a power ratio, 10^(DR / 10). A lower FOM is better.")
    return text + list_table(header, rows, (16, 14, 14, 12, 12, 12, 20))


# Predictions of cowgm size beside the run

def _at_corner(row_kind, figure):
    def pick(config, values, label):
        for row in config.rows:
            if row.figure == figure and row.kind == row_kind:
                found = [value for value in values[row.name] if value.corner == label]
                if found:
                    return found
        return None
    return pick


def _worst_offset(found):
    return max(abs(value.value) for value in found)


def _fc_spread(found):
    numbers = [value.value for value in found]
    return 300 * statistics.stdev(numbers) / statistics.fmean(numbers)


# label, unit, prediction key (layout, schematic), the run's values at a corner, their reduction
PREDICTED = (
    ("supply current", "nA", ("itotal_na", "itotal_na"), _at_corner("corner", "op.itotal_na"), None),
    ("fc", "Hz", ("fc_hz", "fc_schematic_hz"), _at_corner("corner", "ac.fc_hz"), None),
    ("Q", "", ("q", "q_schematic"), _at_corner("corner", "ac.q"), None),
    ("noise", "uVrms", ("onoise_uvrms", "onoise_uvrms"), _at_corner("corner", "noise.onoise_uvrms"), None),
    ("THD", "dB", ("thd_db", "thd_db"), _at_corner("corner", "thd.thd_db"), None),
    ("offset, the worse of mean +- 3 sigma", "mV", ("offset_worst_mv", "offset_worst_mv"),
     _at_corner("statistic", "offset.vos_mv"), _worst_offset),
    ("fc, 3 sigma over mean of the samples", "%", ("fc_mismatch_3sigma_pct", "fc_mismatch_3sigma_pct"),
     _at_corner("each", "ac.fc_hz"), _fc_spread),
)


def read_prediction(path, root):
    if not path.is_file():
        raise CowgmError(f"prediction {shown(path, root)} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CowgmError(f"prediction {shown(path, root)} is not valid JSON: {error}") from None
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict) or not corners:
        raise CowgmError(f"prediction {shown(path, root)} has no corners")
    return corners


def prediction_table(config, values, predicted, source):
    shared = [label for label, point in config.corners.items() if point.name in predicted]
    if not shared:
        raise CowgmError(f"{source} shares no corner with {config.shown}")
    rows = []
    for label, unit, keys, pick, reduce in PREDICTED:
        cells = []
        for corner in shared:
            found = pick(config, values, corner)
            if found is None:
                cells.append("")
                continue
            table = predicted[config.corners[corner].name]
            key = keys[1] if all(value.netlist == "schematic" for value in found) else keys[0]
            guess = table.get(key) if isinstance(table, dict) else None
            if isinstance(guess, bool) or not isinstance(guess, (int, float)):
                raise CowgmError(f"{source} has no {key} at {config.corners[corner].name}")
            measured = reduce(found) if reduce else found[0].value
            cells.append(f"{number(measured)} / {number(guess, 4)}")
        if any(cells):
            rows.append([f"{label} ({unit})" if unit else label, *cells])
    widths = (28, *[max(8, 72 // len(shared))] * len(shared))
    return list_table(["figure, run / predicted", *shared], rows, widths)


# The datasheet

def build(root, cell, config_path, run, commit, plots_folder):
    """The datasheet's texts as {name: text}, the .rst under 'rst' and each plot under its file name."""
    root = Path(root)
    run = Path(run)
    run_shown = shown(run, root)

    # everything read and checked before any plot is drawn
    config = read_config(root, config_path)
    report = read_report(run)
    if report["name"] != config.name:
        raise CowgmError(f"run folder {run} is a run of {report['name']}, not of {config.shown}")
    check_inputs(root, report["inputs"])
    values = read_values(run / "spec" / "values.csv", config)
    prediction_path = root / "design" / cell / "prediction.json"
    prediction_shown = shown(prediction_path, root)
    predicted = read_prediction(prediction_path, root)

    # gain at every corner of the ac bench, noise density at the specification's corners
    cutoff_row, _ = _plain(config, values, CUTOFF, "the magnitude plot")
    noise_row, _ = _plain(config, values, NOISE, "the noise plot")
    gains = {label: read_curve(run_folder(run, GAIN_CURVE[0], label) / GAIN_CURVE[1], GAIN_CURVE[2])
             for label in row_corners(cutoff_row, config)}
    noise_corners = [label for label in config.spec_corners if label in row_corners(noise_row, config)]
    densities = {label: read_curve(run_folder(run, NOISE_CURVE[0], label) / NOISE_CURVE[1], NOISE_CURVE[2])
                 for label in noise_corners}

    # a log axis would drop a density of 0 or less without a word
    for label, (_, density) in densities.items():
        if min(density) <= 0:
            raise CowgmError(f"{run_folder(run, NOISE_CURVE[0], label) / NOISE_CURVE[1]} holds a density of "
                             f"{min(density):g}, which a log scale cannot show")
    histograms = {}
    for row in config.rows:
        if row.kind not in ("each", "statistic"):
            continue
        labels = row_corners(row, config)
        for label in labels:
            name = f"{row.name}.svg" if len(labels) == 1 else f"{row.name}_{label}.svg"
            if row.kind == "each":
                source, origin = f"{run_shown}/spec/values.csv", ""
            else:
                source = f"{run_shown}/spec/{row.bench}/{label}_sample_*/{row.bench}.out"
                origin = f", as each sample's {row.bench}.out prints it"
            histograms[name] = (row, sample_values(row, label, values[row.name], run), source,
                                f"{literal(row.name)} over {row.samples} samples at {label}{origin}. The dashed "
                                f"lines mark the row's limits.")

    specification = spec_table(config, values)
    dynamic_range = dynamic_range_table(config, values)
    against = prediction_table(config, values, predicted, prediction_shown)

    plots = {
        "ac_gain.svg": gain_plot(gains, f"{run_shown}/spec/{GAIN_CURVE[0]}/*/{GAIN_CURVE[1]}"),
        "noise_density.svg": noise_plot(densities, f"{run_shown}/spec/{NOISE_CURVE[0]}/*/{NOISE_CURVE[1]}"),
    }
    captions = {
        "ac_gain.svg": f"Magnitude response at {listed(gains)}.",
        "noise_density.svg": f"Output noise density at {listed(densities)}.",
    }
    for name, (row, numbers, source, caption) in histograms.items():
        plots[name] = histogram(row, numbers, source)
        captions[name] = caption

    modified = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, tz=datetime.timezone.utc)
    netlists = sorted({value.netlist for found in values.values() for value in found})
    on = {"layout": "the extracted layout", "schematic": "the schematic"}
    files = [config.shown, *config.limits_files]

    lines = [f".. generated by {GENERATOR} from the signoff run {run_shown} of {config.shown}, do not edit", ""]
    lines += heading(f"{cell} datasheet", "=")
    lines += paragraph(f"These are the figures of {literal(cell)} from signoff's run of {config.shown}, taken "
                       f"on {listed(on[netlist] for netlist in netlists)} at every corner of the "
                       f"configuration.")

    lines += heading("Run", "-")
    lines += list_table(["item", "value"], [
        ["configuration", listed(files)],
        ["run folder", run_shown],
        ["date of the run", f"{modified.date().isoformat()} (UTC)"],
        ["verdict", f"SIGNOFF {report['verdict']}"],
        ["commit", commit],
    ], (30, 70))
    lines += paragraph(f"The run's inputs match commit {commit}. Every one of the {len(report['inputs'])} "
                       f"input files that its report lists is unchanged in the working tree.")

    lines += heading("Specification", "-")
    lines += paragraph(f"Each row of {listed(files)} is given over every corner it covers. The margin is the "
                       f"distance from the worst value to the limit, in the row's unit and as a share of the "
                       f"limit. It is taken from the largest value for a max, the smallest for a min, and the "
                       f"nearer of the two for a row with both, and a negative margin is a miss. Stretch rows "
                       f"gate nothing.")
    lines += specification

    lines += heading("Plots", "-")
    for name, caption in captions.items():
        lines += [f".. figure:: {plots_folder}/{name}", "", f"   {caption}", ""]

    lines += heading("Dynamic range and figure of merit", "-")
    lines += dynamic_range

    lines += heading("Against the prediction", "-")
    lines += paragraph(f"{literal('cowgm size')} predicts these figures in {prediction_shown}. They are "
                       f"given here beside the run at the corners that both hold, as run / predicted.")
    lines += against

    return {"rst": "\n".join(lines).rstrip("\n") + "\n", **plots}


def write(root, cell, config_path, run, commit, out):
    """Write CELL_datasheet.rst and its plots in CELL_datasheet/ under out, all or none."""
    out = Path(out)
    stem = f"{cell}_datasheet"
    texts = build(root, cell, config_path, run, commit, stem)
    paths = {out / f"{stem}.rst": texts.pop("rst")}
    paths.update({out / stem / name: text for name, text in texts.items()})
    write_files(paths)

    # plots that an earlier datasheet drew and this one does not
    for stale in sorted((out / stem).glob("*.svg")):
        if stale not in paths and stale.read_text().startswith(f"<!-- generated by {GENERATOR} "):
            stale.unlink()
    return list(paths)


def root_of(config):
    root = project_root(config)
    if root is None:
        raise CowgmError(f"configuration {config} lies in no project (no pyproject.toml above it)")
    return root
