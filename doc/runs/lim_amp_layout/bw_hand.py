"""Hand estimate of lim_amp's bandwidth after extraction, from the wiring capacitance that extraction adds to the
chain's nodes (gauge.wiring) and the schematic's stage poles: the one-point comparison of the wiring figures.

    build/venv/bin/python doc/runs/lim_amp_layout/bw_hand.py EXTRACTED.spice > doc/runs/lim_amp_layout/bw_hand.txt

Each stage's pole fp = 1 / (2 pi R C): the wiring adds C_w to C = 1 / (2 pi R fp), so fp' = fp / (1 + 2 pi R fp C_w),
with C_w the node's wiring to everything but its pair plus twice its coupling to its pair (differential signal).
Four real poles give the chain's -3 dB point where prod (1 + (f / fp_i)^2) = 2; the schematic's own ratio of
simulated to four-pole bandwidth carries over to the extracted one.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from gauge import wiring  # noqa: E402

# tt, schematic: the stage poles that the lim_amp page gives (simulated, each stage alone in the chain), the
# load resistances (lim_amp page: S1 48.91 kOhm; lim_stage 149.08 kOhm) and the chain's simulated bandwidth
POLES_MHZ = {"S1": 95.6, "S2": 24.2, "S3": 23.6, "S4": 41.7}
LOAD_KOHM = {"S1": 48.91, "S2": 149.08, "S3": 149.08, "S4": 149.08}
NODES = {"S1": ("o1p", "o1n"), "S2": ("o2p", "o2n"), "S3": ("o3p", "o3n"), "S4": ("OUTP", "OUTN")}
BW_SCHEMATIC_MHZ = 12.701          # signoff sim signoff/lim_amp.toml ac --schematic, tt, on the same cells
BW_EXTRACTED_MHZ = 7.986632          # .ci/run on a clean clone of 677114d: its signoff run's ac bench, tt, extracted


def chain_bw_mhz(poles: list[float]) -> float:
    lo, hi = 0.0, min(poles)
    for _ in range(200):
        f = (lo + hi) / 2
        if math.prod(1 + (f / p) ** 2 for p in poles) < 2:
            lo = f
        else:
            hi = f
    return (lo + hi) / 2


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: bw_hand.py EXTRACTED.spice", file=sys.stderr)
        return 2
    text = Path(argv[0]).read_text()
    found = wiring.wiring(text, [n for pair in NODES.values() for n in pair])
    poles_ext = []
    for stage, (p, n) in NODES.items():
        cw = []
        for node, other in ((p, n), (n, p)):
            total, parts = found[node]
            pair = sum(ff for name, ff in parts if name.lower() == other.lower())
            cw.append(total + pair)        # the pair's part once more: twice in all
        cw_ff = sum(cw) / 2
        fp = POLES_MHZ[stage]
        c_ff = 1e15 / (2 * math.pi * LOAD_KOHM[stage] * 1e3 * fp * 1e6)
        fp_ext = fp / (1 + cw_ff / c_ff)
        poles_ext.append(fp_ext)
        print(f"{stage}: node C {c_ff:.1f} fF + wiring {cw_ff:.1f} fF: pole {fp:.1f} -> {fp_ext:.1f} MHz")
    bw_sch_hand = chain_bw_mhz(list(POLES_MHZ.values()))
    bw_ext_hand = chain_bw_mhz(poles_ext)
    ratio = BW_SCHEMATIC_MHZ / bw_sch_hand
    estimate = bw_ext_hand * ratio
    print(f"four poles: schematic {bw_sch_hand:.2f} MHz (simulated {BW_SCHEMATIC_MHZ:.2f}, ratio {ratio:.3f}); "
          f"extracted {bw_ext_hand:.2f} MHz")
    print(f"bw_hand_mhz = {estimate:.2f}  against the extracted run's {BW_EXTRACTED_MHZ:.2f} "
          f"({100 * (estimate / BW_EXTRACTED_MHZ - 1):+.1f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
