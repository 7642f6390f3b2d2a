"""Inverter chains on the slice template: the CMOS tapers, their sweep variants and the unit inverter."""

from dataclasses import dataclass

import klayout.db as db

from bilt import devices, layers, sizing, template as t
from bilt.slices import Port

PORTS = (
    Port("IN", "input"),
    Port("LINE", "output"),
    Port("LINE_P"),
    Port("LINE_N"),
    Port("VDD", use="power"),
    Port("VSS", use="ground"),
    Port("VCC", use="power"),
    Port("VBIAS", use="analog"),
)

# the stress testbench drives IN between the rails, and toggles it below the slowest taper's
# rate into 2 pF at ss (bilt_taper3, 1.53 GHz)
STRESS = {"inputs": {"IN": ("0", "vdd")}, "rate_ghz": 1.5}

STAGE_GAP = 1.44
LANDING = 0.50


@dataclass(frozen=True)
class Chain:
    """An inverter chain: its stages from IN to LINE, each as sized by bilt.sizing."""

    stages: tuple

    def __post_init__(self):
        if not self.stages:
            raise ValueError("an inverter chain needs at least one stage")

    @property
    def inverting(self):
        return len(self.stages) % 2 == 1


def sized(count, **options):
    return Chain(tuple(sizing.size_taper(count, **options).stages))


def unit():
    return Chain((sizing.unit_stage(),))


def stage_nets(count):
    """Input and output net of every stage, the last one driving LINE."""
    nets = ["IN"] + [f"n{index}" for index in range(1, count)] + ["LINE"]
    return list(zip(nets[:-1], nets[1:]))


# circuit

def circuit(chain):
    """Device lines of the chain's CDL body."""
    lines = []
    length = f"{t.GATE_LENGTH:.2f}u"
    for index, (stage, (net_in, net_out)) in enumerate(zip(chain.stages, stage_nets(len(chain.stages)))):
        wn = f"{stage.fingers * stage.wn_finger:.3f}u"
        wp = f"{stage.fingers * stage.wp_finger:.3f}u"
        for half in ("L", "U"):
            lines.append(f"MN{index}{half} {net_out} {net_in} VSS VSS sg13_lv_nmos w={wn} l={length} ng={stage.fingers}")
            lines.append(f"MP{index}{half} {net_out} {net_in} VDD VDD sg13_lv_pmos w={wp} l={length} ng={stage.fingers}")
    return lines


def function(chain):
    """Verilog expression of each output."""
    return {"LINE": "~IN" if chain.inverting else "IN"}


# layout

def stage_length(stage):
    return 0.30 + t.FINGER_PITCH * stage.fingers


def column_x(origin, index):
    return origin + 0.07 + index * t.FINGER_PITCH


def gate_x(origin, index):
    return origin + 0.34 + index * t.FINGER_PITCH + t.GATE_LENGTH / 2


def mirror(y0, y1):
    return t.HEIGHT - y1, t.HEIGHT - y0


def bands():
    """Vertical extents of the pads over each band, lower half, as (nmos, pmos)."""
    nmos = (t.NMOS_TOP - t.NMOS_FINGER_MAX, t.NMOS_TOP)
    pmos = (t.PMOS_BOTTOM, t.PMOS_BOTTOM + t.PMOS_FINGER_MAX)
    return nmos, pmos


def place_devices(canvas, layout, origin, stage):
    nmos = devices.nmos(layout, stage.fingers * stage.wn_finger, t.GATE_LENGTH, stage.fingers)
    pmos = devices.pmos(layout, stage.fingers * stage.wp_finger, t.GATE_LENGTH, stage.fingers)
    low_n = t.NMOS_TOP - stage.wn_finger
    low_p = t.PMOS_BOTTOM
    canvas.cell.insert(db.DCellInstArray(nmos.cell_index(), db.DTrans(db.DVector(origin, low_n))))
    canvas.cell.insert(db.DCellInstArray(pmos.cell_index(), db.DTrans(db.DVector(origin, low_p))))
    canvas.cell.insert(db.DCellInstArray(nmos.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(origin, t.HEIGHT - low_n))))
    canvas.cell.insert(db.DCellInstArray(pmos.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(origin, t.HEIGHT - low_p))))


def draw_gates(canvas, origin, stage, strip_end):
    """Poly bridges, the gate bar with its contacts and the Metal1 gate strip, both halves."""
    centres = [gate_x(origin, index) for index in range(stage.fingers)]
    half_length = t.GATE_LENGTH / 2
    bridge = (t.NMOS_TOP + 0.16, t.PMOS_BOTTOM - 0.16)
    for y0, y1, bar, strip in (
        (bridge[0], bridge[1], t.GATE_BAR, t.GATE_STRIP),
        (*mirror(*bridge), mirror(*t.GATE_BAR), mirror(*t.GATE_STRIP)),
    ):
        for x in centres:
            canvas.box(layers.GATPOLY, x - half_length, y0, x + half_length, y1)
        canvas.box(layers.GATPOLY, centres[0] - 0.15, bar[0], centres[-1] + 0.15, bar[1])
        middle = (bar[0] + bar[1]) / 2
        for x in centres:
            canvas.box(layers.CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        canvas.metal("Metal1", centres[0] - 0.13, strip[0], strip_end, strip[1])


def draw_diffusion_wiring(canvas, origin, stage):
    """Pads, supply stacks on the sources and drain strips, both halves."""
    nmos, pmos = bands()
    for index in range(stage.fingers + 1):
        x0 = column_x(origin, index) - 0.05
        x1 = x0 + 0.26
        source = index % 2 == 0
        for y0, y1 in (nmos, pmos, mirror(*pmos), mirror(*nmos)):
            if source:
                canvas.stack("Metal1", t.stack_top(x0, y0, x1, y1), x0, y0, x1, y1, margin_x=0.035)
            else:
                canvas.metal("Metal1", x0, y0, x1, y1)
                canvas.via_array("Via1", x0, y0, x1, y1, margin_x=0.035)
        if source:
            # source pads run on to their rails
            to_rails = ((0.0, nmos[0]), (pmos[1], t.VDD_RAIL), (t.VDD_RAIL, t.HEIGHT - pmos[1]), (t.HEIGHT - nmos[0], t.HEIGHT))
            for y0, y1 in to_rails:
                canvas.metal("Metal1", x0, y0, x1, y1)
        else:
            canvas.metal("Metal2", x0, nmos[0], x1, t.HEIGHT - nmos[0])


def draw_output(canvas, origin, stage, bar_start):
    """Output bars on Metal2 from bar_start (to the left) over every drain column."""
    last_drain = column_x(origin, stage.fingers - (0 if stage.fingers % 2 else 1))
    x1 = last_drain + 0.21
    for y0, y1 in (t.OUTPUT_BAR, mirror(*t.OUTPUT_BAR)):
        canvas.metal("Metal2", bar_start, y0, x1, y1)


def landing(canvas, x):
    """Via1 from an output bar onto the next gate strip, both halves."""
    for strip in (t.GATE_STRIP, mirror(*t.GATE_STRIP)):
        middle = (strip[0] + strip[1]) / 2
        canvas.cuts("Via1", [x], [middle])


def draw(layout, name, chain):
    """Draws the chain right to left: the input at the right edge, the last stage next to the channel."""
    cell = layout.create_cell(name)
    canvas = t.Canvas(layout, cell)
    stages = chain.stages

    origins = []
    x = t.DEVICE_X + 0.50
    for stage in reversed(stages):
        origins.append(x)
        x += stage_length(stage) + STAGE_GAP
    origins.reverse()
    device_end = origins[0] + stage_length(stages[0])
    in_x = device_end + LANDING
    width = t.slice_width(in_x + 0.60)

    t.draw_frame(canvas, width)
    line = t.track("LINE")

    for index, (origin, stage) in enumerate(zip(origins, stages)):
        right_edge = origin + stage_length(stage)
        land = right_edge + LANDING
        place_devices(canvas, layout, origin, stage)
        draw_gates(canvas, origin, stage, land + 0.15)
        draw_diffusion_wiring(canvas, origin, stage)
        if index + 1 < len(stages):
            next_right = origins[index + 1] + stage_length(stages[index + 1])
            draw_output(canvas, origin, stage, next_right + LANDING - 0.15)
            landing(canvas, next_right + LANDING)
        else:
            draw_output(canvas, origin, stage, line.x0 + 0.10)
        if index == 0:
            landing(canvas, land)

    canvas.pin("Metal2", "IN", in_x - 0.15, t.OUTPUT_BAR[0], in_x + 0.15, t.HEIGHT - t.OUTPUT_BAR[0])
    # the kit's deck grows nBuLay from the well 1.0 um short of its end; a tap's own nBuLay stays inside that
    t.draw_taps(canvas, layout, t.DEVICE_X, width - 1.30)
    return cell
