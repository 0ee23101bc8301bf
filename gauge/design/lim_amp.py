"""lim_amp sizing: S1, the offset loop and the bias around three lim_stage copies, from the device tables."""

import math
from dataclasses import dataclass

from gauge import kit
from gauge.design import stage

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# S1 (architecture, section 2): native pair at L 0.9 um, the one candidate with headroom at vdd/2
# (the candidates' figures: *lim_amp*, section "S1: the candidates")
S1_PAIR = "nfet_03v3_nvt"
S1_PAIR_L_UM = 0.9
S1_GM_ID = 22.0                  # weak to moderate inversion: most gm for the noise per uA
S1_DROP_V = 0.35                 # S2 takes its input a little under S3 and S4 (lim_stage sits at 0.3 V); the
                                 # loop's feedback current flows in the loads too
S1_TAIL_FINGERS_MAX = 12
# S1's loads set most of the input offset that the loop must take up: xhigh_po mismatch is
# 4.64 % / sqrt(w l), and 0.35 um wide loads of 47 kOhm gave 15 mV (1 sigma) across S1's output,
# 100 mV of the loop's 0.5 V range at X; 1.41 um wide ones have 16 times the area for the value
S1_LOAD = "res_xhigh_po_1p41"
S1_LOAD_W_UM = 1.41
NOISE_GOAL_UVRMS = 40.0          # our goal; the stretch row is 60 uVrms
NOISE_BAND_HZ = (10e3, 3e6)
NOISE_TABLE_HZ = 1e3             # the tables' flicker point (sid_1khz); thermal from sid_10mhz
SOURCE_OHM = 1e3                 # the benches' source resistance a side
OUTPUT_LOAD_FF = 20.0            # the PDC edge detector's input on each output
WIRING_FF = 10.0                 # each inner stage output's wires and junctions, as in lim_stage

# the offset loop (design review R1): an integrator on the chain's output through a resistive
# divider k, a degenerated feedback pair into S1's outputs. f_hp has a window: at most 300 Hz
# (loop_hp) and at least about 70 Hz (step_recovery, second review case 2); the target is the
# window's geometric middle, so the corners' spread may reach a factor 2.07 each way
F_HP_WINDOW_HZ = (70.0, 300.0)
F_HP_TARGET_HZ = math.sqrt(F_HP_WINDOW_HZ[0] * F_HP_WINDOW_HZ[1])
LOOP_AREA_BUDGET_UM2 = 5000.0
F_HP_CENTRING_STEPS = 6

BIAS_DEVICE = "nfet_01v8_lvt"
BIAS_PFET = "pfet_01v8_lvt"
BIAS_L_UM = 2.0                  # the lim_stage tail's L: VBN is its gate
BIAS_K = 4                       # beta multiplier: M2 = K x M1
# the reference's current spreads under mismatch with the ratio error of its pfet mirror M3:M4 and
# its resistor (I R is only ~70 mV). M3, M4 of two fingers of 1 x 2 um and a 0.35 um wide resistor
# gave 11.4 % (1 sigma of lim_bias alone, 60 samples at tt), which moved lim_amp's gain by up to
# 8 dB; two fingers of 1 x 4 um (half the W/L: stronger inversion, less gm/ID for the same mV) and a
# 1.41 um wide resistor (4.64 % / sqrt(w l) for the kit's xhigh_po) give 6.5 % as generated
BIAS_PFET_L_UM = 4.0
BIAS_PFET_FINGERS = 2
BIAS_RES = "res_xhigh_po_1p41"
BIAS_RES_W_UM = 1.41
SOLVE_STEPS = 80


@dataclass(frozen=True)
class S1Sizing:
    name: str
    pair_device: str
    pair_l_um: float
    pair_fingers: int           # per side
    gm_id: float
    load_device: str
    load_w_um: float
    load_l_um: float
    load_ohm: float
    tail_device: str
    tail_l_um: float
    tail_fingers: int           # fingers at VBN, each the bias's finger current
    tail_ua: float
    fb_ua: float                # the offset loop's feedback current into each output, through R_L too
    noise_uvrms: float          # predicted at tt, 10 kHz..3 MHz, source resistors included
    headroom_mv: float          # least VCM - VGS - (VDsat + 50 mV) over fs and ss_hot
    finger_w_um: float = kit.FINGER_W_UM

    def check(self) -> "S1Sizing":
        kit.check_size(self.pair_device, self.pair_l_um, fingers=1)
        kit.check_size(self.tail_device, self.tail_l_um)
        kit.check_size(self.load_device, self.load_l_um, self.load_w_um)
        if min(self.pair_fingers, self.tail_fingers) < 1:
            raise kit.SizeError(f"{self.name}: a device with no fingers")
        return self

    def matched_groups(self) -> tuple[stage.MatchedGroup, ...]:
        """The groups that the layout draws matched and the layer check judges."""
        return (stage.MatchedGroup("pair", self.pair_device, ("INP", "INN"), "VSS", True),
                stage.MatchedGroup("load", self.load_device, ("OUTN", "OUTP"), "VSS", False))


@dataclass(frozen=True)
class LoopSizing:
    name: str
    # sense divider OUTP - ra - SPD - rb - SND - ra - OUTN: k = rb / (rb + 2 ra)
    sense_ra_l_um: float
    sense_rb_l_um: float
    # integrator: symmetric OTA (nfet pair, pfet diodes, 1:1 mirrors to X, cascoded output)
    int_pair_l_um: float
    int_pair_fingers: int
    int_mirror_l_um: float
    int_mirror_units: int       # pfet mirror devices: units of 1 x int_mirror_l_um in series
    int_nmirror_units: int      # nfet mirror devices, the same
    int_cascode_l_um: float
    int_tail_units: int         # series units of the bias's VBL diode unit: I_t = I_VBL / (diode x units)
    casc_bias_units: int        # each of the two pfet diodes of the cascode bias, at one VBL unit's current
    # integrating capacitor on X: MIM only, linear over X's swing (an nfet MOS capacitor there
    # moved between depletion and inversion with the offset being cancelled, and f_hp with it)
    cap_mim_w_um: float
    cap_mim_l_um: float
    cap_mim_m: int
    # feedback pair: gates X and VBN, degeneration resistor between the sources, a tail each side
    fb_device: str
    fb_l_um: float
    fb_fingers: int
    fb_tail_units: int          # each side: units of the bias's finger in series at VBN, 1/units of its current
    fb_rdeg_l_um: float
    f_hp_target_hz: float
    finger_w_um: float = kit.FINGER_W_UM
    int_device: str = "nfet_01v8_lvt"
    int_pfet: str = "pfet_01v8_lvt"
    cap_mim_device: str = "cap_mim_m3_1"
    res_device: str = "res_xhigh_po_0p35"
    res_w_um: float = 0.35

    @property
    def casc_n_replica_units(self) -> int:
        """Series units of the n cascode's replica source: one unit copy of a cascode-bias diode carries a
        VBL unit over casc_bias_units, the mirror a VBL unit over 2 int_tail_units."""
        units, rest = divmod(2 * self.int_tail_units, self.casc_bias_units)
        if rest or units < 1:
            raise kit.SizeError(f"{self.name}: 2 x {self.int_tail_units} tail units is no whole multiple of "
                                f"{self.casc_bias_units} cascode-bias units")
        return units

    @property
    def k(self) -> float:
        ra = stage.xhigh_po_ohm(self.sense_ra_l_um, self.res_w_um)
        rb = stage.xhigh_po_ohm(self.sense_rb_l_um, self.res_w_um)
        return rb / (rb + 2 * ra)

    def area_um2(self) -> float:
        """Drawn area of the loop's large parts: the MIM capacitors with 0.5 um round each and the
        resistors at a 1.4 um pitch; the small devices are left out and named so in the document."""
        cap = (self.cap_mim_w_um + 1.0) * (self.cap_mim_l_um + 1.0) * self.cap_mim_m
        res = (2 * self.sense_ra_l_um + self.sense_rb_l_um + self.fb_rdeg_l_um) * 1.4
        return cap + res

    def check(self) -> "LoopSizing":
        for device, l_um in ((self.int_device, self.int_pair_l_um), (self.int_pfet, self.int_mirror_l_um),
                             (self.int_device, self.int_cascode_l_um), (self.int_pfet, self.int_cascode_l_um),
                             (self.fb_device, self.fb_l_um)):
            kit.check_size(device, l_um)
        for l_um in (self.sense_ra_l_um, self.sense_rb_l_um, self.fb_rdeg_l_um):
            kit.check_size(self.res_device, l_um, self.res_w_um)
        kit.check_size(self.cap_mim_device, self.cap_mim_l_um, self.cap_mim_w_um)
        if min(self.int_pair_fingers, self.int_mirror_units, self.int_nmirror_units, self.int_tail_units, self.casc_bias_units, self.cap_mim_m,
               self.fb_fingers, self.fb_tail_units) < 1:
            raise kit.SizeError(f"{self.name}: a device with no fingers")
        self.casc_n_replica_units
        if self.area_um2() > LOOP_AREA_BUDGET_UM2:
            raise kit.SizeError(f"{self.name}: {self.area_um2():.0f} um2 over the loop's budget of "
                                f"{LOOP_AREA_BUDGET_UM2:.0f} um2")
        return self

    def matched_groups(self) -> tuple[stage.MatchedGroup, ...]:
        """The groups told apart by their gates: the integrator's pair, its pfet mirrors (PA's diode and
        copy against PB's) and the feedback pair; the nfet mirror and the cascodes share one gate each"""
        return (stage.MatchedGroup("int_pair", self.int_device, ("SPD", "SND"), "VSS", True),
                stage.MatchedGroup("int_mirror", self.int_pfet, ("PA", "PB"), "VDD", True),
                stage.MatchedGroup("fb_pair", self.fb_device, ("X", "VBN"), "VSS", True))


@dataclass(frozen=True)
class BiasSizing:
    name: str
    device: str                 # M1, M2 (nfet), the reference's resistor in M2's source
    l_um: float
    m1_fingers: int             # M1 is VBN's diode: the lim_stage tail's finger at the bias current
    k: int                      # M2 = k x M1
    pfet: str
    pfet_l_um: float
    pfet_fingers: int           # M3 (diode on PG), M4 (into M1)
    rs_l_um: float
    iref_ua: float              # design current into M1 at tt
    # the nA branch: a stack of pfet units at PG into VBL's diode of nfet units
    vbl_stack_units: int
    vbl_diode_units: int
    # start-up: a long pfet stack pulls SU up, an nfet at VBN pulls it down, SU drives the
    # start-up device from PG to VSS
    start_pull_units: int
    start_pull_w_um: float
    start_pull_l_um: float
    start_l_um: float
    res_device: str = "res_xhigh_po_0p35"
    res_w_um: float = 0.35
    finger_w_um: float = kit.FINGER_W_UM

    @property
    def finger_ua(self) -> float:
        return self.iref_ua / self.m1_fingers

    def check(self) -> "BiasSizing":
        kit.check_size(self.device, self.l_um)
        kit.check_size(self.pfet, self.pfet_l_um)
        kit.check_size(self.pfet, self.start_pull_l_um, self.start_pull_w_um)
        kit.check_size(self.device, self.start_l_um)
        kit.check_size(self.res_device, self.rs_l_um, self.res_w_um)
        if self.pfet_l_um < 0.35:
            raise kit.SizeError(f"{self.name}: pfet L under 0.35 um")
        if min(self.m1_fingers, self.k, self.pfet_fingers, self.vbl_stack_units, self.vbl_diode_units,
               self.start_pull_units) < 1:
            raise kit.SizeError(f"{self.name}: a device with no fingers")
        return self

    def matched_groups(self) -> tuple[stage.MatchedGroup, ...]:
        """None that the layer check can tell apart: M1 and M2 share VBN, M3 and M4 share PG (ratioed mirrors,
        drawn interdigitated with dummies all the same)."""
        return ()


@dataclass(frozen=True)
class LimAmpSizing:
    name: str
    s1: S1Sizing
    stage: stage.StageSizing
    loop: LoopSizing
    bias: BiasSizing

    def check(self) -> "LimAmpSizing":
        for part in (self.s1, self.stage, self.loop, self.bias):
            part.check()
        return self

    def matched_groups(self) -> tuple[stage.MatchedGroup, ...]:
        """The top cell draws no device: its parts' groups are judged in their own cells."""
        return ()


# --- the bias -------------------------------------------------------------------------------

def diode_vgs(table, device: str, id_w: float, l_um: float) -> float:
    """VGS of a diode-connected device (VDS = VGS) at a current per um."""
    vgs = 0.6
    for _ in range(SOLVE_STEPS):
        nxt = table.vgs_for(device, "id_w", id_w, l_um=l_um, vds_v=min(max(vgs, 0.05), 1.2))
        if abs(nxt - vgs) < 1e-6:
            return nxt
        vgs = nxt
    raise kit.SizeError(f"{device}: diode VGS does not settle")


def beta_error(table, bias: BiasSizing, corner: kit.Corner, i_a: float, r_ohm: float) -> float:
    """VGS1 - VGS2 - I R for a trial current: zero at the reference's operating point.

    M1 is a diode at I / m1; M2 (k m1 fingers) carries the same I (the pfet mirror is 1:1), its
    source at I R, its drain at PG, about vdd - VSG of the pfet diode."""
    w = bias.finger_w_um
    vgs1 = diode_vgs(table, bias.device, i_a / (bias.m1_fingers * w), bias.l_um)
    vs2 = i_a * r_ohm
    vsg3 = diode_vgs(table, bias.pfet, i_a / (bias.pfet_fingers * w), bias.pfet_l_um)
    vds2 = min(max(corner.vdd - vsg3 - vs2, 0.05), 1.2)
    vgs2 = table.vgs_for(bias.device, "id_w", i_a / (bias.k * bias.m1_fingers * w), l_um=bias.l_um,
                         vds_v=vds2, vsb_v=min(vs2, 0.6))
    return vgs1 - vgs2 - vs2


def reference_ua(table, bias: BiasSizing, corner: kit.Corner) -> float:
    """The reference's current at a corner: the non-zero root of beta_error, by bisection."""
    r_ohm = stage.xhigh_po_ohm(bias.rs_l_um, bias.res_w_um, corner.res)
    # the search stops short of the pfet diode's table edge (its current at the top VSG, read at VDS 0.5 V)
    top_a = bias.pfet_fingers * bias.finger_w_um * float(
        table.curve(bias.pfet, "id_w", bias.pfet_l_um, 0.5, 0.0)[-1])
    lo, hi = 0.2e-6, min(10e-6, 0.95 * top_a)
    if beta_error(table, bias, corner, lo, r_ohm) <= 0 or beta_error(table, bias, corner, hi, r_ohm) >= 0:
        raise kit.SizeError(f"{bias.name}: no reference current between {lo * 1e6:.1f} and {hi * 1e6:.2f} uA "
                            f"at {corner.name}")
    for _ in range(SOLVE_STEPS):
        mid = math.sqrt(lo * hi)
        if beta_error(table, bias, corner, mid, r_ohm) > 0:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi) * 1e6


def size_bias(table, stage_sizing: stage.StageSizing) -> BiasSizing:
    """The reference's resistor for the lim_stage tail's current at tt: R = (VGS1 - VGS2) / I."""
    corner = stage.corner_of("tt")
    iref_ua = stage_sizing.tail_ua
    draft = BiasSizing(
        name="lim_bias", device=BIAS_DEVICE, l_um=BIAS_L_UM, m1_fingers=stage_sizing.tail_fingers,
        k=BIAS_K, pfet=BIAS_PFET, pfet_l_um=BIAS_PFET_L_UM, pfet_fingers=BIAS_PFET_FINGERS,
        rs_l_um=1.0, iref_ua=iref_ua, vbl_stack_units=24, vbl_diode_units=10,
        start_pull_units=4, start_pull_w_um=0.42, start_pull_l_um=20.0, start_l_um=1.0,
        res_device=BIAS_RES, res_w_um=BIAS_RES_W_UM)
    i_a = iref_ua * 1e-6
    r_ohm = 10e3
    for _ in range(SOLVE_STEPS):
        # beta_error is VGS1 - VGS2(R) - I R; step R so that it vanishes
        nxt = r_ohm + beta_error(table, draft, corner, i_a, r_ohm) / i_a
        if abs(nxt - r_ohm) < 0.1:
            break
        r_ohm = nxt
    else:
        raise kit.SizeError("lim_bias: the reference's resistor does not settle")
    rs_l_um = round(stage.xhigh_po_length_for_um(r_ohm, draft.res_w_um), 2)
    return BiasSizing(**{**draft.__dict__, "rs_l_um": rs_l_um}).check()


# --- S1 -------------------------------------------------------------------------------------

def s1_operating_point(table, s1: S1Sizing, corner: kit.Corner, tail_a: float,
                       fb_a: float | None = None) -> dict:
    """S1 at its input common mode vdd/2: VGS, tail node (= VSB), gm, gds, cgg, cgd of one side.
    Each load carries half the tail and the loop's feedback current fb_a (the sizing's at tt)."""
    vcm = corner.vdd / 2
    fb_a = s1.fb_ua * 1e-6 if fb_a is None else fb_a
    load_ohm = stage.xhigh_po_ohm(s1.load_l_um, s1.load_w_um, corner.res)
    out_cm = corner.vdd - (tail_a / 2 + fb_a) * load_ohm
    id_w = tail_a / 2 / (s1.pair_fingers * s1.finger_w_um)
    vsb = 0.4
    for _ in range(SOLVE_STEPS):
        vgs = table.vgs_for(s1.pair_device, "id_w", id_w, l_um=s1.pair_l_um,
                            vds_v=min(max(out_cm - vsb, 0.05), 1.2), vsb_v=min(max(vsb, 0.0), 0.6))
        nxt = vcm - vgs
        if abs(nxt - vsb) < 1e-6:
            break
        vsb = nxt
    at = dict(l_um=s1.pair_l_um, vds_v=min(max(out_cm - vsb, 0.05), 1.2), vsb_v=min(max(vsb, 0.0), 0.6),
              vgs_v=vgs)
    found = {q: s1.pair_fingers * table.lookup(s1.pair_device, q, **at) for q in ("gm", "gds", "cgg", "cgd")}
    found.update(vgs=vgs, vtail=vsb, out_cm=out_cm, load_ohm=load_ohm)
    return found


def s1_noise_uvrms(table, s1: S1Sizing, corner: kit.Corner, tail_a: float, next_noise_v2: float = 0.0) -> float:
    """Input-referred noise over 10 kHz..3 MHz: the pair (tables' drain noise, 1/f from the 1 kHz
    point), the two loads 4kT R_L each over (gm R_L)^2, the two source resistors 4kT R_s each, and
    the next stage's input noise over S1's gain squared."""
    op = s1_operating_point(table, s1, corner, tail_a)
    gm = op["gm"]
    f_lo, f_hi = NOISE_BAND_HZ
    vgs_axis = table.axes(s1.pair_device)[3]
    l_index = list(table.axes(s1.pair_device)[0]).index(s1.pair_l_um) if s1.pair_l_um in \
        list(table.axes(s1.pair_device)[0]) else None
    if l_index is None:
        raise kit.SizeError(f"{s1.name}: no noise table at L {s1.pair_l_um} um")
    import numpy as np
    # the noise sub-grid is at VSB = 0, VDS = vdd/2: read it at the VGS that gives the pair's
    # current density there, not at the pair's own VGS (body effect)
    id_w = tail_a / 2 / (s1.pair_fingers * s1.finger_w_um)
    vgs0 = table.vgs_for(s1.pair_device, "id_w", id_w, l_um=s1.pair_l_um, vds_v=round(corner.vdd / 2, 3))
    sid_lo = s1.pair_fingers * float(np.interp(vgs0, vgs_axis, table.data[f"{s1.pair_device}/sid_1khz"][l_index]))
    sid_hi = s1.pair_fingers * float(np.interp(vgs0, vgs_axis, table.data[f"{s1.pair_device}/sid_10mhz"][l_index]))
    # 1/f: S(f) = S_1k 1 kHz / f, less the white part measured at 10 MHz
    flicker = max(sid_lo - sid_hi, 0.0) * NOISE_TABLE_HZ * math.log(f_hi / f_lo)
    pair_v2 = 2 * (sid_hi * (f_hi - f_lo) + flicker) / gm ** 2
    four_kt = 4 * BOLTZMANN * (corner.temp_c + KELVIN)
    load_v2 = 2 * four_kt / op["load_ohm"] / gm ** 2 * (f_hi - f_lo)
    source_v2 = 2 * four_kt * SOURCE_OHM * (f_hi - f_lo)
    gain = gm / (1 / op["load_ohm"] + op["gds"])
    return math.sqrt(pair_v2 + load_v2 + source_v2 + next_noise_v2 / gain ** 2) * 1e6


def s1_headroom_mv(table, s1: S1Sizing, corner: kit.Corner, tail_a: float) -> float:
    """Design review R3: (VCM - VGS1) - (VDsat_tail + 50 mV), in mV."""
    op = s1_operating_point(table, s1, corner, tail_a)
    tail_id_w = tail_a / (s1.tail_fingers * s1.finger_w_um)
    vds = min(max(op["vtail"], 0.05), 1.2)
    vgs = table.vgs_for(s1.tail_device, "id_w", tail_id_w, l_um=s1.tail_l_um, vds_v=vds)
    vdsat = table.lookup(s1.tail_device, "vdsat", l_um=s1.tail_l_um, vds_v=vds, vgs_v=vgs)
    return (op["vtail"] - vdsat - stage.HEADROOM_MARGIN_V) * 1e3


def size_s1(tables: dict, stage_sizing: stage.StageSizing, finger_ua: float, fb_units: int = 1) -> S1Sizing:
    """The least tail (whole fingers of the bias current) whose pair, at gm/ID 22 and a 0.3 V drop,
    meets the noise goal at tt; then the headroom equation at fs and ss_hot. The drop counts the
    offset loop's feedback current (the bias's finger current over fb_units into each output)."""
    table = tables["tt"]
    corner = stage.corner_of("tt")
    w = kit.FINGER_W_UM
    for tail_fingers in range(2, S1_TAIL_FINGERS_MAX + 1):
        tail_a = tail_fingers * finger_ua * 1e-6
        side = tail_a / 2
        fb_a = finger_ua * 1e-6 / fb_units
        load_ohm = S1_DROP_V / (side + fb_a)
        # pair fingers from gm/ID: ID / W at gm/ID 22 with VSB the tail node (iterated)
        vsb = 0.4
        for _ in range(SOLVE_STEPS):
            vgs = table.vgs_at(S1_PAIR, S1_GM_ID, l_um=S1_PAIR_L_UM,
                               vds_v=min(max(corner.vdd - S1_DROP_V - vsb, 0.05), 1.2), vsb_v=min(vsb, 0.6))
            nxt = corner.vdd / 2 - vgs
            if abs(nxt - vsb) < 1e-6:
                break
            vsb = nxt
        id_w = table.lookup(S1_PAIR, "id_w", l_um=S1_PAIR_L_UM,
                            vds_v=min(max(corner.vdd - S1_DROP_V - vsb, 0.05), 1.2), vsb_v=min(vsb, 0.6),
                            vgs_v=vgs)
        fingers = max(1, round(side / (id_w * w)))
        s1 = S1Sizing(
            name="s1_stage", pair_device=S1_PAIR, pair_l_um=S1_PAIR_L_UM, pair_fingers=fingers,
            gm_id=S1_GM_ID, load_device=S1_LOAD, load_w_um=S1_LOAD_W_UM,
            load_l_um=round(stage.xhigh_po_length_for_um(load_ohm, S1_LOAD_W_UM), 2), load_ohm=load_ohm,
            tail_device=stage_sizing.tail_device, tail_l_um=stage_sizing.tail_l_um,
            tail_fingers=tail_fingers, tail_ua=tail_a * 1e6, fb_ua=fb_a * 1e6, noise_uvrms=0.0,
            headroom_mv=0.0)
        noise = s1_noise_uvrms(table, s1, corner, tail_a, next_stage_noise_v2(table, stage_sizing))
        if noise <= NOISE_GOAL_UVRMS:
            room = min(s1_headroom_mv(tables[c], s1, stage.corner_of(c), tail_a) for c in stage.HEADROOM_CORNERS)
            if room < 0:
                raise kit.SizeError(f"s1_stage: no tail headroom at fs or ss_hot ({room:.0f} mV)")
            return S1Sizing(**{**s1.__dict__, "noise_uvrms": round(noise, 2), "headroom_mv": round(room, 1)}).check()
    raise kit.SizeError(f"s1_stage: no tail up to {S1_TAIL_FINGERS_MAX} fingers meets {NOISE_GOAL_UVRMS} uVrms")


def next_stage_noise_v2(table, st: stage.StageSizing) -> float:
    """S2's input-referred thermal noise over the band: 2 S_id / gm^2 at its design gm/ID (VSB 0)."""
    import numpy as np

    axes = table.axes(st.pair_device)
    lengths = list(axes[0])
    if st.pair_l_um not in lengths:
        raise kit.SizeError(f"no noise table at L {st.pair_l_um} um")
    vgs = table.vgs_at(st.pair_device, st.pair_gm_id, l_um=st.pair_l_um, vds_v=0.6)
    gm = table.lookup(st.pair_device, "gm", l_um=st.pair_l_um, vds_v=0.6, vgs_v=vgs)
    sid = float(np.interp(vgs, axes[3], table.data[f"{st.pair_device}/sid_10mhz"][lengths.index(st.pair_l_um)]))
    f_lo, f_hi = NOISE_BAND_HZ
    return 2 * sid / gm ** 2 / st.pair_fingers * (f_hi - f_lo)



# --- the loop -------------------------------------------------------------------------------

# kit: cap_mim_m3_1 is sw_cap_mim_ca (w + dw)(l + dw): ca 2 fF/um2 and dw 0.15 um at nom, both
# moved at the cap corners (ca +0.23 / -0.22 fF/um2, dw +-0.095 um); no perimeter term
MIM_FF_UM2 = {"nom": 2.0, "high": 2.23, "low": 1.78}
MIM_DW_UM = {"nom": 0.15, "high": 0.245, "low": 0.055}


def loop_cap_f(loop: LoopSizing, cap: str = "nom") -> float:
    dw = MIM_DW_UM[cap]
    return loop.cap_mim_m * MIM_FF_UM2[cap] * (loop.cap_mim_w_um + dw) * (loop.cap_mim_l_um + dw) * 1e-15


def weak_gm_id(table, device: str, l_um: float, vds_v: float) -> float:
    """gm/ID in weak inversion (its plateau): the integrator's devices run at nA."""
    l_max = float(table.axes(device)[0][-1])
    return table.peak(device, "gm_id", l_um=min(l_um, l_max), vds_v=vds_v)[1]


def fb_gm_diff(table, loop: LoopSizing, corner: kit.Corner, finger_a: float, vsb: float) -> float:
    """The feedback pair's differential transconductance into S1's outputs, d(I_a - I_b)/dV_X,
    for a pair with R_deg between the sources and a tail each side. With g' = gm + gmb + gds the
    admittance at a source: i_R = (gm / g') v / (R_deg + 2 / g'), and I_a - I_b = 2 i_R."""
    side_a = finger_a / loop.fb_tail_units
    id_w = side_a / (loop.fb_fingers * loop.finger_w_um)
    at = dict(l_um=loop.fb_l_um, vds_v=0.4, vsb_v=min(vsb, 0.6))
    vgs = table.vgs_for(loop.fb_device, "id_w", id_w, **at)
    gm, gmb, gds = (loop.fb_fingers * table.lookup(loop.fb_device, q, vgs_v=vgs, **at)
                    for q in ("gm", "gmbs", "gds"))
    g_source = gm + gmb + gds
    r_deg = stage.xhigh_po_ohm(loop.fb_rdeg_l_um, loop.res_w_um, corner.res)
    return 2 * (gm / g_source) / (r_deg + 2 / g_source)


def integrator_tail_a(bias: BiasSizing, loop: LoopSizing, iref_a: float) -> float:
    """Series-parallel units, the ideal ratio: the stack of vbl_stack_units pfet units at PG
    carries I_ref over (M3's units x the stack's); the integrator's tail, int_tail_units in series
    at VBL, carries VBL's diode current over (the diode's units x its own)."""
    vbl_a = iref_a / (bias.pfet_fingers * bias.vbl_stack_units)
    return vbl_a / (bias.vbl_diode_units * loop.int_tail_units)


VBL_STACK_VSD_V = 0.3           # the stack's whole VSD is about vdd - VBL - its saturation margin


def vbl_stack_a(table, bias: BiasSizing, iref_a: float) -> float:
    """The VBL branch's current from the tables: M3's VSG at I_ref, then the stack taken as one
    device of its whole length, read at the table's longest L and scaled by L (ID ~ W / L far from
    the short-channel region). Against the op at tt (*lim_amp*, "Hand calculations") the ideal
    series-parallel ratio reads 16 % high (the stack's upper units sit at a body bias), this
    within 0.1 %."""
    vsg = diode_vgs(table, bias.pfet, iref_a / (bias.pfet_fingers * bias.finger_w_um), bias.pfet_l_um)
    l_max = float(table.axes(bias.pfet)[0][-1])
    id_w = table.lookup(bias.pfet, "id_w", l_um=l_max, vds_v=VBL_STACK_VSD_V, vgs_v=vsg)
    return id_w * bias.finger_w_um * l_max / (bias.vbl_stack_units * bias.pfet_l_um)


def integrator_tail_table_a(table, bias: BiasSizing, loop: LoopSizing, iref_a: float) -> float:
    """The integrator's tail with the VBL branch from the tables; the nfet ratios are series-parallel."""
    return vbl_stack_a(table, bias, iref_a) / (bias.vbl_diode_units * loop.int_tail_units)


def f_hp_hz(table, loop: LoopSizing, corner: kit.Corner, *, s1_out_ohm: float, gain_234: float,
            iref_a: float, bias: BiasSizing) -> float:
    """f_hp = k G_fb R_out1 A_234 gm_int / (2 pi C): the loop's unity-gain frequency, where the
    integrator's gm_int / (s C) times the forward gain from X to the output is one; R_out1 is
    S1's output resistance, R_L1 in parallel with its pair's 1 / gds."""
    tail_a = integrator_tail_table_a(table, bias, loop, iref_a)
    gm_int = weak_gm_id(table, loop.int_device, loop.int_pair_l_um, 0.3) * tail_a / 2
    g_fb = fb_gm_diff(table, loop, corner, iref_a / bias.m1_fingers, 0.4)
    return loop.k * g_fb * s1_out_ohm * gain_234 * gm_int / (2 * math.pi * loop_cap_f(loop, corner.cap))


def size_loop(table, bias: BiasSizing, s1_out_ohm: float, gain_234: float,
              target_hz: float = F_HP_TARGET_HZ) -> LoopSizing:
    """The degeneration resistor that puts f_hp on target_hz at tt; the rest is fixed: divider
    k 0.05, integrator tail I_ref / 4800, three 30 x 30 um MIM capacitors (5.5 pF) in the budget.
    The feedback's range, G_fb x X's swing, must cover the input offset times S1's gain over R_L1;
    its slew, I_t / C, must bring X to its operating point within the start-up's 10 ms."""
    corner = stage.corner_of("tt")
    iref_a = bias.iref_ua * 1e-6
    loop = LoopSizing(
        name="offset_loop", sense_ra_l_um=380.0, sense_rb_l_um=40.0, int_pair_l_um=20.0,
        int_pair_fingers=2, int_mirror_l_um=20.0, int_mirror_units=3, int_nmirror_units=2, int_cascode_l_um=2.0, int_tail_units=10, casc_bias_units=4,
        cap_mim_w_um=30.0, cap_mim_l_um=30.0, cap_mim_m=3, fb_device="nfet_03v3_nvt", fb_l_um=0.9, fb_fingers=2, fb_tail_units=1,
        fb_rdeg_l_um=100.0, f_hp_target_hz=target_hz)
    # f_hp falls with R_deg about as 1 / R_deg: a few fixed-point steps
    for _ in range(SOLVE_STEPS):
        found = f_hp_hz(table, loop, corner, s1_out_ohm=s1_out_ohm, gain_234=gain_234, iref_a=iref_a, bias=bias)
        r_deg = stage.xhigh_po_ohm(loop.fb_rdeg_l_um, loop.res_w_um)
        nxt = round(stage.xhigh_po_length_for_um(r_deg * found / target_hz), 1)
        if abs(nxt - loop.fb_rdeg_l_um) < 0.05:
            return loop.check()
        loop = LoopSizing(**{**loop.__dict__, "fb_rdeg_l_um": nxt})
    raise kit.SizeError("offset_loop: the degeneration resistor does not settle")


# --- the whole block ------------------------------------------------------------------------

def lim_amp_sizing(tables: dict | None = None) -> LimAmpSizing:
    """lim_stage as sized for S2..S4; the bias for its tail current; S1 from the noise goal and
    the headroom equation; the loop's degeneration from f_hp with the chain's predicted gain, its
    tt target moved until the corners' predicted f_hp sit in the window's geometric middle:
    sqrt(f_min f_max) = sqrt(70 Hz x 300 Hz)."""
    from gauge import chain

    tables = tables or stage.built_tables(*chain.CORNERS)
    stage_sizing = stage.lim_stage_sizing(tables)
    bias = size_bias(tables["tt"], stage_sizing)
    s1 = size_s1(tables, stage_sizing, bias.finger_ua)
    loop = size_loop(tables["tt"], bias, s1.load_ohm, 80.0)
    target_hz = F_HP_TARGET_HZ
    for _ in range(F_HP_CENTRING_STEPS):
        sizing = LimAmpSizing("lim_amp", s1, stage_sizing, loop, bias)
        at_tt = chain.figures(sizing, tables, "tt")
        loop = size_loop(tables["tt"], bias, at_tt.s1_out_ohm, math.prod(at_tt.stage_gains[1:]), target_hz)
        sizing = LimAmpSizing("lim_amp", s1, stage_sizing, loop, bias)
        spread = [chain.figures(sizing, tables, corner).f_hp_hz for corner in chain.CORNERS]
        middle = math.sqrt(min(spread) * max(spread))
        if abs(middle / F_HP_TARGET_HZ - 1) < 0.01:
            break
        target_hz *= F_HP_TARGET_HZ / middle
    if max(spread) / min(spread) > F_HP_WINDOW_HZ[1] / F_HP_WINDOW_HZ[0]:
        raise kit.SizeError(f"offset_loop: f_hp spreads {min(spread):.0f}..{max(spread):.0f} Hz over the "
                            f"corners, wider than its window {F_HP_WINDOW_HZ[0]:g}..{F_HP_WINDOW_HZ[1]:g} Hz")
    return sizing.check()


def s1_sizing(tables: dict | None = None) -> S1Sizing:
    return lim_amp_sizing(tables).s1


def loop_sizing(tables: dict | None = None) -> LoopSizing:
    return lim_amp_sizing(tables).loop


def bias_sizing(tables: dict | None = None) -> BiasSizing:
    return lim_amp_sizing(tables).bias
