"""The open_tail fault script, run on copies of the built lim_amp layout."""

import re
import shutil
import subprocess
from pathlib import Path

from gauge import kit

ROOT = Path(__file__).parents[1]
SCRIPT = ROOT / "tests" / "faults" / "open_tail.tcl"
BUILT = ROOT / "build" / "mag"


def magic(root, script, wait=True):
    # no Magic or no built layout fails here, never skips
    assert shutil.which("magic"), "magic is not on PATH"
    run = subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc()), str(script)],
                           cwd=root, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
    if not wait:
        return run
    log, _ = run.communicate(timeout=300)
    return run.returncode, log


def copy_project(tmp_path, name):
    # lim_amp.mag still names the parts' folder of the tree that built it, as in signoff's copies
    assert (BUILT / "lim_amp.mag").is_file(), f"no built layout in {BUILT} (make layout)"
    root = tmp_path / name
    shutil.copytree(BUILT, root / "build" / "mag")
    (root / "build" / "gds").mkdir()
    return root


def own_parts(root):
    mag = root / "build" / "mag" / "lim_amp.mag"
    text = re.sub(r"^(use \S+\s+\S+) \S+$", r"\1", mag.read_text(), flags=re.M)
    mag.write_text(text)


def hold_s1_stage(tmp_path):
    # another Magic with the built s1_stage.mag open, as the other open_tail build is in the faults check
    root = copy_project(tmp_path, "holder")
    script = tmp_path / "hold.tcl"
    script.write_text("cd build/mag\nload lim_amp\nload s1_stage\nputs held\nflush stdout\nafter 120000\nquit -noprompt\n")
    holder = magic(root, script, wait=False)
    for line in holder.stdout:
        if line.strip() == "held":
            return holder
    holder.kill()
    raise AssertionError("the holding Magic did not load lim_amp")


def test_cuts_the_tail_while_another_magic_holds_the_cell(tmp_path):
    holder = hold_s1_stage(tmp_path)
    try:
        root = copy_project(tmp_path, "faulted")
        code, log = magic(root, SCRIPT)
    finally:
        holder.kill()
        holder.communicate()
    assert code == 0, log[-2000:]
    assert "open_tail: cut the metal 1 over s1_stage's tail sources" in log
    assert (root / "build" / "gds" / "s1_stage.gds").stat().st_size > 0
    assert (root / "build" / "gds" / "lim_amp.gds").stat().st_size > 0


def test_held_cell_left_locked_fails(tmp_path):
    unlocked = tmp_path / "open_tail_locked.tcl"
    text = SCRIPT.read_text()
    assert "locking disable\n" in text
    unlocked.write_text(text.replace("locking disable\n", ""))
    holder = hold_s1_stage(tmp_path)
    try:
        root = copy_project(tmp_path, "faulted")
        code, log = magic(root, unlocked)
    finally:
        holder.kill()
        holder.communicate()
    assert code != 0
    assert "is still there" in log
    assert not (root / "build" / "gds" / "lim_amp.gds").exists()


def test_layout_without_a_tail_instance_fails(tmp_path):
    root = copy_project(tmp_path, "faulted")
    own_parts(root)
    mag = root / "build" / "mag" / "s1_stage.mag"
    text, count = re.subn(r"^(use \S+\s+)tail$", r"\1sink", mag.read_text(), flags=re.M)
    assert count == 1
    mag.write_text(text)
    code, log = magic(root, SCRIPT)
    assert code != 0
    assert "no instance named tail" in log


def test_tail_with_no_metal_above_it_fails(tmp_path):
    root = copy_project(tmp_path, "faulted")
    own_parts(root)
    mag = root / "build" / "mag" / "s1_stage.mag"
    # the tail moved 100 um below the cell, where nothing is drawn
    text, count = re.subn(r"^(use \S+\s+tail\ntimestamp \d+\ntransform 1 0 -?\d+ 0 1) -?\d+$",
                          r"\1 -20000", mag.read_text(), flags=re.M)
    assert count == 1
    mag.write_text(text)
    code, log = magic(root, SCRIPT)
    assert code != 0
    assert "no metal 1 over s1_stage's tail sources" in log
