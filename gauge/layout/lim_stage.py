"""lim_stage floorplan: the pair in two facing rows, the tail above them, the matched loads beside.

Left loop of the p-tap ring (VSS), bottom to top:
    met2 buses  INN, INP                    lower row's gates
    lower row   dummy ABBA dummy            2-finger units about a shared drain, gate pads below;
                                            TAIL in met2 along the row, over the sources
    channel     OUTN, OUTP in met2          one met1 stub a drain serves both rows
    upper row   dummy ABBA dummy            mirrored: gate pads on top; TAIL as below
    met2 buses  INN, INP                    joined to the lower ones at the left by met3
    tail        gate strap below (VBN), sources up to the ring, drain down to both TAILs by met3
Right loop: load_dummy load_b load_a load_dummy, vertical; the output buses run out of the
channel onto the loads' bottom heads; VDD on the top heads.

What the layout adds to the outputs' 40 fF sets stage_bw at ss_hot (18.3 MHz on the schematic):
hence two short rows, no output riser, and drains that keep their met1 away from the sources'.
"""

from gauge import kit
from gauge.layout.generators import RES_PITCH_NM, SD_METAL_HALF_NM, Mos, Rect, Res, nm
from gauge.layout.magic import Layout, Placed

TITLE = "layout of the differential gain stage (pair, tail, loads)"

# the pair's unit: two fingers about one drain, which halves the drain junction
UNIT_FINGERS = 2
ROWS = 2
ROW_ORDER = "ABBA"        # in each row; mirror-symmetric, so both rows share one centroid

# ring: met1 over a strip of tap, li and mcon
RING_METAL_NM = 230       # mcon 170 + 2 x 30
RING_TAP_NM = 170
RING_END_NM = 480         # tap without contacts at each strip end, as the kit's guard rings
CLEAR_NM = 600            # ring metal to a device outline; > 0.48 um resistor to tap (poly.9)
DUMMY_GAP_NM = 300        # dummy diffusion to the pair's; difftap.3 asks 270

LOAD_PITCH_NM = 1200      # the generator's own is 830; wider lowers the outputs' mutual coupling

# wiring
DRAIN_COVER = 0           # drains: li only; one mcon at the channel end takes the stub
SOURCE_COVER = 40         # sources: met1 about the middle, under TAIL
MCON_NM = 170
MCON_ENCLOSURE_NM = 60    # met1 past the mcon along the stub
STUB_HALF_NM = SD_METAL_HALF_NM
BUS_NM = 300              # met2 bus height
GATE_PITCH_NM = 550       # INP to INN
CHANNEL_PITCH_NM = 1200   # OUTN to OUTP: 0.9 um between them
BUS_GAP_NM = 600          # diffusion or gate pad edge to the nearest bus centre
JOIN_INSET_NM = 450       # ring metal edge to the INN join's centre
JOIN_PITCH_NM = 700       # INN join to INP join, both met3
VIA1_NM = 260             # Magic's via1 with its 55 nm surround
VIA1_PAD_NM = 320         # + 30 nm directional surround
VIA2_NM = 280
VIA2_PAD_NM = 370         # + 45 nm directional surround on met2
RISER_NM = 340            # met3 over via2 with 30 nm; 0.3 um minimum
HEAD_VIA_INSET_NM = 400   # resistor head end to its via centre
VBN_VIA_GAP_NM = 600      # tail gate strap end to the VBN via

PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VBN")
MATCHED = {"pair": ("pair_a", "pair_b"), "load": ("load_a", "load_b")}


def square(x: int, y: int, size: int) -> Rect:
    return Rect(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def check(sizing) -> None:
    """Sizes that this floorplan can draw, on top of the kit's own ranges."""
    sizing.check()
    if sizing.finger_w_um != kit.FINGER_W_UM:
        raise kit.SizeError(f"{sizing.name}: finger W {sizing.finger_w_um} um, the layout draws "
                            f"{kit.FINGER_W_UM} um fingers")
    for name, value in (("pair_fingers", sizing.pair_fingers), ("tail_fingers", sizing.tail_fingers)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise kit.SizeError(f"{sizing.name}: {name} = {value!r}")
    per_row = ROWS * UNIT_FINGERS * len(ROW_ORDER) // 2
    if sizing.pair_fingers % per_row:
        raise kit.SizeError(f"{sizing.name}: {sizing.pair_fingers} pair fingers a side do not fill "
                            f"{ROWS} rows of {UNIT_FINGERS}-finger units in {ROW_ORDER} order "
                            f"(a multiple of {per_row})")
    unknown = set(sizing.matched) - set(MATCHED)
    if unknown:
        raise kit.SizeError(f"{sizing.name}: the layout has no matched drawing for {sorted(unknown)}")


def ring(lay: Layout, segments: list[Rect]) -> None:
    """A p-tap ring from met1-wide segments: tap, li and met1 over each, contacts short of the ends."""
    inset = (RING_METAL_NM - RING_TAP_NM) // 2
    for seg in segments:
        lay.paint("metal1", seg, "VSS")
        strip = Rect(seg.x0 + inset, seg.y0 + inset, seg.x1 - inset, seg.y1 - inset)
        lay.paint("psubdiff", strip, "VSS")
        lay.paint("locali", strip, "VSS")
        if strip.x1 - strip.x0 > strip.y1 - strip.y0:
            cut = Rect(strip.x0 + RING_END_NM, strip.y0, strip.x1 - RING_END_NM, strip.y1)
        else:
            cut = Rect(strip.x0, strip.y0 + RING_END_NM, strip.x1, strip.y1 - RING_END_NM)
        lay.paint("psubdiffcont", cut, "VSS")
        lay.paint("viali", cut, "VSS")


def via1(lay: Layout, x: int, y: int, net: str) -> None:
    lay.paint("metal1", square(x, y, VIA1_PAD_NM), net)
    lay.paint("metal2", square(x, y, VIA1_PAD_NM), net)
    lay.paint("via1", square(x, y, VIA1_NM), net)


def via2(lay: Layout, x: int, y: int, net: str, pad: bool = True) -> None:
    # on a bus the met2 runs on both sides, which is the directional surround
    if pad:
        lay.paint("metal2", square(x, y, VIA2_PAD_NM), net)
    lay.paint("metal3", square(x, y, RISER_NM), net)
    lay.paint("via2", square(x, y, VIA2_NM), net)


def stub(x: int, y0: int, y1: int) -> Rect:
    return Rect(x - STUB_HALF_NM, min(y0, y1), x + STUB_HALF_NM, max(y0, y1))


def vertical(x: int, y0: int, y1: int, width: int) -> Rect:
    return Rect(x - width // 2, min(y0, y1) - width // 2, x + width // 2, max(y0, y1) + width // 2)


def bus(lay: Layout, x0: int, x1: int, y: int, net: str) -> None:
    lay.paint("metal2", Rect(x0, y - BUS_NM // 2, x1, y + BUS_NM // 2), net)


def build(sizing) -> Layout:
    check(sizing)
    w = nm(sizing.finger_w_um)
    # drains (odd columns) and sources keep their met1 apart: the drain-source sidewall is OUT to TAIL
    lower = Mos(w, nm(sizing.pair_l_um), UNIT_FINGERS, gate_on_top=False,
                cover_even=SOURCE_COVER, cover_odd=DRAIN_COVER)
    upper = Mos(w, nm(sizing.pair_l_um), UNIT_FINGERS, gate_on_top=True,
                cover_even=SOURCE_COVER, cover_odd=DRAIN_COVER)
    dummy_lower = Mos(w, nm(sizing.pair_l_um), 1, gate_on_top=False)
    dummy_upper = Mos(w, nm(sizing.pair_l_um), 1, gate_on_top=True)
    tail = Mos(w, nm(sizing.tail_l_um), sizing.tail_fingers, gate_on_top=False)
    load = Res(nm(sizing.load_l_um))
    for cell in (lower, upper, dummy_lower, dummy_upper, tail, load):
        cell.check()
    lay = Layout(sizing.name, matched={group: MATCHED[group] for group in sizing.matched})
    units_per_row = 2 * sizing.pair_fingers // UNIT_FINGERS // ROWS
    order = ROW_ORDER * (units_per_row // len(ROW_ORDER))

    # columns of the left loop: joins, dummy, units sharing their outer source columns, dummy
    inn_join = RING_METAL_NM + JOIN_INSET_NM
    inp_join = inn_join + JOIN_PITCH_NM
    unit_step = UNIT_FINGERS * lower.pitch_nm
    dummy_l_x = RING_METAL_NM + CLEAR_NM + dummy_lower.outline.x1
    unit_x0 = dummy_l_x + dummy_lower.outline.x1 + DUMMY_GAP_NM + lower.outline.x1
    unit_xs = [unit_x0 + k * unit_step for k in range(len(order))]
    dummy_r_x = unit_xs[-1] + lower.outline.x1 + DUMMY_GAP_NM + dummy_lower.outline.x1
    bar_x0 = dummy_r_x + dummy_lower.outline.x1 + CLEAR_NM
    bar_x1 = bar_x0 + RING_METAL_NM
    centre = (unit_xs[0] + unit_xs[-1]) // 2
    if LOAD_PITCH_NM < RES_PITCH_NM:
        raise ValueError(f"loads at {LOAD_PITCH_NM} nm, closer than the generator's {RES_PITCH_NM} nm")
    load_xs = [bar_x1 + CLEAR_NM + load.outline.x1 + k * LOAD_PITCH_NM for k in range(4)]
    width = load_xs[-1] + load.outline.x1 + CLEAR_NM + RING_METAL_NM

    # rows of the left loop, bottom to top; INP is the lower row's near bus and the upper
    # row's far one, so that both joins span alike
    inn_low = RING_METAL_NM + CLEAR_NM + VIA2_PAD_NM // 2
    inp_low = inn_low + GATE_PITCH_NM
    lower_y = inp_low + BUS_GAP_NM - lower.gate_pads()[0].y0
    outn_bus = lower_y + lower.diff_y[1] + BUS_GAP_NM
    outp_bus = outn_bus + CHANNEL_PITCH_NM
    upper_y = outp_bus + BUS_GAP_NM - upper.diff_y[0]
    inn_high = upper_y + upper.gate_pads()[0].y1 + BUS_GAP_NM
    inp_high = inn_high + GATE_PITCH_NM
    tail_y = inp_high + VIA2_PAD_NM // 2 + CLEAR_NM - tail.gate_pads()[0].y0
    left_top = tail_y + tail.diff_y[1] + CLEAR_NM + RING_METAL_NM

    # the loads' bottom heads meet the output buses halfway between them, past the channel's end
    head_via = (outn_bus + outp_bus) // 2
    load_y = head_via - HEAD_VIA_INSET_NM + load.outline.y1
    if load_y - load.outline.y1 < RING_METAL_NM + CLEAR_NM:
        raise kit.SizeError(f"{sizing.name}: the loads' heads fall below the ring")
    height = load_y + load.outline.y1 + CLEAR_NM + RING_METAL_NM
    if height < left_top:
        raise kit.SizeError(f"{sizing.name}: the loads are shorter than the pair and tail")

    # devices
    rows = (("lower", lower, dummy_lower, lower_y), ("upper", upper, dummy_upper, upper_y))
    count = {"A": 0, "B": 0}
    for row, unit, dummy, y in rows:
        lay.place(Placed(f"dummy_{row}_l", "dummy", dummy, dummy_l_x, y, 1, f"pair_{row}", 0))
        for slot, (side, x) in enumerate(zip(order, unit_xs), start=1):
            role = f"pair_{side.lower()}"
            lay.place(Placed(f"{role}_{count[side]}", role, unit, x, y, UNIT_FINGERS, f"pair_{row}", slot))
            count[side] += 1
        lay.place(Placed(f"dummy_{row}_r", "dummy", dummy, dummy_r_x, y, 1, f"pair_{row}", len(order) + 1))
    # a tail drain over the pair's middle source, where TAIL comes down
    drains = [tail.column_x(k) for k in range(1, tail.nf + 1, 2)]
    tail_x = centre - min(drains, key=abs)
    lay.place(Placed("tail", "tail", tail, tail_x, tail_y, sizing.tail_fingers))
    # load_b nearer: OUTN, the lower bus, passes under it to load_a, crossing nothing
    for slot, (name, role) in enumerate((("load_dummy_l", "load_dummy"), ("load_b", "load_b"),
                                         ("load_a", "load_a"), ("load_dummy_r", "load_dummy"))):
        lay.place(Placed(name, role, load, load_xs[slot], load_y, 1, "load", slot))

    # ring: the pair's loop on the left, the loads' on the right, one bar between
    ring(lay, [Rect(0, 0, width, RING_METAL_NM),
               Rect(0, 0, RING_METAL_NM, left_top),
               Rect(0, left_top - RING_METAL_NM, bar_x1, left_top),
               Rect(bar_x0, 0, bar_x1, height),
               Rect(bar_x0, height - RING_METAL_NM, width, height),
               Rect(width - RING_METAL_NM, 0, width, height)])

    # sources: TAIL along each row over its middle
    sources = sorted({x + lower.column_x(k) for x in unit_xs for k in range(0, UNIT_FINGERS + 1, 2)})
    tail_lines = [y + (unit.diff_y[0] + unit.diff_y[1]) // 2 for row, unit, dummy, y in rows]
    for y in tail_lines:
        for x in sources:
            via1(lay, x, y, "TAIL")
        bus(lay, sources[0] - VIA1_PAD_NM // 2, sources[-1] + VIA1_PAD_NM // 2, y, "TAIL")

    # channel: a stub per drain from row to row, to OUTN (A) and OUTP (B), onto an mcon
    # at each row's channel end of the drain's li
    contact_y0 = lower_y + lower.diff_y[1] - lower.contact_inset_nm - MCON_NM
    contact_y1 = upper_y + upper.diff_y[0] + lower.contact_inset_nm
    stub_y0 = contact_y0 - MCON_ENCLOSURE_NM
    stub_y1 = contact_y1 + MCON_NM + MCON_ENCLOSURE_NM
    for side, x in zip(order, unit_xs):
        net, y = ("OUTN", outn_bus) if side == "A" else ("OUTP", outp_bus)
        lay.paint("metal1", stub(x, stub_y0, stub_y1), net)
        for y0 in (contact_y0, contact_y1):
            lay.paint("viali", Rect(x - MCON_NM // 2, y0, x + MCON_NM // 2, y0 + MCON_NM), net)
        via1(lay, x, y, net)

    # gates: strap each unit's pads, stubs to INP (A) and INN (B), all to the row's far bus;
    # the four buses alike in length, joined at the left by met3
    for row, unit, dummy, y in rows:
        inp, inn = (inp_low, inn_low) if row == "lower" else (inp_high, inn_high)
        far = inn - VIA1_PAD_NM // 2 if row == "lower" else inp + VIA1_PAD_NM // 2
        for side, x in zip(order, unit_xs):
            net, bus_y = ("INP", inp) if side == "A" else ("INN", inn)
            pads = [p.moved(x, y) for p in unit.gate_pads()]
            near = pads[0].y1 if row == "lower" else pads[0].y0
            lay.paint("metal1", Rect(pads[0].x0, pads[0].y0, pads[-1].x1, pads[0].y1), net)
            lay.paint("metal1", stub(x, near, far), net)
            via1(lay, x, bus_y, net)
        for net, bus_y in (("INP", inp), ("INN", inn)):
            bus(lay, inn_join - VIA2_PAD_NM // 2, unit_xs[-1] + VIA1_PAD_NM // 2, bus_y, net)
    for net, x, y0, y1 in (("INP", inp_join, inp_low, inp_high), ("INN", inn_join, inn_low, inn_high)):
        lay.paint("metal3", vertical(x, y0, y1, RISER_NM), net)
        via2(lay, x, y0, net)
        via2(lay, x, y1, net)

    # dummies: gate, source and drain in one met1 block, tied to the ring beside
    for d in lay.role("dummy"):
        pad = d.cell.gate_pads()[0].moved(d.x, d.y)
        diff0, diff1 = d.y + d.cell.diff_y[0], d.y + d.cell.diff_y[1]
        left = d.x + d.cell.column_x(0) - STUB_HALF_NM
        right = d.x + d.cell.column_x(1) + STUB_HALF_NM
        lay.paint("metal1", Rect(left, min(pad.y0, diff0), right, max(pad.y1, diff1)), "VSS")
        if d.slot == 0:
            lay.paint("metal1", Rect(RING_METAL_NM, diff0, left, diff1), "VSS")
        else:
            lay.paint("metal1", Rect(right, diff0, bar_x0, diff1), "VSS")

    # tail: sources up to the ring, drains down to both rows' TAIL by met3, gates strapped to VBN
    t_diff0, t_diff1 = tail_y + tail.diff_y[0], tail_y + tail.diff_y[1]
    t_mid = (t_diff0 + t_diff1) // 2
    for k in range(tail.nf + 1):
        x = tail_x + tail.column_x(k)
        if k % 2 == 0:
            lay.paint("metal1", stub(x, t_diff1, left_top - RING_METAL_NM), "VSS")
        else:
            via1(lay, x, t_mid, "TAIL")
    bus(lay, tail_x + min(drains) - VIA1_PAD_NM // 2, tail_x + max(drains) + VIA1_PAD_NM // 2, t_mid, "TAIL")
    via2(lay, centre, t_mid, "TAIL")
    lay.paint("metal3", vertical(centre, min(tail_lines), t_mid, RISER_NM), "TAIL")
    if centre not in sources:
        raise kit.SizeError(f"{sizing.name}: no source column under the tail's drain riser")
    for y in tail_lines:
        via2(lay, centre, y, "TAIL", pad=False)
    pads = [p.moved(tail_x, tail_y) for p in tail.gate_pads()]
    vbn_x = pads[0].x0 - VBN_VIA_GAP_NM
    vbn_y = (pads[0].y0 + pads[0].y1) // 2
    lay.paint("metal1", Rect(vbn_x - VIA1_PAD_NM // 2, pads[0].y0, pads[-1].x1, pads[0].y1), "VBN")
    via1(lay, vbn_x, vbn_y, "VBN")
    bus(lay, 0, vbn_x + VIA1_PAD_NM // 2, vbn_y, "VBN")

    # outputs: out of the channel over the bar, then halfway to each other onto the bottom heads
    a, b = lay.role("load_a")[0], lay.role("load_b")[0]
    for d, net, y in ((a, "OUTN", outn_bus), (b, "OUTP", outp_bus)):
        bus(lay, unit_xs[0] - VIA1_PAD_NM // 2, d.x + BUS_NM // 2, y, net)
        lay.paint("metal2", vertical(d.x, y, head_via, BUS_NM), net)
        via1(lay, d.x, head_via, net)
    top_via = load_y + load.outline.y1 - HEAD_VIA_INSET_NM
    for d in (a, b):
        via1(lay, d.x, top_via, "VDD")
    bus(lay, b.x - VIA1_PAD_NM // 2, a.x + VIA1_PAD_NM // 2, top_via, "VDD")
    for d in lay.role("load_dummy"):
        top, bottom = load.head_metal(True).moved(d.x, d.y), load.head_metal(False).moved(d.x, d.y)
        lay.paint("metal1", Rect(bottom.x0, RING_METAL_NM, bottom.x1, bottom.y1), "VSS")
        lay.paint("metal1", Rect(top.x0, top.y0, top.x1, height - RING_METAL_NM), "VSS")

    # labels on metal, ports in the subcircuit's order; on ring corners and bare bus spans,
    # since Magic moves a label on a contact to the contact's layer
    lay.label("VDD", "metal2", (a.x + b.x) // 2, top_via, PORTS.index("VDD") + 1)
    lay.label("VSS", "metal1", RING_METAL_NM // 2, RING_METAL_NM // 2, PORTS.index("VSS") + 1)
    lay.label("INP", "metal3", inp_join, head_via, PORTS.index("INP") + 1)
    lay.label("INN", "metal3", inn_join, head_via, PORTS.index("INN") + 1)
    lay.label("OUTP", "metal2", bar_x1 + CLEAR_NM // 2, outp_bus, PORTS.index("OUTP") + 1)
    lay.label("OUTN", "metal2", bar_x1 + CLEAR_NM // 2, outn_bus, PORTS.index("OUTN") + 1)
    lay.label("VBN", "metal2", RING_METAL_NM + CLEAR_NM // 2, vbn_y, PORTS.index("VBN") + 1)
    lay.label("TAIL", "metal2", centre + lower.pitch_nm // 2, tail_lines[0])
    return lay
