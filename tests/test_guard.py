"""Layer check of guard rings, common centroid and dummies, on layouts drawn by the writer."""

import dataclasses
import os
import subprocess
from pathlib import Path

import pytest

from gauge import kit
from gauge.checks import guard, layout_db
from gauge.checks.layout_db import LayoutError, Rect
from gauge.design import stage
from gauge.layout import lim_stage as floorplan
from gauge.layout import magic as tcl
from gauge.layout import writer

ROOT = Path(__file__).parents[1]
COMMAND = "gauge layout lim_stage"


# synthetic members: fingers 200 units wide and 100 long, 0.005 um a unit

def finger(role, x, y=0, l=100, w=200):
    return guard.Member(role, Rect(x, y, x + w, y + l), l, w)


def row(order, y=0, pitch=300):
    return [finger(role, index * pitch, y) for index, role in enumerate(order)]


def test_centroid_offset_of_one_grid_step_passes():
    # B shifted by 2 units in one of two fingers: the centroid moves 1 unit, 0.005 um
    members = [finger("A", 0), finger("A", 900), finger("B", 300), finger("B", 602)]
    found = guard.check_centroid("pair", members, [sorted(members, key=lambda m: m.body.x0)], 0.005)
    assert found.ok, found.text


def test_centroid_offset_just_past_one_grid_step_fails():
    members = [finger("A", 0), finger("A", 900), finger("B", 300), finger("B", 604)]
    found = guard.check_centroid("pair", members, [sorted(members, key=lambda m: m.body.x0)], 0.005)
    assert not found.ok
    assert "largest 0.010" in found.text


@pytest.mark.parametrize("shift_x, shift_y, offsets", [
    (4, 2, "+0.020, +0.010"),
    (2, 4, "+0.010, +0.020"),
])
def test_largest_axis_offset_is_reported_either_way(shift_x, shift_y, offsets):
    # one of two B fingers moved by twice the shift: B's centroid moves by the shift
    members = [finger("A", 0), finger("A", 900),
               finger("B", 300 + 2 * shift_x, 2 * shift_y), finger("B", 600)]
    found = guard.check_centroid("pair", members, [row("ABBA")], 0.005)
    assert f"offset {offsets} um (largest 0.020" in found.text
    assert not found.ok


@pytest.mark.parametrize("rows, expected", [
    (["ABBA"], True),
    (["ABBA", "BAAB"], True),
    (["AB", "BA"], True),
    (["AABB"], False),
    (["ABAB"], False),
    (["AB", "AB"], False),
])
def test_symmetric_orders(rows, expected):
    assert guard.symmetric(rows) is expected


def test_dummy_of_another_size_fails():
    unit = finger("A", 0)
    members = [finger("D", 0, w=100)] + row("ABBA")[0:4] + [finger("D", 1500)]
    found = guard.check_dummies("pair", [members], unit, 0.005)
    assert not found.ok and "left dummy" in found.text


def test_missing_dummy_named_by_side():
    unit = finger("A", 0)
    found = guard.check_dummies("pair", [row("DABBA")], unit, 0.005)
    assert not found.ok and "right end" in found.text and "left" not in found.text
    found = guard.check_dummies("pair", [row("ABBAD")], unit, 0.005)
    assert not found.ok and "left end" in found.text and "right" not in found.text


def sized(order, odd_at=None, l=100, w=200, odd_l=None, odd_w=None):
    """A row in this order, the member at odd_at drawn with another L or W."""
    members = row(order)
    if odd_at is not None:
        m = members[odd_at]
        members[odd_at] = dataclasses.replace(m, l=odd_l or l, w=odd_w or w)
    return members


@pytest.mark.parametrize("odd_at, who", [(1, "A at row 0 place 1"), (2, "B at row 0 place 2"),
                                         (3, "B at row 0 place 3"), (4, "A at row 0 place 4")],
                         ids=["first_a", "first_b", "last_b", "last_a"])
@pytest.mark.parametrize("odd_l", [99, 101], ids=["shorter", "longer"])
def test_one_finger_of_another_length_is_named(odd_at, who, odd_l):
    # one internal unit shorter or longer, A or B, first or last of its role
    found = guard.check_sizes("pair", [sized("DABBAD", odd_at, odd_l=odd_l)], 0.005)
    assert not found.ok
    assert f"{who} (" in found.text and f"is 1 x {odd_l * 0.005:g} um" in found.text
    assert found.text.count(" is ") == 1


@pytest.mark.parametrize("odd_w", [199, 201], ids=["narrower", "wider"])
def test_one_finger_of_another_width_is_named(odd_w):
    found = guard.check_sizes("load", [sized("DBAD", 1, odd_w=odd_w)], 0.005)
    assert not found.ok and "B at row 0 place 1" in found.text


@pytest.mark.parametrize("odd_at, who", [(0, "dummy at row 0 place 0"), (5, "dummy at row 0 place 5")],
                         ids=["left", "right"])
@pytest.mark.parametrize("odd_l", [90, 110], ids=["shorter", "longer"])
def test_dummy_longer_or_shorter_fails_both_checks(odd_at, who, odd_l):
    members = sized("DABBAD", odd_at, odd_l=odd_l)
    found = guard.check_sizes("pair", [members], 0.005)
    assert not found.ok and who in found.text
    side = "left" if odd_at == 0 else "right"
    found = guard.check_dummies("pair", [members], finger("A", 0), 0.005)
    assert not found.ok and f"{side} dummy is 1 x {odd_l * 0.005:g} um" in found.text


@pytest.mark.parametrize("order", ["AB", "BA"])
def test_two_fingers_of_unequal_length_fail_whichever_comes_first(order):
    members = [finger(order[0], 0, l=100), finger(order[1], 300, l=102)]
    found = guard.check_sizes("pair", [members], 0.005)
    assert not found.ok and "no size is held by most" in found.text
    assert "0.5 um: " in found.text and "0.51 um: " in found.text


def test_equal_sizes_pass():
    found = guard.check_sizes("pair", [row("DABBAD"), row("DBAABD", y=500)], 0.005)
    assert found.ok and "all 12 fingers and dummies are 1 x 0.5 um" in found.text


@pytest.mark.parametrize("first, second", [(100, 102), (102, 100)], ids=["a_shorter", "b_shorter"])
def test_finger_size_of_a_tie_is_the_dummies_one(first, second):
    # one A and one B of unequal L: the dummies' L decides the size the dummies are held to
    members = [finger("D", 0, l=102), finger("A", 300, l=first), finger("B", 600, l=second),
               finger("D", 900, l=102)]
    assert guard.finger_size([members]) == (200, 102)


def untied(order, net="a_10_20#"):
    """X at both row ends, of the finger's size: drawn dummies on a floating net."""
    members = [dataclasses.replace(m, nets=(net,)) if m.role == "X" else m for m in row(order)]
    return guard.with_untied([members], (200, 100))


def test_untied_dummy_is_not_a_missing_one():
    rows = untied("XABBAX")
    assert [m.role for m in rows[0]] == list("UABBAU")
    found = guard.check_dummies("pair", rows, finger("A", 0), 0.005)
    assert not found.ok
    assert "row 0's left dummy is drawn but not tied to VSS (on a_10_20#)" in found.text
    assert "right dummy is drawn but not tied" in found.text and "no dummy" not in found.text


def test_device_of_another_size_at_a_row_end_is_no_dummy():
    members = [dataclasses.replace(m, w=100) if m.role == "X" else m for m in row("XABBAD")]
    rows = guard.with_untied([members], (200, 100))
    assert rows[0][0].role == "X"
    found = guard.check_dummies("pair", rows, finger("A", 0), 0.005)
    assert "row 0 has no dummy at its left end" in found.text


def test_centroid_counts_a_and_b_only():
    rows = untied("XABBAX")
    found = guard.check_centroid("pair", rows[0], rows, 0.005)
    assert found.ok and "order ABBA " in found.text
    # an untied dummy on one side only must not break the order either
    rows = untied("XABBAD")
    found = guard.check_centroid("pair", rows[0], rows, 0.005)
    assert found.ok, found.text


def test_unjudged_dummy_end_fails_as_an_error():
    # the left end's net is shorted to the tie net and to A: a dummy or an A finger
    members = row("?ABBAD")
    members[0] = dataclasses.replace(members[0], maybe=frozenset("AD"), nets=("INP",))
    found = guard.check_dummies("pair", [members], finger("A", 0), 0.005)
    assert not found.ok and not found.judged
    assert found.text.startswith("cannot judge row 0's left end")
    assert found.line("lim_stage").startswith("ERROR lim_stage pair dummies: cannot judge")


def test_end_on_a_shorted_net_that_cannot_be_a_tie_is_no_dummy():
    members = row("?ABBAD")
    members[0] = dataclasses.replace(members[0], maybe=frozenset("AB"), nets=("INP",))
    found = guard.check_dummies("pair", [members], finger("A", 0), 0.005)
    assert not found.ok and found.judged and "row 0 has no dummy at its left end" in found.text


def test_missing_dummy_is_reported_beside_what_cannot_be_judged():
    found = guard.check_dummies("pair", [row("ABBAD")], finger("A", 0), 0.005,
                                sizes_unknown="Magic reports a device with several lengths")
    assert not found.ok and found.judged
    assert "row 0 has no dummy at its left end" in found.text
    assert "cannot judge the dummies' size: Magic reports a device with several lengths" in found.text


# Magic's extraction, as read

EXT = """timestamp 1
version 8.3
tech sky130A
equiv "OUTN" "OUTP"
device rsubckt sky130_fd_pr__res_xhigh_po_0p35 3546 1303 3547 1304 l=3316 "VSS" "a_3546_1303#" 0 0 "VSS" 140 30240,1004 "VSS" 0 0
device rsubckt sky130_fd_pr__res_xhigh_po_0p35 3306 1303 3307 1304 l=3316 "VSS" "a_3306_1303#" 0 0 "VDD" 70 30240,1004 "OUTN" 70 30240,1004
device msubckt sky130_fd_pr__nfet_01v8_lvt 2006 511 2007 512 l=150 w=200 "VSS" "INP" 300 0 "OUTN" 200 5800,258 "TAIL" 200 11600,516
"""


def test_a_mim_capacitor_is_read_and_joins_no_group():
    cap = 'device csubckt sky130_fd_pr__cap_mim_m3_1 13482 40 13483 41 w=6000 l=6000 "None" "X" 0 0 "VBN" 0 0\n'
    flat = layout_db.FlatLayout("x", 0.005)
    layout_db.parse_ext(EXT + cap, flat)
    assert [d.model for d in flat.devices].count("sky130_fd_pr__cap_mim_m3_1") == 0
    assert len(flat.devices) == 3


def test_resistor_width_is_read_from_its_ends():
    flat = layout_db.FlatLayout("x", 0.005)
    layout_db.parse_ext(EXT, flat)
    dummy, load, mos = flat.devices
    # both ends on VSS: Magic gives the first end both contacts' length
    assert (dummy.w, dummy.l, dummy.terminals) == (70, 3316, ("VSS", "VSS"))
    assert (load.w, load.l, load.terminals) == (70, 3316, ("VDD", "OUTN"))
    assert (mos.w, mos.l, mos.terminals, mos.substrate) == (200, 150, ("INP", "OUTN", "TAIL"), "VSS")
    assert flat.names("OUTP") == {"OUTN", "OUTP"} and flat.names("INP") == {"INP"}


@pytest.mark.parametrize("line", [
    'device rsubckt sky130_fd_pr__res_xhigh_po_0p35 1 2 3 4 l=3316 "VSS" "a_1_2#" 0 0 "VDD" 70',
    'device rsubckt sky130_fd_pr__res_xhigh_po_0p35 1 2 3 4 l=3316 "VSS" "a_1_2#" 0 0 "VDD" 0 0 "OUTN" 0 0',
    'device msubckt sky130_fd_pr__nfet_01v8_lvt 1 2 3 4 l=150 "VSS" "INP" 300 0 "OUTN" 200 0 "TAIL" 200 0',
    'device msubckt sky130_fd_pr__nfet_01v8_lvt 1 2 3 4 l=150 w=200 "VSS" "INP" 300 0 "OUTN" two 0 "TAIL" 200 0',
    'equiv "OUTN"',
    'device csubckt sky130_fd_pr__cap_mim_m3_1 1 2 3 4 w=6000 l=6000 "None" "X" 0',
], ids=["end_cut_short", "no_contact_length", "mos_without_w", "garbled_length", "equiv_one_name",
        "capacitor_one_plate"])
def test_garbled_extraction_line_fails(line):
    with pytest.raises(LayoutError, match="extraction line 4"):
        layout_db.parse_ext("timestamp 1\nversion 8.3\ntech sky130A\n" + line + "\n",
                            layout_db.FlatLayout("x", 0.005))


def test_known_magic_warnings_are_noted_and_others_fail(tmp_path):
    warn = 'puts stderr {Warning:  Ports "OUTN" and "OUTP" are electrically shorted.}'
    _, noted = layout_db.run_magic_noting(warn, tmp_path, "noted", layout_db.EXTRACT_WARNINGS)
    assert noted == ['Warning:  Ports "OUTN" and "OUTP" are electrically shorted.']
    with pytest.raises(LayoutError, match="electrically shorted"):
        layout_db.run_magic(warn, tmp_path, "plain")
    with pytest.raises(LayoutError, match="something else"):
        layout_db.run_magic_noting(warn + "\nputs stderr {something else}", tmp_path, "other",
                                   layout_db.EXTRACT_WARNINGS)


def test_several_lengths_that_no_notch_explains_cannot_judge_sizes():
    flat = layout_db.FlatLayout("x", 0.005, warnings=[
        "Device has multiple lengths:  scaling all widths to length 150"])
    flat.devices = [layout_db.Device("m", 0, 0, 10, 100, "VSS", ("A", "B", "C"), "mos", Rect(0, 0, 10, 100))]
    rows = [row("DABBAD")]
    assert "1 device(s) with several lengths, 1 of which" in guard.unjudged_sizes(flat, rows, {})
    notched = [dataclasses.replace(m, notched=m.role == "B") for m in rows[0]]
    flat.devices = [dataclasses.replace(flat.devices[0], notched=True)]
    text = guard.unjudged_sizes(flat, [notched], guard.role_labels())
    assert "drawn so here: the B at row 0 place 2" in text and "place 3" in text
    flat.warnings = []
    assert guard.unjudged_sizes(flat, rows, {}) == ""


def test_notched_body_is_found():
    flat = layout_db.FlatLayout("x", 0.005, paint={
        "nmoslvt": [Rect(0, 0, 10, 50), Rect(0, 50, 12, 100), Rect(100, 0, 110, 100)]})
    flat.devices = [layout_db.Device("m", 0, 0, 10, 100, "VSS", ("A", "B", "C"), "mos"),
                    layout_db.Device("m", 100, 0, 10, 100, "VSS", ("A", "B", "C"), "mos")]
    layout_db.place_bodies(flat)
    assert [(d.body, d.notched) for d in flat.devices] == [(Rect(0, 0, 12, 100), True),
                                                           (Rect(100, 0, 110, 100), False)]


def test_grid_closed_and_open_rings():
    frame = Rect(-10, -10, 110, 110)
    ring = [Rect(0, 0, 100, 10), Rect(0, 90, 100, 100), Rect(0, 0, 10, 100), Rect(90, 0, 100, 100)]
    closed, border = guard.Grid(ring, frame).enclosed(Rect(40, 40, 60, 60))
    assert closed and border
    gap = ring[:3] + [Rect(90, 0, 100, 45), Rect(90, 46, 100, 100)]
    closed, _ = guard.Grid(gap, frame).enclosed(Rect(40, 40, 60, 60))
    assert not closed


# layouts drawn by the writer and built by Magic

def build(tmp_path, layout, extra="") -> Path:
    """Build the layout; extra is Tcl after the generated script, for paint the writer does not draw."""
    script = tmp_path / "lim_stage.tcl"
    script.write_text(tcl.render(layout, COMMAND, floorplan.TITLE) + extra)
    env = dict(os.environ, CELL="lim_stage", TCL=str(script), BUILD=str(tmp_path / "build"))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc()),
                          str(ROOT / "layout" / "build.tcl")], cwd=ROOT, env=env,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, (run.stdout + run.stderr)[-2000:]
    return tmp_path / "build" / "mag" / "lim_stage.mag"


def check(tmp_path, layout, extra=""):
    mag = build(tmp_path, layout, extra)
    findings = guard.check_cell("lim_stage", mag, stage.lim_stage_sizing().matched_groups(),
                                tmp_path / "work")
    return {(f.group, f.prop): f for f in findings}


def drawn():
    return writer.build("lim_stage", stage.lim_stage_sizing())


def test_clean_stage_passes(tmp_path):
    found = check(tmp_path, drawn())
    assert all(f.ok for f in found.values()), [f.text for f in found.values() if not f.ok]
    assert {("pair", "guard_ring"), ("pair", "common_centroid"), ("pair", "dummies"), ("pair", "finger_size"),
            ("load", "guard_ring"), ("load", "dummies"), ("load", "finger_size")} <= set(found)
    assert ("cell", "extraction") not in found
    # the loads' width is read from the extraction, not printed as 0
    load = stage.lim_stage_sizing()
    assert f"are {load.load_w_um:g} x " in found["load", "finger_size"].text


def cut_ring_left(layout):
    """Cut 1 um out of the ring's left side, in every layer of it (VBN's met2 runs over it, uncut)."""
    left = [p for p in layout.paints if p.net == "VSS" and p.rect.x0 < floorplan.RING_METAL_NM
            and p.rect.y1 - p.rect.y0 > 10 * floorplan.RING_METAL_NM]
    assert left
    middle = (left[0].rect.y0 + left[0].rect.y1) // 2
    middle -= middle % 5
    for paint in left:
        layout.paints.remove(paint)
        r = paint.rect
        layout.paints += [dataclasses.replace(paint, rect=tcl.Rect(r.x0, r.y0, r.x1, middle - 500)),
                          dataclasses.replace(paint, rect=tcl.Rect(r.x0, middle + 500, r.x1, r.y1))]


def test_ring_with_one_gap_fails(tmp_path):
    layout = drawn()
    cut_ring_left(layout)
    found = check(tmp_path, layout)
    assert not found["pair", "guard_ring"].ok
    assert "open in tap, li, met1" in found["pair", "guard_ring"].text


def test_ring_on_vdd_fails(tmp_path):
    layout = drawn()
    layout.labels = [dataclasses.replace(lab, text="VDD") if lab.text == "VSS" else lab
                     for lab in layout.labels]
    found = check(tmp_path, layout)
    assert not found["pair", "guard_ring"].ok
    assert "on VDD, not VSS" in found["pair", "guard_ring"].text


def test_no_ring_fails(tmp_path):
    layout = drawn()
    layout.paints = [p for p in layout.paints if p.layer not in ("psubdiff", "psubdiffcont")]
    found = check(tmp_path, layout)
    assert not found["pair", "guard_ring"].ok
    assert "open in tap" in found["pair", "guard_ring"].text


def test_aabb_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(floorplan, "ROW_ORDER", "AABB")
    found = check(tmp_path, drawn())
    assert not found["pair", "common_centroid"].ok
    assert "not symmetric" in found["pair", "common_centroid"].text


def test_one_dummy_removed_fails(tmp_path):
    layout = drawn()
    dummy = next(d for d in layout.devices if d.role == "dummy")
    layout.devices.remove(dummy)
    found = check(tmp_path, layout)
    assert not found["pair", "dummies"].ok
    assert "no dummy" in found["pair", "dummies"].text


def test_missing_layout_fails(tmp_path):
    with pytest.raises(LayoutError, match="no layout file"):
        guard.check_cell("lim_stage", tmp_path / "lim_stage.mag",
                         stage.lim_stage_sizing().matched_groups(), tmp_path)


def test_garbled_mag_fails(tmp_path):
    mag = tmp_path / "lim_stage.mag"
    mag.write_text("magic\ntech sky130A\n<< metal1 >>\nrect 0 0 ten 10\n<< end >>\n")
    with pytest.raises(LayoutError):
        guard.check_cell("lim_stage", mag, stage.lim_stage_sizing().matched_groups(), tmp_path / "work")


def test_missing_cell_in_gds_fails(tmp_path):
    gds = build(tmp_path, drawn()).parents[1] / "gds" / "lim_stage.gds"
    with pytest.raises(LayoutError, match="no cell"):
        guard.check_cell("nocell", gds, stage.lim_stage_sizing().matched_groups(), tmp_path / "work")


def test_pair_name_not_found_fails(tmp_path):
    mag = build(tmp_path, drawn())
    group = stage.MatchedGroup("pair", "nfet_01v8_lvt", ("INX", "INY"), "VSS", True)
    with pytest.raises(LayoutError, match="INX"):
        guard.check_cell("lim_stage", mag, [group], tmp_path / "work")


def test_cli_fails_without_a_build(tmp_path, capsys):
    assert guard.main(["lim_stage", "--build", str(tmp_path)]) == 1
    assert "cannot run" in capsys.readouterr().out


def resized(layout, name, factor):
    """The named resistor drawn with its body scaled by factor, on the 10 nm grid the generator needs."""
    d = next(d for d in layout.devices if d.name == name)
    body = round(d.cell.body_nm * factor / 10) * 10
    layout.devices[layout.devices.index(d)] = dataclasses.replace(
        d, cell=dataclasses.replace(d.cell, l_nm=body + (d.cell.l_nm - d.cell.body_nm)))
    return layout


# each load is drawn as series segments; the one on the output net (load_a_0, load_b_0) carries its side
@pytest.mark.parametrize("name, who", [("load_a_0", "A OUTN"), ("load_b_0", "B OUTP")], ids=["load_a", "load_b"])
def test_load_two_percent_short_fails(tmp_path, name, who):
    found = check(tmp_path, resized(drawn(), name, 0.98))
    assert not found["load", "finger_size"].ok
    assert f"1 of 4 fingers and dummies differ" in found["load", "finger_size"].text
    assert f"{who} at row 0 place" in found["load", "finger_size"].text
    assert found["pair", "finger_size"].ok


@pytest.mark.parametrize("name, side", [("load_dummy_l", "left"), ("load_dummy_r", "right")],
                         ids=["left", "right"])
@pytest.mark.parametrize("factor", [0.98, 1.02], ids=["shorter", "longer"])
def test_load_dummy_longer_or_shorter_fails(tmp_path, name, side, factor):
    found = check(tmp_path, resized(drawn(), name, factor))
    assert not found["load", "dummies"].ok
    assert f"row 0's {side} dummy is 0.35 x" in found["load", "dummies"].text
    assert "dummy at row 0 place" in found["load", "finger_size"].text


def test_ring_metal_open_reports_untied_dummies(tmp_path):
    layout = drawn()
    # the ring's left side in met1 only: the pair's left dummies tie to VSS through it
    side = [p for p in layout.paints if p.layer == "metal1" and p.rect.x0 == 0
            and p.rect.x1 == floorplan.RING_METAL_NM and p.rect.y1 - p.rect.y0 > 10 * floorplan.RING_METAL_NM]
    assert len(side) == 1
    layout.paints.remove(side[0])
    found = check(tmp_path, layout)
    assert not found["pair", "guard_ring"].ok and "open in met1" in found["pair", "guard_ring"].text
    assert found["pair", "common_centroid"].ok, found["pair", "common_centroid"].text
    dummies = found["pair", "dummies"].text
    assert not found["pair", "dummies"].ok
    assert "row 0's left dummy is drawn but not tied to VSS" in dummies
    assert "row 1's left dummy is drawn but not tied to VSS" in dummies
    assert "no dummy" not in dummies and "right" not in dummies


def bridge(layout, layer, first, second, width=300):
    """A strap of layer from one label's point to another's: shorts their nets."""
    a, b = (next(lab for lab in layout.labels if lab.text == text) for text in (first, second))
    x0, x1 = sorted((a.x, b.x))
    y0, y1 = sorted((a.y, b.y))
    layout.paints.append(tcl.Paint(layer, tcl.Rect(x0 - width // 2, y0 - width // 2,
                                                   x1 + width // 2, y1 + width // 2), "short"))
    return layout


def test_shorted_outputs_still_judge_the_loads_sizes(tmp_path):
    layout = resized(bridge(drawn(), "metal3", "OUTN", "OUTP"), "load_b_0", 0.98)
    found = check(tmp_path, layout)
    assert not found["cell", "extraction"].ok
    assert 'Ports "OUTN" and "OUTP" are electrically shorted' in found["cell", "extraction"].text
    sizes = found["load", "finger_size"]
    assert not sizes.ok and sizes.judged
    assert "1 of 4 fingers and dummies differ" in sizes.text
    assert "A OUTN or B OUTP (shorted nets) at row 0 place" in sizes.text
    # the pair's roles come from its gates, which the short does not touch
    assert all(found["pair", prop].ok for prop in ("guard_ring", "common_centroid", "finger_size", "dummies"))


def test_shorted_inputs_cannot_judge_the_centroid_but_find_a_missing_dummy(tmp_path):
    layout = bridge(drawn(), "metal3", "INN", "INP")
    dummy = next(d for d in layout.devices if d.role == "dummy")
    layout.devices.remove(dummy)
    found = check(tmp_path, layout)
    assert not found["cell", "extraction"].ok
    centroid = found["pair", "common_centroid"]
    assert not centroid.ok and not centroid.judged
    assert "cannot judge" in centroid.text and "INN and INP shorted" in centroid.text
    assert not found["pair", "dummies"].ok and found["pair", "dummies"].judged
    assert "no dummy" in found["pair", "dummies"].text
    assert found["pair", "guard_ring"].ok and found["pair", "finger_size"].ok


def notch(layout, name, notch_nm=50):
    """Tcl for a notch of gate beside the named device's first finger, over half its width."""
    d = next(d for d in layout.devices if d.name == name)
    gate_x1 = d.x + d.cell.column_x(0) + d.cell.pitch_nm // 2 + d.cell.l_nm // 2
    y0 = d.y + d.cell.diff_y[0]
    box = [v / 1000 for v in (gate_x1, y0, gate_x1 + notch_nm, y0 + d.cell.w_nm // 2)]
    return f"box values {box[0]} {box[1]} {box[2]} {box[3]}; paint nmoslvt\n"


def test_notched_gate_names_what_cannot_be_judged_and_judges_the_rest(tmp_path):
    layout = drawn()
    extra = notch(layout, "pair_a_0")
    # and a fault the notch must not hide: a gap in the ring
    cut_ring_left(layout)
    found = check(tmp_path, layout, extra)
    assert "Device has multiple lengths" in found["cell", "extraction"].text
    for prop in ("finger_size", "dummies"):
        assert not found["pair", prop].ok and not found["pair", prop].judged
        assert ("Magic reports a device with several lengths, drawn so here: the A INP at row 0 place 1"
                in found["pair", prop].text)
    assert not found["pair", "guard_ring"].ok and "open in tap, li, met1" in found["pair", "guard_ring"].text
    assert found["pair", "common_centroid"].judged
    # the loads are not touched by the notch
    assert found["load", "finger_size"].ok and found["load", "dummies"].ok


def test_ring_shorted_to_another_port_cannot_judge_its_net(tmp_path):
    layout = drawn()
    # a via from the ring's left side up to the VBN bus that runs over it
    vbn = next(lab for lab in layout.labels if lab.text == "VBN")
    floorplan.via1(layout, floorplan.RING_METAL_NM // 2, vbn.y, "short")
    found = check(tmp_path, layout)
    assert "VBN" in found["cell", "extraction"].text and "VSS" in found["cell", "extraction"].text
    ring = found["pair", "guard_ring"]
    assert not ring.ok and not ring.judged
    assert "closed p-tap ring" in ring.text and "cannot judge its net" in ring.text
    assert "VBN and VSS shorted" in ring.text
    assert found["pair", "common_centroid"].ok and found["pair", "dummies"].ok


def test_cli_prints_what_it_cannot_judge_and_fails(tmp_path, capsys):
    mag = build(tmp_path, bridge(drawn(), "metal3", "INN", "INP"))
    assert guard.main(["lim_stage", "--build", str(mag.parents[1])]) == 1
    out = capsys.readouterr().out
    assert "FAIL  lim_stage cell extraction: Magic's extraction printed" in out
    assert "ERROR lim_stage pair common_centroid: cannot judge" in out
    assert "PASS  lim_stage pair guard_ring" in out
