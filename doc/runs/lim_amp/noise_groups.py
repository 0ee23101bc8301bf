"""lim_amp's input-referred noise 10 kHz..3 MHz by group of devices, from ngspice's per-device totals (build/lim_amp_hand/RUN/run.log of noise_split.sp).

usage: python noise_groups.py OUT RUN ...   (OUT: run.py's output folder; RUN: noise_split_tt, noise_split_plain_tt)
ngspice integrates each device's input-referred density over the band (inoise_total.DEVICE); the powers add.
"""

import math
import re
import sys
from pathlib import Path

from gauge import spice

# the first pattern found names a device's group; a kit resistor shows only its heads (rend1, rend2),
# a plain one (plain_resistors.py) is named r... in place of x...
GROUPS = (
    (r"xs1\.\w*pair", "S1 pair"), (r"xs1\.\w*load", "S1 loads"), (r"xs1\.\w*tail", "S1 tail"),
    (r"xs2\.", "S2"), (r"xs[34]\.", "S3, S4"), (r"xloop\.\w*fb_tail", "feedback tails"),
    (r"xloop\.\w*fb_", "feedback pair and R_deg"), (r"xloop\.\w*sense", "sense divider"),
    (r"xloop\.", "loop, the rest"), (r"xbias\.", "bias"), (r"^inoise_total_rs[pn]$", "source resistors"),
)
# a device's total: inoise_total.m.PATH.MODEL (MOS) or inoise_total_PATH (resistor), no part suffix
DEVICE_TOTAL = re.compile(r"^inoise_total(?:\.m\.\S+\.msky130_fd_pr__\w+|_(?:r\.)?\S+?)$")
PART = re.compile(r"(_thermal|_1overf|\.(id|1overf|ig[bds]|rb\w\w|rd|rs|rg))$")


def group_of(name: str) -> str:
    for pattern, label in GROUPS:
        if re.search(pattern, name):
            return label
    raise SystemExit(f"noise_groups: no group for {name}")


def report(out: Path, run: str) -> None:
    values = spice.read_log_values(out / run / "run.log")
    total = values.pop("inoise_total")
    groups = {}
    for name, v in values.items():
        if PART.search(name) or not DEVICE_TOTAL.match(name):
            continue
        label = group_of(name)
        groups[label] = groups.get(label, 0.0) + v ** 2
    print(f"{run}: lim_amp, input-referred, 10 kHz..3 MHz: {total * 1e6:.2f} uVrms in all; "
          f"the groups add to {math.sqrt(sum(groups.values())) / total:.5f} of it")
    for label, v2 in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"  {label:28s} {math.sqrt(v2) * 1e6:6.2f} uVrms  {100 * v2 / total ** 2:5.1f} %")
    for part, what in (("id", "channel"), ("1overf", "flicker")):
        v2 = sum(values[f"inoise_total.m.xdut.xs1.xpair_{side}.msky130_fd_pr__nfet_03v3_nvt.{part}"] ** 2
                 for side in ("a", "b"))
        print(f"  S1 pair, {what} alone: {math.sqrt(v2) * 1e6:.2f} uVrms")


if __name__ == "__main__":
    for name in sys.argv[2:]:
        report(Path(sys.argv[1]), name)
