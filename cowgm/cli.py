"""The cowgm command."""

import argparse
import os
import signal
import sys
from pathlib import Path

from cowgm import CowgmError

Q_HELP = "Q, in place of the design file's; the sizer takes 0.5 to 5, and inside 20,000 um2 it reaches about 4.2"
FC_HELP = ("cutoff in Hz, in place of the design file's; the committed cards and the 20,000 um2 area hold "
           "about 10 Hz to 10 kHz at Q 0.707")
NOISE_HELP = ("output noise budget in uVrms, in place of the noise row over its margin (115.4 uVrms for gmc_lpf); "
              "at 1 kHz the lowest reachable inside the area is about 56 uVrms")


def _stderr(quiet, command):
    if quiet:
        return None
    return lambda text: print(f"cowgm {command}: {text}", file=sys.stderr, flush=True)


# Outputs are checked before any work, so a bad one costs nothing

def writable_folder(value, option):
    """The folder that option names, refused when it is a file or cannot be made."""
    path = Path(value)
    if path.exists() and not path.is_dir():
        raise CowgmError(f"{option} {value} is a file, not a folder")
    ancestor = path
    while not ancestor.exists():
        ancestor = ancestor.parent
    if not ancestor.is_dir():
        raise CowgmError(f"{option} {value} cannot be made, because {ancestor} is a file")
    if not os.access(ancestor, os.W_OK | os.X_OK):
        raise CowgmError(f"{option} {value} cannot be written, because {ancestor} is not writable")
    return path


def writable_file(value, option):
    path = Path(value)
    if path.is_dir():
        raise CowgmError(f"{option} {value} is a folder, not a file")
    writable_folder(path.parent, f"{option}'s folder")
    return path


def _fit(args):
    from cowgm import corner, fit
    single = (args.process, args.temp, args.vdd)
    chosen = [bool(args.limits), bool(args.design), any(value is not None for value in single)]
    if sum(chosen) > 1:
        raise CowgmError("give one of --limits, --design or one corner's --process, --temp and --vdd")
    if args.limits:
        corners = corner.from_limits(args.limits)
    elif args.design:
        from cowgm.size import filter as size
        corners = size.load_targets(args.design).corners
    elif all(value is not None for value in single):
        corners = [corner.Corner(args.process, args.temp, args.vdd, args.res, args.cap)]
    else:
        raise CowgmError("name the corners: --limits FILE, --design FILE, or --process, --temp and --vdd "
                         "(with --res and --cap for a passive corner)")
    if args.jobs is not None and args.jobs < 1:
        raise CowgmError(f"--jobs must be 1 or more, not {args.jobs}")
    writable_folder(args.out, "--out")
    writable_folder(args.runs, "--runs")
    tell = _stderr(args.quiet, "fit")
    progress = None if tell is None else (
        lambda done, total, what: tell(f"{done} of {total} decks done ({what})"))
    for path in fit.fit(corners, args.kit, args.out, args.runs, args.jobs, progress=progress):
        print(f"wrote {path}")


def _card(args):
    from cowgm import card
    model_card = card.load(args.card)
    device = model_card.device(args.device)
    w, l, ids, vsb = args.w, args.l, args.ids, args.vsb
    figures = [
        ("kappa", f"{device.kappa(w, l, ids, vsb):.4f}", ""),
        ("I0", f"{device.i0(w, l, ids, vsb):.4g}", "A per square"),
        ("V0", f"{device.v0(w, l, ids, vsb):.4g}", f"V at Vds {device.vds:g} V"),
        ("Vgs", f"{device.vgs(w, l, ids, vsb):.4f}", "V"),
        ("gm", f"{device.gm(w, l, ids, vsb):.4g}", "S"),
        ("gds", f"{device.gds(w, l, ids, vsb):.4g}", "S"),
        ("Cgg", f"{device.cgg(w, l, ids, vsb):.4g}", "F"),
        ("Cgd", f"{device.cgd(w, l, ids, vsb):.4g}", "F"),
        ("Cdg", f"{device.cdg(w, l, ids, vsb):.4g}", "F"),
        ("Cdb", f"{device.drain_junction(w, device.vds):.4g}", f"F at {device.vds:g} V reverse"),
    ]
    print(f"{model_card.corner_name} {args.device} W {w:g} um L {l:g} um, Ids {ids:.4g} A, Vsb {vsb:g} V")
    for name, value, unit in figures:
        print(f"  {name:6} {value:>12} {unit}")


def _size(args):
    from cowgm.size import bias, block_of, filter as size
    writable_folder(args.out, "--out")
    if block_of(args.design) == "ptat_bias":
        if args.fc is not None or args.q is not None or args.noise is not None:
            raise CowgmError(f"{args.design} sizes a ptat_bias, which takes no --fc, --q or --noise")
        targets = bias.load_targets(args.design)
        result = bias.size(targets)
        print(bias.report(result, targets))
        for path in bias.write(result, targets, args.out):
            print(f"wrote {path}")
        return
    targets = size.load_targets(args.design, fc=args.fc, q=args.q, noise_uvrms=args.noise)
    result = size.size(targets, log=print if args.verbose else None, progress=_stderr(args.quiet, "size"))
    print(size.report(result, targets))
    for path in size.write(result, targets, args.out):
        print(f"wrote {path}")


def _bias(args):
    from cowgm import corner
    from cowgm.size import filter as size
    point = corner.Corner(args.process, args.temp, args.vdd, args.res, args.cap)
    ibias, tail, fc, fc_schematic = size.bias_at(args.sizing, point, args.models)
    print(f"corner = {point.name}")
    print(f"ibias = {ibias:.4g} A")
    print(f"tail = {tail:.4g} A")
    print(f"fc_pred = {fc:.6g} Hz")
    print(f"fc_pred_schematic = {fc_schematic:.6g} Hz")


def _layout(args):
    from cowgm import bias_netlist, layout, ptat, sizes
    writable_folder(args.build, "--build")
    if ptat.sizing_block(args.sizing) == "ptat_bias":
        from cowgm.layout.bias import build_bias
        print(f"wrote {build_bias(ptat.load(args.sizing), args.build)}")
        return
    for gds in layout.build(sizes.load(args.sizing), args.build).values():
        print(f"wrote {gds}")


def _netlist(args):
    from cowgm import bias_netlist, netlist, ptat, sizes
    if ptat.sizing_block(args.sizing) == "ptat_bias":
        sizing = ptat.load(args.sizing)
        out = writable_file(args.out or f"build/netlist/{sizing.cell}.spice", "--out")
        print(f"wrote {bias_netlist.write(sizing, out)}")
        return
    out = writable_file(args.out or "build/netlist/gmc_lpf.spice", "--out")
    print(f"wrote {netlist.write(sizes.load(args.sizing), out)}")


def _schematic(args):
    from cowgm import bias_netlist, bias_schematic, ptat, schematic, sizes
    writable_folder(args.out, "--out")
    if ptat.sizing_block(args.sizing) == "ptat_bias":
        paths = bias_schematic.write(ptat.load(args.sizing), args.out)
    else:
        paths = schematic.write(sizes.load(args.sizing), args.out)
    for path in paths:
        print(f"wrote {path}")


def _unitcap(args):
    from cowgm import extraction
    writable_folder(args.build, "--build")
    print(extraction.report(*extraction.measure(args.design, args.build)))


def _datasheet(args):
    from cowgm import datasheet
    writable_folder(args.out, "--out")
    config = Path(args.config or f"signoff/{args.cell}.toml")
    run = Path(args.run_folder or f"build/signoff/{args.cell}")
    root = datasheet.root_of(config)
    commit = datasheet.commit_of(root, run)
    for path in datasheet.write(root, args.cell, config, run, commit, args.out):
        print(f"wrote {path}")


class _Help(argparse.HelpFormatter):
    """Help that gives each option's default, where it has one."""

    def _get_help_string(self, action):
        if action.default in (None, False, argparse.SUPPRESS) or not action.help:
            return action.help
        return action.help + " (default: %(default)s)"


def _parser():
    parser = argparse.ArgumentParser(
        prog="cowgm", description="Sizes subthreshold gm-C filters on sky130A and draws them. The kit is "
        "read from PDK_ROOT, or from /opt/pdk when PDK_ROOT is unset.")
    commands = parser.add_subparsers(dest="command", required=True)

    def add(name, run, help_text):
        command = commands.add_parser(name, help=help_text, description=help_text,
                                      formatter_class=_Help)
        command.set_defaults(run=run)
        return command

    command = add("fit", _fit, "fit model cards of the kit's devices to ngspice")
    command.add_argument("--limits", help="fit every corner of a limits file, such as signoff/gmc_lpf.limits.toml")
    command.add_argument("--design", help="fit every sizing corner of a design file, such as design/gmc_lpf.toml")
    command.add_argument("--process", help="one corner: tt, ss, ff, sf or fs")
    command.add_argument("--temp", type=float, help="one corner: temperature in C, -55 to 150")
    command.add_argument("--vdd", type=float, help="one corner: supply in V, 0.5 to 2.2")
    command.add_argument("--res", default="typ", help="one corner: typ, low or high")
    command.add_argument("--cap", default="typ", help="one corner: typ, low or high")
    command.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT")
    command.add_argument("--out", default="build/models", help="folder of the cards")
    command.add_argument("--runs", default="build/fit", help="folder of the ngspice runs")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one a core)")
    command.add_argument("--quiet", action="store_true", help="print no progress on stderr")

    command = add("card", _card, "print a device's figures from a model card")
    command.add_argument("card", help="model card, such as build/models/tt_27C_1v80_res-typ_cap-typ.json")
    command.add_argument("device", choices=("nfet", "pfet"), help="device type")
    command.add_argument("--w", type=float, required=True, help="width in um")
    command.add_argument("--l", type=float, required=True, help="length in um, 0.5 to 8")
    command.add_argument("--ids", type=float, required=True, help="drain current in A")
    command.add_argument("--vsb", type=float, default=0.0, help="source-bulk voltage in V, 0 to 0.8")

    command = add("size", _size, "size gmc_lpf for a cutoff, Q and noise budget")
    command.add_argument("design", nargs="?", default="design/gmc_lpf.toml", help="design file")
    command.add_argument("--fc", type=float, help=FC_HELP)
    command.add_argument("--q", type=float, help=Q_HELP)
    command.add_argument("--noise", type=float, help=NOISE_HELP)
    command.add_argument("--out", default="build/sizing",
                         help="folder of sizing.json, prediction.json and search.svg; the committed sizing "
                              "is written only when named, as design/gmc_lpf")
    command.add_argument("--verbose", action="store_true", help="print every unit count tried")
    command.add_argument("--quiet", action="store_true", help="print no progress on stderr")

    command = add("bias", _bias, "print the bias current and predicted fc at one corner")
    command.add_argument("--process", required=True, help="tt, ss, ff, sf or fs")
    command.add_argument("--temp", type=float, required=True, help="temperature in C")
    command.add_argument("--vdd", type=float, required=True, help="supply in V")
    command.add_argument("--res", default="typ", help="typ, low or high")
    command.add_argument("--cap", default="typ", help="typ, low or high")
    command.add_argument("--sizing", default="design/gmc_lpf/sizing.json", help="sizing file")
    command.add_argument("--models", help="folder of the model cards (default: the design file's)")

    command = add("layout", _layout, "draw gmc_ota and gmc_lpf, or ptat_bias: devices in Magic, placed and wired "
                                      "in klayout.db")
    command.add_argument("sizing", help="sizing file, such as design/gmc_lpf/sizing.json")
    command.add_argument("--build", default="build", help="build folder; the GDS go to BUILD/gds")

    command = add("netlist", _netlist, "write the SPICE netlist of a filter and its OTA, or of ptat_bias")
    command.add_argument("sizing", help="sizing file, such as design/gmc_lpf/sizing.json")
    command.add_argument("--out",
                         help="netlist file (default: build/netlist/gmc_lpf.spice for a filter, "
                              "build/netlist/CELL.spice for ptat_bias); the committed netlist is written "
                              "only when named, as netlist/gmc_lpf.spice")

    command = add("schematic", _schematic, "write the xschem schematics and symbols of a filter and its OTA, "
                  "or of ptat_bias")
    command.add_argument("sizing", help="sizing file, such as design/gmc_lpf/sizing.json")
    command.add_argument("--out", default="build/xschem",
                         help="folder for .sch and .sym; the committed schematics are written only when "
                              "named, as xschem")

    command = add("unitcap", _unitcap, "extract a small MIM array in Magic and print the capacitance each unit "
                  "adds beside its device")
    command.add_argument("design", nargs="?", default="design/gmc_lpf.toml", help="design file")
    command.add_argument("--build", default="build", help="build folder, worked in at BUILD/unitcap")

    command = add("datasheet", _datasheet, "write a block's datasheet and its plots from the newest signoff run "
                  "of its configuration")
    command.add_argument("cell", help="the block, such as gmc_lpf")
    command.add_argument("--config", help="signoff configuration (default: signoff/CELL.toml)")
    command.add_argument("--run", dest="run_folder", metavar="RUN", help="signoff's run folder of the configuration (default: build/signoff/CELL)")
    command.add_argument("--out", default="doc", help="folder of CELL_datasheet.rst and its plots in CELL_datasheet/")
    return parser


def main(argv=None):
    from cowgm import spice
    args = _parser().parse_args(argv)
    try:
        with spice.signals_raise():
            args.run(args)
    except CowgmError as error:
        print(f"cowgm {args.command}: {error}", file=sys.stderr)
        return 1
    except spice.Interrupted as interrupt:
        print(f"cowgm {args.command}: {interrupt}", file=sys.stderr)
        return 128 + interrupt.signum
    except KeyboardInterrupt:
        print(f"cowgm {args.command}: stopped by SIGINT", file=sys.stderr)
        return 128 + signal.SIGINT
    return 0


if __name__ == "__main__":
    sys.exit(main())
