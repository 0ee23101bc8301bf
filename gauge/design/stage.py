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
TAIL_GM_ID_MAX = 26               # deep weak inversion; VDsat near its floor of a few kT/q
TAIL_L_UM = (2.0, 4.0, 1.0)       # tail lengths tried at each gm/ID, in this order
PAIR_GM_ID_MAX = 28               # the least gm/ID that fits is looked for up to this
# a sizing aims above its targets by the predictor's largest error against ngspice in the proof
# (gain 0.6 %, pole 1.6 %), so that the simulated figures meet them
GAIN_MARGIN = 0.01
POLE_MARGIN = 0.03
# the landed current over the least that meets gain and pole at the target gm/ID: the two margins
# (1.04) and at most one finger in five of rounding up (1.2)
CURRENT_BAR = 1.25
LANDING_ITERATIONS = 40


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
    # input common mode = vdd - out_drop_v; None: the stage drives a copy of itself (S3, S4), so
    # its input sits at its own output common mode and the tool chooses the drop from the gain
    out_drop_v: float | None = None
    tail_gm_id: float = 10.0    # the tail's first gm/ID; the tool goes up from it for headroom
    intrinsic_margin: float = 3.0   # pair gm/gds at least this times the gain
    min_l_um: float = 0.0       # pair L at least this
    max_l_um: float = 20.0      # and at most this
    finger_multiple: int = 1    # pair fingers a side rounded up to this (the layout's rows)
    gain_corners: tuple[str, ...] = ()   # corners at which the gain must hold; () is the design corner


@dataclass(frozen=True)
class StageSizing:
    name: str
    tail_ua: float              # the bias reference that the tail mirrors (the bench's iref)
    out_drop_v: float           # input drop at the design corner: VCM = vdd - out_drop_v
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
    chained: bool = False       # input at its own output common mode, at every corner
    tail_gm_id: float = 0.0
    quantum: str = ""           # where the least finger forces current above the least that meets the targets

    def in_drop_v(self, corner_name: str) -> float:
        """Input drop at a corner: fixed, or the stage's own output drop there (chained)."""
        if not self.chained:
            return self.out_drop_v
        corner = corner_of(corner_name)
        # the design corner's tail current, through the corner's resistance
        return self.out_drop_v * xhigh_po_ohm(self.load_l_um, self.load_w_um, corner.res) / self.load_ohm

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


@functools.cache
def corner_of(name: str) -> kit.Corner:
    from pathlib import Path

    path = Path(__file__).parents[2] / LIMITS
    for corner in kit.corners(path):
        if corner.name == name:
            return corner
    raise kit.SizeError(f"no corner {name!r} in {LIMITS}")


def pair_bias(table, gm_id: float, l_um: float, vcm: float, out_cm: float | None) -> tuple[float, float]:
    """(VGS, VSB) of the pair at its gm/ID: the tail node VCM - VGS is also the pair's VSB.

    The pair's VDS is the output common mode less the tail node; out_cm None puts the output at
    the input's common mode (a chained stage), so VDS = VGS."""
    vsb = 0.3
    vgs = 0.6
    for _ in range(LANDING_ITERATIONS):
        vds = (vcm if out_cm is None else out_cm) - vsb
        vgs = table.vgs_at("nfet_01v8_lvt", gm_id, l_um=l_um, vds_v=min(max(vds, 0.05), 1.2), vsb_v=vsb)
        vsb_next = min(max(vcm - vgs, 0.0), 0.6)
        if abs(vsb_next - vsb) < 1e-5:
            break
        vsb = vsb_next
    return vgs, vsb


def round_fingers(fingers: float, multiple: int) -> int:
    needed = max(1, math.ceil(fingers - 1e-9))
    return max(multiple, -(-needed // multiple) * multiple)


def first_cut(target: StageTarget, table, corner: kit.Corner, l_um: float) -> tuple[int, float, float]:
    """(fingers a side, load length, input drop) from the equations at the design corner.

    gm = 2 pi fp A C_out (from A = gm R_out and fp = 1 / (2 pi R_out C_out)), C_out = C_L + the pair's
    Cgd + the load's end capacitance; ID = gm / (gm/ID); R_L from A = gm / (1/R_L + gds). A chained
    stage's drop is its own ID R_L, about A / (gm/ID)."""
    gain, pole_hz = target.gain * (1 + GAIN_MARGIN), target.pole_mhz * 1e6 * (1 + POLE_MARGIN)
    pair = "nfet_01v8_lvt"
    drop = target.gain / target.gm_id if target.out_drop_v is None else target.out_drop_v
    out_drop = drop
    fingers, load_l_um = target.finger_multiple, 1.0
    for _ in range(LANDING_ITERATIONS):
        vcm = corner.vdd - drop
        vgs, vsb = pair_bias(table, target.gm_id, l_um, vcm, corner.vdd - out_drop)
        at = dict(l_um=l_um, vds_v=min(max(corner.vdd - out_drop - vsb, 0.05), 1.2), vsb_v=vsb, vgs_v=vgs)
        id_w = table.lookup(pair, "id_w", **at)
        c_out = target.load_ff * 1e-15 + fingers * table.lookup(pair, "cgd", **at) \
            + xhigh_po_end_ff(load_l_um) * 1e-15
        gm = 2 * math.pi * pole_hz * gain * c_out
        needed = round_fingers(gm / target.gm_id / (id_w * kit.FINGER_W_UM), target.finger_multiple)
        id_a = needed * id_w * kit.FINGER_W_UM
        gds = needed * table.lookup(pair, "gds", **at)
        if target.gm_id * id_a / gain <= gds:
            raise kit.SizeError(f"{target.name}: at L {l_um} um the pair's own gds leaves no room for a load")
        load_ohm = 1 / (target.gm_id * id_a / gain - gds)
        out_next = id_a * load_ohm
        drop_next = out_next if target.out_drop_v is None else target.out_drop_v
        load_next = xhigh_po_length_for_um(load_ohm, res=corner.res)
        settled = (needed == fingers and abs(load_next - load_l_um) < 0.005
                   and abs(drop_next - drop) < 1e-4)
        fingers, load_l_um, drop, out_drop = needed, load_next, drop_next, out_next
        if settled:
            return fingers, load_l_um, drop
    raise kit.SizeError(f"{target.name}: the equations did not settle at L {l_um} um")


def choose_tail(sizing: StageSizing, tables: dict, start_gm_id: float) -> StageSizing:
    """The tail from the headroom equation (R3): the first gm/ID from start_gm_id up, and the first
    L of TAIL_L_UM, whose VDsat leaves VCM - VGS >= VDsat + 50 mV at fs and ss_hot. The sizing's own
    tail is kept while it still fits, so that a correction of the current does not move it."""
    table = tables[sizing.corner]
    corner = corner_of(sizing.corner)
    vcm = corner.vdd - sizing.out_drop_v
    _, vsb = pair_bias(table, sizing.pair_gm_id, sizing.pair_l_um, vcm,
                       None if sizing.chained else corner.vdd - sizing.tail_ua * 0.5e-6 * sizing.load_ohm)
    if sizing.tail_gm_id:
        try:
            return check_headroom(sizing, tables)
        except (kit.SizeError, TableError):
            pass
    choices = [(float(g), l) for g in range(int(start_gm_id), TAIL_GM_ID_MAX + 1, 2) for l in TAIL_L_UM]
    refusal = None
    for tail_gm_id, tail_l_um in choices:
        # the tail's VDS is the tail node, VCM - VGS of the pair
        tail_at = dict(l_um=tail_l_um, vds_v=max(round(vsb, 3), 0.05), vsb_v=0.0, gm_id=tail_gm_id)
        try:
            tail_id_w = table.lookup(sizing.tail_device, "id_w", **tail_at)
            tail_fingers = max(1, round(sizing.tail_ua * 1e-6 / (tail_id_w * kit.FINGER_W_UM)))
            return check_headroom(replace(sizing, tail_fingers=tail_fingers, tail_l_um=tail_l_um,
                                          tail_gm_id=tail_gm_id), tables)
        except TableError as error:
            refusal = kit.SizeError(f"{sizing.name}: {error}")
        except kit.SizeError as error:
            refusal = error
    raise refusal


def predicted(sizing: StageSizing, tables: dict, corner_name: str):
    """The stage in its bench at a corner: the tail mirrors tail_ua from a copy of itself."""
    from gauge import predict

    return predict.stage_figures(sizing, tables[corner_name], corner_of(corner_name),
                                 iref_ua=sizing.tail_ua, bias_fingers=sizing.tail_fingers,
                                 load_ff=sizing.load_ff)


def land(target: StageTarget, tables: dict, l_um: float) -> StageSizing:
    """Size, predict, correct: the equations' sizing, then the predictor's gain at every gain corner and
    pole at the design corner brought onto the targets (each aimed GAIN_MARGIN and POLE_MARGIN above).

    Each pass sets the reference so that the stage draws the design current (the mirrored tail runs at
    a lower VDS than its diode), the load from the predicted gm and gds at the corner that asks the
    longest, and adds fingers where that load leaves the design corner's pole short."""
    table, corner = tables[target.corner], corner_of(target.corner)
    gain, pole_mhz = target.gain * (1 + GAIN_MARGIN), target.pole_mhz * (1 + POLE_MARGIN)
    pair = "nfet_01v8_lvt"
    fingers, load_l_um, drop = first_cut(target, table, corner, l_um)
    gain_corners = target.gain_corners or (target.corner,)

    def design_current_a(fingers: int, drop: float, out_drop: float) -> float:
        vgs, vsb = pair_bias(table, target.gm_id, l_um, corner.vdd - drop,
                             None if target.out_drop_v is None else corner.vdd - out_drop)
        vds = (corner.vdd - (drop if target.out_drop_v is None else out_drop)) - vsb
        return fingers * kit.FINGER_W_UM * table.lookup(pair, "id_w", l_um=l_um, vds_v=min(max(vds, 0.05), 1.2),
                                                        vsb_v=vsb, vgs_v=vgs)

    id_a = design_current_a(fingers, drop, drop)
    sizing = StageSizing(
        name=target.name, tail_ua=2 * id_a * 1e6, out_drop_v=drop,
        load_ohm=xhigh_po_ohm(load_l_um, res=corner.res), gain_target=target.gain,
        pole_target_mhz=target.pole_mhz, load_ff=target.load_ff, pair_device=pair, pair_l_um=l_um,
        pair_fingers=fingers, tail_device=pair, tail_l_um=TAIL_L_UM[0], tail_fingers=1,
        load_device="res_xhigh_po_0p35", load_w_um=0.35, load_l_um=round(load_l_um, 2), tail_vdsat_mv=0.0,
        headroom_mv=0.0, pair_gm_id=target.gm_id, corner=target.corner, vcm_in_v=corner.vdd - drop,
        chained=target.out_drop_v is None).check()
    sizing = choose_tail(sizing, tables, target.tail_gm_id)
    for _ in range(LANDING_ITERATIONS):
        figures = {name: predicted(sizing, tables, name) for name in {*gain_corners, target.corner}}
        here = figures[target.corner]
        out_drop = here.idd_ua * 0.5e-6 * sizing.load_ohm
        id_a = design_current_a(sizing.pair_fingers, sizing.out_drop_v, out_drop)
        tail_ua = sizing.tail_ua * 2 * id_a * 1e6 / here.idd_ua
        # A = gm / (1/R_L + gds) at each gain corner, with the predictor's gm and gds there
        lengths = []
        for name, found in figures.items():
            if name not in gain_corners:
                continue
            if found.gm_us / gain <= found.gds_us:
                raise kit.SizeError(f"{target.name}: at {name} the pair's gds leaves no room for a load")
            lengths.append(xhigh_po_length_for_um(1e6 / (found.gm_us / gain - found.gds_us),
                                                  res=corner_of(name).res))
        load_l_um = math.ceil(max(lengths) * 100 - 1e-6) / 100
        load_ohm = xhigh_po_ohm(load_l_um, res=corner.res)
        r_out = 1 / (1 / load_ohm + here.gds_us * 1e-6)
        c_out = here.c_out_ff * 1e-15 + (xhigh_po_end_ff(load_l_um) - xhigh_po_end_ff(sizing.load_l_um)) * 1e-15
        drop = here.idd_ua * 0.5e-6 * load_ohm if target.out_drop_v is None else target.out_drop_v
        if 1 / (2 * math.pi * r_out * c_out) < pole_mhz * 1e6:
            # the load the gain asks leaves the pole short: more fingers at the same gm/ID
            fingers = sizing.pair_fingers + target.finger_multiple
            tail_ua *= fingers / sizing.pair_fingers
            sizing = replace(sizing, pair_fingers=fingers, tail_ua=tail_ua, load_l_um=load_l_um,
                             load_ohm=load_ohm, out_drop_v=drop, vcm_in_v=corner.vdd - drop).check()
            sizing = choose_tail(sizing, tables, target.tail_gm_id)
            continue
        settled = (abs(load_l_um - sizing.load_l_um) < 0.005 and abs(tail_ua / sizing.tail_ua - 1) < 2e-4
                   and abs(drop - sizing.out_drop_v) < 1e-4)
        before = (sizing.tail_fingers, sizing.tail_l_um)
        sizing = replace(sizing, tail_ua=tail_ua, load_l_um=load_l_um, load_ohm=load_ohm, out_drop_v=drop,
                         vcm_in_v=corner.vdd - drop).check()
        sizing = choose_tail(sizing, tables, target.tail_gm_id)
        if settled and before == (sizing.tail_fingers, sizing.tail_l_um):
            break
    else:
        raise kit.SizeError(f"{target.name}: the landing on the targets did not settle at L {l_um} um")

    # the pair saturated and its intrinsic gain in reach, at the landed bias
    here = predicted(sizing, tables, target.corner)
    out_cm = corner.vdd - here.idd_ua * 0.5e-6 * sizing.load_ohm
    vcm = corner.vdd - sizing.out_drop_v
    vgs = vcm - here.vtail_mv * 1e-3
    at = dict(l_um=l_um, vds_v=min(max(out_cm - here.vtail_mv * 1e-3, 0.05), 1.2), vsb_v=here.vtail_mv * 1e-3,
              vgs_v=vgs)
    if out_cm - here.vtail_mv * 1e-3 < table.lookup(pair, "vdsat", **at) + HEADROOM_MARGIN_V:
        raise kit.SizeError(f"{target.name}: output common mode {out_cm:.3f} V leaves the pair out of saturation")
    if here.gm_us / here.gds_us < target.intrinsic_margin * target.gain:
        raise kit.SizeError(f"{target.name}: at L {l_um} um the pair's gm/gds {here.gm_us / here.gds_us:.1f} "
                            f"is under {target.intrinsic_margin} x the gain")
    return replace(sizing, tail_ua=round(sizing.tail_ua, 3))


def least_current_ua(target: StageTarget, c_out_ff: float) -> float:
    """Tail current of a pair at the target gm/ID that just meets gain and pole: I = 2 x 2 pi fp A C_out / (gm/ID)."""
    return 2 * 2 * math.pi * target.pole_mhz * 1e6 * target.gain * c_out_ff * 1e-15 / target.gm_id * 1e6


def current_excess(target: StageTarget, sizing: StageSizing, tables: dict) -> float:
    here = predicted(sizing, tables, target.corner)
    return here.idd_ua / least_current_ua(target, here.c_out_ff)


def size_stage(target: StageTarget, tables: dict) -> StageSizing:
    """Targets to a sizing over the device tables; `tables` maps corner names to tables.

    The pair's L is the shortest table L whose landed sizing draws at most CURRENT_BAR times the least
    current; where none does, the one of least excess, and the sizing says what forces it (the fewest
    fingers it may have, or whole fingers where a fraction would do)."""
    for name in {target.corner, *target.gain_corners, *HEADROOM_CORNERS}:
        if name not in tables:
            raise kit.SizeError(f"{target.name}: no table for corner {name}")
    table = tables[target.corner]
    lengths = [float(l) for l in table.axes("nfet_01v8_lvt")[0]
               if target.min_l_um - 1e-9 <= l <= target.max_l_um + 1e-9]
    refusals, landed = [], []
    for l_um in lengths:
        try:
            sizing = land(target, tables, l_um)
        except (kit.SizeError, TableError) as error:
            refusals.append(str(error))
            continue
        excess = current_excess(target, sizing, tables)
        if excess <= CURRENT_BAR:
            return sizing
        landed.append((excess, sizing))
    if landed:
        landed += between_lengths(target, tables, [s for _, s in landed], lengths)
        excess, sizing = pick(landed)
        return sizing if excess <= CURRENT_BAR else replace(sizing, quantum=quantum_note(target, sizing, excess))
    if not refusals:
        raise kit.SizeError(f"{target.name}: no table L within {target.min_l_um}..{target.max_l_um} um")
    reason = next((r for r in refusals if "headroom" in r), refusals[-1])
    if "headroom" in reason:
        reason += "; " + what_fits(target, tables)
    raise kit.SizeError(reason)


def pick(landed: list[tuple[float, StageSizing]]) -> tuple[float, StageSizing]:
    """(excess, sizing): the shortest L within CURRENT_BAR, else the least excess."""
    if not landed:
        raise kit.SizeError("no landed sizing to pick from")
    within = [(excess, s) for excess, s in landed if excess <= CURRENT_BAR]
    if within:
        return min(within, key=lambda pair: pair[1].pair_l_um)
    return min(landed, key=lambda pair: pair[0])


def between_lengths(target: StageTarget, tables: dict, sizings: list[StageSizing],
                    lengths: list[float]) -> list[tuple[float, StageSizing]]:
    """Sizings at L between the table's, for the current that whole fingers leave over.

    A finger at a longer L carries less current, so the longest L (to 10 nm) at which a landed
    sizing keeps its finger count draws the least current with those fingers; the lookups there
    interpolate linearly in L."""
    found = []
    for sizing in sizings:
        longer = [l for l in lengths if l > sizing.pair_l_um + 1e-9]
        if not longer:
            continue
        low, high, best = sizing.pair_l_um, longer[0], None
        while high - low > 0.011:
            middle = round((low + high) / 2, 2)
            try:
                trial = land(target, tables, middle)
            except (kit.SizeError, TableError):
                high = middle
                continue
            if trial.pair_fingers == sizing.pair_fingers:
                low, best = middle, trial
            else:
                high = middle
        if best is not None:
            found.append((current_excess(target, best, tables), best))
    return found


def quantum_note(target: StageTarget, sizing: StageSizing, excess: float) -> str:
    """Why a sizing draws more than CURRENT_BAR times the least current at every table L."""
    # fingers that would draw exactly the aimed current: the landed count scaled by the excess
    aimed = (1 + GAIN_MARGIN) * (1 + POLE_MARGIN)
    exact = sizing.pair_fingers * aimed / excess
    fingers = f"{sizing.pair_fingers} finger{'s' if sizing.pair_fingers > 1 else ''} of " \
              f"{sizing.finger_w_um:g} x {sizing.pair_l_um:g} um a side"
    if sizing.pair_fingers == target.finger_multiple:
        least = "one finger" if target.finger_multiple == 1 else f"{target.finger_multiple} fingers, the layout's rows"
        return f"{fingers} ({least}, the least) where {exact:.2f} would do: {excess:.2f} x the least current"
    return f"{fingers}, whole fingers where {exact:.2f} would do: {excess:.2f} x the least current"


def what_fits(target: StageTarget, tables: dict) -> str:
    """The greatest gain at the target's gm/ID and the least gm/ID at its gain that the tool can size."""
    def fits(**change) -> bool:
        changed = replace(target, **change)
        for l_um in tables[target.corner].axes("nfet_01v8_lvt")[0]:
            if target.min_l_um - 1e-9 <= l_um <= target.max_l_um + 1e-9:
                try:
                    land(changed, tables, float(l_um))
                    return True
                except (kit.SizeError, TableError):
                    continue
        return False

    low, high = 1.0, target.gain
    if fits(gain=low):
        for _ in range(10):
            middle = (low + high) / 2
            low, high = (middle, high) if fits(gain=middle) else (low, middle)
        gain_text = f"at gm/ID {target.gm_id:g} the greatest gain that fits is {low:.2f}"
    else:
        gain_text = f"at gm/ID {target.gm_id:g} no gain from 1 up fits"
    for gm_id in range(math.floor(target.gm_id) + 1, PAIR_GM_ID_MAX + 1):
        if fits(gm_id=float(gm_id)):
            return f"{gain_text}; at A {target.gain:g} the least gm/ID that fits is {gm_id}"
    return f"{gain_text}; at A {target.gain:g} no gm/ID up to {PAIR_GM_ID_MAX} fits"


def headroom(sizing: StageSizing, table, corner_name: str) -> tuple[float, float]:
    """(VCM - VGS, VDsat of the tail) at a corner, in V, for the sizing's currents."""
    corner = corner_of(corner_name)
    drop = sizing.in_drop_v(corner_name)
    vcm = corner.vdd - drop
    load_ohm = xhigh_po_ohm(sizing.load_l_um, sizing.load_w_um, corner.res)
    out_cm = vcm if sizing.chained else corner.vdd - sizing.tail_ua * 0.5e-6 * load_ohm
    id_w = sizing.tail_ua * 1e-6 / 2 / (sizing.pair_fingers * sizing.finger_w_um)
    vsb = 0.3
    for _ in range(LANDING_ITERATIONS):
        vgs = table.vgs_for(sizing.pair_device, "id_w", id_w, l_um=sizing.pair_l_um,
                            vds_v=min(max(out_cm - vsb, 0.05), 1.2), vsb_v=vsb)
        vsb_next = min(max(vcm - vgs, 0.0), 0.6)
        if abs(vsb_next - vsb) < 1e-5:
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
# bench's 40 fF and 10 fF for the layout's junctions and wires. S2 takes its input from S1, whose
# output common mode is taken as vdd - 0.3 V; 8 fingers a side fill the layout's two ABBA rows.
# L stays at or under 1 um: the gate area is the previous stage's load, which the 50 fF leaves out
LIM_STAGE = StageTarget("lim_stage", gain=4.2, pole_mhz=15.0, load_ff=50.0, gm_id=20.0,
                        corner="ss_hot", out_drop_v=0.3, max_l_um=1.0, finger_multiple=8,
                        gain_corners=("tt", "ss_hot", "ff_cold", "sf", "fs"))


@functools.cache
def built_tables(*corners: str) -> dict:
    from gauge import tables as device_tables

    return {corner: device_tables.load(corner) for corner in corners}


def lim_stage_sizing(tables: dict | None = None) -> StageSizing:
    """lim_stage from the tables: pole at ss_hot, gain at every corner, headroom at fs and ss_hot."""
    return size_stage(LIM_STAGE, tables or built_tables(*LIM_STAGE.gain_corners))
