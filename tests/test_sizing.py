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
