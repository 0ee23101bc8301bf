"""Wiring shapes that the floorplans share: guard rings, vias, buses and stubs, in nm."""

from gauge.layout.generators import SD_METAL_HALF_NM, Rect
from gauge.layout.magic import Layout

# ring: met1 over a strip of tap, li and mcon
RING_METAL_NM = 230       # mcon 170 + 2 x 30
RING_TAP_NM = 170
RING_END_NM = 480         # tap without contacts at each strip end, as the kit's guard rings
NWELL_OVER_TAP_NM = 180   # n-well past an n-tap (nwell.7 asks 0.18 um)

VIA1_NM = 260             # Magic's via1 with its 55 nm surround
VIA1_PAD_NM = 320         # + 30 nm directional surround
VIA2_NM = 280
VIA2_PAD_NM = 370         # + 45 nm directional surround on met2
RISER_NM = 340            # met3 over via2 with 30 nm; 0.3 um minimum
VIA3_NM = 320             # Magic draws via3 with its 60 nm surround: 0.32 um (via3.1 + 2 x via3.4)
VIA3_PAD_NM = 400         # met3 and met4 over via3: 0.4 um wide covers via3's enclosure both ways
BUS_NM = 300              # met2 bus height
STUB_HALF_NM = SD_METAL_HALF_NM

# taps of each well kind: the diffusion, its contact, the net they tie to
TAPS = {"p": ("psubdiff", "psubdiffcont", "VSS"), "n": ("nsubdiff", "nsubdiffcont", "VDD")}


def square(x: int, y: int, size: int) -> Rect:
    return Rect(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def ring(lay: Layout, segments: list[Rect], well: str = "p", net: str | None = None) -> None:
    """A tap ring from met1-wide segments: tap, li and met1 over each, contacts short of the ends.
    An n-tap ring lies in n-well, which the caller paints over the devices inside (or this does, over the
    segments alone, when asked by well="n")."""
    diff, cont, default_net = TAPS[well]
    net = net or default_net
    inset = (RING_METAL_NM - RING_TAP_NM) // 2
    for seg in segments:
        lay.paint("metal1", seg, net)
        strip = Rect(seg.x0 + inset, seg.y0 + inset, seg.x1 - inset, seg.y1 - inset)
        if well == "n":
            lay.paint("nwell", Rect(strip.x0 - NWELL_OVER_TAP_NM, strip.y0 - NWELL_OVER_TAP_NM,
                                    strip.x1 + NWELL_OVER_TAP_NM, strip.y1 + NWELL_OVER_TAP_NM), net)
        lay.paint(diff, strip, net)
        lay.paint("locali", strip, net)
        if strip.x1 - strip.x0 > strip.y1 - strip.y0:
            cut = Rect(strip.x0 + RING_END_NM, strip.y0, strip.x1 - RING_END_NM, strip.y1)
        else:
            cut = Rect(strip.x0, strip.y0 + RING_END_NM, strip.x1, strip.y1 - RING_END_NM)
        lay.paint(cont, cut, net)
        lay.paint("viali", cut, net)


def box_ring(lay: Layout, outer: Rect, well: str = "p", net: str | None = None) -> None:
    """A closed ring whose met1 fills the band RING_METAL_NM inside outer."""
    m = RING_METAL_NM
    ring(lay, [Rect(outer.x0, outer.y0, outer.x1, outer.y0 + m),
               Rect(outer.x0, outer.y1 - m, outer.x1, outer.y1),
               Rect(outer.x0, outer.y0, outer.x0 + m, outer.y1),
               Rect(outer.x1 - m, outer.y0, outer.x1, outer.y1)], well, net)


def via1(lay: Layout, x: int, y: int, net: str) -> None:
    lay.paint("metal1", square(x, y, VIA1_PAD_NM), net)
    lay.paint("metal2", square(x, y, VIA1_PAD_NM), net)
    lay.paint("via1", square(x, y, VIA1_NM), net)


def via2(lay: Layout, x: int, y: int, net: str, pad: bool = True) -> None:
    # on a bus the met2 runs on both sides, which is the directional surround
    if pad:
        lay.paint("metal2", square(x, y, VIA2_PAD_NM), net)
    lay.paint("metal3", square(x, y, RISER_NM), net)
    lay.paint("via2", square(x, y, VIA2_NM), net)


def via3(lay: Layout, x: int, y: int, net: str) -> None:
    lay.paint("metal3", square(x, y, VIA3_PAD_NM), net)
    lay.paint("metal4", square(x, y, VIA3_PAD_NM), net)
    lay.paint("via3", square(x, y, VIA3_NM), net)


def stub(x: int, y0: int, y1: int) -> Rect:
    return Rect(x - STUB_HALF_NM, min(y0, y1), x + STUB_HALF_NM, max(y0, y1))


def vertical(x: int, y0: int, y1: int, width: int) -> Rect:
    return Rect(x - width // 2, min(y0, y1) - width // 2, x + width // 2, max(y0, y1) + width // 2)


def horizontal(y: int, x0: int, x1: int, width: int) -> Rect:
    return Rect(min(x0, x1) - width // 2, y - width // 2, max(x0, x1) + width // 2, y + width // 2)


def bus(lay: Layout, x0: int, x1: int, y: int, net: str, layer: str = "metal2", width: int = BUS_NM) -> None:
    lay.paint(layer, Rect(x0, y - width // 2, x1, y + width // 2), net)
