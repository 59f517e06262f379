"""A gm-C filter's part of its datasheet: gain and noise curves, dynamic range, figure of merit, predictions."""

import math
import statistics

from cowgm import CowgmError
from cowgm.datasheet import (Contents, corner_row, draw_histograms, histogram_data, list_table, listed, literal,
                             number, paragraph, plot, read_prediction, read_table, row_corners, run_folder, shown)

# Figures that the dynamic range and the figure of merit are built from, with the units they must carry
THD_LIMIT = ("thd.thd_limit_mvpk", ("mV", "mVpk"))
NOISE = ("noise.onoise_uvrms", ("uVrms",))
CURRENT = ("op.itotal_na", ("nA",))
CUTOFF = ("ac.fc_hz", ("Hz",))
POLES = 2

# Curve files that the ac and noise decks write into each run folder
GAIN_CURVE = ("ac", "ac_gain.txt", ("frequency", "gain_db", "phase_deg"))
NOISE_CURVE = ("noise", "noise_density.txt", ("frequency", "onoise_spectrum"))


# Dynamic range and figure of merit

def dynamic_range_db(amplitude_mvpk, noise_uvrms):
    """Largest sine in rms over the integrated output noise, in dB."""
    if amplitude_mvpk <= 0 or noise_uvrms <= 0:
        raise CowgmError(f"a dynamic range needs a positive amplitude and noise, not {amplitude_mvpk:g} mV "
                         f"and {noise_uvrms:g} uVrms")
    return 20 * math.log10((amplitude_mvpk * 1e-3 / math.sqrt(2)) / (noise_uvrms * 1e-6))


def figure_of_merit(vdd, current_na, fc_hz, range_db):
    """P / (N fc DR) in J, with DR as a power ratio."""
    return vdd * current_na * 1e-9 / (POLES * fc_hz * 10 ** (range_db / 10))


def dynamic_range_table(config, values):
    purpose = "the dynamic range"
    limit_row, amplitudes = corner_row(config, values, THD_LIMIT, purpose)
    noise_row, noise = corner_row(config, values, NOISE, purpose)
    current_row, current = corner_row(config, values, CURRENT, "the figure of merit")
    cutoff_row, cutoff = corner_row(config, values, CUTOFF, "the figure of merit")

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


# Curves

def read_curve(path, columns):
    """The columns of a frequency sweep that a deck wrote with wrdata."""
    table = read_table(path, columns)
    frequency = table[0]
    if frequency[0] <= 0 or any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise CowgmError(f"{path}: the frequencies do not rise from above 0 Hz")
    return table


def gain_plot(curves, source):
    def draw(axes):
        for label, (frequency, gain, _) in curves.items():
            axes.semilogx(frequency, gain, label=label, linewidth=1)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("gain (dB)")
        axes.legend(fontsize=8)
    return plot(draw, source)


def noise_plot(curves, source):
    def draw(axes):
        for label, (frequency, density) in curves.items():
            axes.loglog(frequency, [value * 1e9 for value in density], label=label, linewidth=1)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("output noise (nV/sqrt(Hz))")
        axes.legend(fontsize=8)
    return plot(draw, source)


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


# The filter's part of the datasheet

def contents(sheet):
    config, values, run = sheet.config, sheet.values, sheet.run
    prediction_path = sheet.root / "design" / sheet.cell / "prediction.json"
    prediction_shown = shown(prediction_path, sheet.root)
    predicted = read_prediction(prediction_path, sheet.root)["corners"]

    # gain at every corner of the ac bench, noise density at the specification's corners
    cutoff_row, _ = corner_row(config, values, CUTOFF, "the magnitude plot")
    noise_row, _ = corner_row(config, values, NOISE, "the noise plot")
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
    histograms = histogram_data(sheet)

    dynamic_range = dynamic_range_table(config, values)
    against = prediction_table(config, values, predicted, prediction_shown)

    plots = {
        "ac_gain.svg": (gain_plot(gains, f"{sheet.run_shown}/spec/{GAIN_CURVE[0]}/*/{GAIN_CURVE[1]}"),
                        f"Magnitude response at {listed(gains)}."),
        "noise_density.svg": (noise_plot(densities, f"{sheet.run_shown}/spec/{NOISE_CURVE[0]}/*/{NOISE_CURVE[1]}"),
                              f"Output noise density at {listed(densities)}."),
        **draw_histograms(histograms),
    }

    sections = [("Dynamic range and figure of merit", dynamic_range)]
    sections.append(("Against the prediction", paragraph(
        f"{literal('cowgm size')} predicts these figures in {prediction_shown}. They are given here beside "
        f"the run at the corners that both hold, as run / predicted.") + against))
    return Contents(plots, sections)
