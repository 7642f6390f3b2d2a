"""Slice template of the line-driver library: outline, rails, wells, channel tracks and straps.

Coordinates are in um from the lower left corner of the slice outline. Every slice is
placed unrotated in a column, so every feature that meets a neighbour at y = 0 or
y = HEIGHT is drawn identically by both.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from bilt import devices, layers, sizing

HEIGHT = 7.56
ROW = 3.78
X_GRID = 0.48

# rails on Metal1, centred on the row lines
RAIL_WIDTH = 0.44
VSS_RAILS = (0.0, HEIGHT)
VDD_RAIL = ROW

# wells and device bands
NWELL = (1.75, 5.81)
NMOS_TOP = 1.28          # top edge of the lower NMOS active; the upper band is mirrored
PMOS_BOTTOM = 2.06       # bottom edge of the lower PMOS active; the upper band is mirrored
NMOS_FINGER_MAX = sizing.WN_UNIT
PMOS_FINGER_MAX = sizing.WP_UNIT
GATE_LENGTH = 0.13
FINGER_PITCH = 0.51      # the kit PCell's contacted poly pitch at l = 0.13 um
GATE_BAR = (1.50, 1.80)  # poly bar joining a stage's lower gates
GATE_STRIP = (1.52, 1.78)
OUTPUT_BAR = (1.49, 1.84)

# taps from the kit's PCells, centred on the rails, with at most TAP_PITCH between the centres of
# neighbours of one kind and half of it from the ends of the span they serve
TAP_WIDTH = 1.0
TAP_LENGTH = 0.3
TAP_PITCH = 6.0

# upper-metal supply buses on Metal4 and Metal5, inside the outline
VSS_BUSES = ((0.0, 1.56), (HEIGHT - 1.56, HEIGHT))
VDD_BUS = (2.04, HEIGHT - 2.04)
BUS_LAYERS = ("Metal4", "Metal5")

# topmetal1 must enclose a TopVia1 cut by 0.42 at the outline too, because a slice on its own
# ends its straps there
VSS_LANDING_MARGIN = 0.42
VDD_LANDING_MARGIN = 0.10

# hbt sections lie between the channel and the first cmos section, with no nwell and no vdd
# rail; vcc and vbias run on metal3 tracks from the channel across them, and vdd crosses them on
# metal3 between the two tracks to reach the cmos sections beyond
VCC_TRACK = (0.60, 2.04)
VBIAS_TRACK = (5.64, 6.24)
VDD_CROSSING = (2.40, 5.28)
NPN_ORIGIN_Y = 3.555
NPN_HALF_WIDTH = 3.35
TRACK_END_GAP = 0.24
# the kit's rule Mn.e: space on metal2 to metal5 beside a line wider than 0.39 um, over a run of
# more than 1.0 um
WIDE_SPACE = 0.24


@dataclass(frozen=True)
class Track:
    name: str
    layer: str
    x0: float
    x1: float

    @property
    def width(self):
        return round(self.x1 - self.x0, 3)

    @property
    def centre(self):
        return round((self.x0 + self.x1) / 2, 3)


# the channel, from x = 0 to CHANNEL_WIDTH, kept free of devices; the vss strap runs over the
# devices at the same x in every slice, because every section has the vss buses under it
CHANNEL_WIDTH = 10.56
STRAPS = (
    Track("VBIAS", "Metal5", 0.48, 1.08),
    Track("VCC", "TopMetal1", 1.44, 4.72),
    Track("VDD", "TopMetal1", 6.48, 9.76),
    Track("VSS", "TopMetal1", 11.52, 17.04),
)
LINE_TRACKS = (
    Track("LINE_P", "Metal2", 6.72, 7.32),
    Track("LINE_N", "Metal2", 7.68, 8.28),
    Track("LINE", "Metal2", 8.76, 9.76),
)
TRACKS = STRAPS + LINE_TRACKS

# rail ties: one stack from each rail to its bus, at one fixed x in every slice; the vss ties
# stand on the rails' inner halves, so nothing above Metal1 crosses the outline
TIE_X = CHANNEL_WIDTH + 0.24
TIE_WIDTH = 1.20
VSS_TIE_HEIGHT = 0.96
DEVICE_X = TIE_X + TIE_WIDTH + 0.72

# tech lef dc current density, mA per um of width or mA per cut
CURRENT_DENSITY = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
CUT_CURRENT = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}

# cut rules: size, spacing in arrays, enclosure by the lower and the upper metal
CUT_RULES = {
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}
CUT_LAYERS = {"Via1": layers.VIA1, "Via2": layers.VIA2, "Via3": layers.VIA3, "Via4": layers.VIA4, "TopVia1": layers.TOPVIA1}
CUT_BETWEEN = {
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
}

# column design currents, mA, averaged over a period at the maximum toggle rate
COLUMN_CURRENT = {"VSS": 48.0, "VCC": 44.0, "VDD": 16.0, "VBIAS": 1.0}
SLICE_CURRENT = {"VSS": 12.0, "VDD": 12.0}
# one hbt slice's currents on its metal3 tracks, within what a 1.44 um vcc track carries; a slice
# that draws more vcc current needs a vcc bus over its hbt section
HBT_SLICE_CURRENT = {"VCC": 2.88, "VBIAS": 0.1, "VDD": 2.0}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def slice_width(device_extent):
    """Outline width for a slice whose devices end at device_extent; every slice holds the vss strap."""
    extent = max(device_extent, strap("VSS").x1)
    return round(math.ceil((extent - 1e-6) / X_GRID) * X_GRID, 2)


def cut_count(span, rule="Via1"):
    size, space, _, _ = CUT_RULES[rule]
    return max(0, int(math.floor((span - size) / (size + space) + 1e-6)) + 1)


def cut_positions(start, end, rule):
    """Centres of the most cuts that fit between start and end, centred in that span."""
    size, space, _, _ = CUT_RULES[rule]
    count = cut_count(end - start, rule)
    used = count * size + (count - 1) * space
    first = start + (end - start - used) / 2 + size / 2
    return [snap(first + index * (size + space)) for index in range(count)]


def array_positions(rule, x0, y0, x1, y1, margin_x=None, margin_y=None):
    """Cut centres in x and in y of a full array over a box, inside the enclosure margins."""
    _, _, lower, upper = CUT_RULES[rule]
    margin = max(lower, upper)
    margin_x = margin if margin_x is None else margin_x
    margin_y = margin if margin_y is None else margin_y
    xs = cut_positions(x0 + margin_x, x1 - margin_x, rule)
    ys = cut_positions(y0 + margin_y, y1 - margin_y, rule)
    return xs, ys


def capacity(layer, width):
    return CURRENT_DENSITY[layer] * width


class Canvas:
    """A cell in um, with the kit's layers."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        self.cell.shapes(self.index(spec)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def metal(self, name, x0, y0, x1, y1):
        self.box(layers.ROUTING[name][0], x0, y0, x1, y1)

    def pin(self, name, net, x0, y0, x1, y1, label_at=None):
        drawing, pin, text = layers.ROUTING[name]
        self.box(drawing, x0, y0, x1, y1)
        self.box(pin, x0, y0, x1, y1)
        lx, ly = label_at if label_at else ((x0 + x1) / 2, (y0 + y1) / 2)
        self.cell.shapes(self.index(text)).insert(db.DText(net, db.DTrans(db.DVector(lx, ly))))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))

    def cuts(self, rule, xs, ys):
        size = CUT_RULES[rule][0]
        spec = CUT_LAYERS[rule]
        for x in xs:
            for y in ys:
                self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via_array(self, rule, x0, y0, x1, y1, margin_x=None, margin_y=None):
        """Cuts of one layer filling a box that both metals cover, less the enclosure."""
        xs, ys = array_positions(rule, x0, y0, x1, y1, margin_x, margin_y)
        self.cuts(rule, xs, ys)
        return len(xs) * len(ys)

    def stack(self, bottom, top, x0, y0, x1, y1, margin_x=None):
        """Pads on every metal from bottom to top over one box, with a full cut array between each pair."""
        order = layers.STACK
        names = order[order.index(bottom):order.index(top) + 1]
        counts = {}
        for name in names:
            self.metal(name, x0, y0, x1, y1)
        for lower, upper in zip(names, names[1:]):
            rule = next(rule for rule, pair in CUT_BETWEEN.items() if pair == (lower, upper))
            counts[rule] = self.via_array(rule, x0, y0, x1, y1, margin_x=margin_x)
            if counts[rule] == 0:
                raise ValueError(f"{rule}: no cut fits in the stack at ({x0}, {y0}, {x1}, {y1})")
        return counts


def draw_rails(canvas, width, y0=0.0, vdd_rail=True):
    """Rail pins of one slot whose outline starts at y0, each labelled inside that outline."""
    half = RAIL_WIDTH / 2
    for y in VSS_RAILS:
        inside = y + half / 2 if y == 0 else y - half / 2
        canvas.pin("Metal1", "VSS", 0, y0 + y - half, width, y0 + y + half, label_at=(width / 2, y0 + inside))
    if vdd_rail:
        canvas.pin("Metal1", "VDD", 0, y0 + VDD_RAIL - half, width, y0 + VDD_RAIL + half)


def draw_frame(canvas, width, vdd_rail=True, nwell=True, buses=True):
    """Outline, rails, buses, channel tracks and straps, rail ties and the well."""
    canvas.box(layers.PR_BOUNDARY, 0, 0, width, HEIGHT)

    draw_rails(canvas, width, vdd_rail=vdd_rail)
    if nwell:
        canvas.box(layers.NWELL, TIE_X, NWELL[0], width, NWELL[1])

    vdd_strap = strap("VDD")
    if buses:
        for name in BUS_LAYERS:
            for y0, y1 in VSS_BUSES:
                canvas.metal(name, TIE_X, y0, width, y1)
            canvas.metal(name, vdd_strap.x0, VDD_BUS[0], width, VDD_BUS[1])
        draw_landings(canvas, landings())
        draw_ties(canvas, vdd_rail)

    for track in TRACKS:
        canvas.pin(track.layer, track.name, track.x0, 0, track.x1, HEIGHT)


def bus_current(net):
    """Design current of one bus of net, mA; a slice's VSS current splits over its two buses."""
    return SLICE_CURRENT[net] / (2 if net == "VSS" else 1)


def landings():
    """Boxes where the buses meet their straps, as (net, (x0, y0, x1, y1), TopVia1 margin in y).

    Every landing has full Via4 and TopVia1 arrays, so that both bus layers take the strap's
    current where it arrives.
    """
    vss = strap("VSS")
    vdd = strap("VDD")
    return [
        ("VSS", (vss.x0, VSS_BUSES[0][0], vss.x1, VSS_BUSES[0][1]), VSS_LANDING_MARGIN),
        ("VSS", (vss.x0, VSS_BUSES[1][0], vss.x1, VSS_BUSES[1][1]), VSS_LANDING_MARGIN),
        ("VDD", (vdd.x0, VDD_BUS[0], vdd.x1, VDD_BUS[1]), VDD_LANDING_MARGIN),
    ]


def vss_abutment_rows(edge):
    """y of the TopVia1 rows of the full array over the two vss buses that meet at a slice edge."""
    reach = VSS_BUSES[0][1] - CUT_RULES["TopVia1"][2]
    return cut_positions(edge - reach, edge + reach, "TopVia1")


def landing_rows(net, box, margin_y):
    """y of the TopVia1 rows of one landing. A vss landing takes the rows of the array that two
    abutted landings share, so that a column can add the row on the edge between them."""
    if net != "VSS":
        return array_positions("TopVia1", *box, margin_y=margin_y)[1]
    edge = 0.0 if box[1] == 0.0 else HEIGHT
    reach = margin_y + CUT_RULES["TopVia1"][0] / 2
    return [y for y in vss_abutment_rows(edge) if box[1] + reach <= y <= box[3] - reach]


def draw_landings(canvas, boxes):
    for net, box, margin_y in boxes:
        # the vss buses run on past both edges of the vss strap, so its via4 array reaches them
        canvas.via_array("Via4", *box, margin_x=0.0 if net == "VSS" else None)
        xs, _ = array_positions("TopVia1", *box, margin_y=margin_y)
        canvas.cuts("TopVia1", xs, landing_rows(net, box, margin_y))


def draw_vss_abutment(canvas, edge):
    """The TopVia1 row on the edge between two abutted slices, which neither slice can draw."""
    vss = strap("VSS")
    xs, _ = array_positions("TopVia1", vss.x0, edge - VSS_BUSES[0][1], vss.x1, edge + VSS_BUSES[0][1])
    reach = VSS_LANDING_MARGIN + CUT_RULES["TopVia1"][0] / 2
    canvas.cuts("TopVia1", xs, [y for y in vss_abutment_rows(edge) if abs(y - edge) < reach])


def stack_top(x0, y0, x1, y1):
    """Top layer of a stack up to the buses: Metal4 where its Via4 would come within the cut
    spacing of a landing's array, whose Via4 then joins the bus layers, else Metal5."""
    size, space, _, _ = CUT_RULES["Via4"]
    reach = size + space
    for _, (bx0, by0, bx1, by1), _ in landings():
        if x0 < bx1 + reach and x1 > bx0 - reach and y0 < by1 + reach and y1 > by0 - reach:
            return "Metal4"
    return "Metal5"


def ties(vdd_rail=True, x0=TIE_X):
    """Rail tie boxes from x0, as (net, (x0, y0, x1, y1))."""
    half = RAIL_WIDTH / 2
    x1 = x0 + TIE_WIDTH
    boxes = [
        ("VSS", (x0, 0.0, x1, VSS_TIE_HEIGHT)),
        ("VSS", (x0, HEIGHT - VSS_TIE_HEIGHT, x1, HEIGHT)),
    ]
    if vdd_rail:
        boxes.append(("VDD", (x0, VDD_RAIL - half, x1, VDD_RAIL + half)))
    return boxes


def draw_ties(canvas, vdd_rail=True):
    """One stack from each rail up to its bus, at TIE_X."""
    for _, box in ties(vdd_rail):
        canvas.stack("Metal1", stack_top(*box), *box)


def strap(name):
    return next(track for track in STRAPS if track.name == name)


def track(name):
    return next(item for item in TRACKS if item.name == name)


def draw_taps(canvas, layout, x0, x1, vdd_rail=True):
    """A ptap1 on the lower VSS rail and an ntap1 on the VDD rail, at most TAP_PITCH apart from x0 to x1."""
    ntap = devices.ntap(layout, TAP_WIDTH, TAP_LENGTH)
    ptap = devices.ptap(layout, TAP_WIDTH, TAP_LENGTH)
    span = x1 - x0 - TAP_WIDTH
    count = max(1, math.ceil(span / TAP_PITCH - 1e-9) + 1)
    step = span / (count - 1) if count > 1 else 0
    for index in range(count):
        x = snap(x0 + index * step)
        canvas.place(ptap, x, -TAP_LENGTH / 2)
        if vdd_rail:
            canvas.place(ntap, x, VDD_RAIL - TAP_LENGTH / 2)


# hbt sections

@dataclass(frozen=True)
class Sections:
    """x extents of a slice's sections: one hbt section from the channel, then one cmos section."""

    hbt_end: float
    width: float

    def __post_init__(self):
        if not CHANNEL_WIDTH < self.hbt_end < self.width:
            raise ValueError(f"sections: the hbt section must end between {CHANNEL_WIDTH} and {self.width}")

    @property
    def cmos_start(self):
        return self.hbt_end

    @property
    def tie_x(self):
        return self.cmos_start + 0.24


def metal3_tracks(sections):
    """Metal3 tracks of an hbt slice, as (net, (x0, y0, x1, y1)); vcc and vbias start under their straps."""
    end = sections.hbt_end - TRACK_END_GAP
    vdd_end = sections.tie_x + TIE_WIDTH
    return [
        ("VCC", (strap("VCC").x0, VCC_TRACK[0], end, VCC_TRACK[1])),
        ("VBIAS", (strap("VBIAS").x0, VBIAS_TRACK[0], end, VBIAS_TRACK[1])),
        ("VDD", (strap("VDD").x0, VDD_CROSSING[0], vdd_end, VDD_CROSSING[1])),
    ]


def channel_stacks():
    """Stacks in the channel from each strap of an hbt slice down to its metal3 track, as (net, box, top layer)."""
    vcc, vbias, vdd = strap("VCC"), strap("VBIAS"), strap("VDD")
    return [
        ("VCC", (vcc.x0, VCC_TRACK[0], vcc.x1, VCC_TRACK[1]), vcc.layer),
        ("VBIAS", (vbias.x0, VBIAS_TRACK[0], vbias.x1, VBIAS_TRACK[1]), vbias.layer),
        ("VDD", (vdd.x0, VDD_CROSSING[0], vdd.x1, VDD_CROSSING[1]), vdd.layer),
    ]


def crossing_join(sections):
    """Box where the vdd crossing lies under the vdd bus, from the start of the cmos section to the end of the crossing."""
    return (sections.cmos_start, VDD_CROSSING[0], sections.tie_x + TIE_WIDTH, VDD_CROSSING[1])


def hbt_tie_top(net):
    """Top layer of a rail tie of an hbt slice: the vdd tie stops on the vdd crossing, under the join's arrays."""
    return "Metal3" if net == "VDD" else "Metal5"


def hbt_landings():
    """Vss landings of an hbt slice, which has no vdd bus under the vdd strap."""
    return [landing for landing in landings() if landing[0] == "VSS"]


def draw_hbt_frame(canvas, sections):
    """Outline, rails, buses, tracks, straps and ties of a slice with an hbt section and a cmos section."""
    width = sections.width
    canvas.box(layers.PR_BOUNDARY, 0, 0, width, HEIGHT)

    draw_rails(canvas, width, vdd_rail=False)
    half = RAIL_WIDTH / 2
    canvas.pin("Metal1", "VDD", sections.cmos_start, VDD_RAIL - half, width, VDD_RAIL + half)
    canvas.box(layers.NWELL, sections.cmos_start, NWELL[0], width, NWELL[1])

    # vss buses through every section, the vdd bus over the cmos section only
    for name in BUS_LAYERS:
        for y0, y1 in VSS_BUSES:
            canvas.metal(name, TIE_X, y0, width, y1)
        canvas.metal(name, sections.cmos_start, VDD_BUS[0], width, VDD_BUS[1])
    draw_landings(canvas, hbt_landings())

    for _, box in metal3_tracks(sections):
        canvas.metal("Metal3", *box)
    for _, box, top in channel_stacks():
        if top == "TopMetal1":
            # the strap runs on above and below its stack, so only Metal5 bounds the TopVia1 array in y
            canvas.stack("Metal3", "Metal5", *box)
            canvas.via_array("TopVia1", *box, margin_y=CUT_RULES["TopVia1"][2])
        else:
            canvas.stack("Metal3", top, *box)

    # the crossing feeds the vdd bus from below, so both bus layers take it over the whole join,
    # and the vdd tie stops on the crossing under the join's arrays
    join = crossing_join(sections)
    canvas.via_array("Via3", *join)
    canvas.via_array("Via4", *join)

    # every rail tie stands in the cmos section, because the vcc track passes over the lower
    # rail's tie height in the hbt section
    for net, box in ties(x0=sections.tie_x):
        canvas.stack("Metal1", hbt_tie_top(net), *box)

    for track in TRACKS:
        canvas.pin(track.layer, track.name, track.x0, 0, track.x1, HEIGHT)
