"""Layout writer: a sized cell's floorplan as a Magic Tcl script for layout/build.tcl."""

from pathlib import Path

from gauge.layout import lim_amp, lim_bias, lim_stage, magic, offset_loop, s1_stage

FLOORPLANS = {
    "lim_stage": lim_stage,
    "s1_stage": s1_stage,
    "offset_loop": offset_loop,
    "lim_bias": lim_bias,
    "lim_amp": lim_amp,
}


def floorplan(cell: str):
    if cell not in FLOORPLANS:
        raise ValueError(f"no floorplan for {cell!r}; known: {', '.join(FLOORPLANS)}")
    return FLOORPLANS[cell]


def build(cell: str, sizing) -> magic.Layout:
    """The placed devices, paint and labels; raises on a sizing that the kit or the floorplan refuses."""
    return floorplan(cell).build(sizing)


def render(cell: str, sizing, command: str) -> str:
    return magic.render(build(cell, sizing), command, floorplan(cell).TITLE)


def write(cell: str, sizing, command: str, out: Path) -> Path:
    text = render(cell, sizing, command)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
