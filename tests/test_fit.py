import math

import numpy as np
import pytest

from cowgm import CowgmError, fit, model
from cowgm.corner import Corner

VT = model.thermal_voltage(27)
VGS = np.round(np.arange(fit.VGS_START, fit.VGS_STOP + fit.VGS_STEP / 2, fit.VGS_STEP), 6)
CORNER = Corner("tt", 27, 1.8)

KAPPA = 0.7
I0 = 1e-14
V0 = 20.0
WIDTH, LENGTH, VSB, VDS = 2.0, 1.0, 0.2, 0.45
FLOOR = 1e-14
KNEE = 1e-7
THRESHOLD = fit.SQUARE_LAW_SHARE / 2


def device_curve(floor=FLOOR):
    """The model's own current with a leakage floor, turning into the square law at the knee."""
    ids = np.array([model.drain_current(I0, WIDTH, LENGTH, KAPPA, vgs, VSB, VDS, V0, VT) for vgs in VGS])
    bend = int(np.argmax(ids >= KNEE))

    # square law that meets the exponential with the same value and slope
    slope = KAPPA / VT
    ids[bend:] = ids[bend] * (1 + slope * (VGS[bend:] - VGS[bend]) / 2) ** 2
    return ids + floor, bend


def ramped_curve(ramps):
    """A curve whose 1/kappa is flat but for ramps of (first Vgs, last Vgs, VT d(1/kappa)/dVgs)."""
    inverse = np.full(len(VGS), 1 / KAPPA)
    for first, last, growth in ramps:
        inverse += growth / VT * np.clip(VGS - first, 0, last - first)
    slope = 1 / (inverse * VT)
    log_ids = np.concatenate([[0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(VGS))])
    return 1e-16 * np.exp(log_ids)


# Recovery of a known device

def test_tabulate_recovers_known_device():
    ids, bend = device_curve()
    gds = ids / V0
    cgg = np.full(len(VGS), 3e-15)
    entries, info = fit.tabulate(VGS, ids, gds, cgg, WIDTH, LENGTH, VSB, VDS, VT, "synthetic")

    # checked from where the floor is under 0.1 % of the current to a decade below the knee
    ratio = WIDTH / LENGTH
    low = 1000 * FLOOR / ratio
    high = ids[bend] / ratio / 10
    checked = 0
    for index, point in enumerate(fit.LOG_DENSITIES):
        if not low <= 10 ** point <= high:
            continue
        assert entries["kappa"][index] == pytest.approx(KAPPA, rel=0.01), point
        assert 10 ** entries["log10_i0"][index] == pytest.approx(I0, rel=0.01), point
        assert entries["v0"][index] == pytest.approx(V0, rel=0.01), point
        assert entries["cgg_per_um2"][index] == pytest.approx(3e-15 / (WIDTH * LENGTH), rel=1e-4), point
        checked += 1
    assert checked >= 25
    assert info["from_a"] == pytest.approx(fit.FLOOR_MARGIN * ids[0], rel=0.06)
    assert info["to_a"] == pytest.approx(ids[bend], rel=0.06)


@pytest.mark.parametrize("column", ["gds", "cgg"])
def test_tabulate_refuses_non_positive_gds_or_cgg(column):
    ids, _ = device_curve()
    values = {"gds": ids / V0, "cgg": np.full(len(VGS), 3e-15)}
    values[column][300:] = 0.0
    with pytest.raises(CowgmError, match="not positive"):
        fit.tabulate(VGS, ids, values["gds"], values["cgg"], WIDTH, LENGTH, VSB, VDS, VT, "synthetic")


# Window start

def floored_curve(point, share):
    """A curve whose FLOOR_MARGIN times its first current is share times the current at point."""
    clean, _ = device_curve(floor=0.0)
    floor = (share * clean[point] - fit.FLOOR_MARGIN * clean[0]) / (fit.FLOOR_MARGIN - share)
    return clean + floor


@pytest.mark.parametrize("share, start", [(1 - 1e-4, 240), (1 + 1e-4, 241)])
def test_window_opens_at_floor_margin(share, start):
    ids = floored_curve(240, share)
    assert fit.fit_window(VGS, ids, VT, "synthetic").start == start


def test_window_opens_at_exactly_floor_margin():
    ids = floored_curve(240, 1.0)
    ids[240] = fit.FLOOR_MARGIN * ids[0]
    assert fit.fit_window(VGS, ids, VT, "synthetic").start == 240


# Window length

def decades_curve(decades):
    """A pure exponential of 0.007 decades a point, whose window opens at point 286 and spans decades."""
    count = 286 + round(decades / 0.007) + 1
    return np.arange(count) * 0.0006, 10.0 ** (0.007 * np.arange(count))


def test_window_under_two_decades_is_refused():
    vgs, ids = decades_curve(1.995)
    with pytest.raises(CowgmError, match="decades .* under the 2 that"):
        fit.fit_window(vgs, ids, VT, "synthetic")


def test_window_over_two_decades_is_kept():
    vgs, ids = decades_curve(2.002)
    window = fit.fit_window(vgs, ids, VT, "synthetic")
    assert (window.start, window.stop) == (286, len(ids))
    assert math.log10(ids[window.stop - 1] / ids[window.start]) == pytest.approx(2.002)


# Window stop

@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_window_stops_at_first_roll_off(first, second):
    ids = ramped_curve([(0.3, 0.4, first), (0.6, 0.7, second)])
    window = fit.fit_window(VGS, ids, VT, "synthetic")
    assert abs(VGS[window.stop] - 0.3) <= 2.5 * fit.VGS_STEP


@pytest.mark.parametrize("growth, stop", [(THRESHOLD * 0.96, 0.6), (THRESHOLD * 1.04, 0.3)])
def test_window_stops_past_half_square_law_rate(growth, stop):
    ids = ramped_curve([(0.3, 0.4, growth), (0.6, 0.7, 0.5)])
    window = fit.fit_window(VGS, ids, VT, "synthetic")
    assert abs(VGS[window.stop] - stop) <= 2.5 * fit.VGS_STEP


# Refused curves

@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf])
def test_window_refuses_bad_current(value):
    ids, _ = device_curve()
    ids[300] = value
    with pytest.raises(CowgmError, match="drain current at Vgs = 0.400 V"):
        fit.fit_window(VGS, ids, VT, "synthetic")


@pytest.mark.parametrize("place", ["first", "middle"])
@pytest.mark.parametrize("factor", [0.5, 0.99])
def test_window_refuses_falling_current(place, factor):
    ids, _ = device_curve()
    window = fit.fit_window(VGS, ids, VT, "synthetic")
    point = window.start + 1 if place == "first" else (window.start + window.stop) // 2
    ids[point] = ids[point - 1] * factor
    with pytest.raises(CowgmError, match="falls|does not rise"):
        fit.fit_window(VGS, ids, VT, "synthetic")


def test_window_refuses_too_few_points():
    with pytest.raises(CowgmError, match="4 points"):
        fit.fit_window(VGS[:4], 10.0 ** np.arange(4), VT, "synthetic")
    ids, _ = device_curve()
    with pytest.raises(CowgmError, match="points"):
        fit.fit_window(VGS[:-1], ids, VT, "synthetic")


@pytest.mark.parametrize("change", ["repeat", "fall"])
def test_window_refuses_vgs_that_does_not_rise(change):
    ids, _ = device_curve()
    vgs = VGS.copy()
    vgs[400] = vgs[399] if change == "repeat" else vgs[399] - fit.VGS_STEP
    with pytest.raises(CowgmError, match="does not rise"):
        fit.fit_window(vgs, ids, VT, "synthetic")


# Noise

NOISE_IDS = 1e-9
NOISE_GM = 2.6e-8
WHITE_FACTOR = 1.8
FLICKER_KF = 3.2e-10
FLICKER_EXPONENT = 0.84


def write_noise(folder, lines=None):
    frequencies = 10.0 ** np.linspace(0, 5, 51)
    white = WHITE_FACTOR * 2 * model.CHARGE * NOISE_IDS
    flicker = FLICKER_KF * NOISE_GM ** 2 / (fit.NOISE_W * fit.NOISE_L)
    spectrum = np.sqrt(white + flicker * frequencies ** -FLICKER_EXPONENT)
    if lines is None:
        lines = [" frequency       onoise_spectrum"]
        lines += [f" {frequency:.8e}  {value:.8e} " for frequency, value in zip(frequencies, spectrum)]
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")
    return lines


def noise_output(ids=NOISE_IDS, gm=NOISE_GM):
    return f"No. of Data Rows : 1\nids_op = {ids:e}\ngm_op = {gm:e}\n"


def test_read_noise_recovers_white_and_flicker(tmp_path):
    write_noise(tmp_path)
    noise = fit.read_noise(tmp_path, "nfet", noise_output(), CORNER)
    assert noise["white_factor"] == pytest.approx(WHITE_FACTOR, rel=0.01)
    assert noise["flicker_kf"] == pytest.approx(FLICKER_KF, rel=0.01)
    assert noise["flicker_exponent"] == pytest.approx(FLICKER_EXPONENT, rel=0.01)


def test_read_noise_refuses_garbled_line(tmp_path):
    lines = write_noise(tmp_path)
    lines[20] = " 1.00000000e+02  1.2e-1x3 "
    write_noise(tmp_path, lines)
    with pytest.raises(CowgmError, match="line 21"):
        fit.read_noise(tmp_path, "nfet", noise_output(), CORNER)


def test_read_noise_refuses_missing_file(tmp_path):
    with pytest.raises(CowgmError, match="wrote no"):
        fit.read_noise(tmp_path, "nfet", noise_output(), CORNER)


def test_read_noise_refuses_missing_value(tmp_path):
    write_noise(tmp_path)
    output = noise_output().replace("gm_op", "gm_other")
    with pytest.raises(CowgmError, match="printed no gm_op"):
        fit.read_noise(tmp_path, "nfet", output, CORNER)


@pytest.mark.parametrize("share, kept", [(0.89, False), (0.91, True), (1.09, True), (1.11, False)])
def test_read_noise_bias_within_ten_percent(tmp_path, share, kept):
    write_noise(tmp_path)
    output = noise_output(ids=share * fit.NOISE_CURRENT)
    if kept:
        noise = fit.read_noise(tmp_path, "nfet", output, CORNER)
        assert noise["measured_at"]["ids"] == pytest.approx(share * fit.NOISE_CURRENT)
    else:
        with pytest.raises(CowgmError, match="the bias gave"):
            fit.read_noise(tmp_path, "nfet", output, CORNER)


# MIM units

def mim_output(area, dw):
    large, small = (area * (side + dw) ** 2 for side in fit.MIM_UNITS)
    return f"c20 = {large:e}\nc10 = {small:e}\n", large, small


def test_read_mim_recovers_area_and_dw():
    output, _, _ = mim_output(2.1e-15, 0.12)
    mim = fit.read_mim(output, CORNER)
    assert mim["area_f_per_um2"] == pytest.approx(2.1e-15, rel=0.01)
    assert mim["dw_um"] == pytest.approx(0.12, rel=0.01)


def test_read_mim_refuses_wrong_order():
    _, large, small = mim_output(2.1e-15, 0.12)
    with pytest.raises(CowgmError, match="not ordered"):
        fit.read_mim(f"c20 = {small:e}\nc10 = {large:e}\n", CORNER)
