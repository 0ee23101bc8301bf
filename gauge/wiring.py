"""Wiring capacitance of named nets in an extracted netlist: the sum of the capacitors on each net, and the
largest couplings, for the lim_amp page (what extraction added to the chain's nodes).

    python -m gauge.wiring NETLIST NET [NET ...]     prints "NET total_ff = ..." and the three largest parts
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


class WiringError(ValueError):
    pass


def value_f(text: str) -> float:
    """A capacitor's value in F: a number, or one with the prefix f, p, n or a."""
    t = text.lower()
    if t.endswith("ff"):         # 3ff: femtofarad spelt out
        t = t[:-1]
    try:
        if t and t[-1] in UNITS:
            return float(t[:-1]) * UNITS[t[-1]]
        return float(t)
    except ValueError:
        raise WiringError(f"not a capacitance: {text!r}") from None


def capacitors(text: str) -> list[tuple[str, str, float]]:
    """(net, net, F) of every C line, continuation lines joined; a C line that cannot be read fails."""
    lines, found = [], []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise WiringError(f"capacitor line not understood: {line!r}")
        found.append((words[1], words[2], value_f(words[3])))
    return found


def wiring(text: str, nets: list[str]) -> dict[str, tuple[float, list[tuple[str, float]]]]:
    """For each net: its total capacitance in fF and its parts to other nets, largest first. Net names are
    compared without case (Magic keeps a port's case, ngspice folds all). A net on no capacitor fails."""
    caps = capacitors(text)
    if not caps:
        raise WiringError("the netlist has no capacitor")
    out = {}
    for net in nets:
        parts: dict[str, float] = defaultdict(float)
        for a, b, c in caps:
            if a.lower() == net.lower() and b.lower() != net.lower():
                parts[b] += c * 1e15
            elif b.lower() == net.lower() and a.lower() != net.lower():
                parts[a] += c * 1e15
        if not parts:
            raise WiringError(f"no capacitor on net {net}")
        out[net] = (sum(parts.values()), sorted(parts.items(), key=lambda kv: (-kv[1], kv[0])))
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gauge.wiring")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        found = wiring(args.netlist.read_text(), args.nets)
    except (OSError, WiringError) as error:
        print(f"gauge.wiring: {error}", file=sys.stderr)
        return 1
    for net, (total, parts) in found.items():
        largest = ", ".join(f"{other} {ff:.2f}" for other, ff in parts[:3])
        print(f"{net} total_ff = {total:.2f}  (largest: {largest})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
