"""S1 candidates for lim_amp: headroom, size, gate capacitance and noise of each input pair from the device tables; `python -m gauge.design.s1_candidates` prints them."""

import math
from dataclasses import dataclass
from pathlib import Path

from gauge import kit, tables
from gauge.design import stage
from gauge.tables import TableError, interpolate_axis

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

CORNERS = ("tt", "fs", "ss_hot")       # fs and ss_hot: the headroom corners of design review R3
DESIGN_CORNER = "tt"                   # fingers are chosen here, then held at the other corners
HEADROOM_MARGIN_V = stage.HEADROOM_MARGIN_V   # 50 mV (R3)
NOISE_BAND_HZ = (10e3, 3e6)            # the noise row's band
NOISE_TABLE_HZ = 1e3                   # the tables' flicker point (sid_1khz); white from sid_10mhz
SOURCE_OHM = 1e3                       # the benches' source resistance on each input
TAIL_DEVICE = "nfet_01v8_lvt"
TAIL_FINGERS_MAX = 400                 # the search for a tail wide enough to fit the allowed VDsat
SOLVE_STEPS = 80

# (c) AC coupling: MIM at 2 fF/um2 (the architecture's first-cut budget), res_xhigh_po 0.35 um wide
# at a 1.4 um pitch (as lim_amp's loop resistors are counted), and the windows f_c must respect
MIM_FF_UM2 = 2.0
RES_PITCH_UM = 1.4
F_SIGNAL_HZ = 150e3
F_HP_LOOP_MIN_HZ = 70.0                # the loop's f_hp window starts here (step_recovery)
STARTUP_SETTLE_S = 10e-3               # the startup_settle row
SETTLE_TAU = 5.0                       # 5 tau leaves 0.7 % of the start-up step
AC_DROP_V = 0.3                        # behind C_c, S1's gates sit where S2's do: vdd - 0.3 V


@dataclass(frozen=True)
class Basis:
    """What every candidate shares: S1's tail, load and the loop's feedback current, as sized for lim_amp."""
    tail_finger_ua: float = 1.431      # the bias's finger current at tt (lim_bias: 2.862 uA into 2 fingers)
    tail_fingers: int = 8
    tail_l_um: float = 2.0
    load_l_um: float = 33.08           # res_xhigh_po 1.41 um: 48.9 kOhm at tt, 0.35 V with the feedback's current
    load_w_um: float = 1.41
    fb_ua: float = 1.431               # the offset loop's feedback tail on each S1 output, through R_L too

    @property
    def tail_ua(self) -> float:
        return self.tail_finger_ua * self.tail_fingers


@dataclass(frozen=True)
class Pair:
    name: str
    device: str
    l_um: float
    fingers: int                       # a side, each 1 um wide
    gm_id_design: float = 0.0          # the gm/ID at DESIGN_CORNER that set the fingers
    vcm_drop_v: float | None = None    # input common mode vdd - drop; None: vdd/2 (DC-coupled)

    def vcm_v(self, corner: kit.Corner) -> float:
        return corner.vdd / 2 if self.vcm_drop_v is None else corner.vdd - self.vcm_drop_v


@dataclass(frozen=True)
class PairFigures:
    pair: Pair
    corner: str
    vcm_v: float
    vgs_v: float                       # with body effect: VSB is the tail node
    vtail_v: float                     # VCM - VGS
    out_cm_v: float
    pair_vds_v: float                  # out_cm - tail node
    pair_vdsat_v: float
    tail_vdsat_v: float                # the tail at its finger current, in saturation
    tail_floor_v: float                # the tail's least VDsat at its L (weak inversion)
    tail_fingers_needed: int | None    # fingers that bring the tail's VDsat to the allowed one; None: none do
    gm_id: float
    gm_us: float                       # a side
    gds_us: float
    load_ohm: float
    cgg_ff: float                      # a side
    cgd_ff: float
    noise_white_nv: float              # a side, input-referred, from the table's 10 MHz density
    noise_2qi_nv: float                # a side, 2 q I / gm^2
    noise_1khz_nv: float               # a side, input-referred at 1 kHz (flicker and white)
    pair_uvrms: float                  # both sides, 10 kHz..3 MHz
    s1_uvrms: float                    # pair, both loads and both source resistors, 10 kHz..3 MHz

    @property
    def headroom_v(self) -> float:
        """Design review R3: (VCM - VGS1) - (VDsat_tail + 50 mV); negative fails."""
        return headroom_v(self.vtail_v, self.tail_vdsat_v)

    @property
    def pair_margin_v(self) -> float:
        """The same 50 mV on the pair's own drain: VDS - (VDsat + 50 mV)."""
        return self.pair_vds_v - (self.pair_vdsat_v + HEADROOM_MARGIN_V)

    @property
    def tail_vdsat_allowed_v(self) -> float:
        return self.vtail_v - HEADROOM_MARGIN_V

    @property
    def width_um(self) -> float:
        return self.pair.fingers * kit.FINGER_W_UM

    @property
    def gate_area_um2(self) -> float:
        return self.width_um * self.pair.l_um

    @property
    def gain(self) -> float:
        """gm1 R_out, R_out = R_L in parallel with the pair's own 1/gds."""
        return self.gm_us / (1e6 / self.load_ohm + self.gds_us)

    @property
    def gain_db(self) -> float:
        return 20 * math.log10(self.gain)

    @property
    def input_ff(self) -> float:
        """A side's input capacitance at 150 kHz: Cgg, with Cgd once more for each unit of gain (Miller)."""
        return self.cgg_ff + self.cgd_ff * self.gain


def headroom_v(vtail_v: float, tail_vdsat_v: float) -> float:
    return vtail_v - (tail_vdsat_v + HEADROOM_MARGIN_V)


def check_headroom(found: PairFigures) -> PairFigures:
    """The headroom equation as a check: raises SizeError for a negative margin."""
    if found.headroom_v < 0:
        raise kit.SizeError(f"{found.pair.name} at {found.corner}: tail node {found.vtail_v * 1e3:.1f} mV, "
                            f"under VDsat {found.tail_vdsat_v * 1e3:.1f} mV + 50 mV")
    return found


def corner_of(name: str) -> kit.Corner:
    return stage.corner_of(name)


def load_ohm(l_um: float, corner_name: str, w_um: float = 1.41) -> float:
    return stage.xhigh_po_ohm(l_um, w_um, corner_of(corner_name).res)


def four_kt(corner: kit.Corner) -> float:
    return 4 * BOLTZMANN * (corner.temp_c + KELVIN)


def clip_vsb(table, device: str, vsb: float) -> float:
    axis = table.axes(device)[1]
    return min(max(vsb, float(axis[0])), float(axis[-1]))


def out_cm_v(basis: Basis, corner_name: str) -> float:
    """S1's output common mode: R_L carries the pair's side and the loop's feedback tail."""
    corner = corner_of(corner_name)
    return corner.vdd - load_ohm(basis.load_l_um, corner_name, basis.load_w_um) * (basis.tail_ua / 2 + basis.fb_ua) * 1e-6


def bias_point(table, device: str, l_um: float, id_w: float, vcm: float, out_cm: float) -> tuple[float, float]:
    """(VGS, tail node) of a pair side at a current per um: the source is the tail node VCM - VGS and the
    body is on VSS, so VSB is the tail node too (clipped to the table's 0..0.6 V for the lookup)."""
    vtail = 0.3
    for _ in range(SOLVE_STEPS):
        vgs = table.vgs_for(device, "id_w", id_w, l_um=l_um, vds_v=min(max(out_cm - vtail, 0.05), 1.2),
                            vsb_v=clip_vsb(table, device, vtail))
        nxt = vcm - vgs
        if abs(nxt - vtail) < 1e-6:
            return vgs, nxt
        vtail = nxt
    raise TableError(f"{device}: the tail node does not settle at L {l_um} um")


def tail_vdsat_at(table, l_um: float, id_w: float, vdd: float) -> float:
    """VDsat of a tail finger at a current per um, in saturation (VDS = vdd/2, VSB = 0)."""
    vds = round(vdd / 2, 3)
    vgs = table.vgs_for(TAIL_DEVICE, "id_w", id_w, l_um=l_um, vds_v=vds)
    return table.lookup(TAIL_DEVICE, "vdsat", l_um=l_um, vds_v=vds, vgs_v=vgs)


def tail_fingers_needed(table, basis: Basis, vdd: float, allowed_v: float) -> int | None:
    """The fewest tail fingers (L as sized, same total current) whose VDsat is at most the allowed one."""
    for fingers in range(basis.tail_fingers, TAIL_FINGERS_MAX + 1):
        try:
            vdsat = tail_vdsat_at(table, basis.tail_l_um, basis.tail_ua * 1e-6 / (fingers * kit.FINGER_W_UM), vdd)
        except TableError:
            return None
        if vdsat <= allowed_v:
            return fingers
    return None


def noise_at(table, device: str, l_um: float, id_w: float, vdd: float) -> tuple[float, float, float]:
    """(S_id at 1 kHz, S_id at 10 MHz, gm) of one finger at a current per um on the noise sub-grid
    (VSB = 0, VDS = vdd/2): at the VGS that carries the same current there, not the pair's own VGS."""
    vds = round(vdd / 2, 3)
    vgs = table.vgs_for(device, "id_w", id_w, l_um=l_um, vds_v=vds)
    lengths, vgs_axis = table.axes(device)[0], table.axes(device)[3]
    found = []
    for key in ("sid_1khz", "sid_10mhz"):
        curve = interpolate_axis(table.data[f"{device}/{key}"], lengths, l_um, "L", device)
        found.append(float(interpolate_axis(curve, vgs_axis, vgs, "VGS", device)))
    gm = table.lookup(device, "gm", l_um=l_um, vds_v=vds, vgs_v=vgs)
    return found[0], found[1], gm


def pair_figures(table, pair: Pair, corner_name: str, basis: Basis = Basis()) -> PairFigures:
    """One candidate at one corner, with the tail current and load held at the basis's values."""
    corner = corner_of(corner_name)
    if table.corner != corner_name:
        raise TableError(f"the table of {table.corner} was given for corner {corner_name}")
    side_a = basis.tail_ua * 1e-6 / 2
    id_w = side_a / (pair.fingers * kit.FINGER_W_UM)
    r_load = load_ohm(basis.load_l_um, corner_name, basis.load_w_um)
    out_cm = out_cm_v(basis, corner_name)
    vgs, vtail = bias_point(table, pair.device, pair.l_um, id_w, pair.vcm_v(corner), out_cm)
    at = dict(l_um=pair.l_um, vds_v=min(max(out_cm - vtail, 0.05), 1.2), vsb_v=clip_vsb(table, pair.device, vtail),
              vgs_v=vgs)
    gm, gds, cgg, cgd = (pair.fingers * table.lookup(pair.device, q, **at) for q in ("gm", "gds", "cgg", "cgd"))
    pair_vdsat = table.lookup(pair.device, "vdsat", **at)
    # a side's input-referred density: S_id / gm^2, which for N fingers is sid_f / (N gm_f^2)
    sid_1k, sid_10m, gm_f = noise_at(table, pair.device, pair.l_um, id_w, corner.vdd)
    white_v2 = sid_10m / (pair.fingers * gm_f ** 2)
    at_1khz_v2 = sid_1k / (pair.fingers * gm_f ** 2)
    flicker_1khz_v2 = max(at_1khz_v2 - white_v2, 0.0)
    f_lo, f_hi = NOISE_BAND_HZ
    # both sides: white over the band; 1/f as S(1 kHz) x 1 kHz x ln(f_hi / f_lo)
    pair_v2 = 2 * (white_v2 * (f_hi - f_lo) + flicker_1khz_v2 * NOISE_TABLE_HZ * math.log(f_hi / f_lo))
    # each load 4kT R_L at the output, over (gm R_L)^2; each source resistor 4kT R_s at the input
    loads_v2 = 2 * four_kt(corner) / (r_load * gm ** 2) * (f_hi - f_lo)
    sources_v2 = 2 * four_kt(corner) * SOURCE_OHM * (f_hi - f_lo)
    tail_vdsat = tail_vdsat_at(table, basis.tail_l_um, basis.tail_finger_ua * 1e-6 / kit.FINGER_W_UM, corner.vdd)
    floor = float(table.curve(TAIL_DEVICE, "vdsat", basis.tail_l_um, round(corner.vdd / 2, 3), 0.0).min())
    allowed = vtail - HEADROOM_MARGIN_V
    return PairFigures(
        pair=pair, corner=corner_name, vcm_v=pair.vcm_v(corner), vgs_v=vgs, vtail_v=vtail, out_cm_v=out_cm,
        pair_vds_v=out_cm - vtail, pair_vdsat_v=pair_vdsat, tail_vdsat_v=tail_vdsat, tail_floor_v=floor,
        tail_fingers_needed=tail_fingers_needed(table, basis, corner.vdd, allowed) if allowed > floor else None,
        gm_id=gm / side_a, gm_us=gm * 1e6, gds_us=gds * 1e6, load_ohm=r_load, cgg_ff=cgg * 1e15,
        cgd_ff=cgd * 1e15, noise_white_nv=math.sqrt(white_v2) * 1e9,
        noise_2qi_nv=math.sqrt(2 * CHARGE * side_a) / gm * 1e9, noise_1khz_nv=math.sqrt(at_1khz_v2) * 1e9,
        pair_uvrms=math.sqrt(pair_v2) * 1e6, s1_uvrms=math.sqrt(pair_v2 + loads_v2 + sources_v2) * 1e6)


def fingers_for(table, device: str, l_um: float, gm_id: float, basis: Basis = Basis(),
                vcm_drop_v: float | None = None) -> int:
    """Fingers a side that put the pair at a gm/ID at the table's corner, with its body effect."""
    corner = corner_of(table.corner)
    vcm = Pair("", device, l_um, 1, vcm_drop_v=vcm_drop_v).vcm_v(corner)
    out_cm = out_cm_v(basis, table.corner)
    vtail = 0.3
    for _ in range(SOLVE_STEPS):
        at = dict(l_um=l_um, vds_v=min(max(out_cm - vtail, 0.05), 1.2), vsb_v=clip_vsb(table, device, vtail))
        vgs = table.vgs_at(device, gm_id, **at)
        nxt = vcm - vgs
        if abs(nxt - vtail) < 1e-6:
            break
        vtail = nxt
    else:
        raise TableError(f"{device}: the tail node does not settle at gm/ID {gm_id}")
    id_w = table.lookup(device, "id_w", vgs_v=vgs, **at)
    return max(1, round(basis.tail_ua * 1e-6 / 2 / (id_w * kit.FINGER_W_UM)))


# (name, device, L um, gm/ID at the design corner or fingers a side, input drop: None is vdd/2)
S1_FINGERS = 26                        # lim_amp's S1 as generated (cells/s1_stage.spice)
CANDIDATES = (
    ("a: lvt L 0.5, gm/ID 22", "nfet_01v8_lvt", 0.5, 22.0, None),
    ("a: lvt L 0.5, gm/ID 25", "nfet_01v8_lvt", 0.5, 25.0, None),
    ("b: native L 0.5, gm/ID 22", "nfet_03v3_nvt", 0.5, 22.0, None),
    ("b: native L 0.9, 26 fingers (S1)", "nfet_03v3_nvt", 0.9, S1_FINGERS, None),
    ("c: lvt L 1, gm/ID 22, behind C_c", "nfet_01v8_lvt", 1.0, 22.0, AC_DROP_V),
)


def candidate_pairs(table, basis: Basis = Basis()) -> list[Pair]:
    """(a) a wide lvt pair in weak inversion, (b) native pairs at the ends of their L range, (c) the lvt
    pair that AC coupling would allow, at vdd - 0.3 V; fingers from a gm/ID at the table's corner
    (a float), or given (an int)."""
    found = []
    for name, device, l_um, size, drop in CANDIDATES:
        if isinstance(size, int):
            found.append(Pair(name, device, l_um, size, 0.0, drop))
        else:
            found.append(Pair(name, device, l_um, fingers_for(table, device, l_um, size, basis, drop), size, drop))
    return found


@dataclass(frozen=True)
class AcCoupled:
    """(c) C_c in series with each input, R_b from each gate to a bias at vdd - 0.3 V: hand figures."""
    f_c_hz: float
    c_c_pf: float
    r_b_gohm: float
    tau_ms: float
    settle_ms: float                   # SETTLE_TAU x tau, from a start with C_c uncharged
    mim_um2: float                     # both sides
    r_b_length_mm: float               # res_xhigh_po 0.35 um, a side
    r_b_um2: float                     # both sides, at RES_PITCH_UM
    lead_deg: float                    # the fixed lead at 150 kHz
    input_ff: float                    # S1's input capacitance that C_c divides against
    loss_db: float                     # C_c / (C_c + C_in)
    r_b_noise_uvrms: float             # both sides, 10 kHz..3 MHz


def ac_coupled(f_c_hz: float, c_c_pf: float, input_ff: float, temp_c: float = 27.0) -> AcCoupled:
    # f_c = 1 / (2 pi R_b C_c); R_b drawn as res_xhigh_po body at the kit's nominal sheet resistance
    c_f = c_c_pf * 1e-12
    r_b = 1 / (2 * math.pi * f_c_hz * c_f)
    length_um = stage.xhigh_po_length_um(r_b)
    f_lo, f_hi = NOISE_BAND_HZ
    # above f_c the gate sees R_b's 4kT R_b through C_c as 4kT R_b (f_c / f)^2: f_c^2 (1/f_lo - 1/f_hi) over the band
    noise_v2 = 2 * 4 * BOLTZMANN * (temp_c + KELVIN) * r_b * f_c_hz ** 2 * (1 / f_lo - 1 / f_hi)
    return AcCoupled(
        f_c_hz=f_c_hz, c_c_pf=c_c_pf, r_b_gohm=r_b / 1e9, tau_ms=r_b * c_f * 1e3,
        settle_ms=SETTLE_TAU * r_b * c_f * 1e3, mim_um2=2 * c_c_pf * 1e3 / MIM_FF_UM2,
        r_b_length_mm=length_um / 1e3, r_b_um2=2 * length_um * RES_PITCH_UM,
        lead_deg=math.degrees(math.atan(f_c_hz / F_SIGNAL_HZ)), input_ff=input_ff,
        loss_db=20 * math.log10(c_c_pf * 1e3 / (c_c_pf * 1e3 + input_ff)), r_b_noise_uvrms=math.sqrt(noise_v2) * 1e6)


def ac_coupled_window_hz() -> tuple[float, float]:
    """(the least f_c that settles in the start-up row's 10 ms, f_c a decade under the loop's least f_hp):
    5 tau <= 10 ms gives f_c >= 5 / (2 pi 10 ms); the loop's window starts at 70 Hz."""
    return SETTLE_TAU / (2 * math.pi * STARTUP_SETTLE_S), F_HP_LOOP_MIN_HZ / 10


def load_tables(corners=CORNERS, root: Path = Path("build/tables")) -> dict:
    """Each corner's table; a missing one, or one without the lvt or native device, raises TableError."""
    found = {name: tables.load(name, root) for name in corners}
    for table in found.values():
        for device in ("nfet_01v8_lvt", "nfet_03v3_nvt"):
            table.axes(device)
    return found


def figures(corners=CORNERS, root: Path = Path("build/tables"), basis: Basis = Basis()) -> dict:
    """{candidate name: {corner: PairFigures}}, fingers set at the design corner and held."""
    loaded = load_tables(tuple(dict.fromkeys((DESIGN_CORNER, *corners))), root)
    pairs = candidate_pairs(loaded[DESIGN_CORNER], basis)
    return {pair.name: {c: pair_figures(loaded[c], pair, c, basis) for c in corners} for pair in pairs}


def report(found: dict, basis: Basis = Basis()) -> str:
    lines = [f"S1 candidates: tail {basis.tail_fingers} x {basis.tail_finger_ua} uA = {basis.tail_ua:.3f} uA "
             f"({TAIL_DEVICE} L {basis.tail_l_um:g} um), R_L res_xhigh_po {basis.load_w_um:g} x {basis.load_l_um} um, "
             f"{basis.fb_ua} uA feedback tail on each output; fingers set at {DESIGN_CORNER}"]
    header = ("corner", "VCM V", "VGS mV", "tail mV", "VDsat mV", "allowed mV", "margin mV", "tail fingers",
              "pair VDS mV", "pair VDsat mV", "pair margin mV",
              "gm/ID", "gm uS", "gds uS", "A1 dB", "Cgg fF", "Cin fF", "white nV", "2qI nV", "1kHz nV",
              "pair uV", "S1 uV")
    for name, by_corner in found.items():
        pair = next(iter(by_corner.values())).pair
        lines += ["", f"{name}: {pair.device} L {pair.l_um:g} um, {pair.fingers} fingers of 1 um a side "
                      f"(gate area {pair.fingers * kit.FINGER_W_UM * pair.l_um:g} um2 a side)", " | ".join(header)]
        for corner, f in by_corner.items():
            needed = "none" if f.tail_fingers_needed is None else str(f.tail_fingers_needed)
            lines.append(" | ".join((
                corner, f"{f.vcm_v:.3f}", f"{f.vgs_v * 1e3:.0f}", f"{f.vtail_v * 1e3:.0f}",
                f"{f.tail_vdsat_v * 1e3:.0f}", f"{f.tail_vdsat_allowed_v * 1e3:.0f}", f"{f.headroom_v * 1e3:+.0f}",
                needed, f"{f.pair_vds_v * 1e3:.0f}", f"{f.pair_vdsat_v * 1e3:.0f}",
                f"{f.pair_margin_v * 1e3:+.0f}", f"{f.gm_id:.1f}", f"{f.gm_us:.1f}", f"{f.gds_us:.2f}", f"{f.gain_db:.2f}",
                f"{f.cgg_ff:.0f}", f"{f.input_ff:.0f}", f"{f.noise_white_nv:.2f}", f"{f.noise_2qi_nv:.2f}",
                f"{f.noise_1khz_nv:.1f}", f"{f.pair_uvrms:.1f}", f"{f.s1_uvrms:.1f}")))
    c_pair = found.get(CANDIDATES[-1][0], {}).get(DESIGN_CORNER)
    if c_pair is not None:
        least, most = ac_coupled_window_hz()
        lines += ["", f"c: AC coupling ahead of the pair above: f_c >= {least:.1f} Hz settles in 10 ms (5 tau), "
                      f"f_c <= {most:.1f} Hz keeps a decade under the loop's 70 Hz",
                  " | ".join(("f_c Hz", "C_c pF", "R_b GOhm", "tau ms", "5 tau ms", "MIM um2", "R_b mm a side",
                              "R_b um2", "lead deg", "loss dB", "R_b noise uV"))]
        for f_c_hz in (most, least):
            for c_c_pf in (2.0, 5.0):
                ac = ac_coupled(f_c_hz, c_c_pf, c_pair.input_ff)
                lines.append(" | ".join((
                    f"{ac.f_c_hz:.1f}", f"{ac.c_c_pf:g}", f"{ac.r_b_gohm:.2f}", f"{ac.tau_ms:.1f}",
                    f"{ac.settle_ms:.1f}", f"{ac.mim_um2:.0f}", f"{ac.r_b_length_mm:.0f}", f"{ac.r_b_um2:.0f}",
                    f"{ac.lead_deg:.4f}", f"{ac.loss_db:.3f}", f"{ac.r_b_noise_uvrms:.2f}")))
    return "\n".join(lines)


def main() -> None:
    print(report(figures()))


if __name__ == "__main__":
    main()
