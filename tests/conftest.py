import json
import shutil
import subprocess
from pathlib import Path

import pytest

from cowgm import resolve, schematic, sizes

REPO = Path(__file__).resolve().parent.parent
SIZING = REPO / "design" / "gmc_lpf" / "sizing.json"
ODD_SIZING = REPO / "tests" / "cases" / "gmc_lpf_sizing_odd.json"
# every block of the project, each sized from design/BLOCK.toml
BLOCKS = ("gmc_lpf", "gmc_lpf_100hz", "gmc_lpf_10khz")
NETLIST_SCRIPT = REPO / "xschem" / "netlist.sh"

# Stands for a key that edited_sizing takes out
REMOVE = object()


def edited_sizing(folder, edits, name="sizing.json", base=SIZING):
    """A copy of a sizing file with {dotted.key: value} edits, such as {"capacitors.c1_units": 3}."""
    data = json.loads(Path(base).read_text())
    # the copy lies outside the project, so it names the design file in full
    if isinstance(data.get("targets"), dict) and isinstance(data["targets"].get("design"), str):
        data["targets"]["design"] = str(resolve(data["targets"]["design"], base))
    for dotted, value in edits.items():
        *parents, key = dotted.split(".")
        table = data
        for parent in parents:
            table = table[parent]
        if value is REMOVE:
            del table[key]
        else:
            table[key] = value
    path = Path(folder) / name
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def write_schematic(sizing, folder):
    """Write the schematics of a sizing into folder/xschem, next to a copy of netlist.sh."""
    xschem_folder = Path(folder) / "xschem"
    paths = schematic.write(sizes.load(sizing), xschem_folder)
    shutil.copy2(NETLIST_SCRIPT, xschem_folder / NETLIST_SCRIPT.name)
    return paths


def run_netlist(xschem_folder, cell, out_folder):
    return subprocess.run(
        [str(Path(xschem_folder) / NETLIST_SCRIPT.name), cell, str(out_folder)],
        capture_output=True, text=True, stdin=subprocess.DEVNULL)


def netlist(sizing, folder, cell="gmc_ota"):
    """Netlist a sizing's schematic of cell through xschem and return the .spice path."""
    write_schematic(sizing, folder)
    out_folder = Path(folder) / "schematic"
    result = run_netlist(Path(folder) / "xschem", cell, out_folder)
    assert result.returncode == 0, f"netlist.sh failed:\n{result.stdout}{result.stderr}"
    path = out_folder / f"{cell}.spice"
    assert path.is_file() and path.stat().st_size > 0, f"netlist.sh wrote no {path}"
    return path


def read_netlist(path):
    """Subcircuits of a netlist, as {name: (ports, {instance: (nets, model, parameters)})}."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            assert lines, f"{path}: continuation line with nothing to continue"
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and current is None:
            current = words[1]
            assert current not in subckts, f"{path}: {current} is defined twice"
            subckts[current] = (tuple(words[2:]), {})
        elif keyword == ".ends" and current is not None:
            current = None
        elif keyword.startswith("x") and current is not None:
            parameters = {}
            for word in words:
                if "=" in word:
                    key, value = word.split("=", 1)
                    assert key not in parameters, f"{path}: {key} twice in {line!r}"
                    parameters[key] = value
            positional = [word for word in words[1:] if "=" not in word]
            assert len(positional) >= 2, f"{path}: cannot read {line!r}"
            instances = subckts[current][1]
            assert words[0] not in instances, f"{path}: {words[0]} appears twice"
            instances[words[0]] = (tuple(positional[:-1]), positional[-1], parameters)
        else:
            pytest.fail(f"{path}: unexpected line {line!r}")
    assert current is None, f"{path}: .subckt {current} has no .ends"
    return subckts


def flatten(subckts, cell, prefix="", nets=None):
    """Devices of a cell with its subcircuits expanded, as {X1.XM1: (model, nets, parameters)}.

    Inner nets of a subcircuit are named after the instance path, as X1.mirror.
    """
    ports, instances = subckts[cell]
    mapping = dict(zip(ports, nets if nets is not None else ports))
    devices = {}
    for name, (instance_nets, model, parameters) in instances.items():
        mapped = tuple(mapping.get(net, prefix + net) for net in instance_nets)
        if model in subckts:
            assert len(mapped) == len(subckts[model][0]), f"{prefix}{name}: {len(mapped)} nets on {model}"
            devices.update(flatten(subckts, model, f"{prefix}{name}.", mapped))
        else:
            devices[prefix + name] = (model, mapped, parameters)
    return devices


@pytest.fixture(scope="session")
def ota_netlist(tmp_path_factory):
    return netlist(SIZING, tmp_path_factory.mktemp("ota_netlist"), "gmc_ota")


@pytest.fixture(scope="session")
def lpf_netlist(tmp_path_factory):
    return netlist(SIZING, tmp_path_factory.mktemp("lpf_netlist"), "gmc_lpf")


def listed_misses():
    """Keys of the miss: rows in signoff/pending."""
    keys = set()
    for line in (REPO / "signoff" / "pending").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("miss:"):
            keys.add(words[0].removeprefix("miss:"))
    return keys


def judge_case(key, problem):
    """A failing case passes only while signoff/pending lists it as miss:KEY, and a listed one must fail."""
    print(f"{key}: {problem or 'passes'}")
    if problem:
        assert key in listed_misses(), f"{key} fails ({problem}) and signoff/pending has no miss:{key} row"
    else:
        assert key not in listed_misses(), f"{key} now passes; remove its miss:{key} row from signoff/pending"


# edits of files in a test's copy of a fixture

def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def replace(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def drop_lines(path, start):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) < len(lines), f"no line of {path} begins with {start!r}"
    path.write_text("".join(kept))


# benches/run as a test starts it

def printed_figures(result, bench, names):
    """The figures that benches/run printed, which must be exactly names, in order."""
    assert result.returncode == 0, f"benches/run {bench} failed:\n{result.stderr}"
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name not in figures, f"benches/run {bench} printed {line!r}"
        figures[name] = float(value)
    assert list(figures) == names, f"benches/run {bench} printed {result.stdout!r}"
    return figures


def refused(result, reason):
    """A launch that failed for reason (text its stderr must hold) and printed no figure."""
    printed = [line for line in result.stdout.splitlines() if "=" in line]
    assert result.returncode != 0, f"benches/run passed:\n{result.stdout}"
    assert not printed, f"benches/run failed but printed {printed}"
    assert reason in result.stderr, f"benches/run failed for another reason than {reason!r}:\n{result.stderr}"
