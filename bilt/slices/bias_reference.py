"""VBIAS reference of the CML family: a shunt bandgap of npn13G2 devices and rppd resistors on VCC.

Q1 and Q2 form a Widlar pair whose Delta Vbe falls across R3. Q2's collector current through R2A,
and the divider R2A, R2B and R4 on Q3's base, set the inner node vint to about
Vbe3 (1 + R2 / R4) plus a PTAT term, which puts a unit source's emitter drop near 0.55 V over
temperature. Q3 shunts the current that RF brings from VCC. RC3A and RC3B keep Q3's collector to
emitter voltage below BVCEO, and R1 feeds Q1 from their tap, so that a rise in shunt current
lowers the PTAT term and VCC drops out of the output. RSO isolates the shunt loop from the
capacitance on VBIAS, which keeps the loop stable without a capacitor.

RBL bleeds a standing current from Q3's collector through the collector chain. While Q3 carries
little current (VCC below its range, or recovering from a brown-out) the chain would otherwise
drop almost nothing and put vint across Q3. The bleed holds Q3 under 1.3 V there, and the
chain's share that Q3's own current drops stays small enough to keep Q3 out of saturation at
2.75 V. The ratio of RC3A to R1 sets the positive feedback through Q1, which must stay well
below one, so the bleed and not a larger RC3A carries that standing current.
"""

import math
from dataclasses import dataclass

from bilt import devices, layers, template as t
from bilt.slices import Port

PORTS = (
    Port("VBIAS", "output", "analog"),
    Port("LINE"),
    Port("LINE_P"),
    Port("LINE_N"),
    Port("VDD", use="power"),
    Port("VSS", use="ground"),
    Port("VCC", use="power"),
)

# rppd: the kit's sheet resistance and the width bias of its model; the head resistance of both
# contacts follows from the PCell's default of 397 ohm at w = l = 0.5 um
SHEET = 260.0
WIDTH_BIAS = 0.0122
HEADS = (397.0 - SHEET * 0.5 / (0.5 + WIDTH_BIAS)) * 0.5
SEGMENT_MAX = 4.20
SEGMENT_BOTTOM = 1.40
SEGMENT_TOP = 5.60


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    ohms: float
    width: float

    @property
    def segments(self):
        return max(1, math.ceil(length_for(self.ohms, self.width) / SEGMENT_MAX - 1e-9))

    @property
    def segment_length(self):
        """Length of each of the equal segments in series, on the 5 nm grid."""
        return t.snap(length_for(self.ohms / self.segments, self.width), 0.01)

    def nodes(self, count):
        return [self.a] + [f"{self.name.lower()}_{index}" for index in range(1, count)] + [self.b]


@dataclass(frozen=True)
class Npn:
    name: str
    c: str
    b: str
    e: str


@dataclass(frozen=True)
class Design:
    resistors: tuple
    npns: tuple

    def resistor(self, name):
        return next(item for item in self.resistors if item.name == name)


def length_for(ohms, width):
    body = ohms - HEADS / width
    if body <= 0:
        raise ValueError(f"{ohms:.0f} ohm is less than the heads of an rppd {width} um wide")
    return body * (width + WIDTH_BIAS) / SHEET


DESIGN = Design(
    resistors=(
        Resistor("RSO", "vint", "VBIAS", 260.0, 2.0),
        Resistor("RF", "VCC", "vint", 1800.0, 1.0),
        Resistor("RC3A", "vint", "c3t", 565.0, 2.0),
        Resistor("RC3B", "c3t", "c3", 200.0, 2.0),
        Resistor("R1", "c3t", "b1", 3560.0, 0.5),
        Resistor("R2A", "vint", "m2", 8562.0, 0.5),
        Resistor("R2B", "m2", "b3", 3398.0, 0.5),
        Resistor("RBL", "c3", "VSS", 11800.0, 0.5),
        Resistor("R4", "b3", "VSS", 27334.0, 0.5),
        Resistor("R3", "e2", "VSS", 1230.0, 0.5),
    ),
    npns=(
        Npn("Q1", "b1", "b1", "VSS"),
        Npn("Q2", "m2", "b1", "e2"),
        Npn("Q3", "c3", "b3", "VSS"),
    ),
)

# the unit current source that VBIAS biases: one npn13G2 over an rppd emitter resistor, 1 mA at tt
UNIT = Resistor("RU", "e", "VSS", 550.0, 2.0)
# the reference holds its rows with this many unit sources on VBIAS
RATED_UNITS = 16


def unit_sources(count, base, collector, ground="0"):
    """SPICE lines of count unit sources, each with a 0 V source that reads its collector current."""
    # the unit's npn13G2 carries no le, as the extracted devices of the reference carry none
    lines = []
    for index in range(1, count + 1):
        unit = f"unit{index}"
        lines += [
            f"V{unit} {collector} {unit}_c 0",
            f"X{unit}q {unit}_c {base} {unit}_e {ground} npn13G2 Nx=1",
            f"X{unit}r {unit}_e {ground} {ground} rppd w={UNIT.width:g}u l={UNIT.segment_length:g}u",
        ]
    return lines


# the stress testbench loads VBIAS as a column does, with its collectors 1 V below VCC
STRESS = {
    "fixture": ["Bcollector unit_collector VSS V = max(v(VCC) - 1.0, 0)", "Cstrap VBIAS VSS 2p"]
    + unit_sources(RATED_UNITS, "VBIAS", "unit_collector", ground="VSS"),
}


# circuit

def circuit(design):
    lines = [f"x{npn.name.lower()} {npn.c} {npn.b} {npn.e} VSS npn13G2 Nx=1 le=0.9u" for npn in design.npns]
    for resistor in design.resistors:
        count, length = laid(resistor)
        nodes = resistor.nodes(count)
        for index in range(count):
            lines.append(f"x{resistor.name.lower()}_{index} {nodes[index]} {nodes[index + 1]} VSS rppd "
                         f"w={resistor.width:g}u l={length:g}u")
    return lines


def function(design):
    # vbias is an analog level, which the functional model leaves undriven
    return {"VBIAS": "1'bz"}


# layout

# each resistor's segments run up and down in series; start and end say where its first and last
# terminals lie, which fixes whether its segment count is odd or even
ENDS = {
    "RSO": ("bottom", "top"),
    "RF": ("bottom", "bottom"),
    "RC3A": ("top", "bottom"),
    "RC3B": ("bottom", "top"),
    "R1": ("bottom", "bottom"),
    "R2A": ("top", "top"),
    "R2B": ("top", "top"),
    "RBL": ("top", "bottom"),
    "R4": ("top", "top"),
    "R3": ("top", "bottom"),
}
# resistors whose segments hang from SEGMENT_TOP, so that their top pads meet the upper lane
TOP_ALIGNED = ("R2A", "R2B")
# drawn right to left, so that the last terminal comes first
REVERSED = ("RF",)

# npn13G2 (Nx = 1, le = 0.9 um) terminals relative to its origin
NPN_COLLECTOR = (-0.925, 1.01, 0.925, 1.25)
NPN_BASE = (-0.975, -1.26, 0.975, -1.02)
NPN_EMITTER = (-0.35, -0.785, 0.35, 0.77)
NPN_PITCH_GAP = 0.60

# metal2 lanes and the metal1 emitter escape, y extents; lane C is level with the collector strips
LANE_B = (1.55, 1.85)
LANE_BASE = (2.25, 2.55)
LANE_C = (4.565, 4.835)
LANE_D = (5.08, 5.38)
LANE_E = (5.70, 6.00)
ESCAPE = (3.30, 3.80)
SIDE = (1.20, 1.70)
LOOP = (-1.60, -1.20)
PAD_GAP = 0.36
# neighbours of unequal length keep their salicide blocks 0.2 um from each other's poly heads
RESISTOR_GAP = 0.40
BAR = 0.57
VSS_TIE = (0.0, 0.36)


def segment_count(resistor):
    """Fewest segments, each at most SEGMENT_MAX long, whose parity puts both terminals where ENDS says."""
    count = resistor.segments
    start, end = ENDS[resistor.name]
    if (count % 2 == 0) != (start == end):
        count += 1
    return count


def laid(resistor):
    """The resistor as drawn: the segment count that ENDS needs, with the same total resistance."""
    count = segment_count(resistor)
    return count, t.snap(length_for(resistor.ohms / count, resistor.width), 0.01)


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


class Drawer:
    def __init__(self, layout, cell, design):
        self.layout = layout
        self.canvas = t.Canvas(layout, cell)
        self.design = design
        self.pads = {}

    def via1(self, x, y, count=1):
        pitch = t.CUT_RULES["Via1"][0] + t.CUT_RULES["Via1"][1]
        xs = [x + (index - (count - 1) / 2) * pitch for index in range(count)]
        self.canvas.cuts("Via1", [t.snap(value) for value in xs], [t.snap(y)])

    def stub(self, layer, x, y_from, lane, half=0.15):
        """A vertical wire from a pad at y_from to a lane, at least 0.5 um long for the minimum area."""
        y0, y1 = min(y_from - 0.15, lane[0]), max(y_from + 0.15, lane[1])
        if y1 - y0 < 0.5:
            y0, y1 = (y0 + y1) / 2 - 0.25, (y0 + y1) / 2 + 0.25
        self.canvas.metal(layer, x - half, y0, x + half, y1)

    def pad_to_lane(self, pad, lane, cuts=1):
        """Via1 on the pad and a metal2 stub to the lane."""
        x, y = centre(pad)
        self.via1(x, y, cuts)
        self.stub("Metal2", x, y, lane, 0.40 if cuts > 1 else 0.15)

    def pad_up_to_lane(self, pad, lane):
        """A metal1 stub from a pad below the lane, with Via1 in the lane."""
        x, _ = centre(pad)
        self.canvas.metal("Metal1", pad[0], pad[1], pad[2], lane[1])
        self.via1(x, (lane[0] + lane[1]) / 2)

    def resistor(self, resistor, x, bottom=None):
        """Draws the segments from x rightwards and returns the x where the last one ends."""
        count, length = laid(resistor)
        if bottom is None:
            bottom = t.snap(SEGMENT_TOP - length) if resistor.name in TOP_ALIGNED else SEGMENT_BOTTOM
        cell = devices.pcell(self.layout, "rppd", w=resistor.width, l=length)
        start, end = ENDS[resistor.name]
        lefts = [x + index * (resistor.width + PAD_GAP) for index in range(count)]
        if resistor.name in REVERSED:
            lefts.reverse()
        pads = []
        for left in lefts:
            self.canvas.place(cell, left, bottom)
            pads.append({"bottom": (left + 0.02, bottom - 0.43, left + resistor.width - 0.02, bottom - 0.13),
                         "top": (left + 0.02, bottom + length + 0.13, left + resistor.width - 0.02, bottom + length + 0.43)})
        # series bars, alternating, from the end opposite the first terminal
        side = "bottom" if start == "top" else "top"
        for index in range(count - 1):
            a, b = pads[index][side], pads[index + 1][side]
            x0, x1 = min(a[0], b[0]), max(a[2], b[2])
            if side == "top":
                self.canvas.metal("Metal1", x0, a[1], x1, a[3] + BAR - 0.30)
            else:
                self.canvas.metal("Metal1", x0, a[1] - BAR + 0.30, x1, a[3])
            side = "top" if side == "bottom" else "bottom"
        self.pads[resistor.name] = (pads[0][start], pads[-1][end])
        return x + count * (resistor.width + PAD_GAP) - PAD_GAP

    def implant(self, x0, x1):
        """One psd and one extraction-block box over a group of resistors, so that the steps
        between neighbours of unequal length leave no notch."""
        self.canvas.box(layers.PSD, x0 - 0.18, SEGMENT_BOTTOM - 0.61, x1 + 0.18, SEGMENT_TOP + 0.61)
        self.canvas.box(layers.EXTBLOCK, x0 - 0.20, SEGMENT_BOTTOM - 0.61, x1 + 0.20, SEGMENT_TOP + 0.61)

    def npn(self, x):
        cell = devices.pcell(self.layout, "npn13G2", Nx=1, le=0.9)
        self.canvas.place(cell, x, t.NPN_ORIGIN_Y)

    def substrate_strip(self, x0, x1):
        """psd along the lower rail, from the rail's ptap1 to the rings of the npn13G2 devices."""
        self.canvas.box(layers.PSD, x0, -0.18, x1, 0.30)

    def strip(self, x, box, x0=None):
        """Metal1 over an npn terminal strip at x, widened to x0; returns the strip's centre height."""
        y = t.NPN_ORIGIN_Y
        left = x + box[0] if x0 is None else min(x + box[0], x0)
        self.canvas.metal("Metal1", left, y + box[1], x + box[2], y + box[3])
        return y + (box[1] + box[3]) / 2

    def emitter_escape(self, x, x_to):
        """Metal1 from the emitter, between the base and collector strips, to x_to."""
        self.canvas.metal("Metal1", x + NPN_EMITTER[0], ESCAPE[0], x_to, ESCAPE[1])

    def emitter_to_vss(self, x):
        self.emitter_escape(x, x + SIDE[1])
        self.canvas.metal("Metal1", x + SIDE[0], VSS_TIE[0], x + SIDE[1], ESCAPE[1])
        self.canvas.stack("Metal1", "Metal5", x + SIDE[0], VSS_TIE[0], x + SIDE[0] + 1.20, VSS_TIE[1])

    def collector_up(self, x, lane):
        """Metal1 from the collector strip up to a lane, with Via1 there."""
        self.canvas.metal("Metal1", x - 0.15, t.NPN_ORIGIN_Y + NPN_COLLECTOR[1], x + 0.15, lane[1])
        self.via1(x, (lane[0] + lane[1]) / 2)

    def lane(self, lane, x0, x1):
        self.canvas.metal("Metal2", x0 - 0.15, lane[0], x1 + 0.15, lane[1])


def draw(layout, name, design):
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell, design)
    canvas = drawer.canvas
    res = design.resistor
    pads = drawer.pads

    # resistors near the channel, then Q3, R4, Q2, R3 and Q1
    x = t.CHANNEL_WIDTH + 0.48
    start = x
    for key in ("RSO", "RF", "RC3A", "RC3B", "R1", "R2A", "R2B", "RBL"):
        x = drawer.resistor(res(key), x) + RESISTOR_GAP
    drawer.implant(start, x - RESISTOR_GAP)
    q3 = t.snap(x - RESISTOR_GAP + NPN_PITCH_GAP + t.NPN_HALF_WIDTH)
    r4_end = drawer.resistor(res("R4"), q3 + t.NPN_HALF_WIDTH + NPN_PITCH_GAP)
    q2 = t.snap(r4_end + NPN_PITCH_GAP + t.NPN_HALF_WIDTH)
    r3 = res("R3")
    _, r3_length = laid(r3)
    r3_x = q2 + t.NPN_HALF_WIDTH + NPN_PITCH_GAP
    # r3 hangs so that its top pad lies on the emitter escape of Q2
    r3_bottom = t.snap(ESCAPE[0] + 0.10 - 0.13 - r3_length)
    r3_end = drawer.resistor(r3, r3_x, bottom=r3_bottom)
    # r3's psd reaches down into the substrate strip, because a gap between them under the psd
    # space rule would be a notch
    canvas.box(layers.PSD, r3_x - 0.18, 0.0, r3_end + 0.18, r3_bottom - 0.50)
    q1 = t.snap(r3_end + NPN_PITCH_GAP + t.NPN_HALF_WIDTH)
    for position in (q3, q2, q1):
        drawer.npn(position)
    drawer.substrate_strip(q3 - t.NPN_HALF_WIDTH, q1 + t.NPN_HALF_WIDTH)

    hbt_end = t.snap(q1 + t.NPN_HALF_WIDTH + 1.0)
    width = round(math.ceil((hbt_end + 4.5) / t.X_GRID - 1e-9) * t.X_GRID, 2)
    sections = t.Sections(hbt_end, width)
    t.draw_hbt_frame(canvas, sections)

    # vcc: RF's first pad, on its right, on the vcc track
    px, py = centre(pads["RF"][0])
    drawer.via1(px, py, 2)
    canvas.metal("Metal2", px - 0.40, py - 0.15, px + 0.40, py + 0.15)
    canvas.cuts("Via2", [t.snap(px - 0.24), t.snap(px + 0.24)], [t.snap(py)])

    # vbias: RSO's top pad up to the vbias track
    track_y = sum(t.VBIAS_TRACK) / 2
    px, py = centre(pads["RSO"][1])
    drawer.pad_to_lane(pads["RSO"][1], (track_y - 0.15, track_y + 0.15), cuts=2)
    canvas.cuts("Via2", [t.snap(px - 0.24), t.snap(px + 0.24)], [t.snap(track_y)])

    # vint: RSO's and RF's bottom pads joined, and lane E to RC3A and R2A
    a, b = pads["RSO"][0], pads["RF"][1]
    canvas.metal("Metal1", a[0], a[3] - BAR, b[2], a[3])
    drawer.pad_to_lane(b, LANE_E, cuts=2)
    drawer.pad_to_lane(pads["RC3A"][0], LANE_E, cuts=2)
    r2a_first = centre(pads["R2A"][0])
    drawer.via1(r2a_first[0], r2a_first[1])
    drawer.lane(LANE_E, centre(b)[0], r2a_first[0])

    # c3t: one bar under RC3A, RC3B and the first segment of R1
    a, b = pads["RC3A"][1], pads["R1"][0]
    canvas.metal("Metal1", a[0], a[3] - BAR, b[2], a[3])

    # c3: RC3B's top pad to Q3's collector on lane C
    px, _ = centre(pads["RC3B"][1])
    drawer.pad_to_lane(pads["RC3B"][1], LANE_C, cuts=2)
    drawer.lane(LANE_C, px, q3 - 0.05)
    collector_y = drawer.strip(q3, NPN_COLLECTOR)
    drawer.via1(q3 - 0.45, collector_y, 2)

    # c3: RBL's first pad, whose short segments put it level with lane C
    pad = pads["RBL"][0]
    px, _ = centre(pad)
    via_y = sum(LANE_C) / 2
    if not (pad[1] + 0.01 <= via_y - 0.095 and via_y + 0.095 <= pad[3] - 0.01):
        raise ValueError(f"RBL's first pad ({pad[1]:.3f} to {pad[3]:.3f}) does not reach lane C")
    drawer.via1(px, via_y)

    # b1: R1's last pad on lane B, to the bases of Q2 and Q1; Q1's collector joins its base
    px, _ = centre(pads["R1"][1])
    drawer.pad_to_lane(pads["R1"][1], LANE_B)
    base_x = {q: q - 0.55 for q in (q2, q1)}
    drawer.lane(LANE_B, px, base_x[q1])
    for q in (q2, q1):
        base_y = drawer.strip(q, NPN_BASE, x0=q + LOOP[0] if q == q1 else None)
        canvas.metal("Metal2", base_x[q] - 0.15, LANE_B[0], base_x[q] + 0.15, LANE_BASE[1])
        drawer.via1(base_x[q], base_y)
    drawer.strip(q1, NPN_COLLECTOR, x0=q1 + LOOP[0])
    canvas.metal("Metal1", q1 + LOOP[0], t.NPN_ORIGIN_Y + NPN_BASE[1], q1 + LOOP[1], t.NPN_ORIGIN_Y + NPN_COLLECTOR[3])

    # m2: R2A's last and R2B's first top pads on lane D, to Q2's collector
    a, b = pads["R2A"][1], pads["R2B"][0]
    canvas.metal("Metal1", a[0], a[1], b[2], a[3])
    px, py = centre(a)
    drawer.via1(px, py)
    drawer.stub("Metal2", px, py, LANE_D)
    drawer.lane(LANE_D, px, q2)
    drawer.collector_up(q2, LANE_D)

    # b3: R2B's last top pad on lane E, to Q3's base down its left side and to R4's first pad
    px, py = centre(pads["R2B"][1])
    drawer.via1(px, py)
    rx, _ = centre(pads["R4"][0])
    drawer.lane(LANE_E, px, rx)
    drawer.pad_up_to_lane(pads["R4"][0], LANE_E)
    loop_x = q3 + sum(LOOP) / 2
    drawer.via1(loop_x, sum(LANE_E) / 2)
    canvas.metal("Metal1", q3 + LOOP[0], t.NPN_ORIGIN_Y + NPN_BASE[1], q3 + LOOP[1], LANE_E[1])
    drawer.strip(q3, NPN_BASE, x0=q3 + LOOP[0])

    # e2: Q2's emitter to R3's top pad
    drawer.emitter_escape(q2, pads["R3"][0][2])

    # vss: R4's and R3's last pads to the rails, the emitters of Q3 and Q1 to their ties
    px0, py0, px1, py1 = pads["R4"][1]
    if ENDS["R4"][1] == "top":
        canvas.metal("Metal1", px0, py1 - 0.30, px1, t.HEIGHT)
    else:
        canvas.metal("Metal1", px0, 0.0, px1, py0 + 0.30)
    for key in ("R3", "RBL"):
        px0, py0, px1, _ = pads[key][1]
        canvas.metal("Metal1", px0, 0.0, px1, py0 + 0.30)
    for q in (q3, q1):
        drawer.emitter_to_vss(q)

    # ptap1 on the lower rail from 2.5 um inside the first npn13G2 to as far inside the last, at
    # most 5.5 um apart; the origin of a ptap1 is half its width left of its centre
    ptap = devices.ptap(layout, t.TAP_WIDTH, t.TAP_LENGTH)
    half = t.TAP_WIDTH / 2
    first, last = q3 - t.NPN_HALF_WIDTH + 2.5 - half, q1 + t.NPN_HALF_WIDTH - 2.5 - half
    count = math.ceil((last - first) / 5.5 - 1e-9) + 1
    step = (last - first) / (count - 1)
    for index in range(count):
        canvas.place(ptap, t.snap(first + index * step), -t.TAP_LENGTH / 2)
    ntap = devices.ntap(layout, t.TAP_WIDTH, t.TAP_LENGTH)
    canvas.place(ptap, sections.tie_x + 1.5, -t.TAP_LENGTH / 2)
    canvas.place(ntap, sections.tie_x + 1.5, t.VDD_RAIL - t.TAP_LENGTH / 2)
    return cell
