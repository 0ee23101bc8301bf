"""The hand model of lim_amp's amplitude-to-phase curve (gauge.predict.phase_curve) against its closed-form limits."""

import dataclasses
import math

import pytest

from gauge import predict
from gauge.chain import ChainFigures

F_HZ = 150e3


def chain_figures(gains=(4.3, 4.3, 4.3, 4.1), poles_mhz=(90.0, 26.0, 26.0, 43.0),
                  swings_v=(0.56, 0.41, 0.41, 0.39), f_hp_hz=160.0) -> ChainFigures:
    """Made-up figures of the size of lim_amp's at tt."""
    return ChainFigures(corner="made_up", gain_db=20 * math.log10(math.prod(gains)), bw_mhz=15.0, idd_ua=28.0,
                        f_hp_hz=f_hp_hz, noise_uvrms=39.0, iref_ua=2.9, stage_gains=gains, s1_out_ohm=35e3,
                        poles_mhz=poles_mhz, branches_ua={}, swings_v=swings_v)


def tau_deg(pole_mhz: float) -> float:
    """A delay of tau = 1 / (2 pi fp) as phase at F_HZ."""
    return 360 * F_HZ / (2 * math.pi * pole_mhz * 1e6)


def test_slow_stage_delays_by_tau():
    # 0.1 mV into a gain of 10 and a 0.4 V limit: linear, and 150 kHz is 1/33 of the pole
    one = chain_figures(gains=(10.0,), poles_mhz=(5.0,), swings_v=(0.4,))
    curve = predict.phase_curve(one, amplitudes_mv=(0.1,))
    assert curve.stage_deg[0][0] == pytest.approx(tau_deg(5.0), rel=0.005)


def test_stage_driven_into_limiting_by_a_fast_edge_delays_by_tau_ln2():
    # 1 V into a gain of 1e4: the limiter's output switches in femtoseconds, a step to the pole
    one = chain_figures(gains=(1e4,), poles_mhz=(5.0,), swings_v=(0.4,))
    curve = predict.phase_curve(one, amplitudes_mv=(1000.0,))
    assert curve.stage_deg[0][0] == pytest.approx(tau_deg(5.0) * math.log(2), rel=0.03)


def test_loop_lead_is_the_high_pass_at_small_amplitude():
    # 1 uV: the chain's output 0.3 mV, far below its limits, so G_ls = G_ss and f_hp_eff = f_hp
    figures = chain_figures()
    curve = predict.phase_curve(figures, amplitudes_mv=(1e-3,))
    assert curve.f_hp_eff_hz[0] == pytest.approx(figures.f_hp_hz, rel=1e-3)
    assert curve.loop_lead_deg[0] == pytest.approx(-math.degrees(math.atan(figures.f_hp_hz / F_HZ)), rel=1e-3)
    assert curve.total_deg[0] == pytest.approx(sum(curve.stage_deg[0]) + curve.loop_lead_deg[0], abs=1e-12)


def test_loop_lead_falls_as_the_chain_limits():
    curve = predict.phase_curve(chain_figures(), amplitudes_mv=(1e-3, 3.0, 300.0))
    assert abs(curve.loop_lead_deg[0]) > abs(curve.loop_lead_deg[1]) > abs(curve.loop_lead_deg[2])


def test_offset_shift_linear_limit_is_asin():
    # 1 uV: linear; the loop's input-referred offset is Vo / G_ss
    figures = chain_figures()
    gain = math.prod(figures.stage_gains)
    vo_v, amplitude_v = 20e-6, 1e-6
    expected = -math.degrees(math.asin(vo_v / (gain * amplitude_v)))
    assert predict.offset_shift_deg(vo_v, amplitude_v, figures) == pytest.approx(expected, rel=1e-3)


def test_offset_shift_limited_limit_is_a_duty_cycle():
    # 300 mV: the output a square wave of +-V_sw,out; the average Vo moves each edge by 90 Vo / V_sw,out deg
    figures = chain_figures()
    vo_v = 4e-3
    expected = -90 * vo_v / figures.swings_v[-1]
    assert predict.offset_shift_deg(vo_v, 0.3, figures) == pytest.approx(expected, rel=0.01)
    assert predict.offset_shift_deg(-vo_v, 0.3, figures) == pytest.approx(-expected, rel=0.01)


def test_residual_offset_moves_the_edge_by_asin():
    figures = chain_figures()
    assert predict.residual_shift_deg(0.1e-3, 10e-3, figures) == pytest.approx(
        -math.degrees(math.asin(0.01)), rel=1e-3)


@pytest.mark.parametrize("amplitudes_mv", [(), (0.0,), (3.0, -5.0)])
def test_amplitudes_not_above_zero_are_refused(amplitudes_mv):
    with pytest.raises(ValueError):
        predict.phase_curve(chain_figures(), amplitudes_mv=amplitudes_mv)


def test_figures_without_swings_are_refused():
    with pytest.raises(ValueError):
        predict.phase_curve(dataclasses.replace(chain_figures(), swings_v=()), amplitudes_mv=(3.0,))


@pytest.mark.parametrize("total_deg", [(1.0, 1.3, 0.9, 1.1), (0.9, 1.1, 1.3, 1.0)])
def test_var_deg_is_max_less_min(total_deg):
    curve = predict.PhaseCurve(amplitudes_mv=(3.0, 10.0, 100.0, 300.0), total_deg=total_deg,
                               stage_deg=((0.0,),) * 4, loop_lead_deg=(0.0,) * 4, f_hp_eff_hz=(0.0,) * 4)
    assert curve.var_deg == pytest.approx(0.4)
