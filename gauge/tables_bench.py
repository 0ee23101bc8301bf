"""Benchmark of the table build at one corner: one deck against one ngspice process a (device, L, VSB)."""

import argparse
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gauge import kit, spice, tables

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "lim_amp.limits.toml"
MAX_WORKERS = 6   # the machine is shared

# where the rendered deck splits; a change of the template's comments breaks the split
DC_MARK = "* dc grid:"
NOISE_MARK = "* noise on the sub-grid"

# the starter kit's practice: one deck a (device, L, VSB), library loaded each time
PAIR_DECK = """\
* {key} L = {l_um} um, VSB = {vsb_v} V at {corner}; one run of the per-pair scheme, by gauge.tables_bench
.lib {library} {process}
.temp {temp_c}
vgs g 0 0
vds d 0 0
vsb b 0 {vsb_v}
{device}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
dc vgs {vgs_start_v} {vgs_stop_v} {vgs_step_v} vds {vds_start_v} {vds_stop_v} {vds_step_v}
wrdata sweep.txt {saves}
.endc
.end
"""

NFET_LINES = """\
ebulk bn 0 b 0 -1
x{key} d g 0 bn {model} w={w_um} l={l_um} nf=1"""

# a pfet on negated gate and drain, as in the table deck
PFET_LINES = """\
egate gp 0 g 0 -1
edrain dp 0 d 0 -1
x{key} dp gp 0 b {model} w={w_um} l={l_um} nf=1"""


@dataclass
class Measure:
    scheme: str
    runs: int
    workers: int
    wall_s: float
    cpu_s: float


def split_deck(deck: str) -> tuple[str, str]:
    """The table deck as a dc-only deck and a noise-only deck, both with the same circuit."""
    lines = deck.splitlines()
    try:
        dc_at = next(i for i, line in enumerate(lines) if line.startswith(DC_MARK))
        noise_at = next(i for i, line in enumerate(lines) if line.startswith(NOISE_MARK))
        endc_at = max(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    except (StopIteration, ValueError):
        raise SystemExit("tables_bench: the table deck no longer has its dc and noise marks") from None
    head, tail = lines[:dc_at], lines[endc_at:]
    dc_deck = lines[:noise_at] + tail
    noise_deck = head + lines[noise_at:endc_at] + tail
    return "\n".join(dc_deck) + "\n", "\n".join(noise_deck) + "\n"


def pair_job(corner: kit.Corner, sweep: tables.Sweep, il: int, ib: int) -> spice.Job:
    l_um, vsb_v = sweep.l_um[il], tables.VSB_V[ib]
    lines = PFET_LINES if sweep.kind == "pfet" else NFET_LINES
    device = lines.format(key=sweep.key, model=sweep.model, w_um=kit.FINGER_W_UM, l_um=l_um)
    deck = PAIR_DECK.format(
        key=sweep.key, l_um=l_um, vsb_v=vsb_v, corner=corner.name, library=kit.library_path(),
        process=corner.process, temp_c=corner.temp_c, device=device, saves=sweep.saves,
        vgs_start_v=sweep.vgs_v[0], vgs_stop_v=sweep.vgs_v[-1], vgs_step_v=tables.VGS_STEP_V,
        vds_start_v=tables.VDS_V[0], vds_stop_v=tables.VDS_V[-1], vds_step_v=tables.VDS_STEP_V)
    return spice.Job(f"pair_{sweep.key}_l{il}_b{ib}", deck)


def timed(scheme: str, jobs: list[spice.Job], root: Path, workers: int) -> tuple[Measure, list]:
    # children's rusage counts only the ngspice processes waited for in this span
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    results = spice.run_all(jobs, root, workers)
    wall_s = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Measure(scheme, len(jobs), min(workers, len(jobs)), wall_s, cpu_s), results


def dc_rows(folder: Path, name: str) -> np.ndarray:
    return spice.read_wrdata(folder / name, 1 + len(tables.QUANTITIES))


def check_same_grid(one_deck: spice.Result, pairs: dict, sweeps) -> float:
    """Largest relative difference of id between the two schemes, over every point."""
    worst = 0.0
    for s in sweeps:
        for il in range(len(s.l_um)):
            for ib in range(len(tables.VSB_V)):
                ours = dc_rows(one_deck.folder, f"{s.key}_l{il}_b{ib}.txt")
                theirs = dc_rows(pairs[(s.key, il, ib)].folder, "sweep.txt")
                if ours.shape != theirs.shape or ours.shape[0] != len(tables.VDS_V) * len(s.vgs_v):
                    raise SystemExit(f"tables_bench: {s.key} L index {il} VSB index {ib}: "
                                     f"{ours.shape} against {theirs.shape} rows")
                id_ours, id_theirs = np.abs(ours[:, 1]), np.abs(theirs[:, 1])
                scale = np.maximum(id_ours, 1e-15)
                worst = max(worst, float(np.max(np.abs(id_ours - id_theirs) / scale)))
    return worst


def describe_run() -> str:
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def ngspice_version() -> str:
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    for line in done.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(":")[0].strip()
    return "ngspice"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gauge.tables_bench", description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS,
                        help=f"ngspice processes at once for the per-pair scheme, at most {MAX_WORKERS}")
    parser.add_argument("--keep", type=Path, help="keep the run folders here (default: a temporary folder)")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1..{MAX_WORKERS}")

    try:
        corner = next(c for c in kit.corners(LIMITS) if c.name == args.corner)
    except StopIteration:
        parser.error(f"no corner {args.corner} in {LIMITS}")
    sweeps = tables.SWEEPS
    dc_deck, noise_deck = split_deck(tables.deck(corner, sweeps))
    noise_expect = tables.job(corner, sweeps).expect
    pair_keys = [(s, il, ib) for s in sweeps for il in range(len(s.l_um)) for ib in range(len(tables.VSB_V))]
    pair_jobs = [pair_job(corner, *key) for key in pair_keys]

    root = args.keep or Path(tempfile.mkdtemp(prefix="tables_bench_"))
    root.mkdir(parents=True, exist_ok=True)
    print(f"tables_bench: corner {corner.name}, {ngspice_version()}, {describe_run()}, runs in {root}")
    try:
        one, (one_result,) = timed("(a) one deck, dc of all devices", [spice.Job("one_deck_dc", dc_deck)],
                                   root, 1)
        pair, pair_results = timed("(b) one process a (device, L, VSB)", pair_jobs, root, args.workers)
        noise, _ = timed("(c) noise sub-grid alone",
                         [spice.Job("one_deck_noise", noise_deck, expect=noise_expect)], root, 1)
        pairs = {(s.key, il, ib): result for (s, il, ib), result in zip(pair_keys, pair_results)}
        worst = check_same_grid(one_result, pairs, sweeps)
    except spice.SpiceError as error:
        print(f"tables_bench: {error}", file=sys.stderr)
        return 1
    finally:
        if args.keep is None:
            shutil.rmtree(root, ignore_errors=True)

    points = sum(len(s.l_um) * len(tables.VSB_V) * len(tables.VDS_V) * len(s.vgs_v) for s in sweeps)
    noise_points = sum(len(s.l_um) * len(s.vgs_v) for s in sweeps)
    print(f"dc grid: {points} bias points; noise sub-grid: {noise_points} points at 2 frequencies")
    print(f"same grid: largest relative difference of id between (a) and (b) is {worst:.1e}")
    print()
    print(f"| {'scheme':<36} | {'ngspice runs':>12} | {'workers':>7} | {'wall s':>7} | {'cpu s':>7} | {'cpu s a run':>11} |")
    print(f"| {'-' * 36} | {'-' * 12}:| {'-' * 7}:| {'-' * 7}:| {'-' * 7}:| {'-' * 11}:|")
    for m in (one, pair, noise):
        print(f"| {m.scheme:<36} | {m.runs:>12} | {m.workers:>7} | {m.wall_s:>7.1f} | {m.cpu_s:>7.1f} "
              f"| {m.cpu_s / m.runs:>11.2f} |")
    print()
    print(f"cpu (b)/(a) = {pair.cpu_s / one.cpu_s:.1f}x; wall (b)/(a) = {pair.wall_s / one.wall_s:.1f}x "
          f"with {pair.workers} workers for (b) and 1 for (a)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
