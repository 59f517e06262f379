import itertools
import shutil

import klayout.db as db
import pytest

from cowgm import CowgmError, layout, sizes
from cowgm.cli import main
from cowgm.circuit import PORTS
from cowgm.layout import capacitors, row
from cowgm.layout.devices import _classify
from cowgm.layout.wiring import CAPM
from conftest import REMOVE, SIZING, edited_sizing, judge_case

OTA_ONLY = ("gmc_ota",)


def edited(tmp_path, role, key, value, name="sizing.json"):
    return edited_sizing(tmp_path, {f"devices.{role}.{key}": value}, name)


def ota(path):
    return sizes.load(path).cells["gmc_ota"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return build, layout.build(sizes.load(SIZING), build)


def labels(path, cell=None):
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(cell) if cell else ly.top_cell()
    found = {}
    for index in ly.layer_indexes():
        info = ly.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (info.layer, info.datatype)
    return top.name, found


# sizing file limits

@pytest.mark.parametrize("role,key,value", [
    ("pair", "w", 0.415), ("pair", "l", 0.145), ("mirror", "w", 0.415), ("tail", "l", 0.145),
    ("pair", "w", 100.005), ("pair", "l", 100.005), ("diode", "w", 0.415), ("diode", "l", 100.005),
])
def test_size_just_past_kit_limit_is_refused(tmp_path, role, key, value):
    with pytest.raises(CowgmError, match="minimum|maximum"):
        sizes.load(edited(tmp_path, role, key, value))


@pytest.mark.parametrize("role,key,value", [
    ("pair", "w", 0.42), ("pair", "l", 0.15), ("tail", "w", 100.0), ("mirror", "l", 100.0),
    ("diode", "w", 0.42), ("diode", "l", 100.0),
])
def test_size_at_kit_limit_is_kept(tmp_path, role, key, value):
    loaded = sizes.load(edited(tmp_path, role, key, value))
    cell = "gmc_lpf" if role == "diode" else "gmc_ota"
    assert getattr(loaded.cells[cell].devices[role], key) == pytest.approx(value)


@pytest.mark.parametrize("value", [8.002, 4.0001])
def test_size_off_grid_is_refused_with_nearest_value(tmp_path, value):
    with pytest.raises(CowgmError, match="off the 5 nm grid; the nearest legal value"):
        sizes.load(edited(tmp_path, "pair", "w", value))


@pytest.mark.parametrize("edits,message", [
    ({"devices.pair.w": "8u"}, "devices.pair: 'w' must be a number"),
    ({"devices.tail.l": True}, "devices.tail: 'l' must be a number"),
    ({"devices.mirror.type": "nfet"}, "devices.mirror: type must be 'pfet'"),
    ({"devices.diode.type": "pfet"}, "devices.diode: type must be 'nfet'"),
    ({"devices.pair.m": 2}, "devices.pair: unknown keys m"),
    ({"devices.pair.l": REMOVE}, "devices.pair: 'l' is missing"),
    ({"devices.tail": REMOVE}, "devices: missing roles tail"),
    ({"devices.bias": {"type": "nfet", "w": 4.0, "l": 8.0}}, "devices: unknown roles bias"),
    ({"devices.pair": [8.0, 8.0]}, "devices.pair: the device must be an object"),
    ({"devices": REMOVE}, "'devices' must be an object"),
])
def test_garbled_device_is_refused(tmp_path, edits, message):
    with pytest.raises(CowgmError, match=message):
        sizes.load(edited_sizing(tmp_path, edits))


# the layout writer

def test_layout_labels_every_port_on_met1_in_top_cell(built):
    _, gds = built
    name, found = labels(gds["gmc_ota"])
    assert name == "gmc_ota"
    assert {port: found.get(port) for port in PORTS["gmc_ota"]} == \
        {port: layout.MET1_LABEL for port in PORTS["gmc_ota"]}


def test_block_labels_every_port_on_met3_in_top_cell(built):
    _, gds = built
    name, found = labels(gds["gmc_lpf"], "gmc_lpf")
    assert name == "gmc_lpf"
    assert found == {port: layout.MET3_LABEL for port in PORTS["gmc_lpf"]}


def test_layout_follows_the_pair_width(tmp_path):
    # both pair widths above every other device's, so the pair sets the height
    widest = max(device.w for device in ota(SIZING).devices.values())
    gds = [layout.build(sizes.load(edited(tmp_path, "pair", "w", widest + extra, f"wide_{extra}.json")),
                        tmp_path / f"build_{extra}", OTA_ONLY)["gmc_ota"]
           for extra in (4.0, 8.0)]

    def height(path):
        ly = db.Layout()
        ly.read(str(path))
        return ly.top_cell().dbbox().height()

    assert height(gds[1]) == pytest.approx(height(gds[0]) + 4.0, abs=0.5)


@pytest.mark.parametrize("role", ["pair", "mirror", "tail"])
@pytest.mark.parametrize("length", [0.15, 0.5])
def test_short_device_builds(tmp_path, role, length):
    """Every length the kit allows should give a layout; the writer refuses what it can't wire."""
    try:
        layout.build(sizes.load(edited(tmp_path, role, "l", length)), tmp_path / "build", OTA_ONLY)
        problem = None
    except CowgmError as error:
        problem = str(error)
    judge_case(f"layout_{role}_l_{length:g}".replace(".", "p"), problem)


def test_failed_build_leaves_earlier_gds_untouched(tmp_path, built, monkeypatch):
    build, gds = built
    copy = tmp_path / "build"
    shutil.copytree(build / "gds", copy / "gds")
    before = {path.name: path.read_bytes() for path in (copy / "gds").iterdir()}

    # a refusal after Magic has written every device
    def refuse(*args):
        raise CowgmError("met2 spacing errors")

    monkeypatch.setattr(row, "check_spacing", refuse)
    with pytest.raises(CowgmError, match="spacing"):
        layout.build(sizes.load(edited(tmp_path, "pair", "w", 6.0)), copy)

    after = {path.name: path.read_bytes() for path in (copy / "gds").iterdir()}
    assert after == before
    assert not [path for path in copy.iterdir() if path.name.startswith(".")]


@pytest.mark.parametrize("role,key,value", [("pair", "w", 0.415), ("tail", "l", 8.001)])
def test_command_refuses_bad_size_and_writes_nothing(tmp_path, capsys, role, key, value):
    status = main(["layout", str(edited(tmp_path, role, key, value)), "--build", str(tmp_path / "build")])
    assert status == 1
    assert "cowgm layout:" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.gds"))


def test_unknown_kit_writes_no_gds(tmp_path):
    path = edited_sizing(tmp_path, {"kit": "nokit"})
    with pytest.raises(CowgmError, match="kit 'nokit' is not supported"):
        layout.build(sizes.load(path), tmp_path / "build", OTA_ONLY)
    assert not list((tmp_path / "build").rglob("*.gds"))


def test_missing_pdk_root_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    with pytest.raises(CowgmError, match="is not a folder"):
        layout.build(sizes.load(SIZING), tmp_path / "build", OTA_ONLY)
    assert not list((tmp_path / "build").rglob("*.gds"))


def test_missing_magic_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CowgmError, match="magic is not on PATH"):
        layout.build(sizes.load(SIZING), tmp_path / "build", OTA_ONLY)
    assert not list((tmp_path / "build").rglob("*.gds"))


def test_magic_error_is_caught(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("magic::gencell sky130::nokit_device M1 w 1 l 1\n")
    with pytest.raises(CowgmError, match="Magic failed"):
        layout.run_magic(script, "sky130A", tmp_path)


# strip classification picks by position, whatever order the shapes arrive in

def _device_strips():
    box = db.Box
    return [
        box(25, -115, 9405, 115),      # ring
        box(735, 395, 8695, 625),      # lower gate strip
        box(455, 785, 685, 8785),      # left strip
        box(8745, 785, 8975, 8785),    # right strip
        box(735, 8945, 8695, 9175),    # upper gate strip
    ]


@pytest.mark.parametrize("order", [1, -1])
def test_classify_in_both_orders(order):
    strips = _device_strips()[::order]
    terminals, ring = _classify("M1", "nfet", strips, db.Box(-85, -115, 9515, 9655))
    assert terminals["source"].x == 570
    assert terminals["drain"].x == 8860
    assert terminals["gate_below"].y_low == 395
    assert terminals["gate_above"].y_low == 8945
    assert ring == db.Box(25, -115, 9405, 115)


def test_classify_refuses_a_missing_strip():
    with pytest.raises(CowgmError, match="expected a ring strip"):
        _classify("M1", "nfet", _device_strips()[:-1], db.Box(-85, -115, 9515, 9655))


# the capacitor array

def plates(path):
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell("gmc_lpf")
    return db.Region(top.begin_shapes_rec(ly.layer(*CAPM))).merged().count()


@pytest.mark.parametrize("c1, c2", [(1, 1), (7, 3), (12, 5), (5, 12), (20, 9)])
def test_array_plan_keeps_each_bank_in_whole_columns(c1, c2):
    columns, rows = shape(c1, c2)
    plan = capacitors.plan({"C1": c1, "C2": c2}, columns, rows)

    placed = {"C1": 0, "C2": 0}
    for column, row_index, bank in plan.slots:
        if bank is not None:
            placed[bank] += 1
            assert plan.columns[column] == bank
            # a column fills from the bus side, so its lowest slot always holds a unit
            assert all(other_bank == bank for other_column, other_row, other_bank in plan.slots
                       if other_column == column and other_row < row_index)
    assert placed == {"C1": c1, "C2": c2}
    assert len(plan.slots) == columns * rows


def centroid_gap(order):
    def centroid(bank):
        where = [index for index, owner in enumerate(order) if owner == bank]
        return sum(where) / len(where)
    return abs(centroid("C1") - centroid("C2"))


@pytest.mark.parametrize("first, second", [(4, 2), (2, 4), (3, 1), (1, 3), (1, 1), (5, 2)])
def test_column_order_brings_the_centroids_as_close_as_any_order(first, second):
    order = capacitors.column_order(first, second)
    total = first + second
    best = min(centroid_gap(["C2" if index in chosen else "C1" for index in range(total)])
               for chosen in itertools.combinations(range(total), second))

    assert (order.count("C1"), order.count("C2")) == (first, second)
    assert centroid_gap(order) == pytest.approx(best)


def test_array_plan_refuses_a_shape_that_splits_a_bank():
    with pytest.raises(CowgmError, match="need 8 columns, not 6"):
        capacitors.plan({"C1": 20, "C2": 9}, 6, 4)


@pytest.mark.parametrize("c1, c2", [(1, 1), (7, 3), (12, 5), (5, 12)])
def test_block_builds_any_unit_count(tmp_path, c1, c2):
    path = edited_sizing(tmp_path, {"capacitors.c1_units": c1, "capacitors.c2_units": c2})
    gds = layout.build(sizes.load(path), tmp_path / "build")

    assert plates(gds["gmc_lpf"]) == len(capacitors.plan({"C1": c1, "C2": c2}, *shape(c1, c2)).slots)


def shape(c1, c2):
    from cowgm.size import filter as size
    _, targets = size.read_sizing(SIZING)
    columns, rows, _, _ = size.array_shape(c1, c2, targets.unit, targets.row)
    return columns, rows


def test_block_over_the_area_is_refused_and_keeps_the_earlier_gds(tmp_path, built):
    build, _ = built
    copy = tmp_path / "build"
    shutil.copytree(build / "gds", copy / "gds")
    before = {path.name: path.read_bytes() for path in (copy / "gds").iterdir()}

    path = edited_sizing(tmp_path, {"capacitors.c1_units": 24, "capacitors.c2_units": 11})
    with pytest.raises(CowgmError, match="over the specification's area of 20000 um2"):
        layout.build(sizes.load(path), copy)

    after = {path.name: path.read_bytes() for path in (copy / "gds").iterdir()}
    assert after == before


# cell names of another block

def test_block_of_other_names_has_its_own_cells(tmp_path):
    path = edited_sizing(tmp_path, {"cell": "gmc_lpf_10khz", "ota": "gmc_ota_10khz", "capacitors.c1_units": 7,
                                    "capacitors.c2_units": 3})
    gds = layout.build(sizes.load(path), tmp_path / "build")

    assert gds == {"gmc_ota": tmp_path / "build" / "gds" / "gmc_ota_10khz.gds",
                   "gmc_lpf": tmp_path / "build" / "gds" / "gmc_lpf_10khz.gds"}
    ly = db.Layout()
    ly.read(str(gds["gmc_lpf"]))
    names = {cell.name for cell in ly.each_cell()}
    assert ly.top_cell().name == "gmc_lpf_10khz"
    assert {"gmc_ota_10khz", "gmc_lpf_10khz_bias", "gmc_lpf_10khz_unit"} <= names
    assert not {name for name in names if name == "gmc_ota" or name.startswith(("gmc_ota_M", "gmc_lpf_b", "gmc_lpf_u"))}
    assert sorted(path.name for path in (tmp_path / "build" / "gds").iterdir() if "10khz" not in path.name) == []

    # every cell is drawn under its block's name, the devices' GDS too
    for path in (tmp_path / "build" / "gds").iterdir():
        ly = db.Layout()
        ly.read(str(path))
        assert ly.top_cell().name == path.stem
