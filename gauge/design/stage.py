"""lim_stage sizing: one differential gain stage of the limiting chain (S2..S4)."""

from dataclasses import dataclass

from gauge import kit

XHIGH_PO_SHEET_OHM = 2000.0  # kit's nominal sheet resistance


def xhigh_po_length_um(r_ohm: float, w_um: float = 0.35) -> float:
    """Body length of a res_xhigh_po for a resistance, by the kit's model equations."""
    # weff = w - 0.056 - 0.0672 (0.69 - w), current crowding below 0.69 um
    # R = Rs (l - 0.0592) / weff, heads (2 x 112 ohm at 0.35 um) left out
    weff_um = w_um - 0.056 - 0.0672 * max(0.69 - w_um, 0.0)
    return r_ohm * weff_um / XHIGH_PO_SHEET_OHM + 0.0592


@dataclass(frozen=True)
class MatchedGroup:
    """Devices drawn as a matched set, told apart by the net on one terminal."""
    name: str
    device: str                 # kit device key
    nets: tuple[str, str]       # A and B: the gate (MOS) or an end (resistor)
    tie_net: str                # the well's net: the guard ring and the dummies' tie-off
    common_centroid: bool


@dataclass(frozen=True)
class StageSizing:
    name: str
    tail_ua: float
    out_drop_v: float
    load_ohm: float
    gain_target: float
    pole_target_mhz: float
    load_ff: float
    pair_device: str
    pair_l_um: float
    pair_fingers: int           # per side
    tail_device: str
    tail_l_um: float
    tail_fingers: int
    load_device: str
    load_w_um: float
    load_l_um: float
    tail_vdsat_mv: float
    headroom_mv: float
    finger_w_um: float = kit.FINGER_W_UM
    # matched groups that the layout draws as such
    matched: tuple[str, ...] = ("pair", "load")

    def check(self) -> "StageSizing":
        kit.check_size(self.pair_device, self.pair_l_um)
        kit.check_size(self.tail_device, self.tail_l_um)
        kit.check_size(self.load_device, self.load_l_um, self.load_w_um)
        if self.pair_fingers < 1 or self.tail_fingers < 1:
            raise kit.SizeError(f"{self.name}: a device with no fingers")
        return self

    def matched_groups(self) -> tuple[MatchedGroup, ...]:
        groups = {
            "pair": MatchedGroup("pair", self.pair_device, ("INP", "INN"), "VSS", True),
            # side by side between dummies, not common-centroid
            "load": MatchedGroup("load", self.load_device, ("OUTN", "OUTP"), "VSS", False),
        }
        return tuple(groups[name] for name in self.matched)

    @property
    def pole_mhz(self) -> float:
        # fp = 1 / (2 pi R_L C_out), C_out = C_L + 10 fF for the next input, junctions and wires
        return 1e-6 / (2 * 3.141592653589793 * self.load_ohm * (self.load_ff + 10.0) * 1e-15)


def hand_sizing() -> StageSizing:
    """S2..S4 by the first-cut budget; the table-based sizing replaces it."""
    tail_ua = 3.2                              # budget about 3 uA, row at most 4 uA
    side_ua = tail_ua / 2                      # 1.6 uA per side, balanced
    out_drop_v = 0.3                           # next input common mode = vdd - 0.3 V
    load_ohm = out_drop_v / (side_ua * 1e-6)   # R_L = V_drop / I_D = 187.5 kOhm
    gain_target = 4.2                          # 12.5 dB; 50 dB over the chain with 4 dB margin
    # gm >= A / R_L = 22.4 uS, gm/ID >= 14 /V: 8 fingers of 1 um at L = 0.5 um run
    # at ID/W = 0.2 uA/um, moderate inversion, gm/ID about 20 at 27 C
    pair_fingers = 8
    pair_l_um = 0.5
    # L = 2 um for output resistance; ID/W = 1.6 uA/um over 2 fingers
    tail_fingers = 2
    tail_l_um = 2.0
    # VDsat of that tail: 144 mV at tt, 171 mV at ss_hot (ngspice op); take 170 mV
    tail_vdsat_mv = 170.0
    # R3: VCM_min - VGS(ss_hot) >= VDsat_tail + 50 mV, so the tail node must sit at 220 mV or more
    headroom_mv = tail_vdsat_mv + 50.0
    return StageSizing(
        name="lim_stage",
        tail_ua=tail_ua,
        out_drop_v=out_drop_v,
        load_ohm=load_ohm,
        gain_target=gain_target,
        pole_target_mhz=15.0,
        load_ff=40.0,
        pair_device="nfet_01v8_lvt",
        pair_l_um=pair_l_um,
        pair_fingers=pair_fingers,
        tail_device="nfet_01v8_lvt",
        tail_l_um=tail_l_um,
        tail_fingers=tail_fingers,
        load_device="res_xhigh_po_0p35",
        load_w_um=0.35,
        load_l_um=round(xhigh_po_length_um(load_ohm), 2),  # 25.48 um
        tail_vdsat_mv=tail_vdsat_mv,
        headroom_mv=headroom_mv,
    ).check()
