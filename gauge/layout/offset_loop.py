"""offset_loop floorplan: the pfet block over the nfet block over the MIM block, the sense divider on the right.

    pins        VBN VDD FN FP on the left of the top edge, VBL over the tail, SP VSS SN over the divider
    pfet block  n-well, n-tap ring on VDD. Four mirror rows, bottom to top PC, PD, PB, PA (A B B A about the
                middle): each stack of int_mirror_units series units in one diffusion, with a dummy finger
                at its VDD end and a dummy of its own at its signal end. Under them the l = 2 um row:
                casc_p, casc_bias_b, the n cascode's replica source chained into casc_bias_a, casc_pc
    nfet block  p-tap ring on VSS. The pair in two crossed rows (A B over B A about one IT column, a dummy
                at each end), right-aligned; on their left the feedback pair, A B B A in one row with
                dummies (fb_fingers = 2: one finger each; fb_fingers = 1: split fingers, below), its buses
                to R_deg and to its tails. Below: R2, the tails, the replica
                cascode and casc_n at the ND end of the nfet mirror (one diffusion ND .. VSS .. NA); R1, the
                VCP sink, the replica mirror (its VSS column under the mirror's) and the integrator's tail
                (its IT column under the pair's). R_deg stands in a strip down the block's left side
    MIM block   cap_mim_m units side by side, bottom plates (VBN) abutted; X leaves each top plate by a met4
                stub and a via3 onto one met3 bus over the block (capacitor())
    divider     p-tap ring: dummy, ra_p, rb, ra_n, dummy, one serpentine of segments with SP, SPD, SND and
                SN on top heads, under their pins

Wiring: met1 at the devices, met2 along x, met3 lines along y. X's line runs beside VBN's on the left; the
outputs rise apart from it (FN, FP right of the feedback pair, SP, SN at the divider's ends), and no output
or supply wire crosses X's lane over the feedback pair's gates.
A sizing with fb_fingers = 1 would have each side drawn as two parallel fingers of half the width, so that the
pair can stand A B B A; netgen joins parallel fingers (their widths add), but the narrower fingers lie elsewhere
in the model's width range than the schematic's one and carry 0.73 times the current at the same VGS, which is
why the sizing has fb_fingers = 2.
"""

from dataclasses import dataclass, field

from gauge import kit
from gauge.layout.generators import GRID_NM, RES_PITCH_NM, SD_METAL_HALF_NM, Mim, Mos, Rect, Res, nm
from gauge.layout.magic import Label, Layout, Paint, Placed
from gauge.layout.route import (BUS_NM, NWELL_OVER_TAP_NM, RING_METAL_NM, RISER_NM, VIA1_NM, VIA1_PAD_NM,
                                VIA2_NM, VIA2_PAD_NM, ring, square)

TITLE = "layout of the offset loop (sense divider, integrator, MIM capacitor, feedback pair)"

PORTS = ("VDD", "VSS", "SP", "SN", "FP", "FN", "VBN", "VBL")
MATCHED = {"int_pair": ("pair_a", "pair_b"), "int_mirror": ("mirror_a", "mirror_b"),
           "fb_pair": ("fb_a", "fb_b")}

# the template's fixed unit length: the tail, the VCP sink and the feedback tails are units of the bias's
# VBL and VBN diodes, l = 2 um
BIAS_UNIT_L_UM = 2.0

# clearances (nm)
CLEAR_NM = 600            # ring metal to a device's diffusion, poly or resistor body
RES_TO_NDIFF_NM = 800     # a resistor's body to n+ diffusion: its rpm marker lies past the body (rpm.3, nsd.5a)
DIFF_GAP_NM = 300         # diffusion to diffusion in a row; difftap.3 asks 270
NVT_GAP_NM = 400          # thick-oxide diffusions
NWELL_TO_PTAP_NM = 300    # n-well edge to a p-tap ring's metal
NWELL_PAST_RING_NM = NWELL_OVER_TAP_NM - (RING_METAL_NM - 170) // 2   # n-well past an n-tap ring's met1
CAPM_MET3_NM = 1340       # capm.11: a MIM to unrelated met3

# metal (nm): the floorplan's own check holds other nets this far apart
MET1_SPACE_NM = 140
MET2_SPACE_NM = 140
MET3_SPACE_NM = 300
MET3_WIDE_SPACE_NM = 400  # met3.3d: to met3 wider than 3 um
WIDE_NM = 3000
LINE_NM = RISER_NM        # a met3 line's width: via2's met3 pad
DROP_MIN_NM = 600         # via1 to via2 along a met2 drop
LANE_PITCH_NM = 550       # met2 lanes, centre to centre
LEVEL_NM = 250            # two met2 levels across a 1 um diffusion: its middle +- this
VIA3_NM = 320             # Magic draws via3 with its 60 nm surround: 0.32 um (via3.1 + 2 x via3.4)
VIA3_PAD_NM = 400
HEAD_VIA_NM = 300         # a resistor head's end to its via1

# rows (nm)
PAIR_ROW_GAP_NM = 500     # between the pair rows' diffusions, where their end caps face
ROW_GAP_NM = 450          # a row's pads to the next row's diffusion (poly 0.21 um, met1 0.14 um)
MIRROR_PITCH_NM = 2100      # the cell this tall lets ra fold in 8 segments (at 1.9 um it takes 10, wider)
RDEG_TOP_NM = 1900        # R_deg's top over the lowest feedback bus: its heads span the SA and SB buses
QUAD_OFFSET_NM = 2390     # the feedback pair's left dummy right of R1/R2's start: FN's line clears VCP's
RA_SEGMENTS_MAX = 40

# pins: the convention the top cell relies on
PIN_NM = 800
PIN_INSET_NM = 600        # pin centre below the top edge
PIN_CLEAR_NM = 400        # other met3 to a pin square
PIN_PITCH_NM = 2000
PIN_EDGE_NM = 1500


class FloorplanError(kit.SizeError):
    """The floorplan cannot draw this sizing, or drew two nets too close."""


# ---------------------------------------------------------------------------------------------------
# placed devices, lines and the drawing primitives

@dataclass
class Dev:
    """A placed MOS and what its columns and gates carry."""
    placed: Placed
    cols: tuple[str, ...]
    gates: tuple[str, ...]

    @property
    def cell(self) -> Mos:
        return self.placed.cell

    def cx(self, k: int) -> int:
        return self.placed.x + self.cell.column_x(k)

    @property
    def x0(self) -> int:
        return self.placed.x + self.cell.diff_x[0]

    @property
    def x1(self) -> int:
        return self.placed.x + self.cell.diff_x[1]

    @property
    def y0(self) -> int:
        return self.placed.y + self.cell.diff_y[0]

    @property
    def y1(self) -> int:
        return self.placed.y + self.cell.diff_y[1]

    @property
    def ymid(self) -> int:
        return (self.y0 + self.y1) // 2

    @property
    def top(self) -> bool:
        return self.cell.gate_on_top

    def pad(self, k: int) -> Rect:
        return self.cell.gate_pads()[k].moved(self.placed.x, self.placed.y)

    @property
    def pad_y(self) -> int:
        p = self.pad(0)
        return (p.y0 + p.y1) // 2


@dataclass
class Line:
    """A met3 line along y: its net, x and the heights its via2s and ends ask for."""
    net: str
    x: int
    ys: list[int] = field(default_factory=list)


class Plan:
    """The layout being drawn, its lines, and the generators' own metal for the spacing check."""

    def __init__(self, sizing):
        self.s = sizing
        self.lay = Layout(sizing.name, matched={g.name: MATCHED[g.name] for g in sizing.matched_groups()})
        self.lines: dict[str, Line] = {}
        self.terms: list[tuple[str, Rect, str]] = []     # (layer, rect, net) drawn by the kit's generators
        self.joined: list[set[str]] = []                 # nets drawn as one on purpose
        self.devs: list[Dev] = []

    # ---- paint
    def paint(self, layer: str, rect: Rect, net: str) -> None:
        self.lay.paint(layer, rect, net)

    def m1(self, x0: int, y0: int, x1: int, y1: int, net: str) -> None:
        self.paint("metal1", Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), net)

    def hbar(self, layer: str, y: int, x0: int, x1: int, net: str, width: int = BUS_NM) -> None:
        """A bar along x from x0 to x1 (its ends at the points, not past them)."""
        self.paint(layer, Rect(min(x0, x1), y - width // 2, max(x0, x1), y + width // 2), net)

    def vbar(self, layer: str, x: int, y0: int, y1: int, net: str, width: int) -> None:
        self.paint(layer, Rect(x - width // 2, min(y0, y1), x + width // 2, max(y0, y1)), net)

    def via1(self, x: int, y: int, net: str) -> None:
        self.paint("metal1", square(x, y, VIA1_PAD_NM), net)
        self.paint("metal2", square(x, y, VIA1_PAD_NM), net)
        self.paint("via1", square(x, y, VIA1_NM), net)

    def via2(self, x: int, y: int, net: str) -> None:
        self.paint("metal2", square(x, y, VIA2_PAD_NM), net)
        self.paint("metal3", square(x, y, LINE_NM), net)
        self.paint("via2", square(x, y, VIA2_NM), net)

    def via3(self, x: int, y: int, net: str) -> None:
        self.paint("metal3", square(x, y, VIA3_PAD_NM), net)
        self.paint("metal4", square(x, y, VIA3_PAD_NM), net)
        self.paint("via3", square(x, y, VIA3_NM), net)

    def join(self, *nets: str) -> None:
        """Declare nets drawn as one on purpose (a fault's short): the spacing check takes them as one."""
        self.joined.append(set(nets))

    # ---- devices
    def mos(self, name: str, role: str, cell: Mos, x0: int, y: int, cols, gates, row: str = "",
            slot: int = -1) -> Dev:
        """A MOS whose diffusion starts at x0, its origin at height y; cols and gates name its nets."""
        if len(cols) != cell.nf + 1 or len(gates) != cell.nf:
            raise ValueError(f"{name}: {len(cols)} columns and {len(gates)} gates for {cell.nf} fingers")
        placed = self.lay.place(Placed(name, role, cell, x0 - cell.diff_x[0], y, cell.nf, row, slot))
        dev = Dev(placed, tuple(cols), tuple(gates))
        self.devs.append(dev)
        for k, net in enumerate(cols):
            x = dev.cx(k)
            self.terms.append(("metal1", Rect(x - SD_METAL_HALF_NM, dev.y0, x + SD_METAL_HALF_NM, dev.y1), net))
        for k, net in enumerate(gates):
            self.terms.append(("metal1", dev.pad(k), net))
        return dev

    def res(self, name: str, role: str, cell: Res, x: int, y_top: int, nets: tuple[str, str], row: str = "",
            slot: int = -1) -> Placed:
        """A resistor segment at centre x, its outline's top at y_top; nets: bottom head, top head."""
        y = y_top - cell.outline.y1
        placed = self.lay.place(Placed(name, role, cell, x, y, 1, row, slot))
        for top, net in ((False, nets[0]), (True, nets[1])):
            self.terms.append(("metal1", cell.head_metal(top).moved(x, y), net))
        return placed

    # ---- device wiring
    def strap(self, dev: Dev, first: int, last: int, net: str) -> Rect:
        """met1 over the gate pads first..last."""
        a, b = dev.pad(first), dev.pad(last)
        rect = Rect(a.x0, a.y0, b.x1, a.y1)
        self.paint("metal1", rect, net)
        return rect

    def diode(self, dev: Dev, k: int, net: str) -> None:
        """Column k onto the gate pads beside it: one met1 block over the diffusion up to the pads."""
        for j in (k - 1, k):
            if 0 <= j < dev.cell.nf and dev.gates[j] != net:
                raise ValueError(f"{dev.placed.name}: diode on column {k} beside gate {j} on {dev.gates[j]}")
        x = dev.cx(k)
        pads = [dev.pad(j) for j in (k - 1, k) if 0 <= j < dev.cell.nf]
        x0 = min([x - SD_METAL_HALF_NM] + [p.x1 - 100 for p in pads if p.x1 < x])
        x1 = max([x + SD_METAL_HALF_NM] + [p.x0 + 100 for p in pads if p.x0 > x])
        if dev.top:
            self.m1(x0, dev.y0, x1, pads[0].y1, net)
        else:
            self.m1(x0, pads[0].y0, x1, dev.y1, net)

    def extend(self, dev: Dev, k: int, y: int, net: str) -> None:
        """Column k's met1 straight on to y, away from the pads."""
        if dev.top and y > dev.y0 or not dev.top and y < dev.y1:
            raise ValueError(f"{dev.placed.name}: column {k} extended towards its pads")
        x = dev.cx(k)
        self.m1(x - SD_METAL_HALF_NM, dev.ymid, x + SD_METAL_HALF_NM, y, net)

    def block(self, dev: Dev, first: int, last: int, pad: int, net: str) -> tuple[int, int]:
        """Columns first..last and the gate pad between them (a dummy) in one met1 block; its x span."""
        a, b = dev.cx(first) - SD_METAL_HALF_NM, dev.cx(last) + SD_METAL_HALF_NM
        self.m1(a, dev.y0, b, dev.y1, net)
        p = dev.pad(pad)
        if dev.top:
            self.m1(p.x0, dev.y1 - 50, p.x1, p.y1, net)
        else:
            self.m1(p.x0, p.y0, p.x1, dev.y0 + 50, net)
        return a, b

    # ---- lines
    def line(self, key: str, net: str, x: int) -> Line:
        if key in self.lines:
            raise ValueError(f"two lines {key}")
        self.lines[key] = Line(net, x)
        return self.lines[key]

    def drop(self, x: int, y: int, line: Line) -> None:
        """via1 at (x, y), met2 along x to the line, via2 on it."""
        if abs(line.x - x) < DROP_MIN_NM:
            raise ValueError(f"{line.net}: a drop of {abs(line.x - x)} nm at ({x}, {y})")
        self.via1(x, y, line.net)
        self.hbar("metal2", y, x, line.x, line.net)
        self.tap(line, y)

    def tap(self, line: Line, y: int) -> None:
        """via2 from the line onto met2 at height y."""
        self.via2(line.x, y, line.net)
        line.ys.append(y)

    def reach(self, line: Line, y: int) -> None:
        """The line runs on to y, where it meets met3 (a pin, a plate, a bus)."""
        line.ys.append(y)

    def finish_lines(self) -> None:
        for key, ln in self.lines.items():
            if len(ln.ys) < 2:
                raise ValueError(f"line {key} joins nothing")
            self.paint("metal3", Rect(ln.x - LINE_NM // 2, min(ln.ys) - LINE_NM // 2, ln.x + LINE_NM // 2,
                                      max(ln.ys) + LINE_NM // 2), ln.net)

    # ---- the floorplan's own check: metal of two nets too close
    def same(self, a: str, b: str) -> bool:
        return a == b or any(a in nets and b in nets for nets in self.joined)

    def check_spacing(self) -> None:
        shapes: dict[str, list[tuple[Rect, str]]] = {}
        for p in self.lay.paints:
            shapes.setdefault(p.layer, []).append((p.rect, p.net))
        for layer, rect, net in self.terms:
            shapes.setdefault(layer, []).append((rect, net))
        errors = []
        for layer, space in (("metal1", MET1_SPACE_NM), ("metal2", MET2_SPACE_NM), ("metal3", MET3_SPACE_NM),
                             ("metal4", MET3_SPACE_NM)):
            found = sorted(shapes.get(layer, []), key=lambda item: item[0].x0)
            for i, (a, net_a) in enumerate(found):
                wide_a = min(a.x1 - a.x0, a.y1 - a.y0) > WIDE_NM
                for b, net_b in found[i + 1:]:
                    if b.x0 >= a.x1 + MET3_WIDE_SPACE_NM:
                        break
                    if self.same(net_a, net_b):
                        continue
                    need = space
                    if layer == "metal3" and (wide_a or min(b.x1 - b.x0, b.y1 - b.y0) > WIDE_NM):
                        need = MET3_WIDE_SPACE_NM
                    dx, dy = max(b.x0 - a.x1, a.x0 - b.x1), max(b.y0 - a.y1, a.y0 - b.y1)
                    if dx < need and dy < need:
                        errors.append(f"{layer} of {net_a} at {a} and of {net_b} at {b} within {need} nm")
        if errors:
            more = f"; and {len(errors) - 10} more" if len(errors) > 10 else ""
            raise FloorplanError(f"{self.s.name}: " + "; ".join(errors[:10]) + more)


def mos(device: str, l_nm: int, w_nm: int, nf: int, top: bool) -> Mos:
    cell = Mos(w_nm, l_nm, nf, gate_on_top=top, device=device)
    cell.check()
    return cell


def diff_width(cell: Mos) -> int:
    return cell.diff_x[1] - cell.diff_x[0]


def origin_for(cell: Mos, diff_bottom: int) -> int:
    return diff_bottom - cell.diff_y[0]


def pad_mid(cell: Mos) -> int:
    pad = cell.gate_pads()[0]
    return (pad.y0 + pad.y1) // 2


def pad_top(cell: Mos) -> int:
    return cell.gate_pads()[0].y1


def segments(l_nm: int, count: int) -> list[int]:
    """count series segments whose extracted lengths (body + 0.16 um each) add up to l_nm exactly, each with
    a body on the 10 nm step that keeps its outline on the grid; the first ones take the remainder."""
    step = 2 * GRID_NM
    base = l_nm // count
    base -= base % step
    rest = l_nm - base * count
    if rest % step:
        raise FloorplanError(f"{l_nm} nm does not split into {count} segments on a {step} nm step")
    lengths = [base + (step if i < rest // step else 0) for i in range(count)]
    for length in lengths:
        Res(length).check()
    return lengths


# ---------------------------------------------------------------------------------------------------
# what the floorplan can draw

def check(sizing) -> None:
    """Sizes that this floorplan can draw, on top of the sizing's own check."""
    sizing.check()
    for name in ("int_pair_fingers", "int_mirror_units", "int_nmirror_units", "int_tail_units",
                 "casc_bias_units", "cap_mim_m", "fb_fingers", "fb_tail_units"):
        value = getattr(sizing, name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise FloorplanError(f"{sizing.name}: {name} = {value!r}")
    if sizing.int_pair_fingers != 2:
        raise FloorplanError(f"{sizing.name}: {sizing.int_pair_fingers} pair fingers a side; the layout draws "
                             "2, one in each of two crossed rows")
    if sizing.fb_fingers not in (1, 2):
        raise FloorplanError(f"{sizing.name}: {sizing.fb_fingers} feedback fingers a side; the layout draws "
                             "one A B B A row of two fingers a side")
    if sizing.fb_tail_units != 1:
        raise FloorplanError(f"{sizing.name}: {sizing.fb_tail_units} feedback tail units; the layout draws one")
    if sizing.finger_w_um != kit.FINGER_W_UM:
        raise FloorplanError(f"{sizing.name}: finger W {sizing.finger_w_um} um, the layout draws "
                             f"{kit.FINGER_W_UM} um fingers")
    for name, device in (("int_device", "nfet_01v8_lvt"), ("int_pfet", "pfet_01v8_lvt"),
                         ("fb_device", "nfet_03v3_nvt"), ("res_device", "res_xhigh_po_0p35"),
                         ("cap_mim_device", "cap_mim_m3_1")):
        if getattr(sizing, name) != device:
            raise FloorplanError(f"{sizing.name}: {name} {getattr(sizing, name)}, the layout draws {device}")
    unknown = {g.name for g in sizing.matched_groups()} - set(MATCHED)
    if unknown:
        raise FloorplanError(f"{sizing.name}: the layout has no matched drawing for {sorted(unknown)}")


@dataclass
class Cells:
    """Every kit cell the floorplan places, sized from the sizing."""
    mirror: Mos           # a pfet mirror stack: its units and a dummy finger
    mirror_dummy: Mos
    pair_up: Mos          # the pair's two fingers about IT, pads on top (P1) and below (P2)
    pair_down: Mos
    pair_dummy_up: Mos
    pair_dummy_down: Mos
    nmirror: Mos          # ND .. VSS .. NA
    rep_m: Mos
    tail: Mos
    sink: Mos
    fb_tails: Mos         # SA, VSS, SB
    small_n: Mos          # rep_casc, casc_n
    small_p: Mos          # casc_p, casc_pc
    casc_b: Mos
    chain_a: Mos          # the replica source's units, then casc_bias_a's fingers
    fb_one: Mos           # a feedback finger or dummy
    fb_two: Mos           # the feedback pair's B fingers about FP
    rdeg: list[Res]
    mim: Mim


def cells_of(s) -> Cells:
    w = nm(s.finger_w_um)
    lp, lm, lc, lu, lf = (nm(s.int_pair_l_um), nm(s.int_mirror_l_um), nm(s.int_cascode_l_um),
                          nm(BIAS_UNIT_L_UM), nm(s.fb_l_um))
    n, p, v = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"
    fb_w = w // 2 if s.fb_fingers == 1 else w
    mim = Mim(nm(s.cap_mim_w_um), nm(s.cap_mim_l_um))
    mim.check()
    return Cells(
        mirror=mos(p, lm, w, s.int_mirror_units + 1, True), mirror_dummy=mos(p, lm, w, 1, True),
        pair_up=mos(n, lp, w, 2, True), pair_down=mos(n, lp, w, 2, False),
        pair_dummy_up=mos(n, lp, w, 1, True), pair_dummy_down=mos(n, lp, w, 1, False),
        nmirror=mos(n, lm, w, 2 * s.int_nmirror_units, True), rep_m=mos(n, lm, w, s.int_nmirror_units, True),
        tail=mos(n, lu, w, s.int_tail_units, True), sink=mos(n, lu, w, 1, True),
        fb_tails=mos(n, lu, w, 2, True), small_n=mos(n, lc, w, 1, True), small_p=mos(p, lc, w, 1, True),
        casc_b=mos(p, lc, w, s.casc_bias_units, True),
        chain_a=mos(p, lc, w, s.casc_n_replica_units + s.casc_bias_units, True),
        fb_one=mos(v, lf, fb_w, 1, True), fb_two=mos(v, lf, fb_w, 2, True),
        rdeg=[Res(length) for length in segments(nm(s.fb_rdeg_l_um), 2)], mim=mim)


def ra_count(s, seg_top: int, bottom: int) -> int:
    """The fewest segments, an even number (both ends on top), into which ra folds between seg_top and
    bottom."""
    ra = nm(s.sense_ra_l_um)
    for n in range(2, RA_SEGMENTS_MAX + 1, 2):
        try:
            lengths = segments(ra, n)
        except FloorplanError:
            continue
        if 2 * Res(max(lengths)).outline.y1 <= seg_top - bottom:
            return n
    raise FloorplanError(f"{s.name}: ra = {s.sense_ra_l_um} um does not fold into the divider's height")


class Geometry:
    """Where the blocks, rows and lines lie: x across the main blocks, y from the MIM block up."""

    def __init__(self, s, c: Cells):
        # x across the main blocks (the pfet block's rows are the widest)
        self.left = RING_METAL_NM + CLEAR_NM                          # their first diffusion
        self.stack_x0 = self.left + diff_width(c.mirror_dummy) + DIFF_GAP_NM
        self.right = self.stack_x0 + diff_width(c.mirror)             # their last diffusion
        self.main_w = self.right + CLEAR_NM + RING_METAL_NM
        half = c.rdeg[0].w_nm // 2
        self.rdeg_x = [self.left + half + k * RES_PITCH_NM for k in range(len(c.rdeg))]
        self.strip_in = self.rdeg_x[-1] + half + RES_TO_NDIFF_NM      # R1 and R2 start here
        self.strip_w = self.strip_in + RING_METAL_NM                  # outer edge of the strip's right bar
        self.quad_x0 = self.strip_in + QUAD_OFFSET_NM
        self.pair_rd_x0 = self.right - diff_width(c.pair_dummy_up)
        self.pair_x0 = self.pair_rd_x0 - DIFF_GAP_NM - diff_width(c.pair_up)
        self.pair_ld_x0 = self.pair_x0 - DIFF_GAP_NM - diff_width(c.pair_dummy_up)
        self.pair_cols = [self.pair_x0 - c.pair_up.diff_x[0] + c.pair_up.column_x(k) for k in range(3)]
        # y: the MIM block
        self.mim_x0 = self.strip_w + DIFF_GAP_NM
        self.mim_y = -c.mim.outline.y0
        self.cap_top = self.mim_y + c.mim.cap.y1
        self.xbus_y = self.cap_top + CAPM_MET3_NM + VIA3_PAD_NM // 2
        # y: the nfet block, rows R1, R2, then the pair's lanes and rows P2, P1
        self.yn0 = self.xbus_y + VIA3_PAD_NM // 2 + 400
        self.r1_y = origin_for(c.rep_m, self.yn0 + RING_METAL_NM + CLEAR_NM)
        self.r2_y = origin_for(c.nmirror, self.r1_y + pad_top(c.rep_m) + ROW_GAP_NM)
        # the lowest lane clears R2's straps (met1) and the drops onto them (met2)
        self.snd2_y = self.r2_y + pad_top(c.nmirror) + 70 + MET2_SPACE_NM + BUS_NM // 2 + 20
        self.spd2_y = self.snd2_y + LANE_PITCH_NM                      # P2's pads
        self.p2_y = self.spd2_y - pad_mid(c.pair_down)
        self.p1_y = origin_for(c.pair_up, self.p2_y + c.pair_down.diff_y[1] + PAIR_ROW_GAP_NM)
        self.snd1_y = self.p1_y + pad_mid(c.pair_up)                   # P1's pads
        self.spd1_y = self.snd1_y + LANE_PITCH_NM
        self.yn1 = self.spd1_y + VIA1_PAD_NM // 2 + 300 + RING_METAL_NM
        self.rdeg_top = self.snd2_y + RDEG_TOP_NM
        self.strip_y0 = self.rdeg_top - max(2 * r.outline.y1 for r in c.rdeg) - CLEAR_NM - RING_METAL_NM
        # y: the pfet block, the l = 2 um row, its VCP lane, the mirror rows
        self.yp0 = self.yn1 + NWELL_TO_PTAP_NM + NWELL_PAST_RING_NM
        self.l2_y = origin_for(c.small_p, self.yp0 + RING_METAL_NM + CLEAR_NM)
        self.vcp_y = self.l2_y + pad_top(c.small_p) + 45 + MET1_SPACE_NM + VIA1_PAD_NM // 2 + 30
        mirror0 = origin_for(c.mirror, self.vcp_y + VIA1_PAD_NM // 2 + MET1_SPACE_NM + 200)
        self.mirror_ys = [mirror0 + k * MIRROR_PITCH_NM for k in range(4)]
        self.yp1 = self.mirror_ys[-1] + pad_top(c.mirror) + 45 + CLEAR_NM + RING_METAL_NM
        self.top = self.yp1 + NWELL_PAST_RING_NM                      # the n-well's top is the cell's
        # the divider, right of the pfet block's n-well, as tall as the cell allows
        self.res_x0 = self.main_w + NWELL_PAST_RING_NM + NWELL_TO_PTAP_NM
        self.seg_top = self.yp1 - RING_METAL_NM - CLEAR_NM
        self.ra_n = ra_count(s, self.seg_top, RING_METAL_NM + CLEAR_NM)
        first = self.res_x0 + RING_METAL_NM + CLEAR_NM + Res(nm(s.sense_ra_l_um)).w_nm // 2
        self.res_xs = [first + k * RES_PITCH_NM for k in range(2 * self.ra_n + 4)]
        # filled in while drawing
        self.lines: dict[str, Line] = {}
        self.named: dict[str, Dev] = {}
        self.vcp_stubs: list[int] = []

    def line(self, plan: Plan, key: str, net: str, x: int) -> Line:
        self.lines[key] = plan.line(key, net, x)
        return self.lines[key]


def row_of(plan: Plan, g: Geometry, y: int, x0: int, parts) -> list[Dev]:
    """Devices side by side from x0 at origin height y, each (name, role, cell, cols, gates, gap before)."""
    devs, x = [], x0
    for name, role, cell, cols, gates, gap in parts:
        dev = plan.mos(name, role, cell, x + gap, y, cols, gates)
        g.named[name] = dev
        devs.append(dev)
        x = dev.x1
    return devs


def jog(plan: Plan, upper: Dev, k: int, lower: Dev, j: int, side: int, net: str) -> None:
    """Column k of the upper row down to column j of the lower one (at the same x), stepping aside by one
    column to pass the lower row's gate pads; each step spans its diffusion's edge, leaving no notch."""
    x = upper.cx(k)
    if lower.cx(j) != x:
        raise ValueError(f"{upper.placed.name} column {k} is not over {lower.placed.name} column {j}")
    xj, h = x + side * 330, SD_METAL_HALF_NM
    plan.m1(min(x, xj) - h, upper.y0, max(x, xj) + h, upper.y0 + 2 * h, net)
    plan.m1(xj - h, lower.y1 - 2 * h, xj + h, upper.y0 + 2 * h, net)
    plan.m1(min(x, xj) - h, lower.y1 - 2 * h, max(x, xj) + h, lower.y1, net)


def riser(plan: Plan, dev: Dev, k: int, y_to: int, side: int, net: str) -> int:
    """An end column out of its diffusion sideways (the step spans the column to its pad side's end), then
    along y past its own pads to a via1 at y_to; returns the riser's x."""
    x, xj, h = dev.cx(k), dev.cx(k) + side * 330, SD_METAL_HALF_NM
    if dev.top:
        plan.m1(min(x, xj) - h, dev.ymid - h, max(x, xj) + h, dev.y1, net)
    else:
        plan.m1(min(x, xj) - h, dev.y0, max(x, xj) + h, dev.ymid + h, net)
    plan.m1(xj - h, min(dev.ymid, y_to), xj + h, max(dev.ymid, y_to), net)
    plan.via1(xj, y_to, net)
    return xj


# ---------------------------------------------------------------------------------------------------
# the blocks

def pfet_block(plan: Plan, c: Cells, g: Geometry) -> None:
    s = plan.s
    units, ncb, nrep = s.int_mirror_units, s.casc_bias_units, s.casc_n_replica_units
    # the lines on the left: VBN lands on the first bottom plate, X's bus starts right of it
    vbn = g.line(plan, "VBN", "VBN", g.mim_x0 + 460)
    x_line = g.line(plan, "X", "X", vbn.x + 800)
    pa = g.line(plan, "PA", "PA", g.pair_cols[0] - 700)
    pb = g.line(plan, "PB", "PB", g.pair_cols[2] + 700)

    # the l = 2 um row: casc_p, casc_bias_b, the replica source chained into casc_bias_a, casc_pc
    cb_cols = tuple("CB" if k % 2 == 0 else "VCP" for k in range(ncb + 1))
    chain_cols = (("VCN",) + tuple(f"REP_SRC_{k}" for k in range(1, nrep)) + ("VDD",)
                  + tuple("CB" if k % 2 else "VDD" for k in range(1, ncb + 1)))
    casc_p, casc_b, chain_a, casc_pc = row_of(plan, g, g.l2_y, g.left, (
        ("casc_p", "cascode", c.small_p, ("X", "PD"), ("VCP",), 0),
        ("casc_bias_b", "bias", c.casc_b, cb_cols, ("VCP",) * ncb, DIFF_GAP_NM),
        ("casc_bias_a", "bias", c.chain_a, chain_cols, ("CB",) * (nrep + ncb), DIFF_GAP_NM),
        ("casc_pc", "cascode", c.small_p, ("PC", "NA"), ("VCP",), DIFF_GAP_NM)))
    for d in (casc_p, casc_b, chain_a, casc_pc):
        for k, net in enumerate(d.cols):
            if net == "VDD":
                plan.extend(d, k, g.yp0 + RING_METAL_NM, "VDD")
    # VCP: casc_p's and casc_bias_b's pads in one strap, casc_bias_b's drains onto it
    p0, p1 = casc_p.pad(0), casc_b.pad(ncb - 1)
    plan.m1(p0.x0, p0.y0, p1.x1, p0.y1, "VCP")
    for k, net in enumerate(casc_b.cols):
        if net == "VCP":
            plan.diode(casc_b, k, "VCP")
    plan.strap(casc_pc, 0, 0, "VCP")
    plan.strap(chain_a, 0, nrep + ncb - 1, "CB")
    for k, net in enumerate(chain_a.cols):
        if net == "CB":
            plan.diode(chain_a, k, "CB")
    # CB: casc_bias_b's sources to casc_bias_a's first drain, met2 under the row's middle
    lo, hi = casc_p.ymid - LEVEL_NM, casc_p.ymid + LEVEL_NM
    cb_xs = [casc_b.cx(k) for k, net in enumerate(casc_b.cols) if net == "CB"]
    cb_xs.append(chain_a.cx(chain_a.cols.index("CB")))
    for x in cb_xs:
        plan.via1(x, lo, "CB")
    plan.hbar("metal2", lo, cb_xs[0], cb_xs[-1], "CB")
    # the VCP lane over the pads (drawn with VCP's line): stubs up from the two straps
    g.vcp_stubs = [p1.x0 + 300, (casc_pc.pad(0).x0 + casc_pc.pad(0).x1) // 2]
    for x in g.vcp_stubs:
        plan.m1(x - SD_METAL_HALF_NM, p0.y0, x + SD_METAL_HALF_NM, g.vcp_y, "VCP")
        plan.via1(x, g.vcp_y, "VCP")
    # this row's lines
    plan.drop(casc_p.cx(0), hi, x_line)
    pd = g.line(plan, "PD", "PD", casc_p.cx(1) - 700)
    plan.drop(casc_p.cx(1), lo, pd)
    vcn = g.line(plan, "VCN", "VCN", chain_a.cx(0) - 700)
    plan.drop(chain_a.cx(0), hi, vcn)
    pc = g.line(plan, "PC", "PC", casc_pc.cx(0) - 700)
    plan.drop(casc_pc.cx(0), casc_pc.ymid, pc)
    na = g.line(plan, "NA", "NA", casc_pc.cx(1) + 700)
    plan.drop(casc_pc.cx(1), casc_pc.ymid, na)

    # the mirror rows, bottom to top PC (A), PD (B), PB (B), PA (A)
    lines = {"PA": pa, "PB": pb, "PC": pc, "PD": pd}
    order = (("pc", "PC", "PA", "mirror_a"), ("pd", "PD", "PB", "mirror_b"),
             ("pb", "PB", "PB", "mirror_b"), ("pa", "PA", "PA", "mirror_a"))
    for k, (stack, drain, gate, role) in enumerate(order):
        y = g.mirror_ys[k]
        name = f"mirror_{stack}"
        dummy = plan.mos(f"{name}_dummy", "dummy", c.mirror_dummy, g.left, y, ("VDD", "VDD"), ("VDD",),
                         row=f"mirror_{k}", slot=0)
        cols = (drain,) + tuple(f"MIRROR_{stack.upper()}_{j}" for j in range(1, units)) + ("VDD", "VDD")
        dev = plan.mos(name, role, c.mirror, g.stack_x0, y, cols, (gate,) * units + ("VDD",),
                       row=f"mirror_{k}", slot=1)
        g.named[name] = dev
        plan.strap(dev, 0, units - 1, gate)
        plan.drop(dev.cx(0), dev.ymid, lines[drain])
        if drain == gate:
            plan.diode(dev, 0, gate)
        else:
            plan.drop(lines[gate].x - 700, dev.pad_y, lines[gate])
        # the dummy finger with the VDD column, on to the right bar; the dummy, on to the left bar
        _, b = plan.block(dev, units, units + 1, units, "VDD")
        plan.m1(b - 10, dev.y0, g.main_w - RING_METAL_NM, dev.y1, "VDD")
        a, _ = plan.block(dummy, 0, 1, 0, "VDD")
        plan.m1(RING_METAL_NM, dummy.y0, a + 10, dummy.y1, "VDD")

    w, y0, y1 = g.main_w, g.yp0, g.yp1
    ring(plan.lay, [Rect(0, y0, w, y0 + RING_METAL_NM), Rect(0, y1 - RING_METAL_NM, w, y1),
                    Rect(0, y0, RING_METAL_NM, y1), Rect(w - RING_METAL_NM, y0, w, y1)], "n")
    plan.paint("nwell", Rect(-NWELL_PAST_RING_NM, y0 - NWELL_PAST_RING_NM, w + NWELL_PAST_RING_NM,
                             y1 + NWELL_PAST_RING_NM), "VDD")


def nfet_block(plan: Plan, c: Cells, g: Geometry) -> None:
    s = plan.s
    nu, ln = s.int_nmirror_units, g.lines
    # ---- the pair: P1 (A B, pads on top) over P2 (B A, pads below), their end caps facing
    p1 = plan.mos("pair_up", "pair_a", c.pair_up, g.pair_x0, g.p1_y, ("PA", "IT", "PB"), ("SPD", "SND"),
                  row="pair_up", slot=1)
    p2 = plan.mos("pair_down", "pair_b", c.pair_down, g.pair_x0, g.p2_y, ("PB", "IT", "PA"), ("SND", "SPD"),
                  row="pair_down", slot=1)
    g.named.update(pair_up=p1, pair_down=p2)
    dummies = {}
    for row, cell, y in (("up", c.pair_dummy_up, g.p1_y), ("down", c.pair_dummy_down, g.p2_y)):
        for side, slot, x0 in (("l", 0, g.pair_ld_x0), ("r", 2, g.pair_rd_x0)):
            d = plan.mos(f"pair_dummy_{row}_{side}", "dummy", cell, x0, y, ("VSS", "VSS"), ("VSS",),
                         row=f"pair_{row}", slot=slot)
            dummies[row, side] = d
            plan.block(d, 0, 1, 0, "VSS")
    # the lower dummies up to the upper ones by their columns; the left ones on to the top bar, the right
    # ones to the right bar
    for side in "lr":
        up, down = dummies["up", side], dummies["down", side]
        for k in (0, 1):
            plan.m1(up.cx(k) - SD_METAL_HALF_NM, down.ymid, up.cx(k) + SD_METAL_HALF_NM, up.ymid, "VSS")
    up = dummies["up", "l"]
    plan.m1(up.cx(0) - SD_METAL_HALF_NM, up.ymid, up.pad(0).x0 + 400, g.yn1 - RING_METAL_NM, "VSS")
    for row in ("up", "down"):
        d = dummies[row, "r"]
        plan.m1(d.cx(1), d.y0, g.main_w - RING_METAL_NM, d.y1, "VSS")
    # IT: P2's column up to P1's, P1's onto the IT line; the drains onto PA and PB
    plan.m1(p1.cx(1) - SD_METAL_HALF_NM, p2.ymid, p1.cx(1) + SD_METAL_HALF_NM, p1.ymid, "IT")
    it = g.line(plan, "IT", "IT", p1.cx(1) + 700)
    plan.drop(p1.cx(1), p1.ymid - LEVEL_NM, it)
    plan.drop(p1.cx(0), p1.ymid + LEVEL_NM, ln["PA"])
    plan.drop(p1.cx(2), p1.ymid + LEVEL_NM, ln["PB"])
    plan.drop(p2.cx(0), p2.ymid - LEVEL_NM, ln["PB"])
    plan.drop(p2.cx(2), p2.ymid + LEVEL_NM, ln["PA"])
    # the gates: two met2 lanes over P1 and two under P2, out to the divider's SPD and SND lines; the near
    # lane takes finger 1's pad by a via on it, the far one finger 0's by a met1 stub
    for dev, near_y, far_y, near, far in ((p1, g.snd1_y, g.spd1_y, "SND", "SPD"),
                                          (p2, g.spd2_y, g.snd2_y, "SPD", "SND")):
        x = dev.pad(1).x1 - 500
        plan.via1(x, near_y, near)
        plan.hbar("metal2", near_y, x, ln[near].x, near)
        plan.tap(ln[near], near_y)
        pad = dev.pad(0)
        x = pad.x1 - 500
        plan.m1(x - SD_METAL_HALF_NM, min(pad.y0, far_y), x + SD_METAL_HALF_NM, max(pad.y1, far_y), far)
        plan.via1(x, far_y, far)
        plan.hbar("metal2", far_y, x, ln[far].x, far)
        plan.tap(ln[far], far_y)

    # ---- R2: the feedback tails, the replica cascode, casc_n, the nfet mirror (ND .. VSS .. NA)
    nm_cols = (("ND",) + tuple(f"MIRROR_NB_{k}" for k in range(1, nu)) + ("VSS",)
               + tuple(f"MIRROR_NA_{k}" for k in range(nu - 1, 0, -1)) + ("NA",))
    fb_tails, rep_casc, casc_n, nmirror = row_of(plan, g, g.r2_y, g.strip_in, (
        ("fb_tails", "tail", c.fb_tails, ("SA", "VSS", "SB"), ("VBN", "VBN"), 0),
        ("rep_casc", "cascode", c.small_n, ("RN", "VCN"), ("VCN",), 900),
        ("casc_n", "cascode", c.small_n, ("X", "ND"), ("VCN",), DIFF_GAP_NM),
        ("nmirror", "mirror", c.nmirror, nm_cols, ("NA",) * (2 * nu), DIFF_GAP_NM)))
    plan.strap(fb_tails, 0, 1, "VBN")
    plan.strap(nmirror, 0, 2 * nu - 1, "NA")
    plan.diode(nmirror, 2 * nu, "NA")
    plan.m1(casc_n.cx(1), casc_n.y0, nmirror.cx(0), casc_n.y1, "ND")
    a, b = rep_casc.pad(0), casc_n.pad(0)
    plan.m1(a.x0, a.y0, b.x1, a.y1, "VCN")
    plan.diode(rep_casc, 1, "VCN")
    plan.drop(casc_n.cx(0), casc_n.ymid + LEVEL_NM, ln["X"])
    plan.drop(ln["VCN"].x - 700, casc_n.pad_y, ln["VCN"])
    plan.drop(ln["NA"].x + 700, nmirror.pad_y, ln["NA"])

    # ---- R1: the VCP sink, the replica mirror (its VSS under the mirror's), the tail (IT under the pair's)
    sink_x0 = fb_tails.cx(1) - (c.sink.column_x(0) - c.sink.diff_x[0])
    rep_x0 = nmirror.cx(nu) + (c.rep_m.diff_x[1] - c.rep_m.column_x(nu)) - diff_width(c.rep_m)
    tail_x0 = p1.cx(1) - (c.tail.column_x(0) - c.tail.diff_x[0])
    sink = plan.mos("sink", "bias", c.sink, sink_x0, g.r1_y, ("VSS", "VCP"), ("VBL",))
    rep_m = plan.mos("rep_m", "mirror", c.rep_m, rep_x0, g.r1_y,
                     ("RN",) + tuple(f"REP_M_{k}" for k in range(1, nu)) + ("VSS",), ("RN",) * nu)
    tail = plan.mos("tail", "tail", c.tail, tail_x0, g.r1_y,
                    ("IT",) + tuple(f"IT{k}" for k in range(1, s.int_tail_units)) + ("VSS",),
                    ("VBL",) * s.int_tail_units)
    g.named.update(sink=sink, rep_m=rep_m, tail=tail)
    if not (sink.x1 + DIFF_GAP_NM <= rep_m.x0 and rep_m.x1 + DIFF_GAP_NM <= tail.x0 and tail.x1 <= g.right):
        raise FloorplanError(f"{s.name}: the sink, the replica mirror and the tail do not fit in one row")
    for d, k in ((sink, 0), (rep_m, nu), (tail, s.int_tail_units)):
        plan.extend(d, k, g.yn0 + RING_METAL_NM, "VSS")
    jog(plan, nmirror, nu, rep_m, nu, +1, "VSS")
    jog(plan, fb_tails, 1, sink, 0, -1, "VSS")
    plan.strap(rep_m, 0, nu - 1, "RN")
    plan.diode(rep_m, 0, "RN")
    # RN: the replica cascode's source down and along the pads to the replica mirror's strap
    x = rep_casc.cx(0)
    plan.m1(x - SD_METAL_HALF_NM, rep_m.pad_y - 115, x + SD_METAL_HALF_NM, rep_casc.ymid, "RN")
    plan.m1(x - SD_METAL_HALF_NM, rep_m.pad_y - 115, rep_m.pad(0).x0 + 100, rep_m.pad_y + 115, "RN")
    plan.strap(tail, 0, s.int_tail_units - 1, "VBL")
    plan.drop(tail.cx(0), tail.ymid, it)
    vcp = g.line(plan, "VCP", "VCP", sink.cx(1) - 700)
    plan.drop(sink.cx(1), sink.ymid, vcp)
    xs = g.vcp_stubs + [vcp.x]
    plan.hbar("metal2", g.vcp_y, min(xs), max(xs), "VCP")
    plan.tap(vcp, g.vcp_y)
    # VBL: the sink's pad and the tail's strap on one met2 lane at the pads, its line onto that
    vbl = g.line(plan, "VBL", "VBL", (tail.x0 + tail.x1) // 2 // 10 * 10)
    sink_via = (sink.pad(0).x0 + sink.pad(0).x1) // 2
    plan.via1(sink_via, sink.pad_y, "VBL")
    plan.via1(vbl.x + 700, tail.pad_y, "VBL")
    plan.hbar("metal2", sink.pad_y, sink_via, vbl.x + 700, "VBL")
    plan.tap(vbl, tail.pad_y)

    # ---- the ring round the block and the strip down its left side, one p-tap ring
    w, y0, y1, sw, sy0 = g.main_w, g.yn0, g.yn1, g.strip_w, g.strip_y0
    ring(plan.lay, [Rect(0, sy0, RING_METAL_NM, y1), Rect(0, y1 - RING_METAL_NM, w, y1),
                    Rect(w - RING_METAL_NM, y0, w, y1), Rect(sw - RING_METAL_NM, y0, w, y0 + RING_METAL_NM),
                    Rect(sw - RING_METAL_NM, sy0, sw, y0 + RING_METAL_NM), Rect(0, sy0, sw, sy0 + RING_METAL_NM)])


def feedback_block(plan: Plan, c: Cells, g: Geometry) -> None:
    """The feedback pair (A B B A, dummies at the ends), its buses to R_deg and its tails, its gate lanes."""
    ln = g.lines
    fn_y, sa_y, sb_y = g.snd2_y, g.snd2_y + LANE_PITCH_NM, g.snd2_y + 2 * LANE_PITCH_NM
    q_y = origin_for(c.fb_one, sb_y + VIA1_PAD_NM // 2 + 300)
    x_lane = q_y + pad_mid(c.fb_one)
    vbn_lane = x_lane + LANE_PITCH_NM
    if vbn_lane + VIA1_PAD_NM // 2 + 300 > g.yn1 - RING_METAL_NM:
        raise FloorplanError(f"{plan.s.name}: the feedback pair does not fit beside the pair's rows")
    parts = (("fb_dummy_l", "dummy", c.fb_one, ("VSS", "VSS"), ("VSS",)),
             ("fb_a_l", "fb_a", c.fb_one, ("FN", "SA"), ("X",)),
             ("fb_b", "fb_b", c.fb_two, ("SB", "FP", "SB"), ("VBN", "VBN")),
             ("fb_a_r", "fb_a", c.fb_one, ("SA", "FN"), ("X",)),
             ("fb_dummy_r", "dummy", c.fb_one, ("VSS", "VSS"), ("VSS",)))
    quad, x = [], g.quad_x0
    for slot, (name, role, cell, cols, gates) in enumerate(parts):
        quad.append(plan.mos(name, role, cell, x, q_y, cols, gates, row="fb", slot=slot))
        x = quad[-1].x1 + NVT_GAP_NM
    if quad[-1].x1 + CLEAR_NM > g.pair_ld_x0:
        raise FloorplanError(f"{plan.s.name}: the feedback pair runs into the pair's rows")
    d_l, a1, b, a2, d_r = quad
    # sources and drains down to their buses; FN and FP rise right of the pair, clear of the X lane
    buses = {"FN": (fn_y, []), "SA": (sa_y, []), "SB": (sb_y, [])}
    for d in (a1, b, a2):
        for k, net in enumerate(d.cols):
            if net in buses:
                plan.extend(d, k, buses[net][0] - VIA1_PAD_NM // 2, net)
                plan.via1(d.cx(k), buses[net][0], net)
                buses[net][1].append(d.cx(k))
    fn = g.line(plan, "FN", "FN", a2.cx(1) + 700)
    buses["FN"][1].append(fn.x)
    fp = g.line(plan, "FP", "FP", fn.x + PIN_PITCH_NM)
    plan.drop(b.cx(1), b.ymid, fp)
    # R_deg: two segments in the strip, heads on top on SA and SB, their bottoms joined
    segs = []
    for k, (cell, net) in enumerate(zip(c.rdeg, ("SA", "SB"))):
        segs.append(plan.res(f"rdeg_{k}", "rdeg", cell, g.rdeg_x[k], g.rdeg_top, ("RDEG_1", net)))
        plan.via1(g.rdeg_x[k], buses[net][0], net)
        buses[net][1].append(g.rdeg_x[k])
    bottoms = [seg.cell.head_metal(False).moved(seg.x, seg.y) for seg in segs]
    plan.m1(bottoms[0].x0, bottoms[0].y0, bottoms[1].x1, bottoms[0].y0 + 400, "RDEG_1")
    # the tails' SA and SB up to their buses, beside the tails' own pads; their gates onto VBN's line
    tails = g.named["fb_tails"]
    buses["SA"][1].append(riser(plan, tails, 0, sa_y, -1, "SA"))
    buses["SB"][1].append(riser(plan, tails, 2, sb_y, +1, "SB"))
    plan.drop(ln["VBN"].x + 700, tails.pad_y, ln["VBN"])
    for net, (y, xs) in buses.items():
        plan.hbar("metal2", y, min(xs), max(xs), net)
    plan.tap(fn, fn_y)
    # gates: A's pads on the X lane, B's strap up to the VBN lane over it
    xs = []
    for d in (a1, a2):
        p = d.pad(0)
        xs.append((p.x0 + p.x1) // 2)
        plan.via1(xs[-1], x_lane, "X")
    plan.hbar("metal2", x_lane, ln["X"].x, xs[-1], "X")
    plan.tap(ln["X"], x_lane)
    plan.strap(b, 0, 1, "VBN")
    plan.m1(b.cx(1) - SD_METAL_HALF_NM, b.pad(0).y0, b.cx(1) + SD_METAL_HALF_NM, vbn_lane, "VBN")
    plan.via1(b.cx(1), vbn_lane, "VBN")
    plan.hbar("metal2", vbn_lane, ln["VBN"].x, b.cx(1), "VBN")
    plan.tap(ln["VBN"], vbn_lane)
    # dummies: gate, source and drain in one block, up to the ring's top bar
    for d in (d_l, d_r):
        a, _ = plan.block(d, 0, 1, 0, "VSS")
        plan.m1(a, d.ymid, d.pad(0).x1, g.yn1 - RING_METAL_NM, "VSS")


def serpentine(names: list[str], ends: tuple[str, str], first_top: bool) -> list[tuple[str, str]]:
    """(bottom, top) nets of segments in series from ends[0] to ends[1], the first one entered at its top
    when first_top; the inner junctions take the given names."""
    nets, at_top, current = [], first_top, ends[0]
    for k in range(len(names) + 1):
        other = names[k] if k < len(names) else ends[1]
        nets.append((other, current) if at_top else (current, other))
        current, at_top = other, not at_top
    return nets


def divider(plan: Plan, s, g: Geometry) -> None:
    """The sense divider: dummy, ra_p, rb, ra_n, dummy, one serpentine of series segments with SP, SPD, SND
    and SN on top heads, in a p-tap ring joined to the nfet block's."""
    n, xs = g.ra_n, g.res_xs
    ra = segments(nm(s.sense_ra_l_um), n)
    rb = segments(nm(s.sense_rb_l_um), 2)
    nets = (serpentine([f"RA_P_{k}" for k in range(1, n)], ("SP", "SPD"), True)
            + serpentine(["RB_1"], ("SPD", "SND"), True)
            + serpentine([f"RA_N_{k}" for k in range(1, n)], ("SND", "SN"), True))
    roles = ["ra_p"] * n + ["rb"] * 2 + ["ra_n"] * n
    placed = [plan.res("sense_dummy_l", "sense_dummy", Res(ra[0]), xs[0], g.seg_top, ("VSS", "VSS"), "sense", 0)]
    for k, (length, role, pair) in enumerate(zip(ra + rb + ra, roles, nets), start=1):
        placed.append(plan.res(f"sense_{role}_{k}", role, Res(length), xs[k], g.seg_top, pair, "sense", k))
    placed.append(plan.res("sense_dummy_r", "sense_dummy", Res(ra[0]), xs[-1], g.seg_top, ("VSS", "VSS"),
                           "sense", len(xs) - 1))
    heads = [(p.cell.head_metal(False).moved(p.x, p.y), p.cell.head_metal(True).moved(p.x, p.y)) for p in placed]
    all_nets = [("VSS", "VSS")] + nets + [("VSS", "VSS")]
    # jumpers between neighbours that share a net at one end
    for k in range(len(placed) - 1):
        for side in (0, 1):
            net = all_nets[k][side]
            if net == all_nets[k + 1][side] != "VSS":
                a, b = heads[k][side], heads[k + 1][side]
                if side:
                    plan.m1(a.x0, max(a.y1, b.y1) - 400, b.x1, max(a.y1, b.y1), net)
                else:
                    plan.m1(a.x0, a.y0, b.x1, a.y0 + 400, net)
    res_y0 = min(h[0].y0 for h in heads) - 30 - CLEAR_NM - RING_METAL_NM
    res_x1 = xs[-1] + Res(ra[0]).w_nm // 2 + CLEAR_NM + RING_METAL_NM
    for k in (0, len(placed) - 1):
        bottom, top = heads[k]
        plan.m1(top.x0, top.y0, top.x1, g.yp1 - RING_METAL_NM, "VSS")
        plan.m1(bottom.x0, res_y0 + RING_METAL_NM, bottom.x1, bottom.y1, "VSS")
    ring(plan.lay, [Rect(g.res_x0, res_y0, res_x1, res_y0 + RING_METAL_NM),
                    Rect(g.res_x0, g.yp1 - RING_METAL_NM, res_x1, g.yp1),
                    Rect(g.res_x0, res_y0, g.res_x0 + RING_METAL_NM, g.yp1),
                    Rect(res_x1 - RING_METAL_NM, res_y0, res_x1, g.yp1)])
    # one VSS: this ring to the nfet block's, under the n-well
    plan.m1(g.main_w - RING_METAL_NM, g.yn0, g.res_x0 + RING_METAL_NM, g.yn0 + RING_METAL_NM, "VSS")
    # the four top heads onto their lines: via1 near the head's end, via2 under it on the line
    for k, key in ((1, "SP"), (n, "SPD"), (n + 3, "SND"), (2 * n + 2, "SN")):
        line, top = g.lines[key], heads[k][1]
        ya, yb = top.y1 - HEAD_VIA_NM, top.y1 - HEAD_VIA_NM - 700
        plan.via1(line.x, ya, line.net)
        plan.vbar("metal2", line.x, ya, yb, line.net, BUS_NM)
        plan.tap(line, yb)


def capacitor(plan: Plan, c: Cells, g: Geometry) -> None:
    """The integrating capacitor, X (top plates) to VBN (bottom plates), in a block of its own under the nfet
    block: cap_mim_m units side by side, bottom plates abutted; each top plate's met4 rises past the bottom
    plate by a short stub to a via3 on one met3 bus, which meets X's line; VBN's line comes down onto the
    first bottom plate. A short of the capacitor is met3 from the X bus down onto a bottom plate, drawn here
    with plan.join("X", "VBN")."""
    mim, ln = c.mim, g.lines
    pitch = mim.outline.x1 - mim.outline.x0
    stubs = []
    for k in range(plan.s.cap_mim_m):
        x = g.mim_x0 - mim.outline.x0 + k * pitch
        plan.lay.place(Placed(f"cap_mim_{k}", "capacitor", mim, x, g.mim_y, 1))
        plan.terms += [("metal3", mim.outline.moved(x, g.mim_y), "VBN"),
                       ("metal4", mim.top_plate.moved(x, g.mim_y), "X"),
                       ("metal4", mim.bottom_strip.moved(x, g.mim_y), "VBN")]
        stub = x + (mim.cap.x0 + mim.cap.x1) // 2
        plate = mim.top_plate.moved(x, g.mim_y)
        plan.paint("metal4", Rect(stub - VIA3_PAD_NM // 2, plate.y1 - 400, stub + VIA3_PAD_NM // 2,
                                  g.xbus_y + VIA3_PAD_NM // 2), "X")
        plan.via3(stub, g.xbus_y, "X")
        stubs.append(stub)
    plan.hbar("metal3", g.xbus_y, ln["X"].x - LINE_NM // 2, stubs[-1], "X", VIA3_PAD_NM)
    plan.reach(ln["X"], g.xbus_y)
    plan.reach(ln["VBN"], g.cap_top - 500)


def pins(plan: Plan, g: Geometry) -> dict[str, Rect]:
    """Each port's met3 pin on the top edge, wired down to its net: the signal pins on their lines, VDD and
    VSS by a via stack onto their ring's top bar. Returns the pin squares."""
    ln = g.lines
    y = g.top - PIN_INSET_NM
    xs = {port: ln[port].x for port in ("VBN", "FN", "FP", "VBL", "SP", "SN")}
    xs["VDD"] = (xs["VBN"] + xs["FN"]) // 2 // 10 * 10
    xs["VSS"] = (xs["SP"] + ln["SPD"].x) // 2 // 10 * 10
    squares = {}
    for index, port in enumerate(PORTS, start=1):
        x = xs[port]
        squares[port] = square(x, y, PIN_NM)
        plan.paint("metal3", squares[port], port)
        if port in ln:
            plan.reach(ln[port], y)
        else:
            bar = g.yp1 - RING_METAL_NM // 2
            plan.via1(x - 200, bar, port)
            plan.via2(x + 200, g.yp1 - RING_METAL_NM, port)
            plan.paint("metal2", Rect(x - 200, g.yp1 - RING_METAL_NM - VIA2_PAD_NM // 2, x + 200,
                                      bar + VIA1_PAD_NM // 2), port)
        plan.lay.label(port, "metal3", x, y, index)
    return squares


# ---------------------------------------------------------------------------------------------------

def draw(plan: Plan) -> tuple[Geometry, dict[str, Rect]]:
    s = plan.s
    c = cells_of(s)
    g = Geometry(s, c)
    n, xs = g.ra_n, g.res_xs
    for key, k in (("SP", 1), ("SPD", n), ("SND", n + 3), ("SN", 2 * n + 2)):
        g.line(plan, key, key, xs[k])
    pfet_block(plan, c, g)
    nfet_block(plan, c, g)
    feedback_block(plan, c, g)
    divider(plan, s, g)
    capacitor(plan, c, g)
    return g, pins(plan, g)


def label_lines(plan: Plan, g: Geometry) -> None:
    """Each inner net's name on its line, between two of its via2s (Magic moves a label off a contact)."""
    for key, ln in g.lines.items():
        if ln.net in PORTS:
            continue
        ys = sorted(set(ln.ys))
        gap, at = max((b - a, (a + b) // 2) for a, b in zip(ys, ys[1:]))
        if gap < 2 * LINE_NM:
            raise FloorplanError(f"{plan.s.name}: no bare stretch on {key}'s line for its label")
        plan.lay.label(ln.net, "metal3", ln.x, at)


def check_pins(plan: Plan, g: Geometry, squares: dict[str, Rect]) -> None:
    """The pin convention: pins on the top edge, apart, off the side edges, no other met3 near them."""
    box = plan.lay.extent()
    xs = sorted((sq.x0 + sq.x1) // 2 for sq in squares.values())
    if any(b - a < PIN_PITCH_NM for a, b in zip(xs, xs[1:])) or xs[0] - box.x0 < PIN_EDGE_NM \
            or box.x1 - xs[-1] < PIN_EDGE_NM:
        raise FloorplanError(f"{plan.s.name}: pins at x {xs} nm break the pin convention")
    if any((sq.y0 + sq.y1) // 2 != box.y1 - PIN_INSET_NM for sq in squares.values()):
        raise FloorplanError(f"{plan.s.name}: a pin off {PIN_INSET_NM} nm under the top edge")
    for net, sq in squares.items():
        for p in plan.lay.paints:
            if p.layer != "metal3" or p.net == net:
                continue
            dx, dy = max(p.rect.x0 - sq.x1, sq.x0 - p.rect.x1), max(p.rect.y0 - sq.y1, sq.y0 - p.rect.y1)
            if dx < PIN_CLEAR_NM and dy < PIN_CLEAR_NM:
                raise FloorplanError(f"{plan.s.name}: met3 of {p.net} within {PIN_CLEAR_NM} nm of pin {net}")


def moved_to_origin(lay: Layout) -> Layout:
    """The same layout with its bounding box's lower left at (0, 0)."""
    box = lay.extent()
    dx, dy = -box.x0, -box.y0
    out = Layout(lay.cell, matched=dict(lay.matched))
    out.devices = [Placed(d.name, d.role, d.cell, d.x + dx, d.y + dy, d.fingers, d.row, d.slot) for d in lay.devices]
    out.paints = [Paint(p.layer, p.rect.moved(dx, dy), p.net) for p in lay.paints]
    out.labels = [Label(lab.text, lab.layer, lab.x + dx, lab.y + dy, lab.port) for lab in lay.labels]
    return out


def build(sizing) -> Layout:
    check(sizing)
    plan = Plan(sizing)
    g, squares = draw(plan)
    plan.finish_lines()
    label_lines(plan, g)
    plan.check_spacing()
    check_pins(plan, g, squares)
    return moved_to_origin(plan.lay)
