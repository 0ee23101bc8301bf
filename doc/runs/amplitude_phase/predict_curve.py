"""The hand model's amplitude-to-phase curve of lim_amp per corner (gauge.predict.phase_curve), from the sizing and the tables; run `python doc/runs/amplitude_phase/predict_curve.py`.

Columns: input amplitude (peak, differential), the predicted phase, the stages' delays (crossing of
each stage's output less that of its input), the offset loop's lead -atan(f_hp_eff / f) and
f_hp_eff = f_hp G_ls(A) / G_ss. The phase is the stages' delays plus the lead.
"""

import sys

from gauge import chain, kit, predict
from gauge.design import lim_amp, stage
from gauge.tables import TableError


def table(curve: predict.PhaseCurve, corner: str) -> str:
    lines = [f"corner {corner}: var_deg {curve.var_deg:.4f}",
             "  A_mV  phase_deg    S1_deg    S2_deg    S3_deg    S4_deg  lead_deg  f_hp_eff_Hz"]
    for amplitude_mv, total, stages, lead, f_eff in zip(curve.amplitudes_mv, curve.total_deg, curve.stage_deg,
                                                         curve.loop_lead_deg, curve.f_hp_eff_hz):
        delays = " ".join(f"{d:9.4f}" for d in stages)
        lines.append(f"{amplitude_mv:6g} {total:10.4f} {delays} {lead:9.4f} {f_eff:12.2f}")
    return "\n".join(lines)


def main() -> int:
    try:
        tables = stage.built_tables(*chain.CORNERS)
        sizing = lim_amp.lim_amp_sizing(tables)
    except (kit.KitError, kit.SizeError, TableError) as error:
        print(f"predict_curve: {error}", file=sys.stderr)
        return 1
    print(f"f = {predict.PHASE_F_HZ / 1e3:g} kHz, {predict.PHASE_SAMPLES} points a period")
    summary = []
    for corner in chain.CORNERS:
        figures = chain.figures(sizing, tables, corner)
        curve = predict.phase_curve(figures)
        swings = " ".join(f"{v:.3f}" for v in figures.swings_v)
        print(f"\n{table(curve, corner)}\n  (f_hp {figures.f_hp_hz:.1f} Hz, G_ss {figures.gain_db:.2f} dB, "
              f"swings S1..S4 {swings} V)")
        summary.append(f"{corner:8s} {curve.var_deg:.4f}")
    print("\ncorner   var_deg\n" + "\n".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
