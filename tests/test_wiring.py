"""Wiring capacitance of named nets read from an extracted netlist (gauge.wiring)."""

import pytest

from gauge import wiring

NETLIST = """* lim_amp, extracted by Magic
.subckt lim_amp VDD VSS OUTP OUTN
Cw0 OUTN OUTP 1.46e-15
Cw1 OUTP VSS 3.5e-15
Cw2 VSS OUTN 2f
C3 o1p
+ o1n 11.5f
.ends
"""


def test_totals_and_parts_in_ff():
    found = wiring.wiring(NETLIST, ["OUTP", "OUTN", "o1p"])
    assert found["OUTP"][0] == pytest.approx(4.96)
    assert found["OUTN"][0] == pytest.approx(3.46)
    assert found["o1p"] == (pytest.approx(11.5), [("o1n", pytest.approx(11.5))])


def test_largest_part_first_in_both_orders():
    a = wiring.wiring("C1 X A 1f\nC2 X B 2f\n", ["X"])["X"][1]
    b = wiring.wiring("C1 X B 2f\nC2 X A 1f\n", ["X"])["X"][1]
    assert [n for n, _ in a] == [n for n, _ in b] == ["B", "A"]


@pytest.mark.parametrize("text, farad", [("3ff", 3e-15), ("3f", 3e-15), ("2p", 2e-12), ("4e-15", 4e-15)])
def test_values_with_and_without_prefix(text, farad):
    assert wiring.value_f(text) == pytest.approx(farad)


def test_case_of_a_net_name_does_not_matter():
    assert wiring.wiring(NETLIST, ["outp"])["outp"][0] == pytest.approx(4.96)


@pytest.mark.parametrize("text, says", [
    ("C1 X A\n", "not understood"),
    ("C1 X A 1q\n", "not a capacitance"),
    ("R1 X A 1k\n", "no capacitor"),
])
def test_garbled_or_empty_fails(text, says):
    with pytest.raises(wiring.WiringError, match=says):
        wiring.wiring(text, ["X"])


def test_a_net_on_no_capacitor_fails():
    with pytest.raises(wiring.WiringError, match="no capacitor on net O2P"):
        wiring.wiring(NETLIST, ["O2P"])


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice"), "OUTP"]) == 1
