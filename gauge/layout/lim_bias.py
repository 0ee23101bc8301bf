"""lim_bias floorplan: the beta multiplier's core and the nA branch's diode in a p-tap ring, the pfets above
in one n-well with an n-tap ring, pins along the bottom edge.

Bottom to top:
    p-tap ring (VSS)
      core rows   dummy BB A BB dummy, twice (M2 units of k/2 fingers about one M1 finger), the lower row's
                  gates below, the upper's on top; channel between with RS, PG, VSS in met2; M1's drain
                  joins its own gate strap (the diode); beside them RS, a serpentine of res_xhigh_po_1p41
      tracks      VBN (xstart_sense's gate) and PG (xstart's drain) in met2, over the resistor
      VBL row     VBL's diode (drains on its gate strap), xstart_sense, xstart; sources up to the ring
    n-tap ring (VDD) in one n-well
      pull rows   the start-up's long pfets, one finger a row, zig-zag from SU (lower right) to VDD
      stack rows  the nA branch's series pfets, units/4 a row, zig-zag from VBL (lower left) to VDD
      mirror row  dummy ABBA dummy: M3 (A, the PG diode) and M4 (B, into VBN) in one diffusion
Each port's net rises in met3 from its pin, straight up, and drops by vias onto what it serves; SU runs in met2
from xstart_sense's drain up to the pull rows.

M1/M2 and M3/M4 are ratioed mirrors whose pairs share a gate net, which the layer check cannot tell apart
(BiasSizing.matched_groups() is empty); they are drawn common-centroid with dummies all the same.
RS is RES_SEGMENTS equal segments in series (Magic extracts l = body + 0.16 um each; LVS adds them up).
xstart and its wires are drawn by draw_start() alone, called once from build(): a fault that takes the
start-up device out deletes that call, and the rest still builds.
"""

from gauge import kit
from gauge.layout.generators import RES_L_EXTRA_NM, Mos, Rect, Res, nm
from gauge.layout.magic import Layout, Placed
from gauge.layout.route import (BUS_NM, RING_METAL_NM, RISER_NM, STUB_HALF_NM, VIA1_PAD_NM, VIA2_PAD_NM,
                                box_ring, bus, stub, vertical, via1, via2)

TITLE = "layout of the bias (beta multiplier, nA branch, start-up)"

PORTS = ("VDD", "VSS", "VBN", "VBL", "PG")

# pins: met3 squares along the bottom edge (the convention lim_amp relies on)
PIN_NM = 800
PIN_Y_NM = 600
PIN_EDGE_NM = 2000        # VDD's pin centre from the left edge; 1500 at least
PIN_PITCH_NM = 2500       # VSS, VBN, VBL, PG: 2000 at least
VSS_PIN_PAST_PULL_NM = 1000   # VSS's riser right of the pull rows' left links, onto their gate straps

# rings and clearances
CLEAR_NM = 600            # ring metal to a device outline; > 0.48 um resistor to diffusion (poly.9)
NWELL_PAST_RING_NM = 150  # the n-well 180 past the n-tap, which lies 30 inside the ring metal
WELL_GAP_NM = 600         # p-tap ring metal to the n-well edge
UNIT_GAP_NM = 300         # nfet diffusion to diffusion in a row; difftap.3 asks 270
FACE_GAP_NM = 300         # pfet outlines whose gate pads face: npc 290 apart (npc.2 asks 270)
ROW_GAP_NM = 300          # pfet outlines of different blocks
STRAP_EXT_NM = 90         # a gate strap past its pads, away from the diffusion: a via1 pad fits
FILL_NM = 400             # a column joined to its own gate pad: met1 that far past the column's centre

# channel and tracks
BUS_GAP_NM = 600          # diffusion edge to the nearest bus centre
BUS_PITCH_NM = 600
TRACK_GAP_NM = 500        # the VBL row's strap to the VBN track's centre
LINK_NM = 500             # height of the met1 bar that joins two resistor heads

# the drawing
CORE_ROWS = 2             # M1/M2: one M1 finger a row, M2's k fingers of it split to both sides
MIRROR_ORDER = "ABBA"     # M3 (A) and M4 (B), one finger each, in one diffusion
STACK_ROWS = 4            # the nA branch's series units
RES_SEGMENTS = 5          # RS in series segments, l = body + 0.16 um each
RES_GAP_NM = 400          # resistor body to body; xhrpoly spacing asks 210
RES_L_TOLERANCE = 0.005   # the segments' l against the schematic's (LVS allows 1 %)


def check(sizing) -> None:
    """Sizes that this floorplan can draw, on top of the kit's own ranges."""
    sizing.check()
    if sizing.finger_w_um != kit.FINGER_W_UM:
        raise kit.SizeError(f"{sizing.name}: finger W {sizing.finger_w_um} um, the layout draws "
                            f"{kit.FINGER_W_UM} um fingers")
    counts = {"m1_fingers": sizing.m1_fingers, "k": sizing.k, "pfet_fingers": sizing.pfet_fingers,
              "vbl_stack_units": sizing.vbl_stack_units, "vbl_diode_units": sizing.vbl_diode_units,
              "start_pull_units": sizing.start_pull_units}
    for name, value in counts.items():
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise kit.SizeError(f"{sizing.name}: {name} = {value!r}")
    if sizing.m1_fingers != CORE_ROWS:
        raise kit.SizeError(f"{sizing.name}: {sizing.m1_fingers} M1 fingers; the core draws one in each "
                            f"of {CORE_ROWS} rows")
    if sizing.k % 2:
        raise kit.SizeError(f"{sizing.name}: M2 = {sizing.k} x M1 does not split to both sides of M1")
    if sizing.pfet_fingers * 2 != len(MIRROR_ORDER):
        raise kit.SizeError(f"{sizing.name}: {sizing.pfet_fingers} fingers each of M3 and M4; the mirror "
                            f"row draws {MIRROR_ORDER}")
    if sizing.vbl_stack_units % STACK_ROWS:
        raise kit.SizeError(f"{sizing.name}: {sizing.vbl_stack_units} stack units do not fill "
                            f"{STACK_ROWS} rows")
    if sizing.start_pull_units % 2:
        raise kit.SizeError(f"{sizing.name}: {sizing.start_pull_units} pull units; the rows pair up "
                            "about their gate straps")
    if sizing.res_device != "res_xhigh_po_1p41":
        raise kit.SizeError(f"{sizing.name}: the layout draws RS as res_xhigh_po_1p41, not "
                            f"{sizing.res_device}")
    for name in ("device", "pfet"):
        if getattr(sizing, name) not in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
            raise kit.SizeError(f"{sizing.name}: no drawing for {name} {getattr(sizing, name)}")


def res_segment(sizing) -> Res:
    """One of RES_SEGMENTS equal segments whose extracted l add up to the schematic's."""
    total_nm = nm(sizing.rs_l_um)
    body = round((total_nm / RES_SEGMENTS - RES_L_EXTRA_NM) / 10) * 10
    seg = Res(body + RES_L_EXTRA_NM, "1p41")
    seg.check()
    drawn = RES_SEGMENTS * seg.l_nm
    if abs(drawn - total_nm) > RES_L_TOLERANCE * total_nm:
        raise kit.SizeError(f"{sizing.name}: {RES_SEGMENTS} segments draw l = {drawn} nm for {total_nm} nm")
    return seg


# geometry of a placed MOS, in the cell's nm

def col(d: Placed, k: int) -> int:
    return d.x + d.cell.column_x(k)


def diff(d: Placed) -> tuple[int, int]:
    y0, y1 = d.cell.diff_y
    return d.y + y0, d.y + y1


def mid(d: Placed) -> int:
    y0, y1 = diff(d)
    return (y0 + y1) // 2


def pads(d: Placed) -> list[Rect]:
    return [p.moved(d.x, d.y) for p in d.cell.gate_pads()]


def pads_below(d: Placed) -> bool:
    return not d.cell.gate_on_top


def strap(lay: Layout, devices: list[Placed], net: str) -> Rect:
    """One met1 bar over the gate pads of devices in one row, STRAP_EXT_NM past them outward."""
    rects = [p for d in devices for p in pads(d)]
    y0, y1 = rects[0].y0, rects[0].y1
    if pads_below(devices[0]):
        y0 -= STRAP_EXT_NM
    else:
        y1 += STRAP_EXT_NM
    bar = Rect(min(r.x0 for r in rects), y0, max(r.x1 for r in rects), y1)
    lay.paint("metal1", bar, net)
    return bar


def face_strap(lay: Layout, lower: list[Placed], upper: list[Placed], net: str) -> Rect:
    """One met1 block over the facing pads of two rows (the lower's on top, the upper's below)."""
    rects = [p for d in lower + upper for p in pads(d)]
    bar = Rect(min(r.x0 for r in rects), min(r.y0 for r in rects), max(r.x1 for r in rects),
               max(r.y1 for r in rects))
    lay.paint("metal1", bar, net)
    return bar


def join_to_gate(lay: Layout, d: Placed, k: int, net: str) -> None:
    """Column k onto the gate pad beside it (a diode): met1 from the pads' outer edge into the column."""
    x = col(d, k)
    y0, y1 = diff(d)
    pad = pads(d)[0]
    left = x - FILL_NM if k > 0 else x - STUB_HALF_NM
    right = x + FILL_NM if k < d.cell.nf else x + STUB_HALF_NM
    if pads_below(d):
        lay.paint("metal1", Rect(left, pad.y0, right, y0 + STUB_HALF_NM), net)
    else:
        lay.paint("metal1", Rect(left, y1 - STUB_HALF_NM, right, pad.y1), net)


def tie_dummy(lay: Layout, d: Placed, net: str) -> Rect:
    """Gate, source and drain of a one-finger dummy in one met1 block."""
    pad = pads(d)[0]
    y0, y1 = diff(d)
    block = Rect(col(d, 0) - STUB_HALF_NM, min(pad.y0, y0), col(d, 1) + STUB_HALF_NM, max(pad.y1, y1))
    lay.paint("metal1", block, net)
    return block


def via12(lay: Layout, x: int, y: int, net: str) -> None:
    """met1 up to met3: a riser's drop onto a strap or a ring."""
    via1(lay, x, y, net)
    via2(lay, x, y, net)


def pad_via_y(pad: Rect, below: bool) -> int:
    """A via1 on a lone gate pad, flush with the pad's edge toward the diffusion."""
    return pad.y1 - VIA1_PAD_NM // 2 if below else pad.y0 + VIA1_PAD_NM // 2


def build(sizing) -> Layout:
    check(sizing)
    w = nm(sizing.finger_w_um)
    l_n, l_p = nm(sizing.l_um), nm(sizing.pfet_l_um)
    half_k = sizing.k // 2
    core_dummy = {top: Mos(w, l_n, 1, top) for top in (False, True)}
    core_b = {top: Mos(w, l_n, half_k, top) for top in (False, True)}
    core_a = {top: Mos(w, l_n, 1, top) for top in (False, True)}
    diode = Mos(w, l_n, sizing.vbl_diode_units, False)
    sense = Mos(w, l_n, 1, False)
    start = Mos(w, nm(sizing.start_l_um), 1, False)
    seg = res_segment(sizing)
    per_row = sizing.vbl_stack_units // STACK_ROWS
    stack = {top: Mos(w, l_p, per_row, top, device=sizing.pfet) for top in (True, False)}
    pull = {top: Mos(nm(sizing.start_pull_w_um), nm(sizing.start_pull_l_um), 1, top, device=sizing.pfet)
            for top in (True, False)}
    mirror = Mos(w, l_p, len(MIRROR_ORDER), False, device=sizing.pfet)
    mirror_dummy = Mos(w, l_p, 1, False, device=sizing.pfet)
    cells = [*core_dummy.values(), *core_b.values(), *core_a.values(), diode, sense, start, seg,
             *stack.values(), *pull.values(), mirror, mirror_dummy]
    for cell in cells:
        cell.check()

    # widths: the core and RS side by side, the VBL row, and the pfet rows inside the n-tap ring
    core_parts = [core_dummy[False], core_b[False], core_a[False], core_b[False], core_dummy[False]]
    core_w = sum(c.outline.x1 * 2 for c in core_parts) + UNIT_GAP_NM * (len(core_parts) - 1)
    res_w = RES_SEGMENTS * seg.w_nm + (RES_SEGMENTS - 1) * RES_GAP_NM
    vbl_parts = [diode, sense, start]
    vbl_w = sum(c.outline.x1 * 2 for c in vbl_parts) + UNIT_GAP_NM * (len(vbl_parts) - 1)
    n_inner = max(core_w + CLEAR_NM + res_w, vbl_w)
    mirror_w = mirror.outline.x1 * 2 + 4 * mirror_dummy.outline.x1
    p_inner = max(mirror_w, stack[True].outline.x1 * 2, pull[True].outline.x1 * 2)
    p_edge = NWELL_PAST_RING_NM + RING_METAL_NM + CLEAR_NM
    n_edge = RING_METAL_NM + CLEAR_NM
    width = max(n_inner + 2 * n_edge, p_inner + 2 * p_edge)
    lay = Layout(sizing.name)

    # --- the p-tap region -------------------------------------------------------------------------
    # core rows: n0 (gates below) and n1 (gates on top) about the channel
    n0_y = n_edge - core_b[False].outline.y0
    n0_diff1 = n0_y + core_b[False].diff_y[1]
    bus_rs = n0_diff1 + BUS_GAP_NM
    bus_pg = bus_rs + BUS_PITCH_NM
    bus_vss = bus_pg + BUS_PITCH_NM
    n1_y = bus_vss + BUS_GAP_NM - core_b[True].diff_y[0]
    rows = {}
    for name, top, y in (("core_n0", False, n0_y), ("core_n1", True, n1_y)):
        x = n_edge
        placed = []
        parts = [("dummy", core_dummy[top], 1), ("m2", core_b[top], half_k), ("m1", core_a[top], 1),
                 ("m2", core_b[top], half_k), ("dummy", core_dummy[top], 1)]
        for slot, (role, cell, fingers) in enumerate(parts):
            half = cell.outline.x1
            placed.append(lay.place(Placed(f"{role}_{name[-2:]}_{slot}", role, cell, x + half, y, fingers,
                                           name, slot)))
            x += 2 * half + UNIT_GAP_NM
        rows[name] = placed
    n0, n1 = rows["core_n0"], rows["core_n1"]

    # RS: segments right of the core, bottom-aligned with it
    res_x0 = n_edge + core_w + CLEAR_NM
    res_y = n_edge + seg.outline.y1
    seg_xs = [res_x0 + seg.w_nm // 2 + k * (seg.w_nm + RES_GAP_NM) for k in range(RES_SEGMENTS)]
    segs = [lay.place(Placed(f"rs_{k}", "rs", seg, x, res_y, 1, "rs", k)) for k, x in enumerate(seg_xs)]
    res_top = res_y + seg.outline.y1

    # core straps (VBN) and the channel
    straps_vbn = [strap(lay, row[1:-1], "VBN") for row in (n0, n1)]
    for a in (n0[2], n1[2]):
        join_to_gate(lay, a, 0, "VBN")               # M1's drain onto its gate: VBN's diode
    stub_y0 = n0_diff1 - STUB_HALF_NM
    stub_y1 = n1_y + core_b[True].diff_y[0] + STUB_HALF_NM
    channel = {"RS": [], "PG": [], "VSS": []}
    for d in n0:                                    # n1's columns lie right above n0's
        if d.role == "m2":
            for k in range(half_k + 1):
                channel["RS" if k % 2 == 0 else "PG"].append(col(d, k))
        elif d.role == "m1" or d.slot == 0:
            channel["VSS"].append(col(d, 1))
        else:
            channel["VSS"].append(col(d, 0))
    bus_y = {"RS": bus_rs, "PG": bus_pg, "VSS": bus_vss}
    for net, xs in channel.items():
        for x in xs:
            lay.paint("metal1", stub(x, stub_y0, stub_y1), net)
            via1(lay, x, bus_y[net], net)
    for row in (n0, n1):
        for d in (row[0], row[-1]):
            tie_dummy(lay, d, "VSS")
        y0, y1 = diff(row[0])
        lay.paint("metal1", Rect(RING_METAL_NM, y0, col(row[0], 0) - STUB_HALF_NM, y1), "VSS")

    # RS's serpentine: M2's sources onto segment 0's bottom head, the last segment's free head to VSS
    heads = [(s.cell.head_metal(False).moved(s.x, s.y), s.cell.head_metal(True).moved(s.x, s.y))
             for s in segs]
    for k in range(RES_SEGMENTS - 1):
        top = k % 2 == 0
        a, b = heads[k][top], heads[k + 1][top]
        y0, y1 = (a.y1 - LINK_NM, a.y1) if top else (a.y0, a.y0 + LINK_NM)
        lay.paint("metal1", Rect(a.x0, y0, b.x1, y1), f"rs_link{k}")
    free_top = (RES_SEGMENTS - 2) % 2 == 1
    last = heads[-1][free_top]
    if free_top:
        lay.paint("metal1", Rect(last.x0, last.y1 - LINK_NM, width - RING_METAL_NM, last.y1), "VSS")
    else:
        lay.paint("metal1", Rect(last.x0, RING_METAL_NM, last.x1, last.y0 + LINK_NM), "VSS")
    rs_via_y = min(bus_rs, heads[0][0].y1 - VIA1_PAD_NM // 2)
    via1(lay, seg_xs[0], rs_via_y, "RS")
    bus(lay, min(channel["RS"]) - VIA1_PAD_NM // 2, seg_xs[0] + VIA1_PAD_NM // 2, bus_rs, "RS")
    if rs_via_y != bus_rs:
        lay.paint("metal2", vertical(seg_xs[0], rs_via_y, bus_rs, BUS_NM), "RS")

    # the VBL row: above RS and the tracks; gates below, sources up to the ring
    core_top = max(s.y1 for s in straps_vbn)
    track_room = core_top + BUS_GAP_NM + BUS_PITCH_NM + TRACK_GAP_NM + STRAP_EXT_NM
    pad_drop = diode.diff_y[0] - diode.gate_pads()[0].y0
    v_diff0 = max(res_top + CLEAR_NM - diode.outline.y0 + diode.diff_y[0], track_room + pad_drop)
    v_y = v_diff0 - diode.diff_y[0]
    x = n_edge
    vbl_row = []
    for name, role, cell in (("vbl_diode", "vbl_diode", diode), ("start_sense", "start_sense", sense)):
        half = cell.outline.x1
        vbl_row.append(lay.place(Placed(name, role, cell, x + half, v_y, cell.nf, "vbl", len(vbl_row))))
        x += 2 * half + UNIT_GAP_NM
    start_x = x + start.outline.x1
    dio, sen = vbl_row
    n_top = v_y + diode.outline.y1 + CLEAR_NM           # the p-tap ring's top segment
    n_ring_top = n_top + RING_METAL_NM
    strap_vbl = strap(lay, [dio], "VBL")
    for k in range(diode.nf + 1):
        if k % 2:
            join_to_gate(lay, dio, k, "VBL")
        else:
            lay.paint("metal1", stub(col(dio, k), diff(dio)[1] - STUB_HALF_NM, n_top), "VSS")
    lay.paint("metal1", stub(col(sen, 0), diff(sen)[1] - STUB_HALF_NM, n_top), "VSS")
    track_vbn = strap_vbl.y0 - TRACK_GAP_NM
    track_pg = track_vbn - BUS_PITCH_NM
    sense_pad = pads(sen)[0]
    sense_gate_x = (sense_pad.x0 + sense_pad.x1) // 2
    via1(lay, sense_gate_x, pad_via_y(sense_pad, True), "VBN")
    lay.paint("metal2", vertical(sense_gate_x, pad_via_y(sense_pad, True), track_vbn, BUS_NM), "VBN")
    su_x = col(sen, 1)
    via1(lay, su_x, mid(sen), "SU")

    box_ring(lay, Rect(0, 0, width, n_ring_top), "p")

    # --- the n-well -------------------------------------------------------------------------------
    p_ring0 = n_ring_top + WELL_GAP_NM + NWELL_PAST_RING_NM
    p_x1 = width - p_edge                               # outlines right-aligned to the ring's clearance
    p_ring_x = NWELL_PAST_RING_NM + RING_METAL_NM       # the n-tap ring's inner edge from the cell's side
    y = p_ring0 + RING_METAL_NM + CLEAR_NM

    def chain(prefix: str, cells: dict, count: int, y: int, entry_right: bool) -> tuple[list[Placed], int, bool]:
        """count one-diffusion rows in pairs about their gate straps, each row's columns a series chain,
        zig-zag from the entry side; returns the rows, the top of the last and whether it leaves right."""
        placed = []
        for r in range(count):
            cell = cells[r % 2 == 0]
            if r:
                y += FACE_GAP_NM if r % 2 else 0
            cy = y - cell.outline.y0
            placed.append(lay.place(Placed(f"{prefix}_{r}", prefix, cell, p_x1 - cell.outline.x1, cy,
                                           cell.nf, prefix, r)))
            y = cy + cell.outline.y1
        for r in range(count - 1):
            lower, upper = placed[r], placed[r + 1]
            right = (r % 2 == 0) != entry_right       # the side where row r leaves
            k_lo = lower.cell.nf if right else 0
            k_up = upper.cell.nf if right else 0
            x_lo, x_up = col(lower, k_lo), col(upper, k_up)
            if r % 2 == 0:                              # across the gate strap: met2
                via1(lay, x_lo, mid(lower), f"{prefix}_link{r}")
                via1(lay, x_up, mid(upper), f"{prefix}_link{r}")
                lay.paint("metal2", vertical(x_lo, mid(lower), mid(upper), BUS_NM), f"{prefix}_link{r}")
            else:                                       # far sides adjacent: met1
                lay.paint("metal1", stub(x_lo, diff(lower)[1] - STUB_HALF_NM,
                                         diff(upper)[0] + STUB_HALF_NM), f"{prefix}_link{r}")
        return placed, y, ((count - 1) % 2 == 0) != entry_right

    def tie_exit(row: Placed, right: bool) -> None:
        """A chain's last column to the n-tap ring beside it: VDD."""
        y0, y1 = diff(row)
        if right:
            x = col(row, row.cell.nf)
            lay.paint("metal1", Rect(x - STUB_HALF_NM, y0, width - p_ring_x, y1), "VDD")
        else:
            lay.paint("metal1", Rect(p_ring_x, y0, col(row, 0) + STUB_HALF_NM, y1), "VDD")

    pulls, y, pulls_right = chain("start_pull", pull, sizing.start_pull_units, y, entry_right=True)
    y += ROW_GAP_NM
    stacks, y, stacks_right = chain("vbl_stack", stack, STACK_ROWS, y, entry_right=False)
    y += ROW_GAP_NM
    m_y = y - mirror.outline.y0
    m_x = width // 2
    mir = lay.place(Placed("m3_m4", "mirror", mirror, m_x, m_y, mirror.nf, "mirror", 1))
    dummy_dx = mirror.outline.x1 + mirror_dummy.outline.x1
    mdummies = [lay.place(Placed(f"mirror_dummy_{s}", "dummy", mirror_dummy, m_x + side * dummy_dx, m_y, 1,
                                 "mirror", s)) for s, side in ((0, -1), (2, 1))]
    m_diff1 = diff(mir)[1]
    bus_m_vbn = m_diff1 + BUS_GAP_NM
    p_top = bus_m_vbn + BUS_GAP_NM                      # the n-tap ring's top segment
    p_ring1 = p_top + RING_METAL_NM
    height = p_ring1 + NWELL_PAST_RING_NM

    # pull rows: SU enters at row 0's right end, from xstart_sense's drain straight below
    su_row = pulls[0]
    su_in = col(su_row, su_row.cell.nf)
    via1(lay, su_in, mid(su_row), "SU")
    lay.paint("metal2", vertical(su_x, mid(sen), mid(su_row), BUS_NM), "SU")
    bus(lay, su_x - BUS_NM // 2, su_in, mid(su_row), "SU")
    pull_straps = [face_strap(lay, [pulls[r]], [pulls[r + 1]], "VSS") for r in range(0, len(pulls), 2)]
    tie_exit(pulls[-1], pulls_right)

    # stack rows: VBL enters at row 0's left end
    stack_straps = [face_strap(lay, [stacks[r]], [stacks[r + 1]], "PG") for r in range(0, STACK_ROWS, 2)]
    tie_exit(stacks[-1], stacks_right)
    vbl_in = stacks[0]
    via1(lay, col(vbl_in, 0), mid(vbl_in), "VBL")

    # mirror row: A (M3) drains at both ends onto the PG strap, B (M4) drain up to VBN, sources up to VDD
    strap_mirror = strap(lay, [mir], "PG")
    sides = MIRROR_ORDER
    for k in range(mirror.nf + 1):
        left = sides[k - 1] if k > 0 else None
        right = sides[k] if k < mirror.nf else None
        if left == right == "B":
            lay.paint("metal1", stub(col(mir, k), m_diff1 - STUB_HALF_NM, bus_m_vbn + VIA1_PAD_NM // 2), "VBN")
            via1(lay, col(mir, k), bus_m_vbn, "VBN")
            m4_drain = col(mir, k)
        elif "A" in (left, right) and "B" not in (left, right):
            join_to_gate(lay, mir, k, "PG")
        else:
            lay.paint("metal1", stub(col(mir, k), m_diff1 - STUB_HALF_NM, p_top), "VDD")
    for d in mdummies:
        block = tie_dummy(lay, d, "VDD")
        lay.paint("metal1", Rect(block.x0, block.y1 - STUB_HALF_NM, block.x0 + 2 * STUB_HALF_NM, p_top), "VDD")

    box_ring(lay, Rect(NWELL_PAST_RING_NM, p_ring0, width - NWELL_PAST_RING_NM, p_ring1), "n")
    lay.paint("nwell", Rect(0, p_ring0 - NWELL_PAST_RING_NM, width, height), "VDD")

    # --- risers: each port's net from its pin straight up, dropping onto what it serves -----------------
    x_vss = col(pulls[0], 0) + VSS_PIN_PAST_PULL_NM
    xs = {"VDD": PIN_EDGE_NM, "VSS": x_vss, "VBN": x_vss + PIN_PITCH_NM, "VBL": x_vss + 2 * PIN_PITCH_NM,
          "PG": x_vss + 3 * PIN_PITCH_NM}
    if x_vss - PIN_EDGE_NM < PIN_PITCH_NM:
        raise kit.SizeError(f"{sizing.name}: VSS's pin falls within {PIN_PITCH_NM} nm of VDD's")
    drops = {
        "VDD": [("via12", p_ring0 + RING_METAL_NM // 2)],
        "VSS": [("via2", bus_vss)] + [("via12", (s.y0 + s.y1) // 2) for s in pull_straps],
        "VBN": [("via12", (s.y0 + s.y1) // 2) for s in straps_vbn] + [("via2", track_vbn), ("via2", bus_m_vbn)],
        "VBL": [("via12", (strap_vbl.y0 + strap_vbl.y1) // 2), ("via2", mid(vbl_in))],
        "PG": [("via2", bus_pg)] + [("via12", (s.y0 + s.y1) // 2) for s in stack_straps + [strap_mirror]],
    }
    for net, x in xs.items():
        lay.paint("metal3", Rect(x - PIN_NM // 2, PIN_Y_NM - PIN_NM // 2, x + PIN_NM // 2, PIN_Y_NM + PIN_NM // 2),
                  net)
        top = max(y for _, y in drops[net])
        lay.paint("metal3", vertical(x, PIN_Y_NM, top, RISER_NM), net)
        for kind, y in drops[net]:
            (via12 if kind == "via12" else via2)(lay, x, y, net)
    # buses out to the risers
    bus(lay, min(channel["PG"]) - VIA1_PAD_NM // 2, max(max(channel["PG"]), xs["PG"]) + VIA2_PAD_NM // 2,
        bus_pg, "PG")
    bus(lay, min(channel["VSS"]) - VIA1_PAD_NM // 2, max(channel["VSS"]) + VIA1_PAD_NM // 2, bus_vss, "VSS")
    bus(lay, xs["VBN"] - VIA2_PAD_NM // 2, sense_gate_x + BUS_NM // 2, track_vbn, "VBN")
    bus(lay, xs["VBN"] - VIA2_PAD_NM // 2, m4_drain + VIA1_PAD_NM // 2, bus_m_vbn, "VBN")
    bus(lay, col(vbl_in, 0) - VIA1_PAD_NM // 2, xs["VBL"] + VIA2_PAD_NM // 2, mid(vbl_in), "VBL")

    draw_start(lay, start, start_x, v_y, (su_x, pad_via_y(sense_pad, True), mid(sen)), track_pg, xs["PG"], n_top)

    # pins: one label each, on its met3 square's centre; inner nets named on bare met2
    for index, net in enumerate(PORTS, start=1):
        lay.label(net, "metal3", xs[net], PIN_Y_NM, index)
    lay.label("SU", "metal2", su_x, (n_ring_top + p_ring0) // 2)
    lay.label("RS", "metal2", (col(n0[-1], 1) + seg_xs[0]) // 2, bus_rs)
    return lay


def draw_start(lay: Layout, start: Mos, x: int, y: int, su: tuple[int, int, int], pg_track: int, pg_x: int,
               ring_y: int) -> None:
    """xstart: the start-up device from PG to VSS, gate on SU, right of xstart_sense in the VBL row; its
    drain down to the PG track and along it to PG's riser, its gate over to xstart_sense's drain (su: that
    drain's x, the gate vias' y and the drain via's y)."""
    d = lay.place(Placed("start", "start", start, x, y, 1, "vbl", 2))
    lay.paint("metal1", stub(col(d, 0), diff(d)[1] - STUB_HALF_NM, ring_y), "VSS")
    drain = col(d, 1)
    via1(lay, drain, mid(d), "PG")
    lay.paint("metal2", vertical(drain, mid(d), pg_track, BUS_NM), "PG")
    bus(lay, pg_x - VIA2_PAD_NM // 2, drain + BUS_NM // 2, pg_track, "PG")
    via2(lay, pg_x, pg_track, "PG")
    pad = pads(d)[0]
    gate_x = (pad.x0 + pad.x1) // 2
    su_x, su_y, su_drain_y = su
    via1(lay, gate_x, su_y, "SU")
    lay.paint("metal2", Rect(su_x - BUS_NM // 2, su_y - BUS_NM // 2, gate_x, su_y + BUS_NM // 2), "SU")
    lay.paint("metal2", vertical(su_x, su_y, su_drain_y, BUS_NM), "SU")
