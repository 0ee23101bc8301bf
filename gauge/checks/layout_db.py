"""Flat view of a built layout through Magic: paint, labels, extracted devices and net queries."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

from gauge import kit

MAGIC_TIMEOUT_S = 300
DONE = "layout_db: done"

# stderr lines that are not errors: the extractor's count of warnings (shorted dummies
# give one each) and Tcl's note on a high open-file limit
BENIGN = re.compile(r"^((\S+: )?\d+ warnings?\.?|Total of \d+ warnings?\.?|WARNING: RLIMIT_NOFILE .*)$")

# the extractor's warnings on a layout that can still be read in part; the check says what
# each one keeps it from judging. Magic names no device with several lengths
SHORTED_PORTS = re.compile(r'^Warning:\s+Ports "([^"]+)" and "([^"]+)" are electrically shorted\.?$')
SEVERAL_LENGTHS = re.compile(r"^Device has multiple lengths:\s+scaling all widths to length \d+$")
EXTRACT_WARNINGS = (SHORTED_PORTS, SEVERAL_LENGTHS)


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

    @property
    def area(self) -> int:
        return (self.x1 - self.x0) * (self.y1 - self.y0)

    def touches(self, other: "Rect") -> bool:
        """Overlap or a shared edge of some length; a shared corner alone does not connect."""
        dx = min(self.x1, other.x1) - max(self.x0, other.x0)
        dy = min(self.y1, other.y1) - max(self.y0, other.y0)
        return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


@dataclass(frozen=True)
class Device:
    model: str
    x: int                  # a point on the gate or body, as Magic's extractor gives it
    y: int
    l: int                  # internal units
    w: float                # MOS: Magic's w; resistor: the mean of its two ends' contact lengths
    substrate: str
    terminals: tuple[str, ...]   # MOS: gate, then source and drain; resistor: its two ends
    kind: str               # "mos" or "res"
    body: "Rect | None" = None   # bounding box of the gate or body paint under (x, y)
    notched: bool = False        # that paint is not one rectangle: the device has several lengths


@dataclass
class FlatLayout:
    cell: str
    unit_um: float
    paint: dict[str, list[Rect]] = field(default_factory=dict)
    labels: list[tuple[str, str, int, int]] = field(default_factory=list)  # text, layer, x, y
    devices: list[Device] = field(default_factory=list)
    workdir: Path = Path(".")
    # names that Magic joined into one net (equiv lines, shorted ports), each set of two or more
    shorted: list[frozenset[str]] = field(default_factory=list)
    # the extractor's warnings that the check can still read past (EXTRACT_WARNINGS), verbatim
    warnings: list[str] = field(default_factory=list)

    def rects(self, *layers: str) -> list[Rect]:
        return [r for layer in layers for r in self.paint.get(layer, [])]

    def names(self, net: str) -> frozenset[str]:
        """Every name that Magic gives the net: more than one if ports or labels are shorted."""
        return next((names for names in self.shorted if net in names), frozenset((net,)))

    @property
    def several_lengths(self) -> int:
        """How many devices Magic reports with several lengths."""
        return sum(bool(SEVERAL_LENGTHS.match(line)) for line in self.warnings)


def magic_command(script: Path) -> list[str]:
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc()), str(script)]


def run_magic(script_text: str, workdir: Path, name: str) -> str:
    """Run a Tcl script in Magic; any error, any stderr output or a missing end marker raises."""
    return run_magic_noting(script_text, workdir, name, ())[0]


def run_magic_noting(script_text: str, workdir: Path, name: str,
                     known: tuple[re.Pattern, ...]) -> tuple[str, list[str]]:
    """As run_magic, but stderr lines that match a known pattern are returned, not raised."""
    script = workdir / f"{name}.tcl"
    script.write_text(script_text + f'\nputs "{DONE}"\nquit -noprompt\n')
    try:
        run = subprocess.run(magic_command(script), cwd=workdir, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"Magic did not finish {name} within {MAGIC_TIMEOUT_S} s") from error
    (workdir / f"{name}.out").write_text(run.stdout + run.stderr)
    lines = [line.strip() for line in run.stderr.splitlines()
             if line.strip() and not BENIGN.match(line.strip())]
    noted = [line for line in lines if any(p.match(line) for p in known)]
    errors = [line for line in lines if line not in noted]
    if run.returncode != 0 or errors or DONE not in run.stdout:
        detail = "; ".join(errors[-5:]) or run.stdout.strip().splitlines()[-1:]
        raise LayoutError(f"Magic failed in {name} (exit {run.returncode}): {detail}")
    return run.stdout, noted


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


# device TYPE MODEL x0 y0 x1 y1 [name=value ..] "substrate" then, a terminal each,
# "net" length attributes; a MOS's terminals are gate, source, drain, a resistor's its body
# node and two ends. The kit gives res_xhigh_po_0p35 only l (its width is the model's), so a
# resistor's width is read from the length of its two ends' contacts, the same as its body's
DEVICE = re.compile(r'^device (msubckt|rsubckt|csubckt) (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ ([^"]*)"([^"]*)"(.*)$')
TERMINAL = re.compile(r'\s*"([^"]*)" (-?\d+) (\S+)')
EQUIV = re.compile(r'^equiv "([^"]*)" "([^"]*)"$')


def terminals_of(text: str) -> list[tuple[str, int]] | None:
    found, at = [], 0
    while at < len(text.rstrip()):
        term = TERMINAL.match(text, at)
        if term is None:
            return None
        found.append((term.group(1), int(term.group(2))))
        at = term.end()
    return found


def parse_ext(text: str, flat: FlatLayout) -> None:
    if not re.search(r"^tech sky130A$", text, re.M):
        raise LayoutError("the extraction names no sky130A technology")
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("equiv "):
            names = EQUIV.match(line)
            if names is None:
                raise LayoutError(f"extraction line {number} not understood: {line[:80]!r}")
            join(flat, set(names.groups()))
            continue
        if not line.startswith("device "):
            continue
        found = DEVICE.match(line)
        if found is None:
            raise LayoutError(f"extraction line {number} not understood: {line[:80]!r}")
        if found.group(1) == "csubckt":
            # a MIM capacitor: read, and in no matched group; its two plates must be there
            terms = terminals_of(found.group(7))
            if terms is None or len(terms) < 2:
                raise LayoutError(f"extraction line {number} lacks a capacitor's plates: {line[:80]!r}")
            continue
        kind = "mos" if found.group(1) == "msubckt" else "res"
        params = dict(re.findall(r"\b(l|w)=(\d+)", found.group(5)))
        terms = terminals_of(found.group(7))
        if "l" not in params or terms is None or len(terms) < 3:
            raise LayoutError(f"extraction line {number} lacks l or terminals: {line[:80]!r}")
        if kind == "mos":
            if "w" not in params:
                raise LayoutError(f"extraction line {number} gives no w: {line[:80]!r}")
            width = float(params["w"])
            terminals = tuple(net for net, _ in terms[:3])
        else:
            ends = terms[1:3]
            # both ends on one net: Magic gives the two contacts' lengths to the first
            width = float(params["w"]) if "w" in params else sum(length for _, length in ends) / 2
            terminals = tuple(net for net, _ in ends)
        if width <= 0:
            raise LayoutError(f"extraction line {number} gives no width: {line[:80]!r}")
        flat.devices.append(Device(found.group(2), int(found.group(3)), int(found.group(4)),
                                   int(params["l"]), width, found.group(6), terminals, kind))


def join(flat: FlatLayout, names: set[str]) -> None:
    """Record that Magic put these names on one net."""
    for known in [known for known in flat.shorted if known & names]:
        flat.shorted.remove(known)
        names |= known
    flat.shorted.append(frozenset(names))


def body_layers(flat: FlatLayout, kind: str) -> list[str]:
    if kind == "mos":
        return [layer for layer in flat.paint if layer.endswith(("mos", "moslvt", "moshvt"))]
    return [layer for layer in flat.paint if layer.endswith("res")]


def regions(rects: list[Rect]) -> list[list[Rect]]:
    """Rectangles grouped by touch into connected regions."""
    parent = list(range(len(rects)))

    def root(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(rects):
        for j in range(i):
            if a.touches(rects[j]):
                parent[root(i)] = root(j)
    found: dict[int, list[Rect]] = {}
    for i, r in enumerate(rects):
        found.setdefault(root(i), []).append(r)
    return list(found.values())


def place_bodies(flat: FlatLayout) -> None:
    """Each device's body: the region of gate or body paint under its point, and whether it is one rectangle."""
    by_kind = {kind: regions(flat.rects(*body_layers(flat, kind))) for kind in ("mos", "res")}
    placed = []
    for device in flat.devices:
        region = next((rs for rs in by_kind[device.kind] if any(r.contains(device.x, device.y) for r in rs)),
                      None)
        if region is None:
            raise LayoutError(f"no gate or body paint under the device at ({device.x}, {device.y})")
        box = Rect(min(r.x0 for r in region), min(r.y0 for r in region),
                   max(r.x1 for r in region), max(r.y1 for r in region))
        placed.append(replace(device, body=box, notched=sum(r.area for r in region) != box.area))
    flat.devices = placed


def read_layout(cell: str, layout: Path, workdir: Path) -> FlatLayout:
    """Flatten and extract the built cell in Magic, then read its paint, labels and devices."""
    layout = Path(layout)
    if not layout.is_file():
        raise LayoutError(f"no layout file {layout}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    _, warnings = run_magic_noting(flatten_script(cell, layout), workdir, "flatten", EXTRACT_WARNINGS)
    flat = FlatLayout(cell, 0.0, workdir=workdir, warnings=warnings)
    try:
        parse_mag((workdir / f"{cell}_flat.mag").read_text(), flat)
        parse_ext((workdir / f"{cell}_flat.ext").read_text(), flat)
    except OSError as error:
        raise LayoutError(f"Magic wrote no flattened view of {cell}: {error}") from error
    if not flat.devices:
        raise LayoutError(f"{cell}: Magic extracted no device")
    for line in warnings:
        ports = SHORTED_PORTS.match(line)
        if ports:
            join(flat, set(ports.groups()))
    place_bodies(flat)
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
