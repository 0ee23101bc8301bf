"""gauge command line: netlists and layout scripts of the sized cells."""

import argparse
import sys
from pathlib import Path

from gauge import kit, netlist
from gauge.design import stage

CELLS = {
    "lim_stage": (stage.hand_sizing, "lim_stage.spice.j2"),
}


def sizing_of(cell: str):
    if cell not in CELLS:
        raise SystemExit(f"gauge: unknown cell {cell!r}; known: {', '.join(CELLS)}")
    return CELLS[cell][0]()


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gauge")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("netlist", "layout"):
        sub = commands.add_parser(name)
        sub.add_argument("cell")
        sub.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        sizing = sizing_of(args.cell)
        if args.command == "netlist":
            netlist.write(CELLS[args.cell][1], sizing, f"gauge netlist {args.cell}", args.out)
        else:
            from gauge.layout import writer
            writer.write(args.cell, sizing, f"gauge layout {args.cell}", args.out)
    except (kit.KitError, kit.SizeError) as error:
        print(f"gauge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
