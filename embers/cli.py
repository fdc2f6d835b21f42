import argparse
import sys
from pathlib import Path

from embers import sizing


def write_tcl(args):
    text = sizing.tcl(sizing.read(args.sizing))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embers")
    commands = parser.add_subparsers(dest="command", required=True)

    tcl = commands.add_parser("tcl", help="write the sizes as a Tcl array for xschem and Magic")
    tcl.add_argument("sizing", nargs="?", default="design/sizing.toml")
    tcl.add_argument("-o", "--output", default="build/sizing.tcl")
    tcl.set_defaults(run=write_tcl)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except sizing.SizingError as error:
        print(f"embers: {error}", file=sys.stderr)
        return 1
    return 0
