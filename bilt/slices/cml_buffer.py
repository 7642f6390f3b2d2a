"""CML line buffer: an npn13G2 pair with rppd loads on VCC, a VBIAS tail source, and emitter
followers with rppd pull-downs onto LINE_P and LINE_N.

IN_P and IN_N are collector levels, VCC - (0 to s). QP takes IN_P and QN takes IN_N, and each
collector drives the followers of the opposite wire, so LINE_P follows IN_P. The tail source QT
carries (VBIAS - Vbe) / RT, about 1 mA, and the single-ended swing is that current times RL.
RTC in the tail's collector drops about 0.1 V, which keeps QT under BVCEO at 2.75 V and 125 C,
where the pair's emitters sit one low Vbe under VCC. The followers are repeated Nx = 1 devices,
enough to keep each one inside ICMAX while it charges 2 pF against its pull-down. The pull-downs
set the falling edge, which is the slower one, so their current sets the toggle rate.
"""

import math
from dataclasses import dataclass

from bilt import devices, layers, template as t
from bilt.slices import Port
from bilt.slices.bias_reference import Npn, Resistor

PORTS = (
    Port("IN_P", "input"),
    Port("IN_N", "input"),
    Port("LINE_P", "output"),
    Port("LINE_N", "output"),
    Port("LINE"),
    Port("VBIAS", use="analog"),
    Port("VDD", use="power"),
    Port("VSS", use="ground"),
    Port("VCC", use="power"),
)

# logic levels of the cml ports: an input is driven between its two levels, and an output reads
# 0 at or under its first and 1 at or over its second
LEVELS = {
    "IN_P": ("vcc - 0.3", "vcc"),
    "IN_N": ("vcc - 0.3", "vcc"),
    "LINE_P": ("vcc - 1.03", "vcc - 0.95"),
    "LINE_N": ("vcc - 1.03", "vcc - 0.95"),
}

# single-ended swing that the datasheet states, and the bounds of the cml level table
SWING_MV = 250.0
SWING_MAX_MV = 350.0


@dataclass(frozen=True)
class Design:
    tail: float = 550.0
    # narrower than the unit source's, so that a tail resistor drawn longer still fits one segment
    tail_width: float = 1.5
    tail_collector: float = 100.0
    load: float = 310.0
    followers: int = 8
    # every follower has its own pull-down beside it, so the line carries no dc along the slice
    pulldown: float = 1760.0
    pulldown_width: float = 0.5
    width: float = 2.0

    def resistors(self):
        w = self.width
        found = [
            Resistor("RT", "te", "VSS", self.tail, self.tail_width),
            Resistor("RTC", "tail", "tc", self.tail_collector, w),
            Resistor("RLP", "VCC", "cp", self.load, w),
            Resistor("RLN", "VCC", "cn", self.load, w),
        ]
        for side in "PN":
            found += [Resistor(f"RP{side}{index}", f"LINE_{side}", "VSS", self.pulldown, self.pulldown_width)
                      for index in range(self.followers)]
        return tuple(found)

    def npns(self):
        found = [Npn("QT", "tc", "VBIAS", "te"), Npn("QP", "cn", "IN_P", "tail"), Npn("QN", "cp", "IN_N", "tail")]
        for side, base in (("P", "cp"), ("N", "cn")):
            found += [Npn(f"QF{side}{index}", "VCC", base, f"LINE_{side}") for index in range(self.followers)]
        return tuple(found)

    def resistor(self, name):
        return next(item for item in self.resistors() if item.name == name)


DESIGN = Design()


def fixture_bias():
    """SPICE lines that feed VBIAS from the bias reference, as in a column."""
    return ["Xbias VBIAS LINE LINE_P LINE_N VDD VSS VCC bilt_bias_reference"]


# the stress testbench drives the pair with collector levels, complementary, loads each wire with
# 2 pF and takes VBIAS from the bias reference; it toggles at 2 GHz, whose 50 ps input edges are
# those of the line bench. Without a shunt the operating point of the bias reference with one
# tail on VBIAS failed to converge at 8 of the 18 points (tt and ss, 125 C); 1 Tohm from every
# node draws at most 3 pA.
STRESS = {
    "inputs": {("IN_P", "IN_N"): LEVELS["IN_P"]},
    "fixture": fixture_bias() + ["Cline_p LINE_P VSS 2p", "Cline_n LINE_N VSS 2p", ".options rshunt=1e12"],
    "rate_ghz": 2.0,
}


# circuit

def circuit(design):
    lines = [f"x{npn.name.lower()} {npn.c} {npn.b} {npn.e} VSS npn13G2 Nx=1 le=0.9u" for npn in design.npns()]
    for resistor in design.resistors():
        if resistor.segments != 1:
            raise ValueError(f"{resistor.name}: {resistor.ohms:g} ohm at w = {resistor.width:g} um needs more than one segment")
        lines.append(f"x{resistor.name.lower()} {resistor.a} {resistor.b} VSS rppd "
                     f"w={resistor.width:g}u l={resistor.segment_length:g}u")
    return lines


def function(design):
    return {"LINE_P": "IN_P", "LINE_N": "IN_N"}


# layout

# npn13G2 (Nx = 1, le = 0.9 um) strips relative to its origin, as in the bias reference
COLLECTOR = (-0.925, 1.01, 0.925, 1.25)
BASE = (-0.975, -1.26, 0.975, -1.02)
EMITTER = (-0.925, -0.785, 0.925, 0.77)
RESISTOR_OFFSET = t.NPN_HALF_WIDTH + 0.60
DEVICE_GAP = 0.60
# unequal neighbours keep their salicide and extraction blocks 0.42 um apart
RESISTOR_GAP = 0.90
SEGMENT_BOTTOM = 1.40

# metal1 and metal2 lanes along the slice, y extents
LINE_P_LANE = (0.97, 1.27)
CP_LANE = (0.57, 0.80)
CN_LANE = (1.49, 2.07)
LINE_N_LANE = (5.03, 6.20)
LINK = (3.00, 3.80)
SIDE = (1.30, 1.60)

# supplies: a vcc plate on metal3 and a vcc band on metal4 and metal5 between two vss buses that are
# wider than the template's, each drawn alike on both layers; vdd crosses below the vcc plate, and
# the strap of vcc lands on a metal5 pad taller than the plate
VCC_PLATE = (1.43, 5.40)
VCC_BAND = (2.64, 5.32)
VCC_LANDING = (0.57, 6.99)
VSS_BUSES = ((0.0, 2.40), (5.56, 7.56))
# via4 rows under the vss strap, on the pitch of the template's rows in an abutting slice, so that
# the arrays of two abutted buses are full together
VSS_VIA4_ROWS = ((0.30, 0.78, 1.26, 1.74, 2.22), (5.94, 6.42, 6.90, 7.38))
# metal2 and metal3 beside the upper bus, which takes the returns of LINE_P and of the tail
VSS_STRIP = (6.48, 7.30)
# largest static supply currents of the buffer, mA, at 2.75 V and 125 C (tt): vcc from its
# datasheet, and each side's return as read in the review of its supply wiring (the tail returns
# with LINE_P)
SUPPLY_MA = {"VCC": 17.1, "VSS, lower": 8.7, "VSS, upper": 9.74}
VDD_CROSSING = (0.57, 1.19)
VSS_TIE = (0.0, 0.33)
COLLECTOR_PAD = (4.585, 4.785)


class Drawer:
    def __init__(self, layout, cell):
        self.layout = layout
        self.canvas = t.Canvas(layout, cell)
        self.npn_cell = devices.pcell(layout, "npn13G2", Nx=1, le=0.9)
        self.resistor_cells = {}

    def via1(self, x, y, count=1):
        pitch = sum(t.CUT_RULES["Via1"][:2])
        self.canvas.cuts("Via1", [t.snap(x + (index - (count - 1) / 2) * pitch) for index in range(count)], [t.snap(y)])

    def npn(self, x):
        self.canvas.place(self.npn_cell, x, t.NPN_ORIGIN_Y)

    def strip(self, x, box, x0=None, x1=None):
        y = t.NPN_ORIGIN_Y
        left = x + box[0] if x0 is None else min(x + box[0], x0)
        right = x + box[2] if x1 is None else max(x + box[2], x1)
        self.canvas.metal("Metal1", left, y + box[1], right, y + box[3])

    def resistor(self, resistor, x):
        """Places one rppd segment with its left edge at x; returns its bottom and top pads."""
        key = (resistor.width, resistor.segment_length)
        if key not in self.resistor_cells:
            self.resistor_cells[key] = devices.pcell(self.layout, "rppd", w=resistor.width, l=resistor.segment_length)
        self.canvas.place(self.resistor_cells[key], x, SEGMENT_BOTTOM)
        top = SEGMENT_BOTTOM + resistor.segment_length
        return ((x + 0.02, SEGMENT_BOTTOM - 0.43, x + resistor.width - 0.02, SEGMENT_BOTTOM - 0.13),
                (x + 0.02, top + 0.13, x + resistor.width - 0.02, top + 0.43))

    def collector_to_vcc(self, x):
        """Via1 and Via2 from the collector strip through a metal2 pad into the metal3 vcc plate."""
        y = sum(COLLECTOR_PAD) / 2
        self.canvas.metal("Metal2", x + COLLECTOR[0], COLLECTOR_PAD[0], x + COLLECTOR[2], COLLECTOR_PAD[1])
        xs = t.cut_positions(x + COLLECTOR[0] + 0.05, x + COLLECTOR[2] - 0.05, "Via1")
        self.canvas.cuts("Via1", xs, [t.snap(y)])
        self.canvas.cuts("Via2", xs, [t.snap(y)])

    def pad_to_vcc(self, pad):
        """A resistor pad joined to the metal3 vcc plate."""
        x0, y0, x1, y1 = pad
        self.canvas.metal("Metal2", x0, y0, x1, y1)
        xs = t.cut_positions(x0 + 0.05, x1 - 0.05, "Via1")
        self.canvas.cuts("Via1", xs, [t.snap((y0 + y1) / 2)])
        self.canvas.cuts("Via2", xs, [t.snap((y0 + y1) / 2)])

    def vss_up(self, pad):
        """A pull-down's top pad up to the upper rail, with via1 onto the metal2 vss strip."""
        x0, y0, x1, _ = pad
        self.canvas.metal("Metal1", x0, y0, x1, t.HEIGHT)
        middle = (x0 + x1) / 2
        self.canvas.stack("Metal1", "Metal2", t.snap(middle - 0.70), VSS_STRIP[0], t.snap(middle + 0.70), VSS_STRIP[1])
        self.canvas.metal("Metal1", t.snap(middle - 0.70), VSS_STRIP[0], t.snap(middle + 0.70), t.HEIGHT)

    def vss_down(self, pad):
        """A pull-down's bottom pad down to the lower rail, with a stack into the lower vss bus."""
        x0, _, x1, y1 = pad
        self.canvas.metal("Metal1", x0, 0.0, x1, y1)
        middle = (x0 + x1) / 2
        self.vss_tie(t.snap(middle - 0.70), t.snap(middle + 0.70))

    def vss_tie(self, x0, x1):
        self.canvas.stack("Metal1", "Metal5", x0, VSS_TIE[0], x1, VSS_TIE[1])

    def emitter_link(self, x, pad, top):
        """Metal2 from the emitter plate over the resistor beside it to one of its pads, and on up to top."""
        x0, y0, x1, y1 = pad
        self.canvas.metal("Metal2", x, LINK[0], x1, LINK[1])
        self.canvas.metal("Metal2", x0, min(y0 + 0.05, LINK[0]), x1, max(top, LINK[1]))
        self.via1((x0 + x1) / 2, (y0 + y1) / 2)


def layout_widths(design):
    """x of every device from the channel outwards, and the end of the hbt section."""
    pitch = t.NPN_HALF_WIDTH + RESISTOR_OFFSET + design.pulldown_width + DEVICE_GAP
    first = t.snap(t.CHANNEL_WIDTH + 0.48 + DEVICE_GAP + t.NPN_HALF_WIDTH + 1.20)
    places = {}
    for index in range(design.followers):
        places[f"QFP{index}"] = t.snap(first + index * pitch)
        places[f"QFN{index}"] = t.snap(first + (design.followers + index) * pitch)
    x = places[f"QFN{design.followers - 1}"] + RESISTOR_OFFSET + design.pulldown_width + RESISTOR_GAP
    places["RLP"] = t.snap(x)
    places["RLN"] = t.snap(x + design.width + 0.40)
    places["QN"] = t.snap(places["RLN"] + design.width + DEVICE_GAP + t.NPN_HALF_WIDTH)
    places["QP"] = t.snap(places["QN"] + 2 * t.NPN_HALF_WIDTH + DEVICE_GAP)
    places["RTC"] = t.snap(places["QP"] + RESISTOR_OFFSET)
    places["QT"] = t.snap(places["RTC"] + design.width + DEVICE_GAP + t.NPN_HALF_WIDTH)
    places["RT"] = t.snap(places["QT"] + RESISTOR_OFFSET)
    hbt_end = t.snap(places["RT"] + design.tail_width + 1.50)
    return places, hbt_end


def draw(layout, name, design):
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell)
    canvas = drawer.canvas
    places, hbt_end = layout_widths(design)
    width = round(math.ceil((hbt_end + 4.5) / t.X_GRID - 1e-9) * t.X_GRID, 2)
    sections = t.Sections(hbt_end, width)
    plate_end = hbt_end - t.TRACK_END_GAP
    res = design.resistor

    # outline, rails, the cmos tie section and the channel pins
    canvas.box(layers.PR_BOUNDARY, 0, 0, width, t.HEIGHT)
    t.draw_rails(canvas, width, vdd_rail=False)
    half = t.RAIL_WIDTH / 2
    canvas.pin("Metal1", "VDD", sections.cmos_start, t.VDD_RAIL - half, width, t.VDD_RAIL + half)
    canvas.box(layers.NWELL, sections.cmos_start, t.NWELL[0], width, t.NWELL[1])
    for track in t.TRACKS:
        canvas.pin(track.layer, track.name, track.x0, 0, track.x1, t.HEIGHT)

    # vcc: the strap lands on a metal5 pad in the channel, and the plate and the band run from it
    # over the section with one full via3 and via4 array each
    vcc = t.strap("VCC")
    canvas.metal("Metal5", vcc.x0, VCC_LANDING[0], vcc.x1, VCC_LANDING[1])
    canvas.via_array("TopVia1", vcc.x0, VCC_LANDING[0], vcc.x1, VCC_LANDING[1], margin_y=t.CUT_RULES["TopVia1"][2])
    canvas.metal("Metal3", vcc.x0, VCC_PLATE[0], plate_end, VCC_PLATE[1])
    for metal in ("Metal4", "Metal5"):
        canvas.metal(metal, vcc.x0, VCC_BAND[0], plate_end, VCC_BAND[1])
    canvas.via_array("Via3", vcc.x0, VCC_BAND[0], plate_end, VCC_BAND[1])
    canvas.via_array("Via4", vcc.x0, VCC_BAND[0], plate_end, VCC_BAND[1])

    # vbias: the template's track and channel stack
    vbias = t.strap("VBIAS")
    canvas.metal("Metal3", vbias.x0, t.VBIAS_TRACK[0], plate_end, t.VBIAS_TRACK[1])
    canvas.stack("Metal3", "Metal5", vbias.x0, t.VBIAS_TRACK[0], vbias.x1, t.VBIAS_TRACK[1])

    # vss: both buses land on the strap; their topvia1 rows keep the pitch of the rows that two
    # abutted slices share on their edge
    vss = t.strap("VSS")
    xs, _ = t.array_positions("TopVia1", vss.x0, 0, vss.x1, t.HEIGHT)
    pitch = sum(t.CUT_RULES["TopVia1"][:2])
    reach = t.CUT_RULES["TopVia1"][0] / 2 + t.CUT_RULES["TopVia1"][2]
    for (y0, y1), via4_rows in zip(VSS_BUSES, VSS_VIA4_ROWS):
        for metal in ("Metal4", "Metal5"):
            canvas.metal(metal, t.TIE_X, y0, width, y1)
        canvas.cuts("Via4", t.cut_positions(vss.x0, vss.x1, "Via4"), list(via4_rows))
        rows = [round(pitch * index, 3) for index in range(1, round(t.HEIGHT / pitch))]
        canvas.cuts("TopVia1", xs, [y for y in rows if y0 + reach <= y <= y1 - reach])
    # under the strap the landing's via4 array joins the bus layers, so this tie stops on metal4
    canvas.stack("Metal1", "Metal4", t.CHANNEL_WIDTH + 0.48, VSS_TIE[0], t.CHANNEL_WIDTH + 1.68, VSS_TIE[1])

    # vdd: a stack from the strap onto a metal3 crossing to the tie section
    vdd = t.strap("VDD")
    canvas.stack("Metal3", "Metal5", vdd.x0, VDD_CROSSING[0], vdd.x1, VDD_CROSSING[1])
    canvas.via_array("TopVia1", vdd.x0, VDD_CROSSING[0], vdd.x1, VDD_CROSSING[1], margin_y=t.CUT_RULES["TopVia1"][2])
    vdd_tie = t.snap(sections.tie_x + 1.80)
    canvas.metal("Metal3", vdd.x0, VDD_CROSSING[0], vdd_tie + t.TIE_WIDTH, VDD_CROSSING[1])
    canvas.metal("Metal3", vdd_tie, VDD_CROSSING[0], vdd_tie + t.TIE_WIDTH, t.VDD_RAIL + half)
    canvas.stack("Metal1", "Metal3", vdd_tie, t.VDD_RAIL - half, vdd_tie + t.TIE_WIDTH, t.VDD_RAIL + half)

    # tie section: vss ties of both rails, a ptap1 and an ntap1
    drawer.vss_tie(sections.tie_x, sections.tie_x + t.TIE_WIDTH)
    canvas.stack("Metal1", "Metal5", sections.tie_x, t.HEIGHT - t.VSS_TIE_HEIGHT, sections.tie_x + t.TIE_WIDTH, t.HEIGHT)
    ptap = devices.ptap(layout, t.TAP_WIDTH, t.TAP_LENGTH)
    ntap = devices.ntap(layout, t.TAP_WIDTH, t.TAP_LENGTH)
    canvas.place(ntap, vdd_tie + 0.10, t.VDD_RAIL - t.TAP_LENGTH / 2)

    # followers and their pull-downs: LINE_P and cp below, LINE_N above and cn below the n group;
    # the p pull-downs return to the upper vss bus and the n pull-downs to the lower one
    line_pads = {}
    for side in "PN":
        for index in range(design.followers):
            x = places[f"QF{side}{index}"]
            drawer.npn(x)
            drawer.collector_to_vcc(x)
            bottom, top = drawer.resistor(res(f"RP{side}{index}"), t.snap(x + RESISTOR_OFFSET))
            if side == "P":
                line_pads[(side, index)] = bottom
                drawer.vss_up(top)
                drawer.emitter_link(x, bottom, LINK[1])
                base_x = x - 0.70
                drawer.via1(base_x, t.NPN_ORIGIN_Y + sum(BASE[1:4:2]) / 2)
                canvas.metal("Metal2", base_x - 0.15, CP_LANE[0], base_x + 0.15, t.NPN_ORIGIN_Y + BASE[3] - 0.02)
            else:
                line_pads[(side, index)] = top
                drawer.vss_down(bottom)
                drawer.emitter_link(x, top, LINE_N_LANE[1])
                canvas.metal("Metal1", x + BASE[0], CN_LANE[1] - 0.10, x - 0.50, t.NPN_ORIGIN_Y + BASE[3])
    last_p = line_pads[("P", design.followers - 1)]
    last_n = line_pads[("N", design.followers - 1)]
    canvas.metal("Metal1", t.track("LINE_P").x0, LINE_P_LANE[0], last_p[2], LINE_P_LANE[1])
    drawer.via1(t.track("LINE_P").centre, sum(LINE_P_LANE) / 2)
    # the lane and the LINE track are both wide lines over the lane's height
    lane_start = t.track("LINE").x1 + t.WIDE_SPACE
    canvas.metal("Metal2", lane_start, LINE_N_LANE[0], last_n[2], LINE_N_LANE[1])
    canvas.metal("Metal1", t.track("LINE_N").x0, LINE_N_LANE[0], lane_start + 0.45, LINE_N_LANE[1])
    drawer.via1(lane_start + 0.25, sum(LINE_N_LANE) / 2, 1)
    drawer.via1(t.track("LINE_N").centre, sum(LINE_N_LANE) / 2)

    # loads
    qn, qp, qt = places["QN"], places["QP"], places["QT"]
    rlp_bottom, rlp_top = drawer.resistor(res("RLP"), places["RLP"])
    rln_bottom, rln_top = drawer.resistor(res("RLN"), places["RLN"])
    drawer.pad_to_vcc(rlp_top)
    drawer.pad_to_vcc(rln_top)
    px = (rlp_bottom[0] + rlp_bottom[2]) / 2
    drawer.via1(px, sum(rlp_bottom[1::2]) / 2)
    canvas.metal("Metal2", px - 0.15, CP_LANE[0], px + 0.15, rlp_bottom[3])
    canvas.metal("Metal1", rln_bottom[0], rln_bottom[1], rln_bottom[2], CN_LANE[1])

    # cp lane from the first base of the p followers to QN's collector, up its left side on metal2
    cp_start = places["QFP0"] - 0.85
    canvas.metal("Metal2", cp_start, CP_LANE[0], qn - SIDE[0], CP_LANE[1])
    drawer.strip(qn, COLLECTOR, x0=qn - SIDE[1])
    drawer.via1(qn - sum(SIDE) / 2, t.NPN_ORIGIN_Y + sum(COLLECTOR[1:4:2]) / 2)
    canvas.metal("Metal2", qn - SIDE[1], CP_LANE[0], qn - SIDE[0], t.NPN_ORIGIN_Y + COLLECTOR[3])

    # cn lane from the first base of the n followers to QP's collector, up its left side on metal1
    canvas.metal("Metal1", places["QFN0"] + BASE[0], CN_LANE[0], qp - SIDE[0], CN_LANE[1])
    drawer.strip(qp, COLLECTOR, x0=qp - SIDE[1])
    canvas.metal("Metal1", qp - SIDE[1], CN_LANE[0], qp - SIDE[0], t.NPN_ORIGIN_Y + COLLECTOR[3])

    # pair bases from the IN_N and IN_P pins at the lower edge
    for name, x in (("IN_N", qn), ("IN_P", qp)):
        base_y = t.NPN_ORIGIN_Y + sum(BASE[1:4:2]) / 2
        drawer.via1(x, base_y)
        canvas.metal("Metal2", x - 0.15, 0, x + 0.15, base_y + 0.10)
        canvas.pin("Metal2", name, x - 0.15, 0, x + 0.15, 0.60)

    # tail: both emitters over to RTC's top pad; RTC's bottom pad to QT's collector
    rtc_bottom, rtc_top = drawer.resistor(res("RTC"), places["RTC"])
    canvas.metal("Metal2", qn, LINK[0], rtc_top[2], LINK[1])
    canvas.metal("Metal2", rtc_top[0], rtc_top[1], rtc_top[2], LINK[1])
    drawer.via1((rtc_top[0] + rtc_top[2]) / 2, sum(rtc_top[1::2]) / 2, 2)
    drawer.npn(qn)
    drawer.npn(qp)
    drawer.npn(qt)
    canvas.metal("Metal1", rtc_bottom[0], rtc_bottom[1], qt - SIDE[0], rtc_bottom[3])
    drawer.strip(qt, COLLECTOR, x0=qt - SIDE[1])
    canvas.metal("Metal1", qt - SIDE[1], rtc_bottom[1], qt - SIDE[0], t.NPN_ORIGIN_Y + COLLECTOR[3])

    # QT's base up its right side to the vbias track; its emitter to RT's top pad, RT to vss
    drawer.strip(qt, BASE, x1=qt + SIDE[1])
    vbias_y = sum(t.VBIAS_TRACK) / 2
    canvas.metal("Metal1", qt + SIDE[0], t.NPN_ORIGIN_Y + BASE[1], qt + SIDE[1], vbias_y + 0.15)
    canvas.metal("Metal2", qt + SIDE[0], t.VBIAS_TRACK[0], qt + SIDE[1], t.VBIAS_TRACK[1])
    canvas.cuts("Via1", [t.snap(qt + sum(SIDE) / 2)], [t.snap(vbias_y)])
    canvas.cuts("Via2", [t.snap(qt + sum(SIDE) / 2)], [t.snap(vbias_y)])
    rt_bottom, rt_top = drawer.resistor(res("RT"), places["RT"])
    canvas.metal("Metal2", qt, LINK[0], rt_bottom[2], LINK[1])
    canvas.metal("Metal2", rt_bottom[0], rt_bottom[1] + 0.05, rt_bottom[2], LINK[1])
    drawer.via1((rt_bottom[0] + rt_bottom[2]) / 2, sum(rt_bottom[1::2]) / 2, 2)
    drawer.vss_up(rt_top)

    # vss strips on metal2 and metal3 under the upper bus, one full via3 array into it
    strip_end = t.snap((rt_top[0] + rt_top[2]) / 2 + 0.70)
    for metal in ("Metal2", "Metal3"):
        canvas.metal(metal, t.TIE_X, VSS_STRIP[0], strip_end, VSS_STRIP[1])
    canvas.via_array("Via2", t.TIE_X, VSS_STRIP[0], strip_end, VSS_STRIP[1])
    canvas.via_array("Via3", t.TIE_X, VSS_STRIP[0], strip_end, VSS_STRIP[1])

    # implants: psd from the lower rail's taps to the rings of the npn13G2 devices, and one
    # psd and extraction-block box over both loads
    first = places["QFP0"] - t.NPN_HALF_WIDTH
    last = places["QT"] + t.NPN_HALF_WIDTH
    canvas.box(layers.PSD, first, -0.18, sections.tie_x + 1.80 + t.TAP_WIDTH, 0.30)
    # and across the upper rail, so that the psd of the rail taps of a slice above merges with the rings
    canvas.box(layers.PSD, first, t.NPN_ORIGIN_Y + 3.70, last, t.HEIGHT + 0.18)
    top = SEGMENT_BOTTOM + res("RLP").segment_length
    canvas.box(layers.PSD, places["RLP"] - 0.18, SEGMENT_BOTTOM - 0.61, places["RLN"] + design.width + 0.18, top + 0.61)
    canvas.box(layers.EXTBLOCK, places["RLP"] - 0.20, SEGMENT_BOTTOM - 0.61, places["RLN"] + design.width + 0.20, top + 0.61)

    # ptap1 on the lower rail, at most 5.5 um apart from 2.5 um inside the first device to the
    # tie section
    start, end = first + 2.5 - t.TAP_WIDTH / 2, sections.tie_x + 1.80
    count = math.ceil((end - start) / 5.5 - 1e-9) + 1
    step = (end - start) / (count - 1)
    for index in range(count):
        canvas.place(ptap, t.snap(start + index * step), -t.TAP_LENGTH / 2)
    return cell
