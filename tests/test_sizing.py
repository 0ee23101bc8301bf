"""Table-based stage sizing, its headroom equation, and the proof's bookkeeping."""

import dataclasses
import re
from pathlib import Path

import pytest

from gauge import kit, proof, spice
from gauge.design import stage
from gauge.proof import Row

ROOT = Path(__file__).parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")


@pytest.fixture(scope="module")
def loaded():
    return stage.built_tables(*CORNERS)


def margin_v(sizing, loaded, corner):
    room, vdsat = stage.headroom(sizing, loaded[corner], corner)
    return room - vdsat - stage.HEADROOM_MARGIN_V


def test_headroom_just_past_its_limit(loaded):
    sizing = stage.lim_stage_sizing(loaded)
    # raise the input drop until VCM - VGS = VDsat + 50 mV at ss_hot, then step 2 mV either side
    low, high = sizing.out_drop_v, sizing.out_drop_v + 0.4
    for _ in range(30):
        middle = (low + high) / 2
        if margin_v(dataclasses.replace(sizing, out_drop_v=middle), loaded, "ss_hot") > 0:
            low = middle
        else:
            high = middle
    stage.check_headroom(dataclasses.replace(sizing, out_drop_v=low - 0.002), loaded, ("ss_hot",))
    with pytest.raises(kit.SizeError, match="no tail headroom at ss_hot"):
        stage.check_headroom(dataclasses.replace(sizing, out_drop_v=low + 0.002), loaded, ("ss_hot",))


def test_headroom_checked_at_both_corners(loaded):
    sizing = stage.lim_stage_sizing(loaded)
    with pytest.raises(kit.SizeError, match="no table for corner fs"):
        stage.check_headroom(sizing, {"ss_hot": loaded["ss_hot"]})


def test_lim_stage_sizing(loaded):
    sizing = stage.lim_stage_sizing(loaded)
    assert sizing.pair_fingers % 8 == 0
    assert sizing.tail_ua <= 4.0
    assert sizing.headroom_mv == sizing.tail_vdsat_mv + 50


def test_gm_id_beyond_the_tables_raises(loaded):
    with pytest.raises(Exception, match="outside"):
        stage.size_stage(dataclasses.replace(stage.LIM_STAGE, gm_id=40.0), loaded)


def test_missing_corner_table_raises(loaded):
    with pytest.raises(kit.SizeError, match="no table for corner"):
        stage.size_stage(stage.LIM_STAGE, {"tt": loaded["tt"]})


def test_bench_carries_the_sizing_bias(loaded):
    sizing = stage.lim_stage_sizing(loaded)
    text = (ROOT / "benches" / "stage_ac.sp").read_text()
    params = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.M))
    assert params["iref"] == f"{sizing.tail_ua}u"
    assert int(params["bias_m"]) == sizing.tail_fingers
    assert float(params["bias_l"]) == sizing.tail_l_um
    assert float(params["vcm_drop"]) == sizing.out_drop_v


# landing on the targets

P1 = proof.TARGETS[0]


@pytest.fixture(scope="module")
def p1(loaded):
    return stage.size_stage(P1, loaded)


def test_landed_gain_and_pole_sit_just_above_their_targets(p1, loaded):
    found = stage.predicted(p1, loaded, P1.corner)
    assert P1.gain <= found.gain <= P1.gain * (1 + stage.GAIN_MARGIN) * 1.01
    assert P1.pole_mhz <= found.bw_mhz
    assert stage.current_excess(P1, p1, loaded) <= stage.CURRENT_BAR


def test_gain_held_at_every_gain_corner(loaded):
    sizing = stage.lim_stage_sizing(loaded)
    for corner in stage.LIM_STAGE.gain_corners:
        assert stage.predicted(sizing, loaded, corner).gain >= stage.LIM_STAGE.gain, corner


def test_chained_drop_is_the_stage_own(p1, loaded):
    found = stage.predicted(p1, loaded, P1.corner)
    # the input sits at the output common mode: drop = I_tail / 2 x R_L
    assert p1.chained
    assert p1.out_drop_v == pytest.approx(found.idd_ua * 0.5e-6 * found.load_ohm, rel=1e-3)
    # at ss_hot the same current runs through 2300 instead of 2000 ohm/sq
    ratio = stage.xhigh_po_ohm(p1.load_l_um, res="high") / stage.xhigh_po_ohm(p1.load_l_um, res="nom")
    assert p1.in_drop_v("ss_hot") == pytest.approx(p1.out_drop_v * ratio)
    assert stage.lim_stage_sizing(loaded).in_drop_v("ss_hot") == 0.3


def test_least_current_by_hand():
    # 2 x 2 pi x 15 MHz x 4.2 x 50 fF / 20 = 1.979 uA
    assert stage.least_current_ua(stage.LIM_STAGE, 50.0) == pytest.approx(1.979, abs=1e-3)


def test_one_finger_too_many_moves_to_a_longer_l(loaded):
    # p5: one finger at L 1 um draws 1.4 x the least current and two at 1.5 um more,
    # so the tool settles between the table's lengths
    sizing = stage.size_stage(proof.TARGETS[4], loaded)
    assert sizing.pair_fingers == 1 and 1.0 < sizing.pair_l_um < 1.5
    assert stage.current_excess(proof.TARGETS[4], sizing, loaded) <= stage.CURRENT_BAR
    assert not sizing.quantum


def test_layout_quantum_is_named(loaded):
    sizing = stage.lim_stage_sizing(loaded)
    assert sizing.pair_fingers == 8 and sizing.pair_l_um <= stage.LIM_STAGE.max_l_um
    assert "8 fingers, the layout's rows, the least" in sizing.quantum


def test_refusal_says_what_fits(loaded):
    with pytest.raises(kit.SizeError, match=r"no tail headroom.*greatest gain that fits is 2\.\d+.*"
                                            r"least gm/ID that fits is \d+"):
        stage.size_stage(proof.TARGETS[7], loaded)


def at_l(l_um):
    return dataclasses.replace(stage.first_cut_budget(), pair_l_um=l_um)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_shortest_within_the_bar_either_order(order):
    bar = stage.CURRENT_BAR
    landed = [(bar - 0.01, at_l(2.0)), (bar, at_l(1.0)), (bar + 0.01, at_l(0.5))][::order]
    excess, sizing = stage.pick(landed)
    assert sizing.pair_l_um == 1.0 and excess == bar


@pytest.mark.parametrize("order", [1, -1])
def test_pick_least_excess_when_none_is_within_either_order(order):
    bar = stage.CURRENT_BAR
    landed = [(bar + 0.02, at_l(0.5)), (bar + 0.01, at_l(4.0))][::order]
    assert stage.pick(landed)[1].pair_l_um == 4.0


def test_pick_from_nothing_fails():
    with pytest.raises(kit.SizeError):
        stage.pick([])


def test_quantum_note_by_kind():
    sizing = dataclasses.replace(stage.lim_stage_sizing(), pair_fingers=4, pair_l_um=4.0)
    rounding = stage.quantum_note(dataclasses.replace(stage.LIM_STAGE, finger_multiple=1), sizing, 1.3)
    assert "whole fingers where 3.20 would do" in rounding
    least = stage.quantum_note(dataclasses.replace(stage.LIM_STAGE, finger_multiple=4), sizing, 1.3)
    assert "4 fingers, the layout's rows, the least" in least


# the proof's bookkeeping

def row(predicted, simulated):
    r = Row(stage.LIM_STAGE)
    r.predicted = {f: predicted for f in proof.FIGURES}
    r.simulated = {f: simulated for f in proof.FIGURES}
    return r


@pytest.mark.parametrize("predicted, simulated, missed", [
    (1.149, 1.0, False), (1.151, 1.0, True), (0.851, 1.0, False), (0.849, 1.0, True),
])
def test_bar_either_side(predicted, simulated, missed):
    assert bool(row(predicted, simulated).misses()) is missed


def test_error_sense():
    assert proof.relative_error(1.1, 1.0) == pytest.approx(0.1)
    assert proof.relative_error(0.9, 1.0) == pytest.approx(-0.1)
    with pytest.raises(ValueError):
        proof.relative_error(1.0, 0.0)


def test_unsized_target_misses_every_figure():
    r = Row(stage.LIM_STAGE, error="not sized: no headroom")
    assert set(r.misses()) == set(proof.FIGURES)
    assert r.target_misses() == {}


def target_row(gain, bw, idd, least=2.0):
    r = Row(P1, sizing=stage.lim_stage_sizing())
    r.simulated = {"gain": gain, "bw_mhz": bw, "idd_ua": idd}
    r.least_ua = least
    return r


@pytest.mark.parametrize("gain, bw, idd, missed", [
    (4.2, 15.0, 2.5, set()),
    (4.199, 15.0, 2.5, {"gain_target"}),
    (4.2, 14.99, 2.5, {"pole_target"}),
    (4.2, 15.0, 2.0 * stage.CURRENT_BAR + 0.002, {"current_target"}),
    (4.2, 15.0, 2.0 * stage.CURRENT_BAR - 0.002, set()),
    (4.1, 14.0, 3.0, {"gain_target", "pole_target", "current_target"}),
])
def test_targets_either_side(gain, bw, idd, missed):
    assert set(target_row(gain, bw, idd).target_misses()) == missed


def test_pending_rows_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\nsizing:p2/gain   reason\nsizing:proof   other\nlim_amp:spec:gain  x\n")
    assert proof.listed_misses(pending) == {"p2/gain"}
    with pytest.raises(FileNotFoundError):
        proof.listed_misses(tmp_path / "none")


def test_bench_without_a_param_fails(tmp_path, monkeypatch, loaded):
    bench = tmp_path / "stage_ac.sp"
    bench.write_text(re.sub(r"^\.param cload.*\n", "", proof.BENCH.read_text(), flags=re.M))
    monkeypatch.setattr(proof, "BENCH", bench)
    corner = stage.corner_of("tt")
    with pytest.raises(spice.SpiceError, match="cload"):
        proof.bench_deck(stage.lim_stage_sizing(loaded), corner, 40.0)


def test_proof_fails_on_an_unlisted_or_stale_miss(tmp_path, monkeypatch):
    found = [Row(stage.LIM_STAGE, error="not sized: x")]
    monkeypatch.setattr(proof, "run", lambda *args, **kwargs: found)
    pending = tmp_path / "pending"
    monkeypatch.setattr(proof, "PENDING", pending)
    listed = "".join(f"sizing:lim_stage/{f}  not sized\n" for f in proof.FIGURES)
    pending.write_text(listed)
    assert proof.main([]) == 0
    pending.write_text(listed.splitlines()[0] + "\n")
    assert proof.main([]) == 1
    pending.write_text(listed + "sizing:p9/gain  old\n")
    assert proof.main([]) == 1


def test_proof_fails_on_an_unlisted_target_miss(tmp_path, monkeypatch):
    found = target_row(4.1, 15.0, 2.5)
    found.predicted = dict(found.simulated)
    monkeypatch.setattr(proof, "run", lambda *args, **kwargs: [found])
    pending = tmp_path / "pending"
    monkeypatch.setattr(proof, "PENDING", pending)
    pending.write_text("")
    assert proof.main([]) == 1
    pending.write_text("sizing:p1/gain_target  under its target\n")
    assert proof.main([]) == 0
