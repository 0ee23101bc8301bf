"""lim_stage sizing record and its rendered netlist."""

import dataclasses
import subprocess

import pytest

from gauge import kit, netlist
from gauge.design import stage


def render(sizing):
    return netlist.render("lim_stage.spice.j2", sizing, "gauge netlist lim_stage")


def test_first_line_names_the_command():
    first = render(stage.lim_stage_sizing()).splitlines()[0]
    assert first.startswith("* lim_stage") and "`gauge netlist lim_stage`" in first


def test_ports_in_order():
    lines = render(stage.lim_stage_sizing()).splitlines()
    assert ".subckt lim_stage VDD VSS INP INN OUTP OUTN VBN" in lines


def test_devices_are_single_finger_instances():
    text = render(stage.lim_stage_sizing())
    mos = [line for line in text.splitlines() if "nfet_01v8_lvt" in line]
    assert len(mos) == 3
    assert all(" nf=1 " in line and " w=1.0 " in line for line in mos)


def test_size_just_past_range_writes_nothing(tmp_path):
    bad = dataclasses.replace(stage.lim_stage_sizing(), pair_l_um=0.34)
    out = tmp_path / "lim_stage.spice"
    with pytest.raises(kit.SizeError):
        netlist.write("lim_stage.spice.j2", bad, "gauge netlist lim_stage", out)
    assert not out.exists()


def test_no_fingers_fails():
    with pytest.raises(kit.SizeError):
        render(dataclasses.replace(stage.lim_stage_sizing(), tail_fingers=0))


def test_missing_template_value_fails():
    class Partial:
        name = "lim_stage"

        def check(self):
            return self

    with pytest.raises(Exception, match="pair_fingers|undefined"):
        render(Partial())


def test_load_length_by_hand():
    # weff = 0.35 - 0.056 - 0.0672 * 0.34 = 0.271152 um; l = 187500 * 0.271152 / 2000 + 0.0592
    assert stage.xhigh_po_length_um(187.5e3) == pytest.approx(25.479, abs=0.001)
    assert stage.first_cut_budget().load_l_um == pytest.approx(25.48)


def test_load_at_a_corner_by_hand():
    # ss_hot: Rs = 2300 ohm/sq, no temperature term (as ngspice runs the model);
    # heads 2 x 188.2 / (0.271152 + 1.41) = 223.9 ohm
    l_um = 20.0
    body = 2300 * (l_um - 0.0592) / 0.271152
    assert stage.xhigh_po_ohm(l_um, res="high", temp_c=85) == pytest.approx(body + 223.9, rel=1e-4)
    assert stage.xhigh_po_length_for_um(stage.xhigh_po_ohm(l_um, res="high", temp_c=85),
                                        res="high", temp_c=85) == pytest.approx(l_um)


def test_headroom_bound_follows_the_tail():
    sizing = stage.lim_stage_sizing()
    assert sizing.headroom_mv == pytest.approx(sizing.tail_vdsat_mv + 50)


def test_load_resistance_against_ngspice(tmp_path):
    # second simulation of the load equation: the kit's model at tt, 27 C
    l_um = stage.first_cut_budget().load_l_um
    deck = tmp_path / "load.sp"
    deck.write_text(
        "* load resistance\n"
        f".lib {kit.library_path()} tt\n"
        "vtest a 0 0.1\n"
        f"xload a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_um}\n"
        ".control\nset num_threads=1\nop\nlet r_kohm = -0.1 / i(vtest) / 1e3\nprint r_kohm\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=300)
    assert run.returncode == 0, run.stderr
    found = [line for line in run.stdout.splitlines() if line.startswith("r_kohm")]
    assert found, run.stdout + run.stderr
    r_kohm = float(found[0].split("=")[1])
    # heads add 2 x 112 ohm; the body equation leaves out the voltage and temperature terms
    assert r_kohm == pytest.approx(187.5, rel=0.03)
