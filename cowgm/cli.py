"""The cowgm command."""

import argparse
import sys

from cowgm import CowgmError


def _fit(args):
    from cowgm import corner, fit
    single = (args.process, args.temp, args.vdd)
    chosen = [bool(args.limits), bool(args.design), any(value is not None for value in single)]
    if sum(chosen) > 1:
        raise CowgmError("give one of --limits, --design or one corner's --process, --temp and --vdd")
    if args.limits:
        corners = corner.from_limits(args.limits)
    elif args.design:
        from cowgm import size
        corners = size.load_targets(args.design).corners
    elif all(value is not None for value in single):
        corners = [corner.Corner(args.process, args.temp, args.vdd, args.res, args.cap)]
    else:
        raise CowgmError("name the corners: --limits FILE, --design FILE, or --process, --temp and --vdd "
                         "(with --res and --cap for a passive corner)")
    if args.jobs is not None and args.jobs < 1:
        raise CowgmError(f"--jobs must be 1 or more, not {args.jobs}")
    for path in fit.fit(corners, args.kit, args.out, args.runs, args.jobs):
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
    print(f"{model_card.corner_name} {args.device} W {w:g} L {l:g} um, Ids {ids:.4g} A, Vsb {vsb:g} V")
    for name, value, unit in figures:
        print(f"  {name:6} {value:>12} {unit}")


def _size(args):
    from cowgm import size
    targets = size.load_targets(args.design, fc=args.fc, q=args.q, noise_uvrms=args.noise)
    result = size.size(targets, log=print if args.verbose else None)
    print(size.report(result, targets))
    for path in size.write(result, targets, args.out):
        print(f"wrote {path}")


def _bias(args):
    from cowgm import corner, size
    point = corner.Corner(args.process, args.temp, args.vdd, args.res, args.cap)
    ibias, tail, fc, fc_schematic = size.bias_at(args.sizing, point, args.models)
    print(f"corner = {point.name}")
    print(f"ibias = {ibias:.4g}")
    print(f"tail = {tail:.4g}")
    print(f"fc_pred = {fc:.6g}")
    print(f"fc_pred_schematic = {fc_schematic:.6g}")


def _layout(args):
    from cowgm import layout, sizes
    for gds in layout.build(sizes.load(args.sizing), args.build).values():
        print(f"wrote {gds}")


def _netlist(args):
    from cowgm import netlist, sizes
    print(f"wrote {netlist.write(sizes.load(args.sizing), args.out)}")


def _schematic(args):
    from cowgm import schematic, sizes
    for path in schematic.write(sizes.load(args.sizing), args.out):
        print(f"wrote {path}")


def _unitcap(args):
    from cowgm import extraction
    print(extraction.report(*extraction.measure(args.design, args.build)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cowgm", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("fit", help="fit model cards of the kit's devices to ngspice")
    command.add_argument("--limits", help="fit every corner of a limits file, such as signoff/gmc_lpf.limits.toml")
    command.add_argument("--design", help="fit every sizing corner of a design file, such as design/gmc_lpf.toml")
    command.add_argument("--process", help="one corner: tt, ss, ff, sf or fs")
    command.add_argument("--temp", type=float, help="one corner: temperature in C")
    command.add_argument("--vdd", type=float, help="one corner: supply in V")
    command.add_argument("--res", default="typ", help="one corner: typ, low or high (default typ)")
    command.add_argument("--cap", default="typ", help="one corner: typ, low or high (default typ)")
    command.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT (default sky130A)")
    command.add_argument("--out", default="build/models", help="folder of the cards (default build/models)")
    command.add_argument("--runs", default="build/fit", help="folder of the ngspice runs (default build/fit)")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one a core)")
    command.set_defaults(run=_fit)

    command = commands.add_parser("card", help="print a device's figures from a model card")
    command.add_argument("card", help="model card, such as build/models/tt_27C_1v80_res-typ_cap-typ.json")
    command.add_argument("device", choices=("nfet", "pfet"))
    command.add_argument("--w", type=float, required=True, help="width in um")
    command.add_argument("--l", type=float, required=True, help="length in um")
    command.add_argument("--ids", type=float, required=True, help="drain current in A")
    command.add_argument("--vsb", type=float, default=0.0, help="source-bulk voltage in V (default 0)")
    command.set_defaults(run=_card)

    command = commands.add_parser("size", help="size gmc_lpf for a cutoff, Q and noise budget")
    command.add_argument("design", nargs="?", default="design/gmc_lpf.toml",
                         help="design file (default design/gmc_lpf.toml)")
    command.add_argument("--fc", type=float, help="cutoff in Hz, in place of the design file's")
    command.add_argument("--q", type=float, help="Q, in place of the design file's")
    command.add_argument("--noise", type=float, help="noise budget in uVrms, in place of the limit over its margin")
    command.add_argument("--out", default="design/gmc_lpf", help="folder of sizing.json and prediction.json")
    command.add_argument("--verbose", action="store_true", help="print every unit count tried")
    command.set_defaults(run=_size)

    command = commands.add_parser("bias", help="print the bias current and predicted fc at one corner")
    command.add_argument("--process", required=True, help="tt, ss, ff, sf or fs")
    command.add_argument("--temp", type=float, required=True, help="temperature in C")
    command.add_argument("--vdd", type=float, required=True, help="supply in V")
    command.add_argument("--res", default="typ", help="typ, low or high (default typ)")
    command.add_argument("--cap", default="typ", help="typ, low or high (default typ)")
    command.add_argument("--sizing", default="design/gmc_lpf/sizing.json", help="sizing file")
    command.add_argument("--models", help="folder of the model cards (default: the design file's)")
    command.set_defaults(run=_bias)

    command = commands.add_parser("layout", help="draw gmc_ota and gmc_lpf: devices in Magic, placed and wired in klayout.db")
    command.add_argument("sizing", help="sizing file, such as design/gmc_lpf/sizing.json")
    command.add_argument("--build", default="build", help="build folder (default: build)")
    command.set_defaults(run=_layout)

    command = commands.add_parser("netlist", help="write the SPICE netlist of gmc_lpf and gmc_ota")
    command.add_argument("sizing", help="sizing file, such as design/gmc_lpf/sizing.json")
    command.add_argument("--out", default="netlist/gmc_lpf.spice",
                         help="netlist file (default: netlist/gmc_lpf.spice)")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("schematic", help="write the xschem schematics and symbols of gmc_ota and gmc_lpf")
    command.add_argument("sizing", help="sizing file, such as design/gmc_lpf/sizing.json")
    command.add_argument("--out", default="xschem", help="folder for .sch and .sym (default: xschem)")
    command.set_defaults(run=_schematic)

    command = commands.add_parser("unitcap", help="extract a small MIM array in Magic and print the capacitance "
                                  "each unit adds beside its device")
    command.add_argument("design", nargs="?", default="design/gmc_lpf.toml",
                         help="design file (default design/gmc_lpf.toml)")
    command.add_argument("--build", default="build", help="build folder, worked in at FOLDER/unitcap (default: build)")
    command.set_defaults(run=_unitcap)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except CowgmError as error:
        print(f"cowgm {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
