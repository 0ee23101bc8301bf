"""Layer check of matched groups: guard ring, common centroid and dummies, which LVS cannot see."""

import argparse
import sys
import tempfile
from bisect import bisect_left
from collections import Counter, deque
from dataclasses import dataclass, replace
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
    judged: bool = True     # False: the check could not judge the property, which fails it

    def line(self, cell: str) -> str:
        status = "PASS" if self.ok else "FAIL" if self.judged else "ERROR"
        return f"{status:<6}{cell} {self.group} {self.prop}: {self.text}"


@dataclass(frozen=True)
class Member:
    # A, B, D (tied-off dummy), U (a dummy's place and size, on no tie), X (another device of
    # the kind) or ? (on a net that Magic shorted to one of the group's: no role can be told)
    role: str
    body: Rect
    l: int
    w: float
    nets: tuple[str, ...] = ()   # the nets that gave the role: the gate, or the resistor's ends
    notched: bool = False        # several lengths: its size cannot be read
    maybe: frozenset[str] = frozenset()  # for ?, the roles it may have

    @property
    def size(self) -> tuple[float, int]:
        return self.w, self.l


SIZED = "ABDU?"         # roles whose size the group's matching asks for


def roles_of(flat: FlatLayout, group, device) -> frozenset[str]:
    """The roles a device may have: one, unless Magic shorted a net that decides it to another."""
    a, b = group.nets
    if device.kind == "mos":
        names = flat.names(device.terminals[0])
        maybe = {role for role, net in (("A", a), ("B", b), ("D", group.tie_net)) if net in names}
        return frozenset(maybe or {"X"})
    ends = [flat.names(net) for net in device.terminals]
    maybe = {role for role, net in (("A", a), ("B", b)) if any(net in names for names in ends)}
    if all(group.tie_net in names for names in ends) and (not maybe or any(len(n) > 1 for n in ends)):
        maybe.add("D")
    return frozenset(maybe or {"X"})


def members(flat: FlatLayout, group) -> list[Member]:
    model = kit.DEVICES[group.device].name
    found = []
    for device in flat.devices:
        if device.model != model:
            continue
        if device.body is None:
            raise LayoutError(f"no gate or body paint under the device at ({device.x}, {device.y})")
        maybe = roles_of(flat, group, device)
        role = next(iter(maybe)) if len(maybe) == 1 else "?"
        nets = device.terminals[:1] if device.kind == "mos" else device.terminals
        found.append(Member(role, device.body, device.l, device.w, nets, device.notched, maybe))
    return found


def rows_of(group_members: list[Member]) -> list[list[Member]]:
    """Rows of the group: merged y ranges of its A and B bodies, each with every member that lies in it."""
    spans = sorted((m.body.y0, m.body.y1) for m in group_members if m.role in "AB?")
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


def finger_size(rows: list[list[Member]]) -> tuple[float, int]:
    """The size most A and B fingers have; a tie goes to the size more members have, then the smaller."""
    fingers = Counter(m.size for row in rows for m in row if m.role in "AB?")
    everyone = Counter(m.size for row in rows for m in row if m.role in SIZED)
    return max(sorted(fingers), key=lambda size: (fingers[size], everyone[size]))


def with_untied(rows: list[list[Member]], unit: tuple[float, int]) -> list[list[Member]]:
    """A device of another net at a row's end, of the finger's size, is a dummy drawn but not tied."""
    found = []
    for row in rows:
        row = list(row)
        for end in {0, len(row) - 1}:
            if row[end].role == "X" and row[end].size == unit:
                row[end] = replace(row[end], role="U")
        found.append(row)
    return found


def size_um(size: tuple[float, int], unit_um: float) -> str:
    return f"{size[0] * unit_um:g} x {size[1] * unit_um:g} um"


def where(member: Member, row: int, place: int, unit_um: float, labels: dict[str, str]) -> str:
    x, y = (v * unit_um / 2 for v in member.body.center2)
    if member.role == "?":
        label = " or ".join(labels.get(role, role) for role in sorted(member.maybe)) + " (shorted nets)"
    else:
        label = labels.get(member.role, member.role)
    return f"{label} at row {row} place {place} ({x:.3f}, {y:.3f} um)"


def role_labels(group=None) -> dict[str, str]:
    a, b = group.nets if group else ("", "")
    return {"A": f"A {a}".strip(), "B": f"B {b}".strip(), "D": "dummy", "U": "untied dummy",
            "X": "other device"}


def unjudged_sizes(flat: FlatLayout, rows: list[list[Member]], labels: dict[str, str]) -> str:
    """Why the group's sizes cannot be read, or "": Magic names no device with several lengths,
    so the check looks for the gate or body that is not one rectangle."""
    if not flat.several_lengths:
        return ""
    notched = [where(m, i, j, flat.unit_um, labels) for i, row in enumerate(rows)
               for j, m in enumerate(row) if m.role in SIZED and m.notched]
    unplaced = flat.several_lengths - sum(d.notched for d in flat.devices)
    if notched:
        return f"Magic reports a device with several lengths, drawn so here: the {'; the '.join(notched)}"
    if unplaced > 0:
        return (f"Magic reports {flat.several_lengths} device(s) with several lengths, "
                f"{unplaced} of which the check finds no notched gate or body for")
    return ""


def check_sizes(name: str, rows: list[list[Member]], unit_um: float,
                labels: dict[str, str] | None = None) -> Finding:
    """Every finger and dummy of the group against each other, W and L."""
    labels = labels or role_labels()
    placed = [(i, j, m) for i, row in enumerate(rows) for j, m in enumerate(row) if m.role in SIZED]
    counts = Counter(m.size for _, _, m in placed)
    if len(counts) == 1:
        return Finding(name, "finger_size", True, f"all {len(placed)} fingers and dummies are "
                       f"{size_um(next(iter(counts)), unit_um)}")
    ranked = sorted(counts.items(), key=lambda item: (-item[1], item[0]))
    if ranked[0][1] > ranked[1][1]:
        common = ranked[0][0]
        odd = [f"{where(m, i, j, unit_um, labels)} is {size_um(m.size, unit_um)}"
               for i, j, m in placed if m.size != common]
        text = (f"{len(odd)} of {len(placed)} fingers and dummies differ from the others' "
                f"{size_um(common, unit_um)}: {'; '.join(odd)}")
    else:
        classes = [f"{size_um(size, unit_um)}: " + ", ".join(where(m, i, j, unit_um, labels)
                                                              for i, j, m in placed if m.size == size)
                   for size, _ in sorted(ranked, key=lambda item: item[0])]
        text = f"fingers and dummies differ and no size is held by most: {'; '.join(classes)}"
    return Finding(name, "finger_size", False, text)


def check_dummies(name: str, rows: list[list[Member]], unit: Member, unit_um: float,
                  tie: str = "VSS", sizes_unknown: str = "") -> Finding:
    """A tied-off dummy of the finger's size at both ends of each row; sizes_unknown says why sizes cannot be read."""
    misses, unjudged = [], []
    for index, row in enumerate(rows):
        for side, member in (("left", row[0]), ("right", row[-1])):
            if member.role == "U":
                misses.append(f"row {index}'s {side} dummy is drawn but not tied to {tie} "
                              f"(on {', '.join(sorted(set(member.nets)))})")
            elif member.role == "?" and "D" in member.maybe:
                unjudged.append(f"row {index}'s {side} end is on a net shorted to the group's "
                                f"({', '.join(sorted(set(member.nets)))})")
            elif member.role != "D":
                misses.append(f"row {index} has no dummy at its {side} end")
            elif not sizes_unknown and member.size != unit.size:
                misses.append(f"row {index}'s {side} dummy is {size_um(member.size, unit_um)}, the "
                              f"group's fingers {size_um(unit.size, unit_um)}")
    if sizes_unknown:
        unjudged.append(f"the dummies' size: {sizes_unknown}")
    if misses:
        note = f"; cannot judge {'; '.join(unjudged)}" if unjudged else ""
        return Finding(name, "dummies", False, "; ".join(misses) + note)
    if unjudged:
        return Finding(name, "dummies", False, f"cannot judge {'; '.join(unjudged)}", judged=False)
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
    # A and B only: a dummy, tied or not, and any other device in a row do not count
    dx, dy = centroid_offset_um(group_members, unit_um)
    worst = max(abs(dx), abs(dy))
    sequences = ["".join(m.role for m in row if m.role in "AB") for row in rows]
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
    drawn = [m.body for row in rows for m in row if m.role in SIZED]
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
    tie_names = flat.names(group.tie_net)
    if len(tie_names) > 1:
        return Finding(name, "guard_ring", False, f"closed {well}-tap ring in tap, li and met1; cannot "
                       f"judge its net: Magic reports {' and '.join(sorted(tie_names))} shorted",
                       judged=False)
    nets = nets_at(flat, tap_border)[0]
    if nets != {group.tie_net}:
        on = ", ".join(sorted(nets)) or "no labelled net"
        return Finding(name, "guard_ring", False, f"the {well}-tap ring is on {on}, not {group.tie_net}")
    return Finding(name, "guard_ring", True, f"closed {well}-tap ring in tap, li and met1, on "
                   f"{group.tie_net}")


def check_group(flat: FlatLayout, group) -> list[Finding]:
    group_members = members(flat, group)
    roles = {m.role for m in group_members}
    if not {"A", "B"} <= roles and "?" not in roles:
        missing = " and ".join(sorted({"A", "B"} - roles))
        raise LayoutError(f"{group.name}: no device of {group.device} on {missing}'s net "
                          f"({', '.join(group.nets)})")
    labels = role_labels(group)
    rows = rows_of(group_members)
    unit = finger_size(rows)
    rows = with_untied(rows, unit)
    in_rows = [m for row in rows for m in row]
    shorted = sorted(" and ".join(sorted(names)) for names in flat.shorted
                     if names & {*group.nets, group.tie_net})

    sizes_unknown = unjudged_sizes(flat, rows, labels)
    findings = [check_ring(group.name, flat, group, group_members, rows)]
    if not group.common_centroid:
        findings.append(Finding(group.name, "common_centroid", True,
                                "not asked: the sizing names this group side by side"))
    elif any(m.maybe & {"A", "B"} for m in in_rows if m.role == "?"):
        findings.append(Finding(group.name, "common_centroid", False, "cannot judge: A and B cannot "
                                f"be told apart, Magic reports {'; '.join(shorted)} shorted",
                                judged=False))
    else:
        findings.append(check_centroid(group.name, in_rows, rows, flat.unit_um))
    if sizes_unknown:
        findings.append(Finding(group.name, "finger_size", False, f"cannot judge: {sizes_unknown}",
                                judged=False))
    else:
        findings.append(check_sizes(group.name, rows, flat.unit_um, labels))
    unit_member = Member("A", in_rows[0].body, unit[1], unit[0])
    findings.append(check_dummies(group.name, rows, unit_member, flat.unit_um, group.tie_net,
                                  sizes_unknown))
    return findings


def check_extraction(flat: FlatLayout) -> list[Finding]:
    """Magic's extraction warnings fail the cell, whatever the groups' findings."""
    if not flat.warnings:
        return []
    notched = [f"({d.body.center2[0] * flat.unit_um / 2:.3f}, {d.body.center2[1] * flat.unit_um / 2:.3f} um)"
               for d in flat.devices if d.notched]
    place = f"; a gate or body not one rectangle at {', '.join(notched)}" if notched else ""
    printed = "; ".join(f'"{line}"' for line in flat.warnings)
    return [Finding("cell", "extraction", False, f"Magic's extraction printed {printed}{place}")]


def check_cell(cell: str, layout: Path, groups, workdir: Path) -> list[Finding]:
    flat = read_layout(cell, layout, workdir)
    findings = check_extraction(flat)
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
