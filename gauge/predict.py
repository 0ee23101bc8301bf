"""Predicted figures of a stage sizing at a corner, from the device tables and the kit's resistor model; the
chain's amplitude-to-phase curve from its figures."""

import math
from dataclasses import dataclass
from typing import TYPE_CHECKING

import numpy as np

from gauge import kit
from gauge.design import stage

if TYPE_CHECKING:                   # gauge.chain imports this module
    from gauge.chain import ChainFigures

PEAK_ITERATIONS = 50


@dataclass(frozen=True)
class StageFigures:
    gain: float             # V/V, differential, at 150 kHz (far below the pole)
    bw_mhz: float
    idd_ua: float
    vtail_mv: float
    gm_us: float            # one side
    gds_us: float
    load_ohm: float
    c_out_ff: float
    c_in_ff: float = 0.0        # one input's differential-mode load: Cgg + Cgd A (Miller)

    @property
    def gain_db(self) -> float:
        return 20 * math.log10(self.gain)


def stage_figures(sizing: stage.StageSizing, table, corner: kit.Corner, *, iref_ua: float,
                  bias_fingers: int, load_ff: float) -> StageFigures:
    """The stage in its bench: the tail mirrors iref from a diode of bias_fingers, inputs at
    vdd - out_drop, load_ff on each output."""
    device = sizing.tail_device
    w = sizing.finger_w_um
    vcm = corner.vdd - sizing.in_drop_v(corner.name)
    load_ohm = stage.xhigh_po_ohm(sizing.load_l_um, sizing.load_w_um, corner.res, corner.temp_c)

    # bias diode: VGS at its own current, VDS = VGS
    diode_id_w = iref_ua * 1e-6 / (bias_fingers * w)
    vgs_bias = 0.6
    for _ in range(PEAK_ITERATIONS):
        vgs_next = table.vgs_for(device, "id_w", diode_id_w, l_um=sizing.tail_l_um, vds_v=vgs_bias)
        if abs(vgs_next - vgs_bias) < 1e-6:
            break
        vgs_bias = vgs_next

    # tail and pair together: the tail's current depends on its VDS (the tail node),
    # the tail node is VCM less the pair's VGS at half that current and VSB = the tail node
    vtail = 0.3
    for _ in range(PEAK_ITERATIONS):
        tail_a = sizing.tail_fingers * w * table.lookup(device, "id_w", l_um=sizing.tail_l_um,
                                                         vds_v=vtail, vgs_v=vgs_bias)
        side_id_w = tail_a / 2 / (sizing.pair_fingers * w)
        out_cm = corner.vdd - tail_a / 2 * load_ohm
        vds_pair = out_cm - vtail
        vgs_pair = table.vgs_for(sizing.pair_device, "id_w", side_id_w, l_um=sizing.pair_l_um,
                                 vds_v=vds_pair, vsb_v=vtail)
        vtail_next = vcm - vgs_pair
        if abs(vtail_next - vtail) < 1e-6:
            break
        vtail = vtail_next
    else:
        raise kit.SizeError(f"{sizing.name}: the tail node did not settle at {corner.name}")

    at = dict(l_um=sizing.pair_l_um, vds_v=vds_pair, vsb_v=vtail, vgs_v=vgs_pair)
    gm = sizing.pair_fingers * table.lookup(sizing.pair_device, "gm", **at)
    gds = sizing.pair_fingers * table.lookup(sizing.pair_device, "gds", **at)
    cgd = sizing.pair_fingers * table.lookup(sizing.pair_device, "cgd", **at)
    # the gate's own capacitance from cgg, not cgs: the DC sweep's cgs and cgd are unreliable
    # in sign and size (design review, closing note), cgg is not
    cgg = sizing.pair_fingers * table.lookup(sizing.pair_device, "cgg", **at)

    # the gate overlaps, which the tables' intrinsic capacitances leave out (kit.OVERLAP_F_PER_M)
    overlap = kit.OVERLAP_F_PER_M[sizing.pair_device] * sizing.pair_fingers * w * 1e-6

    # A = gm (R_L || 1/gds); fp = 1 / (2 pi R_out C_out), C_out = C_L + Cgd and the gate-drain
    # overlap (the input is driven) + the load's end capacitance; no junctions, as in a netlist
    # with no drawn areas. An input takes Cgg, the gate-source overlap and the gate-drain part
    # times (1 + A) (Miller)
    r_out = 1 / (1 / load_ohm + gds)
    c_out = load_ff * 1e-15 + cgd + overlap + stage.xhigh_po_end_ff(sizing.load_l_um, sizing.load_w_um) * 1e-15
    return StageFigures(gain=gm * r_out, bw_mhz=1 / (2 * math.pi * r_out * c_out) / 1e6,
                        idd_ua=tail_a * 1e6, vtail_mv=vtail * 1e3, gm_us=gm * 1e6, gds_us=gds * 1e6,
                        load_ohm=load_ohm, c_out_ff=c_out * 1e15,
                        c_in_ff=(cgg + overlap + (cgd + overlap) * gm * r_out) * 1e15)


# --- the amplitude-to-phase curve (architecture, "The amplitude-to-phase study") -------------
#
# Each stage k is a static limiter into one pole: i_k = V_sw,k tanh(A_k v_(k-1) / V_sw,k), then
# tau_k dv_k/dt = i_k - v_k, tau_k = 1 / (2 pi fp_k). A slow ramp through the crossing is delayed
# by tau_k, a step by tau_k ln 2. The cascade is solved in its periodic steady state, exactly, by
# the discrete Fourier transform over one period (V_k(n f) = I_k(n f) / (1 + j n f / fp_k)), in
# place of several periods of a transient. The input is the signal alone: the 3 mV offset is taken
# as cancelled by the loop; what the loop leaves is offset_shift_deg's and residual_shift_deg's.

PHASE_SAMPLES = 2 ** 16             # points a period: 102 ps at 150 kHz, crossings by interpolation;
                                    # the tt curve moves under 1e-6 deg at 2 ** 18
PHASE_AMPLITUDES_MV = (3, 5, 10, 20, 30, 50, 100, 200, 300)
PHASE_F_HZ = 150e3
OFFSET_STEP = 1e-3                  # dV for the loop's incremental gain, a fraction of the amplitude
OFFSET_SOLVE_STEPS = 40


@dataclass(frozen=True)
class PhaseCurve:
    amplitudes_mv: tuple[float, ...]
    total_deg: tuple[float, ...]                 # output's rising crossing behind the input's
    stage_deg: tuple[tuple[float, ...], ...]     # per amplitude, S1..S4: crossing of v_k less v_(k-1)
    loop_lead_deg: tuple[float, ...]             # -atan(f_hp_eff / f), in total_deg
    f_hp_eff_hz: tuple[float, ...]               # f_hp G_ls(A) / G_ss

    @property
    def var_deg(self) -> float:
        return max(self.total_deg) - min(self.total_deg)


def _stages(figures: "ChainFigures") -> list[tuple[float, float, float]]:
    stages = list(zip(figures.stage_gains, figures.poles_mhz, figures.swings_v))
    if not stages or not len(figures.stage_gains) == len(figures.poles_mhz) == len(figures.swings_v):
        raise ValueError(f"{figures.corner}: the phase model needs a gain, a pole and a swing a stage, "
                         f"has {len(figures.stage_gains)}, {len(figures.poles_mhz)}, {len(figures.swings_v)}")
    if min(min(stage) for stage in stages) <= 0:
        raise ValueError(f"{figures.corner}: gains, poles and swings must be above zero")
    return stages


def _amplitude_v(amplitude_v: float) -> float:
    if not math.isfinite(amplitude_v) or amplitude_v <= 0:
        raise ValueError(f"amplitude {amplitude_v} V: must be above zero")
    return amplitude_v


def _cascade(figures: "ChainFigures", amplitude_v: float, offsets_v, f_hz: float) -> list[np.ndarray]:
    """v_0 (the input, -A cos(2 pi f t) + offset: its rising crossing at T/4) .. v_n over one period
    of PHASE_SAMPLES points, one row an offset."""
    if not f_hz > 0:
        raise ValueError(f"frequency {f_hz} Hz: must be above zero")
    phase = 2 * np.pi * np.arange(PHASE_SAMPLES) / PHASE_SAMPLES
    v = -amplitude_v * np.cos(phase)[None, :] + np.asarray(offsets_v, dtype=float)[:, None]
    harmonics_hz = f_hz * np.arange(PHASE_SAMPLES // 2 + 1)
    nodes = [v]
    for gain, pole_mhz, swing_v in _stages(figures):
        i = swing_v * np.tanh(gain * v / swing_v)
        v = np.fft.irfft(np.fft.rfft(i, axis=-1) / (1 + 1j * harmonics_hz / (pole_mhz * 1e6)),
                         n=PHASE_SAMPLES, axis=-1)
        nodes.append(v)
    return nodes


def _rising_crossing(v: np.ndarray, near: float) -> float:
    """The rising zero crossing nearest `near`, both as a fraction of the period (may leave 0..1)."""
    after = np.roll(v, -1)
    index = np.nonzero((v < 0) & (after >= 0))[0]
    if index.size == 0:
        raise ValueError("no rising zero crossing: the offset is larger than the signal")
    found = (index + v[index] / (v[index] - after[index])) / PHASE_SAMPLES
    wrapped = (found - near + 0.5) % 1.0 - 0.5
    return near + float(wrapped[np.argmin(np.abs(wrapped))])


def _edges_deg(nodes: list[np.ndarray], row: int) -> tuple[float, list[float]]:
    """The output's rising crossing behind the signal's (T/4), and per stage the crossing of v_k
    less that of v_(k-1), in degrees."""
    crossings = [0.25]
    for v in nodes:
        crossings.append(_rising_crossing(v[row], crossings[-1]))
    stage_deg = [360 * (later - earlier) for earlier, later in zip(crossings[1:-1], crossings[2:])]
    return 360 * (crossings[-1] - crossings[0]), stage_deg


def offset_gain(figures: "ChainFigures", amplitude_v: float, f_hz: float = PHASE_F_HZ) -> float:
    """G_ls: d(output average) / d(input offset) at an amplitude, by central difference."""
    step_v = OFFSET_STEP * _amplitude_v(amplitude_v)
    out = _cascade(figures, amplitude_v, (step_v, -step_v), f_hz)[-1].mean(axis=-1)
    return float(out[0] - out[1]) / (2 * step_v)


def phase_curve(figures: "ChainFigures", amplitudes_mv=PHASE_AMPLITUDES_MV, f_hz: float = PHASE_F_HZ) -> PhaseCurve:
    """The chain's phase against the input amplitude (peak, differential): the stages' delays from
    the cascade, plus the offset loop's lead -atan(f_hp_eff / f), f_hp_eff = f_hp G_ls(A) / G_ss:
    the loop's gain falls with the chain's incremental gain from an input offset to the output's
    average as the chain limits."""
    amplitudes_mv = tuple(float(a) for a in amplitudes_mv)
    if not amplitudes_mv:
        raise ValueError("no amplitudes")
    for amplitude_mv in amplitudes_mv:
        _amplitude_v(amplitude_mv * 1e-3)
    gain_ss = math.prod(figures.stage_gains)
    total, stages, lead, f_hp_eff = [], [], [], []
    for amplitude_mv in amplitudes_mv:
        amplitude_v = amplitude_mv * 1e-3
        step_v = OFFSET_STEP * amplitude_v
        nodes = _cascade(figures, amplitude_v, (0.0, step_v, -step_v), f_hz)
        delay_deg, stage_deg = _edges_deg(nodes, 0)
        average = nodes[-1][1:].mean(axis=-1)
        f_eff = figures.f_hp_hz * float(average[0] - average[1]) / (2 * step_v) / gain_ss
        lead_deg = -math.degrees(math.atan(f_eff / f_hz))
        total.append(delay_deg + lead_deg)
        stages.append(tuple(stage_deg))
        lead.append(lead_deg)
        f_hp_eff.append(f_eff)
    return PhaseCurve(amplitudes_mv, tuple(total), tuple(stages), tuple(lead), tuple(f_hp_eff))


def residual_shift_deg(vr_in_v: float, amplitude_v: float, figures: "ChainFigures", f_hz: float = PHASE_F_HZ) -> float:
    """The phase's change from a residual input-referred offset vr_in_v, through the cascade: about
    -asin(Vr / A) (a positive offset brings the rising edge earlier, the falling one later)."""
    nodes = _cascade(figures, _amplitude_v(amplitude_v), (0.0, vr_in_v), f_hz)
    return _edges_deg(nodes, 1)[0] - _edges_deg(nodes, 0)[0]


def offset_shift_deg(vo_out_v: float, amplitude_v: float, figures: "ChainFigures", f_hz: float = PHASE_F_HZ) -> float:
    """The phase's change from the integrator's offset referred to the output, vo_out_v: the loop
    holds the output's average at Vo, so the input offset Vr that gives that average (secant from
    Vo / G_ls) moves the edge as residual_shift_deg. About -90 Vo / V_sw,out deg once the output is
    limited (duty 1/2 + Vo / (2 V_sw,out)), -asin(Vo / (G_ss A)) while the chain is linear."""
    _stages(figures)
    _amplitude_v(amplitude_v)
    if abs(vo_out_v) >= figures.swings_v[-1]:
        raise ValueError(f"output offset {vo_out_v} V: beyond the output's swing {figures.swings_v[-1]:.3f} V")
    if vo_out_v == 0:
        return 0.0

    def average_v(vr_v: float) -> float:
        return float(_cascade(figures, amplitude_v, (vr_v,), f_hz)[-1].mean())

    vr = [0.0, vo_out_v / offset_gain(figures, amplitude_v, f_hz)]
    error = [-vo_out_v, average_v(vr[1]) - vo_out_v]
    for _ in range(OFFSET_SOLVE_STEPS):
        if abs(error[-1]) <= 1e-6 * abs(vo_out_v):
            return residual_shift_deg(vr[-1], amplitude_v, figures, f_hz)
        slope = (error[-1] - error[-2]) / (vr[-1] - vr[-2])
        vr.append(vr[-1] - error[-1] / slope)
        error.append(average_v(vr[-1]) - vo_out_v)
    raise ValueError(f"output offset {vo_out_v} V at {amplitude_v} V: no input offset found")
