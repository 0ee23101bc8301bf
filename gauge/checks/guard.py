"""Layer check of matched groups: guard ring, common centroid and dummies, which LVS cannot see."""

import argparse
import sys
import tempfile
from bisect import bisect_left
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gauge import kit
from gauge.checks.layout_db import FlatLayout, LayoutError, Rect, layout_path, nets_at, read_layout

GRID_UM = 0.005   # the kit's manufacturing grid

TAP_LAYERS = {"p": ("psubdiff", "psubdiffcont"), "n": ("nsubdiff", "nsubdiffcont")}
LI_LAYERS = ("locali", "viali", "psubdiffcont", "nsubdiffcont", "ndiffc", "pdiffc", "polycont",
             "xpolycontact")
MET1_LAYERS = ("metal1", "viali", "via1")


@dataclass(frozen=True)
class Finding:
    group: str
    prop: str
    ok: bool
    text: str

    def line(self, cell: str) -> str:
        return f"{'PASS' if self.ok else 'FAIL'}  {cell} {self.group} {self.prop}: {self.text}"


@dataclass(frozen=True)
class Member:
    role: str          # A, B, D (tied-off dummy) or X (another device of the kind)
    body: Rect
    l: int
    w: int


def body_layers(flat: FlatLayout, kind: str) -> list[str]:
    if kind == "mos":
        return [layer for layer in flat.paint if layer.endswith(("mos", "moslvt", "moshvt"))]
    return [layer for layer in flat.paint if layer.endswith("res")]


def members(flat: FlatLayout, group) -> list[Member]:
    model = kit.DEVICES[group.device].name
    found = []
    for device in flat.devices:
        if device.model != model:
            continue
        bodies = [r for r in flat.rects(*body_layers(flat, device.kind)) if r.contains(device.x, device.y)]
        if not bodies:
            raise LayoutError(f"no gate or body paint under the device at ({device.x}, {device.y})")
        if device.kind == "mos":
            gate = device.terminals[0]
            role = {group.nets[0]: "A", group.nets[1]: "B", group.tie_net: "D"}.get(gate, "X")
        else:
            ends = set(device.terminals)
            role = ("A" if group.nets[0] in ends else "B" if group.nets[1] in ends
                    else "D" if len(ends) == 1 else "X")
        found.append(Member(role, bodies[0], device.l, device.w))
    return found


def rows_of(group_members: list[Member]) -> list[list[Member]]:
    """Rows of the group: merged y ranges of its A and B bodies, each with every member that lies in it."""
    spans = sorted((m.body.y0, m.body.y1) for m in group_members if m.role in "AB")
    merged: list[list[int]] = []
    for y0, y1 in spans:
        if merged and y0 < merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], y1)
        else:
            merged.append([y0, y1])
    rows = []
    for y0, y1 in merged:
        row = [m for m in group_members if m.body.y0 < y1 and m.body.y1 > y0]
        rows.append(sorted(row, key=lambda m: m.body.x0 + m.body.x1))
    return rows


def check_dummies(name: str, rows: list[list[Member]], unit: Member, unit_um: float) -> Finding:
    misses = []
    for index, row in enumerate(rows):
        for side, member in (("left", row[0]), ("right", row[-1])):
            if member.role != "D":
                misses.append(f"row {index} has no dummy at its {side} end")
            elif (member.l, member.w) != (unit.l, unit.w):
                misses.append(f"row {index}'s {side} dummy is {member.w * unit_um:g} x "
                              f"{member.l * unit_um:g} um, the group's fingers "
                              f"{unit.w * unit_um:g} x {unit.l * unit_um:g} um")
    if misses:
        return Finding(name, "dummies", False, "; ".join(misses))
    return Finding(name, "dummies", True, f"a tied-off dummy of the finger's size at both ends of "
                   f"each of {len(rows)} rows")


def symmetric(sequences: list[str]) -> bool:
    mirrored = all(seq == seq[::-1] for seq in sequences)
    rotated = sequences == [seq[::-1] for seq in reversed(sequences)]
    return mirrored or rotated


def centroid_offset_um(group_members: list[Member], unit_um: float) -> tuple[float, float]:
    """B's centroid less A's, on each axis, from the bodies' centres."""
    centres = {}
    for role in "AB":
        points = [m.body.center2 for m in group_members if m.role == role]
        centres[role] = (sum(p[0] for p in points) / (2 * len(points)),
                         sum(p[1] for p in points) / (2 * len(points)))
    return ((centres["B"][0] - centres["A"][0]) * unit_um,
            (centres["B"][1] - centres["A"][1]) * unit_um)


def check_centroid(name: str, group_members: list[Member], rows: list[list[Member]],
                   unit_um: float) -> Finding:
    dx, dy = centroid_offset_um(group_members, unit_um)
    worst = max(abs(dx), abs(dy))
    sequences = ["".join(m.role for m in row if m.role != "D") for row in rows]
    order = " / ".join(sequences)
    ok = worst <= GRID_UM + 1e-9 and symmetric(sequences)
    text = (f"centroid offset {dx:+.3f}, {dy:+.3f} um (largest {worst:.3f}, at most {GRID_UM}); "
            f"order {order} is {'symmetric' if symmetric(sequences) else 'not symmetric'}")
    return Finding(name, "common_centroid", ok, text)


class Grid:
    """Coverage of a set of layers on the grid of their own edges."""

    def __init__(self, rects: list[Rect], frame: Rect):
        self.xs = sorted({frame.x0, frame.x1, *(r.x0 for r in rects), *(r.x1 for r in rects)})
        self.ys = sorted({frame.y0, frame.y1, *(r.y0 for r in rects), *(r.y1 for r in rects)})
        self.covered = np.zeros((len(self.xs) - 1, len(self.ys) - 1), dtype=bool)
        for r in rects:
            self.covered[bisect_left(self.xs, r.x0):bisect_left(self.xs, r.x1),
                         bisect_left(self.ys, r.y0):bisect_left(self.ys, r.y1)] = True

    def cell(self, x: int, y: int) -> tuple[int, int]:
        return bisect_left(self.xs, x + 1) - 1, bisect_left(self.ys, y + 1) - 1

    def enclosed(self, inside: Rect) -> tuple[bool, list[tuple[int, int]]]:
        """Flood the free cells from every free cell of the box: closed if no flood reaches the frame.

        Also returns the covered cells that border the flood (the ring's inner edge)."""
        nx, ny = self.covered.shape
        i0, j0 = self.cell(inside.x0, inside.y0)
        i1, j1 = self.cell(inside.x1 - 1, inside.y1 - 1)
        seen = np.zeros_like(self.covered)
        seen[i0:i1 + 1, j0:j1 + 1] = ~self.covered[i0:i1 + 1, j0:j1 + 1]
        queue = deque(zip(*np.nonzero(seen)))
        if not queue:
            raise LayoutError("the group's box is wholly covered; no point to flood from")
        border = []
        while queue:
            i, j = queue.popleft()
            if i in (0, nx - 1) or j in (0, ny - 1):
                return False, []
            for a, b in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                if seen[a, b]:
                    continue
                if self.covered[a, b]:
                    border.append((a, b))
                    continue
                seen[a, b] = True
                queue.append((a, b))
        return True, border


def check_ring(name: str, flat: FlatLayout, group, group_members: list[Member], rows) -> Finding:
    well = "n" if kit.DEVICES[group.device].kind == "pfet" else "p"
    drawn = [m.body for row in rows for m in row if m.role in "ABD"]
    box = Rect(min(r.x0 for r in drawn), min(r.y0 for r in drawn),
               max(r.x1 for r in drawn), max(r.y1 for r in drawn))
    everything = [r for rects in flat.paint.values() for r in rects]
    frame = Rect(min(r.x0 for r in everything) - 10, min(r.y0 for r in everything) - 10,
                 max(r.x1 for r in everything) + 10, max(r.y1 for r in everything) + 10)
    layer_sets = {"tap": TAP_LAYERS[well], "li": LI_LAYERS, "met1": MET1_LAYERS}
    open_in = []
    tap_border = []
    for label, layers in layer_sets.items():
        grid = Grid(flat.rects(*layers), frame)
        closed, border = grid.enclosed(box)
        if not closed:
            open_in.append(label)
        elif label == "tap":
            tap_border = [(int(grid.xs[i]), int(grid.ys[j])) for i, j in border[:1]]
    if open_in:
        return Finding(name, "guard_ring", False, f"no closed {well}-tap ring around the group: open "
                       f"in {', '.join(open_in)}")
    nets = nets_at(flat, tap_border)[0]
    if nets != {group.tie_net}:
        on = ", ".join(sorted(nets)) or "no labelled net"
        return Finding(name, "guard_ring", False, f"the {well}-tap ring is on {on}, not {group.tie_net}")
    return Finding(name, "guard_ring", True, f"closed {well}-tap ring in tap, li and met1, on "
                   f"{group.tie_net}")


def check_group(flat: FlatLayout, group) -> list[Finding]:
    group_members = members(flat, group)
    roles = {m.role for m in group_members}
    if not {"A", "B"} <= roles:
        missing = " and ".join(sorted({"A", "B"} - roles))
        raise LayoutError(f"{group.name}: no device of {group.device} on {missing}'s net "
                          f"({', '.join(group.nets)})")
    unit = next(m for m in group_members if m.role == "A")
    sizes = {(m.l, m.w) for m in group_members if m.role in "AB"}
    rows = rows_of(group_members)
    findings = [check_ring(group.name, flat, group, group_members, rows)]
    if group.common_centroid:
        findings.append(check_centroid(group.name, group_members, rows, flat.unit_um))
        if len(sizes) > 1:
            findings.append(Finding(group.name, "finger_size", False,
                                    f"A and B fingers differ in size: {sorted(sizes)}"))
    else:
        findings.append(Finding(group.name, "common_centroid", True,
                                "not asked: the sizing names this group side by side"))
    findings.append(check_dummies(group.name, rows, unit, flat.unit_um))
    return findings


def check_cell(cell: str, layout: Path, groups, workdir: Path) -> list[Finding]:
    flat = read_layout(cell, layout, workdir)
    findings = []
    for group in groups:
        findings += check_group(flat, group)
    return findings


def main(argv=None) -> int:
    from gauge.cli import sizing_of

    parser = argparse.ArgumentParser(prog="gauge.checks.guard")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    failed = False
    for cell in args.cells:
        try:
            groups = sizing_of(cell).matched_groups()
            with tempfile.TemporaryDirectory(prefix=f"guard_{cell}_") as workdir:
                findings = check_cell(cell, layout_path(cell, args.build), groups, Path(workdir))
        except (LayoutError, kit.KitError, kit.SizeError) as error:
            print(f"ERROR {cell}: the layer check cannot run: {error}")
            failed = True
            continue
        for finding in findings:
            print(finding.line(cell))
            failed |= not finding.ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
