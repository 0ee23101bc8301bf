"""Writes tests/cases/table_tt_small.npz, a slice of the tt tables for the lookup tests.

Run from the project root after `make tables`: python tests/cases/make_table_fixture.py
"""

from pathlib import Path

import numpy as np

SOURCE = Path("build/tables/tt.npz")
OUT = Path(__file__).parent / "table_tt_small.npz"
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
L_UM = (0.5, 1.0)
VSB_V = (0.0, 0.1)
VDS_V = (0.55, 0.6, 0.65)


def pick(axis, wanted):
    return [int(np.flatnonzero(np.isclose(axis, value))[0]) for value in wanted]


def main():
    with np.load(SOURCE) as table:
        data = {key: table[key] for key in table.files}
    vsb = pick(data["vsb_v"], VSB_V)
    vds = pick(data["vds_v"], VDS_V)
    out = {"made_by": np.array("python tests/cases/make_table_fixture.py, from build/tables/tt.npz"),
           "vsb_v": data["vsb_v"][vsb], "vds_v": data["vds_v"][vds]}
    for key in ("corner", "vdd_v", "temp_c", "finger_w_um", "noise_hz"):
        out[key] = data[key]
    for device in DEVICES:
        lengths = pick(data[f"{device}/l_um"], L_UM)
        out[f"{device}/l_um"] = data[f"{device}/l_um"][lengths]
        out[f"{device}/vgs_v"] = data[f"{device}/vgs_v"]
        for key, values in data.items():
            if not key.startswith(f"{device}/") or key.endswith(("l_um", "vgs_v")):
                continue
            if values.ndim == 4:
                out[key] = values[np.ix_(lengths, vsb, vds, range(values.shape[3]))]
            else:
                out[key] = values[lengths]
    np.savez_compressed(OUT, **out)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
