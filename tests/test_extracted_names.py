"""phase_bench's node names read from a netlist: the schematic's hierarchy against signoff's flat extracted lim_amp."""

from pathlib import Path

import pytest

from gauge import phase_bench as pb
from gauge import spice
from gauge.phase_bench import BenchError

# lim_amp as the schematic gives it (cells/lim_amp.spice), cut down: offset_loop's X, SPD, SND and three more nets
HIERARCHICAL = """* The cells of bench phase
.subckt offset_loop VDD VSS SP SN FP FN VBN VBL
xsense_ra_p SP SPD VSS sky130_fd_pr__res_xhigh_po_0p35 l=380.0
xsense_rb SPD SND VSS sky130_fd_pr__res_xhigh_po_0p35 l=40.0
xsense_ra_n SN SND VSS sky130_fd_pr__res_xhigh_po_0p35 l=380.0
xint_a PA SPD IT VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=20.0 nf=1 mult=2 m=2
xcap_mim X VBN sky130_fd_pr__cap_mim_m3_1 w=30.0 l=30.0 mult=3 m=3
xfb_a FN X SA VSS sky130_fd_pr__nfet_03v3_nvt w=1.0 l=0.9
+ nf=1 mult=1 m=1
.ends offset_loop
.subckt lim_bias VDD VSS VBN VBL PG
xstart PG SU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=1.0 nf=1 m=1
.ends lim_bias
.subckt lim_amp VDD VSS INP INN OUTP OUTN
xs1 VDD VSS INP INN O1P O1N VBN s1_stage
xloop VDD VSS OUTP OUTN O1P O1N VBN VBL offset_loop
xbias VDD VSS VBN VBL PG lim_bias
.ends lim_amp
"""

# the same nets as signoff's extraction names them (flat, xloop/X becomes xloop_X), with its wiring capacitors
FLAT = """* The cells of bench phase
* lim_amp, extracted by Magic
.subckt lim_amp VDD VSS INP INN OUTP OUTN
X0 O1P INP xs1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=1
X1 OUTP xloop_SPD VSS sky130_fd_pr__res_xhigh_po_0p35 l=380
X2 xloop_SPD xloop_SND VSS sky130_fd_pr__res_xhigh_po_0p35 l=40
X3 xloop_PA xloop_SPD xloop_IT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20
X4 xloop_X VBN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X5 O1N xloop_X xloop_SA VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9
X6 PG xbias_SU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X7 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2
Cw0 O1P VSS 1.2e-15
Cw1 VBN xloop_X 2.1e-15
Rfloat0 net_3_4 0 1e15
.ends lim_amp
"""


def test_hierarchical_names():
    nodes = pb.find_nodes(HIERARCHICAL)
    assert not nodes.flat
    assert (nodes.x, nodes.spd, nodes.snd) == ("xdut.xloop.x", "xdut.xloop.spd", "xdut.xloop.snd")
    assert (nodes.vbn, nodes.vbl, nodes.pg, nodes.o1p, nodes.o1n) == (
        "xdut.vbn", "xdut.vbl", "xdut.pg", "xdut.o1p", "xdut.o1n")
    assert nodes.loop == tuple(f"xdut.xloop.{net}" for net in ("it", "pa", "sa", "snd", "spd", "x"))


def test_flat_names():
    nodes = pb.find_nodes(FLAT)
    assert nodes.flat
    assert (nodes.x, nodes.spd, nodes.snd) == ("xdut.xloop_x", "xdut.xloop_spd", "xdut.xloop_snd")
    assert (nodes.vbn, nodes.vbl, nodes.pg, nodes.o1p, nodes.o1n) == (
        "xdut.vbn", "xdut.vbl", "xdut.pg", "xdut.o1p", "xdut.o1n")
    assert nodes.loop == tuple(f"xdut.xloop_{net}" for net in ("it", "pa", "sa", "snd", "spd", "x"))


def test_first_definition_counts():
    # ngspice keeps a subcircuit's first definition, and signoff writes the extracted cell first
    assert pb.find_nodes(FLAT + HIERARCHICAL).flat
    assert not pb.find_nodes(HIERARCHICAL + FLAT).flat


@pytest.mark.parametrize("text, gone", [
    (FLAT.replace("xloop_X", "net_7_9"), "xloop.x"),           # X unmatched by LVS: named by its place
    (FLAT.replace("X6 PG", "X6 xbias_PG"), "pg"),               # PG taken for an inner net of xbias
    (FLAT.replace("xloop_SND", "xloop_snd_"), "xloop.snd"),
    (HIERARCHICAL.replace("VBL offset_loop", "VBX offset_loop").replace("VBN VBL PG", "VBN VBX PG"), "vbl"),
    (HIERARCHICAL.replace("xcap_mim X ", "xcap_mim XC ").replace("FN X SA", "FN XC SA"), "xloop.x"),
])
def test_a_missing_node_fails(text, gone):
    with pytest.raises(BenchError, match=f"no node {gone}"):
        pb.find_nodes(text)


def test_loop_nodes_named_both_ways_fail():
    # X in the hierarchy (xloop.x), the sense divider only as flat nets (xloop_spd): not one netlist's names
    text = HIERARCHICAL.replace("SPD", "SPD2").replace("SND", "SND2")
    text = text.replace(".ends lim_amp", "rtie xloop_spd xloop_snd 1k\n.ends lim_amp")
    with pytest.raises(BenchError, match="named unlike"):
        pb.find_nodes(text)


@pytest.mark.parametrize("text", [
    "",
    FLAT.replace(".subckt lim_amp", ".subckt lim_amp_old").replace(".ends lim_amp", ".ends lim_amp_old"),
    FLAT.replace(".ends lim_amp\n", ""),                                   # no .ends
    HIERARCHICAL.replace("VBN VBL offset_loop", "VBN offset_loop"),         # one node short of offset_loop's ports
    FLAT.replace("Cw0 O1P VSS 1.2e-15", "Cw0 O1P"),                         # a capacitor with one node
    FLAT.replace(".subckt lim_amp VDD VSS INP INN OUTP OUTN", ".subckt"),    # a .subckt without a name
])
def test_garbled_netlist_fails(text):
    with pytest.raises(BenchError):
        pb.find_nodes(text)


def test_rendered_decks_use_the_flat_names():
    setting = pb.Setting(Path("h.spice"), Path("c.spice"), 1.2, Path("."), nodes=pb.find_nodes(FLAT))
    op = pb.render(setting, "op", amp_v=0.0, ic=[], op_only=True)
    run = pb.render(setting, "run", amp_v=3e-3, ic=[(setting.nodes.x, 0.5)], tstop_s=pb.PERIOD_S,
                    save_nodes=[setting.nodes.x])
    for deck in (op, run):
        assert "xdut.xloop." not in deck and "v(xdut.xloop_spd)" in deck and "v(xdut.pg)" in deck
    assert "v(xdut.xloop_x) gt lo" in op
    assert ".ic v(xdut.xloop_x)=0.500000000" in run and "let vx = v(xdut.xloop_x) - v(xdut.vbn)" in run


def test_render_without_node_names_fails():
    with pytest.raises(BenchError):
        pb.render(pb.Setting(Path("h.spice"), Path("c.spice"), 1.2, Path(".")), "op", amp_v=0.0, ic=[],
                  op_only=True)


@pytest.mark.parametrize("warning", ["Warning : IC on non-existent node - xdut.xloop_x, ignored",
                                     "Warning : Nodeset on non-existent node - xdut.pg, ignored"])
def test_a_run_that_ngspice_ran_without_a_node_fails(monkeypatch, tmp_path, warning):
    (tmp_path / spice.LOG_FILE).write_text(f"{warning}\nNo. of Data Rows : 1\n")
    monkeypatch.setattr(pb.spice, "run", lambda job, root: spice.Result(job.name, tmp_path, {}, ""))
    setting = pb.Setting(Path("h.spice"), Path("c.spice"), 1.2, tmp_path)
    with pytest.raises(BenchError, match="non-existent node"):
        pb.run_deck(setting, "op", "* op\n.end\n")
    (tmp_path / spice.LOG_FILE).write_text("No. of Data Rows : 1\n")
    assert pb.run_deck(setting, "op", "* op\n.end\n").folder == tmp_path
