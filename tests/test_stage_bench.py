"""stage_ac bench measured on a linear stand-in of known gain, pole, current and tail node."""

import subprocess
from pathlib import Path

import pytest

from gauge import kit

BENCH = Path(__file__).parents[1] / "benches" / "stage_ac.sp"

# differential gain 2 gm R_L = 2 * 15 uS * 200 kOhm = 6 (15.56 dB);
# pole 1 / (2 pi 200 kOhm (40 + 10) fF) = 15.92 MHz
STAND_IN = """
.subckt lim_stage VDD VSS INP INN OUTP OUTN VBN
rload_a VDD OUTN 200k
rload_b VDD OUTP 200k
cpar_a OUTN VSS 10f
cpar_b OUTP VSS 10f
gpair_a OUTN VSS INP INN 15u
gpair_b OUTP VSS INN INP 15u
itail VDD VSS 3u
vtail TAIL VSS 0.3
.ends lim_stage
"""


def run_bench(tmp_path, stand_in):
    text = BENCH.read_text().splitlines()
    deck = [text[0], ".param vdd = 1.2", f".lib {kit.library_path()} tt", stand_in] + text[1:]
    path = tmp_path / "stage_ac.sp"
    path.write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=300)
    figures = {}
    for line in run.stdout.splitlines():
        name, sep, value = line.partition("=")
        if sep and name.strip() in ("gain_db", "bw_mhz", "idd_ua", "vtail_mv"):
            figures[name.strip()] = float(value.split()[0])
    return run, figures


def test_bench_against_hand_figures(tmp_path):
    run, figures = run_bench(tmp_path, STAND_IN)
    assert run.returncode == 0, run.stderr
    assert figures["gain_db"] == pytest.approx(15.563, abs=0.02)
    assert figures["bw_mhz"] == pytest.approx(15.92, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(3.0, rel=0.001)
    assert figures["vtail_mv"] == pytest.approx(300.0, rel=0.001)


def test_bench_without_cell_fails(tmp_path):
    run, figures = run_bench(tmp_path, "")
    assert "gain_db" not in figures
