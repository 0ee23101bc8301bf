"""gm/ID charts of the device tables, one 2x2 PNG a device, for the Device tables document."""

import argparse
import sys
from pathlib import Path

import numpy as np

from gauge import tables

VDS_V = 0.6
VSB_V = 0.0
# below this the weak-inversion floor of id folds the curves against gm/ID
ID_W_FLOOR_A_UM = 1e-10
FIGURE_IN = (9.0, 7.0)
DPI = 100                 # 900 x 700 px
PALETTE_COLOURS = 64


def image_name(corner: str, device: str) -> str:
    return f"tables_{corner}_{device}.png"


def plot_device(table: tables.Table, device: str, out: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    l_um, _, _, vgs_v = table.axes(device)
    # a pfet's table is in magnitudes
    mag = (lambda name: f"|{name}|") if tables.sweep_of(device).kind == "pfet" else (lambda name: name)
    colours = plt.get_cmap("viridis")(np.linspace(0.0, 0.9, len(l_um)))
    figure, axes = plt.subplots(2, 2, figsize=FIGURE_IN, dpi=DPI)
    (ax_gm_id, ax_id_w), (ax_gain, ax_ft) = axes
    for length, colour in zip(l_um, colours):
        curve = {q: table.curve(device, q, float(length), VDS_V, VSB_V)
                 for q in ("gm_id", "id_w", "gm_gds", "ft_hz")}
        above = curve["id_w"] > ID_W_FLOOR_A_UM
        label = f"L = {length:g} um"
        ax_gm_id.plot(vgs_v, curve["gm_id"], color=colour, label=label)
        gm_id = curve["gm_id"][above]
        ax_id_w.semilogy(gm_id, curve["id_w"][above], color=colour)
        ax_gain.semilogy(gm_id, curve["gm_gds"][above], color=colour)
        ax_ft.semilogy(gm_id, curve["ft_hz"][above] / 1e9, color=colour)

    ax_gm_id.set(xlabel=f"{mag('VGS')} (V)", ylabel="gm/ID (1/V)", title="gm/ID against VGS")
    ax_id_w.set(xlabel="gm/ID (1/V)", ylabel=f"{mag('ID')}/W (A/um)", title="current density")
    ax_gain.set(xlabel="gm/ID (1/V)", ylabel="gm/gds", title="intrinsic gain")
    ax_ft.set(xlabel="gm/ID (1/V)", ylabel="fT (GHz)", title="transit frequency gm/(2 pi cgg)")
    for ax in axes.flat:
        ax.grid(True, which="major", alpha=0.4)
        ax.grid(True, which="minor", alpha=0.15)
    ax_gm_id.legend(fontsize=7, ncol=2)
    temp_c = float(table.data["temp_c"])
    figure.suptitle(f"{device} at {table.corner}, {temp_c:g} C: W = {table.finger_w_um:g} um, "
                    f"{mag('VDS')} = {VDS_V} V, VSB = {VSB_V:g} V; against gm/ID where {mag('ID')}/W > "
                    f"{ID_W_FLOOR_A_UM:g} A/um", fontsize=9)
    figure.tight_layout()
    path = out / image_name(table.corner, device)
    save_small(figure, path)
    plt.close(figure)
    return path


def save_small(figure, path: Path) -> None:
    """A palette PNG: a full-colour one of the antialiased lines is about 190 KB."""
    from PIL import Image

    figure.canvas.draw()
    rgb = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba()).convert("RGB")
    rgb.quantize(colors=PALETTE_COLOURS, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gauge.plots", description=__doc__)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tables", type=Path, default=Path("build/tables"))
    args = parser.parse_args(argv)
    try:
        table = tables.load(args.corner, args.tables)
    except tables.TableError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for device in table.devices():
        path = plot_device(table, device, args.out)
        print(f"plots: {path} ({path.stat().st_size // 1024} KB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
