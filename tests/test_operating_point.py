"""Mirror sizings against ngspice: the tool's predicted diode VGS, ID and gm at one op each (make check-op)."""

from pathlib import Path

import pytest

from gauge import kit, netlist, spice, tables
from gauge.design import mirror

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "lim_amp.limits.toml"
COMMAND = "pytest tests/test_operating_point.py"

# prediction against ngspice
VGS_TOLERANCE_MV = 5.0
ID_TOLERANCE = 0.02       # diode and output ID, relative
GM_TOLERANCE = 0.03       # diode gm, relative

TARGETS = [
    mirror.MirrorTarget("nmirror_10u", "nfet_01v8_lvt", current_ua=10.0, gm_id=12.0, l_um=1.0,
                        vds_out_v=0.6),
    mirror.MirrorTarget("pmirror_5u", "pfet_01v8_lvt", current_ua=5.0, gm_id=10.0, l_um=0.5,
                        vds_out_v=0.6),
]


@pytest.fixture(scope="module")
def built_tt():
    # built by `make tables`; missing fails
    return tables.load("tt", ROOT / "build" / "tables")


def op_deck(sizing: mirror.MirrorSizing, corner: kit.Corner) -> str:
    """Ideal current into the diode, output held at vds_out_v from its rail; magnitudes printed."""
    model = kit.DEVICES[sizing.device].name
    pfet = sizing.kind == "pfet"
    vdd = corner.vdd
    return "\n".join([
        f"* op of mirror {sizing.name} at {corner.name}; written by {COMMAND}",
        f".lib {kit.library_path()} {corner.process}",
        f".temp {corner.temp_c}",
        ".include mirror.spice",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        # the pfet diode sources its current into iin, the nfet diode sinks it
        f"iin iin vss {sizing.current_ua}u" if pfet else f"iin vdd iin {sizing.current_ua}u",
        f"vout iout 0 {round(vdd - sizing.vds_out_v, 6) if pfet else sizing.vds_out_v}",
        f"xmirror vdd vss iin iout {sizing.name}",
        ".control",
        "op",
        # BSIM4's id and gm of an instance already include its m
        f"let id_in = abs(@m.xmirror.xin.m{model}[id])",
        f"let gm_in = @m.xmirror.xin.m{model}[gm]",
        "let id_out = abs(i(vout))",
        "let vgs_in = v(vdd) - v(iin)" if pfet else "let vgs_in = v(iin)",
        "print vgs_in id_in gm_in id_out",
        ".endc",
        ".end",
    ])


def corner_of(name: str) -> kit.Corner:
    return next(c for c in kit.corners(LIMITS) if c.name == name)


@pytest.mark.parametrize("target", TARGETS, ids=[t.name for t in TARGETS])
def test_mirror_against_ngspice(tmp_path, built_tt, target):
    sizing = mirror.size_mirror(target, built_tt)
    cell = netlist.render("mirror.spice.j2", sizing, COMMAND)
    job = spice.Job(f"op_{sizing.name}", op_deck(sizing, corner_of(target.corner)),
                    files={"mirror.spice": cell}, expect=("vgs_in", "id_in", "gm_in", "id_out"))
    op = spice.run(job, tmp_path).values

    rows = [
        # figure, predicted, ngspice, within
        ("VGS", sizing.vgs_v * 1e3, op["vgs_in"] * 1e3, VGS_TOLERANCE_MV, "mV"),
        ("diode ID", sizing.id_ua, op["id_in"] * 1e6, ID_TOLERANCE * abs(op["id_in"] * 1e6), "uA"),
        ("gm", sizing.gm_us, op["gm_in"] * 1e6, GM_TOLERANCE * abs(op["gm_in"] * 1e6), "uS"),
        ("output ID", sizing.out_ua, op["id_out"] * 1e6, ID_TOLERANCE * abs(op["id_out"] * 1e6), "uA"),
    ]
    differences = [f"{figure} {predicted:.4g} {unit} predicted, {simulated:.4g} {unit} by ngspice "
                   f"(within {within:.3g} {unit})"
                   for figure, predicted, simulated, within, unit in rows
                   if not abs(predicted - simulated) <= within]
    assert not differences, (f"{sizing.name} ({sizing.device}, m = {sizing.fingers}, L = {sizing.l_um} um): "
                             f"operating point differs from ngspice: " + "; ".join(differences))
