"""Predicted figures of lim_amp at a corner (gain, bandwidth, current, f_hp, input noise), from its sizing and the tables."""

import argparse
import math
import sys
from dataclasses import dataclass

from gauge import kit, predict
from gauge.design import lim_amp, stage
from gauge.tables import TableError

CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
BW_STEPS = 100


@dataclass(frozen=True)
class ChainFigures:
    corner: str
    gain_db: float
    bw_mhz: float
    idd_ua: float
    f_hp_hz: float
    noise_uvrms: float
    iref_ua: float
    stage_gains: tuple[float, ...]      # S1..S4, V/V
    s1_out_ohm: float
    poles_mhz: tuple[float, ...]
    branches_ua: dict
    swings_v: tuple[float, ...] = ()    # S1..S4, differential output limit: tail current x load

    def row(self) -> str:
        gains = " ".join(f"{20 * math.log10(g):.2f}" for g in self.stage_gains)
        return (f"{self.corner:8s} {self.gain_db:7.2f} {self.bw_mhz:7.2f} {self.idd_ua:7.2f} "
                f"{self.f_hp_hz:7.1f} {self.noise_uvrms:7.2f} {self.iref_ua:6.3f}   {gains}")


def bandwidth_mhz(poles_mhz: tuple[float, ...]) -> float:
    """The upper -3 dB point of real poles: |H(f)|^2 = prod 1 / (1 + (f / fp)^2) = 1/2, by bisection."""
    if not poles_mhz or min(poles_mhz) <= 0:
        raise kit.SizeError(f"poles {poles_mhz}: a bandwidth needs at least one pole, all above zero")
    def drop(f):
        return sum(math.log10(1 + (f / p) ** 2) for p in poles_mhz) - math.log10(2)
    lo, hi = 0.0, min(poles_mhz)
    for _ in range(BW_STEPS):
        mid = (lo + hi) / 2
        if drop(mid) < 0:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def startup_pull_ua(table, bias: lim_amp.BiasSizing, corner: kit.Corner) -> float:
    """The start-up inverter's pull-up: the pfet stack fully on (VSG = vdd, the table's top 1.2 V at
    ff_cold's 1.26 V), taken as one device of the stack's whole length from the table's longest L
    (ID proportional to W / L), into SU."""
    l_max = float(table.axes(bias.pfet)[0][-1])
    id_w = table.lookup(bias.pfet, "id_w", l_um=l_max, vds_v=0.05, vgs_v=min(corner.vdd, 1.2))
    return id_w * bias.start_pull_w_um * l_max / (bias.start_pull_l_um * bias.start_pull_units) * 1e6


def figures(sizing: lim_amp.LimAmpSizing, tables: dict, corner_name: str,
            wiring_ff: float = 0.0) -> ChainFigures:
    """The chain at a corner; wiring_ff on each inner stage output (0 for the schematic, which
    has no wires; the layout's is lim_amp.WIRING_FF)."""
    table = tables[corner_name]
    corner = stage.corner_of(corner_name)
    s1, st, loop, bias = sizing.s1, sizing.stage, sizing.loop, sizing.bias
    iref_ua = lim_amp.reference_ua(table, bias, corner)
    finger_a = iref_ua * 1e-6 / bias.m1_fingers

    # S2..S4 from the stage's own predictor, each loaded by the next one's input (S4 by the
    # output load and the sense divider, a resistor from each output to the divider's middle,
    # whose poly-to-substrate capacitance counts half at each end)
    divider_ff = stage.xhigh_po_end_ff(loop.sense_ra_l_um, loop.res_w_um)
    s4 = predict.stage_figures(st, table, corner, iref_ua=iref_ua, bias_fingers=bias.m1_fingers,
                               load_ff=lim_amp.OUTPUT_LOAD_FF + divider_ff)
    s3 = predict.stage_figures(st, table, corner, iref_ua=iref_ua, bias_fingers=bias.m1_fingers,
                               load_ff=s4.c_in_ff + wiring_ff)
    s2 = predict.stage_figures(st, table, corner, iref_ua=iref_ua, bias_fingers=bias.m1_fingers,
                               load_ff=s3.c_in_ff + wiring_ff)
    ra = stage.xhigh_po_ohm(loop.sense_ra_l_um, loop.res_w_um, corner.res)
    rb = stage.xhigh_po_ohm(loop.sense_rb_l_um, loop.res_w_um, corner.res)
    r_half = ra + rb / 2
    r4 = 1 / (1 / s4.load_ohm + s4.gds_us * 1e-6 + 1 / r_half)
    gain4 = s4.gm_us * 1e-6 * r4
    pole4 = 1 / (2 * math.pi * r4 * s4.c_out_ff * 1e-15) / 1e6

    # S1 at vdd/2: A1 = gm (R_L || 1/gds), its pole on Cgd with the overlap, S2's input and the wires
    tail1_a = s1.tail_fingers * finger_a
    op = lim_amp.s1_operating_point(table, s1, corner, tail1_a, finger_a / loop.fb_tail_units)
    r1 = 1 / (1 / op["load_ohm"] + op["gds"])
    gain1 = op["gm"] * r1
    overlap1 = kit.OVERLAP_F_PER_M[s1.pair_device] * s1.pair_fingers * s1.finger_w_um * 1e-6
    c1 = op["cgd"] + overlap1 + (s2.c_in_ff + wiring_ff + stage.xhigh_po_end_ff(s1.load_l_um)) * 1e-15
    pole1 = 1 / (2 * math.pi * r1 * c1) / 1e6
    gains = (gain1, s2.gain, s3.gain, gain4)
    poles = (pole1, s2.bw_mhz, s3.bw_mhz, pole4)

    f_hp = lim_amp.f_hp_hz(table, loop, corner, s1_out_ohm=r1, gain_234=s2.gain * s3.gain * gain4,
                           iref_a=iref_ua * 1e-6, bias=bias)
    int_tail_a = lim_amp.integrator_tail_table_a(table, bias, loop, iref_ua * 1e-6)
    branches = {
        "s1_tail": tail1_a * 1e6,
        "lim_stage_tails": s2.idd_ua + s3.idd_ua + s4.idd_ua,
        "fb_tails": 2 * finger_a / loop.fb_tail_units * 1e6,
        "integrator": 2 * int_tail_a * 1e6,                     # the pair, then both output branches
        "bias_core": 2 * iref_ua,                               # M1 and M2 branches
        "vbl_branch": lim_amp.vbl_stack_a(table, bias, iref_ua * 1e-6) * 1e6,
        "startup_pull": startup_pull_ua(table, bias, corner),
    }
    noise = lim_amp.s1_noise_uvrms(table, s1, corner, tail1_a, lim_amp.next_stage_noise_v2(table, st))
    # a fully switched pair puts its whole tail into one side: I_tail R_L differential, S4's
    # R_L in parallel with the sense divider's r_half as in its gain
    swings = (tail1_a * op["load_ohm"], s2.idd_ua * 1e-6 * s2.load_ohm, s3.idd_ua * 1e-6 * s3.load_ohm,
              s4.idd_ua * 1e-6 / (1 / s4.load_ohm + 1 / r_half))
    gain = math.prod(gains)
    return ChainFigures(corner=corner_name, gain_db=20 * math.log10(gain), bw_mhz=bandwidth_mhz(poles),
                        idd_ua=sum(branches.values()), f_hp_hz=f_hp, noise_uvrms=noise, iref_ua=iref_ua,
                        stage_gains=gains, s1_out_ohm=r1, poles_mhz=poles, branches_ua=branches,
                        swings_v=swings)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gauge predict", description=__doc__)
    parser.parse_args(argv)
    try:
        tables = stage.built_tables(*CORNERS)
        sizing = lim_amp.lim_amp_sizing(tables)
        print("corner   gain_dB  bw_MHz  idd_uA  f_hp_Hz noise_uV iref_uA  stage gains dB (S1..S4)")
        for corner in CORNERS:
            print(figures(sizing, tables, corner).row())
    except (kit.KitError, kit.SizeError, TableError) as error:
        print(f"gauge predict: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
