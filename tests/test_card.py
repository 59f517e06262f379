import itertools
import json
import math

import numpy as np
import pytest

from cowgm import CowgmError, card, model
from cowgm.corner import Corner
from cowgm.fit import CARD_FORMAT, JUNCTION_WIDEST

CORNER = Corner("tt", 27, 1.8)
LENGTHS = [1.0, 2.0, 4.0]
WIDTHS = [1.0, 4.0]
VSB = [0.0, 0.4]
LOG_DENSITIES = [-11.0, -10.5, -10.0, -9.5, -9.0]
SHAPE = (len(LENGTHS), len(WIDTHS), len(VSB), len(LOG_DENSITIES))
REVERSE_V = [0.0, 0.5, 1.0, 1.5, 2.0]
JUNCTION = {
    "nfet": {"f_per_um": [6.6e-16, 5.3e-16, 4.6e-16, 4.1e-16, 3.7e-16],
             "f_offset": [2.1e-17, 2.1e-17, 2.0e-17, 2.0e-17, 2.0e-17]},
    "pfet": {"f_per_um": [5.5e-16, 4.5e-16, 3.9e-16, 3.5e-16, 3.2e-16],
             "f_offset": [5.8e-17, 5.0e-17, 4.6e-17, 4.2e-17, 4.0e-17]},
}
TOO_LARGE = (1 + card.V0_JUMP) * 1.01
SMALL_ENOUGH = (1 + card.V0_JUMP) * 0.99


def device_tables(seed):
    rng = np.random.default_rng(seed)

    def spread(centre, share):
        return centre * (1 + share * rng.uniform(-1, 1, SHAPE))

    return {"kappa": spread(0.7, 0.01), "log10_i0": spread(-14.0, 0.001),
            "v0": spread(10.0, 0.05), "cgg_per_um2": spread(5e-15, 0.1), "cgd_per_um": spread(2.5e-16, 0.1),
            "cdg_per_um2": spread(-1.05e-15, 0.1)}


def card_data(tables=None, windows=None):
    """A card shaped like fit.card_from's output; windows maps (L, W, Vsb) indices to fitted (first, last)."""
    tables = tables or device_tables(7)
    devices = {}
    for name, vds in (("nfet", 0.45), ("pfet", 0.9)):
        entries = {}
        for key, array in tables.items():
            values = array.astype(object)
            for (a, b, c), (first, last) in (windows or {}).items():
                values[a, b, c, :first] = None
                values[a, b, c, last + 1:] = None
            entries[key] = values.tolist()
        devices[name] = {
            "model": f"sky130_fd_pr__{name}_01v8",
            "vds": vds,
            **entries,
            "noise": {"white_factor": 1.8, "flicker_kf": 3.2e-10, "flicker_exponent": 0.84},
            "junction": {"length_um": 1.0, "widths_um": [1.0, 2.0, 4.0, 8.0, 16.0], "reverse_v": REVERSE_V,
                         **JUNCTION[name], "misfit_pct": 0.0},
            "windows": [],
            "low_vds_error_pct": 0.0,
        }
    return {
        "format": CARD_FORMAT,
        "kit": "sky130A",
        "corner": {"name": CORNER.name, "process": "tt", "temp": 27, "vdd": 1.8, "res": "typ", "cap": "typ"},
        "thermal_voltage": round(model.thermal_voltage(27), 8),
        "grid": {"lengths": LENGTHS, "widths": WIDTHS, "vsb": VSB, "log10_density": LOG_DENSITIES},
        "devices": devices,
        "mim": {"unit_20um_f": 8.12045e-13, "unit_10um_f": 2.06045e-13, "area_f_per_um2": 2e-15, "dw_um": 0.15},
    }


def write_card(folder, data, name=CORNER.name):
    path = folder / f"{name}.json"
    path.write_text(json.dumps(data))
    return path


def nfet(folder, tables=None, windows=None):
    return card.load(write_card(folder, card_data(tables, windows))).device("nfet")


def ids_at(w, l, log_density):
    return 10.0 ** log_density * w / l


# Lookups

def test_lookup_at_grid_points(tmp_path):
    tables = device_tables(7)
    device = nfet(tmp_path, tables)
    for a, b, c, d in itertools.product(*(range(size) for size in SHAPE)):
        w, l, vsb = WIDTHS[b], LENGTHS[a], VSB[c]
        ids = ids_at(w, l, LOG_DENSITIES[d])
        assert device.kappa(w, l, ids, vsb) == pytest.approx(tables["kappa"][a, b, c, d], rel=1e-9, abs=0)
        assert device.i0(w, l, ids, vsb) == pytest.approx(10 ** tables["log10_i0"][a, b, c, d], rel=1e-9, abs=0)
        assert device.v0(w, l, ids, vsb) == pytest.approx(tables["v0"][a, b, c, d], rel=1e-9, abs=0)
        assert device.cgg(w, l, ids, vsb) == pytest.approx(tables["cgg_per_um2"][a, b, c, d] * w * l, rel=1e-9, abs=0)
        assert device.cgd(w, l, ids, vsb) == pytest.approx(tables["cgd_per_um"][a, b, c, d] * w, rel=1e-9, abs=0)
        assert device.cdg(w, l, ids, vsb) == pytest.approx(tables["cdg_per_um2"][a, b, c, d] * w * l, rel=1e-9,
                                                           abs=0)
        if vsb == 0:
            node = (tables["cgg_per_um2"][a, b, c, d] + tables["cdg_per_um2"][a, b, c, d]) * w * l
            assert device.diode_capacitance(w, l, ids) == pytest.approx(node, rel=1e-9, abs=0)


@pytest.mark.parametrize("halves", [("L",), ("W",), ("Vsb",), ("density",), ("L", "W", "Vsb", "density")])
def test_lookup_half_way(tmp_path, halves):
    tables = device_tables(7)
    device = nfet(tmp_path, tables)
    a, b, c, d = 1, 0, 0, 2
    l = math.sqrt(LENGTHS[a] * LENGTHS[a + 1]) if "L" in halves else LENGTHS[a]
    w = math.sqrt(WIDTHS[b] * WIDTHS[b + 1]) if "W" in halves else WIDTHS[b]
    vsb = (VSB[c] + VSB[c + 1]) / 2 if "Vsb" in halves else VSB[c]
    log_density = (LOG_DENSITIES[d] + LOG_DENSITIES[d + 1]) / 2 if "density" in halves else LOG_DENSITIES[d]
    ids = ids_at(w, l, log_density)

    # half-way in log L, log W, Vsb and log density is the mean of the neighbours
    steps = [(0, 1) if axis in halves else (0,) for axis in ("L", "W", "Vsb", "density")]
    for key in ("kappa", "v0"):
        corners = [tables[key][a + i, b + j, c + k, d + m] for i, j, k, m in itertools.product(*steps)]
        looked_up = device.kappa(w, l, ids, vsb) if key == "kappa" else device.v0(w, l, ids, vsb)
        assert looked_up == pytest.approx(np.mean(corners), rel=1e-9, abs=0)


@pytest.mark.parametrize("l, kept", [(1.0 * (1 - 1e-4), False), (1.0, True), (4.0, True), (4.0 * (1 + 1e-4), False)])
def test_length_edges(tmp_path, l, kept):
    device = nfet(tmp_path)
    ids = ids_at(1.0, l, -10.0)
    if kept:
        assert device.kappa(1.0, l, ids, 0.0) > 0
    else:
        with pytest.raises(CowgmError, match="L = .* um is outside the fitted 1 to 4 um"):
            device.kappa(1.0, l, ids, 0.0)


def test_width_below_grid_is_refused(tmp_path):
    device = nfet(tmp_path)
    with pytest.raises(CowgmError, match="W = .* um is outside the fitted 1 to 4 um"):
        device.kappa(1.0 * (1 - 1e-4), 2.0, ids_at(1.0, 2.0, -10.0), 0.0)


@pytest.mark.parametrize("w", [4.0 * (1 + 1e-4), 8.0, 100.0])
def test_width_above_grid_takes_widest(tmp_path, w):
    tables = device_tables(7)
    device = nfet(tmp_path, tables)
    for a, c, d in itertools.product(range(SHAPE[0]), range(SHAPE[2]), range(SHAPE[3])):
        ids = ids_at(w, LENGTHS[a], LOG_DENSITIES[d])
        assert device.kappa(w, LENGTHS[a], ids, VSB[c]) == pytest.approx(tables["kappa"][a, -1, c, d], rel=1e-9, abs=0)


@pytest.mark.parametrize("l, log_density", [
    (1.0, -11.0),
    (1.0, -10.75),
    (math.sqrt(2.0), -11.0),
])
def test_density_outside_window_is_refused(tmp_path, l, log_density):
    device = nfet(tmp_path, windows={(0, 0, 0): (1, 4)})
    with pytest.raises(CowgmError, match="outside the fitted window"):
        device.kappa(1.0, l, ids_at(1.0, l, log_density), 0.0)

    # the same current per square on the other width is fitted
    assert device.kappa(4.0, l, ids_at(4.0, l, log_density), 0.0) > 0


@pytest.mark.parametrize("log_density", [-11.0 - 1e-4, -9.0 + 1e-4])
def test_density_outside_grid_is_refused(tmp_path, log_density):
    device = nfet(tmp_path)
    with pytest.raises(CowgmError, match="current per square = .* is outside the fitted"):
        device.kappa(1.0, 1.0, ids_at(1.0, 1.0, log_density), 0.0)


# Diode node

def test_diode_capacitance_half_way_takes_vsb_0(tmp_path):
    tables = device_tables(11)
    device = nfet(tmp_path, tables)
    a, b, d = 1, 0, 2
    l, w = math.sqrt(LENGTHS[a] * LENGTHS[a + 1]), math.sqrt(WIDTHS[b] * WIDTHS[b + 1])
    ids = ids_at(w, l, (LOG_DENSITIES[d] + LOG_DENSITIES[d + 1]) / 2)
    steps = list(itertools.product((0, 1), repeat=3))
    per_um2 = np.mean([tables["cgg_per_um2"][a + i, b + j, 0, d + m] + tables["cdg_per_um2"][a + i, b + j, 0, d + m]
                       for i, j, m in steps])
    assert device.diode_capacitance(w, l, ids) == pytest.approx(per_um2 * w * l, rel=1e-9, abs=0)
    assert device.cdg(w, l, ids, 0.0) < 0
    assert device.diode_capacitance(w, l, ids) == pytest.approx(
        device.cgg(w, l, ids, 0.0) + device.cdg(w, l, ids, 0.0), rel=1e-12, abs=0)


def test_diode_capacitance_outside_window_is_refused(tmp_path):
    device = nfet(tmp_path, windows={(0, 0, 0): (1, 4)})
    assert device.diode_capacitance(1.0, 1.0, ids_at(1.0, 1.0, LOG_DENSITIES[1])) > 0
    with pytest.raises(CowgmError, match="outside the fitted window"):
        device.diode_capacitance(1.0, 1.0, ids_at(1.0, 1.0, LOG_DENSITIES[0]))


@pytest.mark.parametrize("device_type", ["nfet", "pfet"])
@pytest.mark.parametrize("sign", [-1, 1], ids=["negative", "positive"])
@pytest.mark.parametrize("share, kept", [(0.9999, True), (1.0001, False)])
def test_load_limits_cdg_to_cgg(tmp_path, device_type, sign, share, kept):
    a, b, c, d = 1, 1, 1, 3
    data = card_data()
    table = data["devices"][device_type]
    limit = sign * share * table["cgg_per_um2"][a][b][c][d]
    table["cdg_per_um2"][a][b][c][d] = limit
    path = write_card(tmp_path, data)
    if kept:
        w, l = WIDTHS[b], LENGTHS[a]
        looked_up = card.load(path).device(device_type).cdg(w, l, ids_at(w, l, LOG_DENSITIES[d]), VSB[c])
        assert looked_up == pytest.approx(limit * w * l, rel=1e-9, abs=0)
    else:
        with pytest.raises(CowgmError, match=f"device {device_type}: Cdg is larger in magnitude than Cgg at "
                                             f"L 2 um, W 4 um, Vsb 0.4 V and 3.16e-10 A per square"):
            card.load(path)


# V0 jumps

def jumped_tables(axis, factor, rising):
    tables = device_tables(7)
    tables["v0"][...] = 10.0
    slices = [slice(None)] * 4
    slices[axis] = 1 if rising else 0
    tables["v0"][tuple(slices)] = 10.0 * factor
    return tables


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("axis, fitted, between, label", [
    (0, [(1.0, 1.0), (1.0, 2.0)], (1.0, math.sqrt(2.0)), "L"),
    (1, [(1.0, 2.0), (4.0, 2.0)], (2.0, 2.0), "W"),
])
def test_v0_jump_refuses_size_between(tmp_path, rising, axis, fitted, between, label):
    device = nfet(tmp_path, jumped_tables(axis, TOO_LARGE, rising))
    for w, l in fitted:
        assert device.v0(w, l, ids_at(w, l, -10.0), 0.0) > 0
    w, l = between
    with pytest.raises(CowgmError, match=f"choose a fitted {label}"):
        device.v0(w, l, ids_at(w, l, -10.0), 0.0)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("axis, between", [(0, (1.0, math.sqrt(2.0))), (1, (2.0, 2.0))])
def test_v0_step_within_limit_is_interpolated(tmp_path, rising, axis, between):
    device = nfet(tmp_path, jumped_tables(axis, SMALL_ENOUGH, rising))
    w, l = between
    assert device.v0(w, l, ids_at(w, l, -10.0), 0.0) == pytest.approx(10.0 * (1 + SMALL_ENOUGH) / 2)


# Fitted span of neighbouring curves

@pytest.mark.parametrize("windows", [((0, 3), (1, 4)), ((1, 4), (0, 3)), ((0, 4), (1, 3)), ((1, 3), (0, 4))])
@pytest.mark.parametrize("axis", ["L", "Vsb"])
def test_fitted_currents_take_narrowest_window(tmp_path, windows, axis):
    first, second = windows
    if axis == "L":
        neighbours, l, vsb = {(0, 0, 0): first, (1, 0, 0): second}, math.sqrt(2.0), 0.0
    else:
        neighbours, l, vsb = {(0, 0, 0): first, (0, 0, 1): second}, 1.0, 0.2
    device = nfet(tmp_path, windows=neighbours)
    low, high = device._fitted_currents(1.0, l, vsb)
    assert low == pytest.approx(ids_at(1.0, l, LOG_DENSITIES[1]), rel=1e-9, abs=0)
    assert high == pytest.approx(ids_at(1.0, l, LOG_DENSITIES[3]), rel=1e-9, abs=0)


# Loading

def drop_pfet(data):
    del data["devices"]["pfet"]


def drop_table(device_type, key):
    def change(data):
        del data["devices"][device_type][key]
    return change


def set_key(path, value):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        data[last] = value
    return change


@pytest.mark.parametrize("change, problem", [
    (set_key(["format"], CARD_FORMAT - 1), f"has format {CARD_FORMAT - 1}; .* so fit it again"),
    (set_key(["format"], CARD_FORMAT + 1), f"has format {CARD_FORMAT + 1}; .* so fit it again"),
    (set_key(["devices", "pfet", "cgd_per_um"], np.full(SHAPE, 2e-16)[:, :1].tolist()), "table cgd_per_um has shape"),
    (set_key(["devices", "nfet", "v0"], np.full(SHAPE, 10.0)[:, :, :, :4].tolist()), "table v0 has shape"),
    (set_key(["devices", "nfet", "cdg_per_um2"], np.full(SHAPE, -1e-15)[:, :, :1].tolist()),
     "table cdg_per_um2 has shape"),
    (set_key(["devices", "pfet", "cdg_per_um2"], np.full(SHAPE, None).tolist()), "table cdg_per_um2 holds no values"),
    (drop_table("pfet", "cdg_per_um2"), "is garbled: KeyError 'cdg_per_um2'"),
    (set_key(["devices", "nfet", "kappa"], np.full(SHAPE, None).tolist()), "table kappa holds no values"),
    (drop_pfet, "has no pfet"),
    (set_key(["grid"], None), "is garbled"),
    (set_key(["devices", "pfet", "noise", "white_factor"], 0.0), "noise white_factor is 0"),
    (set_key(["devices", "pfet", "noise", "flicker_kf"], -3.2e-10), "noise flicker_kf is -3.2e-10"),
    (set_key(["devices", "nfet", "noise", "flicker_exponent"], 0.0), "noise flicker_exponent is 0"),
])
def test_load_refuses(tmp_path, change, problem):
    data = card_data()
    change(data)
    with pytest.raises(CowgmError, match=problem):
        card.load(write_card(tmp_path, data))


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(CowgmError, match="does not exist"):
        card.load(tmp_path / f"{CORNER.name}.json")


def test_load_refuses_invalid_json(tmp_path):
    path = tmp_path / f"{CORNER.name}.json"
    path.write_text('{"format": 1,')
    with pytest.raises(CowgmError, match="is not valid JSON"):
        card.load(path)


def test_for_corner_finds_card(tmp_path):
    write_card(tmp_path, card_data())
    assert card.for_corner(CORNER, tmp_path).corner_name == CORNER.name


def test_for_corner_refuses_other_corner(tmp_path):
    other = Corner("ss", 85, 1.62, "high", "high")
    write_card(tmp_path, card_data(), name=other.name)
    with pytest.raises(CowgmError, match=f"is for corner {CORNER.name}, not {other.name}"):
        card.for_corner(other, tmp_path)


def test_for_corner_refuses_missing_card(tmp_path):
    with pytest.raises(CowgmError, match=f"no model card for corner {CORNER.name}"):
        card.for_corner(CORNER, tmp_path)


# Device figures

@pytest.mark.parametrize("device_type", ["nfet", "pfet"])
@pytest.mark.parametrize("w, l, log_density, vsb", [(1.0, 1.0, -10.0, 0.0), (2.0, 3.0, -10.2, 0.2),
                                                     (8.0, 2.5, -9.3, 0.35)])
def test_vgs_and_current_are_inverse(tmp_path, device_type, w, l, log_density, vsb):
    device = card.load(write_card(tmp_path, card_data())).device(device_type)
    ids = ids_at(w, l, log_density)
    vgs = device.vgs(w, l, ids, vsb)
    assert device.current(w, l, vgs, vsb) == pytest.approx(ids, rel=1e-6, abs=0)


def test_current_refuses_vgs_outside_window(tmp_path):
    device = nfet(tmp_path)
    low, high = device._fitted_currents(2.0, 3.0, 0.2)
    for ids, step in ((low, -1e-4), (high, 1e-4)):
        with pytest.raises(CowgmError, match="outside the fitted window"):
            device.current(2.0, 3.0, device.vgs(2.0, 3.0, ids, 0.2) + step, 0.2)


def test_mim_capacitance(tmp_path):
    loaded = card.load(write_card(tmp_path, card_data()))
    assert loaded.mim_capacitance(20.0, 10.0) == pytest.approx(2e-15 * 20.15 * 10.15, rel=1e-12, abs=0)


# Drain junction

def device(folder, device_type="nfet", data=None):
    return card.load(write_card(folder, data or card_data())).device(device_type)


@pytest.mark.parametrize("device_type", ["nfet", "pfet"])
@pytest.mark.parametrize("w", [1.0, 6.0, 16.0, 40.0, 100.0])
def test_drain_junction_at_fitted_voltages(tmp_path, device_type, w):
    junction = device(tmp_path, device_type)
    line = JUNCTION[device_type]
    for index, voltage in enumerate(REVERSE_V):
        expected = line["f_per_um"][index] * w + line["f_offset"][index]
        assert junction.drain_junction(w, voltage) == pytest.approx(expected, rel=1e-12, abs=0)


def test_drain_junction_between_voltages(tmp_path):
    junction = device(tmp_path)
    line = JUNCTION["nfet"]
    per_um = 0.7 * line["f_per_um"][2] + 0.3 * line["f_per_um"][3]
    offset = 0.7 * line["f_offset"][2] + 0.3 * line["f_offset"][3]
    assert junction.drain_junction(6.0, 1.15) == pytest.approx(per_um * 6.0 + offset, rel=1e-12, abs=0)


@pytest.mark.parametrize("w, kept", [(1.0 * (1 - 1e-4), False), (1.0, True), (JUNCTION_WIDEST, True),
                                     (JUNCTION_WIDEST * (1 + 1e-4), False)])
def test_drain_junction_width_edges(tmp_path, w, kept):
    junction = device(tmp_path)
    if kept:
        assert junction.drain_junction(w, 0.9) > 0
    else:
        with pytest.raises(CowgmError, match=f"W = .* um is outside the junction's 1 to {JUNCTION_WIDEST:g} um"):
            junction.drain_junction(w, 0.9)


@pytest.mark.parametrize("voltage, kept", [(-1e-4, False), (0.0, True), (2.0, True), (2.0 + 1e-4, False)])
def test_drain_junction_voltage_edges(tmp_path, voltage, kept):
    junction = device(tmp_path)
    if kept:
        assert junction.drain_junction(4.0, voltage) > 0
    else:
        with pytest.raises(CowgmError, match="reverse voltage of .* V is outside the fitted 0 to 2 V"):
            junction.drain_junction(4.0, voltage)


@pytest.mark.parametrize("w, voltage", [(math.nan, 0.9), (4.0, math.inf), (None, 0.9), (4.0, "0.9"), (True, 0.9)])
def test_drain_junction_refuses_non_number(tmp_path, w, voltage):
    with pytest.raises(CowgmError, match="is not a number"):
        device(tmp_path).drain_junction(w, voltage)


def drop_junction_key(key):
    def change(data):
        del data["devices"]["pfet"]["junction"][key]
    return change


@pytest.mark.parametrize("change, problem", [
    (set_key(["devices", "nfet", "junction"], None), "the drain junction data is missing"),
    (drop_junction_key("f_offset"), "junction f_offset is missing"),
    (drop_junction_key("reverse_v"), "junction reverse_v is missing"),
    (set_key(["devices", "nfet", "junction", "reverse_v"], [0.0, 0.5, 1.5, 1.0, 2.0]),
     "junction reverse_v must be a rising list"),
    (set_key(["devices", "nfet", "junction", "widths_um"], [1.0]), "junction widths_um must be a rising list"),
    (set_key(["devices", "pfet", "junction", "f_per_um"], JUNCTION["pfet"]["f_per_um"][:-1]),
     "junction f_per_um must hold one number per reverse voltage"),
    (set_key(["devices", "pfet", "junction", "f_offset"], [*JUNCTION["pfet"]["f_offset"][:-1], math.nan]),
     "junction f_offset must hold one number per reverse voltage"),
    (set_key(["devices", "pfet", "junction", "f_offset"], [*JUNCTION["pfet"]["f_offset"][:-1], None]),
     "junction f_offset must be a list of numbers"),
    (set_key(["devices", "nfet", "junction", "f_per_um"], [*JUNCTION["nfet"]["f_per_um"][:-1], "3.7e-16"]),
     "junction f_per_um must be a list of numbers"),
    (set_key(["devices", "nfet", "junction", "reverse_v"], 2.0), "junction reverse_v must be a list of numbers"),
    (set_key(["devices", "nfet", "junction", "f_per_um"], [*JUNCTION["nfet"]["f_per_um"][:-1], 0.0]),
     "junction capacitance is not positive"),
])
def test_load_refuses_garbled_junction(tmp_path, change, problem):
    data = card_data()
    change(data)
    path = write_card(tmp_path, data)
    with pytest.raises(CowgmError, match=problem) as refusal:
        card.load(path)
    assert f"model card {path}" in str(refusal.value)


@pytest.mark.parametrize("share, kept", [(0.99, True), (1.01, False)])
def test_load_refuses_junction_not_positive_at_narrowest_width(tmp_path, share, kept):
    data = card_data()
    junction = data["devices"]["nfet"]["junction"]
    junction["f_offset"][4] = -share * junction["f_per_um"][4] * junction["widths_um"][0]
    if kept:
        assert card.load(write_card(tmp_path, data)).device("nfet").drain_junction(1.0, 2.0) > 0
    else:
        with pytest.raises(CowgmError, match="junction capacitance is not positive"):
            card.load(write_card(tmp_path, data))
