"""The phase bench's time settings and tolerances against finer ones, at 3 mV and tt: `python doc/runs/amplitude_phase/tolerance.py`.

From the small-signal operating point (the bench's first state), one run of 11 periods at 3 mV peak under each
setting: the loop capacitor's net change in each period (g, uV) and the rising edge's phase in periods 1, 5 and
10. The bench takes reltol 1e-4 with 40 ns steps and 3 ns breakpoints; ngspice's default reltol is 1e-3. Run
folders go to build/amplitude_phase_tolerance; writes tolerance.txt beside itself.
"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gauge import kit, phase_bench as pb
from gauge.design import stage

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
OUT = ROOT / "build" / "amplitude_phase_tolerance"
CELLS = ("lim_stage", "s1_stage", "offset_loop", "lim_bias", "lim_amp")
# (name, max step ns, breakpoint step ns or 0, options)
SETTINGS = (
    ("bench_reltol_1e-3", 40, 3, ""),
    ("bench", 40, 3, "reltol=1e-4"),
    ("bench_reltol_1e-5", 40, 3, "reltol=1e-5"),
    ("fine_reltol_1e-5", 5, 1, "reltol=1e-5"),
    ("bench_vntol_1e-9", 40, 3, "vntol=1e-9"),
    ("step_20ns_reltol_1e-4", 20, 2, "reltol=1e-4"),
)
AMP_V = 3e-3
PERIODS = 11
AT_ONCE = 3


def one(setting_row, header: Path, cells: Path, vdd: float) -> str:
    name, max_ns, bp_ns, options = setting_row
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    setting = pb.Setting(header, cells, vdd, folder)
    setting.max_step_s = max_ns * 1e-9
    setting.breakpoint_step_s = bp_ns * 1e-9 if bp_ns else None
    setting.options = options
    op = pb.operating_point(setting)
    started = time.monotonic()
    wave = pb.transient(setting, "run", amp_v=AMP_V, x0=op["x"], slow=op["slow"], periods=PERIODS,
                        delay_s={"rise": pb.DEFAULT_DELAY_S, "fall": pb.DEFAULT_DELAY_S})
    seconds = time.monotonic() - started
    g = [1e6 * (pb.value_at(wave.t, wave.vx, (k + 1) * pb.PERIOD_S) - pb.value_at(wave.t, wave.vx, k * pb.PERIOD_S))
         for k in range(PERIODS)]
    rise = pb.edge_phases_deg(wave.t, wave.vd, True, range(1, PERIODS))
    return (f"{name:24s} {len(wave.t):6d} points {seconds:6.1f} s  g " + " ".join(f"{x:+.3f}" for x in g)
            + f"  rising {rise[0]:.4f} {rise[4]:.4f} {rise[9]:.4f} deg")


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    corner = stage.corner_of("tt")
    header = OUT / "header.spice"
    header.write_text(kit.model_header(corner))
    cells = OUT / "cells.spice"
    cells.write_text("".join(f".include {ROOT / 'cells' / f'{cell}.spice'}\n" for cell in CELLS))
    with ThreadPoolExecutor(max_workers=AT_ONCE) as pool:
        lines = list(pool.map(lambda row: one(row, header, cells, corner.vdd), SETTINGS))
    text = "\n".join(["# written by `python doc/runs/amplitude_phase/tolerance.py` (tt, 3 mV peak, from the op)"]
                     + lines) + "\n"
    (HERE / "tolerance.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
