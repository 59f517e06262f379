"""signoff's command bench for gmc_lpf: one deck of benches/ at the corner that signoff names."""

import contextlib
import io
import os
import re
import shutil
import sys
from pathlib import Path

from cowgm import CowgmError, cli, sizes, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SIZING = ROOT / "design" / "gmc_lpf" / "sizing.json"

FIGURES = re.compile(r"^\*\s*figures:(.*)$", re.MULTILINE)
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
CORNER = ("PROCESS", "TEMP", "VDD", "RES", "CAP")


def figures_of(deck, where):
    """The names on the deck's one '* figures:' line."""
    lines = FIGURES.findall(deck)
    if len(lines) != 1:
        raise CowgmError(f"{where} must have one '* figures:' line, not {len(lines)}")
    names = lines[0].split()
    if not names or any(not NAME.match(name) for name in names) or len(set(names)) != len(names):
        raise CowgmError(f"{where}: '* figures:{lines[0]}' must list distinct lower-case names")
    return names


def settings(environment):
    """signoff's run folder, header, netlist and corner, from its SIGNOFF_ variables."""
    values = {}
    for key in ("DIR", "HEADER", "NETLIST", *CORNER):
        value = environment.get(f"SIGNOFF_{key}", "")
        if not value:
            raise CowgmError(f"SIGNOFF_{key} is not set; benches/run is started by signoff")
        values[key] = value
    for key in ("HEADER", "NETLIST"):
        if not Path(values[key]).is_file():
            raise CowgmError(f"SIGNOFF_{key} names {values[key]}, which does not exist")
    return values


def ask_bias(values):
    """cowgm bias's answer for the corner: the text it printed, ibias in A and fc_pred in Hz."""
    command = ["bias", "--process", values["PROCESS"], "--temp", values["TEMP"], "--vdd", values["VDD"],
               "--res", values["RES"], "--cap", values["CAP"], "--sizing", str(SIZING)]
    printed, complaint = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(complaint):
        status = cli.main(command)
    if status != 0:
        raise CowgmError(complaint.getvalue().strip() or f"cowgm bias exited {status}")
    answer = spice.printed(printed.getvalue(), ["ibias", "fc_pred"], "cowgm bias")
    return printed.getvalue(), answer["ibias"], answer["fc_pred"]


def place(source, target):
    if not target.exists() or not target.samefile(source):
        shutil.copyfile(source, target)


def run(bench, environment):
    """The figures of one bench at signoff's corner, as {name: value}."""
    deck_path = BENCHES / f"{bench}.sp"
    if not deck_path.is_file():
        raise CowgmError(f"there is no bench {deck_path}")
    deck = deck_path.read_text()
    names = figures_of(deck, str(deck_path))
    values = settings(environment)
    folder = Path(values["DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # The decks include bias.spice, header.spice and cells.spice from their run folder,
    # so that each one also runs by hand in a folder that signoff left.
    text, ibias, fc_pred = ask_bias(values)
    (folder / "bias.txt").write_text(text)
    (folder / "bias.spice").write_text(
        f"* bias of gmc_lpf from cowgm bias, {text.splitlines()[0]}\n"
        f".param ibias={ibias!r} fc_pred={fc_pred!r}\n")
    place(Path(values["HEADER"]), folder / "header.spice")
    place(Path(values["NETLIST"]), folder / "cells.spice")

    output = spice.run(deck, folder, sizes.load(SIZING).kit, name=bench)
    return spice.printed(output, names, f"bench {bench} in {folder}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: benches/run BENCH (a deck benches/BENCH.sp)", file=sys.stderr)
        return 2
    os.chdir(ROOT)
    try:
        figures = run(argv[0], os.environ)
    except CowgmError as error:
        print(f"benches/run {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
