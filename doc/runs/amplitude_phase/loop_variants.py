"""Scratch variants of the offset loop for the study's attempts: `python doc/runs/amplitude_phase/loop_variants.py NAME`.

Copies cells/*.spice to build/variants/NAME/cells, edits the copy of offset_loop.spice as the variant says, and
writes build/variants/NAME/lim_amp.toml, a signoff configuration with the locked limits, these cells and the
project's benches (and ac_p8 / ac_n8: the ac bench at +8 and -8 mV input offset, for the loop's range). Then, for
example: `signoff sim build/variants/hs2/lim_amp.toml phase --schematic --corner tt --samples 4`.

The variants (*Amplitude to phase*, "Attempts"):
  hs   the OTA switched hard: divider k = 0.5 (190, 380, 190 um), integrator tail 40 units (I_t / 4), the MIM
       doubled by a cap_mim_m3_2 of 3 x 30 x 30 um stacked on the cap_mim_m3_1, R_deg 40 um
  hs2  as hs with the tail at 20 units (I_t / 2), R_deg 80 um, and each mirror one unit of 1 x 4 um (its
       nodes about ten times faster)
They were written against the cells before the n cascode's replica gate (VCN); the edits apply to either.
"""

import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
CELLS = ("lim_stage", "s1_stage", "offset_loop", "lim_bias", "lim_amp")
PORTS = {"lim_stage": "VDD VSS INP INN OUTP OUTN VBN", "s1_stage": "VDD VSS INP INN OUTP OUTN VBN",
         "offset_loop": "VDD VSS SP SN FP FN VBN VBL", "lim_bias": "VDD VSS VBN VBL PG",
         "lim_amp": "VDD VSS INP INN OUTP OUTN"}
TAIL = "{name} {drain} VBL {source} VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=2.0 nf=1 m=1"


def set_length(text: str, instance: str, l_um: float) -> str:
    line = re.compile(rf"^({instance} .* l=)[0-9.]+(\b.*)$", re.M)
    if not line.search(text):
        raise SystemExit(f"no instance {instance}")
    return line.sub(rf"\g<1>{l_um}\2", text)


REPLICA = "{name} {drain} CB {source} VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=2.0 nf=1 m=1"
CASC_BIAS_UNITS = 4


def tail(text: str, units: int) -> str:
    """The integrator's tail as units in series; where the n cascode has its replica gate, the replica's
    source follows (2 units / the cascode bias's 4 diode units, as gauge.design.lim_amp writes it)."""
    text = re.sub(r"^xint_tail\d+ .*\n", "", text, flags=re.M)
    lines = [TAIL.format(name=f"xint_tail{i}", drain="IT" if i == 0 else f"IT{i}",
                         source="VSS" if i == units - 1 else f"IT{i + 1}") for i in range(units)]
    text = text.replace("* mirrors:", "\n".join(lines) + "\n* mirrors:", 1)
    if "xrep_src0" in text:
        n = 2 * units // CASC_BIAS_UNITS
        text = re.sub(r"^xrep_src\d+ .*\n", "", text, flags=re.M)
        lines = [REPLICA.format(name=f"xrep_src{i}", drain="VCN" if i == 0 else f"REP_SRC_{i}",
                                source="VDD" if i == n - 1 else f"REP_SRC_{i + 1}") for i in range(n)]
        text = text.replace("xrep_casc ", "\n".join(lines) + "\nxrep_casc ", 1)
    return text


def stacked_mim(text: str) -> str:
    line = re.search(r"^xcap_mim X VBN sky130_fd_pr__cap_mim_m3_1 (.*)$", text, re.M)
    if line is None:
        raise SystemExit("no xcap_mim")
    return text.replace(line.group(0), line.group(0) + f"\nxcap_mim2 X VBN sky130_fd_pr__cap_mim_m3_2 {line.group(1)}")


def short_mirrors(text: str, l_um: float) -> str:
    out = []
    for line in text.splitlines():
        fields = line.split()
        if line.startswith(("xmirror_", "xrep_m")):
            name = fields[0]
            if not name.endswith("0"):
                continue
            rail = "VDD" if "pfet" in line else "VSS"
            fields[3], fields[4] = rail, rail
            line = re.sub(r"l=[0-9.]+", f"l={l_um}", " ".join(fields))
        out.append(line)
    return "\n".join(out) + "\n"


def variant(name: str, text: str) -> str:
    text = set_length(text, "xsense_ra_p", 190.0)
    text = set_length(text, "xsense_ra_n", 190.0)
    text = set_length(text, "xsense_rb", 380.0)
    text = stacked_mim(text)
    if name == "hs":
        return set_length(tail(text, 40), "xfb_rdeg", 40.0)
    if name == "hs2":
        return short_mirrors(set_length(tail(text, 20), "xfb_rdeg", 80.0), 4.0)
    raise SystemExit(f"no variant {name}: hs or hs2")


def main(argv) -> int:
    if len(argv) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    name = argv[1]
    out = ROOT / "build" / "variants" / name
    (out / "cells").mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        shutil.copy(ROOT / "cells" / f"{cell}.spice", out / "cells" / f"{cell}.spice")
    loop = out / "cells" / "offset_loop.spice"
    loop.write_text(variant(name, loop.read_text()))
    for sign, label in (("", "p8"), ("-", "n8")):
        deck = (ROOT / "benches" / "ac.sp").read_text()
        if "vid d 0 dc 3m ac 1" not in deck:
            raise SystemExit("the ac bench's input line moved")
        (out / f"ac_{label}.sp").write_text(deck.replace("vid d 0 dc 3m ac 1", f"vid d 0 dc {sign}8m ac 1"))
    rel = out.relative_to(ROOT)
    parts = ['# scratch signoff configuration of a loop variant; written by doc/runs/amplitude_phase/loop_variants.py',
             'include = "signoff/lim_amp.limits.toml"']
    for cell in CELLS:
        parts.append(f'[[cell]]\nname = "{cell}"\nlayout = ""\nschematic = "{rel}/cells/{cell}.spice"\n'
                     f'ports = "{PORTS[cell]}"\n')
    for bench in ("ac", "offset", "startup", "psrr", "noise"):
        extra = 'may_fail = ["f_hp_khz", "bw_mhz"]\n' if bench == "ac" else ""
        parts.append(f'[[bench]]\nname = "{bench}"\ndeck = "benches/{bench}.sp"\n{extra}')
    for label in ("p8", "n8"):
        parts.append(f'[[bench]]\nname = "ac_{label}"\ndeck = "{rel}/ac_{label}.sp"\nmay_fail = ["f_hp_khz", "bw_mhz"]\n')
    for bench in ("phase", "phase_step"):
        parts.append(f'[[bench]]\nname = "{bench}"\ncommand = "build/venv/bin/python -m gauge.phase_bench {bench}"\n'
                     f'cell = "lim_amp"\n')
    (out / "lim_amp.toml").write_text("\n".join(parts))
    print(f"{out / 'lim_amp.toml'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
