"""The cowgm command."""

import argparse
import sys

from cowgm import CowgmError


def _layout(args):
    from cowgm import layout, sizes
    gds = layout.build(sizes.load(args.sizing), args.build)
    print(f"wrote {gds}")


def _schematic(args):
    from cowgm import schematic, sizes
    for path in schematic.write(sizes.load(args.sizing), args.out):
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cowgm", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("layout", help="draw a cell's devices in Magic and wire them in klayout.db")
    command.add_argument("sizing", help="sizing file, such as design/gmc_ota.toml")
    command.add_argument("--build", default="build", help="build folder (default: build)")
    command.set_defaults(run=_layout)

    command = commands.add_parser("schematic", help="write a cell's xschem schematic and symbol")
    command.add_argument("sizing", help="sizing file, such as design/gmc_ota.toml")
    command.add_argument("--out", default="xschem", help="folder for .sch and .sym (default: xschem)")
    command.set_defaults(run=_schematic)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except CowgmError as error:
        print(f"cowgm {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
