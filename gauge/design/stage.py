"""lim_stage sizing: one differential gain stage of the limiting chain (S2..S4), from the device tables."""

import functools
import math
from dataclasses import dataclass, replace

from gauge import kit
from gauge.tables import TableError

XHIGH_PO_SHEET_OHM = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}  # kit: 2000 +- 300 ohm/sq
XHIGH_PO_HEAD_OHM = 188.2         # kit: each head 188.2 / (weff + 1.41) ohm um
XHIGH_PO_CAP_FF_UM2 = 0.106       # kit: poly to substrate, split half to each end
HEADROOM_MARGIN_V = 0.05          # design review R3
HEADROOM_CORNERS = ("fs", "ss_hot")
TAIL_GM_ID_MAX = 22               # weak inversion; VDsat is then near its floor


def xhigh_po_weff_um(w_um: float = 0.35) -> float:
    # weff = w - 0.056, less 0.0672 (0.69 - w) for current crowding below 0.69 um
    return w_um - 0.056 - 0.0672 * max(0.69 - w_um, 0.0)


def xhigh_po_length_um(r_ohm: float, w_um: float = 0.35) -> float:
    """Body length of a res_xhigh_po for a body resistance, by the kit's model equations."""
    # R = Rs (l - 0.0592) / weff
    return r_ohm * xhigh_po_weff_um(w_um) / XHIGH_PO_SHEET_OHM["nom"] + 0.0592


def xhigh_po_ohm(l_um: float, w_um: float = 0.35, res: str = "nom", temp_c: float = 27.0) -> float:
    """The kit model's resistance in ngspice: body and two heads.

    The model's body carries temperature coefficients, but ngspice applies none to it (its value
    at 85 C and -40 C is the one at 27 C, scaled only by the res corner), so none is applied here;
    temp_c is kept for the day the model's temperature takes effect."""
    sheet = XHIGH_PO_SHEET_OHM[res]
    weff = xhigh_po_weff_um(w_um)
    return sheet * (l_um - 0.0592) / weff + 2 * XHIGH_PO_HEAD_OHM / (weff + 1.41)


def xhigh_po_length_for_um(r_ohm: float, w_um: float = 0.35, res: str = "nom",
                           temp_c: float = 27.0) -> float:
    """Body length that gives a resistance at a corner: xhigh_po_ohm solved for l (it is linear in l)."""
    r0 = xhigh_po_ohm(0.0592, w_um, res, temp_c)
    per_um = xhigh_po_ohm(1.0592, w_um, res, temp_c) - r0
    return (r_ohm - r0) / per_um + 0.0592


def xhigh_po_end_ff(l_um: float, w_um: float = 0.35) -> float:
    # c = (l + 2.08) weff 0.106 fF/um2, half at each end
    return 0.5 * (l_um + 2.08) * xhigh_po_weff_um(w_um) * XHIGH_PO_CAP_FF_UM2


@dataclass(frozen=True)
class MatchedGroup:
    """Devices drawn as a matched set, told apart by the net on one terminal."""
    name: str
    device: str                 # kit device key
    nets: tuple[str, str]       # A and B: the gate (MOS) or an end (resistor)
    tie_net: str                # the well's net: the guard ring and the dummies' tie-off
    common_centroid: bool


@dataclass(frozen=True)
class StageTarget:
    name: str
    gain: float                 # V/V at 150 kHz
    pole_mhz: float
    load_ff: float              # on each output
    gm_id: float                # pair, /V
    corner: str = "tt"
    out_drop_v: float = 0.3     # input common mode = vdd - out_drop_v (the previous stage's output)
    tail_gm_id: float = 10.0
    tail_l_um: float = 2.0
    intrinsic_margin: float = 3.0   # pair gm/gds at least this times the gain
    min_l_um: float = 0.0       # pair L at least this
    finger_multiple: int = 1    # pair fingers a side rounded up to this (the layout's rows)
    gain_corners: tuple[str, ...] = ()   # corners at which the gain must hold; () is the design corner


@dataclass(frozen=True)
class StageSizing:
    name: str
    tail_ua: float
    out_drop_v: float
    load_ohm: float
    gain_target: float
    pole_target_mhz: float
    load_ff: float
    pair_device: str
    pair_l_um: float
    pair_fingers: int           # per side
    tail_device: str
    tail_l_um: float
    tail_fingers: int
    load_device: str
    load_w_um: float
    load_l_um: float
    tail_vdsat_mv: float
    headroom_mv: float
    finger_w_um: float = kit.FINGER_W_UM
    pair_gm_id: float = 0.0
    corner: str = "tt"
    vcm_in_v: float = 0.9
    # matched groups that the layout draws as such
    matched: tuple[str, ...] = ("pair", "load")

    def check(self) -> "StageSizing":
        kit.check_size(self.pair_device, self.pair_l_um)
        kit.check_size(self.tail_device, self.tail_l_um)
        kit.check_size(self.load_device, self.load_l_um, self.load_w_um)
        if self.pair_fingers < 1 or self.tail_fingers < 1:
            raise kit.SizeError(f"{self.name}: a device with no fingers")
        return self

    def matched_groups(self) -> tuple[MatchedGroup, ...]:
        groups = {
            "pair": MatchedGroup("pair", self.pair_device, ("INP", "INN"), "VSS", True),
            # side by side between dummies, not common-centroid
            "load": MatchedGroup("load", self.load_device, ("OUTN", "OUTP"), "VSS", False),
        }
        return tuple(groups[name] for name in self.matched)


def first_cut_budget() -> StageSizing:
    """S2..S4 by the architecture's first-cut hand budget, kept for comparison with the tool."""
    tail_ua = 3.2                              # budget about 3 uA, row at most 4 uA
    load_ohm = 0.3 / (tail_ua / 2 * 1e-6)      # R_L = V_drop / I_D = 187.5 kOhm
    return StageSizing(
        name="lim_stage", tail_ua=tail_ua, out_drop_v=0.3, load_ohm=load_ohm, gain_target=4.2,
        pole_target_mhz=15.0, load_ff=40.0, pair_device="nfet_01v8_lvt", pair_l_um=0.5,
        pair_fingers=8, tail_device="nfet_01v8_lvt", tail_l_um=2.0, tail_fingers=2,
        load_device="res_xhigh_po_0p35", load_w_um=0.35,
        load_l_um=round(xhigh_po_length_um(load_ohm), 2), tail_vdsat_mv=170.0, headroom_mv=220.0,
        pair_gm_id=20.0).check()


LIMITS = "signoff/lim_amp.limits.toml"


def corner_of(name: str) -> kit.Corner:
    from pathlib import Path

    path = Path(__file__).parents[2] / LIMITS
    for corner in kit.corners(path):
        if corner.name == name:
            return corner
    raise kit.SizeError(f"no corner {name!r} in {LIMITS}")


def pair_bias(table, target: StageTarget, l_um: float, vdd: float) -> tuple[float, float]:
    """(VGS, VSB) of the pair at its gm/ID: the tail node is VCM - VGS, which is the pair's VSB."""
    vcm = vdd - target.out_drop_v
    vsb = 0.3
    for _ in range(20):
        vgs = table.vgs_at("nfet_01v8_lvt", target.gm_id, l_um=l_um, vds_v=target.out_drop_v + 0.3, vsb_v=vsb)
        vsb_next = min(max(vcm - vgs, 0.0), 0.6)
        if abs(vsb_next - vsb) < 1e-4:
            break
        vsb = vsb_next
    return vgs, vsb


def size_stage(target: StageTarget, tables: dict) -> StageSizing:
    """Targets to a sizing over the device tables; `tables` maps corner names to tables."""
    if target.corner not in tables:
        raise kit.SizeError(f"{target.name}: no table for corner {target.corner}")
    table = tables[target.corner]
    corner = corner_of(target.corner)
    vdd = corner.vdd
    pair = "nfet_01v8_lvt"
    vcm = vdd - target.out_drop_v

    # L: the shortest whose intrinsic gain gm/gds reaches intrinsic_margin x A at the chosen gm/ID
    for l_um in table.axes(pair)[0]:
        if l_um < target.min_l_um - 1e-9:
            continue
        vgs, vsb = pair_bias(table, target, float(l_um), vdd)
        vds = vdd - target.out_drop_v - vsb     # output common mode less the tail node
        at = dict(l_um=float(l_um), vds_v=vds, vsb_v=vsb, vgs_v=vgs)
        if table.lookup(pair, "gm_gds", **at) >= target.intrinsic_margin * target.gain:
            break
    else:
        raise kit.SizeError(f"{target.name}: no L reaches gm/gds of {target.intrinsic_margin} x {target.gain}")
    l_um = at["l_um"]
    id_w = table.lookup(pair, "id_w", **at)
    cgd_f = table.lookup(pair, "cgd", **at)

    # gm: A = gm R_out and fp = 1 / (2 pi R_out C_out), so gm = 2 pi fp A C_out;
    # C_out = C_L + the pair's Cgd (to the driven input) + the load's end capacitance
    fingers = 1
    load_l_um = 1.0
    for _ in range(30):
        c_out = target.load_ff * 1e-15 + fingers * cgd_f + xhigh_po_end_ff(load_l_um) * 1e-15
        gm = 2 * math.pi * target.pole_mhz * 1e6 * target.gain * c_out
        id_a = gm / target.gm_id
        needed = math.ceil(id_a / (id_w * kit.FINGER_W_UM) - 1e-9)
        needed = max(target.finger_multiple, -(-needed // target.finger_multiple) * target.finger_multiple)
        id_a = needed * id_w * kit.FINGER_W_UM
        gm = target.gm_id * id_a
        gds = needed * table.lookup(pair, "gds", **at)
        # R_L from the gain: A = gm / (1 / R_L + gds)
        if gm / target.gain <= gds:
            raise kit.SizeError(f"{target.name}: the pair's own gds leaves no room for a load")
        load_ohm = 1 / (gm / target.gain - gds)
        load_l_next = round(xhigh_po_length_for_um(load_ohm, res=corner.res, temp_c=corner.temp_c), 2)
        if needed == fingers and abs(load_l_next - load_l_um) < 0.01:
            break
        fingers, load_l_um = needed, load_l_next

    # the gain at every gain corner, at the bias current the design corner sets: the load is the
    # longest that any corner asks (A = gm_c / (1/R_c + gds_c), R_c at the corner's sheet resistance);
    # a longer load lowers the design corner's pole, which then asks for more fingers
    for _ in range(30):
        load_l_um = max(corner_load_um(target, tables, c, fingers, id_a, l_um) for c in
                        (target.gain_corners or (target.corner,)))
        load_l_um = math.ceil(load_l_um * 100 - 1e-6) / 100
        r_out = 1 / (1 / xhigh_po_ohm(load_l_um, res=corner.res, temp_c=corner.temp_c) + gds)
        c_out = target.load_ff * 1e-15 + fingers * cgd_f + xhigh_po_end_ff(load_l_um) * 1e-15
        if 1 / (2 * math.pi * r_out * c_out) >= target.pole_mhz * 1e6 * (1 - 1e-6):
            break
        fingers += target.finger_multiple
        id_a = fingers * id_w * kit.FINGER_W_UM
        gm = target.gm_id * id_a
        gds = fingers * table.lookup(pair, "gds", **at)
    else:
        raise kit.SizeError(f"{target.name}: no size meets the pole and the gain at every corner")
    load_ohm = xhigh_po_ohm(load_l_um, res=corner.res, temp_c=corner.temp_c)

    # output common mode keeps the pair saturated
    out_cm = vdd - id_a * load_ohm
    vdsat = table.lookup(pair, "vdsat", **at)
    if out_cm - (vcm - at["vgs_v"]) < vdsat + HEADROOM_MARGIN_V:
        raise kit.SizeError(f"{target.name}: output common mode {out_cm:.3f} V leaves the pair "
                            f"out of saturation")

    # tail: the pair's current, from the headroom equation (R3): the first gm/ID from tail_gm_id
    # up whose VDsat leaves VCM - VGS >= VDsat + 50 mV at fs and ss_hot
    tail_ua = 2 * id_a * 1e6
    sizing = StageSizing(
        name=target.name, tail_ua=round(tail_ua, 3), out_drop_v=target.out_drop_v,
        load_ohm=load_ohm, gain_target=target.gain, pole_target_mhz=target.pole_mhz,
        load_ff=target.load_ff, pair_device=pair, pair_l_um=l_um, pair_fingers=fingers,
        tail_device=pair, tail_l_um=target.tail_l_um, tail_fingers=1,
        load_device="res_xhigh_po_0p35", load_w_um=0.35, load_l_um=load_l_um,
        tail_vdsat_mv=0.0, headroom_mv=0.0, pair_gm_id=target.gm_id, corner=target.corner,
        vcm_in_v=vcm).check()
    refusal = None
    for tail_gm_id in range(int(target.tail_gm_id), TAIL_GM_ID_MAX + 1, 2):
        tail_at = dict(l_um=target.tail_l_um, vds_v=round(vsb, 3), vsb_v=0.0, gm_id=float(tail_gm_id))
        try:
            tail_id_w = table.lookup(pair, "id_w", **tail_at)
        except TableError as error:
            refusal = kit.SizeError(f"{target.name}: {error}")
            break
        tail_fingers = max(1, round(tail_ua * 1e-6 / (tail_id_w * kit.FINGER_W_UM)))
        try:
            return check_headroom(replace(sizing, tail_fingers=tail_fingers), tables)
        except kit.SizeError as error:
            refusal = error
    raise refusal


def corner_load_um(target: StageTarget, tables: dict, name: str, fingers: int, id_a: float,
                   l_um: float) -> float:
    """Load length that gives the target gain at one corner, the pair at id_a a side."""
    if name not in tables:
        raise kit.SizeError(f"{target.name}: no table for corner {name} to check the gain")
    table, corner = tables[name], corner_of(name)
    vcm = corner.vdd - target.out_drop_v
    id_w = id_a / (fingers * kit.FINGER_W_UM)
    vsb = 0.3
    for _ in range(20):
        vgs = table.vgs_for("nfet_01v8_lvt", "id_w", id_w, l_um=l_um, vds_v=target.out_drop_v + 0.3,
                            vsb_v=vsb)
        vsb_next = min(max(vcm - vgs, 0.0), 0.6)
        if abs(vsb_next - vsb) < 1e-4:
            break
        vsb = vsb_next
    at = dict(l_um=l_um, vds_v=target.out_drop_v + 0.3, vsb_v=vsb, vgs_v=vgs)
    gm = fingers * table.lookup("nfet_01v8_lvt", "gm", **at)
    gds = fingers * table.lookup("nfet_01v8_lvt", "gds", **at)
    if gm / target.gain <= gds:
        raise kit.SizeError(f"{target.name}: at {name} the pair's gds leaves no room for a load")
    # A = gm / (1/R_L + gds)
    return xhigh_po_length_for_um(1 / (gm / target.gain - gds), res=corner.res, temp_c=corner.temp_c)


def headroom(sizing: StageSizing, table, corner_name: str) -> tuple[float, float]:
    """(VCM - VGS, VDsat of the tail) at a corner, in V, for the sizing's currents."""
    pair = sizing.pair_device
    vcm = corner_of(corner_name).vdd - sizing.out_drop_v
    id_w = sizing.tail_ua * 1e-6 / 2 / (sizing.pair_fingers * sizing.finger_w_um)
    vsb = 0.3
    for _ in range(20):
        vgs = table.vgs_for(pair, "id_w", id_w, l_um=sizing.pair_l_um, vds_v=sizing.out_drop_v + 0.3,
                            vsb_v=vsb)
        vsb_next = min(max(vcm - vgs, 0.0), 0.6)
        if abs(vsb_next - vsb) < 1e-4:
            break
        vsb = vsb_next
    tail_id_w = sizing.tail_ua * 1e-6 / (sizing.tail_fingers * sizing.finger_w_um)
    tail_vds = max(round(vsb, 3), 0.05)
    tail_vgs = table.vgs_for(sizing.tail_device, "id_w", tail_id_w, l_um=sizing.tail_l_um, vds_v=tail_vds)
    tail_vdsat = table.lookup(sizing.tail_device, "vdsat", l_um=sizing.tail_l_um, vds_v=tail_vds,
                              vgs_v=tail_vgs)
    return vcm - vgs, tail_vdsat


def check_headroom(sizing: StageSizing, tables: dict, corners=HEADROOM_CORNERS) -> StageSizing:
    """R3: VCM_min - VGS(corner) >= VDsat_tail + 50 mV at fs and ss_hot; records the worst VDsat."""
    worst_vdsat = 0.0
    for corner in corners:
        if corner not in tables:
            raise kit.SizeError(f"{sizing.name}: no table for corner {corner} to check headroom")
        room, tail_vdsat = headroom(sizing, tables[corner], corner)
        worst_vdsat = max(worst_vdsat, tail_vdsat)
        if room < tail_vdsat + HEADROOM_MARGIN_V:
            raise kit.SizeError(f"{sizing.name}: no tail headroom at {corner}: VCM - VGS = "
                                f"{room * 1e3:.0f} mV, VDsat + 50 mV = "
                                f"{(tail_vdsat + HEADROOM_MARGIN_V) * 1e3:.0f} mV")
    vdsat_mv = math.ceil(worst_vdsat * 1e3)
    return replace(sizing, tail_vdsat_mv=vdsat_mv, headroom_mv=vdsat_mv + HEADROOM_MARGIN_V * 1e3)


# sized at ss_hot, the corner of least gm/ID and most resistance and capacitance; 50 fF is the
# bench's 40 fF and 10 fF for the layout's junctions and wires. L 0.75 um (longer than the gain
# asks) lowers ID/W so that 8 fingers a side, the layout's two ABBA rows, carry about 3 uA
LIM_STAGE = StageTarget("lim_stage", gain=4.2, pole_mhz=15.0, load_ff=50.0, gm_id=20.0,
                        corner="ss_hot", min_l_um=0.75, finger_multiple=8,
                        gain_corners=("tt", "ss_hot", "ff_cold", "sf", "fs"))


@functools.cache
def built_tables(*corners: str) -> dict:
    from gauge import tables as device_tables

    return {corner: device_tables.load(corner) for corner in corners}


def lim_stage_sizing(tables: dict | None = None) -> StageSizing:
    """lim_stage from the tables: pole at ss_hot, gain at every corner, headroom at fs and ss_hot."""
    return size_stage(LIM_STAGE, tables or built_tables(*LIM_STAGE.gain_corners))
