"""A ptat_bias block's part of its datasheet: its output over temperature, trim code and start, and its
sizing's predictions."""

import math
import re

from cowgm import CowgmError, bench_bias, ptat
from cowgm.datasheet import (Contents, corner_row, draw_histograms, histogram_data, list_table, listed, literal,
                             number, paragraph, plot, read_figures, read_prediction, read_table, row_corners,
                             run_folder, shown)

# Rows that the plots and the predictions read, with the units they must carry
OUTPUT = ("op.iout_na", ("nA",))
SUPPLY = ("op.itotal_na", ("nA",))
RATIO = ("ptat.ratio", ("",))
TRIM_LOW = ("trim.ratio_min", ("",))
TRIM_HIGH = ("trim.ratio_max", ("",))
STARTUP = ("startup.settle_us", ("us",))

# What the benches leave in each run folder besides their figures
POINTS = "points.spice"
STARTS = {"startup_ramp": "ramp", "startup_dead": "dead state"}
START_COLUMNS = ("time", "iout_na")

# The start plot shows the first millisecond, or twice the later settling time when that is longer,
# and cuts the output at twice its final value, above which the dead start's kick would flatten the rest.
START_WINDOW_US = 1000.0
START_HEADROOM = 2.0

# Printed figures and the values.csv they came from carry seven or more digits
AGREEMENT = 1e-6

PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


# Test points and curves from the run folders

def read_points(folder, names):
    """The .params that the launcher wrote in the run folder's points.spice, as {name: value}."""
    path = folder / POINTS
    if not path.is_file():
        raise CowgmError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            found.update(PARAMETER.findall(line[len(".param"):]))
    points = {}
    for name in names:
        if name not in found:
            raise CowgmError(f"{path} sets no {name}")
        try:
            value = float(found[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CowgmError(f"{path}: {name}={found[name]} is not a number")
        points[name] = value
    return points


def nominal_code(folder):
    names = [f"bit{bit}" for bit in range(ptat.TRIM_BITS)]
    bits = read_points(folder, names)
    if any(level not in (0, 1) for level in bits.values()):
        raise CowgmError(f"{folder / POINTS}: the trim bits {list(bits.values())} are not each 0 or 1")
    return sum(int(bits[name]) << bit for bit, name in enumerate(names))


def agree(found, recorded, what):
    if not math.isclose(found, recorded, rel_tol=AGREEMENT):
        raise CowgmError(f"{what} gives {number(found, 7)}, where values.csv holds {number(recorded, 7)}, so the "
                         f"two are not of one run")


def temperature_curve(run, label, ratio):
    """The ptat bench's outputs at its three temperatures, as ([temperature in C], [output in nA])."""
    folder = run_folder(run, "ptat", label)
    names = list(bench_bias.TEMPERATURES)
    temperatures = read_points(folder, [f"temp_{name}" for name in names])
    currents = read_figures(folder / "ptat.out", [f"iout_{name}_na" for name in names])
    if not currents["iout_cold_na"] > 0:
        raise CowgmError(f"{folder / 'ptat.out'}: the output at the cold end is {currents['iout_cold_na']:g} nA")
    agree(currents["iout_hot_na"] / currents["iout_cold_na"], ratio,
          f"{folder / 'ptat.out'}: iout_hot_na / iout_cold_na")
    return [temperatures[f"temp_{name}"] for name in names], [currents[f"iout_{name}_na"] for name in names]


def trim_curve(run, label, low, high):
    """The trim bench's output at every code, lowest first, in nA, and the nominal code."""
    folder = run_folder(run, "trim", label)
    nominal = nominal_code(folder)
    path = folder / "trim.out"
    printed = read_figures(path, [f"iout_code{code}_na" for code in range(bench_bias.CODES)])
    currents = [printed[f"iout_code{code}_na"] for code in range(bench_bias.CODES)]
    if not currents[nominal] > 0:
        raise CowgmError(f"{path}: the output at the nominal code {nominal} is {currents[nominal]:g} nA")
    agree(currents[0] / currents[nominal], low, f"{path}: the lowest code over the nominal code")
    agree(currents[-1] / currents[nominal], high, f"{path}: the highest code over the nominal code")
    return currents, nominal


def read_start(path):
    """Times in s and outputs in nA of one start, from the wrdata file of its deck."""
    times, currents = read_table(path, START_COLUMNS)
    if times[0] < 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CowgmError(f"{path}: the times do not rise from 0 s or later")
    return times, currents


def starts(run, label, settle_us):
    """Both starts at one corner as {deck: (times in us, outputs in nA)}, and the run's ramp and end in us.
    The launcher's settling time is taken again from the two curves and must give the row's value."""
    folder = run_folder(run, "startup", label)
    points = read_points(folder, ["ramp", "start_stop"])
    curves = {deck: read_start(folder / f"{deck}.txt") for deck in STARTS}
    try:
        figures = bench_bias.start_figures(curves["startup_ramp"], curves["startup_dead"], points["start_stop"])
    except CowgmError as error:
        raise CowgmError(f"{folder}: {error}") from None
    agree(figures["settle_us"], settle_us, f"{folder}: the settling time of {' and '.join(STARTS)}")
    in_us = {deck: ([time * 1e6 for time in times], currents) for deck, (times, currents) in curves.items()}
    return in_us, points["ramp"] * 1e6, points["start_stop"] * 1e6


# Plots

def temperature_plot(curves, source):
    def draw(axes):
        for label, (temperatures, currents) in curves.items():
            axes.plot(temperatures, currents, marker="o", markersize=4, label=label, linewidth=1)
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel("output current (nA)")
        axes.legend(fontsize=8)
    return plot(draw, source)


def trim_plot(curves, nominal, source):
    def draw(axes):
        for label, currents in curves.items():
            axes.plot(range(len(currents)), currents, marker="o", markersize=3, label=label, linewidth=1)
        axes.axvline(nominal, color="grey", linestyle=":", linewidth=1)
        axes.set_xticks(range(bench_bias.CODES))
        axes.set_xlabel("trim code")
        axes.set_ylabel("output current (nA)")
        axes.legend(fontsize=8)
    return plot(draw, source)


def start_plot(curves, settle_us, window_us, top_na, source):
    def draw(axes):
        for deck, (times, currents) in curves.items():
            axes.plot(times, currents, label=STARTS[deck], linewidth=1)
        axes.axvline(settle_us, color="grey", linestyle=":", linewidth=1)
        axes.set_xlim(0, window_us)
        axes.set_ylim(0, top_na)
        axes.set_xlabel("time (us)")
        axes.set_ylabel("output current (nA)")
        axes.legend(fontsize=8)
    return plot(draw, source)


def cut_text(curves, window_us, top_na):
    """Sentences on the parts of the starts that the plot's current axis cuts, or none."""
    text = ""
    for deck, (times, currents) in curves.items():
        outside = [(time, current) for time, current in zip(times, currents)
                   if time <= window_us and not 0 <= current <= top_na]
        if not outside:
            continue
        highest = max(current for _, current in outside)
        lowest = min(current for _, current in outside)
        moves = [f"rises to {number(highest, 4)} nA"] if highest > top_na else []
        moves += [f"falls to {number(lowest, 4)} nA"] if lowest < 0 else []
        last = number(outside[-1][0], 3)
        text += f" The {STARTS[deck]} output {' and '.join(moves)} up to {last} us, off the axis."
    return text


# Predictions of cowgm size beside the run

def predicted(data, source, *keys):
    value = data
    for key in keys:
        value = value.get(key) if isinstance(value, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CowgmError(f"{source} has no {'.'.join(keys)}")
    return float(value)


def prediction_labels(config, data, source):
    """The prediction's label of each configuration corner that it holds, matched by the corner's full name."""
    labels = {}
    for label, entry in data["corners"].items():
        if not isinstance(entry, dict) or not isinstance(entry.get("corner"), str):
            raise CowgmError(f"{source}: corner {label} does not give its full name")
        labels[entry["corner"]] = label
    shared = {corner: labels[point.name] for corner, point in config.corners.items() if point.name in labels}
    if not shared:
        raise CowgmError(f"{source} shares no corner with {config.shown}")
    return shared


def prediction_table(config, values, data, source, temperatures):
    shared = prediction_labels(config, data, source)
    cold, hot = temperatures
    mismatch = next((row for row in config.rows if row.figure == OUTPUT[0] and row.statistic == "sigma/mean"), None)
    if mismatch is None:
        raise CowgmError(f"{config.shown} has no sigma/mean row on {OUTPUT[0]}, which the prediction needs")

    # The sizing predicts the temperature ratio at the specification's corners only, so the crossings
    # of a wider configuration get a blank cell there.
    def ratio(view):
        def pick(label):
            table = data.get("temperature_ratio")
            if label not in config.spec_corners and not (isinstance(table, dict) and shared[label] in table):
                return None
            return predicted(data, source, "temperature_ratio", shared[label], view)
        return pick

    # label, the run's values as {corner: value}, the prediction at a corner
    figures = [
        ("output current (nA)", corner_row(config, values, OUTPUT, "the prediction")[1],
         lambda label: predicted(data, source, "corners", shared[label], "iout_na")),
        ("supply current (nA)", corner_row(config, values, SUPPLY, "the prediction")[1],
         lambda label: predicted(data, source, "corners", shared[label], "supply_na")),
        (f"output at {hot:g} C over {cold:g} C, R flat", corner_row(config, values, RATIO, "the prediction")[1],
         ratio("ngspice")),
        (f"output at {hot:g} C over {cold:g} C, declared tc1 and tc2",
         corner_row(config, values, RATIO, "the prediction")[1], ratio("declared")),
        ("lowest code over the nominal code", corner_row(config, values, TRIM_LOW, "the prediction")[1],
         lambda label: predicted(data, source, "trim", "0")),
        ("highest code over the nominal code", corner_row(config, values, TRIM_HIGH, "the prediction")[1],
         lambda label: predicted(data, source, "trim", str(bench_bias.CODES - 1))),
        (f"output sigma over mean, {mismatch.samples} samples (%)",
         {value.corner: 100 * value.value for value in values[mismatch.name]},
         lambda label: 100 * predicted(data, source, "iout_mismatch", "sigma_over_mean")),
    ]

    rows = []
    for label, run_values, pick in figures:
        cells = []
        for corner in shared:
            guess = pick(corner) if corner in run_values else None
            cells.append("" if guess is None else f"{number(run_values[corner])} / {number(guess, 4)}")
        rows.append([label, *cells])
    widths = (28, *[max(8, 72 // len(shared))] * len(shared))
    return list_table(["figure, run / predicted", *shared], rows, widths)


# The block's part of the datasheet

def spec_curves(sheet, figure, purpose, read):
    """read(run, corner, value) at each corner of the specification that the row on figure covers, as
    {corner: curve}, with the row."""
    row, found = corner_row(sheet.config, sheet.values, figure, purpose)
    corners = [label for label in sheet.config.spec_corners if label in row_corners(row, sheet.config)]
    if not corners:
        raise CowgmError(f"row {row.name} covers no corner of the specification, where {purpose} is drawn")
    return row, {label: read(sheet.run, label, found[label]) for label in corners}


def only(found, what):
    """The one value of a set that every corner must share."""
    if len(found) != 1:
        raise CowgmError(f"{what} {sorted(found)}, not at one")
    return next(iter(found))


def contents(sheet):
    config, values, run = sheet.config, sheet.values, sheet.run
    typical = config.typical()
    prediction_path = sheet.root / "design" / sheet.cell / "prediction.json"
    prediction_shown = shown(prediction_path, sheet.root)
    data = read_prediction(prediction_path, sheet.root)
    ideal = predicted(data, prediction_shown, "ideal_ratio")

    # output over temperature and trim code at the specification's corners
    _, temperature_curves = spec_curves(sheet, RATIO, "the temperature plot", temperature_curve)
    _, highs = corner_row(config, values, TRIM_HIGH, "the trim plot")
    _, trims = spec_curves(sheet, TRIM_LOW, "the trim plot",
                           lambda run, label, low: trim_curve(run, label, low, highs[label]))
    steps = only({tuple(temperatures) for temperatures, _ in temperature_curves.values()},
                 "the ptat bench's runs were made at the temperatures")
    nominal = only({code for _, code in trims.values()}, "the trim bench's runs were made at the nominal codes")

    # both starts at tt
    startup_row, settles = corner_row(config, values, STARTUP, "the start plot")
    if typical not in row_corners(startup_row, config):
        raise CowgmError(f"row {startup_row.name} does not cover {typical}, where the start plot is drawn")
    settle = settles[typical]
    start_curves, ramp_us, stop_us = starts(run, typical, settle)
    window = min(stop_us, max(START_WINDOW_US, 2 * settle))
    top = START_HEADROOM * max(max(currents[-1] for _, currents in start_curves.values()), bench_bias.STARTED_NA)

    load = read_points(run_folder(run, "op", typical), ["load_w", "load_l"])
    histograms = histogram_data(sheet, {OUTPUT[0]: "output current (nA)"})
    against = prediction_table(config, values, data, prediction_shown, (min(steps), max(steps)))

    plots = {
        "temperature.svg": (
            temperature_plot(temperature_curves, f"{sheet.run_shown}/spec/ptat/*/ptat.out"),
            f"Output current at {listed(f'{value:g}' for value in steps)} C at {listed(temperature_curves)}, "
            f"at the nominal trim code."),
        "trim.svg": (
            trim_plot({label: currents for label, (currents, _) in trims.items()}, nominal,
                      f"{sheet.run_shown}/spec/trim/*/trim.out"),
            f"Output current at each trim code at {listed(trims)}. The dotted line marks the nominal code "
            f"{nominal}."),
        "startup.svg": (
            start_plot(start_curves, settle, window, top,
                       f"{sheet.run_shown}/spec/startup/{typical}/startup_*.txt"),
            f"The two starts at {typical}: the ramp, with the supply rising from 0 V in {number(ramp_us)} us "
            f"and every node at 0, and the dead state, with the supply at vdd from the start, the gate line "
            f"pg at vdd and the amplifier's tail line at vss. The dotted line marks the later of the two "
            f"settling times, {number(settle, 4)} us (row {literal(startup_row.name)}), after which both "
            f"outputs stay within {100 * bench_bias.BAND:g} % of their final values. The first "
            f"{number(window, 4)} us of the {number(stop_us, 4)} us run are shown."
            f"{cut_text(start_curves, window, top)}"),
        **draw_histograms(histograms),
    }

    overview = paragraph(
        f"The output sources its current into a diode-connected nfet at vss (W {load['load_w']:g} um, "
        f"L {load['load_l']:g} um), as a gm-C block's bias input takes it. Every row other than the trim rows "
        f"is taken at the nominal trim code, {nominal}.")
    text = paragraph(
        f"{literal('cowgm size')} predicts these figures in {prediction_shown} from the model cards. They are "
        f"given here beside the run at the corners that both hold, as run / predicted. ngspice applies no tc1 "
        f"or tc2 to the body of the xhigh_po resistor (\"Device model and model cards\", section \"The "
        f"resistor and temperature\"), so R stays flat over temperature in the run, and the run's ratio is to "
        f"be read against the prediction with R flat. The ratio with the kit's declared coefficients is what "
        f"the block would give if the body followed them. A current exactly proportional to absolute "
        f"temperature gives {number(ideal, 4)}.")
    return Contents(plots, [("Against the prediction", text + against)], overview)
