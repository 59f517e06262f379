"""A block's datasheet and plots, from the newest signoff run of its configuration: the run, its values
and the row table, which every block shares, and the block's own part from its module."""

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
from dataclasses import dataclass, field
from pathlib import Path

from cowgm import CowgmError, project_root, read_toml, write_files
from cowgm import corner as corner_tables

GENERATOR = "cowgm datasheet"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic")
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")
# A 3sigma row gives two values in values.csv, mean - 3 sigma and mean + 3 sigma, and a sigma/mean row one
STATISTICS = {"3sigma": "mean +- 3 sigma", "sigma/mean": "sigma over mean"}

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
        raise CowgmError(f"{where}: the datasheet reads statistic {' or '.join(STATISTICS)} on sampled rows, "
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
        if row.kind == "statistic" and row.statistic == "3sigma" and len(found) != 2:
            raise CowgmError(f"{path}: row {row.name} has {counted(len(found), 'value')} at {label}, not the "
                             f"two of mean +- 3 sigma")
        if row.kind == "statistic" and row.statistic != "3sigma" and len(found) != 1:
            raise CowgmError(f"{path}: row {row.name} has {counted(len(found), 'value')} at {label}, not one")
        if row.kind == "each":
            samples = [value.sample for value in found]
            missing = sorted(set(range(1, row.samples + 1)) - set(samples))
            if missing:
                raise CowgmError(f"{path}: row {row.name} at {label} lacks sample "
                                 f"{', '.join(map(str, missing))}")
            if len(samples) != row.samples:
                raise CowgmError(f"{path}: row {row.name} at {label} repeats a sample")


# Margins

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


# Curves and sample figures from the run folders

def run_folder(run, bench, label):
    folder = Path(run) / "spec" / bench / label
    if not folder.is_dir():
        raise CowgmError(f"run folder {folder} is missing")
    return folder


def read_table(path, columns):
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
    return [list(column) for column in zip(*table)]


def read_figures(path, names):
    """The one 'name = number' line of each name in a bench's output, as {name: value}."""
    if not path.is_file():
        raise CowgmError(f"{path} is missing")
    text = path.read_text()
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CowgmError(f"{path} prints {name} {counted(len(found), 'time')}, not once")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CowgmError(f"{path}: {name} = {found[0]} is not a number")
        figures[name] = value
    return figures


def read_figure(path, name):
    return read_figures(path, [name])[name]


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


def plot(draw, source):
    """One SVG plot, drawn on a fresh figure's axes by draw(axes)."""
    import matplotlib
    from matplotlib.figure import Figure

    with matplotlib.rc_context(PLOT_STYLE):
        figure = Figure()
        axes = figure.subplots()
        draw(axes)
        figure.tight_layout()
        return _svg(figure, source)


def histogram(values, label, limits, source):
    from matplotlib.ticker import MaxNLocator

    def draw(axes):
        axes.hist(values, bins=10, color="tab:blue", edgecolor="black", linewidth=0.5)
        for limit in limits:
            axes.axvline(limit, color="tab:red", linestyle="--", linewidth=1)
        axes.set_xlabel(label)
        axes.set_ylabel("samples")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    return plot(draw, source)


def histogram_data(sheet, axis_labels=None):
    """The samples of every sampled row at each of its corners, as {file name: (values, axis label, limits,
    source, caption)}. axis_labels names a figure's axis, {BENCH.NAME: label}, where the row's name does not."""
    found = {}
    for row in sheet.config.rows:
        if row.kind not in ("each", "statistic"):
            continue
        corners = row_corners(row, sheet.config)
        for corner in corners:
            name = f"{row.name}.svg" if len(corners) == 1 else f"{row.name}_{corner}.svg"
            if row.kind == "each":
                source, origin = f"{sheet.run_shown}/spec/values.csv", ""
            else:
                source = f"{sheet.run_shown}/spec/{row.bench}/{corner}_sample_*/{row.bench}.out"
                origin = f", as each sample's {row.bench}.out prints it"
            numbers = sample_values(row, corner, sheet.values[row.name], sheet.run)

            # The limits of a sigma/mean row bound the spread, not each sample, so none is drawn.
            if row.statistic == "sigma/mean":
                label, limits = (axis_labels or {}).get(row.figure, row.figure), []
                spread = next(value.value for value in sheet.values[row.name] if value.corner == corner)
                caption = (f"{literal(row.figure)} over {row.samples} samples at {corner}{origin}. Their sigma "
                           f"over mean, the figure of row {literal(row.name)}, is {number(spread)}.")
            else:
                label = f"{row.name} ({row.unit})" if row.unit else row.name
                limits = [limit for limit in (row.low, row.high) if limit is not None]
                caption = (f"{literal(row.name)} over {row.samples} samples at {corner}{origin}. The dashed "
                           f"lines mark the row's limits.")
            found[name] = (numbers, label, limits, source, caption)
    return found


def draw_histograms(found):
    """The plots of histogram_data, as {file name: (svg, caption)}."""
    return {name: (histogram(numbers, label, limits, source), caption)
            for name, (numbers, label, limits, source, caption) in found.items()}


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
    if row.statistic != "3sigma":
        return [(value.corner, value.value) for value in values]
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
        label += f", {STATISTICS[row.statistic]} of {row.samples} samples at {at}"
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


def corner_row(config, values, figure, purpose):
    """The row on figure (BENCH.NAME, its units) taken once at each corner, and its values as {corner: value}."""
    name, units = figure
    for row in config.rows:
        if row.figure == name and row.kind == "corner":
            if row.unit not in units:
                raise CowgmError(f"row {row.name} is in '{row.unit}', and {purpose} needs {' or '.join(units)}")
            return row, {value.corner: value.value for value in values[row.name]}
    raise CowgmError(f"{config.shown} has no row on {name}, which {purpose} needs")


def read_prediction(path, root):
    """The predictions of cowgm size, which must hold a table of corners."""
    if not path.is_file():
        raise CowgmError(f"prediction {shown(path, root)} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CowgmError(f"prediction {shown(path, root)} is not valid JSON: {error}") from None
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict) or not corners:
        raise CowgmError(f"prediction {shown(path, root)} has no corners")
    return data


# The datasheet

@dataclass(frozen=True)
class Sheet:
    """A checked run of a block's configuration, which its own part of the datasheet reads."""
    root: Path
    cell: str
    config: Config
    run: Path
    values: dict

    @property
    def run_shown(self):
        return shown(self.run, self.root)


@dataclass
class Contents:
    """A block's own part: plots as {file name: (svg, caption)} and the sections after them as
    [(heading, lines)]. The overview follows the opening paragraph."""
    plots: dict
    sections: list
    overview: list = field(default_factory=list)


def block_of(root, cell):
    """The module that writes the block's own part: the ptat_bias one for a sizing of that block, and the
    gm-C filter's for every other."""
    from cowgm import datasheet_bias, datasheet_filter, ptat

    if ptat.sizing_block(Path(root) / "design" / cell / "sizing.json") == "ptat_bias":
        return datasheet_bias
    return datasheet_filter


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
    contents = block_of(root, cell).contents(Sheet(root, cell, config, run, values))
    specification = spec_table(config, values)

    modified = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, tz=datetime.timezone.utc)
    netlists = sorted({value.netlist for found in values.values() for value in found})
    on = {"layout": "the extracted layout", "schematic": "the schematic"}
    files = [config.shown, *config.limits_files]

    lines = [f".. generated by {GENERATOR} from the signoff run {run_shown} of {config.shown}, do not edit", ""]
    lines += heading(f"{cell} datasheet", "=")
    lines += paragraph(f"These are the figures of {literal(cell)} from signoff's run of {config.shown}, taken "
                       f"on {listed(on[netlist] for netlist in netlists)} at every corner of the "
                       f"configuration.")
    lines += contents.overview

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
    for name, (_, caption) in contents.plots.items():
        lines += [f".. figure:: {plots_folder}/{name}", "", f"   {caption}", ""]

    for title, section in contents.sections:
        lines += heading(title, "-")
        lines += section

    plots = {name: text for name, (text, _) in contents.plots.items()}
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
