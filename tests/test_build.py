"""Magic build of a layout (layout/build.tcl and the Makefile's rule): a failed build leaves no view."""

import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from gauge import kit

ROOT = Path(__file__).resolve().parents[1]
CELL = "bad"

# a generated script that paints, then stops with a Tcl error
PAINT_THEN_ERROR = """units microns
box values 0 0 1 1; paint metal1
error "deliberate error after some paint"
"""

# a script that builds, with a writeall that fails: the GDS is written first and must go
WRITEALL_FAILS = """units microns
box values 0 0 1 1; paint metal1
proc writeall {args} { error "deliberate writeall failure" }
"""

# a script that leaves build.tcl's own next command broken: an error outside the watched source
NO_DRC = """units microns
box values 0 0 1 1; paint metal1
rename drc {}
"""


def stale_views(build: Path) -> list[Path]:
    """An old GDS and .mag of the cell, an hour old, as a previous good build left them."""
    views = [build / "gds" / f"{CELL}.gds", build / "mag" / f"{CELL}.mag"]
    old = time.time() - 3600
    for view in views:
        view.parent.mkdir(parents=True, exist_ok=True)
        view.write_text("stale view of an earlier build\n")
        os.utime(view, (old, old))
    return views


def magic_build(tmp_path: Path, script: Path) -> subprocess.CompletedProcess:
    # no Magic fails here, never skips
    assert shutil.which("magic"), "magic is not on PATH"
    env = dict(os.environ, CELL=CELL, TCL=str(script), BUILD=str(tmp_path / "build"))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc()),
                           str(ROOT / "layout" / "build.tcl")], cwd=ROOT, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("text, says", [
    (PAINT_THEN_ERROR, "deliberate error after some paint"),
    (WRITEALL_FAILS, "deliberate writeall failure"),
    (NO_DRC, 'invalid command name "drc"'),
], ids=["paint_then_error", "writeall_fails", "uncaught_error"])
def test_failed_build_leaves_no_view(tmp_path, text, says):
    views = stale_views(tmp_path / "build")
    script = tmp_path / f"{CELL}.tcl"
    script.write_text(text)
    run = magic_build(tmp_path, script)
    log = run.stdout + run.stderr
    assert run.returncode != 0, log[-2000:]
    assert says in log
    assert [v for v in views if v.exists()] == []


def test_writeall_failure_comes_after_the_gds_was_written(tmp_path):
    # the case above removes a GDS of this very run, not only the stale one
    script = tmp_path / f"{CELL}.tcl"
    script.write_text(WRITEALL_FAILS)
    run = magic_build(tmp_path, script)
    assert run.returncode != 0
    assert "Generating output for cell bad" in run.stdout
    assert not (tmp_path / "build" / "gds" / f"{CELL}.gds").exists()


def test_missing_script_leaves_no_view(tmp_path):
    views = stale_views(tmp_path / "build")
    run = magic_build(tmp_path, tmp_path / "missing.tcl")
    assert run.returncode != 0
    assert "no script" in run.stderr
    assert [v for v in views if v.exists()] == []


def test_good_script_builds_both_views(tmp_path):
    # the repair must not cost a good build its views
    views = stale_views(tmp_path / "build")
    script = tmp_path / f"{CELL}.tcl"
    script.write_text("units microns\nbox values 0 0 1 1; paint metal1\n")
    run = magic_build(tmp_path, script)
    assert run.returncode == 0, (run.stdout + run.stderr)[-2000:]
    for view in views:
        assert view.is_file() and "stale" not in view.read_text(errors="replace")


def test_make_rule_leaves_no_view(tmp_path):
    # the Makefile's build/gds/%.gds rule on a copy of the project's make files; -o keeps make
    # from regenerating the script and from measuring the device tables that its rule needs
    assert shutil.which("make"), "make is not on PATH"
    for name in ("Makefile", "pyproject.toml", "layout/build.tcl"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    views = stale_views(tmp_path / "build")
    script = tmp_path / "build" / "layout" / f"{CELL}.tcl"
    script.parent.mkdir(parents=True)
    script.write_text(PAINT_THEN_ERROR)
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root().parent))
    run = subprocess.run(["make", "-o", f"build/layout/{CELL}.tcl", "-o", "tables", f"build/gds/{CELL}.gds"],
                         cwd=tmp_path, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                         text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode != 0, log[-2000:]
    assert "deliberate error after some paint" in log
    assert [v for v in views if v.exists()] == []
