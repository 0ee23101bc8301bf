"""spice.py: batch ngspice runs against hand values, failures that must raise, wrdata files."""

import math
import os

import numpy as np
import pytest

from gauge import spice

# 1 V over top and bottom resistors; tap = bottom / (top + bottom)
DIVIDER = """\
* divider: 1 V over r_top and r_bottom
vin in 0 1
r_top in tap {top}
r_bottom tap 0 {bottom}
{extra_netlist}
.control
set num_threads=1
op
let vtap_v = v(tap)
print vtap_v
{extra_control}
.endc
.end
"""

# about 0.2 s of control-loop work, so that a job finishes late
DELAY = """\
let count = 0
while count < 3000
let count = count + 1
end
"""


def divider(name, top="1k", bottom="3k", extra_netlist="", extra_control="", **job):
    deck = DIVIDER.format(top=top, bottom=bottom, extra_netlist=extra_netlist,
                          extra_control=extra_control)
    return spice.Job(name, deck, **job)


def test_divider_hand_value(tmp_path):
    cell = ".subckt divider in tap\nr_top in tap 1k\nr_bottom tap 0 3k\n.ends divider\n"
    deck = ("* divider from an included cell\n.include divider.spice\nvin in 0 1\n"
            "xdiv in tap divider\n.control\nop\nprint v(tap)\n.endc\n.end\n")
    result = spice.run(spice.Job("div", deck, {"divider.spice": cell}, ("v(tap)",)), tmp_path)
    assert result.values["v(tap)"] == pytest.approx(0.75, rel=1e-6)
    assert result.folder == tmp_path / "div"
    assert (result.folder / "deck.sp").is_file()
    assert "v(tap) = 7.5" in (result.folder / "ngspice.out").read_text()


def test_run_folder_emptied(tmp_path):
    stale = tmp_path / "div" / "stale.txt"
    stale.parent.mkdir()
    stale.write_text("old run\n")
    result = spice.run(divider("div", expect=("vtap_v",)), tmp_path)
    assert result.values["vtap_v"] == pytest.approx(0.75, rel=1e-6)
    assert not stale.exists()


def test_expect_of_missing_name_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"div: not printed: gain_db"):
        spice.run(divider("div", expect=("vtap_v", "gain_db")), tmp_path)


def test_garbled_value_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"div: unparsed line 'gain = abc'"):
        spice.run(divider("div", extra_control='echo "gain = abc"'), tmp_path)


@pytest.mark.parametrize("extra_netlist, extra_control, cause", [
    # ngspice warns, drops the line and runs on with exit 0
    ("r_bad in 1k", "", "is not a valid resistor instance line"),
    ("d1 tap 0 no_such_diode", "", "can't find model|valid modelname"),
    ("x1 tap 0 no_such_cell", "", "unknown subckt"),
    ("", "print v(no_such_node)", "checkvalid"),
    ("", "prnt v(tap)", "no such command"),
    ("", "meas op vx find v(tap)", "measure|failed"),
])
def test_ngspice_error_raises(tmp_path, extra_netlist, extra_control, cause):
    job = divider("div", extra_netlist=extra_netlist, extra_control=extra_control)
    with pytest.raises(spice.SpiceError, match=rf"div: ngspice failed: .*({cause})"):
        spice.run(job, tmp_path)


# v / 1 Ohm + 1 A + v^2 = 0 has no real root: the operating point cannot converge,
# and from v = 0 (uic) the transient runs away until the timestep collapses
NO_REAL_ROOT = """\
* no real root: r1 against 1 + v^2 out of the node
r1 a 0 1
c1 a 0 1n
b1 a 0 i = 1 + v(a) * v(a)
.control
{analysis}
print v(a)
.endc
.end
"""


@pytest.mark.parametrize("analysis, cause", [
    ("op", "source stepping failed|aborted"),
    ("tran 1n 10n uic", "timestep too small|aborted"),
])
def test_nonconvergent_analysis_raises(tmp_path, analysis, cause):
    job = spice.Job("root", NO_REAL_ROOT.format(analysis=analysis))
    with pytest.raises(spice.SpiceError, match=rf"(?i)root: ngspice failed: .*({cause})"):
        spice.run(job, tmp_path)


def test_gmin_failure_rescued(tmp_path):
    # both gmin steppings fail, source stepping converges: a good operating point
    deck = ("* steep exponential from 5 V through 1 Ohm\nvs s 0 5\nr1 s a 1\n"
            "b1 a 0 i = 1e-12 * exp(v(a) / 1m)\n.control\nop\nprint v(a)\n.endc\n.end\n")
    result = spice.run(spice.Job("steep", deck, expect=("v(a)",)), tmp_path)
    assert "Dynamic gmin stepping failed" in (result.folder / "ngspice.out").read_text()
    va_v = 0.0
    for _ in range(20):
        va_v = 1e-3 * math.log((5 - va_v) / 1e-12)
    assert result.values["v(a)"] == pytest.approx(va_v, abs=1e-5)


def test_tolerated_line_is_left_to_the_caller(tmp_path):
    # a warning that a caller judges by its own check of the result (the phase bench's op: rails)
    deck = ("* tolerated\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
            "echo \"Warning: singular matrix:  check node a\"\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        spice.run(spice.Job("strict", deck), tmp_path)
    result = spice.run(spice.Job("tolerant", deck, tolerate=(r"singular matrix",)), tmp_path)
    assert result.values["v(a)"] == pytest.approx(1.0)
    with pytest.raises(spice.SpiceError, match="no convergence"):
        spice.run(spice.Job("other", deck.replace("singular matrix:  check node a", "no convergence"),
                            tolerate=(r"singular matrix",)), tmp_path)


@pytest.mark.parametrize("first, second", [(("1k", "3k"), ("3k", "1k")),
                                           (("3k", "1k"), ("1k", "3k"))])
def test_run_all_keeps_job_order(tmp_path, first, second):
    # the first job is slow, so it finishes after the second
    jobs = [divider("first", *first, extra_control=DELAY, expect=("vtap_v",)),
            divider("second", *second, expect=("vtap_v",))]
    results = spice.run_all(jobs, tmp_path, workers=2)
    assert [r.name for r in results] == ["first", "second"]
    taps_v = [r.values["vtap_v"] for r in results]
    hand_v = [float(b[0]) / (float(t[0]) + float(b[0])) for t, b in (first, second)]
    assert taps_v == pytest.approx(hand_v, rel=1e-6)
    assert (tmp_path / "first" / "ngspice.out").is_file()


def test_run_all_failure_raises(tmp_path):
    jobs = [divider("good_a", expect=("vtap_v",)),
            divider("bad", extra_netlist="d1 tap 0 no_such_diode"),
            divider("good_b", expect=("vtap_v",))]
    with pytest.raises(spice.SpiceError, match=r"^bad: ngspice failed: .*1 of 3 runs failed"):
        spice.run_all(jobs, tmp_path, workers=2)


def test_run_all_repeated_name_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="repeat"):
        spice.run_all([divider("div"), divider("div")], tmp_path)


def test_read_wrdata_written_file(tmp_path):
    sweep = "dc vin 0 1 0.25\nwrdata sweep.txt v(tap) v(in)"
    result = spice.run(divider("sweep", extra_control=sweep), tmp_path)
    table = spice.read_wrdata(result.folder / "sweep.txt", 4)
    assert table.shape == (5, 4)
    assert table[:, 0] == pytest.approx(np.linspace(0, 1, 5))
    assert table[:, 1] == pytest.approx(0.75 * table[:, 3])


def test_read_wrdata_names_and_single_scale(tmp_path):
    sweep = "dc vin 0 1 0.25\nset wr_vecnames\nset wr_singlescale\nwrdata sweep.txt v(tap) v(in)"
    result = spice.run(divider("sweep", extra_control=sweep), tmp_path)
    assert (result.folder / "sweep.txt").read_text().split()[:3] == ["v-sweep", "v(tap)", "v(in)"]
    table = spice.read_wrdata(result.folder / "sweep.txt", 3)
    assert table.shape == (5, 3)
    assert table[:, 1] == pytest.approx(0.75 * table[:, 2])


@pytest.mark.parametrize("text, cause", [
    (None, "No such file"),
    (" 0.0 0.0 0.0 0.0\n 0.5 0.375 0.5\n", "line 2: 3 numbers, 4 expected"),
    (" 0.0 0.0 0.0 0.0\n 0.5 0.375 0.5 abc\n", "line 2: not a finite number"),
    (" v-sweep v(tap) v-sweep v(in)\n 0.0 v(tap) 0.0 0.0\n", "line 2: not a finite number"),
    (" 0.0 0.0 0.0 0.0\n v-sweep v(tap) v-sweep v(in)\n", "line 2: not a finite number"),
    (" v-sweep v(tap) v-sweep v(in)\n\n", "no rows"),
])
def test_read_wrdata_bad_file(tmp_path, text, cause):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SpiceError, match=cause):
        spice.read_wrdata(path, 4)


def test_num_threads_inserted_when_missing(tmp_path):
    deck = DIVIDER.format(top="1k", bottom="3k", extra_netlist="",
                          extra_control='echo "threads = $num_threads"')
    deck = deck.replace("set num_threads=1\n", "")
    result = spice.run(spice.Job("div", deck, expect=("threads",)), tmp_path)
    assert result.values["threads"] == 1
    ran = (result.folder / "deck.sp").read_text().splitlines()
    assert ran[ran.index(".control") + 1] == "set num_threads=1"


def test_other_thread_count_refused(tmp_path):
    deck = DIVIDER.format(top="1k", bottom="3k", extra_netlist="", extra_control="")
    with pytest.raises(spice.SpiceError, match="num_threads=4"):
        spice.run(spice.Job("div", deck.replace("num_threads=1", "num_threads=4")), tmp_path)


def test_iteration_limit_override_kept(tmp_path):
    # `option` prints the limits ngspice really uses
    result = spice.run(divider("div", extra_netlist=".options itl1=7", extra_control="option"),
                       tmp_path)
    assert "itl1 (DC iterations) = 7" in result.stdout
    assert "itl2 (DC transfer curve iterations) = 200" in result.stdout
    assert "itl4 (transient iterations) = 100" in result.stdout
    ran = (result.folder / "deck.sp").read_text()
    assert ran.count("itl1=") == 1


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(divider("div"), tmp_path)


def test_hung_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "GUARD_S", 1.0)
    endless = "let count = 0\nwhile count >= 0\nlet count = count + 1\nend"
    with pytest.raises(spice.SpiceError, match="div: ngspice did not finish in 1 s"):
        spice.run(divider("div", extra_control=endless), tmp_path)


def test_sky130_nfet_runs_clean(tmp_path):
    # the one test that loads the kit (about 10 s): its chatter must not fail a run
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined",
                           "sky130.lib.spice")
    deck = f"""\
* nfet_01v8_lvt W/L = 1/0.5 at vgs = vds = 0.6 V, tt
.lib {library} tt
vd d 0 0.6
vg g 0 0.6
xm1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1
.control
op
let id_a = -i(vd)
let gm_s = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
print id_a gm_s
dc vg 0 1.2 0.05
wrdata id_vgs.txt -i(vd)
.endc
.end
"""
    result = spice.run(spice.Job("nfet", deck, expect=("id_a", "gm_s")), tmp_path)
    gm_over_id = result.values["gm_s"] / result.values["id_a"]
    assert 1.0 < result.values["id_a"] * 1e6 < 20.0
    assert 5.0 < gm_over_id < 25.0
    table = spice.read_wrdata(result.folder / "id_vgs.txt", 2)
    assert table.shape == (25, 2)
    assert np.all(np.diff(table[:, 1]) > 0)


def test_log_values_are_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * deck\nNote: gmin stepping\ngain_db = 4.974e+01\nv(xdut.x) = 0.52\n"
                   "op at 3m with gminfactor 2: a node = out of the rails\n")
    assert spice.read_log_values(log) == {"gain_db": 49.74, "v(xdut.x)": 0.52}


@pytest.mark.parametrize("value", ["nan", "inf", "4.9e+01x"])
def test_a_log_value_that_is_no_finite_number_raises(tmp_path, value):
    log = tmp_path / "run.log"
    log.write_text(f"gain_db = {value}\n")
    with pytest.raises(spice.SpiceError, match="unparsed line"):
        spice.read_log_values(log)


def test_a_missing_log_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="no log"):
        spice.read_log_values(tmp_path / "run.log")
