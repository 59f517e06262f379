import math

import numpy as np
import pytest

from cowgm import CowgmError, fit, kit, model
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
    cgd = np.full(len(VGS), 5e-16)
    cdg = np.full(len(VGS), -6e-16)
    entries, info = fit.tabulate(VGS, ids, gds, cgg, cgd, cdg, WIDTH, LENGTH, VSB, VDS, VT, "synthetic")

    # checked from where the floor is under 0.1 % of the current to a decade below the knee
    ratio = WIDTH / LENGTH
    low = 1000 * FLOOR / ratio
    high = ids[bend] / ratio / 10
    checked, checked_i0 = 0, 0
    for index, point in enumerate(fit.LOG_DENSITIES):
        if not low <= 10 ** point <= high:
            continue
        assert entries["kappa"][index] == pytest.approx(KAPPA, rel=0.01, abs=0), point
        # I0 is the tangent's intercept at Vgs = 0, so it moves about 20 times as much as
        # the floor pulls kappa, and it is held to 1 % only where the floor is under 0.01 %.
        if 10 ** point >= 10 * low:
            assert 10 ** entries["log10_i0"][index] == pytest.approx(I0, rel=0.01, abs=0), point
            checked_i0 += 1
        assert entries["v0"][index] == pytest.approx(V0, rel=0.01, abs=0), point
        assert entries["cgg_per_um2"][index] == pytest.approx(3e-15 / (WIDTH * LENGTH), rel=1e-4, abs=0), point
        assert entries["cgd_per_um"][index] == pytest.approx(5e-16 / WIDTH, rel=1e-4, abs=0), point
        assert entries["cdg_per_um2"][index] == pytest.approx(-6e-16 / (WIDTH * LENGTH), rel=1e-4, abs=0), point
        checked += 1
    assert checked >= 25 and checked_i0 >= 15
    assert info["from_a"] == pytest.approx(fit.FLOOR_MARGIN * ids[0], rel=0.06, abs=0)
    assert info["to_a"] == pytest.approx(ids[bend], rel=0.06, abs=0)


@pytest.mark.parametrize("value", [0.0, -1e-18])
@pytest.mark.parametrize("column", ["gds", "cgg", "cgd"])
def test_tabulate_refuses_non_positive_gds_or_capacitance(column, value):
    ids, _ = device_curve()
    values = {"gds": ids / V0, "cgg": np.full(len(VGS), 3e-15), "cgd": np.full(len(VGS), 5e-16)}
    values[column][300:] = value
    with pytest.raises(CowgmError, match="not positive"):
        fit.tabulate(VGS, ids, values["gds"], values["cgg"], values["cgd"], -0.2 * values["cgg"],
                     WIDTH, LENGTH, VSB, VDS, VT, "synthetic")


def tabulate_cdg(cdg):
    ids, _ = device_curve()
    return fit.tabulate(VGS, ids, ids / V0, np.full(len(VGS), 3e-15), np.full(len(VGS), 5e-16), cdg,
                        WIDTH, LENGTH, VSB, VDS, VT, "synthetic")


@pytest.mark.parametrize("sign", [-1, 1], ids=["negative", "positive"])
@pytest.mark.parametrize("share, kept", [(0.9999, True), (1.0001, False)])
def test_tabulate_limits_cdg_to_cgg(sign, share, kept):
    cdg = np.full(len(VGS), -6e-16)
    cdg[300:] = sign * share * 3e-15
    if kept:
        entries, _ = tabulate_cdg(cdg)
        stored = [value for value in entries["cdg_per_um2"] if value is not None]
        assert min(stored) == pytest.approx(min(-6e-16, sign * share * 3e-15) / (WIDTH * LENGTH), rel=1e-5, abs=0)
        assert max(stored) == pytest.approx(max(-6e-16, sign * share * 3e-15) / (WIDTH * LENGTH), rel=1e-5, abs=0)
    else:
        with pytest.raises(CowgmError, match=f"synthetic: Cdg {sign * share * 3e-15:.4g} F at .* A per square "
                                             f"is larger in magnitude than Cgg 3e-15 F"):
            tabulate_cdg(cdg)


@pytest.mark.parametrize("point", [300, 0], ids=["window", "floor"])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_tabulate_refuses_cdg_that_is_not_finite(point, value):
    cdg = np.full(len(VGS), -6e-16)
    cdg[point] = value
    with pytest.raises(CowgmError, match=f"synthetic: Cdg at Vgs = {VGS[point]:.3f} V is {value:g}"):
        tabulate_cdg(cdg)


# Sweep files

SWEEP_LENGTH = 4.0
SWEEP_CGG = 3e-15
INTRINSIC_CGD = -2e-17
OVERLAP_PER_UM = 2.4e-16
SWEEP_CDG = -6.3e-16


def write_sweeps(folder, cgd_column=None, cdg_column=None):
    """Sweep files of every width at both Vds and every Vsb, holding one synthetic curve."""
    ids, _ = device_curve()
    columns = fit._columns("nfet")
    for vds in (fit.LOW_VDS, fit.NFET_VDS):
        for vsb in fit.BODY_BIASES:
            table = []
            for width in fit.WIDTHS:
                name = fit._device_name(width)
                table += [ids, ids / V0, np.full(len(VGS), SWEEP_CGG),
                          np.full(len(VGS), INTRINSIC_CGD) if cgd_column is None else cgd_column,
                          np.full(len(VGS), OVERLAP_PER_UM * width),
                          np.full(len(VGS), SWEEP_CDG) if cdg_column is None else cdg_column]
                assert columns[len(table) - 6:len(table)] == [
                    f"i(vm{name})", *(fit._internal("nfet", width, quantity)
                                      for quantity in ("gds", "cgg", "cgd", "cgdo", "cdg"))]
            lines = ["v-sweep " + " ".join(columns)]
            lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(VGS, *table)]
            (folder / f"{fit._condition(vds, vsb)}.txt").write_text("\n".join(lines) + "\n")


def test_sweep_deck_saves_cdg():
    deck = fit.sweep_deck("pfet", CORNER, SWEEP_LENGTH, "sky130A")
    quantities = ("gds", "cgg", "cgd", "cgdo", "cdg")
    saved = " ".join(["i(vmxw2)", *(f"@m.xw2.msky130_fd_pr__pfet_01v8[{quantity}]" for quantity in quantities)])
    lines = [line for line in deck.splitlines() if line.startswith(("save ", "wrdata "))]
    assert len(lines) == 1 + 2 * len(fit.BODY_BIASES)
    assert all(saved in line for line in lines)


def test_read_sweeps_takes_cgd_as_overlap_less_intrinsic(tmp_path):
    write_sweeps(tmp_path)
    tables, _, _ = fit.read_sweeps(tmp_path, "nfet", CORNER, SWEEP_LENGTH, VT)
    for w, width in enumerate(fit.WIDTHS):
        row = [value for value in tables["cgd_per_um"][w, 0] if value is not None]
        assert len(row) >= 25
        assert row == pytest.approx([(OVERLAP_PER_UM * width - INTRINSIC_CGD) / width] * len(row), rel=1e-5, abs=0)


def test_read_sweeps_keeps_cdg_signed(tmp_path):
    write_sweeps(tmp_path)
    tables, _, _ = fit.read_sweeps(tmp_path, "nfet", CORNER, SWEEP_LENGTH, VT)
    for w, width in enumerate(fit.WIDTHS):
        row = [value for value in tables["cdg_per_um2"][w, 0] if value is not None]
        assert len(row) >= 25
        assert row == pytest.approx([SWEEP_CDG / (width * SWEEP_LENGTH)] * len(row), rel=1e-5, abs=0)


@pytest.mark.parametrize("sign", [-1, 1], ids=["negative", "positive"])
@pytest.mark.parametrize("share, kept", [(0.9999, True), (1.0001, False)])
def test_read_sweeps_limits_cdg_to_cgg(tmp_path, sign, share, kept):
    write_sweeps(tmp_path, cdg_column=np.full(len(VGS), sign * share * SWEEP_CGG))
    if kept:
        tables, _, _ = fit.read_sweeps(tmp_path, "nfet", CORNER, SWEEP_LENGTH, VT)
        row = [value for value in tables["cdg_per_um2"][0, 0] if value is not None]
        expected = sign * share * SWEEP_CGG / (fit.WIDTHS[0] * SWEEP_LENGTH)
        assert len(row) >= 25 and row == pytest.approx([expected] * len(row), rel=1e-5, abs=0)
    else:
        with pytest.raises(CowgmError, match=f"nfet W {fit.WIDTHS[0]:g} L 4 Vsb 0 V at {CORNER.name}, "
                                             f"Vds 0.45 V: Cdg .* larger in magnitude than Cgg"):
            fit.read_sweeps(tmp_path, "nfet", CORNER, SWEEP_LENGTH, VT)


def test_read_sweeps_refuses_missing_cdg_column(tmp_path):
    write_sweeps(tmp_path)
    path = tmp_path / f"{fit._condition(fit.NFET_VDS, 0.4)}.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(CowgmError, match=f"{path.name} has columns"):
        fit.read_sweeps(tmp_path, "nfet", CORNER, SWEEP_LENGTH, VT)


def test_read_sweeps_refuses_garbled_cdg(tmp_path):
    write_sweeps(tmp_path)
    path = tmp_path / f"{fit._condition(fit.NFET_VDS, 0.0)}.txt"
    lines = path.read_text().splitlines()
    words = lines[40].split()
    words[6] = words[6].replace("e-", "x-")
    lines[40] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CowgmError, match=f"{path.name} line 41"):
        fit.read_sweeps(tmp_path, "nfet", CORNER, SWEEP_LENGTH, VT)


def test_read_sweeps_refuses_intrinsic_cgd_above_overlap(tmp_path):
    write_sweeps(tmp_path, cgd_column=np.full(len(VGS), 1.01 * OVERLAP_PER_UM * fit.WIDTHS[0]))
    with pytest.raises(CowgmError, match=f"W {fit.WIDTHS[0]:g} L 4 Vsb 0 V.*Cgd .* not positive"):
        fit.read_sweeps(tmp_path, "nfet", CORNER, SWEEP_LENGTH, VT)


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
    assert noise["white_factor"] == pytest.approx(WHITE_FACTOR, rel=0.01, abs=0)
    assert noise["flicker_kf"] == pytest.approx(FLICKER_KF, rel=0.01, abs=0)
    assert noise["flicker_exponent"] == pytest.approx(FLICKER_EXPONENT, rel=0.01, abs=0)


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
        assert noise["measured_at"]["ids"] == pytest.approx(share * fit.NOISE_CURRENT, rel=1e-6, abs=0)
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
    assert mim["area_f_per_um2"] == pytest.approx(2.1e-15, rel=0.01, abs=0)
    assert mim["dw_um"] == pytest.approx(0.12, rel=0.01, abs=0)


def test_read_mim_refuses_wrong_order():
    _, large, small = mim_output(2.1e-15, 0.12)
    with pytest.raises(CowgmError, match="not ordered"):
        fit.read_mim(f"c20 = {small:e}\nc10 = {large:e}\n", CORNER)


# Drain junctions

JUNCTION_WIDTHS = np.asarray(fit.JUNCTION_WIDTHS)
JUNCTION_VOLTAGES = np.asarray(fit.JUNCTION_VOLTAGES)


def junction_line(voltage):
    """Per um of width and per device, in F, of a made-up junction."""
    return 6e-16 * (1 + voltage / 0.7) ** -0.44, 2e-17 * (1 + voltage / 0.2) ** -0.01


def junction_capacitance():
    """Capacitance of each fitted width (rows) at each reverse voltage (columns)."""
    per_um, offset = junction_line(JUNCTION_VOLTAGES)
    return np.outer(JUNCTION_WIDTHS, per_um) + offset


def write_junction(folder, device_type="nfet", capacitance=None, voltages=None, lines=None):
    capacitance = junction_capacitance() if capacitance is None else capacitance
    voltages = JUNCTION_VOLTAGES if voltages is None else voltages
    if lines is None:
        lines = ["v-sweep " + " ".join(fit._junction_columns(device_type))]
        lines += [" ".join(f"{value:.9e}" for value in (fit.POLARITY[device_type] * voltage, *column))
                  for voltage, column in zip(voltages, capacitance.T)]
    (folder / "junction.txt").write_text("\n".join(lines) + "\n")
    return lines


def worst_misfit(capacitance):
    """Largest share by which a least-squares line in W misses any width, at any voltage."""
    design = np.column_stack([JUNCTION_WIDTHS, np.ones(len(JUNCTION_WIDTHS))])
    worst = 0.0
    for column in capacitance.T:
        coefficients = np.linalg.lstsq(design, column, rcond=None)[0]
        worst = max(worst, float(np.max(np.abs(column / (design @ coefficients) - 1))))
    return worst


def test_junction_deck_has_schematic_geometry():
    deck = fit.junction_deck("pfet", CORNER, "sky130A")
    assert "xw1 d 0 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" in deck
    assert "xw16 d 0 0 0 sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58" in deck
    assert "dc vd 0 -2 -0.05" in deck
    assert "wrdata junction.txt " + " ".join(fit._junction_columns("pfet")) in deck
    assert "dc vd 0 2 0.05" in fit.junction_deck("nfet", CORNER, "sky130A")


def test_junction_sweep_reaches_largest_supply():
    assert fit.JUNCTION_VOLTAGES[0] == 0.0 and fit.JUNCTION_VOLTAGES[-1] >= 1.98
    assert np.allclose(np.diff(fit.JUNCTION_VOLTAGES), fit.JUNCTION_STEP)


@pytest.mark.parametrize("device_type", ["nfet", "pfet"])
def test_read_junction_recovers_line(tmp_path, device_type):
    write_junction(tmp_path, device_type)
    junction = fit.read_junction(tmp_path, device_type, CORNER)
    per_um, offset = junction_line(JUNCTION_VOLTAGES)
    assert junction["reverse_v"] == list(fit.JUNCTION_VOLTAGES)
    assert junction["f_per_um"] == pytest.approx(per_um, rel=1e-5, abs=0)
    assert junction["f_offset"] == pytest.approx(offset, rel=1e-4, abs=0)
    assert junction["misfit_pct"] < 1e-4


def test_read_junction_refuses_sweep_of_other_polarity(tmp_path):
    write_junction(tmp_path, "nfet")
    (tmp_path / "junction.txt").write_text((tmp_path / "junction.txt").read_text().replace(
        "nfet", "pfet"))
    with pytest.raises(CowgmError, match="the sweep runs over 41 points from 0 V to -2 V"):
        fit.read_junction(tmp_path, "pfet", CORNER)


def test_read_junction_refuses_short_sweep(tmp_path):
    write_junction(tmp_path, capacitance=junction_capacitance()[:, :-1], voltages=JUNCTION_VOLTAGES[:-1])
    with pytest.raises(CowgmError, match="40 points from 0 V to 1.95 V, not 41"):
        fit.read_junction(tmp_path, "nfet", CORNER)


def test_read_junction_refuses_garbled_line(tmp_path):
    lines = write_junction(tmp_path)
    lines[7] = lines[7].replace("e-", "x-", 1)
    write_junction(tmp_path, lines=lines)
    with pytest.raises(CowgmError, match="line 8"):
        fit.read_junction(tmp_path, "nfet", CORNER)


def test_read_junction_refuses_missing_file(tmp_path):
    with pytest.raises(CowgmError, match="wrote no"):
        fit.read_junction(tmp_path, "nfet", CORNER)


def test_read_junction_refuses_missing_column(tmp_path):
    lines = write_junction(tmp_path)
    write_junction(tmp_path, lines=[" ".join(line.split()[:-1]) for line in lines])
    with pytest.raises(CowgmError, match="has columns"):
        fit.read_junction(tmp_path, "nfet", CORNER)


@pytest.mark.parametrize("value", [0.0, -1e-16])
def test_read_junction_refuses_non_positive_capacitance(tmp_path, value):
    capacitance = junction_capacitance()
    capacitance[2, 10] = value
    write_junction(tmp_path, capacitance=capacitance)
    with pytest.raises(CowgmError, match="W 4 um at 0.5 V has a junction capacitance"):
        fit.read_junction(tmp_path, "nfet", CORNER)


def test_read_junction_refuses_capacitance_rising_with_reverse_voltage(tmp_path):
    capacitance = junction_capacitance()
    capacitance[3, 21] = capacitance[3, 20] * 1.001
    write_junction(tmp_path, capacitance=capacitance)
    with pytest.raises(CowgmError, match="W 8 um rises from 1 V to 1.05 V"):
        fit.read_junction(tmp_path, "nfet", CORNER)


def test_read_junction_refuses_capacitance_falling_with_width(tmp_path):
    write_junction(tmp_path, capacitance=junction_capacitance()[::-1])
    with pytest.raises(CowgmError, match="at 0 V does not grow with W"):
        fit.read_junction(tmp_path, "nfet", CORNER)


def bent_capacitance(factors):
    """The made-up junction with the capacitance at (width index, voltage index) scaled by each factor.

    A point raised by more than the fall to the next voltage would trip the check that the
    capacitance falls, so large bends go at 0 V, where only a later point follows.
    """
    capacitance = junction_capacitance()
    for (w, v), factor in factors.items():
        capacitance[w, v] *= factor
    return capacitance


def factor_for_misfit(target, w=0, v=0):
    """The scale of one point that makes the worst misfit exactly target."""
    low, high = 1.0, 1.2
    for _ in range(80):
        middle = (low + high) / 2
        if worst_misfit(bent_capacitance({(w, v): middle})) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("share, kept", [(0.99, True), (1.01, False)])
def test_read_junction_misfit_limit(tmp_path, share, kept):
    factor = factor_for_misfit(fit.JUNCTION_MISFIT * share)
    write_junction(tmp_path, capacitance=bent_capacitance({(0, 0): factor}))
    if kept:
        junction = fit.read_junction(tmp_path, "nfet", CORNER)
        assert junction["misfit_pct"] == pytest.approx(fit.JUNCTION_MISFIT * share * 100, rel=1e-3, abs=0)
    else:
        with pytest.raises(CowgmError, match="misses W 1 um at 0 V by 1.01 %, over the 1 % allowed"):
            fit.read_junction(tmp_path, "nfet", CORNER)


@pytest.mark.parametrize("first, second", [(0.003, 0.006), (0.006, 0.003)])
def test_read_junction_keeps_worst_misfit_over_voltages(tmp_path, first, second):
    capacitance = bent_capacitance({(1, 5): 1 + first, (3, 30): 1 + second})
    write_junction(tmp_path, capacitance=capacitance)
    junction = fit.read_junction(tmp_path, "nfet", CORNER)
    assert junction["misfit_pct"] == pytest.approx(worst_misfit(capacitance) * 100, abs=1e-4)
    larger = bent_capacitance({(1, 5) if first > second else (3, 30): 1 + max(first, second)})
    assert junction["misfit_pct"] == pytest.approx(worst_misfit(larger) * 100, abs=1e-4)


@pytest.mark.parametrize("first, second, named", [(1.03, 1.06, 2), (1.06, 1.03, 1)])
def test_read_junction_names_worst_width(tmp_path, first, second, named):
    write_junction(tmp_path, capacitance=bent_capacitance({(0, 0): first, (1, 0): second}))
    with pytest.raises(CowgmError, match=f"misses W {named} um at 0 V"):
        fit.read_junction(tmp_path, "nfet", CORNER)


def test_jobs_include_junction_of_each_device():
    jobs = fit.jobs_for(CORNER)
    junctions = [job for job in jobs if job.kind == "junction"]
    assert sorted(job.device_type for job in junctions) == ["nfet", "pfet"]
    assert sorted(job.folder_name for job in junctions) == ["nfet_junction", "pfet_junction"]
    assert len(jobs) == 2 * len(fit.LENGTHS) + 8


def test_jobs_include_pnp_and_resistor():
    jobs = fit.jobs_for(CORNER)
    assert [job.folder_name for job in jobs if job.kind in ("pnp", "resistor")] == ["pnp", "resistor"]
    assert {job.description for job in jobs if job.kind in ("pnp", "resistor")} == {
        f"pnp at {CORNER.name}", f"xhigh_po resistor at {CORNER.name}"}


def test_jobs_include_native():
    jobs = [job for job in fit.jobs_for(CORNER) if job.kind == "native"]
    assert [(job.folder_name, job.description) for job in jobs] == [("native", f"native nfet at {CORNER.name}")]


# native nfet

NATIVE_SHAPE = (len(fit.NATIVE_SHARES), len(fit.NATIVE_WIDTHS), len(fit.NATIVE_LENGTHS))


def native_table():
    """Made-up drain currents as [drain][width][length]: 1e-10 A at W 0.42 L 8 at the supply."""
    drains = np.asarray(fit.native_drains(CORNER))[:, None, None]
    widths = np.asarray(fit.NATIVE_WIDTHS)[None, :, None]
    lengths = np.asarray(fit.NATIVE_LENGTHS)[None, None, :]
    return 1e-10 * (widths / 0.42) ** 2 * (8.0 / lengths) * np.exp((drains - CORNER.vdd) / 10)


def write_native(folder, currents=None, drains=None, columns=None):
    currents = native_table() if currents is None else currents
    drains = fit.native_drains(CORNER) if drains is None else drains
    columns = fit.native_columns() if columns is None else columns
    lines = ["v-sweep " + " ".join(columns)]
    for drain, plane in zip(drains, currents):
        lines.append(" ".join(f"{value:.12e}" for value in (drain, *plane.ravel()[:len(columns)])))
    (folder / "native.txt").write_text("\n".join(lines) + "\n")


def test_native_grid_spans_the_kit_lengths():
    low, high = kit.DEVICE_LIMITS["native"]["l"]
    assert (fit.NATIVE_LENGTHS[0], fit.NATIVE_LENGTHS[-1]) == (low, high)
    assert (fit.NATIVE_WIDTHS[0], fit.NATIVE_WIDTHS[-1]) == (0.42, 1.0)
    assert fit.native_drains(CORNER) == (0.9, 1.8)


def test_native_deck_grounds_gate_source_and_body():
    deck = fit.native_deck(CORNER, "sky130A").splitlines()
    for width in fit.NATIVE_WIDTHS:
        for length in fit.NATIVE_LENGTHS:
            name = f"xw{width:g}l{length:g}".replace(".", "p")
            assert f"{name} d{name} 0 0 0 sky130_fd_pr__nfet_05v0_nvt w={width:g} l={length:g}" in deck
            assert f"vm{name} d d{name} 0" in deck
    assert "dc vd 0.9 1.8 0.9" in deck and "set num_threads=1" in deck


def test_read_native_keeps_every_size_and_drain(tmp_path):
    write_native(tmp_path)
    native = fit.read_native(tmp_path, CORNER)
    assert native["model"] == "sky130_fd_pr__nfet_05v0_nvt" and native["gate_v"] == 0.0
    assert native["drain_v"] == [0.9, 1.8]
    assert (native["widths_um"], native["lengths_um"]) == (list(fit.NATIVE_WIDTHS), list(fit.NATIVE_LENGTHS))
    assert np.asarray(native["current_a"]).shape == NATIVE_SHAPE
    assert np.asarray(native["current_a"]).ravel() == pytest.approx(native_table().ravel(), rel=1e-5, abs=0)
    assert native["current_a"][1][0][fit.NATIVE_LENGTHS.index(8.0)] == pytest.approx(1e-10, rel=1e-6)


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_read_native_refuses_current_that_is_not_positive(tmp_path, value):
    currents = native_table()
    currents[1, 2, 3] = value
    write_native(tmp_path, currents)
    with pytest.raises(CowgmError, match=f"W {fit.NATIVE_WIDTHS[2]:g} L {fit.NATIVE_LENGTHS[3]:g} um draws .* "
                                         f"with the drain at 1.8 V"):
        fit.read_native(tmp_path, CORNER)


def test_read_native_refuses_current_falling_with_the_drain(tmp_path):
    currents = native_table()
    currents[0, 4, 0] = currents[1, 4, 0] * 1.01
    write_native(tmp_path, currents)
    with pytest.raises(CowgmError, match="W 1 L 0.9 um draws less with the drain at 1.8 V than at 0.9 V"):
        fit.read_native(tmp_path, CORNER)


@pytest.mark.parametrize("drains", [(0.9,), (0.9, 1.62), (0.8, 1.8)])
def test_read_native_refuses_other_drain_steps(tmp_path, drains):
    write_native(tmp_path, native_table()[:len(drains)], drains)
    with pytest.raises(CowgmError, match="the drain steps over .* V, not 0.9, 1.8 V"):
        fit.read_native(tmp_path, CORNER)


def test_read_native_refuses_missing_file_or_column(tmp_path):
    with pytest.raises(CowgmError, match="ngspice wrote no"):
        fit.read_native(tmp_path, CORNER)
    write_native(tmp_path, columns=fit.native_columns()[:-1])
    with pytest.raises(CowgmError, match="native.txt has columns"):
        fit.read_native(tmp_path, CORNER)


# pnp

PNP_EMISSION = 1.03
PNP_IS = 7.8e-18
SYNTHETIC_PNP = kit.Subcircuit(kit.PNP, (), (kit.MismatchTerm("mm_is", 2e-3, 1, (3, 4)),
                                              kit.MismatchTerm("mm_bf", 2.5e-2, 2, (5,))))
SHIFTS = {("mm_is", 3): 3e-5, ("mm_is", 4): 4e-5, ("mm_bf", 5): 1.2e-4}


def pnp_veb(currents=None):
    currents = np.asarray(fit.pnp_currents() if currents is None else currents)
    return PNP_EMISSION * VT * np.log(currents / PNP_IS)


def write_pnp(folder, veb=None, shifts=None, currents=None, columns=None):
    """A sweep file whose copies lie shift below (moved up) and above (moved down) the unit's VEB."""
    currents = np.asarray(fit.pnp_currents() if currents is None else currents)
    veb = pnp_veb(currents) if veb is None else np.asarray(veb)
    shifts = SHIFTS if shifts is None else shifts
    table = [currents, veb]
    for key in fit.pnp_copies(SYNTHETIC_PNP):
        table += [veb - shifts[key], veb + shifts[key]]
    columns = columns or fit.pnp_columns(SYNTHETIC_PNP)
    lines = ["v-sweep " + " ".join(columns)]
    lines += [" ".join(f"{value:.12e}" for value in row[:len(columns) + 1])
              for row in zip(range(len(currents)), *table)]
    (folder / "pnp.txt").write_text("\n".join(lines) + "\n")


def curved_veb(misfit_mv):
    """The unit's VEB bent by a parabola in ln Ie whose straight-line fit misses by misfit_mv."""
    logs = np.log(fit.pnp_currents())
    bend = (logs - logs.mean()) ** 2
    slope, intercept = np.polyfit(logs, bend, 1)
    bend *= misfit_mv * 1e-3 / np.max(np.abs(bend - slope * logs - intercept))
    return pnp_veb() + bend


def test_read_pnp_recovers_emission_and_saturation_current(tmp_path):
    write_pnp(tmp_path)
    pnp = fit.read_pnp(tmp_path, CORNER, SYNTHETIC_PNP)
    assert pnp["emission"] == pytest.approx(PNP_EMISSION, rel=1e-6, abs=0)
    assert pnp["saturation_current_a"] == pytest.approx(PNP_IS, rel=1e-5, abs=0)
    assert pnp["misfit_mv"] < 1e-6
    assert (pnp["from_a"], pnp["to_a"]) == (fit.PNP_LOW_A, pytest.approx(fit.PNP_LOW_A * 10 ** fit.PNP_DECADES))
    assert pnp["mismatch_sigma"] == {"mm_is": 2e-3, "mm_bf": 2.5e-2}


def test_read_pnp_adds_every_use_in_quadrature(tmp_path):
    write_pnp(tmp_path)
    pnp = fit.read_pnp(tmp_path, CORNER, SYNTHETIC_PNP)
    assert pnp["veb_sigma_v"] == pytest.approx([1.3e-4] * len(fit.pnp_currents()), rel=1e-5, abs=0)
    assert pnp["sigma_currents_a"] == pytest.approx(fit.pnp_currents(), rel=1e-5, abs=0)


def test_read_pnp_refuses_mismatch_that_moves_nothing(tmp_path):
    write_pnp(tmp_path, shifts={key: 0.0 for key in SHIFTS})
    with pytest.raises(CowgmError, match="the mismatch terms do not move VEB at 1e-10 A"):
        fit.read_pnp(tmp_path, CORNER, SYNTHETIC_PNP)


@pytest.mark.parametrize("share, kept", [(0.99, True), (1.01, False)])
def test_read_pnp_misfit_limit(tmp_path, share, kept):
    write_pnp(tmp_path, veb=curved_veb(share * fit.PNP_MISFIT_MV))
    if kept:
        pnp = fit.read_pnp(tmp_path, CORNER, SYNTHETIC_PNP)
        assert pnp["misfit_mv"] == pytest.approx(share * fit.PNP_MISFIT_MV, rel=1e-3, abs=0)
    else:
        with pytest.raises(CowgmError, match=f"misses VEB at .* by .* mV, over the {fit.PNP_MISFIT_MV:g} mV allowed"):
            fit.read_pnp(tmp_path, CORNER, SYNTHETIC_PNP)


@pytest.mark.parametrize("first, second", [(0.6e-3, 1.2e-3), (1.2e-3, 0.6e-3)])
def test_read_pnp_keeps_largest_misfit(tmp_path, first, second):
    veb = pnp_veb()
    veb[10] += first
    veb[40] += second
    write_pnp(tmp_path, veb=veb)
    logs = np.log(fit.pnp_currents())
    slope, intercept = np.polyfit(logs, veb, 1)
    worst = np.max(np.abs(veb - slope * logs - intercept)) * 1e3
    assert fit.read_pnp(tmp_path, CORNER, SYNTHETIC_PNP)["misfit_mv"] == pytest.approx(worst, abs=1e-4)
    assert worst == pytest.approx(max(first, second) * 1e3, rel=0.05, abs=0)


# Bumps stay under the 3 mV between points, so that VEB still rises
@pytest.mark.parametrize("first, second, named", [(2.4e-3, 2.9e-3, 40), (2.9e-3, 2.4e-3, 10)])
def test_read_pnp_names_worst_point(tmp_path, first, second, named):
    veb = pnp_veb()
    veb[10] += first
    veb[40] += second
    write_pnp(tmp_path, veb=veb)
    with pytest.raises(CowgmError, match=f"misses VEB at {fit.pnp_currents()[named]:.4g} A"):
        fit.read_pnp(tmp_path, CORNER, SYNTHETIC_PNP)


@pytest.mark.parametrize("currents", [fit.pnp_currents()[:-1], [value * 1.001 for value in fit.pnp_currents()]],
                         ids=["short", "off-grid"])
def test_read_pnp_refuses_other_sweep(tmp_path, currents):
    write_pnp(tmp_path, currents=list(currents))
    with pytest.raises(CowgmError, match="the sweep runs over"):
        fit.read_pnp(tmp_path, CORNER, SYNTHETIC_PNP)


@pytest.mark.parametrize("point, value", [(20, None), (0, -0.1)], ids=["flat", "negative"])
def test_read_pnp_refuses_veb_that_does_not_rise(tmp_path, point, value):
    veb = pnp_veb()
    veb[point] = veb[point - 1] if value is None else value
    write_pnp(tmp_path, veb=veb)
    with pytest.raises(CowgmError, match=f"VEB .* at {fit.pnp_currents()[point]:.4g} A is not positive and rising"):
        fit.read_pnp(tmp_path, CORNER, SYNTHETIC_PNP)


def test_read_pnp_refuses_missing_file(tmp_path):
    with pytest.raises(CowgmError, match="ngspice wrote no"):
        fit.read_pnp(tmp_path, CORNER, SYNTHETIC_PNP)


def test_read_pnp_refuses_missing_column(tmp_path):
    write_pnp(tmp_path, columns=fit.pnp_columns(SYNTHETIC_PNP)[:-1])
    with pytest.raises(CowgmError, match="pnp.txt has columns"):
        fit.read_pnp(tmp_path, CORNER, SYNTHETIC_PNP)


def test_pnp_deck_moves_one_use_in_each_copy():
    pnp = kit.pnp_model("sky130A")
    deck = fit.pnp_deck(CORNER, "sky130A", pnp).splitlines()
    assert f"xnom 0 0 enom {kit.PNP}" in deck
    assert "set num_threads=1" in deck
    copies = fit.pnp_copies(pnp)
    assert len(copies) == sum(len(term.uses) for term in pnp.terms) == 5
    sigma = {term.name: term.sigma for term in pnp.terms}
    definitions = {term.definition for term in pnp.terms}
    for (moved, use), names in copies.items():
        for name, value in zip(names, (sigma[moved], -sigma[moved])):
            start = deck.index(next(line for line in deck if line.split()[:2] == [".subckt", f"cowgm_{name}"]))
            copy = deck[start:start + len(pnp.lines)]
            assert copy[-1].split() == [".ends", f"cowgm_{name}"]
            changed = [index for index in range(1, len(pnp.lines) - 1) if copy[index] != pnp.lines[index]]
            assert set(changed) - definitions == {use}
            assert f"({value:.6g})" in copy[use] and moved not in copy[use]
            assert [copy[term.definition] for term in pnp.terms] == [f"+ {term.name} = 0" for term in pnp.terms]
            assert f"x_{name} 0 0 e_{name} cowgm_{name}" in deck


# xhigh_po resistor

SHEET_PER_UM = 7375.9
HEAD_OHM = -212.9


def resistor_output(short=None, long=None):
    short = SHEET_PER_UM * fit.RESISTOR_LENGTHS[0] + HEAD_OHM if short is None else short
    long = SHEET_PER_UM * fit.RESISTOR_LENGTHS[1] + HEAD_OHM if long is None else long
    return f"r20 = {short:.9e}\nr100 = {long:.9e}\n"


def test_resistor_deck_feeds_both_lengths():
    deck = fit.resistor_deck(CORNER, "sky130A").splitlines()
    for length in ("20", "100"):
        assert f"i{length} 0 t{length} 1e-08" in deck
        assert f"x{length} t{length} 0 0 {kit.XHIGH_PO_0P35} l={length}" in deck
    assert "print r20 r100" in deck and "set num_threads=1" in deck


def test_read_resistor_recovers_sheet_and_head():
    resistor = fit.read_resistor(resistor_output(), CORNER, 0.35, 0.0464)
    assert resistor["sheet_ohm_per_um"] == pytest.approx(SHEET_PER_UM, rel=1e-7, abs=0)
    assert resistor["head_ohm"] == pytest.approx(HEAD_OHM, rel=1e-5, abs=0)
    assert (resistor["w_um"], resistor["body_mismatch_um"]) == (0.35, 0.0464)


@pytest.mark.parametrize("short, long", [(737380.0, 147305.0), (147305.0, 147305.0), (-1.0, 737380.0),
                                         (0.0, 737380.0)])
def test_read_resistor_refuses_resistance_that_does_not_grow(short, long):
    with pytest.raises(CowgmError, match="do not grow with length"):
        fit.read_resistor(resistor_output(short, long), CORNER, 0.35, 0.0464)


def test_read_resistor_refuses_missing_value():
    with pytest.raises(CowgmError, match="ngspice printed no r100"):
        fit.read_resistor(resistor_output().splitlines()[0], CORNER, 0.35, 0.0464)
