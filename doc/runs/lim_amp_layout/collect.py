"""Extracted figures at the corners, read from the run folders of a signoff run that is still going (its
spec/values.csv comes only at its end): each bench's printed "name = value" lines, per corner, as values.csv.

    build/venv/bin/python doc/runs/lim_amp_layout/collect.py SPEC_FOLDER > extracted_values.csv

SPEC_FOLDER is build/signoff/lim_amp/spec of the run. A deck bench prints into CORNER/run.log, a command bench
into CORNER/command.log; a corner whose log is missing is left out, a garbled figure line fails.
"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
# row: (bench, figure) as signoff/lim_amp.toml and its limits name them, for the rows judged at the corners
ROWS = {"gain": ("ac", "gain_db"), "bandwidth": ("ac", "bw_mhz"), "current": ("ac", "idd_ua"),
        "loop_hp": ("ac", "f_hp_khz"), "loop_gain": ("ac", "loop_gain_db"), "current_min": ("ac", "idd_ua"),
        "noise": ("noise", "vin_uvrms"), "phase": ("phase", "var_deg"), "phase_settled": ("phase", "drift_deg"),
        "phase_residual": ("phase", "residual_deg"), "startup_settle": ("startup", "settle_ms"),
        "startup_off": ("startup", "i_start_na"), "step_recovery_corners": ("phase_step", "recover_ms")}
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def figures(log: Path) -> dict[str, float]:
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise SystemExit(f"collect.py: {log}: figure line not understood: {line!r}") from None
    return found


def main(argv: list[str]) -> int:
    if len(argv) != 1 or not Path(argv[0]).is_dir():
        print("usage: collect.py SPEC_FOLDER", file=sys.stderr)
        return 2
    spec = Path(argv[0])
    print("row,where,value,unit,netlist")
    for row, (bench, name) in ROWS.items():
        for corner in CORNERS:
            for log in (spec / bench / corner / "run.log", spec / bench / corner / "command.log"):
                if log.is_file():
                    value = figures(log).get(name)
                    if value is not None:
                        print(f"{row},{corner},{value:.7g},,extracted")
                    break
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
