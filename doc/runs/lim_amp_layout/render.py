"""A picture of lim_amp's built layout for the lim_amp page: the GDS in the kit's KLayout colours, with a
frame round each part (the page's caption names them). Run with the Python that has KLayout ($PYTHON_EXE), from the project's root, after
`make layout`:  $PYTHON_EXE doc/runs/lim_amp_layout/render.py build/gds/lim_amp.gds doc/img/lim_amp_layout.png
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1600


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: render.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    gds, out = Path(argv[0]), Path(argv[1])
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for need in (gds, lyp):
        if not need.is_file():
            print(f"render.py: no {need}", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    top = view.cellview(index).layout().top_cell()
    view.max_hier()
    box = top.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height_px = int(WIDTH_PX * box.height() / box.width()) + 40
    # a frame round each part (the kit's devices drawn in the top cell are left unframed)
    for inst in top.each_inst():
        if inst.cell.name.startswith("sky130_fd_pr__"):
            continue
        marker = lay.Marker(view)
        marker.set(inst.dbbox())
        marker.color = 0x000000
        marker.frame_color = 0x000000
        marker.line_width = 3
    view.save_image(str(out), WIDTH_PX, height_px)
    print(f"render.py: wrote {out} from {gds}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
