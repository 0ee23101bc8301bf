"""Device tables: gm/ID, intrinsic gain and fT of the project's devices, one ngspice deck a corner."""

import math
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gauge import kit, netlist, spice

QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth", "vdsat")
# ngspice gives cgs and cgd negative: every table holds their magnitudes; a pfet's id, vth and
# vdsat are held as magnitudes too, while the native device keeps its negative vth
MAGNITUDES = ("cgs", "cgd")
PFET_MAGNITUDES = ("id", "vth", "vdsat")
DERIVED = ("gm_id", "gm_gds", "ft_hz", "id_w")

VDS_STEP_V = 0.05
VGS_STEP_V = 0.025
VDS_V = tuple(round(VDS_STEP_V * k, 3) for k in range(25))          # 0 .. 1.2 V
VSB_V = tuple(round(0.1 * k, 1) for k in range(7))                  # 0 .. 0.6 V
NOISE_HZ = (1e3, 10e6)
LVT_L_UM = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
NVT_L_UM = (0.5, 0.6, 0.7, 0.8, 0.9)   # the kit models the native device only to 0.908 um (R4)


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    key: str
    l_um: tuple[float, ...]
    vgs_v: tuple[float, ...]

    @property
    def model(self) -> str:
        return kit.DEVICES[self.key].name

    @property
    def kind(self) -> str:
        return kit.DEVICES[self.key].kind

    @property
    def saves(self) -> str:
        inner = f"@m.x{self.key}.m{self.model}"
        return " ".join(f"{inner}[{q}]" for q in QUANTITIES)


def vgs_range(start_v: float) -> tuple[float, ...]:
    steps = round((1.2 - start_v) / VGS_STEP_V)
    return tuple(round(start_v + VGS_STEP_V * k, 3) for k in range(steps + 1))


SWEEPS = (
    Sweep("nfet_01v8_lvt", LVT_L_UM, vgs_range(0.0)),
    Sweep("pfet_01v8_lvt", LVT_L_UM, vgs_range(0.0)),
    Sweep("nfet_03v3_nvt", NVT_L_UM, vgs_range(-0.4)),
)


def sweep_of(device: str) -> Sweep:
    for sweep in SWEEPS:
        if sweep.key == device:
            return sweep
    raise TableError(f"no table for device {device!r}")


def deck(corner: kit.Corner, sweeps=SWEEPS) -> str:
    for sweep in sweeps:
        for l_um in sweep.l_um:
            kit.check_size(sweep.key, l_um)
    template = netlist.environment().get_template("sweep.spice.j2")
    return template.render(
        corner=corner, library=kit.library_path(), devices=sweeps, finger_w_um=kit.FINGER_W_UM,
        vsb_v=VSB_V, vds_v=VDS_V, vds_step_v=VDS_STEP_V, vgs_step_v=VGS_STEP_V,
        vds_noise_v=round(corner.vdd / 2, 3), noise_hz=[f"{f:g}" for f in NOISE_HZ])


def job(corner: kit.Corner, sweeps=SWEEPS) -> spice.Job:
    expect = tuple(f"sid{band}_{s.key}_{il}_{ig}" for s in sweeps for il in range(len(s.l_um))
                   for ig in range(len(s.vgs_v)) for band in ("lo", "hi"))
    return spice.Job(f"tables_{corner.name}", deck(corner, sweeps), expect=expect)


def collect(result: spice.Result, corner: kit.Corner, sweeps=SWEEPS) -> dict[str, np.ndarray]:
    """The run's wrdata files and noise lines as arrays, magnitudes where the sign is the device's."""
    data = {"corner": np.array(corner.name), "vdd_v": np.array(corner.vdd),
            "temp_c": np.array(corner.temp_c), "finger_w_um": np.array(kit.FINGER_W_UM),
            "vds_v": np.array(VDS_V), "vsb_v": np.array(VSB_V), "noise_hz": np.array(NOISE_HZ)}
    for s in sweeps:
        shape = (len(s.l_um), len(VSB_V), len(VDS_V), len(s.vgs_v))
        grid = np.zeros((len(QUANTITIES),) + shape)
        for il in range(len(s.l_um)):
            for ib in range(len(VSB_V)):
                rows = spice.read_wrdata(result.folder / f"{s.key}_l{il}_b{ib}.txt", 1 + len(QUANTITIES))
                if rows.shape[0] != len(VDS_V) * len(s.vgs_v):
                    raise TableError(f"{s.key} L index {il} VSB index {ib}: {rows.shape[0]} rows, "
                                     f"expected {len(VDS_V) * len(s.vgs_v)}")
                if not np.allclose(rows[: len(s.vgs_v), 0], s.vgs_v, atol=1e-6):
                    raise TableError(f"{s.key}: the sweep's VGS column is not the grid")
                grid[:, il, ib] = rows[:, 1:].T.reshape(len(QUANTITIES), len(VDS_V), len(s.vgs_v))
        for index, quantity in enumerate(QUANTITIES):
            values = grid[index]
            magnitude = quantity in MAGNITUDES or (s.kind == "pfet" and quantity in PFET_MAGNITUDES)
            data[f"{s.key}/{quantity}"] = np.abs(values) if magnitude else values
        data[f"{s.key}/l_um"] = np.array(s.l_um)
        data[f"{s.key}/vgs_v"] = np.array(s.vgs_v)
        for band, name in (("lo", "sid_1khz"), ("hi", "sid_10mhz")):
            data[f"{s.key}/{name}"] = np.array(
                [[result.values[f"sid{band}_{s.key}_{il}_{ig}"] for ig in range(len(s.vgs_v))]
                 for il in range(len(s.l_um))])
    return data


def table_path(corner: str, root: Path = Path("build/tables")) -> Path:
    return Path(root) / f"{corner}.npz"


def build(corners: list[kit.Corner], root: Path = Path("build/tables"), workers: int | None = None,
          log=print) -> list[Path]:
    """All corners in parallel, one ngspice process (one library load) a corner."""
    root = Path(root)
    runs = root / "runs"
    paths = []
    with ThreadPoolExecutor(max_workers=workers or len(corners)) as pool:
        started = time.monotonic()
        futures = {pool.submit(spice.run, job(c), runs): c for c in corners}
        for future in as_completed(futures):
            corner = futures[future]
            result = future.result()
            path = table_path(corner.name, root)
            np.savez_compressed(path, **collect(result, corner))
            Table.load(path)
            log(f"tables: {corner.name} done, {time.monotonic() - started:.0f} s after the start")
            paths.append(path)
    return paths


class Table:
    """One corner's tables with interpolating lookups."""

    def __init__(self, data: dict, source: str = "table"):
        self.source = source
        self.data = data
        self.corner = str(data["corner"])
        self.finger_w_um = float(data["finger_w_um"])
        self.derived: dict[tuple[str, str], np.ndarray] = {}

    @classmethod
    def load(cls, path: Path) -> "Table":
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table {path}: run `make tables`")
        try:
            with np.load(path, allow_pickle=False) as found:
                data = {key: found[key] for key in found.files}
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a readable table ({error})") from error
        table = cls(data, str(path)) if "corner" in data and "finger_w_um" in data else None
        if table is None:
            raise TableError(f"{path}: no corner or finger width")
        table.validate()
        return table

    def validate(self) -> None:
        for key in ("vds_v", "vsb_v"):
            if key not in self.data:
                raise TableError(f"{self.source}: no {key}")
        devices = {key.split("/")[0] for key in self.data if "/" in key}
        if not devices:
            raise TableError(f"{self.source}: no device")
        for device in devices:
            for key in ("l_um", "vgs_v", *QUANTITIES, "sid_1khz", "sid_10mhz"):
                if f"{device}/{key}" not in self.data:
                    raise TableError(f"{self.source}: {device} has no {key}")
            shape = (len(self.data[f"{device}/l_um"]), len(self.data["vsb_v"]),
                     len(self.data["vds_v"]), len(self.data[f"{device}/vgs_v"]))
            for quantity in QUANTITIES:
                values = self.data[f"{device}/{quantity}"]
                if values.shape != shape:
                    raise TableError(f"{self.source}: {device}/{quantity} is {values.shape}, "
                                     f"the grid is {shape}")
                if not np.all(np.isfinite(values)):
                    raise TableError(f"{self.source}: {device}/{quantity} holds a non-number")

    def devices(self) -> list[str]:
        return sorted({key.split("/")[0] for key in self.data if "/" in key})

    def axes(self, device: str) -> tuple[np.ndarray, ...]:
        if f"{device}/l_um" not in self.data:
            raise TableError(f"{self.source}: no table for {device}")
        return (self.data[f"{device}/l_um"], self.data["vsb_v"], self.data["vds_v"],
                self.data[f"{device}/vgs_v"])

    def grid(self, device: str, quantity: str) -> np.ndarray:
        """A quantity on the whole grid; derived ones from the stored ones, worked out once."""
        self.axes(device)
        if quantity in QUANTITIES:
            return self.data[f"{device}/{quantity}"]
        if (device, quantity) not in self.derived:
            self.derived[device, quantity] = self.derive(device, quantity)
        return self.derived[device, quantity]

    def derive(self, device: str, quantity: str) -> np.ndarray:
        get = lambda name: self.data[f"{device}/{name}"]  # noqa: E731
        with np.errstate(divide="ignore", invalid="ignore"):
            if quantity == "gm_id":
                return np.where(get("id") > 0, get("gm") / get("id"), 0.0)
            if quantity == "gm_gds":
                return np.where(get("gds") > 0, get("gm") / get("gds"), 0.0)
            if quantity == "ft_hz":
                # fT = gm / (2 pi cgg)
                return np.where(get("cgg") > 0, get("gm") / (2 * math.pi * get("cgg")), 0.0)
            if quantity == "id_w":
                return get("id") / self.finger_w_um
        raise TableError(f"unknown quantity {quantity!r}")

    def curve(self, device: str, quantity: str, l_um: float, vds_v: float, vsb_v: float) -> np.ndarray:
        """The quantity against the VGS grid, interpolated in L, VSB and VDS."""
        axes = self.axes(device)
        values = self.grid(device, quantity)
        for axis, value, name in zip(axes[:3], (l_um, vsb_v, vds_v), ("L", "VSB", "VDS")):
            values = interpolate_axis(values, axis, value, name, device)
        return values

    def lookup(self, device: str, quantity: str, *, l_um: float, vds_v: float, vsb_v: float = 0.0,
               vgs_v: float | None = None, gm_id: float | None = None) -> float:
        if (vgs_v is None) == (gm_id is None):
            raise TableError("give exactly one of vgs_v and gm_id")
        if gm_id is not None:
            vgs_v = self.vgs_at(device, gm_id, l_um=l_um, vds_v=vds_v, vsb_v=vsb_v)
        curve = self.curve(device, quantity, l_um, vds_v, vsb_v)
        return float(interpolate_axis(curve, self.axes(device)[3], vgs_v, "VGS", device))

    def vgs_at(self, device: str, gm_id: float, *, l_um: float, vds_v: float, vsb_v: float = 0.0) -> float:
        """VGS that gives a gm/ID, on the falling side of the gm/ID curve (moderate to strong inversion)."""
        vgs = self.axes(device)[3]
        curve = self.curve(device, "gm_id", l_um, vds_v, vsb_v)
        top = int(np.argmax(curve))
        falling, volts = curve[top:], vgs[top:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise TableError(f"{device}: gm/ID = {gm_id} /V is outside {falling[-1]:.2f}..{falling[0]:.2f} "
                             f"at L = {l_um} um")
        return float(np.interp(gm_id, falling[::-1], volts[::-1]))

    def vgs_for(self, device: str, quantity: str, value: float, *, l_um: float, vds_v: float,
                vsb_v: float = 0.0) -> float:
        """VGS at which a quantity that rises with VGS (id, id_w, gm) reaches a value."""
        curve = self.curve(device, quantity, l_um, vds_v, vsb_v)
        if not np.all(np.diff(curve) > 0):
            raise TableError(f"{device}: {quantity} does not rise with VGS at L = {l_um} um")
        if not curve[0] <= value <= curve[-1]:
            raise TableError(f"{device}: {quantity} = {value:g} is outside {curve[0]:g}..{curve[-1]:g} "
                             f"at L = {l_um} um")
        return float(np.interp(value, curve, self.axes(device)[3]))

    def peak(self, device: str, quantity: str, *, l_um: float, vds_v: float,
             vsb_v: float = 0.0) -> tuple[float, float]:
        """(VGS, value) at the largest value of a quantity over VGS, e.g. the fT maximum."""
        curve = self.curve(device, quantity, l_um, vds_v, vsb_v)
        index = int(np.argmax(curve))
        return float(self.axes(device)[3][index]), float(curve[index])


def interpolate_axis(values: np.ndarray, axis: np.ndarray, value: float, name: str, device: str) -> np.ndarray:
    """Linear interpolation along the first axis of values; outside the grid raises."""
    lo, hi = float(axis[0]), float(axis[-1])
    tolerance = 1e-9 * max(1.0, abs(hi))
    if not lo - tolerance <= value <= hi + tolerance:
        raise TableError(f"{device}: {name} = {value} is outside the table's {lo}..{hi}")
    if len(axis) == 1:
        return values[0]
    index = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    weight = min(max(weight, 0.0), 1.0)
    return values[index] * (1 - weight) + values[index + 1] * weight


def load(corner: str, root: Path = Path("build/tables")) -> Table:
    return Table.load(table_path(corner, root))
