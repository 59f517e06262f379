"""The benches of a block at one corner, for signoff or for a designer's sizing: a gmc_lpf block's decks
in benches/ here, and a ptat_bias block's through cowgm.bench_bias."""

import argparse
import contextlib
import io
import math
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cowgm import CowgmError, bench_bias, cli, netlist, project_root, ptat, sizes, spice, write_files
from cowgm.corner import Corner
from cowgm.size import filter as size

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DESIGNS = ROOT / "design"
DEFAULT_CELL = "gmc_lpf"

NAME = re.compile(r"^[a-z][a-z0-9_]*$")
CORNER = ("PROCESS", "TEMP", "VDD", "RES", "CAP")

# What cowgm bias prints, one 'name = value unit' line each, the corner without a unit
BIAS_LINE = re.compile(r"^([a-z_]+) = (.*)$")
QUANTITY = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?) (\S+)$")
BIAS_UNITS = {"ibias": "A", "tail": "A", "fc_pred": "Hz", "fc_pred_schematic": "Hz"}

# Test points over fc, and the thd bench's transient over its tone
AC_START_PER_FC = 1e-3
AC_STOP_PER_FC = 100.0
TONE_PER_FUNDAMENTAL = 5
STEPS_PER_PERIOD = 1000
PERIODS = 7


@dataclass
class Plan:
    """One bench run: its folder, sizing, block and corner, and the files the decks include."""
    folder: Path
    sizing: Path
    kit: str
    block: str
    corner: Corner
    copies: dict = field(default_factory=dict)
    texts: dict = field(default_factory=dict)


def figures_of(deck, where):
    """The names on the deck's one '* figures:' line."""
    names = spice.deck_figures(deck, where)
    if not names:
        raise CowgmError(f"{where} must have one '* figures:' line, not 0")
    return names


def bench_names():
    return sorted(path.stem for path in BENCHES.glob("*.sp"))


def deck_of(bench):
    """The deck of a bench and the figures it prints."""
    path = BENCHES / f"{bench}.sp"
    if not NAME.match(bench) or not path.is_file():
        raise CowgmError(f"there is no bench '{bench}'; the benches are {', '.join(bench_names())}")
    deck = path.read_text()
    return deck, figures_of(deck, str(path))


def read_bias(text, corner):
    """ibias in A and fc_pred in Hz from what cowgm bias printed at corner."""
    found = {}
    for line in text.splitlines():
        match = BIAS_LINE.match(line)
        if not match or match.group(1) not in {"corner", *BIAS_UNITS}:
            raise CowgmError(f"cowgm bias printed {line!r}, which is not one of its lines "
                             f"'corner = NAME' or 'NAME = VALUE UNIT'")
        name, value = match.groups()
        if name in found:
            raise CowgmError(f"cowgm bias printed {name} twice")
        found[name] = value
    missing = [name for name in ("corner", *BIAS_UNITS) if name not in found]
    if missing:
        raise CowgmError(f"cowgm bias printed no {', '.join(missing)}")
    if found["corner"] != corner.name:
        raise CowgmError(f"cowgm bias answered for corner {found['corner']}, not {corner.name}")

    values = {}
    for name, unit in BIAS_UNITS.items():
        match = QUANTITY.match(found[name])
        if not match:
            raise CowgmError(f"cowgm bias printed '{name} = {found[name]}', not a number, one space "
                             f"and the unit {unit}")
        if match.group(2) != unit:
            raise CowgmError(f"cowgm bias printed {name} in {match.group(2)}, not {unit}")
        value = float(match.group(1))
        if not math.isfinite(value) or value <= 0:
            raise CowgmError(f"cowgm bias printed {name} = {found[name]}, which is not positive")
        values[name] = value
    return values["ibias"], values["fc_pred"]


def ask_bias(sizing, corner):
    """cowgm bias's answer for a sizing at a corner: the text it printed, ibias in A and fc_pred in Hz."""
    command = ["bias", "--process", corner.process, "--temp", str(corner.temp), "--vdd", str(corner.vdd),
               "--res", corner.res, "--cap", corner.cap, "--sizing", str(sizing)]
    printed, complaint = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(complaint):
        try:
            status = cli.main(command)
        except SystemExit as stop:
            status = stop.code
    if status != 0:
        said = complaint.getvalue().strip().splitlines()
        raise CowgmError(said[-1] if said else f"cowgm bias exited {status}")
    return (printed.getvalue(), *read_bias(printed.getvalue(), corner))


def six_digits(value):
    return float(f"{value:.6g}")


def points_of(targets):
    """The block's test points in Hz, V and s, as {.param name: value}."""
    fc = targets.fc
    start, stop = AC_START_PER_FC * fc, AC_STOP_PER_FC * fc
    tone = targets.thd_frequency
    if not start <= tone <= stop:
        raise CowgmError(f"the THD tone of {tone:g} Hz from {sizes.shown(targets.source)} lies outside the "
                         f"ac sweep of {start:g} Hz to {stop:g} Hz (fc/1000 to 100 fc)")

    # The decks hand these to ngspice commands as $&name, which keeps six digits. The fundamental
    # is rounded to six digits and the tone set to exactly five of it, to keep the tone on the
    # fourier grid. The step is in us, since the thd deck writes it with the suffix u.
    fundamental = six_digits(tone / TONE_PER_FUNDAMENTAL)
    tone = TONE_PER_FUNDAMENTAL * fundamental
    return {"fc": fc, "ac_start": start, "ac_stop": stop, "gain_reference": targets.reference,
            "thd_amplitude": targets.thd_amplitude, "thd_tone": tone, "thd_fundamental": fundamental,
            "thd_step_us": six_digits(1e6 / (STEPS_PER_PERIOD * tone)), "thd_stop": six_digits(PERIODS / tone),
            "noise_start": targets.noise_band[0], "noise_stop": targets.noise_band[1]}


def block_texts(sizing, block, targets):
    """points.spice with the block's test points and dut.spice with the subcircuit dut around it."""
    points = points_of(targets)
    lines = [f"* generated by benches/run: test points of {block} from {sizes.shown(targets.source)}, do not edit"]
    lines += [f".param {name}={value!r}" for name, value in points.items()]
    dut = (f"* generated by benches/run: the block under test, {block} of {sizes.shown(sizing)}, do not edit\n"
           f".subckt dut vdd vss vin vout ibias\n"
           f"xblock vdd vss vin vout ibias {block}\n"
           f".ends\n")
    return {"points.spice": "\n".join(lines) + "\n", "dut.spice": dut}


def number(value, name):
    try:
        return float(value)
    except ValueError:
        raise CowgmError(f"{name} must be a number, not {value!r}") from None


# signoff's form

def settings(environment):
    """signoff's run folder, header, netlist and corner, from its SIGNOFF_ variables."""
    values = {}
    for key in ("DIR", "HEADER", "NETLIST", *CORNER):
        value = environment.get(f"SIGNOFF_{key}", "")
        if not value:
            raise CowgmError(f"SIGNOFF_{key} is not set; benches/run is started by signoff, "
                             f"or by a designer with --sizing")
        values[key] = value
    for key in ("HEADER", "NETLIST"):
        if not Path(values[key]).is_file():
            raise CowgmError(f"SIGNOFF_{key} names {values[key]}, which does not exist")
    return values


def committed_sizing(cell):
    """design/CELL/sizing.json, which must size the block CELL, and what it holds."""
    if not NAME.match(cell):
        raise CowgmError(f"--cell {cell!r} is not a cell name of lower-case letters, digits and underscores")
    sizing = DESIGNS / cell / "sizing.json"
    if not sizing.is_file():
        raise CowgmError(f"cell {cell} has no committed sizing {sizes.shown(sizing)}")
    loaded = sizes.load(sizing)
    if loaded.names["gmc_lpf"] != cell:
        raise CowgmError(f"{sizes.shown(sizing)} sizes the block {loaded.names['gmc_lpf']}, not {cell}")
    return sizing, loaded


def signoff_plan(environment, cell):
    sizing, loaded = committed_sizing(cell)
    values = settings(environment)
    corner = Corner(values["PROCESS"], number(values["TEMP"], "SIGNOFF_TEMP"),
                    number(values["VDD"], "SIGNOFF_VDD"), values["RES"], values["CAP"])
    _, targets = size.read_sizing(sizing)
    return Plan(Path(values["DIR"]), sizing, loaded.kit, cell, corner,
                copies={"header.spice": Path(values["HEADER"]), "cells.spice": Path(values["NETLIST"])},
                texts=block_texts(sizing, cell, targets))


# a designer's form

def chosen_corner(args, targets):
    """The corner of --corner, or of --process, --temp and --vdd."""
    single = (args.process, args.temp, args.vdd)
    if args.corner is not None:
        if any(value is not None for value in (*single, args.res, args.cap)):
            raise CowgmError("give --corner, or --process, --temp and --vdd, not both")
        if args.corner not in targets.labels:
            raise CowgmError(f"corner '{args.corner}' is not in {sizes.shown(targets.source)}; "
                             f"its corners are {', '.join(targets.labels)}")
        return targets.corners[targets.labels.index(args.corner)]
    if any(value is None for value in single):
        raise CowgmError("name the corner: --corner LABEL, or --process, --temp and --vdd "
                         "(with --res and --cap for a passive corner)")
    return Corner(args.process, args.temp, args.vdd, args.res or "typ", args.cap or "typ")


def default_runs(sizing):
    """Beside the sizing, unless it lies in the project outside build/ (a committed sizing),
    whose runs go to the project's build/benches."""
    root = project_root(sizing)
    if root is not None:
        try:
            sizing.resolve().relative_to(root / "build")
        except ValueError:
            return root / "build" / "benches"
    return sizing.parent / "benches"


def designer_plan(args, bench, caller):
    sizing = caller / args.sizing
    if args.out is not None and (caller / args.out).exists() and not (caller / args.out).is_dir():
        raise CowgmError(f"--out {args.out} is a file, not a folder")
    loaded = sizes.load(sizing)
    _, targets = size.read_sizing(sizing)
    corner = chosen_corner(args, targets)
    block = loaded.names["gmc_lpf"]
    texts = block_texts(sizing, block, targets)

    parent = caller / args.out if args.out is not None else default_runs(sizing)
    folder = parent / f"{bench}_{corner.name}"
    if folder.exists() and not folder.is_dir():
        raise CowgmError(f"run folder {folder} is a file, not a folder")

    # Each text is made before anything is written, so a refused run leaves no files.
    header = corner.header(loaded.kit) + f"\n.param vdd={corner.vdd:g}\n"
    cells = netlist.netlist(loaded)
    return Plan(folder, sizing, loaded.kit, block, corner,
                texts={**texts, "header.spice": header, "cells.spice": cells})


def place(source, target):
    if not target.exists() or not target.samefile(source):
        shutil.copyfile(source, target)


def run(bench, deck, names, plan):
    """The figures of one bench at the plan's corner, as {name: value}."""
    text, ibias, fc_pred = ask_bias(plan.sizing, plan.corner)

    # The decks include the .spice files of their run folder, so that ngspice started on a
    # deck in a folder that a run left repeats that run.
    folder = plan.folder
    folder.mkdir(parents=True, exist_ok=True)
    texts = {"bias.txt": text,
             "bias.spice": f"* generated by benches/run: bias of {plan.block} from cowgm bias, "
                           f"{text.splitlines()[0]}\n"
                           f".param ibias={ibias!r} fc_pred={fc_pred!r}\n",
             **plan.texts}
    write_files({folder / name: words for name, words in texts.items()})
    for name, source in plan.copies.items():
        place(source, folder / name)

    output = spice.run(deck, folder, plan.kit, name=bench)
    return spice.printed(output, names, f"bench {bench} in {folder}")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"benches/run: {message}", file=sys.stderr)
        sys.exit(2)


def arguments(argv):
    parser = Parser(prog="benches/run", description="Run one bench of a gmc_lpf or ptat_bias block at one corner.")
    parser.add_argument("bench", help="a deck benches/BENCH.sp: " + ", ".join(bench_names())
                                      + "; for a ptat_bias block: " + ", ".join(bench_bias.BENCHES))
    parser.add_argument("--cell", help=f"for signoff, the block whose committed sizing design/CELL/sizing.json "
                                       f"is run (default {DEFAULT_CELL})")
    parser.add_argument("--sizing", help="a designer's sizing file; without it the SIGNOFF_ variables name the run")
    parser.add_argument("--corner", help="a corner label of the sizing's design file, such as tt, ss, ff or ff_hot")
    parser.add_argument("--process", help="tt, ss, ff, sf or fs, in place of --corner")
    parser.add_argument("--temp", type=float, help="temperature in C")
    parser.add_argument("--vdd", type=float, help="supply in V")
    parser.add_argument("--res", help="typ, low or high (default typ)")
    parser.add_argument("--cap", help="typ, low or high (default typ)")
    parser.add_argument("--out", help="folder of the run folders (default: benches/ beside the sizing)")
    args = parser.parse_args(argv)
    options = [args.corner, args.process, args.temp, args.vdd, args.res, args.cap, args.out]
    if args.sizing is None and any(value is not None for value in options):
        parser.error("--corner, --process, --temp, --vdd, --res, --cap and --out go with --sizing")
    if args.sizing is not None and args.cell is not None:
        parser.error("give --cell for signoff's run of a committed sizing, or --sizing, not both")
    return args


def filter_bench(args, caller):
    if args.sizing is not None and ptat.sizing_block(caller / args.sizing) == "ptat_bias":
        raise CowgmError(f"{args.sizing} sizes a ptat_bias block, whose benches run for signoff only "
                         f"(--cell CELL on its committed sizing)")
    deck, names = deck_of(args.bench)
    if args.sizing is None:
        plan = signoff_plan(os.environ, args.cell or DEFAULT_CELL)
    else:
        plan = designer_plan(args, args.bench, caller)
    return run(args.bench, deck, names, plan)


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)

    # A designer's paths are taken from the folder the command was given in, signoff's from
    # the repository.
    caller = Path.cwd()
    os.chdir(ROOT)
    try:
        # a stopped run ends its ngspice first
        with spice.signals_raise():
            cell = args.cell or DEFAULT_CELL
            if args.sizing is None and bench_bias.serves(cell):
                figures = bench_bias.run(args.bench, cell, settings(os.environ))
            else:
                figures = filter_bench(args, caller)
    except CowgmError as error:
        print(f"benches/run {args.bench}: {error}", file=sys.stderr)
        return 1
    except spice.Interrupted as interrupt:
        print(f"benches/run {args.bench}: {interrupt}", file=sys.stderr)
        return 128 + interrupt.signum
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
