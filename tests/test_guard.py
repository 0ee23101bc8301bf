"""Layer check of guard rings, common centroid and dummies, on layouts drawn by the writer."""

import dataclasses
import os
import subprocess
from pathlib import Path

import pytest

from gauge import kit
from gauge.checks import guard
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


def test_grid_closed_and_open_rings():
    frame = Rect(-10, -10, 110, 110)
    ring = [Rect(0, 0, 100, 10), Rect(0, 90, 100, 100), Rect(0, 0, 10, 100), Rect(90, 0, 100, 100)]
    closed, border = guard.Grid(ring, frame).enclosed(Rect(40, 40, 60, 60))
    assert closed and border
    gap = ring[:3] + [Rect(90, 0, 100, 45), Rect(90, 46, 100, 100)]
    closed, _ = guard.Grid(gap, frame).enclosed(Rect(40, 40, 60, 60))
    assert not closed


# layouts drawn by the writer and built by Magic

def build(tmp_path, layout) -> Path:
    script = tmp_path / "lim_stage.tcl"
    script.write_text(tcl.render(layout, COMMAND, floorplan.TITLE))
    env = dict(os.environ, CELL="lim_stage", TCL=str(script), BUILD=str(tmp_path / "build"))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc()),
                          str(ROOT / "layout" / "build.tcl")], cwd=ROOT, env=env,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, (run.stdout + run.stderr)[-2000:]
    return tmp_path / "build" / "mag" / "lim_stage.mag"


def check(tmp_path, layout):
    mag = build(tmp_path, layout)
    findings = guard.check_cell("lim_stage", mag, stage.lim_stage_sizing().matched_groups(),
                                tmp_path / "work")
    return {(f.group, f.prop): f for f in findings}


def drawn():
    return writer.build("lim_stage", stage.lim_stage_sizing())


def test_clean_stage_passes(tmp_path):
    found = check(tmp_path, drawn())
    assert all(f.ok for f in found.values()), [f.text for f in found.values() if not f.ok]
    assert {("pair", "guard_ring"), ("pair", "common_centroid"), ("pair", "dummies"),
            ("load", "guard_ring"), ("load", "dummies")} <= set(found)


def test_ring_with_one_gap_fails(tmp_path):
    layout = drawn()
    # cut 1 um out of the ring's left side, in every layer of it
    left = [p for p in layout.paints if p.rect.x0 < floorplan.RING_METAL_NM
            and p.rect.y1 - p.rect.y0 > 10 * floorplan.RING_METAL_NM]
    assert left
    middle = (left[0].rect.y0 + left[0].rect.y1) // 2
    for paint in left:
        layout.paints.remove(paint)
        r = paint.rect
        layout.paints += [dataclasses.replace(paint, rect=tcl.Rect(r.x0, r.y0, r.x1, middle - 500)),
                          dataclasses.replace(paint, rect=tcl.Rect(r.x0, middle + 500, r.x1, r.y1))]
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
