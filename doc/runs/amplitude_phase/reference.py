"""The phase bench against a 0.185 ns step run of itself (design review R7): `python doc/runs/amplitude_phase/reference.py RUNS_FOLDER`.

RUNS_FOLDER is the runs/ folder of one phase-bench run (signoff's build/signoff/.../phase/tt/runs). For 3 mV and
300 mV peak it takes the bench's measuring run (measure_<A>mv), runs its deck again with a 0.185 ns step
and without the breakpoint windows, from the same start, and compares the rising and falling phases period by
period. Writes reference.txt beside itself. About 10 minutes an amplitude.
"""

import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from gauge import phase_bench as pb
from gauge import spice

HERE = Path(__file__).resolve().parent
REFERENCE_STEP_S = 0.185e-9


def last_run(runs: Path, amp_mv: int) -> Path:
    """The bench's measuring run at an amplitude: measure_<A>mv, or measure_<A>mv_again where it ran twice."""
    for name in (f"measure_{amp_mv}mv_again", f"measure_{amp_mv}mv"):
        if (runs / name / "deck.sp").is_file():
            return runs / name
    raise SystemExit(f"no measure_{amp_mv}mv in {runs}")


def reference_deck(deck: str) -> str:
    deck = re.sub(r"\nvbrk brk 0 pwl\(0 0\n(\+ [^\n]*\n)*\+ \)\nrbrk brk 0 1k\n", "\n", deck)
    if "vbrk" in deck:
        raise SystemExit("the breakpoint source was not removed")
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    if tran is None:
        raise SystemExit("no tran line in the deck")
    return deck.replace(tran.group(0), f"tran {REFERENCE_STEP_S / 10:.4g} {tran.group(2)} 0 {REFERENCE_STEP_S:.4g}")


def phases(folder: Path, periods: int) -> tuple[np.ndarray, np.ndarray]:
    # wrdata's line: the file, then vd, vx and the saved nodes; with wr_singlescale one time column leads
    vectors = (folder / "deck.sp").read_text().split("\nwrdata ", 1)[1].splitlines()[0].split()[1:]
    data = spice.read_wrdata(folder / "wave.txt", 1 + len(vectors))
    return (pb.edge_phases_deg(data[:, 0], data[:, 1], True, range(1, periods)),
            pb.edge_phases_deg(data[:, 0], data[:, 1], False, range(1, periods)))


def main(argv) -> int:
    runs = Path(argv[1]).resolve()
    lines = [f"# written by `python doc/runs/amplitude_phase/reference.py {argv[1]}`",
             "amplitude  edge     bench (deg)  0.185 ns (deg)  difference, largest over periods 1..10 (deg)"]
    worst = 0.0
    for amp_mv in (3, 300):
        bench_folder = last_run(runs, amp_mv)
        deck = (bench_folder / "deck.sp").read_text()
        periods = pb.MEASURE_PERIODS + 1
        with tempfile.TemporaryDirectory() as folder:
            job = spice.Job(name="reference", deck=reference_deck(deck),
                            files={".spiceinit": pb.SPICEINIT})
            result = spice.run(job, Path(folder))
            ref = phases(result.folder, periods)
        bench = phases(bench_folder, periods)
        for kind, b, r in (("rising", bench[0], ref[0]), ("falling", bench[1], ref[1])):
            difference = float(np.max(np.abs(b - r)))
            worst = max(worst, difference)
            lines.append(f"{amp_mv:5d} mV  {kind:8s} {b.mean():11.5f}  {r.mean():14.5f}  {difference:.5f}")
    (HERE / "reference.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if worst <= 0.01 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
