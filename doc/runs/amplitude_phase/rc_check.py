"""The phase bench's measure against a linear RC of known phase (design review R7): `python doc/runs/amplitude_phase/rc_check.py`.

A cosine of 1 V at 150 kHz drives R = 10 kOhm into C = 1.8510 pF (tau = 18.51 ns), so the output lags by
atan(2 pi f tau) = 0.99944 deg. The deck uses the bench's time settings (40 ns steps, 3 ns breakpoints in a window
around each edge, reltol 1e-4) and its measure (gauge.phase_bench.edge_phases_deg, cubic interpolation of the
zero crossings); the second run takes 0.185 ns steps and no breakpoints. Writes rc_check.txt beside itself.
"""

import math
import sys
import tempfile
from pathlib import Path

from gauge import phase_bench as pb
from gauge import spice

HERE = Path(__file__).resolve().parent
R_OHM, C_F = 10e3, 1.8510e-12
PERIODS = 11


def deck(max_step_s: float, points: list[float]) -> str:
    lines = ["* rc_check: a linear RC of known phase under the phase bench's time settings",
             f".options {pb.RUN_OPTIONS}",
             f"vin in 0 dc 0 sin(0 1 {pb.F_HZ:.6g} 0 0 90)",
             f"r1 in out {R_OHM:.6g}",
             f"c1 out 0 {C_F:.6g}"]
    if points:
        lines.append("vbrk brk 0 pwl(0 0")
        lines += [f"+ {t:.6e} 0" for t in points]
        lines += ["+ )", "rbrk brk 0 1k"]
    lines += [".control", "set wr_singlescale",
              f"tran {max_step_s / 10:.4g} {PERIODS * pb.PERIOD_S:.9e} 0 {max_step_s:.4g}",
              "wrdata wave.txt v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(name: str, max_step_s: float, points: list[float], root: Path) -> tuple[float, float]:
    result = spice.run(spice.Job(name=name, deck=deck(max_step_s, points)), root)
    data = spice.read_wrdata(result.folder / "wave.txt", 2)
    rise = pb.edge_phases_deg(data[:, 0], data[:, 1], True, range(1, PERIODS))
    fall = pb.edge_phases_deg(data[:, 0], data[:, 1], False, range(1, PERIODS))
    return float(rise.mean()), float(fall.mean())


def main() -> int:
    exact = math.degrees(math.atan(2 * math.pi * pb.F_HZ * R_OHM * C_F))
    delay = {"rise": exact / 360 * pb.PERIOD_S, "fall": exact / 360 * pb.PERIOD_S}
    points = pb.breakpoints(PERIODS * pb.PERIOD_S, delay, pb.BREAKPOINT_STEP_S)
    with tempfile.TemporaryDirectory() as folder:
        bench = measure("bench", pb.MAX_STEP_S, points, Path(folder))
        fine = measure("fine", 0.185e-9, [], Path(folder))
    lines = ["# written by `python doc/runs/amplitude_phase/rc_check.py`",
             f"exact atan(2 pi f R C)          {exact:.5f} deg",
             f"bench settings  rising {bench[0]:.5f}  falling {bench[1]:.5f} deg  "
             f"(error {bench[0] - exact:+.5f}, {bench[1] - exact:+.5f})",
             f"0.185 ns steps  rising {fine[0]:.5f}  falling {fine[1]:.5f} deg  "
             f"(error {fine[0] - exact:+.5f}, {fine[1] - exact:+.5f})"]
    (HERE / "rc_check.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    worst = max(abs(value - exact) for value in bench + fine)
    return 0 if worst <= 0.01 else 1


if __name__ == "__main__":
    sys.exit(main())
