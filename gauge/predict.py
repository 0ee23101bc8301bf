"""Predicted figures of a stage sizing at a corner, from the device tables and the kit's resistor model."""

import math
from dataclasses import dataclass

from gauge import kit
from gauge.design import stage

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
