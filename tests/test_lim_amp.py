"""lim_amp sizing and predictions: kit ranges, the offset loop's budget and hand equations, the bias root, S1's choice and headroom, the chain's sums, the four netlists and the command line."""

import math
import subprocess
import sys
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from gauge import chain, cli, kit, netlist
from gauge.design import lim_amp, stage

ROOT = Path(__file__).parents[1]

# res_xhigh_po_0p35 by the kit's equations, written out here so that the tool's own copy is not
# checked against itself: R = 2000 (l - 0.0592) / weff + 2 x 188.2 / (weff + 1.41),
# weff = 0.35 - 0.056 - 0.0672 (0.69 - 0.35) = 0.271152 um, so the two heads are 223.894 Ohm
WEFF_UM = 0.271152
HEADS_OHM = 2 * 188.2 / (WEFF_UM + 1.41)


def xhigh_po_nom_ohm(l_um: float) -> float:
    return 2000.0 * (l_um - 0.0592) / WEFF_UM + HEADS_OHM


@pytest.fixture(scope="module")
def loaded():
    return stage.built_tables(*chain.CORNERS)


@pytest.fixture(scope="module")
def sizing(loaded):
    return lim_amp.lim_amp_sizing(loaded)


@pytest.fixture(scope="module")
def tt_figures(sizing, loaded):
    return chain.figures(sizing, loaded, "tt")


@pytest.fixture(scope="module")
def tt():
    return stage.corner_of("tt")


# --- kit ------------------------------------------------------------------------------------

def test_mim_side_range():
    kit.check_size("cap_mim_m3_1", 30.0, 30.0)
    kit.check_size("cap_mim_m3_1", 2.0, 2.0)
    for w_um in (30.01, 1.99):
        with pytest.raises(kit.SizeError, match=f"W = {w_um} um"):
            kit.check_size("cap_mim_m3_1", 30.0, w_um)
    with pytest.raises(kit.SizeError, match="L = 30.01 um"):
        kit.check_size("cap_mim_m3_1", 30.01, 30.0)


def test_mim_without_width_raises():
    with pytest.raises(kit.SizeError, match="W = None"):
        kit.check_size("cap_mim_m3_1", 30.0)


def test_resistor_length_just_past_500_um():
    kit.check_size("res_xhigh_po_0p35", 500.0, 0.35)
    with pytest.raises(kit.SizeError, match="L = 500.01 um"):
        kit.check_size("res_xhigh_po_0p35", 500.01, 0.35)


# --- the offset loop: area, divider, feedback pair, integrator tail, f_hp ----------------------

def test_loop_area_either_side_of_its_budget(sizing):
    # four 30 x 30 um MIMs with 0.5 um round: 4 x 31 x 31 = 3844 um2; resistors at 1.4 um pitch:
    # (2 x 380 + 40 + 25) x 1.4 = 1155.0 um2 -> 4999.0 um2; R_deg 26.5 um: 1157.1 -> 5001.1 um2
    under = replace(sizing.loop, cap_mim_w_um=30.0, cap_mim_l_um=30.0, cap_mim_m=4,
                    sense_ra_l_um=380.0, sense_rb_l_um=40.0, fb_rdeg_l_um=25.0)
    assert under.area_um2() == pytest.approx(4999.0)
    under.check()
    over = replace(under, fb_rdeg_l_um=26.5)
    assert over.area_um2() == pytest.approx(5001.1)
    with pytest.raises(kit.SizeError, match="5001 um2 over the loop's budget of 5000 um2"):
        over.check()


def test_cascode_replica_carries_the_mirrors_current(sizing):
    # a unit copy of a cascode-bias diode carries a VBL unit over casc_bias_units; the mirror carries a
    # VBL unit over 2 int_tail_units: 2 x 10 / 4 = 5 series units
    loop = replace(sizing.loop, int_tail_units=10, casc_bias_units=4)
    assert loop.casc_n_replica_units == 5
    assert replace(loop, int_tail_units=12, casc_bias_units=4).casc_n_replica_units == 6
    for tail, diode in ((10, 3), (1, 4)):
        with pytest.raises(kit.SizeError, match="no whole multiple"):
            replace(loop, int_tail_units=tail, casc_bias_units=diode).check()


def test_sized_loop_is_in_its_budget(sizing):
    assert sizing.loop.check().area_um2() <= lim_amp.LOOP_AREA_BUDGET_UM2


def test_divider_k_by_hand(sizing):
    # ra (380 um) = 2000 x 379.9408 / 0.271152 + 223.894 = 2802643.2 Ohm
    # rb (40 um)  = 2000 x  39.9408 / 0.271152 + 223.894 =  294824.7 Ohm
    # k = rb / (rb + 2 ra) = 294824.7 / 5900111.1 = 0.049969
    loop = replace(sizing.loop, sense_ra_l_um=380.0, sense_rb_l_um=40.0)
    ra, rb = xhigh_po_nom_ohm(380.0), xhigh_po_nom_ohm(40.0)
    assert ra == pytest.approx(2802643.2, abs=0.1)
    assert rb == pytest.approx(294824.7, abs=0.1)
    assert loop.k == pytest.approx(rb / (rb + 2 * ra), rel=1e-9)
    assert loop.k == pytest.approx(0.049969, rel=1e-4)


def test_integrator_tail_by_hand(sizing):
    # as sized: 2.862 uA / (M3's 2 fingers x 24 stack units) = 59.625 nA into VBL's diode;
    # the tail, 10 units in series against the diode's 10 in parallel, takes 1/100: 0.59625 nA
    bias = replace(sizing.bias, pfet_fingers=2, vbl_stack_units=24, vbl_diode_units=10)
    loop = replace(sizing.loop, int_tail_units=10)
    assert lim_amp.integrator_tail_a(bias, loop, 2.862e-6) * 1e9 == pytest.approx(0.59625, rel=1e-9)
    # four unequal counts, so that a count in the wrong place shows: 1 uA / (3 x 5) / (7 x 2) = 4.7619 nA
    bias = replace(sizing.bias, pfet_fingers=3, vbl_stack_units=5, vbl_diode_units=7)
    loop = replace(sizing.loop, int_tail_units=2)
    assert lim_amp.integrator_tail_a(bias, loop, 1e-6) * 1e9 == pytest.approx(4.7619, rel=1e-4)


FB_FINGER_A = 1.431e-6          # one VBN finger at the tt reference, 2.862 uA / 2
FB_VSB_V = 0.4


def fb_loop(sizing, rdeg_l_um: float = 48.3) -> lim_amp.LoopSizing:
    return replace(sizing.loop, fb_device="nfet_03v3_nvt", fb_l_um=0.9, fb_fingers=1, fb_tail_units=1,
                   fb_rdeg_l_um=rdeg_l_um)


def test_feedback_gm_by_hand(loaded, sizing, tt):
    # a pair with R_deg between the sources and a tail each side: with g' = gm + gmb + gds,
    # i_R = (gm / g') v / (R_deg + 2 / g') and I_a - I_b = 2 i_R
    table = loaded["tt"]
    at = dict(l_um=0.9, vds_v=0.4, vsb_v=FB_VSB_V)
    vgs = table.vgs_for("nfet_03v3_nvt", "id_w", FB_FINGER_A / kit.FINGER_W_UM, **at)
    gm, gmb, gds = (table.lookup("nfet_03v3_nvt", q, vgs_v=vgs, **at) for q in ("gm", "gmbs", "gds"))
    g_source = gm + gmb + gds
    r_deg = xhigh_po_nom_ohm(48.3)
    # in uS, so that pytest's absolute floor of 1e-12 plays no part
    found_us = lim_amp.fb_gm_diff(table, fb_loop(sizing), tt, FB_FINGER_A, FB_VSB_V) * 1e6
    assert found_us == pytest.approx(2 * (gm / g_source) / (r_deg + 2 / g_source) * 1e6, rel=1e-9)
    # by hand from the tt table: gm 21.51 uS, gmb 3.49 uS, gds 1.36 uS -> g' 26.37 uS, 2 / g' 75.84 kOhm;
    # R_deg = 2000 x 48.2408 / 0.271152 + 223.9 = 356045 Ohm; G = 2 x 0.8158 / 431.88 kOhm = 3.778 uS
    assert found_us == pytest.approx(3.778, rel=0.01)


@pytest.mark.parametrize("rdeg_l_um", [(20.0, 100.0), (100.0, 20.0)], ids=["short_first", "long_first"])
def test_longer_degeneration_gives_less_gm(loaded, sizing, tt, rdeg_l_um):
    first, second = (lim_amp.fb_gm_diff(loaded["tt"], fb_loop(sizing, l_um), tt, FB_FINGER_A, FB_VSB_V)
                     for l_um in rdeg_l_um)
    shorter_first = rdeg_l_um[0] < rdeg_l_um[1]
    assert (first > second) == shorter_first
    assert first != second


def f_hp_tt_hz(loaded, sizing, tt_figures, tt, loop) -> float:
    return lim_amp.f_hp_hz(loaded["tt"], loop, tt, s1_out_ohm=tt_figures.s1_out_ohm,
                           gain_234=math.prod(tt_figures.stage_gains[1:]),
                           iref_a=tt_figures.iref_ua * 1e-6, bias=sizing.bias)


def test_f_hp_corners_centred_in_the_window(loaded, sizing):
    # the corners' predicted f_hp sit with their geometric middle on the window's, within the
    # centring's 1 %, and the sizing records the tt target that put them there
    spread = [chain.figures(sizing, loaded, corner).f_hp_hz for corner in chain.CORNERS]
    low_hz, high_hz = lim_amp.F_HP_WINDOW_HZ
    assert math.sqrt(min(spread) * max(spread)) == pytest.approx(math.sqrt(low_hz * high_hz), rel=0.01)
    assert low_hz < min(spread) and max(spread) < high_hz
    tt_hz = chain.figures(sizing, loaded, "tt").f_hp_hz
    assert tt_hz == pytest.approx(sizing.loop.f_hp_target_hz, rel=0.01)


def test_f_hp_halves_with_twice_the_capacitance(loaded, sizing, tt_figures, tt):
    loop = sizing.loop
    base_hz = f_hp_tt_hz(loaded, sizing, tt_figures, tt, loop)
    twice_c_hz = f_hp_tt_hz(loaded, sizing, tt_figures, tt, replace(loop, cap_mim_m=2 * loop.cap_mim_m))
    assert twice_c_hz == pytest.approx(base_hz / 2, rel=0.01)


def test_f_hp_doubles_with_twice_k(loaded, sizing, tt_figures, tt):
    # rb' / (rb' + 2 ra) = 2 k  ->  rb' = 4 k ra / (1 - 2 k)
    loop = sizing.loop
    ra_ohm = stage.xhigh_po_ohm(loop.sense_ra_l_um, loop.res_w_um)
    rb_ohm = 4 * loop.k * ra_ohm / (1 - 2 * loop.k)
    twice_k = replace(loop, sense_rb_l_um=stage.xhigh_po_length_for_um(rb_ohm, loop.res_w_um))
    assert twice_k.k == pytest.approx(2 * loop.k, rel=1e-6)
    base_hz = f_hp_tt_hz(loaded, sizing, tt_figures, tt, loop)
    assert f_hp_tt_hz(loaded, sizing, tt_figures, tt, twice_k) == pytest.approx(2 * base_hz, rel=0.01)


# the kit's cap_mim_m3_1: C = ca (w + dw)(l + dw), and both ca and dw move with the cap corner
# (corner_factor 1): ca 2.0 / 2.23 / 1.78 fF/um2, dw 0.15 / 0.245 / 0.055 um at nom / high / low;
# three 30 x 30 um: 5454.1 / 6119.7 / 4823.6 fF, as ngspice gives for them in an ac run at 1 MHz
# on the kit's models at tt / ss_hot / ff_cold
@pytest.mark.parametrize("cap, ca_ff_um2, dw_um", [("nom", 2.0, 0.15), ("high", 2.23, 0.245), ("low", 1.78, 0.055)],
                         ids=["nom", "high", "low"])
def test_mim_capacitance_at_the_cap_corners(sizing, cap, ca_ff_um2, dw_um):
    loop = replace(sizing.loop, cap_mim_w_um=30.0, cap_mim_l_um=30.0, cap_mim_m=3)
    kit_ff = 3 * ca_ff_um2 * (30.0 + dw_um) ** 2
    assert lim_amp.loop_cap_f(loop, cap) * 1e15 == pytest.approx(kit_ff, rel=1e-3)


# --- the bias -------------------------------------------------------------------------------

def test_reference_gives_its_design_current_at_tt(loaded, sizing, tt):
    assert lim_amp.reference_ua(loaded["tt"], sizing.bias, tt) == pytest.approx(sizing.bias.iref_ua, rel=0.01)


def test_ten_times_the_reference_resistor_has_no_root(loaded, sizing, tt):
    # R 10x moves the root under the search's 0.2 uA: beta_error is already negative there
    long_rs = replace(sizing.bias, rs_l_um=10 * sizing.bias.rs_l_um)
    r_ohm = stage.xhigh_po_ohm(long_rs.rs_l_um, long_rs.res_w_um)
    assert lim_amp.beta_error(loaded["tt"], long_rs, tt, 0.2e-6, r_ohm) < 0
    with pytest.raises(kit.SizeError, match=r"no reference current between 0\.2 and [0-9.]+ uA at tt"):
        lim_amp.reference_ua(loaded["tt"], long_rs, tt)


def test_beta_error_changes_sign_across_the_root(loaded, sizing, tt):
    bias = sizing.bias
    root_a = lim_amp.reference_ua(loaded["tt"], bias, tt) * 1e-6
    r_ohm = stage.xhigh_po_ohm(bias.rs_l_um, bias.res_w_um)
    below = lim_amp.beta_error(loaded["tt"], bias, tt, 0.95 * root_a, r_ohm)
    above = lim_amp.beta_error(loaded["tt"], bias, tt, 1.05 * root_a, r_ohm)
    assert below > 0 > above


# --- S1 -------------------------------------------------------------------------------------

def test_s1_meets_the_noise_goal(loaded, sizing, tt):
    s1 = sizing.s1
    tail_a = s1.tail_fingers * sizing.bias.finger_ua * 1e-6
    noise_uvrms = lim_amp.s1_noise_uvrms(loaded["tt"], s1, tt, tail_a,
                                         lim_amp.next_stage_noise_v2(loaded["tt"], sizing.stage))
    assert noise_uvrms <= lim_amp.NOISE_GOAL_UVRMS == 40.0
    assert s1.noise_uvrms == pytest.approx(noise_uvrms, abs=0.01)


def test_s1_takes_the_least_tail(loaded, sizing, monkeypatch):
    # with the search stopped one finger short, no tail meets the goal
    fewer = sizing.s1.tail_fingers - 1
    monkeypatch.setattr(lim_amp, "S1_TAIL_FINGERS_MAX", fewer)
    with pytest.raises(kit.SizeError, match=f"no tail up to {fewer} fingers meets 40.0 uVrms"):
        lim_amp.size_s1(loaded, sizing.stage, sizing.bias.finger_ua)


@pytest.mark.parametrize("corner_name", stage.HEADROOM_CORNERS)
def test_s1_headroom(loaded, sizing, corner_name):
    s1 = sizing.s1
    tail_a = s1.tail_fingers * sizing.bias.finger_ua * 1e-6
    room_mv = lim_amp.s1_headroom_mv(loaded[corner_name], s1, stage.corner_of(corner_name), tail_a)
    assert room_mv > 0
    assert room_mv >= s1.headroom_mv - 0.1
    # design review R3: an lvt pair at L 0.5 um in the same sizing leaves the tail no room
    lvt = replace(s1, pair_device="nfet_01v8_lvt", pair_l_um=0.5)
    assert lim_amp.s1_headroom_mv(loaded[corner_name], lvt, stage.corner_of(corner_name), tail_a) < 0


# --- the chain ------------------------------------------------------------------------------

def test_chain_gain_is_the_sum_of_the_stages(tt_figures):
    # e.g. S1 13.34 dB + S2 12.75 + S3 12.75 + S4 12.35 = 51.17 dB
    assert len(tt_figures.stage_gains) == 4
    hand_db = sum(20 * math.log10(gain) for gain in tt_figures.stage_gains)
    assert tt_figures.gain_db == pytest.approx(hand_db, abs=1e-9)


def test_chain_current_is_the_sum_of_its_branches(tt_figures):
    assert tt_figures.idd_ua == pytest.approx(sum(tt_figures.branches_ua.values()), rel=1e-12)
    assert all(ua > 0 for ua in tt_figures.branches_ua.values())


def test_chain_figures_without_the_corner_table(sizing, loaded):
    with pytest.raises(KeyError, match="fs"):
        chain.figures(sizing, {"tt": loaded["tt"]}, "fs")


# --- bandwidth of real poles ----------------------------------------------------------------

def test_one_pole_is_its_own_bandwidth():
    assert chain.bandwidth_mhz((30.0,)) == pytest.approx(30.0, rel=1e-6)


def test_four_equal_poles():
    # (1 + x^2)^-4 = 1/2  ->  x = sqrt(2^(1/4) - 1) = 0.435
    assert chain.bandwidth_mhz((20.0,) * 4) == pytest.approx(0.435 * 20.0, rel=0.005)


def test_pole_order_does_not_matter():
    one_order = chain.bandwidth_mhz((115.7, 30.8, 30.8, 58.9))
    other_order = chain.bandwidth_mhz((30.8, 58.9, 115.7, 30.8))
    assert one_order == pytest.approx(other_order, rel=1e-9)
    assert one_order < 30.8


@pytest.mark.parametrize("poles_mhz", [(), (0.0,), (30.0, 0.0), (-10.0,)],
                         ids=["none", "zero", "zero_among", "negative"])
def test_no_pole_or_a_zero_pole_raises(poles_mhz):
    with pytest.raises(kit.SizeError):
        chain.bandwidth_mhz(poles_mhz)


# --- netlists -------------------------------------------------------------------------------

CELL_PORTS = {
    "s1_stage": "VDD VSS INP INN OUTP OUTN VBN",
    "offset_loop": "VDD VSS SP SN FP FN VBN VBL",
    "lim_bias": "VDD VSS VBN VBL PG",
    "lim_amp": "VDD VSS INP INN OUTP OUTN",
}


@pytest.fixture(scope="module")
def rendered(sizing):
    parts = {"s1_stage": sizing.s1, "offset_loop": sizing.loop, "lim_bias": sizing.bias, "lim_amp": sizing,
             "lim_stage": sizing.stage}
    return {cell: netlist.render(cli.CELLS[cell][1], part, f"gauge netlist {cell}") for cell, part in parts.items()}


def ports_of(text: str) -> list[str]:
    subckt = [line.split() for line in text.splitlines() if line.startswith(".subckt ")]
    assert len(subckt) == 1
    return subckt[0][2:]


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_first_line_names_the_command(rendered, cell):
    first = rendered[cell].splitlines()[0]
    assert first.startswith(f"* {cell}:") and f"`gauge netlist {cell}`" in first


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_ports_in_order(rendered, cell):
    assert f".subckt {cell} {CELL_PORTS[cell]}" in rendered[cell].splitlines()
    assert ports_of(rendered[cell]) == CELL_PORTS[cell].split()


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_every_device_is_a_subcircuit_instance(rendered, cell):
    # no r, c, l, v, i, e, g, b, f, h element in a cell: each device line is a kit cell or a subcircuit
    devices = [line for line in rendered[cell].splitlines() if line.strip() and not line.startswith(("*", "."))]
    assert devices
    assert [line for line in devices if not line.startswith("x")] == []


def test_lim_amp_instantiates_its_blocks(rendered):
    instances = [line.split() for line in rendered["lim_amp"].splitlines() if line.startswith("x")]
    assert Counter(words[-1] for words in instances) == {
        "s1_stage": 1, "lim_stage": 3, "offset_loop": 1, "lim_bias": 1}
    # each instance gives as many nets as its subcircuit has ports
    for words in instances:
        assert len(words) - 2 == len(ports_of(rendered[words[-1]])), words[0]


# --- command line ---------------------------------------------------------------------------

def test_unknown_cell_fails_clearly(tmp_path):
    out = tmp_path / "nokit_cell.spice"
    run = subprocess.run([sys.executable, "-m", "gauge", "netlist", "nokit_cell", "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "unknown cell 'nokit_cell'" in run.stderr
    assert "lim_amp" in run.stderr
    assert not out.exists()


def test_a_window_narrower_than_the_corners_spread_is_refused(loaded, monkeypatch):
    # the corners' predicted f_hp spread over a factor of about 2.7; a window of 140..150 Hz holds
    # no centring of them, and the sizing must say so rather than return a loop outside it
    monkeypatch.setattr(lim_amp, "F_HP_WINDOW_HZ", (140.0, 150.0))
    monkeypatch.setattr(lim_amp, "F_HP_TARGET_HZ", math.sqrt(140.0 * 150.0))
    with pytest.raises(kit.SizeError, match="wider than its window"):
        lim_amp.lim_amp_sizing(loaded)
