"""lim_amp's top floorplan: track assignment, the spacing guard, the parts' pins and the built script."""

import pytest

from gauge import kit
from gauge.layout import lim_amp as top
from gauge.layout.generators import Rect
from gauge.layout.magic import Label, Layout


def test_left_edge_shares_a_track_only_with_room_between():
    gap = 1000
    # b starts exactly gap after a ends: one track; one nm less: two
    assert top.left_edge({"a": (0, 5000), "b": (6000, 9000)}, gap) == [["a", "b"]]
    assert top.left_edge({"a": (0, 5000), "b": (5999, 9000)}, gap) == [["a"], ["b"]]


def test_left_edge_keeps_power_on_tracks_of_its_own():
    tracks = top.left_edge({"VDD": (0, 100), "a": (5000, 9000), "VSS": (20000, 30000)}, 1000)
    assert ["VDD"] in tracks and ["VSS"] in tracks and ["a"] in tracks


def test_left_edge_order_does_not_depend_on_the_dict_order():
    spans = {"b": (6000, 9000), "a": (0, 5000)}
    assert top.left_edge(spans, 1000) == top.left_edge(dict(reversed(list(spans.items()))), 1000)


def lay_with(rects) -> Layout:
    lay = Layout("t")
    for layer, rect, net in rects:
        lay.paint(layer, rect, net)
    return lay


@pytest.mark.parametrize("order", [0, 1])
def test_spacing_guard_refuses_one_grid_step_under_the_rule_in_both_orders(order):
    a = ("metal4", Rect(0, 0, 400, 400), "X")
    b = ("metal4", Rect(695, 0, 1095, 400), "Y")       # 295 nm apart: one grid step under
    rects = [a, b] if order == 0 else [b, a]
    with pytest.raises(kit.SizeError, match="within 300 nm"):
        top.check_spacing(lay_with(rects), "metal4", 300)


def test_spacing_guard_takes_the_rule_exactly_and_the_same_net():
    ok = [("metal4", Rect(0, 0, 400, 400), "X"), ("metal4", Rect(700, 0, 1100, 400), "Y"),
          ("metal4", Rect(400, 0, 700, 400), "X")]
    # X reaches Y through its third shape: refused; the first two alone, the rule's exact gap, pass
    with pytest.raises(kit.SizeError):
        top.check_spacing(lay_with(ok), "metal4", 300)
    top.check_spacing(lay_with(ok[:2]), "metal4", 300)


def test_spacing_guard_sees_the_parts_pins():
    lay = lay_with([("metal3", Rect(0, 0, 400, 400), "X")])
    with pytest.raises(kit.SizeError):
        top.check_spacing(lay, "metal3", 300, [(Rect(500, 0, 1300, 800), "Y")])


def part(cell: str, pins: dict[str, str]) -> Layout:
    lay = Layout(cell)
    x = 2000
    for k, (name, layer) in enumerate(pins.items(), start=1):
        lay.paint(layer, Rect(x - 400, 200, x + 400, 1000), name)
        lay.labels.append(Label(name, layer, x, 600, k))
        x += 2000
    lay.paint("metal1", Rect(0, 0, x, 5000), "VSS")
    return lay


def test_part_pins_are_moved_and_mapped_to_the_top_nets():
    lay = part("lim_stage", {p: "metal3" for p in top.CONNECTIONS["xs2"]})
    pins = {p.port: p for p in top.part_pins("xs2", lay, 100000, 50000, False)}
    assert pins["INP"].net == "O1P" and pins["OUTN"].net == "O2N"
    assert (pins["VDD"].x, pins["VDD"].y) == (102000, 50600)


def test_a_part_missing_a_pin_is_refused():
    ports = dict.fromkeys(top.CONNECTIONS["xs2"], "metal3")
    del ports["VBN"]
    with pytest.raises(kit.SizeError, match="pins"):
        top.part_pins("xs2", part("lim_stage", ports), 0, 0, False)


def test_a_pin_off_metal3_is_refused():
    ports = dict.fromkeys(top.CONNECTIONS["xs2"], "metal3")
    ports["VBN"] = "metal2"
    with pytest.raises(kit.SizeError, match="metal2"):
        top.part_pins("xs2", part("lim_stage", ports), 0, 0, False)


def test_every_instance_connects_every_port_of_its_subcircuit():
    import re
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    text = (root / "cells" / "lim_amp.spice").read_text()
    for line in text.splitlines():
        if not line.startswith("x"):
            continue
        words = line.split()
        inst, nets, cell = words[0], words[1:-1], words[-1]
        ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", (root / "cells" / f"{cell}.spice").read_text(),
                          re.M).group(1).split()
        assert dict(zip(ports, nets)) == top.CONNECTIONS[inst], inst


def test_spacing_guard_refuses_a_notch_of_one_net_and_takes_touching_shapes():
    apart = [("metal4", Rect(0, 0, 400, 400), "VSS"), ("metal4", Rect(445, 0, 845, 400), "VSS")]
    with pytest.raises(kit.SizeError):
        top.check_spacing(lay_with(apart), "metal4", 300)
    touching = [("metal4", Rect(0, 0, 400, 400), "VSS"), ("metal4", Rect(400, 0, 800, 400), "VSS")]
    top.check_spacing(lay_with(touching), "metal4", 300)


def test_the_built_top_labels_its_ports_in_order_and_every_routed_net():
    from gauge.cli import sizing_of
    lay = top.build(sizing_of("lim_amp"))
    ports = [lab.text for lab in sorted(lay.labels, key=lambda l: l.port) if lab.port]
    assert ports == list(top.PORTS)
    inner = {lab.text for lab in lay.labels if not lab.port}
    # the nets that a bench reads under a layout fault (the ac bench's guard and nodesets)
    assert {"O1P", "O1N", "O2P", "O2N", "O3P", "O3N", "VBN", "VBL", "PG"} <= inner
    assert {i.name for i in lay.instances} == set(top.CONNECTIONS)


def test_the_built_top_keeps_its_parts_apart():
    from gauge.cli import sizing_of
    lay = top.build(sizing_of("lim_amp"))
    boxes = [(i.name, Rect(i.x, i.y, i.x + i.width, i.y + i.height)) for i in lay.instances]
    for k, (name_a, a) in enumerate(boxes):
        for name_b, b in boxes[:k]:
            gap = max(b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1)
            assert gap >= top.CELL_GAP_NM or name_a == name_b, (name_a, name_b, gap)
