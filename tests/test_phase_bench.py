"""phase_bench's waveform measures, edge windows and search steps, on synthetic records (no simulator)."""

import math
from pathlib import Path

import numpy as np
import pytest

from gauge import phase_bench as pb
from gauge.phase_bench import BenchError

T = pb.PERIOD_S
DT_COARSE = T / 40


def sine_record(phase_rad, periods=3, offset_dt=0.37):
    t = np.arange(0, periods * T, DT_COARSE) + offset_dt * DT_COARSE
    return t, np.sin(2 * math.pi * t / T + phase_rad)


def delayed_cosine(delay_deg, periods=12, points_a_period=400):
    # input cos(2 pi t / T): rising zero crossings at (k + 3/4) T, falling at (k + 1/4) T
    t = np.arange(0, periods * T, T / points_a_period)
    return t, np.cos(2 * math.pi * (t / T - delay_deg / 360))


# ---------------------------------------------------------------- crossings

def test_crossings_cubic_within_1e4_period_and_better_than_linear():
    phase = 0.3
    t, v = sine_record(phase)
    exact = (np.arange(1, 4) - phase / (2 * math.pi)) * T
    cubic_err = np.max(np.abs(pb.crossings(t, v, True) - exact))
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    linear = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    linear_err = np.max(np.abs(linear - exact))
    assert cubic_err < 1e-4 * T
    assert cubic_err < linear_err / 10


def test_crossings_rising_and_falling_told_apart():
    phase = 0.3
    t, v = sine_record(phase)
    shift = phase / (2 * math.pi)
    assert pb.crossings(t, v, True) / T == pytest.approx(np.arange(1, 4) - shift, abs=1e-4)
    assert pb.crossings(t, v, False) / T == pytest.approx(np.arange(0, 3) + 0.5 - shift, abs=1e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_crossings_in_first_and_last_interval_found(rising):
    # samples at -0.4 dt .. 40.6 dt: zero crossings at 0 and T fall in the first and the last interval
    t = (np.arange(42) - 0.4) * DT_COARSE
    v = np.sin(2 * math.pi * t / T) * (1 if rising else -1)
    assert pb.crossings(t, v, rising) / T == pytest.approx([0.0, 1.0], abs=1e-4)


@pytest.mark.parametrize("record", ["nan_value", "nan_time", "unequal", "time_repeats", "time_falls"])
def test_crossings_garbled_record_raises(record):
    t, v = sine_record(0.3)
    if record == "nan_value":
        v[10] = np.nan
    elif record == "nan_time":
        t[10] = np.nan
    elif record == "unequal":
        v = v[:-1]
    elif record == "time_repeats":
        t[10] = t[9]
    else:
        t[10], t[11] = t[11], t[10]
    with pytest.raises(BenchError):
        pb.crossings(t, v, True)


# ---------------------------------------------------------------- edge_phases_deg

@pytest.mark.parametrize("rising", [True, False])
def test_edge_phases_of_one_degree_delay(rising):
    t, v = delayed_cosine(1.000)
    assert pb.edge_phases_deg(t, v, rising, range(1, 11)) == pytest.approx(np.full(10, 1.000), abs=1e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_phases_period_without_crossing_raises(rising):
    t, v = delayed_cosine(1.000)
    v[(t >= 5 * T) & (t < 6 * T)] = 1.0         # no edge at 5.25 T nor 5.75 T
    with pytest.raises(BenchError):
        pb.edge_phases_deg(t, v, rising, range(1, 11))


@pytest.mark.parametrize("rising", [True, False])
def test_edge_phases_two_crossings_near_input_raises(rising):
    t, v = delayed_cosine(1.000)
    # a dip at 3.90..3.92 T: a second rising edge 0.17 T after 3.75 T, a second falling one 0.35 T before 4.25 T
    v[(t > 3.90 * T) & (t < 3.92 * T)] = -0.5
    with pytest.raises(BenchError):
        pb.edge_phases_deg(t, v, rising, range(1, 11))


# ---------------------------------------------------------------- drift_deg, spread_deg

def test_drift_needs_ten_phases():
    with pytest.raises(BenchError):
        pb.drift_deg(np.zeros(9))
    assert pb.drift_deg(np.zeros(10)) == 0.0


def test_drift_first_five_against_last_five_either_sign():
    rising = np.linspace(1.0, 1.9, 10)          # means 1.2 and 1.7
    assert pb.drift_deg(rising) == pytest.approx(0.5, abs=1e-12)
    assert pb.drift_deg(rising[::-1]) == pytest.approx(0.5, abs=1e-12)
    assert pb.drift_deg(-rising) == pytest.approx(0.5, abs=1e-12)


def test_drift_with_a_nan_raises():
    with pytest.raises(BenchError):
        pb.drift_deg([1.0, 1.0, float("nan")] + [1.0] * 7)


def test_spread_in_both_orders():
    assert pb.spread_deg([1, 3, 2]) == 2.0
    assert pb.spread_deg([3, 1, 2]) == 2.0
    assert pb.spread_deg(x for x in (2.5, 0.5)) == 2.0
    with pytest.raises(BenchError):
        pb.spread_deg([])


@pytest.mark.parametrize("values", [[float("nan"), 1, 3], [1, float("nan"), 3], [1, 3, float("nan")]])
def test_spread_with_a_nan_raises(values):
    with pytest.raises(BenchError):
        pb.spread_deg(values)


# ---------------------------------------------------------------- value_at

def test_value_at_interpolates_and_allows_simulator_rounding():
    t = np.array([0.0, 1e-6, 2e-6])
    v = np.array([0.0, 1.0, 4.0])
    assert pb.value_at(t, v, 1.5e-6) == pytest.approx(2.5)
    assert pb.value_at(t, v, 2e-6 + 0.5e-12) == 4.0
    assert pb.value_at(t, v, -0.5e-12) == 0.0
    for when in (2e-6 + 2e-12, -2e-12):
        with pytest.raises(BenchError):
            pb.value_at(t, v, when)


def test_value_at_nan_time_raises():
    with pytest.raises(BenchError):
        pb.value_at(np.array([0.0, 1e-6]), np.array([0.0, 1.0]), float("nan"))


# ---------------------------------------------------------------- residual_deg

@pytest.mark.parametrize("g", [2e-6, -2e-6])
@pytest.mark.parametrize("g_slope", [1e-3, -1e-3])
@pytest.mark.parametrize("phase_slope", [800.0, -800.0])
def test_residual_any_signs(g, g_slope, phase_slope):
    assert pb.residual_deg(g, g_slope, phase_slope) == pytest.approx(1.6, rel=1e-12)


def test_residual_around_row_bound():
    # |1e-8 / -1e-3| = 10 uV of x0; 10 uV at 999 and 1001 deg/V
    under, over = pb.residual_deg(1e-8, -1e-3, -999.0), pb.residual_deg(1e-8, -1e-3, -1001.0)
    assert under == pytest.approx(0.00999, rel=1e-12) and under < 0.01
    assert over == pytest.approx(0.01001, rel=1e-12) and over > 0.01


@pytest.mark.parametrize("g, g_slope, phase_slope", [
    (1e-6, 0.0, -800.0), (1e-6, float("nan"), -800.0), (float("nan"), -1e-3, -800.0),
    (1e-6, -1e-3, float("nan"))])
def test_residual_undefined_input_raises(g, g_slope, phase_slope):
    with pytest.raises(BenchError):
        pb.residual_deg(g, g_slope, phase_slope)


# ---------------------------------------------------------------- breakpoints, windows_hold

DELAY_S = {"rise": 40e-9, "fall": -20e-9}


def window(k, kind, delay_s=DELAY_S):
    t_in = (k + (0.75 if kind == "rise" else 0.25)) * T
    d = delay_s[kind]
    return t_in + min(0.0, d) - pb.WINDOW_BEFORE_S, t_in + max(0.0, d) + pb.WINDOW_AFTER_S


def test_breakpoints_cover_each_window_inside_the_run():
    step_s = 3e-9
    tstop_s = 2.75 * T + 20e-9                  # the last rising window is cut by the run's end
    points = np.array(pb.breakpoints(tstop_s, DELAY_S, step_s))
    assert np.all((points > 0) & (points < tstop_s))
    assert points.max() > tstop_s - step_s
    for k in range(3):
        for kind in ("fall", "rise"):
            lo, hi = window(k, kind)
            if hi > tstop_s:
                continue
            inside = points[(points >= lo - 1e-12) & (points <= hi + step_s / 2)]
            assert inside[0] == pytest.approx(lo, abs=1e-12)
            assert inside[-1] >= hi - step_s / 2
            assert np.diff(inside) == pytest.approx(np.full(len(inside) - 1, step_s), abs=1e-12)


@pytest.mark.parametrize("kind", ["rise", "fall"])
def test_windows_hold_margin_at_both_ends(kind):
    lo, hi = window(2, kind)
    margin, nudge = pb.WINDOW_MARGIN_S, 10e-12
    pb.windows_hold(np.array([lo + margin + nudge, hi - margin - nudge]), kind, DELAY_S)
    for t_out in (hi - 1e-9, hi - margin + nudge, lo + margin - nudge, lo + 1e-9):
        with pytest.raises(BenchError):
            pb.windows_hold(np.array([t_out]), kind, DELAY_S)


# ---------------------------------------------------------------- the move to the fitted steady state

def test_moved_start_takes_the_distance_from_the_last_period():
    # the run ended 3 uV above its last period's start; the fit puts the steady state 1 mV above that start
    assert pb.moved_start(0.500003, 0.5, 0.501) == pytest.approx(0.501003)
    assert pb.moved_start(0.500003, 0.5, 0.499) == pytest.approx(0.499003)


def test_moved_start_clamped_both_ways():
    limit = pb.FIRST_STEP_LIMIT_V
    assert pb.moved_start(0.5, 0.5, 0.5 + 0.99 * limit) == pytest.approx(0.5 + 0.99 * limit)
    assert pb.moved_start(0.5, 0.5, 0.5 + 1.01 * limit) == pytest.approx(0.5 + limit)
    assert pb.moved_start(0.5, 0.5, 0.5 - 1.01 * limit) == pytest.approx(0.5 - limit)
    with pytest.raises(BenchError):
        pb.moved_start(0.5, 0.5, float("nan"))


# ---- the amplitude step's measures

def test_recovered_after_needs_every_later_period_within():
    bound = pb.RECOVER_DEG
    assert pb.recovered_after([0.5, 0.02, 0.009, 0.011, 0.005, 0.001], bound) == 4
    assert pb.recovered_after([0.5, 0.009, 0.0099], bound) == 1
    assert pb.recovered_after([0.009, 0.5], bound) is None
    assert pb.recovered_after([math.inf, 0.001], bound) == 1
    assert pb.recovered_after([-0.0101, 0.0099], bound) == 1


def test_periods_to_settle_from_the_decay_a_period():
    # 0.1 deg decaying by 0.998 a period reaches 0.01 deg after ln(10) / -ln(0.998) periods
    assert pb.periods_to_settle(0.1, -0.002, 0.01) == pytest.approx(math.log(10) / -math.log(0.998))
    assert pb.periods_to_settle(-0.1, -0.002, 0.01) == pytest.approx(math.log(10) / -math.log(0.998))
    assert pb.periods_to_settle(0.0099, -0.002, 0.01) == 0.0
    for slope in (0.0, 0.001, -1.0, math.nan):
        with pytest.raises(pb.BenchError):
            pb.periods_to_settle(0.1, slope, 0.01)


def test_period_errors_mark_a_period_without_an_edge():
    t = np.linspace(0, 4 * pb.PERIOD_S, 4001)
    delay_deg = 0.5
    v = np.cos(2 * np.pi * pb.F_HZ * t - np.radians(delay_deg))
    v[(t > 2 * pb.PERIOD_S) & (t < 3 * pb.PERIOD_S)] = 0.3        # period 2 stops toggling
    errors = pb.period_errors_deg(t, v, range(0, 4), steady_deg=0.4)
    assert errors[0] == pytest.approx(0.1, abs=1e-4)
    assert errors[1] == pytest.approx(0.1, abs=1e-4)
    assert math.isinf(errors[2])


def test_slopes_scale_as_one_over_the_amplitude():
    g3, p3 = pb.slopes_at(3.0)
    assert (g3, p3) == (pb.DEFAULT_SLOPE, pb.DEFAULT_PHASE_SLOPE_DEG_V)
    g300, p300 = pb.slopes_at(300.0)
    assert g300 == pytest.approx(g3 / 100) and p300 == pytest.approx(p3 / 100)
    # so the residual of a given g is the same at every amplitude
    assert pb.residual_deg(1e-7, g300, p300) == pytest.approx(pb.residual_deg(1e-7, g3, p3))
    for bad in (0.0, -3.0, float("nan")):
        with pytest.raises(BenchError):
            pb.slopes_at(bad)


def test_edges_resolved_only_judges_runs_with_windows():
    # edges 3 deg (56 ns) late; a window spans the input's crossing -10 ns to the expected edge +30 ns
    t, v = delayed_cosine(3.0)
    wave = pb.Wave(t, v, np.zeros_like(t), {})
    near = {"rise": 3.0 / 360 * T, "fall": 3.0 / 360 * T}
    far = {"rise": 0.0, "fall": 0.0}                          # windows to +30 ns: the edges lie after them
    with_windows = pb.Setting(None, None, 1.2, None)
    assert pb.edges_resolved(with_windows, wave, near)
    assert not pb.edges_resolved(with_windows, wave, far)
    without = pb.Setting(None, None, 1.2, None, breakpoint_step_s=None)
    assert pb.edges_resolved(without, wave, far)


# ---- a transient off the rails is run again with other gmin steps

class FakeRuns:
    """Stands in for ngspice: each call returns the next record, or raises the next error."""

    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.decks = []

    def run_deck(self, setting, name, deck, tolerate=()):
        self.decks.append(deck)
        outcome = self.outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        self.data = outcome
        return type("Result", (), {"folder": Path(".")})()

    def read_wrdata(self, path, columns):
        return self.data


# the schematic's names (find_nodes on cells/lim_amp.spice); tests/test_extracted_names.py reads them from netlists
SCHEMATIC_NODES = pb.Nodes(x="xdut.xloop.x", spd="xdut.xloop.spd", snd="xdut.xloop.snd", vbn="xdut.vbn",
                           vbl="xdut.vbl", pg="xdut.pg", o1p="xdut.o1p", o1n="xdut.o1n",
                           loop=("xdut.xloop.snd", "xdut.xloop.spd", "xdut.xloop.x"), flat=False)


def record(peak_v, periods=1):
    t = np.linspace(0, periods * T, 101)
    return np.column_stack([t, peak_v * np.cos(2 * math.pi * t / T), np.zeros_like(t)])


@pytest.mark.parametrize("first", [record(1.0e3), BenchError("Timestep too small")])
def test_transient_off_the_rails_runs_again(monkeypatch, first):
    fake = FakeRuns([first, record(0.4)])
    monkeypatch.setattr(pb, "run_deck", fake.run_deck)
    monkeypatch.setattr(pb.spice, "read_wrdata", fake.read_wrdata)
    setting = pb.Setting(Path("h.spice"), Path("c.spice"), 1.2, Path("."), nodes=SCHEMATIC_NODES)
    wave = pb.transient(setting, "t", amp_v=3e-3, x0=0.5, slow={}, periods=1, delay_s=DELAY_S)
    assert np.max(wave.vd) == pytest.approx(0.4)
    assert "gminfactor=3" in fake.decks[1] and "gminfactor=3" not in fake.decks[0]


def test_transient_just_over_the_rails_on_every_try_fails(monkeypatch):
    over = 1.2 + pb.RAIL_MARGIN_V + 1e-3
    fake = FakeRuns([record(over)] * len(pb.RETRY_OPTIONS))
    monkeypatch.setattr(pb, "run_deck", fake.run_deck)
    monkeypatch.setattr(pb.spice, "read_wrdata", fake.read_wrdata)
    setting = pb.Setting(Path("h.spice"), Path("c.spice"), 1.2, Path("."), nodes=SCHEMATIC_NODES)
    with pytest.raises(BenchError, match="no run on the rails"):
        pb.transient(setting, "t", amp_v=3e-3, x0=0.5, slow={}, periods=1, delay_s=DELAY_S)
    # just inside the margin is taken at once
    inside = 1.2 + pb.RAIL_MARGIN_V - 1e-3
    fake = FakeRuns([record(inside)])
    monkeypatch.setattr(pb, "run_deck", fake.run_deck)
    monkeypatch.setattr(pb.spice, "read_wrdata", fake.read_wrdata)
    assert np.max(pb.transient(setting, "t", amp_v=3e-3, x0=0.5, slow={}, periods=1, delay_s=DELAY_S).vd) \
        == pytest.approx(inside)
