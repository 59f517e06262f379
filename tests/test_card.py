import itertools
import json
import math

import numpy as np
import pytest

from cowgm import CowgmError, card, model
from cowgm.corner import Corner
from cowgm.fit import CARD_FORMAT

CORNER = Corner("tt", 27, 1.8)
LENGTHS = [1.0, 2.0, 4.0]
WIDTHS = [1.0, 4.0]
VSB = [0.0, 0.4]
LOG_DENSITIES = [-11.0, -10.5, -10.0, -9.5, -9.0]
SHAPE = (len(LENGTHS), len(WIDTHS), len(VSB), len(LOG_DENSITIES))
TOO_LARGE = (1 + card.V0_JUMP) * 1.01
SMALL_ENOUGH = (1 + card.V0_JUMP) * 0.99


def device_tables(seed):
    rng = np.random.default_rng(seed)

    def spread(centre, share):
        return centre * (1 + share * rng.uniform(-1, 1, SHAPE))

    return {"kappa": spread(0.7, 0.01), "log10_i0": spread(-14.0, 0.001),
            "v0": spread(10.0, 0.05), "cgg_per_um2": spread(5e-15, 0.1)}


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
        assert device.kappa(w, l, ids, vsb) == pytest.approx(tables["kappa"][a, b, c, d], rel=1e-9)
        assert device.i0(w, l, ids, vsb) == pytest.approx(10 ** tables["log10_i0"][a, b, c, d], rel=1e-9)
        assert device.v0(w, l, ids, vsb) == pytest.approx(tables["v0"][a, b, c, d], rel=1e-9)
        assert device.cgg(w, l, ids, vsb) == pytest.approx(tables["cgg_per_um2"][a, b, c, d] * w * l, rel=1e-9)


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
        assert looked_up == pytest.approx(np.mean(corners), rel=1e-9)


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
        assert device.kappa(w, LENGTHS[a], ids, VSB[c]) == pytest.approx(tables["kappa"][a, -1, c, d], rel=1e-9)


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
    assert low == pytest.approx(ids_at(1.0, l, LOG_DENSITIES[1]), rel=1e-9)
    assert high == pytest.approx(ids_at(1.0, l, LOG_DENSITIES[3]), rel=1e-9)


# Loading

def drop_pfet(data):
    del data["devices"]["pfet"]


def set_key(path, value):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        data[last] = value
    return change


@pytest.mark.parametrize("change, problem", [
    (set_key(["format"], 2), "has format 2"),
    (set_key(["devices", "nfet", "v0"], np.full(SHAPE, 10.0)[:, :, :, :4].tolist()), "table v0 has shape"),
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
    assert device.current(w, l, vgs, vsb) == pytest.approx(ids, rel=1e-6)


def test_current_refuses_vgs_outside_window(tmp_path):
    device = nfet(tmp_path)
    low, high = device._fitted_currents(2.0, 3.0, 0.2)
    for ids, step in ((low, -1e-4), (high, 1e-4)):
        with pytest.raises(CowgmError, match="outside the fitted window"):
            device.current(2.0, 3.0, device.vgs(2.0, 3.0, ids, 0.2) + step, 0.2)


def test_mim_capacitance(tmp_path):
    loaded = card.load(write_card(tmp_path, card_data()))
    assert loaded.mim_capacitance(20.0, 10.0) == pytest.approx(2e-15 * 20.15 * 10.15, rel=1e-12)
