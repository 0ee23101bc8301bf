"""Current mirror sizing: a diode-connected input device and one output device of its size, from the tables."""

from dataclasses import dataclass
from pathlib import Path

from gauge import kit
from gauge import tables as device_tables

ROOT = Path(__file__).parents[2]
MIRROR_DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
# diode fixed point VGS = f(VDS = VGS): stop at 10 uV or this many steps
DIODE_STEPS = 50
DIODE_TOLERANCE_V = 1e-5


@dataclass(frozen=True)
class MirrorTarget:
    name: str
    device: str                 # kit device key, nfet_01v8_lvt or pfet_01v8_lvt
    current_ua: float           # into the diode
    gm_id: float                # /V, of the diode
    l_um: float
    corner: str = "tt"
    vds_out_v: float = 0.6      # output device's |VDS| (VSD for the pfet)


@dataclass(frozen=True)
class MirrorSizing:
    name: str
    device: str
    l_um: float
    fingers: int                # each side, one 1 um finger an instance, m = fingers
    current_ua: float           # target into the diode
    vgs_v: float                # predicted |VGS| of the diode at the rounded size
    gm_us: float                # predicted gm of the diode
    id_ua: float                # predicted diode ID at vgs_v, from the table
    out_ua: float               # predicted output ID at vds_out_v
    vds_out_v: float
    gm_id: float                # the target's gm/ID, before rounding
    corner: str = "tt"
    finger_w_um: float = kit.FINGER_W_UM

    @property
    def kind(self) -> str:
        return kit.DEVICES[self.device].kind

    def check(self) -> "MirrorSizing":
        check_device(self.device, self.l_um)
        if self.fingers < 1:
            raise kit.SizeError(f"{self.name}: {self.fingers} fingers")
        return self


def check_device(device: str, l_um: float) -> None:
    """A kit size for one 1 um finger an instance, and a device this mirror is drawn for."""
    kit.check_size(device, l_um, kit.FINGER_W_UM)
    if device not in MIRROR_DEVICES:
        raise kit.SizeError(f"{device}: a mirror is sized only for {', '.join(MIRROR_DEVICES)}")


def diode_vgs(table, device: str, l_um: float, solve) -> float:
    """Fixed point of VGS = solve(VDS) with VDS = VGS (diode connection)."""
    vgs = 0.6
    for _ in range(DIODE_STEPS):
        vgs_next = solve(vgs)
        if abs(vgs_next - vgs) < DIODE_TOLERANCE_V:
            return vgs_next
        vgs = vgs_next
    raise device_tables.TableError(f"{device}: diode VGS does not settle at L = {l_um} um")


def size_mirror(target: MirrorTarget, table=None) -> MirrorSizing:
    """Targets to a mirror sizing over one corner's table (the built one of target.corner by default)."""
    check_device(target.device, target.l_um)
    if target.current_ua <= 0:
        raise kit.SizeError(f"{target.name}: current {target.current_ua} uA")
    if table is None:
        table = device_tables.load(target.corner, ROOT / "build" / "tables")
    if table.corner != target.corner:
        raise kit.SizeError(f"{target.name}: table of {table.corner}, target at {target.corner}")
    if abs(table.finger_w_um - kit.FINGER_W_UM) > 1e-9:
        raise kit.SizeError(f"{table.source}: measured at W = {table.finger_w_um} um, "
                            f"the kit's finger is {kit.FINGER_W_UM} um")
    device, l_um = target.device, target.l_um
    id_a = target.current_ua * 1e-6
    w_um = kit.FINGER_W_UM

    # diode at the chosen gm/ID: VGS = vgs_at(gm/ID, VDS = VGS)
    vgs = diode_vgs(table, device, l_um,
                    lambda v: table.vgs_at(device, target.gm_id, l_um=l_um, vds_v=v))
    id_w = table.lookup(device, "id_w", l_um=l_um, vds_v=vgs, vgs_v=vgs)

    # fingers = round(ID / (ID/W x W_finger))
    fingers = max(1, round(id_a / (id_w * w_um)))

    # rounded size: ID/W = ID / (fingers W_finger), VGS from ID/W at VDS = VGS
    id_w_rounded = id_a / (fingers * w_um)
    vgs = diode_vgs(table, device, l_um,
                    lambda v: table.vgs_for(device, "id_w", id_w_rounded, l_um=l_um, vds_v=v))
    at = dict(l_um=l_um, vds_v=vgs, vgs_v=vgs)
    # ID = fingers W ID/W; gm = fingers gm_finger (the table is one finger)
    id_ua = fingers * w_um * table.lookup(device, "id_w", **at) * 1e6
    gm_us = fingers * table.lookup(device, "gm", **at) * 1e6
    # output at the diode's VGS and its own VDS
    out_ua = fingers * table.lookup(device, "id", l_um=l_um, vds_v=target.vds_out_v, vgs_v=vgs) * 1e6
    return MirrorSizing(
        name=target.name, device=device, l_um=l_um, fingers=fingers, current_ua=target.current_ua,
        vgs_v=vgs, gm_us=gm_us, id_ua=id_ua, out_ua=out_ua, vds_out_v=target.vds_out_v,
        gm_id=target.gm_id, corner=target.corner).check()
