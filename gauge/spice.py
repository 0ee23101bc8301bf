"""Batch ngspice runner: one deck a run folder, one thread a run, iteration limits by count."""

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path, PurePosixPath

import numpy as np

# a line of ngspice's output (stdout or stderr) that matches one of these fails
# the run; checked before anything else.  gmin stepping failures are left out:
# source stepping follows them and may converge (test_gmin_failure_rescued)
FAILURE_LINES = [re.compile(pattern) for pattern in (
    r"(?i)iteration limit(?!s)",           # not the "Iteration limits:" of `option`
    r"(?i)no convergence",
    r"(?i)timestep too small",
    r"(?i)singular matrix",
    r"(?i)source stepping failed",
    r"(?i)simulation\(s\) aborted",
    r"(?i)could not find a valid modelname",
    r"(?i)can't find model",
    r"(?i)is not a valid .* line",         # ngspice drops a bad instance line and runs on
    r"(?i)\bfatal\b",
    r"^\s*(Error|ERROR)\b",
    r"(?i)error:",
    r"^\s*Warning from checkvalid",        # a printed or computed vector does not exist
    r"(?i)is not available for device",
    r"(?i)no such command",
    r"(?i)no such file or directory",      # wrdata into a missing folder, among others
    r"^\s*meas\b.*\bfailed!",
)]

# ngspice's own chatter, never a value: banners, progress, table rules and
# ordinary warnings (model checks, commands ignored in batch mode)
CHATTER_LINES = [re.compile(pattern) for pattern in (
    r"^\s*Note:",
    r"^\s*Warning:",
    r"^\s*Circuit:",
    r"^\s*Doing analysis",
    r"^\s*Using (SPARSE|KLU)",
    r"^\s*No\. of Data Rows",
    r"^\s*Reference value",
    r"^\s*Initial Transient Solution",
    r"^\s*Node\s+(Last )?Voltage",
    r"^\s*-+\s*$",
)]

# "name = value" from print, echo and meas; a name is one token ("v(out)", "gm_s")
VALUE_LINE = re.compile(r"^\s*(?P<name>[^\s=]+)\s*=\s*(?P<value>\S*)")

RUN_NAME = re.compile(r"[A-Za-z0-9_.-]+")

# newton iterations: dc operating point, dc sweep point, transient time point
ITERATION_LIMITS = {"itl1": 400, "itl2": 200, "itl4": 100}

# not a working limit (runs are limited by iteration counts): only a guard so
# that a hung ngspice fails CI instead of holding it
GUARD_S = 3600.0

DECK_FILE = "deck.sp"
LOG_FILE = "ngspice.out"


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    name: str                    # run folder name, unique within a batch: [A-Za-z0-9_.-]+
    deck: str                    # full ngspice deck text (title line first)
    files: dict[str, str] = field(default_factory=dict)   # written into the run folder first
    expect: tuple[str, ...] = ()  # names that must be printed as "name = value"
    # failure lines (regular expressions) that this run's caller judges by its own check of the result
    tolerate: tuple[str, ...] = ()


@dataclass(frozen=True)
class Result:
    name: str
    folder: Path
    values: dict[str, float]     # every "name = value" line ngspice printed; the last one wins
    stdout: str                  # ngspice's stdout; stderr is in ngspice.out only


def prepare_deck(deck: str, name: str = "deck") -> str:
    """The deck as it is run: iteration limits added, one thread checked.

    `.options itl1=400 itl2=200 itl4=100` goes after the title line, less every
    limit that the deck's own .options lines set, so the deck's values stand.
    `set num_threads=1` is inserted right after the first .control line when no
    .control block sets it; a deck that sets another thread count is refused.
    """
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise SpiceError(f"{name}: the deck is empty or has no title line")

    set_limits = set()
    in_options = False
    for line in lines[1:]:
        if re.match(r"\s*\.opt", line, re.I):
            in_options = True
        elif not (in_options and line.lstrip().startswith("+")):
            in_options = False
        if in_options:
            set_limits.update(key.lower() for key in re.findall(r"\b(itl\d)\s*=", line, re.I))

    control_at = None
    threads_set = False
    in_control = False
    for number, line in enumerate(lines[1:], 1):
        if re.match(r"\s*\.control\b", line, re.I):
            in_control = True
            control_at = number if control_at is None else control_at
        elif re.match(r"\s*\.endc\b", line, re.I):
            in_control = False
        elif in_control:
            threads = re.match(r"\s*set\s+num_threads\s*=\s*(\S+)", line, re.I)
            if threads:
                if threads.group(1) != "1":
                    raise SpiceError(f"{name}: the deck sets num_threads={threads.group(1)}; "
                                     "a run is one thread")
                threads_set = True
    if control_at is None:
        raise SpiceError(f"{name}: the deck has no .control block")

    if not threads_set:
        lines.insert(control_at + 1, "set num_threads=1")
    limits = " ".join(f"{key}={count}" for key, count in ITERATION_LIMITS.items()
                      if key not in set_limits)
    if limits:
        lines[1:1] = ["* iteration limits by count, added by gauge.spice", f".options {limits}"]
    return "\n".join(lines) + "\n"


def check_run_name(name: str) -> None:
    if not RUN_NAME.fullmatch(name) or name in (".", ".."):
        raise SpiceError(f"run name {name!r} is not a folder name of [A-Za-z0-9_.-]")


def fresh_folder(folder: Path) -> None:
    if folder.is_symlink() or folder.is_file():
        folder.unlink()
    elif folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


def write_files(job: Job, folder: Path) -> None:
    for file_name, text in job.files.items():
        path = PurePosixPath(file_name)
        if (path.is_absolute() or not path.parts or ".." in path.parts
                or str(path) in (DECK_FILE, LOG_FILE)):
            raise SpiceError(f"{job.name}: file name {file_name!r} is not a new file "
                             "inside the run folder")
        target = folder / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)


def decode(output: bytes | str | None) -> str:
    if output is None:
        return ""
    if isinstance(output, str):
        return output
    return output.decode("utf-8", "replace")


def write_log(folder: Path, stdout: str, stderr: str) -> None:
    # streams kept apart: ngspice buffers stdout, so a shared file splits lines
    text = stdout
    if stderr:
        text += ("" if not text or text.endswith("\n") else "\n") + "---- stderr ----\n" + stderr
    (folder / LOG_FILE).write_text(text)


def parse_number(text: str) -> float | None:
    try:
        number = float(text)
    except ValueError:
        return None
    return number if math.isfinite(number) else None


def is_failure(line: str) -> bool:
    return any(pattern.search(line) for pattern in FAILURE_LINES)


def is_chatter(line: str) -> bool:
    return any(pattern.search(line) for pattern in CHATTER_LINES)


def read_output(job: Job, folder: Path, stdout: str, stderr: str, exit_code: int) -> Result:
    log = folder / LOG_FILE
    tolerated = [re.compile(pattern) for pattern in job.tolerate]
    failures = [line.strip() for line in (stderr + "\n" + stdout).splitlines()
                if is_failure(line) and not any(pattern.search(line) for pattern in tolerated)]
    if failures:
        more = f" (+{len(failures) - 1} more failure lines)" if len(failures) > 1 else ""
        raise SpiceError(f"{job.name}: ngspice failed: {failures[0]!r}{more}; see {log}")
    if exit_code != 0:
        raise SpiceError(f"{job.name}: ngspice exited with {exit_code}; see {log}")

    values: dict[str, float] = {}
    for line in stdout.splitlines():
        if is_chatter(line):
            continue
        found = VALUE_LINE.match(line)
        if found is None:
            continue
        number = parse_number(found.group("value"))
        if number is None:
            raise SpiceError(f"{job.name}: unparsed line {line.strip()!r}: the value is not "
                             f"a finite number; see {log}")
        values[found.group("name")] = number

    missing = [name for name in job.expect if name not in values]
    if missing:
        raise SpiceError(f"{job.name}: not printed: {', '.join(missing)}; see {log}")
    return Result(job.name, folder, values, stdout)


def run(job: Job, root: Path) -> Result:
    """One `ngspice -b deck.sp` in root/job.name/, run from there with stdin closed."""
    check_run_name(job.name)
    deck = prepare_deck(job.deck, job.name)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError(f"{job.name}: ngspice is not on PATH")

    folder = Path(root).resolve() / job.name
    try:
        fresh_folder(folder)
        write_files(job, folder)
        (folder / DECK_FILE).write_text(deck)
    except OSError as error:
        raise SpiceError(f"{job.name}: cannot write the run folder {folder}: {error}") from error

    guard_s = GUARD_S
    try:
        done = subprocess.run([ngspice, "-b", DECK_FILE], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, timeout=guard_s)
    except subprocess.TimeoutExpired as hung:
        write_log(folder, decode(hung.stdout), decode(hung.stderr))
        raise SpiceError(f"{job.name}: ngspice did not finish in {guard_s:g} s, killed; "
                         f"see {folder / LOG_FILE}") from None
    except OSError as error:
        raise SpiceError(f"{job.name}: cannot start ngspice: {error}") from error

    stdout, stderr = decode(done.stdout), decode(done.stderr)
    write_log(folder, stdout, stderr)
    return read_output(job, folder, stdout, stderr, done.returncode)


def run_all(jobs: list[Job], root: Path, workers: int | None = None) -> list[Result]:
    """Run the jobs, at most `workers` ngspice processes at once; results in job order.

    Threads only start the ngspice processes and wait on them. On a failure the
    jobs not yet started are cancelled and the running ones finish; then the
    failure of the earliest failed job in the list is raised.
    """
    jobs = list(jobs)
    names = [job.name for job in jobs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SpiceError(f"run names repeat within the batch: {', '.join(repeated)}")
    if not jobs:
        return []
    workers = (os.cpu_count() or 1) if workers is None else workers
    if workers < 1:
        raise ValueError(f"workers = {workers}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = [pool.submit(run, job, root) for job in jobs]
        concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_EXCEPTION)
        for future in futures:
            future.cancel()
    # leaving the pool has waited for the running jobs

    cancelled = sum(future.cancelled() for future in futures)
    failed = [future.exception() for future in futures
              if not future.cancelled() and future.exception() is not None]
    if failed:
        first = failed[0]
        if not isinstance(first, SpiceError):
            raise first
        raise SpiceError(f"{first} [batch: {len(failed)} of {len(jobs)} runs failed, "
                         f"{cancelled} cancelled]") from first
    return [future.result() for future in futures]


# a whole line "name = number", as print and meas write a value into a log
LOG_VALUE_LINE = re.compile(r"^\s*(?P<name>\S+) = (?P<value>\S+)\s*$")


def read_log_values(path: Path) -> dict[str, float]:
    """Every "name = number" line of an ngspice log; a missing log, or such a line whose value is
    no finite number, raises."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no log {path}")
    values: dict[str, float] = {}
    for line in path.read_text(errors="replace").splitlines():
        found = LOG_VALUE_LINE.match(line)
        if found is None:
            continue
        number = parse_number(found.group("value"))
        if number is None:
            raise SpiceError(f"{path}: unparsed line {line.strip()!r}: the value is not a finite number")
        values[found.group("name")] = number
    return values


def read_wrdata(path: Path, columns: int) -> np.ndarray:
    """An ngspice wrdata file as an array of rows by `columns`.

    wrdata writes a scale and a value column a vector (scale, real, imaginary
    for a complex one), so two real vectors are four columns; with
    `set wr_singlescale` one scale column leads. A first line of `columns`
    names (`set wr_vecnames`) and blank lines are skipped; a short, long or
    non-numeric line anywhere else fails.
    """
    if columns < 1:
        raise ValueError(f"columns = {columns}")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"wrdata file {path}: {error.strerror or error}") from error
    rows = []
    header_allowed = True
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        is_header = (header_allowed and len(fields) == columns
                     and all(parse_number(item) is None for item in fields))
        header_allowed = False
        if is_header:
            continue
        if len(fields) != columns:
            raise SpiceError(f"wrdata file {path} line {number}: {len(fields)} numbers, "
                             f"{columns} expected: {line.strip()!r}")
        row = [parse_number(item) for item in fields]
        if None in row:
            raise SpiceError(f"wrdata file {path} line {number}: not a finite number: "
                             f"{line.strip()!r}")
        rows.append(row)
    if not rows:
        raise SpiceError(f"wrdata file {path}: no rows")
    return np.array(rows, dtype=float)
