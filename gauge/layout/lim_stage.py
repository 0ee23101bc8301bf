"""lim_stage floorplan, and the drawing it shares with s1_stage: the pair in two facing rows, the tail
above them, the matched loads beside, the pins along the bottom edge.

Left loop of the p-tap ring (VSS), bottom to top:
    pin strip   met3 pins at y 600 nm; VBN comes down the left edge in met2, INN and INP drop from
                their lower buses, VSS rises from the ring
    met2 buses  INN, INP                    lower row's gates
    lower row   dummy, units, dummy         gate pads below; TAIL in met2 along the row, over the sources
    channel     OUTN, OUTP in met2          drains' met1 stubs, from the rows' channel ends
    upper row   dummy, units, dummy         gate pads on top; TAIL as below
    met2 buses  INN, INP                    joined to the lower ones at the left by met3
    tail        gate strap below (VBN), sources up to the ring, drain down to both TAILs by met3
Right loop: load_dummy, the loads' segments (B and A in turn), load_dummy, vertical; the output buses
run out of the channel onto the first segments' bottom heads and drop in met3 to their pins.

Rows (Plan.rows):
    mirrored    lim_stage: 2-finger units about a shared drain in ROW_ORDER (ABBA), both rows alike;
                one met1 stub a drain serves both rows
    rotated     s1_stage: rows of single fingers, each drain column shared by its two fingers, a drain
                at each row end: A BB AA .. AA B below, its reverse above, one pitch to the right, so
                that the rows' drains never face (each its own stub) and both sides share one centroid

What the layout adds to lim_stage's outputs' 40 fF sets stage_bw at ss_hot (18.3 MHz on the schematic):
hence two short rows, no output riser, drains that keep their met1 away from the sources', and output
pins reached by one short met3 drop each.
"""

from dataclasses import dataclass

from gauge import kit
from gauge.layout.generators import GRID_NM, RES_PITCH_NM, RES_W_NM, SD_COLUMN_NM, Mos, Rect, Res, nm
from gauge.layout.magic import Layout, Placed
from gauge.layout.route import (BUS_NM, RING_METAL_NM, RISER_NM, STUB_HALF_NM, VIA1_PAD_NM, VIA2_PAD_NM, bus,
                                ring, stub, vertical, via1, via2)

TITLE = "layout of the differential gain stage (pair, tail, loads)"

# the pair's unit in mirrored rows: two fingers about one drain, which halves the drain junction
UNIT_FINGERS = 2
ROWS = 2
ROW_ORDER = "ABBA"        # in each mirrored row; mirror-symmetric, so both rows share one centroid

# ring: the shared ring's met1 (gauge.layout.route)
CLEAR_NM = 600            # ring metal to a device outline; > 0.48 um resistor to tap (poly.9)
DUMMY_GAP_NM = 300        # dummy diffusion to the pair's; difftap.3 asks 270, MV diffusion (difftap.15a) 300

LOAD_PITCH_NM = 1200      # the generator's own is 830; wider lowers the outputs' mutual coupling

# wiring
DRAIN_COVER = 0           # drains: li only; one mcon at the channel end takes the stub
SOURCE_COVER = 40         # sources: met1 about the middle, under TAIL
MCON_NM = 170
MCON_ENCLOSURE_NM = 60    # met1 past the mcon along the stub
GATE_PITCH_NM = 550       # INP to INN
CHANNEL_PITCH_NM = 1200   # OUTN to OUTP: 0.9 um between them
BUS_GAP_NM = 600          # diffusion or gate pad edge to the nearest bus centre
JOIN_INSET_NM = 450       # ring metal edge to the INN join's centre
JOIN_PITCH_NM = 700       # INN join to INP join, both met3
HEAD_VIA_INSET_NM = 400   # resistor head end to its via centre
LINK_INSET_NM = 1100      # the A side's links between segments, clear of the B side's at HEAD_VIA_INSET_NM
VBN_VIA_GAP_NM = 600      # tail gate strap end to the VBN via

# pins (the convention lim_amp relies on): met3 squares along the bottom edge
PIN_NM = 800
PIN_Y_NM = 600
PIN_PITCH_NM = 2000       # centre to centre, at least
PIN_EDGE_NM = 1500        # centre to the cell's left or right edge, at least
PIN_CLEAR_NM = 400        # pin square to any other met3
EDGE_RISER_X_NM = VIA2_PAD_NM // 2   # VBN (left) and VDD (right) come down this far inside the edge

PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VBN")
MATCHED = {"pair": ("pair_a", "pair_b"), "load": ("load_a", "load_b")}


@dataclass(frozen=True)
class Plan:
    """What tells the cells apart beyond their sizing."""
    rows: str                 # "mirrored" or "rotated"
    load_segments: int        # each load as so many equal res_xhigh_po segments in series
    load_pitch_nm: int


# each 20.24 um load as 4 segments of 5.06 um (body 4.9 um), joined top, bottom, top: the cell falls from
# 30.14 to 14.96 um, 2.9 um above the pair and tail (12.06 um). 4 gives the least bounding box (um2: 645 for 1
# segment, 477 for 2, 436 for 3, 428 for 4, 433 for 5); the 3 joins add the model's end resistance, 118.0
# against 116.2 kOhm (ngspice op of sky130_fd_pr__res_xhigh_po_0p35 at tt)
PLAN = Plan("mirrored", 4, LOAD_PITCH_NM)
LOAD_L_TOLERANCE = 0.002      # the segments' extracted l against the schematic's (LVS allows 1 %)


@dataclass(frozen=True)
class Unit:
    """Fingers of one side about one drain column, as one generator cell."""
    side: str                 # A or B
    cell: Mos
    x: int                    # the cell's origin
    drain_x: int


@dataclass(frozen=True)
class Row:
    name: str                 # lower or upper
    units: list
    sources: list             # source columns' x
    dummy: Mos
    dummy_xs: tuple           # left, right
    y: int = 0

    @property
    def diff_x(self) -> tuple[int, int]:
        return self.units[0].x + self.units[0].cell.diff_x[0], self.units[-1].x + self.units[-1].cell.diff_x[1]


def on_grid(value: int) -> int:
    return value - value % GRID_NM


def load_width(sizing) -> str:
    """The kit's res_xhigh_po name for the sizing's load width: 0.35 -> 0p35."""
    return f"{sizing.load_w_um:.2f}".replace(".", "p")


def group_names(sizing) -> tuple[str, ...]:
    return tuple(group.name for group in sizing.matched_groups())


def row_fingers(sizing, plan: Plan) -> tuple[str, str, str]:
    """The lower and upper rows' fingers (A or B each, left to right) and the kind of each row's first
    column (S or D); a size the plan cannot draw raises."""
    n = sizing.pair_fingers
    if plan.rows == "mirrored":
        per_row = ROWS * UNIT_FINGERS * len(ROW_ORDER) // 2
        if n % per_row:
            raise kit.SizeError(f"{sizing.name}: {n} pair fingers a side do not fill {ROWS} rows of "
                                f"{UNIT_FINGERS}-finger units in {ROW_ORDER} order (a multiple of {per_row})")
        order = ROW_ORDER * (2 * n // UNIT_FINGERS // ROWS // len(ROW_ORDER))
        fingers = "".join(side * UNIT_FINGERS for side in order)
        return fingers, fingers, "S"
    if plan.rows == "rotated":
        # n fingers a row, n/2 of each side: one single finger at each end and pairs between, so n/2 odd
        if n < 2 or n % 4 != 2:
            raise kit.SizeError(f"{sizing.name}: {n} pair fingers a side do not fill 2 rotated rows of "
                                "single end fingers and 2-finger pairs (2, 6, 10, .. fingers a side)")
        pairs = "".join("BB" if k % 2 == 0 else "AA" for k in range((n - 2) // 2))
        fingers = "A" + pairs + "B"
        return fingers, fingers[::-1], "D"
    raise ValueError(f"no row plan {plan.rows!r}")


def check(sizing, plan: Plan = PLAN) -> None:
    """Sizes that this floorplan can draw, on top of the kit's own ranges."""
    sizing.check()
    if sizing.finger_w_um != kit.FINGER_W_UM:
        raise kit.SizeError(f"{sizing.name}: finger W {sizing.finger_w_um} um, the layout draws "
                            f"{kit.FINGER_W_UM} um fingers")
    for name, value in (("pair_fingers", sizing.pair_fingers), ("tail_fingers", sizing.tail_fingers)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise kit.SizeError(f"{sizing.name}: {name} = {value!r}")
    row_fingers(sizing, plan)
    unknown = set(group_names(sizing)) - set(MATCHED)
    if unknown:
        raise kit.SizeError(f"{sizing.name}: the layout has no matched drawing for {sorted(unknown)}")
    if not isinstance(plan.load_segments, int) or plan.load_segments < 1:
        raise kit.SizeError(f"{sizing.name}: {plan.load_segments!r} load segments")


def load_segment(sizing, plan: Plan) -> Res:
    """One of a load's equal segments; Magic extracts each as its body + 0.16 um, and LVS adds them."""
    total = nm(sizing.load_l_um)
    seg = Res(total // plan.load_segments, load_width(sizing))
    body = round(seg.body_nm / 10) * 10
    seg = Res(body + (seg.l_nm - seg.body_nm), seg.width)
    if abs(seg.l_nm * plan.load_segments - total) > LOAD_L_TOLERANCE * total:
        raise kit.SizeError(f"{sizing.name}: {plan.load_segments} segments of {seg.l_nm} nm do not make "
                            f"l = {total} nm")
    return seg


def units_of(fingers: str, first: str, col0_x: int, w: int, l: int, device: str, gate_on_top: bool):
    """The units of a row whose column 0 lies at col0_x and is of kind first (S or D): each drain column
    with the one or two fingers beside it, which must be of one side."""
    pitch = l + SD_COLUMN_NM
    n = len(fingers)
    kinds = [("S", "D")[(k + (first == "D")) % 2] for k in range(n + 1)]
    units, sources = [], []
    for k, kind in enumerate(kinds):
        if kind == "S":
            sources.append(col0_x + k * pitch)
            continue
        beside = [f for f in (k - 1, k) if 0 <= f < n]      # finger f lies between columns f and f + 1
        sides = {fingers[f] for f in beside}
        if len(sides) != 1:
            raise ValueError(f"fingers {fingers}: drain column {k} serves both sides")
        left = beside[0]
        nf = len(beside)
        # the cell starts at column `left`: its even columns are drains when that is this drain
        drain_even = left == k
        cell = Mos(w, l, nf, gate_on_top=gate_on_top, device=device,
                   cover_even=DRAIN_COVER if drain_even else SOURCE_COVER,
                   cover_odd=SOURCE_COVER if drain_even else DRAIN_COVER)
        x = col0_x + left * pitch + nf * pitch // 2
        units.append(Unit(sides.pop(), cell, x, col0_x + k * pitch))
    return units, sources


def build(sizing) -> Layout:
    return draw(sizing, PLAN)


def draw(sizing, plan: Plan) -> Layout:
    check(sizing, plan)
    w = nm(sizing.finger_w_um)
    l_pair = nm(sizing.pair_l_um)
    pitch = l_pair + SD_COLUMN_NM
    device = sizing.pair_device
    tail = Mos(w, nm(sizing.tail_l_um), sizing.tail_fingers, gate_on_top=False, device=sizing.tail_device)
    load = load_segment(sizing, plan)
    dummy_lower = Mos(w, l_pair, 1, gate_on_top=False, device=device)
    dummy_upper = Mos(w, l_pair, 1, gate_on_top=True, device=device)
    for cell in (dummy_lower, dummy_upper, tail, load):
        cell.check()
    groups = group_names(sizing)
    lay = Layout(sizing.name, matched={group: MATCHED[group] for group in groups})
    lower_fingers, upper_fingers, first = row_fingers(sizing, plan)

    # columns of the left loop: joins, dummy, the rows (the upper one a pitch right when rotated), dummy
    inn_join = RING_METAL_NM + JOIN_INSET_NM
    inp_join = inn_join + JOIN_PITCH_NM
    half_dummy = dummy_lower.outline.x1
    col0 = RING_METAL_NM + CLEAR_NM + 2 * half_dummy + DUMMY_GAP_NM + SD_COLUMN_NM // 2
    shift = pitch if plan.rows == "rotated" else 0
    rows = []
    for name, fingers, x0, dummy in (("lower", lower_fingers, col0, dummy_lower),
                                     ("upper", upper_fingers, col0 + shift, dummy_upper)):
        units, sources = units_of(fingers, first, x0, w, l_pair, device, name == "upper")
        for u in units:
            u.cell.check()
        left_edge = x0 - SD_COLUMN_NM // 2
        right_edge = x0 + len(fingers) * pitch + SD_COLUMN_NM // 2
        rows.append(Row(name, units, sources, dummy,
                        (left_edge - DUMMY_GAP_NM - half_dummy, right_edge + DUMMY_GAP_NM + half_dummy)))
    lower, upper = rows
    pair_x0 = min(r.diff_x[0] for r in rows)
    pair_x1 = max(r.diff_x[1] for r in rows)
    centre = (pair_x0 + pair_x1) // 2
    bar_x0 = max(r.dummy_xs[1] for r in rows) + half_dummy + CLEAR_NM
    bar_x1 = bar_x0 + RING_METAL_NM
    if plan.load_pitch_nm < RES_PITCH_NM - RES_W_NM + load.w_nm:
        raise ValueError(f"loads at {plan.load_pitch_nm} nm, closer than the generator's own pitch")
    n_loads = 2 * plan.load_segments + 2
    load_xs = [bar_x1 + CLEAR_NM + load.outline.x1 + k * plan.load_pitch_nm for k in range(n_loads)]
    width = load_xs[-1] + load.outline.x1 + CLEAR_NM + RING_METAL_NM

    # rows of the left loop, bottom to top; INP is the lower row's near bus and the upper
    # row's far one, so that both joins span alike. The lowest met3 (the joins' via2) keeps
    # PIN_CLEAR_NM above the pins
    pin_top = PIN_Y_NM + PIN_NM // 2
    inn_low = max(RING_METAL_NM + CLEAR_NM + VIA2_PAD_NM // 2, pin_top + PIN_CLEAR_NM + RISER_NM // 2)
    inp_low = inn_low + GATE_PITCH_NM
    probe_lower = lower.units[0].cell
    probe_upper = upper.units[0].cell
    lower_y = inp_low + BUS_GAP_NM - probe_lower.gate_pads()[0].y0
    outn_bus = lower_y + probe_lower.diff_y[1] + BUS_GAP_NM
    outp_bus = outn_bus + CHANNEL_PITCH_NM
    upper_y = outp_bus + BUS_GAP_NM - probe_upper.diff_y[0]
    inn_high = upper_y + probe_upper.gate_pads()[0].y1 + BUS_GAP_NM
    inp_high = inn_high + GATE_PITCH_NM
    tail_y = inp_high + VIA2_PAD_NM // 2 + CLEAR_NM - tail.gate_pads()[0].y0
    left_top = tail_y + tail.diff_y[1] + CLEAR_NM + RING_METAL_NM
    rows = [Row(r.name, r.units, r.sources, r.dummy, r.dummy_xs, y) for r, y in zip(rows, (lower_y, upper_y))]
    lower, upper = rows

    # the loads' bottom heads meet the output buses halfway between them, past the channel's end
    head_via = (outn_bus + outp_bus) // 2
    load_y = head_via - HEAD_VIA_INSET_NM + load.outline.y1
    if load_y - load.outline.y1 < RING_METAL_NM + CLEAR_NM:
        raise kit.SizeError(f"{sizing.name}: the loads' heads fall below the ring")
    height = max(load_y + load.outline.y1 + CLEAR_NM + RING_METAL_NM, left_top)

    # devices
    count = {"A": 0, "B": 0}
    for r in rows:
        lay.place(Placed(f"dummy_{r.name}_l", "dummy", r.dummy, r.dummy_xs[0], r.y, 1, f"pair_{r.name}", 0))
        for slot, u in enumerate(r.units, start=1):
            role = f"pair_{u.side.lower()}"
            lay.place(Placed(f"{role}_{count[u.side]}", role, u.cell, u.x, r.y, u.cell.nf, f"pair_{r.name}", slot))
            count[u.side] += 1
        lay.place(Placed(f"dummy_{r.name}_r", "dummy", r.dummy, r.dummy_xs[1], r.y, 1, f"pair_{r.name}",
                         len(r.units) + 1))
    # a tail drain over the pair's centre, where TAIL comes down
    drains = [tail.column_x(k) for k in range(1, tail.nf + 1, 2)]
    tail_x = centre - min(drains, key=abs)
    tail_gate_x0 = tail_x + tail.gate_pads()[0].x0
    if (tail_gate_x0 - VBN_VIA_GAP_NM - VIA1_PAD_NM // 2 < RING_METAL_NM + CLEAR_NM
            or tail_x + tail.outline.x1 > bar_x0 - CLEAR_NM):
        raise kit.SizeError(f"{sizing.name}: the tail ({tail.nf} fingers) and its VBN via do not fit "
                            "above the pair's rows")
    lay.place(Placed("tail", "tail", tail, tail_x, tail_y, sizing.tail_fingers))
    # B and A segments in turn, B nearer: OUTN, the lower bus, passes under the first B to the first A
    order = [("load_dummy_l", "load_dummy")]
    for k in range(plan.load_segments):
        suffix = "" if plan.load_segments == 1 else f"_{k}"
        order += [(f"load_b{suffix}", "load_b"), (f"load_a{suffix}", "load_a")]
    order.append(("load_dummy_r", "load_dummy"))
    for slot, (name, role) in enumerate(order):
        lay.place(Placed(name, role, load, load_xs[slot], load_y, 1, "load", slot))

    # ring: the pair's loop on the left, the loads' on the right, one bar between
    ring(lay, [Rect(0, 0, width, RING_METAL_NM),
               Rect(0, 0, RING_METAL_NM, left_top),
               Rect(0, left_top - RING_METAL_NM, bar_x1, left_top),
               Rect(bar_x0, 0, bar_x1, height),
               Rect(bar_x0, height - RING_METAL_NM, width, height),
               Rect(width - RING_METAL_NM, 0, width, height)])

    # sources: TAIL along each row over its middle
    tail_lines = []
    for r in rows:
        unit = r.units[0].cell
        y = r.y + (unit.diff_y[0] + unit.diff_y[1]) // 2
        tail_lines.append(y)
        for x in r.sources:
            via1(lay, x, y, "TAIL")
        bus(lay, r.sources[0] - VIA1_PAD_NM // 2, r.sources[-1] + VIA1_PAD_NM // 2, y, "TAIL")

    # channel: a met1 stub from each drain's mcon at its row's channel end to OUTN (A) or OUTP (B);
    # a drain that faces one of its side across the channel shares that one's stub
    contact_y0 = lower_y + probe_lower.diff_y[1] - probe_lower.contact_inset_nm - MCON_NM
    contact_y1 = upper_y + probe_upper.diff_y[0] + probe_upper.contact_inset_nm
    bus_of = {"A": ("OUTN", outn_bus), "B": ("OUTP", outp_bus)}
    faced = {u.drain_x: u.side for u in upper.units}
    drain_xs = []
    for u in lower.units:
        net, y = bus_of[u.side]
        drain_xs.append(u.drain_x)
        top = contact_y1 + MCON_NM + MCON_ENCLOSURE_NM if faced.get(u.drain_x) == u.side else y
        lay.paint("metal1", stub(u.drain_x, contact_y0 - MCON_ENCLOSURE_NM, top), net)
        lay.paint("viali", Rect(u.drain_x - MCON_NM // 2, contact_y0, u.drain_x + MCON_NM // 2,
                                contact_y0 + MCON_NM), net)
        via1(lay, u.drain_x, y, net)
    shared = {u.drain_x for u in lower.units if faced.get(u.drain_x) == u.side}
    for u in upper.units:
        net, y = bus_of[u.side]
        drain_xs.append(u.drain_x)
        lay.paint("viali", Rect(u.drain_x - MCON_NM // 2, contact_y1, u.drain_x + MCON_NM // 2,
                                contact_y1 + MCON_NM), net)
        if u.drain_x in shared:
            continue
        lay.paint("metal1", stub(u.drain_x, y, contact_y1 + MCON_NM + MCON_ENCLOSURE_NM), net)
        via1(lay, u.drain_x, y, net)

    # gates: strap each unit's pads, stubs to INP (A) and INN (B), all to the row's far bus;
    # the four buses alike in length, joined at the left by met3
    bus_x1 = max(u.x for r in rows for u in r.units) + VIA1_PAD_NM // 2
    for r in rows:
        inp, inn = (inp_low, inn_low) if r.name == "lower" else (inp_high, inn_high)
        far = inn - VIA1_PAD_NM // 2 if r.name == "lower" else inp + VIA1_PAD_NM // 2
        for u in r.units:
            net, bus_y = ("INP", inp) if u.side == "A" else ("INN", inn)
            pads = [p.moved(u.x, r.y) for p in u.cell.gate_pads()]
            near = pads[0].y1 if r.name == "lower" else pads[0].y0
            lay.paint("metal1", Rect(pads[0].x0, pads[0].y0, pads[-1].x1, pads[0].y1), net)
            lay.paint("metal1", stub(u.x, near, far), net)
            via1(lay, u.x, bus_y, net)
        for net, bus_y in (("INP", inp), ("INN", inn)):
            bus(lay, inn_join - VIA2_PAD_NM // 2, bus_x1, bus_y, net)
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
    for r in rows:
        if not r.sources[0] < centre < r.sources[-1]:
            raise kit.SizeError(f"{sizing.name}: the tail's drain riser misses the {r.name} row's TAIL")
    for y in tail_lines:
        via2(lay, centre, y, "TAIL", pad=False)
    pads = [p.moved(tail_x, tail_y) for p in tail.gate_pads()]
    vbn_x = pads[0].x0 - VBN_VIA_GAP_NM
    vbn_y = (pads[0].y0 + pads[0].y1) // 2
    lay.paint("metal1", Rect(vbn_x - VIA1_PAD_NM // 2, pads[0].y0, pads[-1].x1, pads[0].y1), "VBN")
    via1(lay, vbn_x, vbn_y, "VBN")
    vbn_edge = EDGE_RISER_X_NM
    bus(lay, vbn_edge - BUS_NM // 2, vbn_x + VIA1_PAD_NM // 2, vbn_y, "VBN")

    # loads: each side's segments in series, joined at the top and the bottom heads in turn; the
    # B side's links at HEAD_VIA_INSET_NM from the head ends, the A side's at LINK_INSET_NM
    seg = {side: lay.role(f"load_{side}") for side in "ab"}
    top_end = load_y + load.outline.y1
    bottom_end = load_y - load.outline.y1
    for side, inset in (("b", HEAD_VIA_INSET_NM), ("a", LINK_INSET_NM)):
        for k in range(plan.load_segments - 1):
            y = top_end - inset if k % 2 == 0 else bottom_end + inset
            first_seg, second_seg = seg[side][k], seg[side][k + 1]
            net = f"LOAD_{side.upper()}{k}"
            via1(lay, first_seg.x, y, net)
            via1(lay, second_seg.x, y, net)
            bus(lay, first_seg.x - VIA1_PAD_NM // 2, second_seg.x + VIA1_PAD_NM // 2, y, net)
    # VDD on the last segments' far heads: the top ones for an odd count, the bottom ones for an even
    b_end, a_end = seg["b"][-1], seg["a"][-1]
    vdd_top = plan.load_segments % 2 == 1
    vdd_y = top_end - HEAD_VIA_INSET_NM if vdd_top else bottom_end + HEAD_VIA_INSET_NM
    for d in (b_end, a_end):
        via1(lay, d.x, vdd_y, "VDD")
    bus(lay, b_end.x - VIA1_PAD_NM // 2, a_end.x + VIA1_PAD_NM // 2, vdd_y, "VDD")
    for d in lay.role("load_dummy"):
        top, bottom = load.head_metal(True).moved(d.x, d.y), load.head_metal(False).moved(d.x, d.y)
        lay.paint("metal1", Rect(bottom.x0, RING_METAL_NM, bottom.x1, bottom.y1), "VSS")
        lay.paint("metal1", Rect(top.x0, top.y0, top.x1, height - RING_METAL_NM), "VSS")

    # outputs: out of the channel over the bar, then halfway to each other onto the first segments'
    # bottom heads
    a, b = seg["a"][0], seg["b"][0]
    drain_x0 = min(drain_xs)
    for d, net, y in ((a, "OUTN", outn_bus), (b, "OUTP", outp_bus)):
        bus(lay, drain_x0 - VIA1_PAD_NM // 2, d.x + BUS_NM // 2, y, net)
        lay.paint("metal2", vertical(d.x, y, head_via, BUS_NM), net)
        via1(lay, d.x, head_via, net)

    # pins along the bottom edge, left to right: VBN, INN, INP, VSS, then OUTP, OUTN, VDD from the loads
    pins = {}
    for k, net in enumerate(("VBN", "INN", "INP", "VSS")):
        pins[net] = PIN_EDGE_NM + k * PIN_PITCH_NM
    if vdd_top:
        pins["VDD"] = width - PIN_EDGE_NM
    else:
        pins["VDD"] = (b_end.x + a_end.x) // 2
    # each output right under its first segment if the pitch lets it, else in the clear gap beside:
    # OUTN left of the first B segment, OUTP between the pair's dummies and the bar
    if a.x <= pins["VDD"] - PIN_PITCH_NM:
        pins["OUTN"] = a.x
    else:
        pins["OUTN"] = on_grid(min((load_xs[0] + b.x) // 2, pins["VDD"] - PIN_PITCH_NM))
    if b.x <= pins["OUTN"] - PIN_PITCH_NM:
        pins["OUTP"] = b.x
    else:
        pins["OUTP"] = on_grid(min((bar_x0 - CLEAR_NM + bar_x0) // 2, pins["OUTN"] - PIN_PITCH_NM))
    xs = sorted(pins.values())
    if (any(x1 - x0 < PIN_PITCH_NM for x0, x1 in zip(xs, xs[1:])) or xs[0] < PIN_EDGE_NM
            or xs[-1] > width - PIN_EDGE_NM or pins["OUTP"] <= bar_x0 - CLEAR_NM):
        raise kit.SizeError(f"{sizing.name}: the pins {pins} do not fit along {width} nm")
    for net, x in pins.items():
        lay.paint("metal3", Rect(x - PIN_NM // 2, PIN_Y_NM - PIN_NM // 2, x + PIN_NM // 2, pin_top), net)

    def drop(net: str, x: int, y: int) -> None:
        """From met2 at (x, y) straight down in met3 onto the pin below."""
        via2(lay, x, y, net)
        lay.paint("metal3", vertical(x, PIN_Y_NM, y, RISER_NM), net)

    # VBN: down the left edge in met2, over the ring, then in met3 to its pin
    lay.paint("metal2", vertical(vbn_edge, PIN_Y_NM, vbn_y, BUS_NM), "VBN")
    via2(lay, vbn_edge, PIN_Y_NM, "VBN")
    lay.paint("metal3", Rect(vbn_edge - RISER_NM // 2, PIN_Y_NM - RISER_NM // 2, pins["VBN"], PIN_Y_NM + RISER_NM // 2),
              "VBN")
    # INN and INP from their lower buses; INP's drop crosses the INN bus
    drop("INN", pins["INN"], inn_low)
    drop("INP", pins["INP"], inp_low)
    # VSS: the ring's bottom met1 up to a via stack in the pin's lower half
    vss_via = PIN_Y_NM - PIN_NM // 4
    lay.paint("metal1", Rect(pins["VSS"] - VIA1_PAD_NM // 2, 0, pins["VSS"] + VIA1_PAD_NM // 2,
                             vss_via + VIA1_PAD_NM // 2), "VSS")
    via1(lay, pins["VSS"], vss_via, "VSS")
    via2(lay, pins["VSS"], vss_via, "VSS")
    # outputs: OUTN from its bus, OUTP from the first B segment's head via if the pin lies under it
    drop("OUTN", pins["OUTN"], outn_bus)
    drop("OUTP", pins["OUTP"], head_via if pins["OUTP"] == b.x else outp_bus)
    # VDD: from the top heads down the right edge, or from the bottom heads straight down
    if vdd_top:
        vdd_edge = width - EDGE_RISER_X_NM
        bus(lay, a_end.x, vdd_edge, vdd_y, "VDD")
        via2(lay, vdd_edge, vdd_y, "VDD")
        lay.paint("metal3", vertical(vdd_edge, PIN_Y_NM, vdd_y, RISER_NM), "VDD")
        lay.paint("metal3", Rect(pins["VDD"], PIN_Y_NM - RISER_NM // 2, vdd_edge + RISER_NM // 2,
                                 PIN_Y_NM + RISER_NM // 2), "VDD")
    else:
        drop("VDD", pins["VDD"], vdd_y)

    # labels on the pins, ports in the subcircuit's order, at the squares' centres (no via under any)
    for index, net in enumerate(PORTS, start=1):
        lay.label(net, "metal3", pins[net], PIN_Y_NM, index)
    lay.label("TAIL", "metal2", centre + pitch // 2, tail_lines[0])
    return lay
