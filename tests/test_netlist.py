import json
from pathlib import Path

import pytest

from conftest import BLOCKS, ODD_SIZING, REMOVE, REPO, SIZING, edited_sizing, flatten, netlist, read_netlist
from cowgm import CowgmError, cli, sizes
from cowgm import netlist as netlist_writer

# gmc_lpf as the filter's description gives it, written out here apart from cowgm.circuit
FILTER_PORTS = ("vdd", "vss", "vin", "vout", "ibias")
OTA_PORTS = ("vdd", "vss", "inp", "inn", "out", "tail")
OTA_DEVICES = {
    "XM1": ("pair", ("mirror", "inp", "common", "vss")),
    "XM2": ("pair", ("out", "inn", "common", "vss")),
    "XM3": ("mirror", ("mirror", "mirror", "vdd", "vdd")),
    "XM4": ("mirror", ("out", "mirror", "vdd", "vdd")),
    "XM5": ("tail", ("common", "tail", "vss", "vss")),
}
FILTER_OTAS = {
    "X1": {"vdd": "vdd", "vss": "vss", "inp": "vin", "inn": "vout", "out": "n1", "tail": "ibias"},
    "X2": {"vdd": "vdd", "vss": "vss", "inp": "n1", "inn": "vout", "out": "vout", "tail": "ibias"},
}
BANKS = {"C1": ("c1_units", "n1"), "C2": ("c2_units", "vout")}
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
          "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1"}

# counts as (C1, C2): ones, odd counts past one row of eight, and each bank the larger
COUNTS = [(1, 1), (9, 2), (2, 9), (1, 17)]


def expected_devices(sizing):
    """Every device of gmc_lpf from the raw sizing file, as {X1.XM1: (model, nets, W, L)}."""
    data = json.loads(Path(sizing).read_text())
    devices = data["devices"]
    expected = {}
    for ota, ports in FILTER_OTAS.items():
        for name, (role, pins) in OTA_DEVICES.items():
            nets = tuple(ports.get(pin, f"{ota}.{pin}") for pin in pins)
            size = devices[role]
            expected[f"{ota}.{name}"] = (MODELS[size["type"]], nets, size["w"], size["l"])
    diode = devices["diode"]
    expected["XM1"] = (MODELS[diode["type"]], ("ibias", "ibias", "vss", "vss"), diode["w"], diode["l"])
    capacitor = data["capacitors"]
    for bank, (key, top) in BANKS.items():
        for index in range(1, capacitor[key] + 1):
            expected[f"X{bank}_{index}"] = (MODELS[capacitor["model"]], (top, "vss"), capacitor["w"], capacitor["l"])
    return expected


def devices_of(path, block="gmc_lpf", ota="gmc_ota"):
    """Devices of a block in a netlist, flattened, with W and L as numbers; every multiplier must be 1."""
    subckts = read_netlist(path)
    assert set(subckts) == {block, ota}
    assert subckts[block][0] == FILTER_PORTS
    assert subckts[ota][0] == OTA_PORTS
    for cell, (_, instances) in subckts.items():
        for name, (_, _, parameters) in instances.items():
            for key, value in parameters.items():
                if key.lower() in ("m", "mult", "mf", "nf"):
                    assert float(value) == 1, f"{path}: {cell} {name} has {key}={value}"
    found = {}
    for name, (model, nets, parameters) in flatten(subckts, block).items():
        assert set(parameters) <= {"W", "L", "nf", "m"}, f"{path}: {name} has {sorted(parameters)}"
        found[name] = (model, nets, float(parameters["W"]), float(parameters["L"]))
    return found


def check_against_xschem(sizing, folder):
    names = sizes.load(sizing).names
    block, ota = names["gmc_lpf"], names["gmc_ota"]
    ours = netlist_writer.write(sizes.load(sizing), Path(folder) / "netlist" / f"{block}.spice")
    theirs = netlist(sizing, folder, block)
    expected = expected_devices(sizing)

    for name, found in (("cowgm netlist", devices_of(ours, block, ota)),
                        ("xschem netlist", devices_of(theirs, block, ota))):
        assert sorted(found) == sorted(expected), name
        for device, (model, nets, w, l) in expected.items():
            assert found[device][:2] == (model, nets), f"{name}: {device}"
            assert found[device][2] == pytest.approx(w, abs=1e-9), f"{name}: {device} W"
            assert found[device][3] == pytest.approx(l, abs=1e-9), f"{name}: {device} L"
    return ours


# against xschem's LVS netlist

@pytest.mark.parametrize("sizing", [SIZING, ODD_SIZING], ids=["committed", "odd"])
def test_netlist_matches_xschem(tmp_path, sizing):
    check_against_xschem(sizing, tmp_path)


@pytest.mark.parametrize("block", BLOCKS)
def test_each_block_matches_xschem_and_its_committed_netlist(tmp_path, block):
    sizing = REPO / "design" / block / "sizing.json"
    ours = check_against_xschem(sizing, tmp_path)

    assert ours.read_text() == (REPO / "netlist" / f"{block}.spice").read_text()


def test_renamed_block_keeps_no_other_name(tmp_path):
    sizing = edited_sizing(tmp_path, {"cell": "lowpass", "ota": "transconductor"})
    check_against_xschem(sizing, tmp_path)

    text = netlist_writer.netlist(sizes.load(sizing))
    assert "gmc_" not in text.split("\n", 1)[1]


@pytest.mark.parametrize("c1,c2", COUNTS)
def test_unit_counts_reach_both_netlists(tmp_path, c1, c2):
    sizing = edited_sizing(tmp_path, {"capacitors.c1_units": c1, "capacitors.c2_units": c2})

    ours = check_against_xschem(sizing, tmp_path)

    instances = read_netlist(ours)["gmc_lpf"][1]
    tops = [nets[0] for nets, model, _ in instances.values() if model == MODELS["cap_mim_m3_1"]]
    assert (tops.count("n1"), tops.count("vout")) == (c1, c2)


def test_odd_sizing_has_its_own_sizes(tmp_path):
    """The second sizing differs from the committed one in every size that reaches the netlist."""
    odd = expected_devices(ODD_SIZING)
    committed = expected_devices(SIZING)
    for device in ("X1.XM1", "X2.XM3", "X1.XM5", "XM1"):
        assert odd[device][2:] != committed[device][2:], device
    assert sum(name.startswith("XC1_") for name in odd) < sum(name.startswith("XC2_") for name in odd)


# the file itself

def test_first_line_and_subcircuit_order(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    path = netlist_writer.write(sizes.load("design/gmc_lpf/sizing.json"), tmp_path / "gmc_lpf.spice")

    lines = path.read_text().splitlines()
    assert lines[0] == "* generated by cowgm netlist from design/gmc_lpf/sizing.json, do not edit"
    assert [line.split()[1] for line in lines if line.startswith(".subckt")] == ["gmc_ota", "gmc_lpf"]
    assert lines.count(".ends") == 2


def test_rewrite_is_identical(tmp_path):
    path = tmp_path / "gmc_lpf.spice"
    first = netlist_writer.write(sizes.load(SIZING), path).read_bytes()
    second = netlist_writer.write(sizes.load(SIZING), path).read_bytes()

    assert first == second
    assert [entry.name for entry in tmp_path.iterdir()] == ["gmc_lpf.spice"]


def test_command_writes_netlist(tmp_path, capsys):
    out = tmp_path / "netlist" / "gmc_lpf.spice"

    assert cli.main(["netlist", str(ODD_SIZING), "--out", str(out)]) == 0

    assert capsys.readouterr().out == f"wrote {out}\n"
    assert devices_of(out) == {name: (model, nets, float(w), float(l))
                               for name, (model, nets, w, l) in expected_devices(ODD_SIZING).items()}


def test_failed_write_keeps_previous_netlist(tmp_path, monkeypatch):
    out = tmp_path / "gmc_lpf.spice"
    netlist_writer.write(sizes.load(SIZING), out)
    before = out.read_bytes()

    # the disk fills half way through the new file
    write_text = Path.write_text

    def half(self, data, *args, **kwargs):
        write_text(self, data[:len(data) // 2], *args, **kwargs)
        raise OSError(28, "No space left on device")

    odd = sizes.load(ODD_SIZING)
    monkeypatch.setattr(Path, "write_text", half)
    with pytest.raises(CowgmError, match="cannot write .*No space left on device"):
        netlist_writer.write(odd, out)
    monkeypatch.undo()

    assert out.read_bytes() == before
    assert [entry.name for entry in tmp_path.iterdir()] == ["gmc_lpf.spice"]


@pytest.mark.parametrize("edits", [{"kit": "nokit"}, {"capacitors.c1_units": 0}, {"format": 2}])
def test_command_refuses_and_keeps_previous_netlist(tmp_path, capsys, edits):
    out = tmp_path / "gmc_lpf.spice"
    assert cli.main(["netlist", str(SIZING), "--out", str(out)]) == 0
    before = out.read_bytes()
    capsys.readouterr()

    assert cli.main(["netlist", str(edited_sizing(tmp_path, edits, "bad.json")), "--out", str(out)]) == 1

    assert "cowgm netlist:" in capsys.readouterr().err
    assert out.read_bytes() == before
    assert sorted(entry.name for entry in tmp_path.iterdir()) == ["bad.json", "gmc_lpf.spice"]


def test_out_folder_that_is_a_file_is_refused(tmp_path):
    (tmp_path / "netlist").write_text("a file where the folder should be\n")
    with pytest.raises(CowgmError, match="cannot write"):
        netlist_writer.write(sizes.load(SIZING), tmp_path / "netlist" / "gmc_lpf.spice")


# sizing file: each refusal, with a value just past the limit, and the value just inside it

@pytest.mark.parametrize("edits,message", [
    ({"format": 2}, "format must be 1, not 2"),
    ({"format": 0}, "format must be 1, not 0"),
    ({"format": "1"}, "format must be 1, not '1'"),
    ({"format": 1.0}, "format must be 1, not 1.0"),
    ({"format": True}, "format must be 1, not True"),
    ({"format": REMOVE}, "format must be 1, not None"),
    ({"gain": 3.0}, "unknown keys gain"),
    ({"Note": "text"}, "unknown keys Note"),
    ({"generated": 1}, "'generated' must be text, not 1"),
    ({"note": None}, "'note' must be text, not None"),
    ({"cell": "gmc_ota"}, "the block and its OTA cannot both be named gmc_ota"),
    ({"ota": "gmc_lpf"}, "the block and its OTA cannot both be named gmc_lpf"),
    ({"cell": "gmc_lpf "}, "'cell' must be a cell name of lower-case letters, digits and underscores, not 'gmc_lpf '"),
    ({"cell": "Gmc_lpf"}, "'cell' must be a cell name .* not 'Gmc_lpf'"),
    ({"cell": "1gmc_lpf"}, "'cell' must be a cell name .* not '1gmc_lpf'"),
    ({"cell": REMOVE}, "'cell' must be a cell name .* not None"),
    ({"ota": "gmc-ota"}, "'ota' must be a cell name .* not 'gmc-ota'"),
    ({"ota": 7}, "'ota' must be a cell name .* not 7"),
    ({"ota": REMOVE}, "'ota' must be a cell name .* not None"),
    ({"kit": 130}, "'kit' must name the kit as text, not 130"),
    ({"kit": ["sky130A"]}, "'kit' must name the kit as text"),
    ({"kit": ""}, "'kit' must name the kit as text, not ''"),
    ({"kit": REMOVE}, "'kit' must name the kit as text, not None"),
    ({"capacitors.c1_units": 0}, "c1_units must be a whole number of 1 or more, not 0"),
    ({"capacitors.c2_units": 0}, "c2_units must be a whole number of 1 or more, not 0"),
    ({"capacitors.c2_units": -1}, "c2_units must be a whole number of 1 or more, not -1"),
    ({"capacitors.c1_units": 2.5}, "c1_units must be a whole number of 1 or more, not 2.5"),
    ({"capacitors.c2_units": 3.0}, "c2_units must be a whole number of 1 or more, not 3.0"),
    ({"capacitors.c1_units": "3"}, "c1_units must be a whole number of 1 or more, not '3'"),
    ({"capacitors.c2_units": True}, "c2_units must be a whole number of 1 or more, not True"),
    ({"capacitors.c1_units": REMOVE}, "capacitors: 'c1_units' is missing"),
    ({"capacitors.c3_units": 2}, "capacitors: unknown keys c3_units"),
    ({"capacitors.model": "cap_mim_m3_2"}, "model must be 'cap_mim_m3_1', not 'cap_mim_m3_2'"),
    ({"capacitors.model": "sky130_fd_pr__cap_mim_m3_1"}, "model must be 'cap_mim_m3_1'"),
    ({"capacitors.model": REMOVE}, "model must be 'cap_mim_m3_1', not None"),
    ({"capacitors.w": 1.995}, r"capacitors: w = 1.995 um is below the kit's minimum of 2.0 um"),
    ({"capacitors.l": 1.995}, r"capacitors: l = 1.995 um is below the kit's minimum of 2.0 um"),
    ({"capacitors.w": 30.005}, r"capacitors: w = 30.005 um is above the kit's maximum of 30.0 um"),
    ({"capacitors.l": 30.005}, r"capacitors: l = 30.005 um is above the kit's maximum of 30.0 um"),
    ({"capacitors.w": 20.002}, "capacitors: w = 20.002 um is off the 5 nm grid; the nearest legal value is 20.000"),
    ({"capacitors.l": "20u"}, "capacitors: 'l' must be a number of um, not '20u'"),
    ({"capacitors.w": REMOVE}, "capacitors: 'w' is missing"),
    ({"capacitors": [20.0, 20.0]}, "'capacitors' must be an object"),
    ({"capacitors": REMOVE}, "'capacitors' must be an object, not None"),
])
def test_sizing_refused(tmp_path, edits, message):
    path = edited_sizing(tmp_path, edits)
    with pytest.raises(CowgmError, match=message) as error:
        sizes.load(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("edits,check", [
    ({"format": 1}, lambda s: s.cells["gmc_lpf"].cell == "gmc_lpf"),
    ({"cell": "gmc_lpf_100hz", "ota": "gmc_ota_100hz"},
     lambda s: s.names == {"gmc_ota": "gmc_ota_100hz", "gmc_lpf": "gmc_lpf_100hz"}),
    ({"cell": "a", "ota": "b_9"}, lambda s: s.names == {"gmc_ota": "b_9", "gmc_lpf": "a"}),
    ({"capacitors.c1_units": 1}, lambda s: s.cells["gmc_lpf"].units["C1"] == 1),
    ({"capacitors.c2_units": 1}, lambda s: s.cells["gmc_lpf"].units["C2"] == 1),
    ({"capacitors.c1_units": 3, "capacitors.c2_units": 7}, lambda s: s.cells["gmc_lpf"].units == {"C1": 3, "C2": 7}),
    ({"capacitors.w": 2.0}, lambda s: s.cells["gmc_lpf"].capacitor.w == 2.0),
    ({"capacitors.l": 2.0}, lambda s: s.cells["gmc_lpf"].capacitor.l == 2.0),
    ({"capacitors.w": 30.0}, lambda s: s.cells["gmc_lpf"].capacitor.w == 30.0),
    ({"capacitors.l": 30}, lambda s: s.cells["gmc_lpf"].capacitor.l == 30.0),
    ({"capacitors.w": 20.005}, lambda s: s.cells["gmc_lpf"].capacitor.w == pytest.approx(20.005)),
    ({"capacitors.model": "cap_mim_m3_1"},
     lambda s: s.cells["gmc_lpf"].capacitor.model == "sky130_fd_pr__cap_mim_m3_1"),
    ({"generated": REMOVE, "note": "hand-written"}, lambda s: s.kit == "sky130A"),
    ({"targets": REMOVE, "binding": REMOVE, "bias": REMOVE}, lambda s: s.kit == "sky130A"),
    ({"targets": "anything", "bias": [1, 2]}, lambda s: s.kit == "sky130A"),
    ({"kit": "nokit"}, lambda s: s.kit == "nokit" and s.cells["gmc_ota"].kit == "nokit"),
])
def test_sizing_kept(tmp_path, edits, check):
    assert check(sizes.load(edited_sizing(tmp_path, edits)))


@pytest.mark.parametrize("text,message", [
    ("", "is not valid JSON"),
    ('{"format": 1, "kit": "sky130A",', "is not valid JSON"),
    ('{"format": 1, "format": 1}', "is not valid JSON: key 'format' appears twice"),
    ("[1, 2]", "the sizing must be a JSON object, not list"),
    ("1", "the sizing must be a JSON object, not int"),
])
def test_garbled_json_refused(tmp_path, text, message):
    path = tmp_path / "sizing.json"
    path.write_text(text)
    with pytest.raises(CowgmError, match=message) as error:
        sizes.load(path)
    assert str(path) in str(error.value)


def test_duplicate_key_inside_a_table_refused(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text().replace('"w": 20.0,', '"w": 20.0, "w": 25.0,', 1))
    with pytest.raises(CowgmError, match="key 'w' appears twice"):
        sizes.load(path)


def test_not_a_number_width_refused(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text().replace('"w": 20.0,', '"w": NaN,', 1))
    with pytest.raises(CowgmError, match="capacitors: 'w' must be a number of um, not nan"):
        sizes.load(path)


def test_undecodable_file_refused(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_bytes(b'{"format": 1, "kit": "sky\xff130A"}')
    with pytest.raises(CowgmError, match="is not valid JSON"):
        sizes.load(path)


def test_missing_sizing_refused(tmp_path):
    with pytest.raises(CowgmError, match="sizing file .*absent.json does not exist"):
        sizes.load(tmp_path / "absent.json")
    with pytest.raises(CowgmError, match="does not exist"):
        sizes.load(tmp_path)
