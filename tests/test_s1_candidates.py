"""S1 candidates: the headroom equation just either side of its limit, the noise sub-grid reading, AC-coupling hand figures, missing tables."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from gauge import kit, tables
from gauge.design import s1_candidates as s1
from gauge.tables import TableError

ROOT = Path(__file__).parents[1]
FIXTURE = ROOT / "tests" / "cases" / "table_tt_small.npz"

# A made-up nfet_01v8_lvt table for the headroom path. The committed fixture holds VSB 0..0.1 V and
# VDS 0.55..0.65 V only, and the path reads the pair at VSB = the tail node and the tail at its own
# VDS. Here ID is linear in VGS (so the tables' linear interpolation is exact) with a body effect:
#   ID/W = K (VGS - VT0 - B VSB) + I_FLOOR, VDsat = VDSAT_V everywhere
K_A_PER_V = 4e-6
VT0_V = 0.3
B_BODY = 0.2
I_FLOOR_A = 1e-9
VDSAT_V = 0.1


def linear_table() -> tables.Table:
    l_um = np.array([0.5, 1.0, 2.0])
    vsb = np.array(tables.VSB_V)
    vds = np.array(tables.VDS_V)
    vgs = np.array(tables.vgs_range(0.0))
    shape = (len(l_um), len(vsb), len(vds), len(vgs))
    grid_vsb = vsb[None, :, None, None] * np.ones(shape)
    grid_vgs = vgs[None, None, None, :] * np.ones(shape)
    drive = grid_vgs - VT0_V - B_BODY * grid_vsb
    id_a = K_A_PER_V * np.maximum(drive, 0.0) + I_FLOOR_A * (1 + grid_vgs)
    gm = np.full(shape, K_A_PER_V)
    data = {"corner": np.array("tt"), "vdd_v": np.array(1.2), "temp_c": np.array(27.0),
            "finger_w_um": np.array(1.0), "vds_v": vds, "vsb_v": vsb, "noise_hz": np.array(tables.NOISE_HZ)}
    device = "nfet_01v8_lvt"
    data[f"{device}/l_um"], data[f"{device}/vgs_v"] = l_um, vgs
    for quantity, values in (("id", id_a), ("gm", gm), ("gds", gm / 100), ("gmbs", gm * B_BODY),
                             ("cgg", np.full(shape, 2e-15)), ("cgs", np.full(shape, 1.5e-15)),
                             ("cgd", np.full(shape, 0.3e-15)), ("vth", np.full(shape, VT0_V)),
                             ("vdsat", np.full(shape, VDSAT_V))):
        data[f"{device}/{quantity}"] = values
    data[f"{device}/sid_1khz"] = np.full((len(l_um), len(vgs)), 2e-24)
    data[f"{device}/sid_10mhz"] = np.full((len(l_um), len(vgs)), 1e-24)
    table = tables.Table(data, "linear test table")
    table.validate()
    return table


BASIS = s1.Basis(tail_finger_ua=1.0, tail_fingers=4, tail_l_um=2.0, load_l_um=7.13, load_w_um=0.35, fb_ua=1.0)
PAIR_FINGERS = 10


def vcm_for_tail_node(vtail_v: float) -> float:
    """The input common mode that puts the tail node at vtail_v: a side carries 2 uA on 10 fingers, 0.2 uA/um."""
    id_w = BASIS.tail_ua * 1e-6 / 2 / PAIR_FINGERS
    # ID/W = K (VGS - VT0 - B VT) + I_FLOOR (1 + VGS), solved for VGS; VCM = VT + VGS
    vgs = (id_w - I_FLOOR_A + K_A_PER_V * (VT0_V + B_BODY * vtail_v)) / (K_A_PER_V + I_FLOOR_A)
    return vtail_v + vgs


@pytest.mark.parametrize("past_mv, fails", [(-1.0, True), (1.0, False)])
def test_headroom_just_past_the_limit(past_mv, fails):
    # the limit: tail node = VDsat + 50 mV = 150 mV; the input common mode put 1 mV either side of it
    limit_v = VDSAT_V + s1.HEADROOM_MARGIN_V
    vcm = vcm_for_tail_node(limit_v + past_mv * 1e-3)
    pair = s1.Pair("test pair", "nfet_01v8_lvt", 1.0, PAIR_FINGERS, vcm_drop_v=1.2 - vcm)
    found = s1.pair_figures(linear_table(), pair, "tt", BASIS)
    assert found.vtail_v == pytest.approx(limit_v + past_mv * 1e-3, abs=1e-5)
    assert found.headroom_v == pytest.approx(past_mv * 1e-3, abs=1e-5)
    if fails:
        with pytest.raises(kit.SizeError, match="under VDsat"):
            s1.check_headroom(found)
    else:
        assert s1.check_headroom(found) is found


def test_allowed_tail_vdsat_under_the_floor_finds_no_tail():
    # a tail node of 149 mV allows 99 mV, under the made-up table's VDsat floor of 100 mV: no tail fits
    vcm = vcm_for_tail_node(VDSAT_V + s1.HEADROOM_MARGIN_V - 1e-3)
    pair = s1.Pair("test pair", "nfet_01v8_lvt", 1.0, PAIR_FINGERS, vcm_drop_v=1.2 - vcm)
    assert s1.pair_figures(linear_table(), pair, "tt", BASIS).tail_fingers_needed is None


def test_noise_read_at_the_same_current_on_the_sub_grid():
    # at a grid VGS the density is the stored one, found from the current alone
    small = tables.Table.load(FIXTURE)
    device, index = "nfet_01v8_lvt", 20
    vgs = float(small.axes(device)[3][index])
    id_w = small.lookup(device, "id_w", l_um=0.5, vds_v=0.6, vsb_v=0.0, vgs_v=vgs)
    sid_1k, sid_10m, gm = s1.noise_at(small, device, 0.5, id_w, 1.2)
    assert sid_10m == pytest.approx(float(small.data[f"{device}/sid_10mhz"][0, index]), rel=1e-6)
    assert sid_1k == pytest.approx(float(small.data[f"{device}/sid_1khz"][0, index]), rel=1e-6)
    assert gm == pytest.approx(small.lookup(device, "gm", l_um=0.5, vds_v=0.6, vsb_v=0.0, vgs_v=vgs))


def test_ac_coupling_by_hand():
    # f_c = 1 / (2 pi R_b C_c): 7 Hz with 5 pF is 4.547 GOhm; 5 pF of MIM at 2 fF/um2 is 2500 um2 a side
    found = s1.ac_coupled(7.0, 5.0, input_ff=100.0)
    assert found.r_b_gohm == pytest.approx(1 / (2 * math.pi * 7.0 * 5e-12) / 1e9)
    assert found.mim_um2 == pytest.approx(5000.0)
    assert found.lead_deg == pytest.approx(math.degrees(math.atan(7.0 / 150e3)))
    assert found.loss_db == pytest.approx(20 * math.log10(5000 / 5100))
    least, most = s1.ac_coupled_window_hz()
    assert least == pytest.approx(5 / (2 * math.pi * 10e-3))


def test_missing_table_raises(tmp_path):
    with pytest.raises(TableError, match="no table"):
        s1.load_tables(("tt",), tmp_path)


def test_table_without_the_native_device_raises(tmp_path):
    shutil.copy(FIXTURE, tmp_path / "tt.npz")
    with pytest.raises(TableError, match="nfet_03v3_nvt"):
        s1.figures(("tt",), tmp_path)


def test_table_of_another_corner_raises():
    pair = s1.Pair("test pair", "nfet_01v8_lvt", 1.0, PAIR_FINGERS)
    with pytest.raises(TableError, match="given for corner fs"):
        s1.pair_figures(linear_table(), pair, "fs", BASIS)
