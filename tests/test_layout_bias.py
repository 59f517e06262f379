import shutil
import subprocess
import sys
from collections import Counter

import klayout.db as db
import pytest

from cowgm import CowgmError, ptat
from cowgm.layout import bias, devices, pfet_array
from cowgm.layout.devices import DeviceView, _classify, check_thick_oxide
from cowgm.layout.wiring import HVI, NWELL
from cowgm.layout.risers import RISER_PITCH, Crowded, NoRoom, Pin, Router, nearest_free
from cowgm.layout.wiring import MET4
from conftest import REPO, edited_sizing

SIZING = REPO / "design" / "ptat_bias" / "sizing.json"
FAULTS = ("q2_one_unit", "startup_removed", "startup_one_shot")

# a hung command fails its test after this long instead of stalling the run
GUARD_S = 600


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    return folder, bias.build_bias(ptat.load(SIZING), folder)


@pytest.fixture(scope="module")
def drawn(built):
    layout = db.Layout()
    layout.read(str(built[1]))
    return layout, layout.top_cell()


@pytest.fixture
def block_inputs(built):
    """What draw_block takes, with the device cells that the module's build drew."""
    sizing = ptat.load(SIZING)
    parts = bias.sort_parts(ptat.parts(sizing))
    arrangement = bias.arrange_units(sizing, parts)
    cells = {cell: built[0] / "gds" / f"{cell}.gds" for cell in bias.device_calls(sizing, parts, arrangement[1])}
    return sizing.cell, parts, arrangement, cells


def test_cells_and_labels(drawn):
    layout, top = drawn
    sizing = ptat.load(SIZING)
    children = {layout.cell(index).name for index in top.each_child_cell()}
    small = [part.name for part in ptat.parts(sizing) if part.kind in ("nfet", "pfet", "native")
             and part.role not in ("unit", "pair")]
    assert {"ptat_bias_pnps", "ptat_bias_resistor", "ptat_bias_pair", "ptat_bias_pfets0"} <= children
    assert {f"ptat_bias_{name}" for name in small} <= children
    texts = [shape.text_string for shape in top.shapes(layout.layer(*bias.MET4_LABEL)).each() if shape.is_text()]
    assert sorted(texts) == sorted(ptat.PORTS + ptat.LABELLED)


def test_inner_nets_labelled_in_the_top_cell(drawn):
    """pg, tail and the start-up's sense and kick each carry one label of the top cell, on a met4
    pin over a met4 bus of the top cell, where a bench finds them on the extraction."""
    layout, top = drawn
    assert set(ptat.LABELLED) == {"pg", "tail", "sense", "kick"}
    labels = [shape.text for shape in top.shapes(layout.layer(*bias.MET4_LABEL)).each() if shape.is_text()]
    pins = db.Region(top.shapes(layout.layer(*bias.MET4_PIN)))
    buses = db.Region(top.shapes(layout.layer(*MET4)))
    for net in ptat.LABELLED:
        where = [text for text in labels if text.string == net]
        assert len(where) == 1, net
        point = where[0].trans.disp
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (spot & pins).is_empty() and not (spot & buses).is_empty(), net


def test_native_drawn_as_its_own_device(drawn):
    """U2, the native nfet, is a cell of its own from the kit's nfet_05v0_nvt generator, under hvi,
    with no thin-oxide nwell near enough to break hvi.5, and no thin-oxide device carries hvi."""
    layout, top = drawn
    sizing = ptat.load(SIZING)
    parts = bias.sort_parts(ptat.parts(sizing))
    assert [part.name for part in parts.small if part.kind == "native"] == ["U2"]
    calls = bias.device_calls(sizing, parts, bias.arrange_units(sizing, parts)[1])
    assert calls["ptat_bias_U2"].startswith("magic::gencell sky130::sky130_fd_pr__nfet_05v0_nvt U2 ")
    assert "viagb" in calls["ptat_bias_U2"]

    hvi = layout.layer(*HVI)
    cells = {layout.cell(index).name: layout.cell(index) for index in top.each_child_cell()}
    assert not cells["ptat_bias_U2"].bbox_per_layer(hvi).empty()
    assert [name for name, cell in cells.items() if not cell.bbox_per_layer(hvi).empty()] == ["ptat_bias_U2"]
    instance = next(inst for inst in top.each_inst() if inst.cell.name == "ptat_bias_U2")
    oxide = db.Region(top.begin_shapes_rec(hvi))
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()
    assert oxide.bbox() == instance.bbox_per_layer(hvi)
    assert oxide.separation_check(nwell, devices.HVI_TO_NWELL).is_empty()


def test_native_ring_found_inside_its_hvi():
    """The native's ring is its bottom met1 strip, though its hvi reaches 0.33 um past it (U2 at
    W 0.8 L 16)."""
    box = db.Box
    strips = [box(835, 1925, 16795, 2155), box(16845, 965, 17075, 1765), box(25, -115, 17605, 115),
              box(555, 965, 785, 1765), box(835, 575, 16795, 805)]
    terminals, ring = _classify("U2", "native", strips, box(-330, -330, 17960, 3060))
    assert ring == box(25, -115, 17605, 115)
    assert terminals["source"].x == 670 and terminals["drain"].x == 16960
    assert terminals["gate_below"].y_low == 575 and terminals["gate_above"].y_low == 1925


def test_rings_of_a_shelf_line_up_past_the_native_hvi():
    """An nfet and the native share a shelf: their footprints put both rings at one depth."""
    nfet = DeviceView("U5", "nfet", None, db.Box(-210, -210, 9640, 2200), ring=db.Box(25, -115, 9405, 115))
    native = DeviceView("U2", "native", None, db.Box(-330, -330, 17960, 3060), ring=db.Box(25, -115, 17605, 115))
    pfet = DeviceView("U1", "pfet", None, db.Box(-265, -265, 2445, 2925), ring=db.Box(25, 2545, 2155, 2775))
    feet = bias.footprints([nfet, native, pfet])
    assert [view.ring.bottom - foot.bottom for view, foot in zip((nfet, native), feet)] == [215, 215]
    assert feet[0].top == 2200 and feet[2] == pfet.box


def test_nwell_near_the_native_is_refused():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("near")
    top.shapes(layout.layer(*HVI)).insert(db.Box(0, 0, 10000, 3000))
    top.shapes(layout.layer(*NWELL)).insert(db.Box(10500, 0, 14000, 3000))
    with pytest.raises(CowgmError, match="hvi lies within 0.7 um of a thin-oxide nwell"):
        check_thick_oxide(layout, top, "near")
    top.shapes(layout.layer(*NWELL)).clear()
    top.shapes(layout.layer(*NWELL)).insert(db.Box(10700, 0, 14000, 3000))
    check_thick_oxide(layout, top, "near")


def test_area_within_the_specification(drawn):
    box = drawn[1].dbbox()
    assert box.width() * box.height() <= bias.area_of(ptat.load(SIZING)) == 8000


def test_area_just_past_the_limit_is_refused(tmp_path, drawn):
    box = drawn[1].dbbox()
    with pytest.raises(CowgmError, match="over the specification's area"):
        bias.build_bias(ptat.load(SIZING), tmp_path, area_um2=box.width() * box.height() - 1)
    assert not (tmp_path / "gds" / "ptat_bias.gds").exists()


def test_unit_too_narrow_for_its_tracks_is_refused(tmp_path):
    narrow = edited_sizing(tmp_path, {"devices.unit.w": 1.0}, base=SIZING)
    with pytest.raises(CowgmError, match="met2 tracks"):
        bias.build_bias(ptat.load(narrow), tmp_path)


def test_missing_design_file_is_refused(tmp_path):
    lost = edited_sizing(tmp_path, {"targets.design": str(tmp_path / "nothing.toml")}, base=SIZING)
    with pytest.raises(CowgmError, match="does not exist"):
        bias.build_bias(ptat.load(lost), tmp_path)
    assert not (tmp_path / "gds" / "ptat_bias.gds").exists()


def test_every_unit_placed_once_with_diodes_beside_their_borrowers():
    parts = bias.sort_parts(ptat.parts(ptat.load(SIZING)))
    gate_line, rows = pfet_array.arrange(parts.units, 11, parts.supply)
    names = Counter(slot.name for row in rows for slot in row if slot.kind != "dummy")
    assert gate_line == "pg" and names == Counter(unit.name for unit in parts.units)
    for row in rows:
        for index, slot in enumerate(row):
            if slot.kind == "borrowed":
                beside = [row[other] for other in (index - 1, index + 1) if 0 <= other < len(row)]
                assert any(other.kind == "diode" and other.drain == slot.gate for other in beside)


def test_borrower_without_a_diode_is_refused():
    parts = bias.sort_parts(ptat.parts(ptat.load(SIZING)))
    without = [unit for unit in parts.units if unit.group != "PA"]
    with pytest.raises(CowgmError, match="no free diode-connected unit"):
        pfet_array.arrange(without, 11, parts.supply)


@pytest.mark.parametrize("intervals", [[(0, 1000), (1500, 3000)], [(1500, 3000), (0, 1000)]])
def test_nearest_free_place_in_either_order(intervals):
    assert nearest_free(intervals, 1200, 0, 4000) == 1200
    assert nearest_free(intervals, 2000, 0, 4000) == 1500
    assert nearest_free(intervals, 500, 100, 900) is None


@pytest.mark.parametrize("height, in_bay", [(6000, True), (6005, False)])
def test_device_at_half_a_shelf_goes_to_its_bay(height, in_bay):
    """A pfet at half the height of a taller pfet's shelf takes the bay beside it, on a shelf of its
    own; one just over half hangs beside the taller one from the shelf's top."""
    tall, low = bias.shelves([("above", 10000, 12000), ("above", 4000, height)], [(0, 30000, 0)], 20000)
    assert (low[2] is not tall[2]) == in_bay
    assert low[0] >= tall[0] + 10000 + bias.SMALL_GAP
    assert low[1] == (0 if in_bay else 12000 - height)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_limit_is_the_least_at_which_all_fit(order):
    """Two nfets fit beside the pair under 7.4 um, one above the other, where the band above the
    pair (from 10 um) would need 13 um; the lower limit is taken in either order of the regions."""
    regions = [[(0, 10000, 10000), (20000, 30000, 0)][index] for index in order]
    corners = bias.shelves([("below", 8000, 3000)] * 2, regions, 5000)
    assert sorted((x >= 20000, y) for x, y, _ in corners) == [(True, 0), (True, 4400)]


@pytest.mark.parametrize("lowest, heights", [(17400, [10000, 14400]), (17395, [0, 10000])])
def test_packing_starts_at_the_lowest_limit(lowest, heights):
    corners = bias.shelves([("below", 8000, 3000)] * 2, [(0, 10000, 10000), (20000, 30000, 0)], lowest)
    assert sorted(y for _, y, _ in corners) == heights


def test_looser_packings_in_turn_then_none():
    devices, regions = [("below", 8000, 3000)] * 2, [(0, 10000, 10000), (20000, 30000, 0)]
    packings = [bias.shelves(devices, regions, 5000, looser) for looser in range(4)]
    assert [sorted(y for _, y, _ in corners) for corners in packings[:3]] == [[0, 4400], [0, 10000], [10000, 14400]]
    assert packings[3] is None


@pytest.mark.parametrize("width", [10000, 10010])
def test_device_wider_than_every_region_is_refused(width):
    devices, regions = [("below", 4000, 3000), ("below", width, 3000)], [(0, 10000, 10000), (20000, 30000, 0)]
    if width == 10000:
        assert bias.shelves(devices, regions, 5000)[1][0] == 20000
        return
    with pytest.raises(CowgmError, match="small device of 10.01 um is wider than the band"):
        bias.shelves(devices, regions, 5000)


@pytest.mark.parametrize("net", ["iout", "pg"])
@pytest.mark.parametrize("high", [3195, 3200])
def test_riser_keeps_its_pitch_from_every_other_riser(net, high):
    """A riser keeps one pitch from a riser beside it of its own net as well as of another: closer,
    two risers of one net leave a met3 gap under the spacing rule."""
    router = Router(None, [])
    router.place(Pin("iout", "met1", 0, 2500, 2500, "first"), 10000)
    pin = Pin(net, "met1", 1000, 2800, high, "second")
    if high < 2500 + RISER_PITCH:
        with pytest.raises(Crowded):
            router.place(pin, 10000)
        return
    router.place(pin, 10000)
    assert router.placed[-1][1] == 2500 + RISER_PITCH


def test_crowded_floorplan_is_placed_again_on_the_next_packing(tmp_path, monkeypatch, block_inputs):
    wire = bias.wire_parts
    tried = []

    def crowded_once(plan, *rest):
        tried.append(sorted((device.part.name, device.view.box.left, device.view.box.bottom) for device in plan.small))
        if len(tried) == 1:
            raise NoRoom("U3 drain: no room for a riser of kick")
        wire(plan, *rest)

    monkeypatch.setattr(bias, "wire_parts", crowded_once)
    bias.draw_block(*block_inputs, 8000, tmp_path / "ptat_bias.gds")
    assert len(tried) == 2 and tried[0] != tried[1]
    assert (tmp_path / "ptat_bias.gds").is_file()


def test_crowded_on_every_packing_is_refused(tmp_path, monkeypatch, block_inputs):
    def crowded(plan, *rest):
        raise NoRoom("U3 drain: no room for a riser of kick")

    monkeypatch.setattr(bias, "wire_parts", crowded)
    with pytest.raises(CowgmError, match=r"U3 drain: no room for a riser of kick on each of the \d+ packings"):
        bias.draw_block(*block_inputs, 8000, tmp_path / "ptat_bias.gds")
    assert not (tmp_path / "ptat_bias.gds").exists()


def _run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            timeout=GUARD_S)
    shown = " ".join(map(str, command))
    assert result.returncode == 0, f"{shown}: exit {result.returncode}\n{result.stdout}{result.stderr}"


@pytest.mark.parametrize("fault, drawn_text, present", [
    ("q2_one_unit", " nx 2 ny 2", True),
    ("startup_removed", "load ptat_bias_U5 ", False),
    ("startup_one_shot", "load ptat_bias_U8 ", True),
])
def test_layout_of_each_fault_fits(tmp_path, fault, drawn_text, present):
    """A copy of the project with a fault's patch applied sizes and draws inside the area row, so
    that signoff's run of the fault reaches the check that must catch it. The device script shows
    that the copy drew the fault."""
    copy = tmp_path / "copy"
    for folder in ("cowgm", "design", "signoff"):
        shutil.copytree(REPO / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy2(REPO / "pyproject.toml", copy)
    (copy / "build").mkdir()
    (copy / "build" / "models").symlink_to(REPO / "build" / "models")
    _run(["patch", "-s", "-p1", "-i", REPO / "tests" / "faults" / f"{fault}.patch"], copy)
    _run([sys.executable, "-m", "cowgm", "size", "design/ptat_bias.toml", "--out", "build/design/ptat_bias"], copy)
    _run([sys.executable, "-m", "cowgm", "layout", "build/design/ptat_bias/sizing.json"], copy)

    assert (drawn_text in (copy / "build" / "layout" / "ptat_bias_devices.tcl").read_text()) == present
    layout = db.Layout()
    layout.read(str(copy / "build" / "gds" / "ptat_bias.gds"))
    box = layout.top_cell().dbbox()
    assert box.width() * box.height() <= 8000
