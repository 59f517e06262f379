from collections import Counter

import klayout.db as db
import pytest

from cowgm import CowgmError, ptat
from cowgm.layout import bias, pfet_array
from cowgm.layout.risers import nearest_free
from conftest import REPO, edited_sizing

SIZING = REPO / "design" / "ptat_bias" / "sizing.json"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = bias.build_bias(ptat.load(SIZING), tmp_path_factory.mktemp("build"))
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_cells_and_labels(drawn):
    layout, top = drawn
    sizing = ptat.load(SIZING)
    children = {layout.cell(index).name for index in top.each_child_cell()}
    small = [part.name for part in ptat.parts(sizing) if part.kind in ("nfet", "pfet")
             and part.role not in ("unit", "pair")]
    assert {"ptat_bias_pnps", "ptat_bias_resistor", "ptat_bias_pair", "ptat_bias_pfets0"} <= children
    assert {f"ptat_bias_{name}" for name in small} <= children
    texts = [shape.text_string for shape in top.shapes(layout.layer(*bias.MET4_LABEL)).each() if shape.is_text()]
    assert sorted(texts) == sorted(ptat.PORTS + ptat.LABELLED)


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
