"""lim_amp floorplan: the parts as subcells, a routing channel between the amplifier's row and the loop.

    row        S1  S2  S3  S4               along the signal, outputs on the right; pins on their bottom edges
    channel    one met3 track a net (VDD and VSS wider), left-edge assignment: nets whose spans do not
               meet share a track; the nets of the parts below on the lower tracks
    below      lim_bias  offset_loop       the bias at the left end (pins on its bottom edge, reached over
                                           it), the loop (pins on its top edge, its MIM block away from them)

Every part brings each port to a met3 pin (800 nm square); the top drops via3 onto the pin and runs met4
straight to its net's track. The top cell labels every net it routes
(O1P..O3N, VBN, VBL, PG as well as the ports) so that a bench can probe them under a layout fault.
"""

from dataclasses import dataclass

from gauge import kit
from gauge.layout import lim_bias, lim_stage, offset_loop, s1_stage
from gauge.layout.generators import Rect
from gauge.layout.magic import Instance, Label, Layout
from gauge.layout.route import VIA3_PAD_NM, via3

TITLE = "layout of the limiting amplifier: S1..S4 in a row, bias at one end, offset loop below"

PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN")

CELL_GAP_NM = 1500        # between parts: their n-wells stay apart (nwell.2a 1.27 um) past their implants (95 nm)
TRACK_NM = 400            # met3 track width: via3 needs 0.4 um of met3
POWER_TRACK_NM = 800      # VDD and VSS tracks (tens of uA)
TRACK_SPACE_NM = 300      # met3 spacing (met3.2: 0.3 um)
RISER_NM = 400            # met4 width over via3
MET3_SPACE_NM = 300
MET4_SPACE_NM = 300
CHANNEL_MARGIN_NM = 600   # a part's edge to the nearest track: its pins lie 200 nm inside it
POWER = ("VDD", "VSS")

# (instance, cell) in the row, left to right; below the channel the bias at the left end, then the loop
ROW = (("xs1", "s1_stage"), ("xs2", "lim_stage"), ("xs3", "lim_stage"), ("xs4", "lim_stage"))
BIAS = ("xbias", "lim_bias")
LOOP = ("xloop", "offset_loop")

# each instance's ports onto the top's nets, in the order of cells/lim_amp.spice
CONNECTIONS = {
    "xs1": {"VDD": "VDD", "VSS": "VSS", "INP": "INP", "INN": "INN", "OUTP": "O1P", "OUTN": "O1N", "VBN": "VBN"},
    "xs2": {"VDD": "VDD", "VSS": "VSS", "INP": "O1P", "INN": "O1N", "OUTP": "O2P", "OUTN": "O2N", "VBN": "VBN"},
    "xs3": {"VDD": "VDD", "VSS": "VSS", "INP": "O2P", "INN": "O2N", "OUTP": "O3P", "OUTN": "O3N", "VBN": "VBN"},
    "xs4": {"VDD": "VDD", "VSS": "VSS", "INP": "O3P", "INN": "O3N", "OUTP": "OUTP", "OUTN": "OUTN", "VBN": "VBN"},
    "xloop": {"VDD": "VDD", "VSS": "VSS", "SP": "OUTP", "SN": "OUTN", "FP": "O1P", "FN": "O1N", "VBN": "VBN",
              "VBL": "VBL"},
    "xbias": {"VDD": "VDD", "VSS": "VSS", "VBN": "VBN", "VBL": "VBL", "PG": "PG"},
}

FLOORPLANS = {"lim_bias": lim_bias, "s1_stage": s1_stage, "lim_stage": lim_stage, "offset_loop": offset_loop}


@dataclass(frozen=True)
class Pin:
    inst: str
    port: str
    net: str
    x: int
    y: int
    below: bool             # the part lies below the channel: the pin faces up


def part_sizing(sizing, cell: str):
    return {"lim_bias": sizing.bias, "s1_stage": sizing.s1, "lim_stage": sizing.stage,
            "offset_loop": sizing.loop}[cell]


def part_layouts(sizing) -> dict[str, Layout]:
    return {cell: FLOORPLANS[cell].build(part_sizing(sizing, cell))
            for cell in {cell for _, cell in ROW + (BIAS, LOOP)}}


def part_pins(inst: str, part: Layout, x0: int, y0: int, below: bool) -> list[Pin]:
    """The part's pins moved to where the instance lies; each must be a met3 pin on a port."""
    box = part.extent()
    pins = part.pins()
    wanted = CONNECTIONS[inst]
    if set(pins) != set(wanted):
        raise kit.SizeError(f"{inst} ({part.cell}): pins {sorted(pins)}, the top connects {sorted(wanted)}")
    found = []
    for port, lab in pins.items():
        if lab.layer != "metal3":
            raise kit.SizeError(f"{inst} ({part.cell}): pin {port} is on {lab.layer}, not metal3")
        found.append(Pin(inst, port, wanted[port], x0 + lab.x - box.x0, y0 + lab.y - box.y0, below))
    return found


def left_edge(spans: dict[str, tuple[int, int]], gap: int) -> list[list[str]]:
    """Tracks by the left-edge rule: nets sorted by their left end; a net joins the first track whose last
    span ends gap before it starts. Power nets get tracks of their own."""
    tracks: list[list[str]] = []
    ends: list[int] = []
    for net in sorted(spans, key=lambda n: (spans[n][0], n)):
        start, end = spans[net]
        for k, last in enumerate(ends):
            if net not in POWER and tracks[k][0] not in POWER and last + gap <= start:
                tracks[k].append(net)
                ends[k] = end
                break
        else:
            tracks.append([net])
            ends.append(end)
    return tracks


def check_spacing(lay: Layout, layer: str, space: int, extra: list[tuple[Rect, str]] = ()) -> None:
    """Two shapes on one layer closer than space: of different nets, or of one net without touching (a notch
    that the rule refuses as well): the floorplan cannot draw it."""
    shapes = [(p.rect, p.net) for p in lay.paints if p.layer == layer] + list(extra)
    for i, (a, net_a) in enumerate(shapes):
        for b, net_b in shapes[:i]:
            dx = max(b.x0 - a.x1, a.x0 - b.x1)
            dy = max(b.y0 - a.y1, a.y0 - b.y1)
            if net_a == net_b and dx <= 0 and dy <= 0:
                continue
            if dx < space and dy < space:
                raise kit.SizeError(f"lim_amp: {layer} of {net_a} at {a} comes within {space} nm of "
                                    f"{net_b} at {b}")


# the places of the row and the loop: each moved right in steps from the left edge, the row first, until no
# riser comes too near another (the first pair found, in a fixed order)
STEP_NM = 100
ROW_TRIES = 40
LOOP_TRIES = 100
LABEL_STUB_NM = 2000      # a net with one pin gets this much track beyond it, for its label


def build(sizing) -> Layout:
    parts = part_layouts(sizing)
    refused = []
    for loop_step in range(LOOP_TRIES):
        for row_step in range(ROW_TRIES):
            try:
                return draw(parts, loop_step * STEP_NM, row_step * STEP_NM)
            except kit.SizeError as why:
                refused.append(str(why))
    raise kit.SizeError(f"lim_amp: no place for the row and the loop in {ROW_TRIES} x {LOOP_TRIES} steps of "
                        f"{STEP_NM} nm; the first refusal: {refused[0]}")


def draw(parts: dict[str, Layout], loop_shift: int, row_shift: int = 0) -> Layout:
    lay = Layout("lim_amp")

    # below the channel: the bias at the left end, then the loop, their tops level; above it the row
    bias_box, loop_box = parts["lim_bias"].extent(), parts["offset_loop"].extent()
    bias_w, bias_h = bias_box.x1 - bias_box.x0, bias_box.y1 - bias_box.y0
    loop_w, loop_h = loop_box.x1 - loop_box.x0, loop_box.y1 - loop_box.y0
    below_h = max(bias_h, loop_h)
    bias_x, bias_y = 0, below_h - bias_h
    loop_x, loop_y = bias_w + CELL_GAP_NM + loop_shift, below_h - loop_h
    row_boxes = [parts[cell].extent() for _, cell in ROW]
    xs, x = [], row_shift
    for box in row_boxes:
        xs.append(x)
        x += box.x1 - box.x0 + CELL_GAP_NM

    # pins: the row's at y 0 for now (it goes above the channel), the parts below where they lie
    below_pins = (part_pins(BIAS[0], parts["lim_bias"], bias_x, bias_y, True)
                  + part_pins(LOOP[0], parts["offset_loop"], loop_x, loop_y, True))
    row_pins = []
    for (inst, cell), x0 in zip(ROW, xs):
        row_pins += part_pins(inst, parts[cell], x0, 0, False)
    pins = below_pins + row_pins
    spans: dict[str, tuple[int, int]] = {}
    for pin in pins:
        lo, hi = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(lo, pin.x), max(hi, pin.x))
    for net, (lo, hi) in spans.items():
        if hi - lo < LABEL_STUB_NM:
            spans[net] = (lo, lo + LABEL_STUB_NM)
    # the nets of the parts below on the lowest tracks: their risers then rise past no track of a net
    # that only the row uses, whose risers come down to the upper tracks
    gap = RISER_NM + MET3_SPACE_NM + TRACK_NM
    below_nets = {pin.net for pin in below_pins}
    tracks = (left_edge({n: v for n, v in spans.items() if n in below_nets}, gap)
              + left_edge({n: v for n, v in spans.items() if n not in below_nets}, gap))

    # track heights: power tracks wider; from the parts below upwards
    y = below_h + CHANNEL_MARGIN_NM
    track_y: dict[str, int] = {}
    widths: dict[str, int] = {}
    for track in tracks:
        width = POWER_TRACK_NM if track[0] in POWER else TRACK_NM
        y += width // 2
        for net in track:
            track_y[net] = y
            widths[net] = width
        y += width // 2 + TRACK_SPACE_NM
    row_y = y - TRACK_SPACE_NM + CHANNEL_MARGIN_NM

    # instances
    lay.instance(Instance(BIAS[0], BIAS[1], bias_x, bias_y, bias_w, bias_h))
    lay.instance(Instance(LOOP[0], LOOP[1], loop_x, loop_y, loop_w, loop_h))
    for (inst, cell), x0, box in zip(ROW, xs, row_boxes):
        lay.instance(Instance(inst, cell, x0, row_y, box.x1 - box.x0, box.y1 - box.y0))

    # tracks, then each pin's via3, met4 riser and via3 on its track
    for net, (lo, hi) in spans.items():
        w = widths[net]
        lay.paint("metal3", Rect(lo - RISER_NM // 2, track_y[net] - w // 2, hi + RISER_NM // 2,
                                 track_y[net] + w // 2), net)
    pin_rects = []
    for pin in pins:
        py = pin.y + (0 if pin.below else row_y)
        pin_rects.append((Rect(pin.x - 400, py - 400, pin.x + 400, py + 400), pin.net))
        via3(lay, pin.x, py, pin.net)
        via3(lay, pin.x, track_y[pin.net], pin.net)
        lay.paint("metal4", Rect(pin.x - RISER_NM // 2, min(py, track_y[pin.net]) - RISER_NM // 2,
                                 pin.x + RISER_NM // 2, max(py, track_y[pin.net]) + RISER_NM // 2), pin.net)
    check_spacing(lay, "metal4", MET4_SPACE_NM)
    check_spacing(lay, "metal3", MET3_SPACE_NM, pin_rects)

    # labels: the ports in order at the tracks' outer ends, every other net on its track
    labelled = []
    for net in spans:
        lo, hi = spans[net]
        # a label on a bare stretch of track, not on a via3's pad
        at = bare_point(lay, net, track_y[net], lo, hi)
        port = PORTS.index(net) + 1 if net in PORTS else 0
        labelled.append(Label(net, "metal3", at, track_y[net], port))
    for lab in sorted(labelled, key=lambda l: (l.port == 0, l.port, l.text)):
        lay.label(lab.text, lab.layer, lab.x, lab.y, lab.port)
    return lay


def bare_point(lay: Layout, net: str, y: int, lo: int, hi: int) -> int:
    """A point of the net's track away from its via3 pads (Magic moves a label on a contact)."""
    vias = sorted(p.rect.x0 + VIA3_PAD_NM // 2 for p in lay.paints
                  if p.layer == "via3" and p.net == net and p.rect.y0 < y < p.rect.y1)
    points = [lo] + vias + [hi]
    gap, at = max((b - a, (a + b) // 2) for a, b in zip(points, points[1:]))
    if gap < 2 * VIA3_PAD_NM:
        raise kit.SizeError(f"lim_amp: no bare stretch on {net}'s track for its label")
    return at
