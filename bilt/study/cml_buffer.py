"""Datasheet of bilt_cml_buffer from its extracted netlist: python -m bilt.study.cml_buffer.

VBIAS comes from the extracted bias reference in every testbench, and bilt_taper4 is searched for
its toggle rate in the same run for the comparison. The pull-down variants are compared in
schematic. Every ngspice run has its own folder under build/study/RUN/cml_buffer.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass

from bilt import spice
from bilt.benches import stress, taper_line
from bilt.slices import bias_reference, cml_buffer
from bilt.study import off_ratio, runs
from bilt.study import taper as taper_study
from bilt.study.taper import DatasheetError, crossings, heading, paragraph, transitions, window
from bilt.template_doc import table
from bilt.views import cdl

CELL = "bilt_cml_buffer"
BIAS = "bilt_bias_reference"
TAPER = "bilt_taper4"

VDD = {"tt": 1.2, "ss": 1.08}
TYPICAL = ("tt", 25.0, 2.5)
EXTREMES = tuple((corner, temp, vcc) for corner in ("tt", "ss") for temp in (-40.0, 125.0) for vcc in (2.25, 2.75))
LEVEL_POINTS = (TYPICAL, *EXTREMES)
# the delay and toggle points are the taper's corners, so the two cells meet at the same points
SPEED_POINTS = {corner: (corner, temp, vcc) for corner, (temp, vcc, _) in taper_study.CORNERS.items()}
COMPARISON_POINTS = (TYPICAL, ("ss", 125.0, 2.25), ("ss", -40.0, 2.25))
HIGH_VCC = 2.75

# IN_P high puts IN_P at VCC and IN_N at VCC - INPUT_SWING_V, as in the stress testbench
INPUT_SWING_V = 0.3
STATES = ("high", "low")
WIRES = ("LINE_P", "LINE_N")
EDGES = ("rise", "fall")
LOAD_PF = taper_line.LOAD_PF

# same square wave and search as the taper's, with bounds that hold both cells
START_NS = taper_study.START_NS
PERIODS = taper_study.PERIODS
COUNTED = taper_study.COUNTED
BISECTION_STEPS = taper_study.BISECTION_STEPS
TOGGLE_BOUNDS_GHZ = (0.5, 7.5)
LOW_SHARE = taper_study.LOW_SHARE
HIGH_SHARE = taper_study.HIGH_SHARE
PULSE_TAIL_NS = taper_study.PULSE_TAIL_NS

DELAY_EDGES_NS = taper_line.EDGES_NS
DELAY_END_NS = taper_line.END_NS
SETTLE_READ_NS = 0.05
# a wire whose level before the last edge lies further than this share of its swing from its
# level before the first edge has not settled
SETTLE_SHARE = 0.1

STRESS_GHZ = cml_buffer.STRESS["rate_ghz"]

BVCEO_V = 1.4
BVCBO_V = 3.8
VEB_REVERSE_V = 1.0
THICK_OXIDE_V = 3.63

# the .meas figures and the ones read from the written waveform come from the same time points
TRACE_TOLERANCE_PS = 0.5
# the wire swings less than the collector by the followers' change of Vbe and by the pair's
# alpha, some 5 %; 15 % still fails a swing that is doubled or halved
SWING_TOLERANCE = 0.15
# the static sum leaves out the bias reference's own current, which has its own source, and
# the leakage; 10 % still fails a current that is doubled or halved
SUPPLY_TOLERANCE = 0.10
TOGGLE_TOLERANCE = taper_study.TOGGLE_TOLERANCE

DELAY_TRACE = "delay.txt"
TOGGLE_TRACE = "toggle.txt"
WORKERS = 3


# pull-down variants

NMOS_MODEL = "sg13_hv_nmos"
NMOS_PCELL = "nmosHV"
NMOS_WIDTH_UM = 26.0
NMOS_LENGTH_UM = 0.45
NMOS_FINGERS = 4


@dataclass(frozen=True)
class Variant:
    name: str
    # gate net of each wire's sg13_hv_nmos, or none for the drawn rppd pull-downs
    gates: tuple = ()

    def circuit(self):
        lines = cml_buffer.circuit(cml_buffer.DESIGN)
        if not self.gates:
            return lines
        pulldowns = {f"x{item.name.lower()} " for item in pulldown_resistors()}
        lines = [line for line in lines if not line.startswith(tuple(pulldowns))]
        for wire, gate in zip(WIRES, self.gates):
            lines.append(f"xm{wire.lower()} {wire} {gate} VSS VSS {NMOS_MODEL} w={NMOS_WIDTH_UM:g}u "
                         f"l={NMOS_LENGTH_UM:g}u ng={NMOS_FINGERS}")
        return lines


DRAWN = Variant("rppd")
VARIANTS = (
    DRAWN,
    Variant("wire-gated nmos", ("LINE_N", "LINE_P")),
    Variant("collector-gated nmos", ("cn", "cp")),
)


def pulldown_resistors():
    return [item for item in cml_buffer.DESIGN.resistors() if item.a in WIRES and item.b == "VSS"]


def drawn_areas():
    """Bounding-box area in um2 of one wire's rppd pull-down and of one sg13_hv_nmos, from the kit's PCells."""
    from bilt import devices
    layout = devices.new_layout()
    resistors = [item for item in pulldown_resistors() if item.a == WIRES[0]]
    rppd = sum(box_area(devices.pcell(layout, "rppd", w=item.width, l=item.segment_length)) * item.segments
               for item in resistors)
    nmos = box_area(devices.pcell(layout, NMOS_PCELL, w=NMOS_WIDTH_UM, l=NMOS_LENGTH_UM, ng=NMOS_FINGERS))
    return {"rppd": rppd, "nmos": nmos}


def box_area(cell):
    box = cell.dbbox()
    return box.width() * box.height()


# hand figures

def drawn_ohms(resistor):
    """Resistance of the drawn rppd from the kit's sheet resistance, width bias and heads."""
    segment = (bias_reference.SHEET * resistor.segment_length / (resistor.width + bias_reference.WIDTH_BIAS)
               + bias_reference.HEADS / resistor.width)
    return segment * resistor.segments


def pulldown_ohms(wire=WIRES[0]):
    return 1 / sum(1 / drawn_ohms(item) for item in pulldown_resistors() if item.a == wire)


def hand_swing_v(drop_v):
    """The tail current, the drop over RT, times the load."""
    design = cml_buffer.DESIGN
    return drop_v / drawn_ohms(design.resistor("RT")) * drawn_ohms(design.resistor("RLP"))


def hand_supply_ma(drop_v, line_p_v, line_n_v):
    """VCC current of the tail and of both pull-downs with the wires at the given levels."""
    return (drop_v / drawn_ohms(cml_buffer.DESIGN.resistor("RT"))
            + line_p_v / pulldown_ohms("LINE_P") + line_n_v / pulldown_ohms("LINE_N")) * 1e3


def swing_v(levels, wire):
    """Settled swing of a wire: its level with IN_P high less its level with IN_P low, for LINE_P."""
    key = wire.lower()
    sign = 1 if wire == "LINE_P" else -1
    return sign * (levels["high"][key] - levels["low"][key])


def mean_drop_v(levels):
    return sum(levels[state]["te"] for state in STATES) / len(STATES)


def thresholds(levels, wire):
    """10 % and 90 % of the wire's own settled swing, as voltages."""
    key = wire.lower()
    low, high = sorted(levels[state][key] for state in STATES)
    return low + LOW_SHARE * (high - low), low + HIGH_SHARE * (high - low)


# checks

def where(point):
    corner, temp, vcc = point
    return f"{corner}, {temp:g} C, {vcc:.2f} V"


def swing_check(point, levels, tolerance=SWING_TOLERANCE):
    failed = []
    hand = hand_swing_v(mean_drop_v(levels))
    for wire in WIRES:
        measured = swing_v(levels, wire)
        ratio = off_ratio(measured, hand, tolerance)
        if ratio is not None:
            failed.append(f"swing: {wire} swings {measured * 1e3:.1f} mV at {where(point)}, {ratio:.3f} times the "
                          f"tail current times the load ({hand * 1e3:.1f} mV), outside {tolerance:.0%}")
    return failed


def trace_check(corner, measured, traced, tolerance_ps=TRACE_TOLERANCE_PS):
    failed = []
    for wire in WIRES:
        for edge in EDGES:
            gap = measured[wire][edge] - traced[wire][edge]
            if not abs(gap) <= tolerance_ps:
                failed.append(f"trace: the {wire} {edge} delay at {corner} is {measured[wire][edge]:.2f} ps by .meas "
                              f"and {traced[wire][edge]:.2f} ps in the waveform, {abs(gap):.2f} ps apart")
    return failed


def supply_check(label, measured_ma, hand_ma, tolerance=SUPPLY_TOLERANCE):
    ratio = off_ratio(measured_ma, hand_ma, tolerance)
    if ratio is None:
        return []
    return [f"supply: the VCC current {label} is {measured_ma:.3f} mA, {ratio:.3f} times the static sum "
            f"({hand_ma:.3f} mA), outside {tolerance:.0%}"]


def toggle_check(wire, rate_ghz, pulse_ghz, tolerance=TOGGLE_TOLERANCE):
    return taper_study.toggle_check(wire, rate_ghz, pulse_ghz, tolerance)


def checks(results):
    failed = []
    for point, levels in results["levels"].items():
        failed += swing_check(point, levels)
    for corner, delay in results["delay"].items():
        failed += trace_check(corner, delay["meas"], delay["traced"])
    typical = results["levels"][TYPICAL]
    for state in STATES:
        found = typical[state]
        failed += supply_check(f"with IN_P {state} at {where(TYPICAL)}", found["i_vcc"] * 1e3,
                               hand_supply_ma(found["te"], found["line_p"], found["line_n"]))
    toggling = results["toggle"]["tt"]
    slowest = least_rate(toggling)
    failed += supply_check(f"toggling at {toggling[slowest]['rate_ghz']:.3f} GHz at tt",
                           toggling[slowest]["supply_ma"], mean_hand_ma(typical))
    for wire in WIRES:
        failed += toggle_check(wire, toggling[wire]["rate_ghz"], results["pulse"][wire]["rate_ghz"])
    return failed


def mean_hand_ma(levels):
    """Static sum with each wire at the mean of its two settled levels."""
    mean = {key: sum(levels[state][key] for state in STATES) / len(STATES) for key in ("te", "line_p", "line_n")}
    return hand_supply_ma(mean["te"], mean["line_p"], mean["line_n"])


def least_rate(rates):
    """The wire with the lower toggle rate; the first of equal ones."""
    return min(WIRES, key=lambda wire: rates[wire]["rate_ghz"])


def faster(first, second):
    """(name, rate) of the faster of two (name, rate) pairs and the slower one; the first of equal ones."""
    return (first, second) if first[1] >= second[1] else (second, first)


def worst_follower(readings):
    """The follower with the greatest peak current over ICMAX, as (name, ratio); the first of equal ones."""
    if not readings:
        raise DatasheetError("no follower current was read")
    return max(readings.items(), key=lambda item: item[1])


def winner(rates_by_variant):
    """Name of the variant whose least toggle rate over points and wires is greatest; the first of equal ones."""
    return max(rates_by_variant, key=lambda name: min(rates_by_variant[name]))


# netlists

def subckt_ports(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"netlist {path}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise DatasheetError(f"{path} has no subcircuit {cell}")
    return [word for word in match.group(1).split() if "=" not in word]


@dataclass(frozen=True)
class Dut:
    """The flat buffer for the testbenches, with a 0 V source on the collector and emitter of
    every npn13G2, and the names of the nodes that the study reads."""
    path: str
    ports: tuple
    npns: tuple
    thick: tuple
    nodes: dict


def thick_devices(netlist):
    """(name, drain, gate, source, bulk) of every sg13_hv_nmos of the flattened cell."""
    found = []
    for line in netlist.body:
        words = stress.tokens(line)
        positional = [word for word in words if "=" not in word]
        if words[0][0].lower() in "xm" and len(positional) >= 6 and positional[5].lower() == NMOS_MODEL:
            found.append((positional[0], *positional[1:5]))
    return tuple(found)


def roles(drawn, simulated, path):
    """The schematic name of every npn13G2 of the simulated netlist, matched on its nets as the
    stress testbench matches it, and the ICMAX of each by that name."""
    sizes = stress.npn_sizes(drawn)
    try:
        mapping = stress.matched(drawn, simulated)
    except stress.StressError as error:
        raise DatasheetError(str(error)) from None
    return {item.name: (mapping[item.name.lower()].lstrip("x"), sizes[mapping[item.name.lower()]].icmax_a)
            for item in simulated.npns}


def prepare(netlist_path, cdl_text, folder):
    """The flat buffer of netlist_path, matched to the schematic, written into folder."""
    os.makedirs(folder, exist_ok=True)
    schematic = os.path.join(folder, "schematic.cdl")
    with open(schematic, "w") as handle:
        handle.write(cdl_text)
    drawn = stress.Netlist(schematic, CELL)
    simulated = stress.Netlist(netlist_path, CELL)
    if sorted(port.lower() for port in simulated.ports) != sorted(port.name.lower() for port in cml_buffer.PORTS):
        raise DatasheetError(f"{netlist_path}: ports {' '.join(simulated.ports)} are not those of {CELL}")
    matched = roles(drawn, simulated, netlist_path)
    by_role = {matched[item.name][0]: item for item in simulated.npns}
    nodes = {"cp": by_role["qfp0"].nodes[1], "cn": by_role["qfn0"].nodes[1], "tail": by_role["qp"].nodes[2],
             "te": by_role["qt"].nodes[2]}
    npns = tuple((*matched[item.name], *item.nodes[:3], item.name) for item in simulated.npns)
    path = os.path.join(folder, "dut.spice")
    with open(path, "w") as handle:
        handle.write(simulated.spice())
    return Dut(path, tuple(simulated.ports), npns, thick_devices(simulated), nodes)


# testbenches

TIED = {"VSS": "0", "LINE": "0"}
BIAS_NETS = {"VBIAS": "vbias_source", "LINE": "0", "VDD": "vdd_bias", "VSS": "0", "VCC": "vcc_source"}


def probe(node, ports):
    for port in ports:
        if port.lower() == node.lower():
            net = TIED.get(port.upper(), port)
            return "0" if net == "0" else f"v({net.lower()})"
    return "0" if node.lower() in stress.GROUND_NODES else f"v(xdut.{node.lower()})"


def selector_wave(text):
    """The selector source from a source line of IN, which runs from 0 to 1."""
    return "Vsel sel 0 " + text.split(None, 3)[3]


def bench(title, dut, bias, header, vcc, vdd, selector, commands):
    lines = [
        f"* {CELL}: {title}",
        f".include {header}",
        f".include {bias}",
        f".include {dut.path}",
        f"Vvcc vcc_source 0 {vcc:g}",
        "Vsense_vcc vcc_source VCC 0",
        "Vsense_vbias vbias_source VBIAS 0",
        f"Vvdd VDD 0 {vdd:g}",
        f"Vvdd_bias vdd_bias 0 {vdd:g}",
        selector,
        f"Bin_p IN_P 0 V = v(vcc_source) - {INPUT_SWING_V:g} * (1 - v(sel))",
        f"Bin_n IN_N 0 V = v(vcc_source) - {INPUT_SWING_V:g} * v(sel)",
        f"Xbias {' '.join(BIAS_NETS.get(port.upper(), port) for port in subckt_ports(bias, BIAS))} {BIAS}",
        f"Xdut {' '.join(TIED.get(port.upper(), port) for port in dut.ports)} {CELL}",
        f"Cline_p LINE_P 0 {LOAD_PF:g}p",
        f"Cline_n LINE_N 0 {LOAD_PF:g}p",
        ".control",
        "set num_threads=1",
        *commands,
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


LEVELS = ("in_p", "in_n", "cp", "cn", "tail", "te", "line_p", "line_n", "vbias")
CURRENTS = ("i_vcc", "i_vbias", "i_vdd")
PAIRS = ("dg", "ds", "db", "gs", "gb", "sb")


def level_expressions(dut):
    nets = {"in_p": "IN_P", "in_n": "IN_N", "line_p": "LINE_P", "line_n": "LINE_N", "vbias": "VBIAS", **dut.nodes}
    found = {name: probe(nets[name], dut.ports) for name in LEVELS}
    found.update(i_vcc="i(vsense_vcc)", i_vbias="i(vsense_vbias)", i_vdd="-i(vvdd)")
    for name, _, c, b, e, _ in dut.npns:
        c, b, e = (probe(node, dut.ports) for node in (c, b, e))
        found[f"{name}_vce"] = f"{c} - {e}"
        found[f"{name}_vcb"] = f"{c} - {b}"
        found[f"{name}_veb"] = f"{e} - {b}"
    for name, *terminals in dut.thick:
        probes = dict(zip("dgsb", (probe(node, dut.ports) for node in terminals)))
        for pair in PAIRS:
            found[f"{name.lower()}_thick_{pair}"] = f"abs({probes[pair[0]]} - {probes[pair[1]]})"
    return found


def levels_deck(dut, bias, header, vcc, vdd):
    expressions = level_expressions(dut)
    commands = []
    for state in STATES:
        commands += [f"alter vsel dc = {1 if state == 'high' else 0}", "op"]
        commands += [f"let {state}_{name} = {expression}" for name, expression in expressions.items()]
        # each op opens a plot of its own, so the figures are printed before the next one
        commands += [f"print {state}_{name}" for name in expressions]
    return bench("operating points with IN_P high and low", dut, bias, header, vcc, vdd, "Vsel sel 0 1", commands), expressions


def levels_figures(output, expressions):
    values = spice.parse(output, [f"{state}_{name}" for state in STATES for name in expressions])
    return {state: {name: values[f"{state}_{name}"] for name in expressions} for state in STATES}


def input_mid(vcc):
    return vcc - INPUT_SWING_V / 2


def delay_deck(dut, bias, header, vcc, vdd):
    first, second = DELAY_EDGES_NS
    commands = [
        f"tran {taper_line.STEP_PS:g}p {DELAY_END_NS:g}n 0 {taper_line.MAX_STEP_PS:g}p",
        f"wrdata {DELAY_TRACE} v(in_p) v(line_p) v(line_n)",
        f"meas tran in_rise when v(in_p)={input_mid(vcc):g} rise=1",
        f"meas tran in_fall when v(in_p)={input_mid(vcc):g} fall=1",
    ]
    for wire in ("p", "n"):
        commands += [
            f"meas tran {wire}_first find v(line_{wire}) at={first - SETTLE_READ_NS:g}n",
            f"meas tran {wire}_second find v(line_{wire}) at={second - SETTLE_READ_NS:g}n",
            f"let {wire}_mid = ({wire}_first + {wire}_second) / 2",
            f"meas tran {wire}_rise when v(line_{wire})=$&{wire}_mid rise=1 td={first:g}n",
            f"meas tran {wire}_fall when v(line_{wire})=$&{wire}_mid fall=1 td={first:g}n",
        ]
    source = selector_wave(taper_line.input_source(1.0))
    return bench(f"delay into {LOAD_PF:g} pF on each wire", dut, bias, header, vcc, vdd, source, commands)


DELAY_MEASURED = ("in_rise", "in_fall", "p_rise", "p_fall", "n_rise", "n_fall")


def delay_figures(output):
    """Delays in ps by .meas: LINE_P follows IN_P and LINE_N is its complement."""
    values = spice.parse(output, DELAY_MEASURED)
    return {
        "LINE_P": {"rise": (values["p_rise"] - values["in_rise"]) * 1e12, "fall": (values["p_fall"] - values["in_fall"]) * 1e12},
        "LINE_N": {"rise": (values["n_rise"] - values["in_fall"]) * 1e12, "fall": (values["n_fall"] - values["in_rise"]) * 1e12},
    }


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise DatasheetError(f"the waveform ends before {time * 1e9:.3f} ns")


def trace_delays(rows, vcc):
    """Delays in ps from the waveform, each wire's edge named by its direction at its own midpoint."""
    times = [row[0] for row in rows]
    edges = crossings(times, [row[1] for row in rows], input_mid(vcc))[:2]
    if len(edges) < 2:
        raise DatasheetError("IN_P does not cross its midpoint twice in the delay waveform")
    reads = [(edge - SETTLE_READ_NS) * 1e-9 for edge in (*DELAY_EDGES_NS, DELAY_END_NS)]
    result = {}
    for wire, column in zip(WIRES, (3, 5)):
        values = [row[column] for row in rows]
        first, second, last = (value_at(times, values, time) for time in reads)
        swing = abs(second - first)
        if not swing > 0 or abs(last - first) > SETTLE_SHARE * swing:
            raise DatasheetError(f"{wire} is not settled before the edges of the delay waveform")
        outputs = crossings(times, values, (first + second) / 2)
        result[wire] = {}
        for time, _ in edges:
            after = [(crossing, direction) for crossing, direction in outputs if crossing > time]
            if not after:
                raise DatasheetError(f"{wire} does not cross its midpoint after the input edge at {time * 1e9:.3f} ns")
            crossing, direction = after[0]
            result[wire]["rise" if direction > 0 else "fall"] = (crossing - time) * 1e12
        if sorted(result[wire]) != sorted(EDGES):
            raise DatasheetError(f"the delay waveform does not hold one rise and one fall of {wire}")
    return result


def toggle_deck(dut, bias, header, vcc, vdd, ghz):
    start, end = window(ghz)
    commands = [
        f"tran {taper_line.STEP_PS:g}p {START_NS + PERIODS / ghz:.6g}n 0 {taper_line.MAX_STEP_PS:g}p",
        f"wrdata {TOGGLE_TRACE} v(line_p) v(line_n)",
        f"meas tran supply avg i(vsense_vcc) from={start * 1e9:.6g}n to={end * 1e9:.6g}n",
    ]
    source = selector_wave(taper_study.square_wave(1.0, ghz))
    return bench(f"square wave of {ghz:g} GHz into {LOAD_PF:g} pF", dut, bias, header, vcc, vdd, source, commands)


def wire_toggles(rows, wire, levels, ghz):
    column = 2 * WIRES.index(wire) + 1
    low, high = thresholds(levels, wire)
    start, end = window(ghz)
    return transitions([row[0] for row in rows], [row[column] for row in rows], low, high, start, end)


def pulse_deck(dut, bias, header, vcc, vdd, ghz, wire):
    """One pulse on the inputs as wide as a half period at ghz, from the inputs settled with the
    wire high, so that the wire's first edge is its fall."""
    full = taper_line.RAMP_PS / 0.8 * 1e-3
    width = 0.5 / ghz
    read = f"{START_NS + width + full + PULSE_TAIL_NS:.4f}n"
    # ngspice's find fails at the very end of a run, so the run goes on a little past the last read
    end_ns = START_NS + width + full + PULSE_TAIL_NS + 0.05
    settled = 1 if wire == "LINE_P" else 0
    pulsed = 1 - settled
    source = (f"Vsel sel 0 PWL(0 {settled} {START_NS:g}n {settled} {START_NS + full:.6g}n {pulsed} "
              f"{START_NS + width:.6g}n {pulsed} {START_NS + width + full:.6g}n {settled})")
    node = f"v({wire.lower()})"
    commands = [
        f"tran {taper_line.STEP_PS:g}p {end_ns:.6g}n 0 {taper_line.MAX_STEP_PS:g}p",
        f"meas tran first find {node} at={START_NS:g}n",
        f"meas tran top max {node} from={START_NS:g}n to={read}",
        f"meas tran bottom min {node} from={START_NS:g}n to={read}",
        f"meas tran final find {node} at={read}",
    ]
    return bench(f"single pulse of {width * 1e3:.1f} ps into {LOAD_PF:g} pF, {wire} falling first", dut, bias, header,
                 vcc, vdd, source, commands)


def pulse_passes(values, low, high):
    """Whether the wire, from a settled level, crossed the far threshold and came back past the near one."""
    middle = (low + high) / 2
    if values["first"] <= low:
        return values["top"] >= high and values["final"] <= low
    if values["first"] >= high:
        return values["bottom"] <= low and values["final"] >= high
    raise DatasheetError(f"the wire sits at {values['first']:.3f} V before the pulse, "
                         f"{values['first'] - middle:+.3f} V from its midpoint, not settled")


def stress_toggle():
    """The selector wave and transient of the stress testbench's toggle state."""
    pair = stress.Input(("IN_P", "IN_N"), "0", "1")
    run, _ = stress.states([pair], STRESS_GHZ)
    state = next(item for item in run if item.name == "toggle")
    return f"Vsel sel 0 {state.selectors[0]}", state.analysis


def follower_deck(dut, bias, header, vcc, vdd):
    selector, analysis = stress_toggle()
    commands = [analysis]
    names = []
    for index, (name, *_rest) in enumerate(dut.npns):
        if name.startswith("qf"):
            for lead in ("ic", "ie"):
                commands.append(f"let {name}_{lead} = vecmax(abs(i(v.xdut.vstress_{lead}{index})))")
                names.append(f"{name}_{lead}")
    for name, *terminals in dut.thick:
        probes = dict(zip("dgsb", (probe(node, dut.ports) for node in terminals)))
        for pair in PAIRS:
            commands.append(f"let {name.lower()}_{pair} = vecmax(abs({probes[pair[0]]} - {probes[pair[1]]}))")
            names.append(f"{name.lower()}_{pair}")
    commands += [f"print {name}" for name in names]
    return bench(f"square wave of {STRESS_GHZ:g} GHz as in the stress testbench", dut, bias, header, vcc, vdd,
                 selector, commands), names


def follower_figures(output, names, dut):
    values = spice.parse(output, names)
    ratios = {}
    for name, icmax, *_nodes, found in dut.npns:
        if name.startswith("qf"):
            label = name.upper() if found.lower().lstrip("x") == name else f"{name.upper()} ({found})"
            ratios[label] = max(values[f"{name}_ic"], values[f"{name}_ie"]) / icmax
    thick = max((values[f"{name.lower()}_{pair}"] for name, *_rest in dut.thick for pair in PAIRS), default=None)
    return {"ratios": ratios, "thick_v": thick}


# taper

def taper_passes(netlist, header, vdd, ghz, folder):
    start, end = window(ghz)
    deck = taper_study.wave_deck(TAPER, netlist, header, vdd, ghz, f"square wave of {ghz:g} GHz into {LOAD_PF:g} pF",
                                 [f"wrdata {TOGGLE_TRACE} v(line)",
                                  f"meas tran supply avg i(vvdd) from={start * 1e9:.6g}n to={end * 1e9:.6g}n"])
    output = spice.run(deck, folder)
    rows = spice.read_table(os.path.join(folder, TOGGLE_TRACE), 2)
    count = taper_study.toggles([row[0] for row in rows], [row[1] for row in rows], vdd, ghz)
    return count == 2 * COUNTED, taper_study.supply_figures(output)


# jobs

def header_for(point, folder):
    corner, temp, vcc = point
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(spice.header_text(corner, temp, vcc, VDD[corner]))
    return path


def point_folder(folder, point):
    corner, temp, vcc = point
    return os.path.join(folder, f"{corner}_{temp:g}_{vcc:g}")


def search(passes):
    """Bisection of passes, which gives a verdict and the VCC or VDD current of its run."""
    currents = {}

    def verdict(ghz):
        passed, current = passes(ghz)
        currents[ghz] = current
        return passed

    passed, failed, trials = taper_study.bisect(verdict, *TOGGLE_BOUNDS_GHZ, steps=BISECTION_STEPS)
    return {"rate_ghz": passed, "failed_ghz": failed, "trials": trials, "supply_ma": currents[passed]}


def job(args):
    kind, key, dut, bias, point, folder = args
    _, _, vcc = point
    vdd = VDD[point[0]]
    wire = key[-1] if kind in ("toggle", "pulse") else None
    folder = os.path.join(folder, f"{kind}_{wire}" if wire else kind)
    header = header_for(point, folder)

    def levels(where):
        deck, expressions = levels_deck(dut, bias, header, vcc, vdd)
        return levels_figures(spice.run(deck, where), expressions)

    if kind == "levels":
        return args, levels(folder)
    if kind == "delay":
        output = spice.run(delay_deck(dut, bias, header, vcc, vdd), folder)
        rows = spice.read_table(os.path.join(folder, DELAY_TRACE), 6)
        return args, {"meas": delay_figures(output), "traced": trace_delays(rows, vcc)}
    if kind == "follower":
        deck, names = follower_deck(dut, bias, header, vcc, vdd)
        return args, follower_figures(spice.run(deck, folder), names, dut)
    if kind in ("toggle", "pulse"):
        settled = levels(os.path.join(folder, "levels"))
        low, high = thresholds(settled, wire)

        def passes(ghz):
            where = os.path.join(folder, f"{ghz:.4f}ghz")
            if kind == "toggle":
                output = spice.run(toggle_deck(dut, bias, header, vcc, vdd, ghz), where)
                rows = spice.read_table(os.path.join(where, TOGGLE_TRACE), 4)
                current = spice.parse(output, ("supply",))["supply"] * 1e3
                return wire_toggles(rows, wire, settled, ghz) == 2 * COUNTED, current
            output = spice.run(pulse_deck(dut, bias, header, vcc, vdd, ghz, wire), where)
            values = spice.parse(output, ("first", "top", "bottom", "final"))
            if not values["first"] >= high:
                raise DatasheetError(f"{wire} sits at {values['first']:.3f} V before its single pulse, below {high:.3f} V")
            return pulse_passes(values, low, high), None

        return args, search(passes)
    if kind == "taper":
        return args, search(lambda ghz: taper_passes(dut, header, vdd, ghz, os.path.join(folder, f"{ghz:.4f}ghz")))
    raise ValueError(f"no job {kind}")


def main_jobs(dut, bias, taper_netlist, folder):
    jobs = []
    for corner, point in SPEED_POINTS.items():
        jobs += [("toggle", ("toggle", corner, wire), dut, bias, point, point_folder(folder, point)) for wire in WIRES]
        jobs.append(("taper", ("taper", corner), taper_netlist, None, point, point_folder(folder, point)))
    jobs += [("pulse", ("pulse", wire), dut, bias, TYPICAL, point_folder(folder, TYPICAL)) for wire in WIRES]
    jobs += [("levels", ("levels", point), dut, bias, point, point_folder(folder, point)) for point in LEVEL_POINTS]
    jobs += [("delay", ("delay", corner), dut, bias, point, point_folder(folder, point)) for corner, point in SPEED_POINTS.items()]
    jobs += [("follower", ("follower", point), dut, bias, point, point_folder(folder, point)) for point in EXTREMES]
    return jobs


def comparison_jobs(duts, bias, folder):
    jobs = []
    for name, dut in duts.items():
        base = os.path.join(folder, variant_folder(name))
        for point in COMPARISON_POINTS:
            jobs += [("toggle", (name, "toggle", point, wire), dut, bias, point, point_folder(base, point)) for wire in WIRES]
            jobs.append(("delay", (name, "delay", point), dut, bias, point, point_folder(base, point)))
        jobs += [("levels", (name, "levels", point), dut, bias, point, point_folder(base, point)) for point in LEVEL_POINTS]
        jobs += [("follower", (name, "follower", point), dut, bias, point, point_folder(base, point)) for point in EXTREMES]
    return jobs


def variant_folder(name):
    return re.sub(r"\W+", "_", name).strip("_")


def collect(done):
    results = {"toggle": {}, "taper": {}, "pulse": {}, "levels": {}, "delay": {}, "follower": {}}
    comparison = {}
    for (kind, key, *_), value in done:
        if key[0] in results:
            kind, *rest = key
            if kind == "toggle":
                results["toggle"].setdefault(rest[0], {})[rest[1]] = value
            else:
                results[kind][rest[0]] = value
        else:
            name, kind, point, *wire = key
            found = comparison.setdefault(name, {"toggle": {}, "levels": {}, "delay": {}, "follower": {}})
            if wire:
                found["toggle"].setdefault(point, {})[wire[0]] = value
            else:
                found[kind][point] = value
    results["comparison"] = comparison
    return results


def measure(netlists, folder, workers=WORKERS):
    """Every figure of the buffer, the taper's toggle searches and the schematic comparison."""
    for cell, netlist in netlists.items():
        if not os.path.isfile(netlist):
            raise DatasheetError(f"no extracted netlist {netlist}; run make extract")
    folder = os.path.abspath(folder)
    schematic = cdl.subckt(CELL, cml_buffer.PORTS, DRAWN.circuit())
    dut = prepare(os.path.abspath(netlists[CELL]), schematic, os.path.join(folder, "extracted"))
    bias = os.path.abspath(netlists[BIAS])
    duts = {}
    for variant in VARIANTS:
        base = os.path.join(folder, "schematic", variant_folder(variant.name))
        os.makedirs(base, exist_ok=True)
        path = os.path.join(base, f"{CELL}.cdl")
        text = cdl.subckt(CELL, cml_buffer.PORTS, variant.circuit())
        with open(path, "w") as handle:
            handle.write(text)
        duts[variant.name] = prepare(path, text, os.path.join(base, "dut"))
    bias_schematic = os.path.abspath(os.path.join("views", "cdl", f"{BIAS}.cdl"))
    if not os.path.isfile(bias_schematic):
        raise DatasheetError(f"no schematic {bias_schematic}")
    jobs = main_jobs(dut, bias, os.path.abspath(netlists[TAPER]), os.path.join(folder, "extracted"))
    jobs += comparison_jobs(duts, bias_schematic, os.path.join(folder, "schematic"))
    return collect(taper_study.pool_map(job, jobs, min(workers, len(jobs))))


# lef

def lef_pins(path):
    """Outline, and the layer and rectangles of every pin, of a LEF macro."""
    size = None
    pins = {}
    pin = layer = None
    try:
        with open(path) as handle:
            for line in handle:
                words = line.replace(";", " ").split()
                if words[:1] == ["SIZE"]:
                    size = float(words[1]), float(words[3])
                elif words[:1] == ["PIN"]:
                    pin, layer = words[1], None
                    pins[pin] = []
                elif words[:1] == ["END"] and pin is not None and words[1:2] == [pin]:
                    pin = None
                elif words[:1] == ["LAYER"] and pin is not None:
                    layer = words[1]
                elif words[:1] == ["RECT"] and pin is not None:
                    try:
                        pins[pin].append((layer, tuple(float(word) for word in words[1:5])))
                    except ValueError:
                        raise DatasheetError(f"{path}: cannot read '{line.strip()}'") from None
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if size is None:
        raise DatasheetError(f"{path} has no SIZE")
    for name in ("IN_P", "IN_N"):
        if not pins.get(name):
            raise DatasheetError(f"{path} has no rectangle of pin {name}")
    return size, pins


# datasheet

USES = {
    "IN_P": "collector-level input, drives LINE_P",
    "IN_N": "collector-level input, drives LINE_N",
    "LINE_P": "line track, driven by the QFP followers",
    "LINE_N": "line track, driven by the QFN followers",
    "LINE": "line track, passes through",
    "VBIAS": "base of the tail source QT, from the bias reference",
    "VDD": "ntap1 of the tap section only",
    "VSS": "ground and substrate",
    "VCC": "supply of the pair, the loads and the followers",
}
DEVICE_GROUPS = (("QT", ("qt",)), ("QP", ("qp",)), ("QN", ("qn",)), ("QFP", "qfp"), ("QFN", "qfn"))


def group_members(levels, prefix):
    names = sorted({key[:-4] for key in levels if key.endswith("_vce")})
    if isinstance(prefix, tuple):
        return [name for name in names if name in prefix]
    return [name for name in names if name.startswith(prefix)]


def group_figures(levels, prefix):
    """The greatest collector to emitter voltage and the least collector to base voltage of a group."""
    members = group_members(levels, prefix)
    if not members:
        raise DatasheetError(f"no npn13G2 of group {prefix}")
    return max(levels[f"{name}_vce"] for name in members), min(levels[f"{name}_vcb"] for name in members)


def negative_margins(level_results):
    """(group, state) -> points where the group's least collector to base voltage is negative, and the least value."""
    found = {}
    for point, levels in level_results.items():
        for state in STATES:
            for group, prefix in DEVICE_GROUPS:
                _, vcb = group_figures(levels[state], prefix)
                if vcb < 0:
                    points, least = found.get((group, state), ([], 0.0))
                    found[(group, state)] = (points + [point], min(least, vcb))
    return found


COUNTS = {2: "two", 3: "three", 4: "four", 8: "eight"}


def spelled(count):
    return COUNTS.get(count, str(count))


def mv(value):
    return f"{value * 1e3:.1f}"


def state_name(state):
    return f"IN_P {state}"


def document(results, run, size, pins, areas):
    width, height = size
    area = width * height
    taper_size, _ = taper_study.lef_pins(os.path.join("views", "lef", f"{TAPER}.lef"))
    taper_area = taper_size[0] * taper_size[1]
    design = cml_buffer.DESIGN
    pulldowns = [item for item in pulldown_resistors() if item.a == WIRES[0]]
    lines = heading(CELL, "=")
    lines += paragraph(f"Generated by ``python -m bilt.study.cml_buffer`` (``make study``) from the extracted netlists of "
                       f"the buffer, of {BIAS} and of {TAPER} (``signoff extract``). Every figure below comes from run "
                       f"{run}, and the pull-down comparison is simulated on the schematics. The buffer has no MOS "
                       "device, so it is extracted with capacitance only, as signoff advises for such cells, and its "
                       "wiring carries no resistance in these figures.")
    lines += paragraph(f"{CELL} drives the line pair LINE_P and LINE_N from the collector-level inputs IN_P and IN_N. "
                       f"The npn13G2 pair QP and QN switches the tail current of QT, set by VBIAS over RT "
                       f"({design.tail:g} ohm), between the rppd loads RLP and RLN ({design.load:g} ohm) on VCC. Each "
                       f"collector drives {spelled(design.followers)} repeated emitter followers (Nx = 1, le = 0.9 um) onto the "
                       f"opposite wire, so LINE_P follows IN_P. Each wire is pulled down by {spelled(len(pulldowns))} rppd "
                       f"resistors of {pulldowns[0].ohms:g} ohm (w = {pulldowns[0].width:g} um) in parallel, "
                       f"{pulldown_ohms():.1f} ohm in all. RTC ({design.tail_collector:g} ohm) in the "
                       "tail's collector keeps QT under BVCEO at the high supply.")
    lines += heading("Ports")
    rows = [(port.name, port.direction, ", ".join(dict.fromkeys(layer for layer, _ in pins.get(port.name, []))),
             USES[port.name]) for port in cml_buffer.PORTS]
    lines += table(("port", "direction", "layer", "use"), rows) + [""]
    lines += paragraph(f"The outline is {width:.2f} um by {height:.2f} um, an area of {area:.1f} um2, as the SIZE of "
                       f"views/lef/{CELL}.lef gives it. The inputs are placed as follows (LEF coordinates, um).")
    rows = [(name, layer, f"{box[0]:.3f} to {box[2]:.3f}", f"{box[1]:.3f} to {box[3]:.3f}")
            for name in ("IN_P", "IN_N") for layer, box in pins[name]]
    lines += table(("pin", "layer", "x", "y"), rows) + [""]
    lines += heading("Supply")
    lines += paragraph("VCC is 2.5 V nominal, and the cell is held at VCC of 2.25, 2.5 and 2.75 V at -40, 25 and 125 C "
                       "at both corners. VBIAS comes from the bias reference of the column, which is placed in every "
                       f"testbench on its own supply. VDD serves the ntap1 of the tap section only. IN_P and IN_N are "
                       f"collector levels, VCC and VCC - {INPUT_SWING_V:g} V, complementary. IN_P high puts IN_P at VCC. "
                       f"Each wire carries {LOAD_PF:g} pF in every testbench.")
    lines += paragraph("The tt corner is at 25 C with VDD of 1.2 V. The ss corner has VDD of 1.08 V, and its resistor, "
                       "capacitor and hbt models are at their worst case (wcs). The operating points are given at tt, "
                       "25 C and 2.5 V and at the four extreme stress points of both corners (2.25 and 2.75 V at -40 "
                       "and 125 C). Delay and toggle rate are given at tt, 25 C, 2.5 V and at ss, 125 C, 2.25 V.")
    lines += levels_section(results["levels"])
    lines += swing_section(results["levels"])
    lines += delay_section(results["delay"])
    lines += toggle_section(results, area, taper_area)
    lines += follower_section(results["follower"])
    lines += comparison_section(results["comparison"], areas)
    lines += checks_section(results)
    return "\n".join(lines[:-1]) + "\n"


def levels_section(level_results):
    lines = heading("Operating points")
    lines += paragraph("Node voltages in V at the operating point in both input states. cp and cn are the collectors "
                       "of QN and QP, which drive the followers of LINE_P and LINE_N. The tail is the emitter node of "
                       "the pair, and the QT drop is the voltage over RT.")
    rows = []
    for point, levels in level_results.items():
        for state in STATES:
            found = levels[state]
            rows.append((where(point), state_name(state), *(f"{found[name]:.3f}" for name in
                                                            ("in_p", "in_n", "cp", "cn", "tail", "line_p", "line_n", "te"))))
    lines += table(("point", "state", "IN_P", "IN_N", "cp", "cn", "tail", "LINE_P", "LINE_N", "QT drop"), rows) + [""]
    lines += paragraph(f"Collector to emitter voltage and collector to base voltage of each npn13G2, in V. The collector "
                       "to base voltage is the margin from saturation, negative where the base-collector junction is "
                       "forward biased. QFP and QFN give the greatest collector to emitter voltage and the least "
                       f"margin of the eight followers of each wire. The limits are BVCEO of {BVCEO_V:g} V and "
                       f"{BVCBO_V:g} V collector to base.")
    rows = []
    for point, levels in level_results.items():
        for state in STATES:
            cells = []
            for _, prefix in DEVICE_GROUPS:
                vce, vcb = group_figures(levels[state], prefix)
                cells.append(f"{vce:.3f} / {vcb:.3f}")
            rows.append((where(point), state_name(state), *cells))
    lines += table(("point", "state", *(f"{group} Vce / Vcb" for group, _ in DEVICE_GROUPS)), rows) + [""]
    negative = negative_margins(level_results)
    count = len(level_results)
    if negative:
        parts = []
        for (group, state), (points, least) in sorted(negative.items()):
            other = negative.get((group, next(item for item in STATES if item != state)))
            if other is not None and other[0] == points and state != STATES[0]:
                continue
            at = "at every point" if len(points) == count else "at " + join([where(point) for point in points])
            states = "in both input states" if other is not None and other[0] == points else f"with {state_name(state)}"
            parts.append(f"{group} {states} {at} (down to {min(least, other[1]) if other else least:.3f} V)")
        lines += paragraph("The margin is negative, and the base-collector junction forward biased, for "
                           + join(parts) + ". The pair's on side has its base at VCC and its collector a swing below "
                           "it, as the CML level table implies, so it runs in soft saturation by about the swing.")
    else:
        lines += paragraph("The margin is positive for every device at every point.")
    vce = max(group_figures(levels[state], prefix)[0] for levels in level_results.values() for state in STATES
              for _, prefix in DEVICE_GROUPS)
    lines += paragraph(f"The greatest collector to emitter voltage at these points is {vce:.3f} V, against BVCEO of "
                       f"{BVCEO_V:g} V.")
    lines += paragraph("Supply currents in mA. The VCC current is the buffer's own, without the bias reference, and the "
                       "VBIAS current is the base current of QT.")
    rows = []
    for point, levels in level_results.items():
        for state in STATES:
            found = levels[state]
            rows.append((where(point), state_name(state), f"{found['i_vcc'] * 1e3:.3f}", f"{found['i_vbias'] * 1e6:.2f}",
                         f"{found['i_vdd'] * 1e9 + 0.0:.3f}"))
    lines += table(("point", "state", "VCC (mA)", "VBIAS (uA)", "VDD (nA)"), rows) + [""]
    return lines


def join(parts):
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def swing_section(level_results):
    design = cml_buffer.DESIGN
    lines = heading("Swing")
    lines += paragraph(f"The stated single-ended swing is {cml_buffer.SWING_MV:g} mV, within the {cml_buffer.SWING_MAX_MV:g} "
                       "mV of the CML level table. The measured swing of each wire is its settled level with IN_P high "
                       "less its level with IN_P low (the other way round for LINE_N). The hand figure is the tail "
                       f"current, the QT drop over the drawn RT ({drawn_ohms(design.resistor('RT')):.1f} ohm), times the "
                       f"drawn load ({drawn_ohms(design.resistor('RLP')):.1f} ohm), with the drop averaged over both "
                       f"states. Each swing must lie within {SWING_TOLERANCE * 100:g} % of the hand figure, or the "
                       "generator fails.")
    rows = []
    for point, levels in level_results.items():
        hand = hand_swing_v(mean_drop_v(levels))
        rows.append((where(point), f"{cml_buffer.SWING_MV:g}", mv(swing_v(levels, "LINE_P")), mv(swing_v(levels, "LINE_N")),
                     mv(hand)))
    lines += table(("point", "stated (mV)", "LINE_P (mV)", "LINE_N (mV)", "hand (mV)"), rows) + [""]
    return lines


def delay_section(delays):
    lines = heading("Delay")
    lines += paragraph(f"The delay runs from IN_P crossing its midpoint (VCC - {INPUT_SWING_V / 2:g} V) to the wire "
                       "crossing the midpoint of its own settled levels, read before each input edge. The inputs "
                       f"switch with {taper_line.RAMP_PS:g} ps (10-90 %) ramps at {DELAY_EDGES_NS[0]:g} and "
                       f"{DELAY_EDGES_NS[1]:g} ns, and rise and fall name the edge of the wire.")
    rows = [(corner, wire, edge, f"{delay['meas'][wire][edge]:.1f}") for corner, delay in delays.items()
            for wire in WIRES for edge in EDGES]
    lines += table(("corner", "wire", "edge", "delay (ps)"), rows) + [""]
    return lines


def toggle_section(results, area, taper_area):
    low, high = TOGGLE_BOUNDS_GHZ
    lines = heading("Toggle rate")
    lines += paragraph(f"The toggle rate is found as for the tapers (Datasheet of bilt_taper4, toggle rate): the highest "
                       f"frequency of the complementary square wave on IN_P and IN_N (edges of {taper_line.RAMP_PS:g} ps, "
                       f"10-90 %) at which the wire, with {LOAD_PF:g} pF, makes {spelled(2 * COUNTED)} full transitions in the "
                       f"last {spelled(COUNTED)} of {spelled(PERIODS)} periods, by bisection in {spelled(BISECTION_STEPS)} steps between {low:g} "
                       f"and {high:g} GHz. A full transition runs between {LOW_SHARE * 100:g} % and "
                       f"{HIGH_SHARE * 100:g} % of the wire's own settled swing at the same point. {TAPER} is searched in "
                       "the same run by the same bisection, with its thresholds at 10 % and 90 % of VDD. The current is "
                       "the mean VCC current of the buffer, or the mean VDD current of the taper, over the counted "
                       "periods at the rate in the table, for the buffer that of the slower wire.")
    rows = []
    for corner in SPEED_POINTS:
        toggling = results["toggle"][corner]
        slowest = least_rate(toggling)
        taper = results["taper"][corner]
        rows.append((corner, *(f"{toggling[wire]['rate_ghz']:.3f}" for wire in WIRES), f"{toggling[slowest]['supply_ma']:.2f}",
                     f"{taper['rate_ghz']:.3f}", f"{taper['supply_ma']:.2f}"))
    lines += table(("corner", "LINE_P (GHz)", "LINE_N (GHz)", "VCC (mA)", f"{TAPER} (GHz)", "VDD (mA)"), rows) + [""]
    lines += paragraph(f"The buffer's outline is {area:.1f} um2 and that of {TAPER} {taper_area:.1f} um2.")
    for corner in SPEED_POINTS:
        toggling = results["toggle"][corner]
        buffer_rate = toggling[least_rate(toggling)]["rate_ghz"]
        taper_rate = results["taper"][corner]["rate_ghz"]
        lines += paragraph(speed_verdict(corner, buffer_rate, area, taper_rate, taper_area))
    return lines


def speed_verdict(corner, buffer_rate, area, taper_rate, taper_area):
    densities = {CELL: buffer_rate / area * 1e3, TAPER: taper_rate / taper_area * 1e3}
    (fast, fast_rate), (slow, slow_rate) = faster((CELL, buffer_rate), (TAPER, taper_rate))
    (dense, dense_value), (sparse, sparse_value) = faster((CELL, densities[CELL]), (TAPER, densities[TAPER]))
    return (f"At {corner}, {fast} toggles faster, at {fast_rate:.3f} GHz against {slow_rate:.3f} GHz for {slow}, "
            f"{fast_rate / slow_rate:.2f} times the rate. Per area, {dense} gives {dense_value:.2f} GHz per 1000 um2 "
            f"against {sparse_value:.2f} for {sparse}, {dense_value / sparse_value:.2f} times as much.")


def follower_section(followers):
    lines = heading("Follower current")
    lines += paragraph(f"The peak collector or emitter current of the followers over ICMAX "
                       f"({stress.ICMAX_A * 1e3:g} mA x Nx x le / 0.9 um) while the inputs toggle at {STRESS_GHZ:g} GHz "
                       "with the edges of the stress testbench (one tenth of the period), at the four extreme points of "
                       "both corners. The table gives the follower with the greatest ratio.")
    rows = []
    for point, found in followers.items():
        name, ratio = worst_follower(found["ratios"])
        rows.append((where(point), name, f"{ratio:.3f}"))
    lines += table(("point", "follower", "peak / ICMAX"), rows) + [""]
    return lines


def variant_rates(found):
    return [found["toggle"][point][wire]["rate_ghz"] for point in COMPARISON_POINTS for wire in WIRES]


def comparison_section(comparison, areas):
    lines = heading("Pull-down variants (schematic)")
    lines += paragraph(f"The drawn rppd pull-downs are compared with an active pull-down of one {NMOS_MODEL} per wire "
                       f"(PCell {NMOS_PCELL}, w = {NMOS_WIDTH_UM:g} um, l = {NMOS_LENGTH_UM:g} um, {NMOS_FINGERS} "
                       f"fingers), whose bounding box of {areas['nmos']:.2f} um2 matches the {areas['rppd']:.2f} um2 of "
                       f"the rppd pull-downs of one wire that it replaces. The gate is either the opposite wire or the opposite "
                       "collector, which rises as the wire falls and carries the input swing above the wire. An npn13G2 "
                       "sink under the line would see up to 1.65 V collector to emitter at 2.75 V, above BVCEO, so none "
                       "is compared. The figures come from the schematics of the buffer and the bias reference, not "
                       "from extracted netlists, by the same testbenches as above.")
    rows = []
    for name, found in comparison.items():
        for point in COMPARISON_POINTS:
            rates = found["toggle"][point]
            delays = found["delay"][point]["meas"]
            slowest_edge = max(((wire, edge) for wire in WIRES for edge in EDGES), key=lambda item: delays[item[0]][item[1]])
            rows.append((name, where(point), *(f"{rates[wire]['rate_ghz']:.3f}" for wire in WIRES),
                         f"{delays[slowest_edge[0]][slowest_edge[1]]:.1f} ({slowest_edge[0]} {slowest_edge[1]})",
                         f"{rates[least_rate(rates)]['supply_ma']:.2f}"))
    lines += table(("pull-down", "point", "LINE_P (GHz)", "LINE_N (GHz)", "slowest delay (ps)", "VCC (mA)"), rows) + [""]
    lines += paragraph("At the extreme points, the swing of each wire, the peak follower current over ICMAX at "
                       f"{HIGH_VCC:g} V while toggling at {STRESS_GHZ:g} GHz, and the largest voltage between two "
                       f"terminals of a {NMOS_MODEL} over both operating points and the toggling run (limit "
                       f"{THICK_OXIDE_V:g} V).")
    rows = []
    for name, found in comparison.items():
        for point in EXTREMES:
            levels = found["levels"][point]
            follower = found["follower"][point]
            peak = f"{worst_follower(follower['ratios'])[1]:.3f}" if point[2] == HIGH_VCC else ""
            thick = thick_voltage(levels, follower)
            rows.append((name, where(point), mv(swing_v(levels, "LINE_P")), mv(swing_v(levels, "LINE_N")), peak,
                         "" if thick is None else f"{thick:.3f}"))
    lines += table(("pull-down", "point", "LINE_P (mV)", "LINE_N (mV)", "peak / ICMAX", "thick oxide (V)"), rows) + [""]
    rates = {name: variant_rates(found) for name, found in comparison.items()}
    best = winner(rates)
    lines += paragraph(variant_verdict(best, rates))
    broken = {name: limit_breaks(found) for name, found in comparison.items()}
    for name, phrases in broken.items():
        if phrases:
            lines += paragraph(f"With the {name} pull-down, " + join(phrases) + ".")
    if not any(broken.values()):
        lines += paragraph("No variant breaks a limit at the extreme points, and every one swings more than the stated "
                           f"{cml_buffer.SWING_MV:g} mV there.")
    if best == DRAWN.name:
        lines += paragraph("The cell therefore keeps its rppd pull-downs.")
    else:
        lines += paragraph(f"The {best} pull-down toggles faster than the drawn rppd pull-downs at equal area.")
    return lines


def thick_voltage(levels, follower):
    values = [value for state in STATES for key, value in levels[state].items() if "_thick_" in key]
    if follower["thick_v"] is not None:
        values.append(follower["thick_v"])
    return max(values) if values else None


def variant_verdict(best, rates):
    least = {name: min(values) for name, values in rates.items()}
    others = [name for name in rates if name != best]
    parts = [f"{least[best] / least[name]:.2f} times that of the {name} pull-down" for name in others]
    return (f"The {best} pull-down wins at equal area. Its least toggle rate over the three points and both wires is "
            f"{least[best]:.3f} GHz, " + join(parts) + f" ({', '.join(f'{least[name]:.3f} GHz' for name in others)}).")


def limit_breaks(found):
    """Phrases naming every extreme point where a variant breaks a limit or swings less than stated."""
    broken = []
    for point in EXTREMES:
        levels = found["levels"][point]
        follower = found["follower"][point]
        if point[2] == HIGH_VCC:
            name, ratio = worst_follower(follower["ratios"])
            if ratio > 1:
                broken.append(f"{name} peaks at {ratio:.2f} times ICMAX at {where(point)}")
        thick = thick_voltage(levels, follower)
        if thick is not None and thick > THICK_OXIDE_V:
            broken.append(f"the {NMOS_MODEL} sees {thick:.2f} V at {where(point)}")
        for state in STATES:
            vce = max(group_figures(levels[state], prefix)[0] for _, prefix in DEVICE_GROUPS)
            if vce > BVCEO_V:
                broken.append(f"an npn13G2 sees {vce:.2f} V collector to emitter with {state_name(state)} at {where(point)}")
        for wire in WIRES:
            swing = swing_v(levels, wire) * 1e3
            if swing < cml_buffer.SWING_MV:
                broken.append(f"{wire} swings {swing:.1f} mV at {where(point)}, less than the stated "
                              f"{cml_buffer.SWING_MV:g} mV")
    return broken


def checks_section(results):
    lines = heading("Checks")
    lines += paragraph("The figures that signoff does not simulate again are held against a second method at tt, and "
                       "the generator fails when one of them misses its tolerance. The swing is held at every operating "
                       "point, as the swing table shows.")
    typical = results["levels"][TYPICAL]
    delays = results["delay"]["tt"]
    rows = [(f"{wire} {edge} delay", f"{delays['meas'][wire][edge]:.2f} ps",
             f"{delays['traced'][wire][edge]:.2f} ps, waveform", f"{TRACE_TOLERANCE_PS:g} ps")
            for wire in WIRES for edge in EDGES]
    for state in STATES:
        found = typical[state]
        rows.append((f"VCC current, {state_name(state)}", f"{found['i_vcc'] * 1e3:.3f} mA",
                     f"{hand_supply_ma(found['te'], found['line_p'], found['line_n']):.3f} mA, static sum",
                     f"{SUPPLY_TOLERANCE * 100:g} %"))
    toggling = results["toggle"]["tt"]
    slowest = least_rate(toggling)
    rows.append(("VCC current, toggling", f"{toggling[slowest]['supply_ma']:.3f} mA",
                 f"{mean_hand_ma(typical):.3f} mA, static sum", f"{SUPPLY_TOLERANCE * 100:g} %"))
    rows += [(f"{wire} toggle rate", f"{toggling[wire]['rate_ghz']:.3f} GHz",
              f"{results['pulse'][wire]['rate_ghz']:.3f} GHz, single pulse", f"{TOGGLE_TOLERANCE * 100:g} %")
             for wire in WIRES]
    lines += table(("figure", "measured", "second method", "tolerance"), rows) + [""]
    lines += paragraph("The waveform delays are read in Python from the waveform that the delay run writes, and each "
                       "edge is named by the direction in which the wire crosses its midpoint after each input edge, "
                       "where .meas pairs the edges by the buffer's function, so a swapped edge fails. The static sum is "
                       "the tail current (the QT drop over the drawn RT) and each wire's level over its drawn "
                       f"pull-down ({pulldown_ohms():.1f} ohm). While toggling, each wire is taken at the mean of its "
                       "two settled levels. The single pulse is the shortest pulse on the inputs, from the inputs settled "
                       "with the wire high, after which the wire falls past the far threshold and comes back past the "
                       "near one. It is found by the same bisection over the rate 1 / (2 x width). The pulse starts "
                       "with the fall because the pull-down sets the slower edge.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bilt.study.cml_buffer", description=__doc__.splitlines()[0])
    parser.add_argument("--netlists", default=os.path.join("build", "extracted"), help="folder of CELL.spice")
    parser.add_argument("--lef", default=os.path.join("views", "lef", f"{CELL}.lef"))
    parser.add_argument("--doc", default=os.path.join("doc", "datasheets", f"{CELL}.rst"))
    parser.add_argument("--run", help="run name (default: the commit and the date)")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"runs at a time (default {WORKERS})")
    args = parser.parse_args(argv)
    run = args.run or runs.run_name()
    folder = os.path.join("build", "study", run, "cml_buffer")
    netlists = {cell: os.path.join(args.netlists, f"{cell}.spice") for cell in (CELL, BIAS, TAPER)}
    try:
        size, pins = lef_pins(args.lef)
        results = measure(netlists, folder, args.workers)
        areas = drawn_areas()
        failed = checks(results)
        text = None if failed else document(results, run, size, pins, areas)
    except (DatasheetError, spice.SpiceError, OSError) as error:
        print(f"bilt.study.cml_buffer: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for line in failed:
        print(f"bilt.study.cml_buffer: {line}", file=sys.stderr)
    if failed:
        return 1
    os.makedirs(os.path.dirname(args.doc), exist_ok=True)
    with open(args.doc, "w") as handle:
        handle.write(text)
    print(f"wrote {args.doc} from run {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
