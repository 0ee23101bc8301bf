"""Flat view of a built layout through Magic: paint, labels, extracted devices and net queries."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from gauge import kit

MAGIC_TIMEOUT_S = 300
DONE = "layout_db: done"

# stderr lines that are not errors: the extractor's count of warnings (shorted dummies
# give one each) and Tcl's note on a high open-file limit
BENIGN = re.compile(r"^((\S+: )?\d+ warnings?\.?|Total of \d+ warnings?\.?|WARNING: RLIMIT_NOFILE .*)$")


class LayoutError(Exception):
    """The layout could not be read: a check on it cannot run."""


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def center2(self) -> tuple[int, int]:
        # doubled, to stay on integers
        return self.x0 + self.x1, self.y0 + self.y1

    def contains(self, x: int, y: int) -> bool:
        return self.x0 <= x < self.x1 and self.y0 <= y < self.y1


@dataclass(frozen=True)
class Device:
    model: str
    x: int                  # a point on the gate or body, as Magic's extractor gives it
    y: int
    l: int                  # internal units
    w: int
    substrate: str
    terminals: tuple[str, ...]   # MOS: gate, then source and drain; resistor: its two ends
    kind: str               # "mos" or "res"


@dataclass
class FlatLayout:
    cell: str
    unit_um: float
    paint: dict[str, list[Rect]] = field(default_factory=dict)
    labels: list[tuple[str, str, int, int]] = field(default_factory=list)  # text, layer, x, y
    devices: list[Device] = field(default_factory=list)
    workdir: Path = Path(".")

    def rects(self, *layers: str) -> list[Rect]:
        return [r for layer in layers for r in self.paint.get(layer, [])]


def magic_command(script: Path) -> list[str]:
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc()), str(script)]


def run_magic(script_text: str, workdir: Path, name: str) -> str:
    """Run a Tcl script in Magic; any error, any stderr output or a missing end marker raises."""
    script = workdir / f"{name}.tcl"
    script.write_text(script_text + f'\nputs "{DONE}"\nquit -noprompt\n')
    try:
        run = subprocess.run(magic_command(script), cwd=workdir, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"Magic did not finish {name} within {MAGIC_TIMEOUT_S} s") from error
    (workdir / f"{name}.out").write_text(run.stdout + run.stderr)
    errors = [line for line in run.stderr.splitlines()
              if line.strip() and not BENIGN.match(line.strip())]
    if run.returncode != 0 or errors or DONE not in run.stdout:
        detail = "; ".join(errors[-5:]) or run.stdout.strip().splitlines()[-1:]
        raise LayoutError(f"Magic failed in {name} (exit {run.returncode}): {detail}")
    return run.stdout


def flatten_script(cell: str, layout: Path) -> str:
    path = layout.resolve()
    if layout.suffix == ".gds":
        read = f"""gds readonly true
gds read {{{path}}}
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{ puts stderr "layout_db: no cell {cell} in {path}" }}
load {cell}"""
    else:
        read = f"addpath {{{path.parent}}}\nload {{{path.with_suffix('')}}}"
    return f"""{read}
select top cell
if {{[lindex [box values] 2] <= [lindex [box values] 0]}} {{ puts stderr "layout_db: cell {cell} is empty" }}
flatten {cell}_flat
load {cell}_flat
save {cell}_flat
extract no all
extract do local
extract all
"""


def parse_mag(text: str, flat: FlatLayout) -> None:
    if not text.startswith("magic"):
        raise LayoutError("the flattened .mag has no magic header")
    scale = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    if scale is None:
        raise LayoutError("the flattened .mag has no magscale line")
    # sky130A: 10 nm a lambda; magscale n d gives d internal units to n lambda
    flat.unit_um = 0.01 * int(scale.group(1)) / int(scale.group(2))
    layer = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("<< "):
            layer = line[3:].rstrip(" >")
        elif line.startswith("rect ") and layer:
            values = line.split()[1:]
            if len(values) != 4:
                raise LayoutError(f"flattened .mag line {number}: {line!r}")
            flat.paint.setdefault(layer, []).append(Rect(*map(int, values)))
        elif line.startswith(("rlabel ", "flabel ")):
            parts = line.split()
            try:
                offset = 1 if parts[0] == "rlabel" else 3
                x, y = int(parts[offset + 1]), int(parts[offset + 2])
                flat.labels.append((parts[-1], parts[offset], x, y))
            except (IndexError, ValueError) as error:
                raise LayoutError(f"flattened .mag line {number}: {line!r}") from error


DEVICE = re.compile(r'^device (msubckt|rsubckt) (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ (.*)$')


def parse_ext(text: str, flat: FlatLayout) -> None:
    if not re.search(r"^tech sky130A$", text, re.M):
        raise LayoutError("the extraction names no sky130A technology")
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("device "):
            continue
        found = DEVICE.match(line)
        if found is None:
            raise LayoutError(f"extraction line {number} not understood: {line[:80]!r}")
        kind = "mos" if found.group(1) == "msubckt" else "res"
        rest = found.group(5)
        params = dict(re.findall(r"\b(l|w)=(\d+)", rest.split('"')[0]))
        nets = re.findall(r'"([^"]*)"', rest)
        if "l" not in params or len(nets) < 4:
            raise LayoutError(f"extraction line {number} lacks l or terminals: {line[:80]!r}")
        # resistor: substrate, body node, two ends; MOS: substrate, gate, source, drain
        terminals = tuple(nets[2:4]) if kind == "res" else tuple(nets[1:4])
        flat.devices.append(Device(found.group(2), int(found.group(3)), int(found.group(4)),
                                   int(params["l"]), int(params.get("w", 0)), nets[0],
                                   terminals, kind))


def read_layout(cell: str, layout: Path, workdir: Path) -> FlatLayout:
    """Flatten and extract the built cell in Magic, then read its paint, labels and devices."""
    layout = Path(layout)
    if not layout.is_file():
        raise LayoutError(f"no layout file {layout}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    run_magic(flatten_script(cell, layout), workdir, "flatten")
    flat = FlatLayout(cell, 0.0, workdir=workdir)
    try:
        parse_mag((workdir / f"{cell}_flat.mag").read_text(), flat)
        parse_ext((workdir / f"{cell}_flat.ext").read_text(), flat)
    except OSError as error:
        raise LayoutError(f"Magic wrote no flattened view of {cell}: {error}") from error
    if not flat.devices:
        raise LayoutError(f"{cell}: Magic extracted no device")
    return flat


def nets_at(flat: FlatLayout, points: list[tuple[int, int]]) -> list[set[str]]:
    """Labels of the net under each point, by Magic's own connectivity (select net)."""
    lines = [f"load {{{flat.workdir.resolve()}/{flat.cell}_flat}}", "select top cell"]
    for index, (x, y) in enumerate(points):
        lines += [f"box values {x}i {y}i {x}i {y}i", "select clear", "select net",
                  "set names {}",
                  "foreach item [lindex [what -list] 1] { lappend names [lindex $item 0] }",
                  f'puts "net {index}: [lsort -unique $names]"']
    output = run_magic("\n".join(lines), flat.workdir, "nets")
    found = {}
    for line in output.splitlines():
        head = re.match(r"^net (\d+):(.*)$", line)
        if head:
            found[int(head.group(1))] = set(head.group(2).split())
    if len(found) != len(points):
        raise LayoutError(f"Magic answered {len(found)} of {len(points)} net queries")
    return [found[index] for index in range(len(points))]


def layout_path(cell: str, build: Path = Path("build")) -> Path:
    mag = Path(build) / "mag" / f"{cell}.mag"
    return mag if mag.exists() or not (Path(build) / "gds" / f"{cell}.gds").exists() \
        else Path(build) / "gds" / f"{cell}.gds"
