"""gauge command line: netlists and layout scripts of the sized cells."""

import argparse
import sys
from pathlib import Path

from gauge import kit, netlist
from gauge.tables import TableError
from gauge.design import lim_amp, stage

CELLS = {
    "lim_stage": (stage.lim_stage_sizing, "lim_stage.spice.j2"),
    "s1_stage": (lim_amp.s1_sizing, "s1_stage.spice.j2"),
    "offset_loop": (lim_amp.loop_sizing, "offset_loop.spice.j2"),
    "lim_bias": (lim_amp.bias_sizing, "lim_bias.spice.j2"),
    "lim_amp": (lim_amp.lim_amp_sizing, "lim_amp.spice.j2"),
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
    commands.add_parser("predict", help="lim_amp's predicted figures at every corner")
    sub = commands.add_parser("proof", help="sizings predicted against ngspice")
    sub.add_argument("--tables", type=Path, default=Path("build/tables"))
    sub.add_argument("--runs", type=Path, default=Path("build/proof"))
    sub = commands.add_parser("tables")
    sub.add_argument("--corners", nargs="*", help="corner names; default every corner of the limits")
    sub.add_argument("--limits", type=Path, default=Path("signoff/lim_amp.limits.toml"))
    sub.add_argument("--out", type=Path, default=Path("build/tables"))
    args = parser.parse_args(argv)

    if args.command == "tables":
        return tables_command(args)
    if args.command == "predict":
        from gauge import chain
        return chain.main([])
    if args.command == "proof":
        from gauge import proof
        return proof.main(["--tables", str(args.tables), "--runs", str(args.runs)])

    try:
        sizing = sizing_of(args.cell)
        if args.command == "netlist":
            netlist.write(CELLS[args.cell][1], sizing, f"gauge netlist {args.cell}", args.out)
        else:
            from gauge.layout import writer
            writer.write(args.cell, sizing, f"gauge layout {args.cell}", args.out)
    except (kit.KitError, kit.SizeError, TableError) as error:
        print(f"gauge: {error}", file=sys.stderr)
        return 1
    return 0


def tables_command(args) -> int:
    from gauge import spice, tables

    try:
        corners = kit.corners(args.limits)
        if args.corners:
            unknown = set(args.corners) - {c.name for c in corners}
            if unknown:
                raise kit.KitError(f"no corner {', '.join(sorted(unknown))} in {args.limits}")
            corners = [c for c in corners if c.name in args.corners]
        args.out.mkdir(parents=True, exist_ok=True)
        tables.build(corners, args.out)
    except (kit.KitError, kit.SizeError, spice.SpiceError, tables.TableError) as error:
        print(f"gauge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
