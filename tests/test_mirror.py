"""Mirror sizing from the tables and its netlist: sizes out of range, reach of gm/ID, finger order."""

import dataclasses
from pathlib import Path

import pytest

from gauge import kit, netlist, tables
from gauge.design import mirror

ROOT = Path(__file__).parents[1]
COMMAND = "pytest tests/test_mirror.py"


@pytest.fixture(scope="module")
def built_tt():
    # built by `make tables`; missing fails
    return tables.load("tt", ROOT / "build" / "tables")


class Untouched:
    """A table that fails on any use: what raises before it is used, raised before anything ran."""

    def __getattr__(self, name):
        raise AssertionError(f"the table was used ({name})")


def nfet(**change):
    return dataclasses.replace(
        mirror.MirrorTarget("nmirror", "nfet_01v8_lvt", current_ua=10.0, gm_id=12.0, l_um=1.0), **change)


def pfet(**change):
    return dataclasses.replace(
        mirror.MirrorTarget("pmirror", "pfet_01v8_lvt", current_ua=5.0, gm_id=10.0, l_um=0.5), **change)


# sizes and devices the kit or the mirror does not take

def test_pfet_past_range_raises_before_any_lookup():
    with pytest.raises(kit.SizeError, match="outside"):
        mirror.size_mirror(pfet(l_um=0.34), Untouched())


def test_pfet_past_range_writes_nothing(tmp_path, built_tt):
    bad = dataclasses.replace(mirror.size_mirror(pfet(), built_tt), l_um=0.34)
    out = tmp_path / "pmirror.spice"
    with pytest.raises(kit.SizeError):
        netlist.write("mirror.spice.j2", bad, COMMAND, out)
    assert not out.exists()


def test_unknown_device_raises():
    with pytest.raises(kit.SizeError, match="unknown device"):
        mirror.size_mirror(nfet(device="nfet_nokit"), Untouched())


def test_kit_device_not_a_mirror_device_raises():
    # the native device is in the kit, but the mirror is sized for the lvt pair only
    with pytest.raises(kit.SizeError, match="only for"):
        mirror.size_mirror(nfet(device="nfet_03v3_nvt", l_um=0.5), Untouched())


@pytest.mark.parametrize("target", [nfet(gm_id=40.0), pfet(gm_id=40.0)], ids=["nfet", "pfet"])
def test_gm_id_past_the_tables_reach_raises(built_tt, target):
    # the lvt devices peak below 30 /V
    with pytest.raises(tables.TableError, match="outside"):
        mirror.size_mirror(target, built_tt)


def test_no_current_raises():
    with pytest.raises(kit.SizeError):
        mirror.size_mirror(nfet(current_ua=0.0), Untouched())


def test_table_of_another_corner_raises(built_tt):
    with pytest.raises(kit.SizeError, match="corner|ss_hot"):
        mirror.size_mirror(nfet(corner="ss_hot"), built_tt)


# fingers

@pytest.mark.parametrize("make", [nfet, pfet], ids=["nfet", "pfet"])
@pytest.mark.parametrize("currents_ua", [(5.0, 20.0), (20.0, 5.0)], ids=["rising", "falling"])
def test_unequal_currents_keep_their_order(built_tt, make, currents_ua):
    first, second = (mirror.size_mirror(make(current_ua=i), built_tt).fingers for i in currents_ua)
    assert (first < second) == (currents_ua[0] < currents_ua[1])
    assert first != second


def test_fingers_by_hand(built_tt):
    # ID/W at gm/ID 12 with VDS = VGS, then fingers = round(10 uA / (ID/W x 1 um))
    sizing = mirror.size_mirror(nfet(), built_tt)
    vgs = 0.6
    for _ in range(50):
        vgs = built_tt.vgs_at("nfet_01v8_lvt", 12.0, l_um=1.0, vds_v=vgs)
    id_w = built_tt.lookup("nfet_01v8_lvt", "id_w", l_um=1.0, vds_v=vgs, vgs_v=vgs)
    assert sizing.fingers == round(10e-6 / (id_w * kit.FINGER_W_UM))
    # at the rounded size the table gives back the current
    assert sizing.id_ua == pytest.approx(10.0, rel=1e-3)
    assert built_tt.lookup("nfet_01v8_lvt", "id", l_um=1.0, vds_v=sizing.vgs_v,
                           vgs_v=sizing.vgs_v) * sizing.fingers * 1e6 == pytest.approx(10.0, rel=1e-3)


def test_tiny_current_keeps_one_finger(built_tt):
    assert mirror.size_mirror(nfet(current_ua=0.1), built_tt).fingers == 1


# netlist

def test_netlist_first_line_and_ports(built_tt):
    lines = netlist.render("mirror.spice.j2", mirror.size_mirror(nfet(), built_tt), COMMAND).splitlines()
    assert lines[0].startswith("* nmirror") and f"`{COMMAND}`" in lines[0]
    assert ".subckt nmirror VDD VSS IIN IOUT" in lines
    assert lines[-1] == ".ends nmirror"


@pytest.mark.parametrize("make, rail", [(nfet, "VSS"), (pfet, "VDD")], ids=["nfet", "pfet"])
def test_instances_sit_on_their_rail(built_tt, make, rail):
    sizing = mirror.size_mirror(make(), built_tt)
    text = netlist.render("mirror.spice.j2", sizing, COMMAND)
    model = kit.DEVICES[sizing.device].name
    mos = [line.split() for line in text.splitlines() if model in line and not line.startswith("*")]
    assert [m[:5] for m in mos] == [["xin", "IIN", "IIN", rail, rail], ["xout", "IOUT", "IIN", rail, rail]]
    for m in mos:
        assert m[5] == model
        # mult = m: the kit's mismatch reads mult, ngspice's multiplier is m
        assert m[6:] == [f"w={kit.FINGER_W_UM}", f"l={sizing.l_um}", "nf=1", f"mult={sizing.fingers}",
                         f"m={sizing.fingers}"]
