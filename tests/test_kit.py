"""kit.py: size ranges, kit name, PDK_ROOT and the corner list."""

import pytest

from gauge import kit


def test_native_length_range():
    kit.check_size("nfet_03v3_nvt", 0.908)
    kit.check_size("nfet_03v3_nvt", 0.5)
    with pytest.raises(kit.SizeError, match="0.91"):
        kit.check_size("nfet_03v3_nvt", 0.91)
    with pytest.raises(kit.SizeError):
        kit.check_size("nfet_03v3_nvt", 0.49)


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_lvt_floor(device):
    kit.check_size(device, 0.35)
    with pytest.raises(kit.SizeError):
        kit.check_size(device, 0.34)


def test_native_range_inside_model_bins():
    bins = kit.model_bins("nfet_03v3_nvt")
    assert min(b[0] for b in bins) == pytest.approx(0.5)
    assert max(b[1] for b in bins) == pytest.approx(0.908)


def test_pfet_has_no_bin_below_floor():
    assert min(b[0] for b in kit.model_bins("pfet_01v8_lvt")) == pytest.approx(0.35)


def test_finger_width_limits():
    kit.check_size("nfet_01v8_lvt", 1.0, w_um=0.42)
    with pytest.raises(kit.SizeError):
        kit.check_size("nfet_01v8_lvt", 1.0, w_um=0.41)
    with pytest.raises(kit.SizeError):
        kit.check_size("nfet_01v8_lvt", 1.0, fingers=0)


def test_broken_multi_finger_bins():
    kit.check_size("nfet_01v8_lvt", 0.5, fingers=3)
    kit.check_size("nfet_01v8_lvt", 0.5, fingers=8)
    with pytest.raises(kit.SizeError, match="one finger an instance"):
        kit.check_size("nfet_01v8_lvt", 0.5, fingers=4)
    with pytest.raises(kit.SizeError):
        kit.check_size("pfet_01v8_lvt", 0.5, fingers=7)


def test_resistor_width_is_fixed():
    kit.check_size("res_xhigh_po_0p35", 25.0, 0.35)
    with pytest.raises(kit.SizeError):
        kit.check_size("res_xhigh_po_0p35", 25.0, 0.69)
    with pytest.raises(kit.SizeError):
        kit.check_size("res_xhigh_po_0p35", 0.4)


def test_unknown_device():
    with pytest.raises(kit.SizeError):
        kit.check_size("nfet_nokit", 1.0)


def test_wrong_kit_name():
    assert kit.check_kit("sky130") == "sky130A"
    with pytest.raises(kit.KitError, match="nokit"):
        kit.check_kit("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no sky130A"):
        kit.library_path()


def test_corners_of_the_locked_limits():
    names = [c.name for c in kit.corners("signoff/lim_amp.limits.toml")]
    assert names == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    ss_hot = kit.corners("signoff/lim_amp.limits.toml")[1]
    assert (ss_hot.vdd, ss_hot.temp_c, ss_hot.res) == (1.14, 85.0, "high")


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ('kit = "sky130"\n[[corner]\nname = "tt"', "cannot read"),
    ('kit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n', "nokit"),
    ('kit = "sky130"\n', "no corner"),
])
def test_corners_bad_files(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(kit.KitError, match=message):
        kit.corners(path)
