"""Exact reduction of an extracted netlist for long transients: parallel MOS fingers merged, tied dummies dropped.

Magic extracts every finger as its own device (lim_amp: 224 MOS, 46 of them dummies tied to one rail); ngspice's
time goes into evaluating them. Fingers on the same four nets with the same model, W and L are one device of
m = mult = N: ngspice's m multiplies the current and charges, and the kit's mismatch scales as 1/sqrt(l w mult),
the spread of N fingers' sum. Each merged device carries the fingers' mean ad, as, pd and ps, so that its
junctions' total area and perimeter are theirs. A MOS whose four terminals are one net, or a resistor whose ends
and body are one net, carries no current and loads only that net: with the rails held by ideal sources it changes
nothing. The rest of the netlist (resistor segments, capacitors, names) is left as it is.
"""

from collections import OrderedDict

JUNCTION = ("ad", "as", "pd", "ps")


class ReduceError(ValueError):
    pass


def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _mos(words: list[str]) -> tuple[tuple[str, ...], str, dict[str, str]] | None:
    """(d g s b, model, parameters) of an instance of a kit MOS, else None."""
    if len(words) < 6 or not words[0][:1] in ("X", "x"):
        return None
    model = words[5]
    if not (model.startswith("sky130_fd_pr__") and "fet_" in model):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ReduceError(f"{words[0]}: parameter {word!r} not understood")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for need in ("w", "l"):
        if need not in params:
            raise ReduceError(f"{words[0]}: no {need}")
    return tuple(words[1:5]), model, params


def _tied_resistor(words: list[str]) -> bool:
    return (len(words) >= 5 and words[0][:1] in ("X", "x") and words[4].startswith("sky130_fd_pr__res_")
            and words[1] == words[2] == words[3])


def reduce(text: str) -> tuple[str, dict[str, int]]:
    """The reduced netlist and counts: MOS read, MOS written, dummies dropped. One subcircuit at a time."""
    out: list[str] = []
    groups: "OrderedDict[tuple, list[dict[str, str]]]" = OrderedDict()
    counts = {"mos_in": 0, "mos_out": 0, "dropped": 0}

    def flush() -> None:
        for k, ((nets, model, w, l, other), fingers) in enumerate(groups.items()):
            n = len(fingers)
            if any("m" in f or "mult" in f for f in fingers):
                raise ReduceError(f"{model} on {' '.join(nets)}: a finger already multiplied")
            junction = []
            for key in JUNCTION:
                if all(key in f for f in fingers):
                    mean = sum(float(f[key]) for f in fingers) / n
                    junction.append(f"{key}={mean:.6g}")
            extra = " ".join(f"{k}={v}" for k, v in other)
            line = f"XM{k} {' '.join(nets)} {model} {' '.join(junction)} w={w} l={l}"
            out.append(line + (f" {extra}" if extra else "") + f" mult={n} m={n}")
            counts["mos_out"] += 1
        groups.clear()

    for line in _join_continuations(text):
        words = line.split()
        if words and words[0].lower() == ".ends":
            flush()
            out.append(line)
            continue
        if _tied_resistor(words):
            counts["dropped"] += 1
            continue
        mos = _mos(words) if words else None
        if mos is None:
            out.append(line)
            continue
        nets, model, params = mos
        counts["mos_in"] += 1
        if len(set(nets)) == 1:
            counts["dropped"] += 1
            continue
        other = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION + ("w", "l", "m", "mult")))
        groups.setdefault((nets, model, params["w"], params["l"], other), []).append(params)
    if groups:
        raise ReduceError("a MOS outside any subcircuit (no .ends after it)")
    return "\n".join(out) + "\n", counts
