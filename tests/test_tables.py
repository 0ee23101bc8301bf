"""Device tables: one-point comparisons with ngspice, lookups, and bad tables."""

import math
from pathlib import Path

import numpy as np
import pytest

from gauge import kit, spice, tables

ROOT = Path(__file__).parents[1]
FIXTURE = ROOT / "tests" / "cases" / "table_tt_small.npz"
BUILT = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def small():
    return tables.Table.load(FIXTURE)


@pytest.fixture(scope="module")
def built_tt():
    # built by `make tables`, which `make test` runs first; missing fails
    return tables.load("tt", BUILT)


# one-point comparisons: the table at a grid point against an op of one device in its own deck

OP_POINTS = [
    # device, L, terminal voltages (d, g, s, b) of the direct op, and the table's VGS, VDS, VSB
    ("nfet_01v8_lvt", 0.5, (0.6, 0.6, 0.0, -0.2), (0.6, 0.6, 0.2)),
    # the pfet with its source at 1.2 V: a second arrangement of the same magnitudes
    ("pfet_01v8_lvt", 0.5, (0.6, 0.5, 1.2, 1.3), (0.7, 0.6, 0.1)),
    ("nfet_03v3_nvt", 0.6, (0.6, 0.2, 0.0, 0.0), (0.2, 0.6, 0.0)),
]


def direct_op(tmp_path, device, l_um, volts):
    model = kit.DEVICES[device].name
    d, g, s, b = volts
    probe = f"@m.xdut.m{model}"
    deck = "\n".join([
        f"* direct op of {device}",
        f".lib {kit.library_path()} tt",
        ".temp 27",
        f"vd d 0 {d}", f"vg g 0 {g}", f"vs s 0 {s}", f"vb b 0 {b}",
        f"xdut d g s b {model} w={kit.FINGER_W_UM} l={l_um} nf=1",
        ".control", "set num_threads=1", "op",
        *(f"let {q} = {probe}[{q}]" for q in ("id", "gm", "gds", "cgg")),
        "print id gm gds cgg", ".endc", ".end"])
    job = spice.Job(f"op_{device}", deck, expect=("id", "gm", "gds", "cgg"))
    return spice.run(job, tmp_path).values


@pytest.mark.parametrize("device, l_um, volts, bias", OP_POINTS, ids=[p[0] for p in OP_POINTS])
def test_table_against_direct_op(tmp_path, built_tt, device, l_um, volts, bias):
    op = direct_op(tmp_path, device, l_um, volts)
    vgs, vds, vsb = bias
    for quantity in ("id", "gm", "gds", "cgg"):
        table = built_tt.lookup(device, quantity, l_um=l_um, vgs_v=vgs, vds_v=vds, vsb_v=vsb)
        assert table == pytest.approx(abs(op[quantity]), rel=0.01), quantity


def test_native_vth_keeps_its_sign(built_tt):
    # the native device's threshold is negative; only the pfet's table holds magnitudes
    vth = built_tt.lookup("nfet_03v3_nvt", "vth", l_um=0.6, vgs_v=0.2, vds_v=0.6, vsb_v=0.0)
    assert -0.1 < vth < 0


def test_ft_by_hand(built_tt):
    point = dict(l_um=0.5, vgs_v=0.6, vds_v=0.6, vsb_v=0.0)
    gm = built_tt.lookup("nfet_01v8_lvt", "gm", **point)
    cgg = built_tt.lookup("nfet_01v8_lvt", "cgg", **point)
    assert built_tt.lookup("nfet_01v8_lvt", "ft_hz", **point) == pytest.approx(gm / (2 * math.pi * cgg))
    # order of magnitude: tens of uS over a few fF is GHz
    assert 1e8 < gm / (2 * math.pi * cgg) < 1e11


def test_pfet_sense(built_tt):
    at = dict(l_um=0.5, vds_v=0.6, vsb_v=0.0)
    weak = built_tt.lookup("pfet_01v8_lvt", "id", vgs_v=0.3, **at)
    strong = built_tt.lookup("pfet_01v8_lvt", "id", vgs_v=0.9, **at)
    assert 0 < weak < strong
    assert built_tt.lookup("pfet_01v8_lvt", "gm", vgs_v=0.9, **at) > 0
    assert 0.2 < built_tt.lookup("pfet_01v8_lvt", "vth", vgs_v=0.6, **at) < 0.8


def test_deck_loads_the_library_once_and_keeps_sparse():
    corner = kit.corners(ROOT / "signoff" / "lim_amp.limits.toml")[1]
    deck = tables.deck(corner)
    assert deck.count(".lib ") == 1 and f".lib {kit.library_path()} ss" in deck
    assert ".temp 85.0" in deck
    # ngspice refuses .noise under KLU
    assert "klu" not in deck.lower()


def test_native_grid_inside_its_model():
    for l_um in tables.sweep_of("nfet_03v3_nvt").l_um:
        kit.check_size("nfet_03v3_nvt", l_um)
    with pytest.raises(kit.SizeError):
        tables.deck(kit.corners(ROOT / "signoff" / "lim_amp.limits.toml")[0],
                    [tables.Sweep("nfet_03v3_nvt", (0.5, 0.91), tables.vgs_range(-0.4))])


def test_every_corner_built():
    for corner in kit.corners(ROOT / "signoff" / "lim_amp.limits.toml"):
        table = tables.load(corner.name, BUILT)
        assert table.corner == corner.name
        assert table.devices() == sorted(s.key for s in tables.SWEEPS)


# lookups on the committed slice

def test_grid_point_lookup_is_exact(small):
    stored = small.data["nfet_01v8_lvt/gm"][1, 0, 1, 24]
    assert small.lookup("nfet_01v8_lvt", "gm", l_um=1.0, vsb_v=0.0, vds_v=0.6, vgs_v=0.6) == stored


@pytest.mark.parametrize("change", [
    dict(l_um=1.001), dict(l_um=0.499), dict(vgs_v=1.2001), dict(vgs_v=-0.001),
    dict(vds_v=0.6501), dict(vds_v=0.5499), dict(vsb_v=0.1001), dict(vsb_v=-0.0001),
])
def test_just_past_the_grid_raises(small, change):
    point = dict(l_um=0.5, vgs_v=0.6, vds_v=0.6, vsb_v=0.0) | change
    with pytest.raises(tables.TableError, match="outside"):
        small.lookup("nfet_01v8_lvt", "gm", **point)


def test_grid_edges_are_inside(small):
    small.lookup("nfet_01v8_lvt", "gm", l_um=1.0, vgs_v=1.2, vds_v=0.65, vsb_v=0.1)
    small.lookup("nfet_01v8_lvt", "gm", l_um=0.5, vgs_v=0.0, vds_v=0.55, vsb_v=0.0)


def test_gm_id_round_trip(small):
    at = dict(l_um=0.5, vds_v=0.6, vsb_v=0.0)
    gm_id = small.lookup("nfet_01v8_lvt", "gm_id", vgs_v=0.55, **at)
    assert small.vgs_at("nfet_01v8_lvt", gm_id, **at) == pytest.approx(0.55, abs=0.002)
    with pytest.raises(tables.TableError, match="outside"):
        small.vgs_at("nfet_01v8_lvt", 1000.0, **at)


def test_interpolation_between_lengths(small):
    at = dict(vgs_v=0.6, vds_v=0.6, vsb_v=0.0)
    short = small.lookup("nfet_01v8_lvt", "id", l_um=0.5, **at)
    long = small.lookup("nfet_01v8_lvt", "id", l_um=1.0, **at)
    assert small.lookup("nfet_01v8_lvt", "id", l_um=0.75, **at) == pytest.approx((short + long) / 2)


def synthetic(peak_at: int) -> tables.Table:
    """One device, one L, VSB and VDS; gm rises to a peak at VGS index peak_at, cgg flat."""
    vgs = np.array(tables.vgs_range(0.0))
    gm = 1e-5 * (1 - ((np.arange(len(vgs)) - peak_at) / len(vgs)) ** 2)
    data = {"corner": np.array("tt"), "finger_w_um": np.array(1.0), "vds_v": np.array([0.6]),
            "vsb_v": np.array([0.0]), "dev/l_um": np.array([0.5]), "dev/vgs_v": vgs,
            "dev/sid_1khz": np.ones((1, len(vgs))), "dev/sid_10mhz": np.ones((1, len(vgs)))}
    for quantity in tables.QUANTITIES:
        data[f"dev/{quantity}"] = np.full((1, 1, 1, len(vgs)), 1e-15 if quantity == "cgg" else 1e-6)
    data["dev/gm"] = gm.reshape(1, 1, 1, -1)
    table = tables.Table(data)
    table.validate()
    return table


@pytest.mark.parametrize("peak_at", [10, 38])
def test_ft_peak_found_either_side(peak_at):
    vgs, ft = synthetic(peak_at).peak("dev", "ft_hz", l_um=0.5, vds_v=0.6)
    assert vgs == pytest.approx(peak_at * tables.VGS_STEP_V)
    assert ft == pytest.approx(1e-5 / (2 * math.pi * 1e-15))


# bad tables fail

def copy_of(small, tmp_path, change):
    data = dict(small.data)
    change(data)
    path = tmp_path / "tt.npz"
    np.savez(path, **data)
    return path


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("nfet_01v8_lvt/gm"), "has no gm"),
    (lambda d: d.update({"nfet_01v8_lvt/id": d["nfet_01v8_lvt/id"][:, :, :, :-1]}), "the grid is"),
    (lambda d: d.update({"nfet_01v8_lvt/cgg": d["nfet_01v8_lvt/cgg"] * np.nan}), "non-number"),
    (lambda d: d.pop("vds_v"), "no vds_v"),
])
def test_garbled_table_fails(small, tmp_path, change, message):
    with pytest.raises(tables.TableError, match=message):
        tables.Table.load(copy_of(small, tmp_path, change))


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "tt.npz"
    path.write_bytes(FIXTURE.read_bytes()[:2000])
    with pytest.raises(tables.TableError):
        tables.Table.load(path)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        tables.load("ss_hot", tmp_path)


def test_unknown_device_and_quantity_fail(small):
    with pytest.raises(tables.TableError):
        small.lookup("nfet_nokit", "gm", l_um=0.5, vgs_v=0.6, vds_v=0.6)
    with pytest.raises(tables.TableError):
        small.lookup("nfet_01v8_lvt", "gain", l_um=0.5, vgs_v=0.6, vds_v=0.6)
