"""What the kit's Magic device generators draw: outlines and terminals, in nm about each cell's origin.

The numbers were read from the cells that sky130A.tcl (mos_draw, res_draw, cap_draw) draws with guard 0
(nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt; res_xhigh_po_0p35 and _1p41; cap_mim_m3_1);
the generated script checks every placed outline in Magic, so a kit that draws otherwise stops the build.
"""

from dataclasses import dataclass

from gauge import kit

# the generators centre each cell's outline on its origin
GRID_NM = 5

# nfet_01v8_lvt, guard 0, gate contacts on one side only
SD_COLUMN_NM = 290        # diffusion between gates: licon 170 + 2 x 60
SD_METAL_HALF_NM = 115    # met1 over each source/drain column, 230 wide
SD_CONTACT_INSET_NM = 60  # diffusion edge to the licon column's end
GATE_PAD_GAP_NM = 160     # diffusion edge to the gate pad's met1
GATE_PAD_H_NM = 230       # gate pad met1 height
GATE_PAD_INSET_NM = 20    # gate pad met1 is 40 narrower than L
GATE_SIDE_NM = 440        # diffusion edge to poly end on the contacted side
ENDCAP_NM = 130           # poly past diffusion on the other side


@dataclass(frozen=True)
class MosKind:
    """Where a MOS generator's outline lies about its diffusion: the contacted (gate pad) side, the far
    side and left and right; a pfet's outline is its n-well, 180 nm past the diffusion at the sides."""
    gencell: str
    gate_side_nm: int
    far_side_nm: int
    side_nm: int
    pad_gap_nm: int
    well: str                 # p: on the substrate (VSS ring), n: in an n-well (VDD ring)


MOS_KINDS = {
    "nfet_01v8_lvt": MosKind("sky130_fd_pr__nfet_01v8_lvt", GATE_SIDE_NM, ENDCAP_NM, 0, GATE_PAD_GAP_NM, "p"),
    # thick oxide: the generator keeps the thin device's columns and pads; Magic grows the marker in the GDS
    "nfet_03v3_nvt": MosKind("sky130_fd_pr__nfet_03v3_nvt", GATE_SIDE_NM, ENDCAP_NM, 0, GATE_PAD_GAP_NM, "p"),
    # the n-well: 500 past the diffusion on the pad side, 310 on the other, 180 at the ends
    "pfet_01v8_lvt": MosKind("sky130_fd_pr__pfet_01v8_lvt", 500, 310, 180, 205, "n"),
}

# res_xhigh_po_0p35, guard 0
RES_W_NM = 350
RES_HEAD_NM = 2160        # xpc head at each end of the body
RES_L_EXTRA_NM = 160      # Magic extracts l = drawn body + 0.16 um
RES_HEAD_METAL_HALF_NM = 125
RES_HEAD_METAL_INSET_NM = 30
RES_HEAD_METAL_NM = 2105
RES_PITCH_NM = 830        # the generator's own pitch for nx > 1: 0.35 + 0.48


def nm(um: float) -> int:
    value = round(um * 1000)
    if value % GRID_NM:
        raise kit.SizeError(f"{um} um is off Magic's {GRID_NM} nm grid")
    return value


def um(value_nm: int) -> str:
    """nm as Magic takes um: the fewest digits that hold the value."""
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")
        if any(v % GRID_NM for v in (self.x0, self.y0, self.x1, self.y1)):
            raise ValueError(f"rectangle {self} is off the {GRID_NM} nm grid")

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def holds(self, x: int, y: int) -> bool:
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


@dataclass(frozen=True)
class Mos:
    """One nfet_01v8_lvt cell: nf fingers of w x l, gate contacts on top or below."""
    w_nm: int
    l_nm: int
    nf: int
    gate_on_top: bool
    # percent of each column under mcon and met1, about its middle; the generator
    # calls the even columns (0, 2, ..) drains and the odd ones sources
    cover_even: int = 100
    cover_odd: int = 100
    device: str = "nfet_01v8_lvt"

    contact_inset_nm = SD_CONTACT_INSET_NM

    @property
    def kind(self) -> MosKind:
        if self.device not in MOS_KINDS:
            raise kit.SizeError(f"no generator geometry for {self.device!r}; known: {', '.join(MOS_KINDS)}")
        return MOS_KINDS[self.device]

    @property
    def gencell(self) -> str:
        return self.kind.gencell

    @property
    def pitch_nm(self) -> int:
        return self.l_nm + SD_COLUMN_NM

    @property
    def outline(self) -> Rect:
        kind = self.kind
        half_w = self.nf * self.pitch_nm // 2 + SD_COLUMN_NM // 2 + kind.side_nm
        half_h = (self.w_nm + kind.gate_side_nm + kind.far_side_nm) // 2
        return Rect(-half_w, -half_h, half_w, half_h)

    @property
    def diff_y(self) -> tuple[int, int]:
        shift = (self.kind.gate_side_nm - self.kind.far_side_nm) // 2
        centre = -shift if self.gate_on_top else shift
        return centre - self.w_nm // 2, centre + self.w_nm // 2

    @property
    def diff_x(self) -> tuple[int, int]:
        return self.column_x(0) - SD_COLUMN_NM // 2, self.column_x(self.nf) + SD_COLUMN_NM // 2

    def column_x(self, k: int) -> int:
        """Source/drain column k, 0..nf, left to right; even columns are sources."""
        return k * self.pitch_nm - self.nf * self.pitch_nm // 2

    def gate_pads(self) -> list[Rect]:
        y0, y1 = self.diff_y
        gap = self.kind.pad_gap_nm
        if self.gate_on_top:
            py0 = y1 + gap
        else:
            py0 = y0 - gap - GATE_PAD_H_NM
        half = self.l_nm // 2 - GATE_PAD_INSET_NM
        pads = []
        for k in range(self.nf):
            gx = self.column_x(k) + self.pitch_nm // 2
            pads.append(Rect(gx - half, py0, gx + half, py0 + GATE_PAD_H_NM))
        return pads

    def params(self) -> list[tuple[str, str]]:
        return [("w", um(self.w_nm)), ("l", um(self.l_nm)), ("m", "1"), ("nf", str(self.nf)),
                ("guard", "0"), ("topc", "1" if self.gate_on_top else "0"),
                ("botc", "0" if self.gate_on_top else "1"),
                ("full_metal", "1"), ("viasrc", str(self.cover_odd)), ("viadrn", str(self.cover_even)),
                ("viagate", "100")]

    def check(self) -> None:
        self.kind
        if self.nf < 1:
            raise kit.SizeError(f"{self.gencell}: {self.nf} fingers")
        if self.l_nm % (2 * GRID_NM) or self.w_nm % (2 * GRID_NM):
            raise kit.SizeError(f"{self.gencell}: W and L must be multiples of {2 * GRID_NM} nm "
                                "so that the generator's outline stays on the grid")


# res_xhigh_po widths the kit draws (um in the name) -> body width and head met1 half width, in nm
RES_KINDS = {"0p35": (350, 125), "1p41": (1410, 655)}


@dataclass(frozen=True)
class Res:
    """One res_xhigh_po cell, vertical: head 0 at the bottom, head 1 on top."""
    l_nm: int
    width: str = "0p35"

    @property
    def gencell(self) -> str:
        return f"sky130_fd_pr__res_xhigh_po_{self.width}"

    @property
    def w_nm(self) -> int:
        if self.width not in RES_KINDS:
            raise kit.SizeError(f"no res_xhigh_po_{self.width}; known: {', '.join(RES_KINDS)}")
        return RES_KINDS[self.width][0]

    @property
    def body_nm(self) -> int:
        return self.l_nm - RES_L_EXTRA_NM

    @property
    def outline(self) -> Rect:
        half_h = self.body_nm // 2 + RES_HEAD_NM
        return Rect(-self.w_nm // 2, -half_h, self.w_nm // 2, half_h)

    def head_metal(self, top: bool) -> Rect:
        half_h = self.outline.y1
        y1 = half_h - RES_HEAD_METAL_INSET_NM
        half_w = RES_KINDS[self.width][1]
        head = Rect(-half_w, y1 - RES_HEAD_METAL_NM, half_w, y1)
        return head if top else Rect(head.x0, -head.y1, head.x1, -head.y0)

    def params(self) -> list[tuple[str, str]]:
        return [("w", um(self.w_nm)), ("l", um(self.l_nm)), ("m", "1"), ("nx", "1"),
                ("guard", "0"), ("full_metal", "1"), ("vias", "1")]

    def check(self) -> None:
        self.w_nm
        if self.body_nm <= 0 or self.body_nm % (2 * GRID_NM):
            raise kit.SizeError(f"{self.gencell}: l = {self.l_nm} nm gives a body off the grid")


# cap_mim_m3_1: the generator's outline is the bottom plate's met3, centred on the origin, 200 nm past the
# capacitor on the left, top and bottom and 1660 on the right (where the bottom plate comes up to a met4 strip
# by via3), so the capacitor lies 730 left of the origin; the top plate's met4 lies 195 inside the capacitor
# on every side (one Magic run, w = l = 30 um)
MIM_MAX_NM = 30000


@dataclass(frozen=True)
class Mim:
    """One cap_mim_m3_1 cell: top plate (the schematic's first terminal) on met4, bottom plate on met3."""
    w_nm: int
    l_nm: int

    gencell = "sky130_fd_pr__cap_mim_m3_1"

    @property
    def outline(self) -> Rect:
        return Rect(-self.w_nm // 2 - 930, -self.l_nm // 2 - 200, self.w_nm // 2 + 930, self.l_nm // 2 + 200)

    @property
    def cap(self) -> Rect:
        return Rect(-self.w_nm // 2 - 730, -self.l_nm // 2, self.w_nm // 2 - 730, self.l_nm // 2)

    @property
    def top_plate(self) -> Rect:
        return Rect(-self.w_nm // 2 - 535, -self.l_nm // 2 + 195, self.w_nm // 2 - 925, self.l_nm // 2 - 195)

    @property
    def bottom_strip(self) -> Rect:
        """The met4 strip on the bottom plate's via3 column, right of the capacitor."""
        return Rect(self.w_nm // 2 + 430, -self.l_nm // 2 - 140, self.w_nm // 2 + 910, self.l_nm // 2 + 140)

    def params(self) -> list[tuple[str, str]]:
        return [("w", um(self.w_nm)), ("l", um(self.l_nm)), ("m", "1"), ("nx", "1"), ("ny", "1")]

    def check(self) -> None:
        for name, value in (("w", self.w_nm), ("l", self.l_nm)):
            if not 2000 <= value <= MIM_MAX_NM or value % (2 * GRID_NM):
                raise kit.SizeError(f"{self.gencell}: {name} = {value} nm; the layout draws 2..30 um "
                                    f"on a {2 * GRID_NM} nm step")
