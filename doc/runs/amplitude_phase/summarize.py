"""Tables and the plot of the amplitude-to-phase study from one signoff run: `python doc/runs/amplitude_phase/summarize.py SPEC_FOLDER`.

SPEC_FOLDER is signoff's spec folder of the run (build/signoff/lim_amp/spec after `signoff run signoff/lim_amp.toml`,
or build/signoff/lim_amp.sim.phase/spec after `signoff sim ... phase`); its phase/<corner or sample>/command.log hold
the phase bench's figures and phase_log.txt its search, and phase_step/... the step bench's. Writes, beside
itself, measured.txt (the figures by corner and sample, with each run's time) and ../../img/amplitude_phase.png
(measured against predicted curves; needs the plot extra, matplotlib).
"""

import re
import sys
from pathlib import Path

from gauge import chain, predict, spice
from gauge.design import lim_amp, stage

HERE = Path(__file__).resolve().parent
IMAGE = HERE.parents[1] / "img" / "amplitude_phase.png"
AMPLITUDES_MV = predict.PHASE_AMPLITUDES_MV
TIME_LINE = re.compile(r"^(\d+) ngspice runs in ([0-9.]+) s$")
OP_LINE = re.compile(r"^op: .* output ([-+0-9.]+) mV,")


def read_runs(folder: Path) -> dict[str, dict]:
    runs = {}
    if not folder.is_dir():
        return runs
    for where in sorted(folder.iterdir(), key=lambda path: (len(path.name), path.name)):
        log = where / "command.log"
        if not log.is_file():
            continue
        values = spice.read_log_values(log)
        search = where / "phase_log.txt"
        times = [TIME_LINE.match(line) for line in search.read_text().splitlines()] if search.is_file() else []
        found = [match for match in times if match]
        values["_runs"] = float(found[-1].group(1)) if found else float("nan")
        values["_seconds"] = float(found[-1].group(2)) if found else float("nan")
        ops = [OP_LINE.match(line) for line in search.read_text().splitlines()] if search.is_file() else []
        ops = [match for match in ops if match]
        values["_vo_mv"] = float(ops[0].group(1)) if ops else float("nan")
        runs[where.name] = values
    return runs


def phase_table(runs: dict[str, dict]) -> list[str]:
    head = "where          " + " ".join(f"{a:>7g}" for a in AMPLITUDES_MV)
    lines = ["rising edge, deg, at A mV peak", head]
    for where, values in runs.items():
        if all(f"phase_{a:g}mv_deg" in values for a in AMPLITUDES_MV):
            lines.append(f"{where:14s} " + " ".join(f"{values[f'phase_{a:g}mv_deg']:7.3f}" for a in AMPLITUDES_MV))
    lines += ["", "falling edge, deg", head]
    for where, values in runs.items():
        if all(f"fall_{a:g}mv_deg" in values for a in AMPLITUDES_MV):
            lines.append(f"{where:14s} " + " ".join(f"{values[f'fall_{a:g}mv_deg']:7.3f}" for a in AMPLITUDES_MV))
    lines += ["", "residual of the search, deg", head]
    for where, values in runs.items():
        if all(f"residual_{a:g}mv_deg" in values for a in AMPLITUDES_MV):
            lines.append(f"{where:14s} " + " ".join(f"{values[f'residual_{a:g}mv_deg']:7.4f}" for a in AMPLITUDES_MV))
    lines += ["", "where           var_deg  var_fall_deg  drift_deg  residual_deg  ngspice runs  seconds"]
    for where, values in runs.items():
        if "var_deg" in values:
            lines.append(f"{where:14s} {values['var_deg']:8.4f} {values['var_fall_deg']:13.4f} "
                         f"{values['drift_deg']:10.5f} {values['residual_deg']:13.4f} {values['_runs']:13.0f} "
                         f"{values['_seconds']:8.1f}")
    return lines


def split_table(runs: dict[str, dict], swing_v: dict) -> list[str]:
    """Each run's split, (rising - falling) / 2, at 3 and 300 mV against term 4: -90 Vo / V_sw,out, Vo the
    output's DC at the small-signal op (the loop's own offset) and V_sw,out the predicted swing of S4."""
    lines = ["where           Vo (mV)  term 4 (deg)  split 3 mV  split 300 mV  (deg)"]
    for where, values in runs.items():
        if not all(f"{edge}_{a}mv_deg" in values for edge in ("phase", "fall") for a in (3, 300)):
            continue
        corner = where.split("_sample")[0]
        predicted = -90 * values["_vo_mv"] * 1e-3 / swing_v[corner]
        split = {a: (values[f"phase_{a}mv_deg"] - values[f"fall_{a}mv_deg"]) / 2 for a in (3, 300)}
        lines.append(f"{where:14s} {values['_vo_mv']:8.3f} {predicted:13.3f} {split[3]:11.3f} {split[300]:13.3f}")
    return lines


def step_table(runs: dict[str, dict]) -> list[str]:
    names = ("recover_ms", "recover_extrapolated_ms", "step_first_error_deg", "step_end_error_deg",
             "residual_large_deg")
    lines = ["where          " + " ".join(f"{name:>24s}" for name in names) + "  seconds"]
    for where, values in runs.items():
        if all(name in values for name in names):
            lines.append(f"{where:14s} " + " ".join(f"{values[name]:24.4f}" for name in names)
                         + f"  {values['_seconds']:7.1f}")
    return lines


def plot(runs: dict[str, dict], predicted: dict, source: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (corners_ax, samples_ax) = plt.subplots(1, 2, figsize=(11, 4.5), dpi=100)
    colours = dict(zip(chain.CORNERS, ("black", "tab:red", "tab:blue", "tab:green", "tab:orange")))
    for corner in chain.CORNERS:
        values = runs.get(corner, {})
        if all(f"phase_{a:g}mv_deg" in values for a in AMPLITUDES_MV):
            corners_ax.plot(AMPLITUDES_MV, [values[f"phase_{a:g}mv_deg"] for a in AMPLITUDES_MV], "o-",
                            color=colours[corner], label=f"{corner} bench")
        corners_ax.plot(AMPLITUDES_MV, predicted[corner].total_deg, "--", color=colours[corner],
                        label=f"{corner} hand model")
    for where, values in runs.items():
        if where.startswith("tt_sample") and all(f"phase_{a:g}mv_deg" in values for a in AMPLITUDES_MV):
            samples_ax.plot(AMPLITUDES_MV, [values[f"phase_{a:g}mv_deg"] for a in AMPLITUDES_MV], "-",
                            color="tab:gray", linewidth=0.8)
    samples_ax.plot(AMPLITUDES_MV, predicted["tt"].total_deg, "--", color="black", label="tt hand model")
    for ax, title in ((corners_ax, "corners"), (samples_ax, "mismatch samples at tt")):
        ax.set_xscale("log")
        ax.set_xlabel("input amplitude, mV peak (150 kHz)")
        ax.set_ylabel("rising-edge phase lag, deg")
        ax.set_title(title)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    figure.suptitle(f"lim_amp schematic, amplitude to phase: {source}", fontsize=9)
    figure.tight_layout()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE)


def main(argv) -> int:
    if len(argv) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    spec = Path(argv[1])
    phase, step = read_runs(spec / "phase"), read_runs(spec / "phase_step")
    if not phase:
        print(f"no phase runs under {spec / 'phase'}", file=sys.stderr)
        return 1
    tables = stage.built_tables(*chain.CORNERS)
    sizing = lim_amp.lim_amp_sizing(tables)
    figures = {corner: chain.figures(sizing, tables, corner) for corner in chain.CORNERS}
    predicted = {corner: predict.phase_curve(figures[corner]) for corner in chain.CORNERS}
    lines = [f"# written by `python doc/runs/amplitude_phase/summarize.py {argv[1]}`", ""]
    lines += phase_table(phase)
    lines += ["", "hand model (gauge.predict.phase_curve), rising edge, deg",
              "where          " + " ".join(f"{a:>7g}" for a in AMPLITUDES_MV)]
    for corner in chain.CORNERS:
        lines.append(f"{corner:14s} " + " ".join(f"{v:7.3f}" for v in predicted[corner].total_deg)
                     + f"   var {predicted[corner].var_deg:.4f}")
    lines += ["", "the split against term 4"] + split_table(phase, {c: f.swings_v[-1] for c, f in figures.items()})
    if step:
        lines += ["", "phase_step"] + step_table(step)
    (HERE / "measured.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    plot(phase, predicted, f"signoff run signoff/lim_amp.toml, figures from {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
