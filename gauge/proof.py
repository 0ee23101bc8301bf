"""The sizing tool's proof: stage sizings across targets, predicted against ngspice."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from gauge import kit, netlist, predict, spice, tables
from gauge.design import stage

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "stage_ac.sp"
PENDING = ROOT / "signoff" / "pending"
LIMITS = ROOT / "signoff" / "lim_amp.limits.toml"
BAR = 0.15
FIGURES = ("gain", "bw_mhz", "idd_ua")
TARGET_CHECKS = ("gain_target", "pole_target", "current_target")

# chosen before the first run and kept: gain 2..8 V/V, pole 5..50 MHz, loads 20..100 fF,
# gm/ID 8..25, four corners; each drives a copy of itself, so the tool chooses its drop
TARGETS = (
    stage.StageTarget("p1", gain=4.2, pole_mhz=15, load_ff=50, gm_id=20, corner="tt"),
    stage.StageTarget("p2", gain=2.0, pole_mhz=50, load_ff=20, gm_id=10, corner="tt"),
    stage.StageTarget("p3", gain=8.0, pole_mhz=5, load_ff=100, gm_id=22, corner="tt"),
    stage.StageTarget("p4", gain=6.0, pole_mhz=10, load_ff=60, gm_id=15, corner="tt"),
    stage.StageTarget("p5", gain=3.0, pole_mhz=30, load_ff=30, gm_id=12, corner="ss_hot"),
    stage.StageTarget("p6", gain=5.0, pole_mhz=20, load_ff=80, gm_id=18, corner="ss_hot"),
    stage.StageTarget("p7", gain=4.0, pole_mhz=8, load_ff=40, gm_id=25, corner="ff_cold"),
    stage.StageTarget("p8", gain=3.0, pole_mhz=40, load_ff=25, gm_id=8, corner="tt"),
    stage.StageTarget("p9", gain=2.5, pole_mhz=25, load_ff=100, gm_id=14, corner="fs"),
)


@dataclass
class Row:
    target: stage.StageTarget
    sizing: stage.StageSizing | None = None
    predicted: dict | None = None
    simulated: dict | None = None
    least_ua: float = 0.0       # the least tail current that meets gain and pole at the target gm/ID
    error: str = ""

    def misses(self) -> dict[str, str]:
        """figure -> reason, for each figure off by more than the bar or not obtained."""
        if self.error:
            return {figure: self.error for figure in FIGURES}
        found = {}
        for figure in FIGURES:
            err = relative_error(self.predicted[figure], self.simulated[figure])
            if abs(err) > BAR:
                found[figure] = f"{err * 100:+.1f} %"
        return found

    def target_misses(self) -> dict[str, str]:
        """check -> reason, for each target that the simulated sizing misses; an unsized row is
        listed under its figures alone."""
        if self.error:
            return {}
        found = {}
        gain, bw, current = (self.simulated[f] for f in FIGURES)
        if gain < self.target.gain:
            found["gain_target"] = f"gain {gain:.3f} under its target {self.target.gain:g}"
        if bw < self.target.pole_mhz:
            found["pole_target"] = f"pole {bw:.2f} MHz under its target {self.target.pole_mhz:g} MHz"
        excess = current / self.least_ua
        if excess > stage.CURRENT_BAR:
            cause = self.sizing.quantum or "no quantum named by the sizing"
            found["current_target"] = f"{excess:.2f} x the least current, over {stage.CURRENT_BAR}: {cause}"
        return found


def relative_error(predicted: float, simulated: float) -> float:
    if simulated == 0:
        raise ValueError("a simulated figure of zero")
    return (predicted - simulated) / simulated


def bench_deck(sizing: stage.StageSizing, corner: kit.Corner, load_ff: float) -> str:
    """The signoff bench with this sizing's bias and load, at the corner, with the cell inline."""
    cell = netlist.render("lim_stage.spice.j2", sizing, "gauge proof")
    cell = re.sub(r"\b" + re.escape(sizing.name) + r"\b", "lim_stage", cell)
    text = BENCH.read_text()
    changes = {"iref": f"{sizing.tail_ua}u", "cload": f"{load_ff}f", "bias_m": str(sizing.tail_fingers),
               "bias_l": str(sizing.tail_l_um), "vcm_drop": f"{sizing.in_drop_v(corner.name):.4f}"}
    for name, value in changes.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", text, flags=re.M)
        if count != 1:
            raise spice.SpiceError(f"{BENCH.name} has no single .param {name}")
    title, body = text.split("\n", 1)
    return f"{title} ({sizing.name} at {corner.name})\n{kit.model_header(corner)}{cell}\n{body}"


def run(root: Path, table_root: Path, workers: int | None = None) -> list[Row]:
    corners = {c.name: c for c in kit.corners(LIMITS)}
    loaded = {name: tables.load(name, table_root) for name in corners}
    rows, jobs = [], []
    for target in TARGETS:
        row = Row(target)
        rows.append(row)
        try:
            row.sizing = stage.size_stage(target, loaded)
        except (kit.SizeError, tables.TableError) as error:
            row.error = f"not sized: {error}"
            continue
        corner = corners[target.corner]
        figures = predict.stage_figures(row.sizing, loaded[target.corner], corner,
                                        iref_ua=row.sizing.tail_ua, bias_fingers=row.sizing.tail_fingers,
                                        load_ff=target.load_ff)
        row.predicted = {"gain": figures.gain, "bw_mhz": figures.bw_mhz, "idd_ua": figures.idd_ua}
        row.least_ua = stage.least_current_ua(target, figures.c_out_ff)
        jobs.append((row, spice.Job(f"proof_{target.name}", bench_deck(row.sizing, corner, target.load_ff),
                                    expect=("gain_db", "bw_mhz", "idd_ua"))))
    results = spice.run_all([job for _, job in jobs], root, workers)
    for (row, _), result in zip(jobs, results):
        values = result.values
        row.simulated = {"gain": 10 ** (values["gain_db"] / 20), "bw_mhz": values["bw_mhz"],
                         "idd_ua": values["idd_ua"]}
    return rows


def report(rows: list[Row]) -> str:
    """Target, predicted and simulated figures of each sizing, the errors and the targets met."""
    head = (f"{'sizing':7}{'corner':8}{'gm/ID':>6}{'C fF':>6}  {'gain tgt/pred/sim':>23}  "
            f"{'pole MHz tgt/pred/sim':>23}  {'tail uA least/pred/sim':>24}  {'I/least':>7}  "
            f"{'error gain/bw/I %':>19}  met")
    lines = [head]
    for row in rows:
        t = row.target
        start = f"{t.name:7}{t.corner:8}{t.gm_id:6g}{t.load_ff:6g}  "
        if row.error:
            lines.append(start + row.error)
            continue
        p, s = row.predicted, row.simulated
        errors = "/".join(f"{relative_error(p[f], s[f]) * 100:+.1f}" for f in FIGURES)
        missed = row.target_misses()
        met = " ".join(f"{name.split('_')[0]}:{'no' if name in missed else 'yes'}" for name in TARGET_CHECKS)
        lines.append(start + f"{t.gain:7.3f}{p['gain']:8.3f}{s['gain']:8.3f}  "
                     f"{t.pole_mhz:7.2f}{p['bw_mhz']:8.2f}{s['bw_mhz']:8.2f}  "
                     f"{row.least_ua:8.3f}{p['idd_ua']:8.3f}{s['idd_ua']:8.3f}  "
                     f"{s['idd_ua'] / row.least_ua:7.2f}  {errors:>19}  {met}")
        sizing = row.sizing
        lines.append(f"{'':15}L {sizing.pair_l_um:g} um x {sizing.pair_fingers} a side, load "
                     f"{sizing.load_l_um:g} um, input drop {sizing.out_drop_v * 1e3:.0f} mV, tail "
                     f"{sizing.tail_fingers} x {sizing.tail_l_um:g} um at gm/ID {sizing.tail_gm_id:g}"
                     + (f"; quantum: {sizing.quantum}" if sizing.quantum else ""))
    return "\n".join(lines)


def listed_misses(pending: Path) -> set[str]:
    if not pending.is_file():
        raise FileNotFoundError(f"no pending list {pending}")
    keys = set()
    for line in pending.read_text().splitlines():
        if line.startswith("sizing:") and "/" in line.split()[0]:
            keys.add(line.split()[0][len("sizing:"):])
    return keys


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gauge proof")
    parser.add_argument("--tables", type=Path, default=Path("build/tables"))
    parser.add_argument("--runs", type=Path, default=Path("build/proof"))
    args = parser.parse_args(argv)
    try:
        rows = run(args.runs, args.tables)
    except (spice.SpiceError, tables.TableError, kit.KitError) as error:
        print(f"gauge proof: cannot run: {error}")
        return 1
    print(report(rows))
    found = {f"{row.target.name}/{figure}": reason for row in rows for figure, reason in row.misses().items()}
    off_target = {f"{row.target.name}/{check}": reason for row in rows
                  for check, reason in row.target_misses().items()}
    print(f"\n{len(rows) - len({k.split('/')[0] for k in found})} of {len(rows)} sizings within "
          f"{BAR * 100:.0f} % on gain, bandwidth and current")
    sized = [row for row in rows if not row.error]
    print(f"{len(sized) - len({k.split('/')[0] for k in off_target})} of {len(sized)} sized on their "
          f"targets: gain and pole at least the target, tail current at most {stage.CURRENT_BAR} x the least")
    found.update(off_target)
    for key, reason in sorted(found.items()):
        print(f"miss sizing:{key}  {reason}")
    listed = listed_misses(PENDING)
    unlisted, stale = sorted(set(found) - listed), sorted(listed - set(found))
    for key in unlisted:
        print(f"gauge proof: the miss sizing:{key} is not on the pending list")
    for key in stale:
        print(f"gauge proof: sizing:{key} is on the pending list but no longer misses: remove it")
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
