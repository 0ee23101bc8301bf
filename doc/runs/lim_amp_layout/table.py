"""The lim_amp page's table of rows at every corner: predicted, schematic and extracted.

    build/venv/bin/python doc/runs/lim_amp_layout/table.py predicted.txt schematic_values.csv extracted_values.csv

predicted.txt is `make predict`'s printout; the two csv files are signoff's spec/values.csv (row, where, value,
unit, netlist), the schematic's from `signoff sim ... --schematic`, the extracted one from `signoff run`. A row or
corner missing from a file prints as "-"; a file that cannot be read fails.
"""

import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
# row, its predicted column in `make predict`, a scale from that column to the row's unit, digits
ROWS = (("gain", "gain_dB", 1.0, 2), ("bandwidth", "bw_MHz", 1.0, 2), ("current", "idd_uA", 1.0, 2),
        ("loop_hp", "f_hp_Hz", 1e-3, 4), ("noise", "noise_uV", 1.0, 1), ("loop_gain", None, 1.0, 1),
        ("phase", None, 1.0, 3), ("phase_settled", None, 1.0, 4), ("phase_residual", None, 1.0, 3),
        ("startup_settle", None, 1.0, 2), ("startup_off", None, 1.0, 4),
        ("step_recovery_corners", None, 1.0, 1))


def predicted(path: Path) -> dict:
    lines = [l.split() for l in path.read_text().splitlines() if l.strip() and not l.startswith("#")]
    head = lines[0]
    out = {}
    for words in lines[1:]:
        if words[0] in CORNERS:
            out[words[0]] = {name: float(words[k]) for k, name in enumerate(head[:6]) if k}
    if set(out) != set(CORNERS):
        raise SystemExit(f"table.py: {path} lacks corners {sorted(set(CORNERS) - set(out))}")
    return out


def values(path: Path) -> dict:
    rows = [r for r in csv.reader(l for l in path.read_text().splitlines() if not l.startswith("#"))]
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise SystemExit(f"table.py: {path} is not signoff's values.csv")
    return {(r[0], r[1]): float(r[2]) for r in rows[1:] if r[2] not in ("", "nan")}


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__.splitlines()[2].strip(), file=sys.stderr)
        return 2
    pred, sch, ext = predicted(Path(argv[0])), values(Path(argv[1])), values(Path(argv[2]))
    print("| row | corner | predicted | schematic | extracted |")
    print("|---|---|---|---|---|")
    for row, column, scale, digits in ROWS:
        for corner in CORNERS:
            p = f"{pred[corner][column] * scale:.{digits}f}" if column else "-"
            s = f"{sch[(row, corner)]:.{digits}f}" if (row, corner) in sch else "-"
            e = f"{ext[(row, corner)]:.{digits}f}" if (row, corner) in ext else "-"
            print(f"| {row} | {corner} | {p} | {s} | {e} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
