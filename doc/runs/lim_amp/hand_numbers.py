"""The arithmetic of lim_amp's hand calculations at tt, from the device tables and the sizing, beside the op's values (build/lim_amp_hand/hand_CORNER/run.log).

usage: python hand_numbers.py OUT   (OUT: run.py's output folder)
"""

import math
import sys
from pathlib import Path

from gauge import predict, spice, tables
from gauge.design import lim_amp, s1_candidates, stage

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
F_LO_HZ, F_HI_HZ = 10e3, 3e6            # the noise row's band
SOURCE_OHM = 1e3


def db(gain: float) -> float:
    return 20 * math.log10(gain)


def parallel(*ohms: float) -> float:
    return 1 / sum(1 / r for r in ohms)


def main(out: Path) -> None:
    op = spice.read_log_values(out / "hand_tt" / "run.log")
    c_sim_f = spice.read_log_values(out / "mim_tt" / "run.log")["c_pf"] * 1e-12
    table = tables.load("tt")
    corner = stage.corner_of("tt")
    sizing = lim_amp.lim_amp_sizing()
    s1, st, loop, bias = sizing.s1, sizing.stage, sizing.loop, sizing.bias
    four_kt = 4 * BOLTZMANN * (corner.temp_c + lim_amp.KELVIN)
    band_hz = F_HI_HZ - F_LO_HZ
    iref_a = bias.iref_ua * 1e-6
    finger_a = iref_a / bias.m1_fingers

    print("== resistances at tt (the kit's equation, gauge.design.stage.xhigh_po_ohm)")
    r_l1 = stage.xhigh_po_ohm(s1.load_l_um, s1.load_w_um)
    r_l2 = stage.xhigh_po_ohm(st.load_l_um, st.load_w_um)
    r_a = stage.xhigh_po_ohm(loop.sense_ra_l_um, loop.res_w_um)
    r_b = stage.xhigh_po_ohm(loop.sense_rb_l_um, loop.res_w_um)
    r_deg = stage.xhigh_po_ohm(loop.fb_rdeg_l_um, loop.res_w_um)
    k = r_b / (r_b + 2 * r_a)
    print(f"R_L1 {r_l1 / 1e3:.2f} kOhm ({s1.load_w_um} x {s1.load_l_um} um), R_L2 {r_l2 / 1e3:.2f} kOhm, "
          f"R_a {r_a / 1e3:.1f} kOhm, R_b {r_b / 1e3:.1f} kOhm, k {k:.4f}, R_deg {r_deg / 1e3:.1f} kOhm")

    print("== gain: stage gains in dB add")
    # S1 at its design current and input common mode vdd/2, VSB the tail node (tables)
    s1_op = lim_amp.s1_operating_point(table, s1, corner, s1.tail_ua * 1e-6, s1.fb_ua * 1e-6)
    gm1, gds1 = s1_op["gm"], s1_op["gds"]
    r_out1 = parallel(r_l1, 1 / gds1)
    a1_rl, a1 = gm1 * r_l1, gm1 * r_out1
    print(f"S1: gm1 {gm1 * 1e6:.2f} uS, gds1 {gds1 * 1e6:.3f} uS (tables, {s1.tail_ua / 2:.3f} uA a side, "
          f"VGS {s1_op['vgs'] * 1e3:.0f} mV, tail node {s1_op['vtail'] * 1e3:.0f} mV); gm1 R_L1 {a1_rl:.3f} = {db(a1_rl):.2f} dB; "
          f"R_out1 {r_out1 / 1e3:.2f} kOhm, gm1 R_out1 {a1:.3f} = {db(a1):.2f} dB")
    # lim_stage at its bench point (inputs at vdd - 0.3 V, 2.862 uA into its tail's mirror), tables
    s2 = predict.stage_figures(st, table, corner, iref_ua=bias.iref_ua, bias_fingers=bias.m1_fingers, load_ff=0.0)
    r_out2 = parallel(r_l2, 1e6 / s2.gds_us)
    a2 = s2.gm_us * 1e-6 * r_out2
    # S4 also drives the sense divider: R_a + R_b/2 from each output to the divider's middle
    r_div = r_a + r_b / 2
    a4 = s2.gm_us * 1e-6 * parallel(r_out2, r_div)
    a234 = a2 * a2 * a4
    print(f"lim_stage: gm2 {s2.gm_us:.2f} uS, gds2 {s2.gds_us:.3f} uS (tables, {s2.idd_ua / 2:.3f} uA a side); "
          f"R_out2 {r_out2 / 1e3:.1f} kOhm; gm2 R_out2 {a2:.3f} = {db(a2):.2f} dB")
    print(f"S4 with the divider ({r_div / 1e6:.3f} MOhm a side): {db(a4):.2f} dB ({db(a4) - db(a2):+.2f} dB)")
    print(f"chain: {db(a1_rl) + db(a234):.2f} dB (gm1 R_L1), {db(a1) + db(a234):.2f} dB (gm1 R_out1); A_234 {db(a234):.2f} dB = {a234:.1f}")
    print(f"simulated at 150 kHz: S1 {op['a1_db']:.2f}, S2 {op['a2_db']:.2f}, S3 {op['a3_db']:.2f}, S4 {op['a4_db']:.2f}, "
          f"chain {op['chain_db']:.2f} dB, gain_db {op['gain_db']:.3f}")
    gm1_mean = (op["s1_gm_us"] + op["s1_b_gm_us"]) / 2
    gds1_mean = (op["s1_gds_us"] + op["s1_b_gds_us"]) / 2
    a1_op = gm1_mean * 1e-6 * parallel(r_l1, 1e6 / gds1_mean)
    print(f"S1 at the op: gm {op['s1_gm_us']:.2f} and {op['s1_b_gm_us']:.2f} uS ({op['s1_id_ua']:.3f} and "
          f"{op['s1_b_id_ua']:.3f} uA), gds {op['s1_gds_us']:.3f} and {op['s1_b_gds_us']:.3f} uS: "
          f"mean gm R_out1 {db(a1_op):.2f} dB")

    print("== current: every branch from VDD")
    vbl_ideal_a = iref_a / (bias.pfet_fingers * bias.vbl_stack_units)      # series-parallel units
    vbl_table_a = lim_amp.vbl_stack_a(table, bias, iref_a)
    int_tail_a = vbl_ideal_a / (bias.vbl_diode_units * loop.int_tail_units)
    casc_bias_a = vbl_ideal_a / bias.vbl_diode_units                       # one VBL unit
    # the start-up pull stack: 4 pfets 0.42 x 20 um fully on, as one device 80 um long read at the
    # table's longest L (ID ~ W / L there) at VGS 1.2 V, VDS 0.3 V (a quarter of the stack's drop)
    l_max = float(table.axes(bias.pfet)[0][-1])
    pull_a = (table.lookup(bias.pfet, "id_w", l_um=l_max, vds_v=0.3, vgs_v=corner.vdd) * bias.start_pull_w_um
              * l_max / (bias.start_pull_units * bias.start_pull_l_um))
    rows = (
        ("S1 tail", s1.tail_fingers * finger_a, op["b_s1_tail"] * 1e-6),
        ("S2..S4 tails", 3 * st.tail_fingers * finger_a, (op["b_s2_tail"] + op["b_s3_tail"] + op["b_s4_tail"]) * 1e-6),
        ("feedback tails", 2 * finger_a / loop.fb_tail_units, (op["b_fb_tail_a"] + op["b_fb_tail_b"]) * 1e-6),
        ("integrator tail", int_tail_a, op["b_int_tail"] * 1e-6),
        ("integrator outputs PC, PD", int_tail_a, (op["b_int_pc"] + op["b_int_pd"]) * 1e-6),
        ("cascode bias", casc_bias_a, op["b_casc_bias"] * 1e-6),
        ("bias core M3", iref_a, op["b_core_m3"] * 1e-6),
        ("bias core M4", iref_a, op["b_core_m4"] * 1e-6),
        ("VBL stack", vbl_ideal_a, op["b_vbl"] * 1e-6),
        ("start-up pull stack", pull_a, op["b_start_pull"] * 1e-6),
    )
    for name, hand, sim in rows:
        print(f"  {name:28s} hand {hand * 1e6:9.4f} uA   op {sim * 1e6:9.4f} uA")
    hand_sum = sum(r[1] for r in rows)
    print(f"  sum: hand {hand_sum * 1e6:.3f} uA, op {op['b_sum']:.3f} uA, idd {op['idd_ua']:.3f} uA "
          f"(hand {100 * (hand_sum * 1e6 / op['idd_ua'] - 1):+.1f} %); start-up device {op['b_start'] * 1e3:.4f} nA")
    print(f"  VBL stack from the tables (lim_amp.vbl_stack_a): {vbl_table_a * 1e9:.2f} nA")

    print("== f_hp = k G_fb R_out1 A_234 gm_int / (2 pi C)")
    g_fb = lim_amp.fb_gm_diff(table, loop, corner, finger_a, 0.4)
    gm_id_int = lim_amp.weak_gm_id(table, loop.int_device, loop.int_pair_l_um, 0.3)
    gm_int = gm_id_int * int_tail_a / 2
    c_f = lim_amp.loop_cap_f(loop)
    f_hp = k * g_fb * r_out1 * a234 * gm_int / (2 * math.pi * c_f)
    f_hp_rl = f_hp * r_l1 / r_out1
    print(f"hand: k {k:.4f}, G_fb {g_fb * 1e6:.3f} uS (tables, {finger_a * 1e6:.3f} uA a side, VSB 0.4 V), "
          f"R_out1 {r_out1 / 1e3:.2f} kOhm, A_234 {a234:.1f}, gm_int {gm_int * 1e9:.3f} nS (gm/ID {gm_id_int:.1f} x "
          f"{int_tail_a / 2 * 1e9:.4f} nA), C {c_f * 1e12:.3f} pF: f_hp {f_hp:.1f} Hz ({f_hp_rl:.1f} Hz with R_L1 for R_out1)")
    # the op: G_fb = 2 (gm_a / g'_a) / (R_deg + 1/g'_a + 1/g'_b), g' = gm + gmbs + gds (gate a on X)
    g_a = (op["fb_a_gm_us"] + op["fb_a_gmbs_us"] + op["fb_a_gds_us"]) * 1e-6
    g_b = (op["fb_b_gm_us"] + op["fb_b_gmbs_us"] + op["fb_b_gds_us"]) * 1e-6
    g_fb_op = 2 * (op["fb_a_gm_us"] * 1e-6 / g_a) / (r_deg + 1 / g_a + 1 / g_b)
    r_out1_op = parallel(r_l1, 1e6 / gds1_mean)
    a234_op = 10 ** ((op["a2_db"] + op["a3_db"] + op["a4_db"]) / 20)
    gm_int_op = op["int_a_gm_ns"] * 1e-9
    f_hp_op = k * g_fb_op * r_out1_op * a234_op * gm_int_op / (2 * math.pi * c_sim_f)
    print(f"op: G_fb {g_fb_op * 1e6:.3f} uS (gm {op['fb_a_gm_us']:.2f} and {op['fb_b_gm_us']:.2f} uS at "
          f"{op['fb_a_id_ua']:.3f} and {op['fb_b_id_ua']:.3f} uA), R_out1 {r_out1_op / 1e3:.2f} kOhm, A_234 {a234_op:.1f} "
          f"({db(a234_op):.2f} dB), gm_int {gm_int_op * 1e9:.3f} nS at {op['int_a_id_na']:.4f} nA, C {c_sim_f * 1e12:.4f} pF: "
          f"f_hp {f_hp_op:.1f} Hz")
    print(f"the op's over the hand's: G_fb {g_fb_op / g_fb:.3f}, R_out1 {r_out1_op / r_out1:.3f}, A_234 {a234_op / a234:.3f}, "
          f"gm_int {gm_int_op / gm_int:.3f}, C {c_sim_f / c_f:.4f}")

    print("== S1's noise, input-referred, 10 kHz..3 MHz")
    side_a = s1.tail_ua * 1e-6 / 2
    s_2qi = 2 * CHARGE * side_a / gm1 ** 2
    s_4kt = four_kt * (2 / 3) / gm1
    id_w = side_a / (s1.pair_fingers * s1.finger_w_um)
    sid_1k, sid_10m, gm_f = s1_candidates.noise_at(table, s1.pair_device, s1.pair_l_um, id_w, corner.vdd)
    white = sid_10m / (s1.pair_fingers * gm_f ** 2)
    at_1k = sid_1k / (s1.pair_fingers * gm_f ** 2)
    pair_table_v2 = 2 * (white * band_hz + (at_1k - white) * 1e3 * math.log(F_HI_HZ / F_LO_HZ))
    pair_2qi_v2 = 2 * s_2qi * band_hz
    loads_v2 = 2 * four_kt / (r_l1 * gm1 ** 2) * band_hz
    sources_v2 = 2 * four_kt * SOURCE_OHM * band_hz
    print(f"a side: 2qI/gm^2 {math.sqrt(s_2qi) * 1e9:.2f} nV/rtHz, 4kT (2/3)/gm {math.sqrt(s_4kt) * 1e9:.2f}, "
          f"tables white {math.sqrt(white) * 1e9:.2f}, at 1 kHz {math.sqrt(at_1k) * 1e9:.1f}; loads "
          f"{math.sqrt(four_kt / (r_l1 * gm1 ** 2)) * 1e9:.2f}; source resistor {math.sqrt(four_kt * SOURCE_OHM) * 1e9:.2f}")
    print(f"both sides over the band: pair (2qI) {math.sqrt(pair_2qi_v2) * 1e6:.2f} uV, pair (tables) "
          f"{math.sqrt(pair_table_v2) * 1e6:.2f} uV, loads {math.sqrt(loads_v2) * 1e6:.2f} uV, sources "
          f"{math.sqrt(sources_v2) * 1e6:.2f} uV; S1 (2qI) {math.sqrt(pair_2qi_v2 + loads_v2 + sources_v2) * 1e6:.2f} uV, "
          f"S1 (tables) {math.sqrt(pair_table_v2 + loads_v2 + sources_v2) * 1e6:.2f} uV; tables / 2qI "
          f"{white / s_2qi:.2f} in power")
    # the kit's resistor bodies that .noise leaves out, referred to the input. S2's loads: 4kT / R_L2 each
    # over (gm2 A1)^2. R_deg: its 4kT R_deg drives i = v / (R_deg + 2/g') through the feedback pair, +i into
    # one S1 output and -i into the other, 2 i / gm1 at the input
    s2_loads_v2 = 2 * four_kt / (r_l2 * (s2.gm_us * 1e-6) ** 2) / a1 ** 2 * band_hz
    r_sources_ohm = 1 / g_a + 1 / g_b
    rdeg_v2 = 4 * four_kt * r_deg / (r_deg + r_sources_ohm) ** 2 / gm1 ** 2 * band_hz
    print(f"bodies left out: S1's loads {math.sqrt(loads_v2) * 1e6:.2f} uV, S2's loads {math.sqrt(s2_loads_v2) * 1e6:.2f} uV, "
          f"R_deg {math.sqrt(rdeg_v2) * 1e6:.2f} uV")
    for run in ("noise_split_tt", "noise_split_plain_tt"):
        total = spice.read_log_values(out / run / "run.log")["inoise_total"] * 1e6
        print(f"{run}: {total:.2f} uVrms")
    kit_total = spice.read_log_values(out / "noise_split_tt" / "run.log")["inoise_total"]
    print(f"the kit's total with the three bodies by hand: "
          f"{math.sqrt(kit_total ** 2 + loads_v2 + s2_loads_v2 + rdeg_v2) * 1e6:.2f} uVrms")


    print("== S1 at the op (both sides: the loop steers the 3 mV input's current between them)")
    for name in ("tt", "fs", "ss_hot"):
        at = spice.read_log_values(out / f"hand_{name}" / "run.log")
        print(f"{name}: tail node {at['v_tail1'] * 1e3:.0f} mV, VGS1 {at['s1_vgs'] * 1e3:.0f} mV (side a), gm "
              f"{at['s1_gm_us']:.1f} and {at['s1_b_gm_us']:.1f} uS (mean {(at['s1_gm_us'] + at['s1_b_gm_us']) / 2:.1f}), "
              f"gds {at['s1_gds_us']:.2f} and {at['s1_b_gds_us']:.2f} uS (mean {(at['s1_gds_us'] + at['s1_b_gds_us']) / 2:.2f}), "
              f"tail VDsat {at['s1_tail_vdsat'] * 1e3:.0f} mV, tail {at['b_s1_tail']:.3f} uA, M4 {at['b_core_m4']:.3f} uA")

    print("== the output's DC at 3 mV input: the integrator's two paths to X copy unequally")
    # X balances when the b path's copy of I_b (PB -> PD) equals the a path's of I_a (PA -> PC -> NA -> ND):
    # a difference m = copy_pc copy_nd - copy_pd of the branch current is an offset m I / gm_int at the
    # integrator's input, held at the output over k (the sign as the loop sets it: negative for m > 0)
    for name in ("tt", "fs", "ss_hot", "ff_cold", "sf", "fs_85c"):
        at = spice.read_log_values(out / f"hand_{name}" / "run.log")
        m = at["copy_pc"] * at["copy_nd"] - at["copy_pd"]
        out_mv = -m * at["int_b_id_na"] / at["int_a_gm_ns"] / k * 1e3
        gain = 10 ** (at["gain_db"] / 20)
        print(f"{name}: vout {at['vout_mv']:+.2f} mV, {at['vout_mv'] / gain * 1e3:+.1f} uV at the input "
              f"({at['gain_db']:.2f} dB); copies PC/PA {at['copy_pc']:.4f}, PD/PB {at['copy_pd']:.4f}, ND/NA "
              f"{at['copy_nd']:.4f}; m {m:+.4f}: {out_mv:+.2f} mV at the output; the nfet mirror's drains: NA "
              f"{at['v_na'] * 1e3:.0f} mV (the diode's VGS; its replica RN {at['v_rn'] * 1e3:.0f} mV), ND {at['v_nd'] * 1e3:.0f} mV = VCN {at['v_vcn'] * 1e3:.0f} - "
              f"{at['casc_n_vgs'] * 1e3:.0f} mV (VGS of xcasc_n, at VDS {at['casc_n_vds'] * 1e3:.0f} mV, VDsat "
              f"{at['casc_n_vdsat'] * 1e3:.0f} mV), ND - NA {(at['v_nd'] - at['v_na']) * 1e3:+.0f} mV")


if __name__ == "__main__":
    main(Path(sys.argv[1]))
