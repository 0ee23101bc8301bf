"""sky130A facts for the tool: devices, their size ranges, corners and paths."""

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "sky130A"
SUPPLY_V = 1.2

# every MOS instance is one finger of this width (nf=1, m for multiplicity);
# the tables are measured at it and the layout draws it
FINGER_W_UM = 1.0


class KitError(Exception):
    pass


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str               # the kit's cell name
    kind: str               # nfet, pfet or resistor
    l_min_um: float         # the project's range, inside the model bins
    l_max_um: float
    w_min_um: float
    w_max_um: float
    fixed_w_um: float = 0.0  # resistors drawn at one kit width


DEVICES = {
    # lvt devices at L >= 0.35 um (the customer's floor); the pfet has no bin below it
    "nfet_01v8_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", "nfet", 0.35, 20.0, 0.42, 100.0),
    "pfet_01v8_lvt": Device("sky130_fd_pr__pfet_01v8_lvt", "pfet", 0.35, 20.0, 0.42, 100.0),
    # the native device is modelled only for L 0.5..0.908 um (design review R4)
    "nfet_03v3_nvt": Device("sky130_fd_pr__nfet_03v3_nvt", "nfet", 0.5, 0.908, 0.42, 100.0),
    "res_xhigh_po_0p35": Device("sky130_fd_pr__res_xhigh_po_0p35", "resistor", 0.5, 500.0,
                                0.35, 0.35, fixed_w_um=0.35),
    # the wider body for loads whose match sets an offset: mismatch 4.64 % / sqrt(w l)
    "res_xhigh_po_1p41": Device("sky130_fd_pr__res_xhigh_po_1p41", "resistor", 0.5, 500.0,
                                1.41, 1.41, fixed_w_um=1.41),
    # MIM between metal 3 and the cap layer; the kit's rules draw it 2..30 um a side
    "cap_mim_m3_1": Device("sky130_fd_pr__cap_mim_m3_1", "capacitor", 2.0, 30.0, 2.0, 30.0),
}

# gate overlap capacitance a side (cgso = cgdo), F/m at nominal oxide, from the kit's models: the
# tables' cgg, cgs and cgd come from ngspice's operating-point report, which holds the intrinsic
# charges only, so a predictor adds these (a gate-drain overlap sees the Miller gain)
OVERLAP_F_PER_M = {
    "nfet_01v8_lvt": 2.392894381e-10,
    "pfet_01v8_lvt": 2e-11,
    "nfet_03v3_nvt": 2.517561582e-10,
}

# model file of each device, under libs.tech/combined
MODEL_FILES = {
    "nfet": "continuous/models_fet.spice",
    "pfet": "continuous/models_fet.spice",
}

# BSIM4 parameter check (Pclm < 0) fails for multi-finger instances of 1 um
# fingers whose total W falls in the 3..5 and 5..7 um bins (seen at tt, ss, ff)
BROKEN_MULTI_FINGER_W_UM = {
    "nfet_01v8_lvt": (3.5, 6.5),
    "pfet_01v8_lvt": (3.5, 7.5),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float
    res: str = "nom"
    cap: str = "nom"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    path = Path(root) / KIT_NAME
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} holds no {KIT_NAME} folder")
    return path


def check_kit(name: str) -> str:
    # signoff calls the transistor-level kit "sky130"
    if name not in (KIT_NAME, "sky130"):
        raise KitError(f"kit {name!r} is not supported: only {KIT_NAME}")
    return KIT_NAME


def library_path() -> Path:
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"the kit's combined model library is missing: {path}")
    return path


def magic_rc() -> Path:
    path = pdk_root() / "libs.tech" / "magic" / f"{KIT_NAME}.magicrc"
    if not path.is_file():
        raise KitError(f"the kit's Magic start-up file is missing: {path}")
    return path


@functools.cache
def model_bins(device: str) -> tuple[tuple[float, float, float, float], ...]:
    """(lmin, lmax, wmin, wmax) in um of each model bin the kit gives the device."""
    dev = DEVICES[device]
    if dev.kind not in MODEL_FILES:
        raise KitError(f"{device} has no binned MOS model")
    text = (library_path().parent / MODEL_FILES[dev.kind]).read_text()
    body = re.search(rf"\.subckt\s+{dev.name}\b(.*?)\.ends\s+{dev.name}", text, re.S)
    if body is None:
        raise KitError(f"{dev.name} not found in the kit's models")
    bins = []
    for model in re.finditer(r"\.model\s+\S+\s+[np]mos(.*?)(?=\.model|\Z)", body.group(1), re.S):
        values = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            found = re.search(rf"\b{key}\s*=\s*([-+\d.eE]+)", model.group(1))
            if found is None:
                raise KitError(f"{dev.name}: a model bin has no {key}")
            values[key] = round(float(found.group(1)) * 1e6, 4)
        bins.append((values["lmin"], values["lmax"], values["wmin"], values["wmax"]))
    if not bins:
        raise KitError(f"{dev.name}: no model bins found")
    return tuple(bins)


def check_size(device: str, l_um: float, w_um: float | None = None, fingers: int = 1) -> None:
    """Raise SizeError for a size that the project or the kit's models do not cover."""
    if device not in DEVICES:
        raise SizeError(f"unknown device {device!r}")
    dev = DEVICES[device]
    if not dev.l_min_um <= l_um <= dev.l_max_um:
        raise SizeError(f"{device}: L = {l_um} um is outside {dev.l_min_um}..{dev.l_max_um} um")
    if dev.kind == "capacitor":
        if w_um is None or not dev.w_min_um <= w_um <= dev.w_max_um:
            raise SizeError(f"{device}: W = {w_um} um is outside {dev.w_min_um}..{dev.w_max_um} um")
        return
    if dev.kind == "resistor":
        if w_um is not None and abs(w_um - dev.fixed_w_um) > 1e-9:
            raise SizeError(f"{device}: W = {w_um} um, the kit cell is {dev.fixed_w_um} um wide")
        return
    w_um = FINGER_W_UM * fingers if w_um is None else w_um
    if fingers < 1:
        raise SizeError(f"{device}: {fingers} fingers")
    if not dev.w_min_um <= w_um / fingers <= dev.w_max_um:
        raise SizeError(f"{device}: finger W = {w_um / fingers} um is outside "
                        f"{dev.w_min_um}..{dev.w_max_um} um")
    bins = model_bins(device)
    if not any(lmin <= l_um <= lmax for lmin, lmax, _, _ in bins):
        raise SizeError(f"{device}: no model bin holds L = {l_um} um")
    broken = BROKEN_MULTI_FINGER_W_UM.get(device)
    if fingers > 1 and broken and broken[0] <= w_um <= broken[1]:
        raise SizeError(f"{device}: {fingers} fingers of W = {w_um} um in all fail the "
                        "kit's BSIM4 parameter check; write one finger an instance")


def corners(limits_file: Path) -> list[Corner]:
    """The corners of a locked limits file, the specification's one source."""
    import tomllib

    try:
        data = tomllib.loads(Path(limits_file).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot read corners from {limits_file}: {error}") from error
    check_kit(data.get("kit", ""))
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]),
                    c.get("res", "nom"), c.get("cap", "nom")) for c in data.get("corner", [])]
    if not found:
        raise KitError(f"{limits_file} names no corner")
    return found


def model_header(corner: Corner) -> str:
    """The combined library's section for the corner's process, with its res and cap parameters.

    Written out as includes, so that a corner's res and cap settings (high, low) replace the
    section's nominal ones; ngspice then reads the same model files as a .lib load."""
    library = library_path()
    text = library.read_text()
    section = re.search(rf"^\.lib {corner.process}\n(.*?)^\.endl {corner.process}", text, re.M | re.S)
    if section is None:
        raise KitError(f"no section {corner.process} in {library}")
    lines = []
    for line in section.group(1).splitlines():
        if line.startswith(".include "):
            name = line.split(None, 1)[1].strip()
            name = name.replace("parameters_res_nom", f"parameters_res_{corner.res}")
            name = name.replace("parameters_cap_nom", f"parameters_cap_{corner.cap}")
            path = library.parent / name
            if not path.is_file():
                raise KitError(f"{corner.name}: no model file {path}")
            lines.append(f".include {path}")
        elif line.startswith(".param "):
            lines.append(line)
    return "\n".join(lines + [f".temp {corner.temp_c}", f".param vdd = {corner.vdd}"]) + "\n"
