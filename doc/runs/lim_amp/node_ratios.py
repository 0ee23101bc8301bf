"""Leakage into the offset loop's nA nodes against their branch currents, from build/lim_amp_hand/leak_CORNER/run.log (ngspice op with diffusion).

usage: python node_ratios.py OUT CORNER ...   (OUT: run.py's output folder)
Which device terminals sit on a node is read from cells/offset_loop.spice and cells/lim_bias.spice.
A junction's current into its node: +ibd (ibs) for an nfet, -ibd (ibs) for a pfet (reverse bias gives i < 0);
GIDL (GISL) flows from an nfet's drain (source) to the substrate and into a pfet's from the n-well.
The branch is the largest |id| among the devices with a drain or source on the node.
"""

import re
import sys
from pathlib import Path

from gauge import spice
from gauge.design import lim_amp

ROOT = Path(__file__).resolve().parents[3]
# (cell, the path of its instance in lim_amp, the nodes to judge)
CELLS = (
    ("offset_loop", "xloop", None),     # None: every internal node on a MOS drain or source but SA, SB
    ("lim_bias", "xbias", ("VBL",)),
)
PORTS = {"VDD", "VSS"}
UA_NODES = {"SA", "SB"}                 # the feedback pair's sources carry its uA tails


def terminals(cell: str) -> dict:
    """{node: [(device, 'd' or 's', 'nfet' or 'pfet')]} for the MOS devices of a cell."""
    found = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        m = re.match(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet)_", line)
        if m:
            device, drain, _, source, _, kind = m.groups()
            found.setdefault(drain, []).append((device, "d", kind))
            found.setdefault(source, []).append((device, "s", kind))
    return found


def node_rows(values: dict) -> list:
    rows = []
    for cell, path, wanted in CELLS:
        found = terminals(cell)
        ports = re.search(rf"^\.subckt {cell} (.*)$", (ROOT / "cells" / f"{cell}.spice").read_text(), re.M).group(1).split()
        nodes = wanted or [n for n in found if n not in ports and n not in PORTS | UA_NODES]
        for node in nodes:
            into = gross = branch = 0.0
            for device, end, kind in found[node]:
                key = f"{path}.{device}"
                if f"{key}.id" not in values:
                    raise SystemExit(f"node_ratios: {key} is on {node} but the leak deck does not print it")
                junction = values[f"{key}.ib{end}"]
                gidl = abs(values[f"{key}.{'igidl' if end == 'd' else 'igisl'}"])
                sign = 1 if kind == "nfet" else -1
                into += sign * junction - sign * gidl
                gross += abs(junction) + gidl
                branch = max(branch, abs(values[f"{key}.id"]))
            rows.append((node, values.get(f"v.{node.lower()}", float("nan")), branch, into, gross))
    return rows


def main(out: Path, corners: list) -> None:
    k = lim_amp.loop_sizing().k
    for corner in corners:
        values = spice.read_log_values(out / f"leak_{corner}" / "run.log")
        rows = node_rows(values)
        print(f"{corner}: idd {values['idd_ua']:.3f} uA")
        print(f"  {'node':12} {'V':>6} {'branch nA':>9} {'net pA':>7} {'gross pA':>8} {'gross %':>7}")
        for node, volts, branch, into, gross in rows:
            print(f"  {node:12} {volts:6.3f} {branch * 1e9:9.3f} {into * 1e12:7.2f} {gross * 1e12:8.2f} "
                  f"{100 * gross / branch:7.2f}")
        worst = max(rows, key=lambda row: row[4] / row[2])
        print(f"  largest: {worst[0]}, {100 * worst[4] / worst[2]:.2f} % of its branch")
        # X's net leakage is a current the integrator must supply: an offset of I / gm_int at its input,
        # held at the output over the sense divider's k
        x_into = next(row[3] for row in rows if row[0] == "X")
        gm_int = values["xloop.xint_a.gm"]
        vos_uv = x_into / gm_int * 1e6
        print(f"  X: {x_into * 1e12:.2f} pA over gm_int {gm_int * 1e9:.2f} nS = {vos_uv:.1f} uV at the integrator's "
              f"input, {vos_uv / k / 1e3:.3f} mV at the output (k {k:.4f})")
        gates = {q: values[f"xloop.xfb_a.{q}"] for q in ("igs", "igd", "igb", "igidl", "igisl")}
        print("  feedback native (gate on X): " + ", ".join(f"{q} {v:g} A" for q, v in gates.items()))
        ratios = {name: values[f"xloop.xmirror_{name}0.id"] / values[f"xloop.xmirror_{ref}0.id"]
                  for name, ref in (("pc", "pa"), ("pd", "pb"), ("nb", "na"))}
        print(f"  mirror copies: PC/PA {ratios['pc']:.3f}, PD/PB {ratios['pd']:.3f}, ND/NA {ratios['nb']:.3f}; "
              f"the pfet diode stack on PA at VSG {values['v.vdd'] - values['v.pa']:.3f} V")


if __name__ == "__main__":
    main(Path(sys.argv[1]), sys.argv[2:])
