"""Exact reduction of an extracted netlist (gauge.netreduce): parallel fingers merged, tied dummies dropped."""

import pytest

from gauge import netreduce

FLAT = """* lim_amp, extracted by Magic
.subckt lim_amp VDD VSS INP INN OUTP OUTN
X0 tail INN o1p VSS sky130_fd_pr__nfet_03v3_nvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.9
X1 tail INN o1p VSS sky130_fd_pr__nfet_03v3_nvt ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.9
X2 o1p INN tail VSS sky130_fd_pr__nfet_03v3_nvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.9
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt ad=0.29 pd=2.58 as=3.48 ps=30.96 w=1 l=0.9
X4 a VDD VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.06
X5 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.06
X6 tail INN o1p VSS sky130_fd_pr__nfet_03v3_nvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1
+ l=2
C0 o1p VSS 1f
.ends
"""


def test_fingers_on_the_same_nets_and_size_merge_with_their_junctions_summed():
    text, counts = netreduce.reduce(FLAT)
    merged = [line for line in text.splitlines() if line.startswith("XM")]
    assert counts == {"mos_in": 5, "mos_out": 3, "dropped": 2}
    first = merged[0].split()
    assert first[1:5] == ["tail", "INN", "o1p", "VSS"] and "mult=2" in first and "m=2" in first
    # mean ad of 0.145 and 0.29, so that two of them hold the fingers' total area
    assert "ad=0.2175" in first and "pd=1.935" in first


def test_drain_and_source_swapped_stay_apart_and_other_l_stays_apart():
    text, _ = netreduce.reduce(FLAT)
    merged = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert ["o1p", "INN", "tail", "VSS"] in [m[1:5] for m in merged]
    assert any("l=2" in m for m in merged) and any("l=0.9" in m and "m=2" in m for m in merged)


def test_dummies_and_tied_resistors_are_dropped_and_the_rest_kept():
    text, _ = netreduce.reduce(FLAT)
    assert "VSS VSS VSS VSS" not in text and "X5 " not in text
    assert "X4 a VDD VSS" in text and "C0 o1p VSS 1f" in text and text.index("XM0") < text.index(".ends")


def test_order_of_fingers_does_not_change_the_merged_device():
    lines = FLAT.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    a = [l for l in netreduce.reduce(FLAT)[0].splitlines() if l.startswith("XM0")]
    b = [l for l in netreduce.reduce(swapped)[0].splitlines() if l.startswith("XM0")]
    assert a == b


@pytest.mark.parametrize("bad, says", [
    ("X9 a b c d sky130_fd_pr__nfet_01v8_lvt w=1\n", "no l"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=1 junk\n", "not understood"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2\n", "already multiplied"),
])
def test_garbled_or_multiplied_fingers_fail(bad, says):
    with pytest.raises(netreduce.ReduceError, match=says):
        netreduce.reduce(FLAT.replace(".ends", bad + ".ends"))


def test_a_mos_after_the_last_ends_fails():
    with pytest.raises(netreduce.ReduceError, match="outside"):
        netreduce.reduce(FLAT + "X9 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n")
