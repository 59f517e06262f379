import contextlib
import io
import re
import tomllib
from types import SimpleNamespace

import klayout.db as db
import pytest

from conftest import REPO
from cowgm import CowgmError, extraction
from cowgm.cli import main
from cowgm.kit import kit_path
from cowgm.layout.wiring import CAPM, MET3, MET4

DESIGN = REPO / "design" / "gmc_lpf.toml"
CASES = REPO / "tests" / "cases"
STORED = re.compile(r"^extracted_added_f = (\d\.\d\de-\d\d)$")
FEMTO = 1e-15

# Magic's parasitic rules for the top plate, as (keyword, types and planes) in the extract section
TECH_RULES = {
    "plates": ("defaultoverlap", "allm4 metal4 allm3 metal3"),
    "plate_fringe": ("defaultsideoverlap", "allm4 metal4 allm3 metal3"),
    "substrate": ("defaultareacap", "allm4 metal4"),
    "substrate_fringe": ("defaultperimeter", "allm4 metal4"),
}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = main(["unitcap", str(DESIGN), "--build", str(build)])
    text = output.getvalue()
    print(text)
    assert code == 0, f"cowgm unitcap failed:\n{text}"
    match = STORED.match(text.splitlines()[-1])
    assert match, f"cowgm unitcap's last line is not the line to store:\n{text}"
    return build / "unitcap", text, float(match.group(1))


def magic_coefficients(kit="sky130A"):
    """TECH_RULES in F/um2 and F/um from the nominal variant of the kit's Magic tech file."""
    path = kit_path(kit) / "libs.tech" / "magic" / f"{kit}.tech"
    assert path.is_file(), f"the kit's Magic tech file {path} is missing"
    inside, variants, units = False, set(), None
    found = {name: [] for name in TECH_RULES}
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "variants":
            variants = set("".join(words[1:]).split(","))
            continue
        if words[0] == "units":
            units = words[1]
        if "()" not in variants and "*" not in variants:
            continue
        for name, (keyword, layers) in TECH_RULES.items():
            if words[0] == keyword and " ".join(words[1:-1]) == layers:
                found[name].append(float(words[-1]))
    assert units == "microns", f"{path}: the extract section's units are {units}, not microns"
    for name, values in found.items():
        assert len(values) == 1, f"{path}: {len(values)} nominal '{' '.join(TECH_RULES[name])}' lines"
    return {name: values[0] * 1e-18 for name, values in found.items()}


def figures_of(case, inner="C2", edge="C1"):
    return extraction.bank_figures(extraction.read_spice(CASES / case), {"C1": "c1", "C2": "c2"},
                                   {"C1": 2, "C2": 1}, "vss", inner, edge)


# the command

def test_stored_figure_is_the_extracted_one(measured):
    _, _, figure = measured
    table = tomllib.loads(DESIGN.read_text()).get("capacitor", {})
    assert "extracted_added_f" in table, (
        f"{DESIGN} [capacitor] has no extracted_added_f; store the last line of cowgm unitcap ({figure:.2e})")
    stored = table["extracted_added_f"]
    assert abs(figure / stored - 1) <= 0.02, (
        f"cowgm unitcap gives {figure:.3g} F a unit, but the design file holds {stored:.3g} F")


def test_output_splits_each_bank_by_net(measured):
    _, text, _ = measured
    rows = {line.split()[0]: line.split() for line in text.splitlines() if re.match(r"^  C[12] ", line)}
    assert set(rows) == {"C1", "C2"}
    assert rows["C2"][-1] == "inner" and rows["C1"][-1] == "edge"
    assert "to vss" in text and f"to {extraction.SUBSTRATE}" in text


def test_hand_estimate_agrees_with_extraction(measured):
    # The estimate counts the top plate's met4 over the unit's met3 at the met4-to-met3 area
    # capacitance, the plate's perimeter at the met4-to-met3 fringe, and the plate's capacitance
    # to the substrate (its met4 beyond the met3, none in this unit, and its perimeter at the met4
    # fringe to the substrate). It leaves out the met4 bridges and the shielding of one fringe by
    # the other, so it sits a few percent above Magic's figure.
    folder, _, figure = measured
    coefficients = magic_coefficients()
    layout = db.Layout()
    layout.read(str(folder / "unit" / "unitcap_unit.gds"))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    plate = region(MET4).interacting(region(CAPM))
    assert plate.count() == 1, f"the unit has {plate.count()} met4 shapes over its capm"
    metal3 = region(MET3)
    over = (plate & metal3).area() * layout.dbu ** 2
    beyond = (plate - metal3).area() * layout.dbu ** 2
    perimeter = plate.perimeter() * layout.dbu

    estimate = (over * coefficients["plates"] + perimeter * coefficients["plate_fringe"]
                + beyond * coefficients["substrate"] + perimeter * coefficients["substrate_fringe"])
    print(f"plate {over:.2f} um2 over met3, {beyond:.2f} um2 beyond, perimeter {perimeter:.2f} um: "
          f"estimate {estimate / FEMTO:.2f} fF, Magic {figure / FEMTO:.2f} fF")
    assert abs(estimate / figure - 1) <= 0.25


def test_missing_magic_fails_clearly(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert main(["unitcap", str(DESIGN), "--build", str(tmp_path)]) == 1
    assert "magic is not on PATH" in capsys.readouterr().err


# design file

def test_design_reads_with_and_without_stored_figure(tmp_path):
    text = DESIGN.read_text()
    bare = "\n".join(line for line in text.splitlines() if not line.startswith("extracted_")) + "\n"
    stored = bare.replace("pitch_y_um", 'extracted_added_f = 3.87e-14\nextracted_by = "cowgm unitcap"\npitch_y_um')
    designs = []
    for name, words in (("bare.toml", bare), ("stored.toml", stored)):
        (tmp_path / name).write_text(words)
        designs.append(extraction.read_design(tmp_path / name))
    assert designs[0] == designs[1]
    assert designs[0].box_um == (21.86, 20.40) and designs[0].pitch_um == (23.06, 22.00)


def test_unknown_kit_is_refused(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text(DESIGN.read_text().replace('kit = "sky130A"', 'kit = "nokit"'))
    with pytest.raises(CowgmError, match="nokit"):
        extraction.read_design(path)


# reader

def test_two_banks_give_known_sums():
    figures = figures_of("extraction_two_banks.spice")
    c1, c2 = figures.banks["C1"], figures.banks["C2"]
    assert c1.to_net == pytest.approx({"vss": 120 * FEMTO, "VSUBS": 4 * FEMTO, "c2": 0.5 * FEMTO})
    assert c2.to_net == pytest.approx({"vss": 30.5 * FEMTO, "VSUBS": 1.5 * FEMTO, "c1": 0.5 * FEMTO})
    assert (c1.units, c2.units) == (2, 1)
    assert c1.per_unit == pytest.approx(62.25 * FEMTO)
    assert c2.per_unit == pytest.approx(32.5 * FEMTO)
    assert figures.mean == pytest.approx(157 / 3 * FEMTO)


def test_order_of_lines_and_nodes_changes_nothing():
    first = figures_of("extraction_two_banks.spice")
    second = figures_of("extraction_two_banks_reordered.spice")
    for bank in ("C1", "C2"):
        assert second.banks[bank].to_net == pytest.approx(first.banks[bank].to_net)
    assert second.mean == pytest.approx(first.mean)
    swapped = figures_of("extraction_two_banks.spice", inner="C1", edge="C2")
    assert swapped.spread == pytest.approx(first.spread)


@pytest.mark.parametrize("case,message", [
    ("extraction_garbled.spice", "name net net value"),
    ("extraction_garbled_value.spice", "cannot read the value"),
    ("extraction_missing.spice", "does not exist"),
    ("extraction_no_unit.spice", "no MIM unit"),
    ("extraction_island.spice", "a_9264_40#"),
    ("extraction_no_parasitics.spice", "no parasitic capacitance"),
])
def test_bad_extraction_is_refused(case, message):
    with pytest.raises(CowgmError, match=re.escape(message)):
        figures_of(case)


@pytest.mark.parametrize("inner,edge,noted", [
    (1.0, 1.0501, True), (1.0501, 1.0, True), (1.0, 1.0499, False), (1.0499, 1.0, False),
])
def test_spread_past_five_percent_is_noted(inner, edge, noted):
    banks = {bank: extraction.BankFigure(bank, net, 1, {"vss": value * FEMTO})
             for bank, net, value in (("C2", "c2", inner), ("C1", "c1", edge))}
    figures = extraction.UnitFigures(banks, "C2", "C1")
    drawing = SimpleNamespace(path="unitcap.gds", sheet="vss",
                              plan=SimpleNamespace(columns=("C1", "C2"), slots=tuple(range(2))))
    text = extraction.report(figures, "flat.spice", drawing)
    assert ("differ by more than 5 %" in text) is noted
    assert text.splitlines()[-1] == f"extracted_added_f = {figures.mean:.2e}"
