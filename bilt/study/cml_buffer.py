"""Datasheet of bilt_cml_buffer from its extracted netlist: python -m bilt.study.cml_buffer.

VBIAS comes from the extracted bias reference in every testbench. The toggle rate and VDD current
of bilt_taper4, against which the buffer is set, are read from the taper study of the same run
(build/study/RUN/taper/toggles.json), which must have run first. Every ngspice run has its own
folder under build/study/RUN/cml_buffer, and the runs share a pool no larger than the core count.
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
# the four extremes of the slow corner
EXTREMES = tuple(("ss", temp, vcc) for temp in (-40.0, 125.0) for vcc in (2.25, 2.75))
LEVEL_POINTS = (TYPICAL, *EXTREMES)
# the delay and toggle points are the taper's corners, so the two cells meet at the same points
SPEED_POINTS = {corner: (corner, temp, vcc) for corner, (temp, vcc, _) in taper_study.CORNERS.items()}
# rows of signoff that hold the buffer at all 18 points, by bench
ROWS = {"cml_line": ("cml_swing", "cml_swing_max"),
        "cml_stress": ("cml_vce", "cml_vcb", "cml_veb", "cml_icmax")}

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


NMOS_MODEL = "sg13_hv_nmos"


def pulldown_resistors():
    return [item for item in cml_buffer.DESIGN.resistors() if item.a in WIRES and item.b == "VSS"]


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
    """Bisection of passes, which gives a verdict and the VCC current of its run."""
    return taper_study.search(passes, *TOGGLE_BOUNDS_GHZ, steps=BISECTION_STEPS)


def wire_searches(run_at):
    """The search of each wire over one set of runs: run_at(ghz) gives each wire's verdict and the
    current of one run, which serves both wires wherever their searches meet the same frequency."""
    done = {}

    def verdicts(ghz):
        if ghz not in done:
            done[ghz] = run_at(ghz)
        return done[ghz]

    return {wire: search(lambda ghz, wire=wire: (verdicts(ghz)[0][wire], verdicts(ghz)[1])) for wire in WIRES}


def job(args):
    """One run or one search. toggle and pulse take the operating point levels of their point
    from a levels job (settled), which they need for each wire's thresholds."""
    kind, key, dut, bias, point, folder, settled = args
    _, _, vcc = point
    vdd = VDD[point[0]]
    wire = key[-1] if kind == "pulse" else None
    folder = os.path.join(folder, f"{kind}_{wire}" if wire else kind)
    header = header_for(point, folder)
    if kind == "levels":
        deck, expressions = levels_deck(dut, bias, header, vcc, vdd)
        return args, levels_figures(spice.run(deck, folder), expressions)
    if kind == "delay":
        output = spice.run(delay_deck(dut, bias, header, vcc, vdd), folder)
        rows = spice.read_table(os.path.join(folder, DELAY_TRACE), 6)
        return args, {"meas": delay_figures(output), "traced": trace_delays(rows, vcc)}
    if kind == "follower":
        deck, names = follower_deck(dut, bias, header, vcc, vdd)
        return args, follower_figures(spice.run(deck, folder), names, dut)
    if kind == "toggle":

        def run_at(ghz):
            where = os.path.join(folder, f"{ghz:.4f}ghz")
            output = spice.run(toggle_deck(dut, bias, header, vcc, vdd, ghz), where)
            rows = spice.read_table(os.path.join(where, TOGGLE_TRACE), 4)
            current = spice.parse(output, ("supply",))["supply"] * 1e3
            return {name: wire_toggles(rows, name, settled, ghz) == 2 * COUNTED for name in WIRES}, current

        return args, wire_searches(run_at)
    if kind == "pulse":
        low, high = thresholds(settled, wire)

        def passes(ghz):
            where = os.path.join(folder, f"{ghz:.4f}ghz")
            output = spice.run(pulse_deck(dut, bias, header, vcc, vdd, ghz, wire), where)
            values = spice.parse(output, ("first", "top", "bottom", "final"))
            if not values["first"] >= high:
                raise DatasheetError(f"{wire} sits at {values['first']:.3f} V before its single pulse, below {high:.3f} V")
            return pulse_passes(values, low, high), None

        return args, search(passes)
    raise ValueError(f"no job {kind}")


@dataclass(frozen=True)
class Plan:
    """The runs of one buffer netlist, each field naming the points of one kind. A search takes its
    thresholds from the levels of its point, so its points must be among the levels points."""
    dut: Dut
    bias: str
    folder: str
    levels: tuple
    toggles: tuple = ()
    pulses: tuple = ()
    delays: tuple = ()
    followers: tuple = ()


def plan_jobs(name, plan, settled):
    """The jobs of a plan after its levels, the searches first because each is eight runs in turn."""
    jobs = []
    for kind in ("toggle", "pulse", "delay", "follower"):
        for point in getattr(plan, f"{kind}s"):
            found = None
            if kind in ("toggle", "pulse"):
                if point not in settled:
                    raise DatasheetError(f"no levels at {where(point)} for the {kind} search of {name}")
                found = settled[point]
            wires = WIRES if kind == "pulse" else (None,)
            jobs += [(kind, (name, kind, point, wire), plan.dut, plan.bias, point, point_folder(plan.folder, point), found)
                     for wire in wires]
    return jobs


def run_plans(plans, workers):
    """results[name][kind][point] of every plan, with results[name]["pulse"][point][wire]. The levels
    run first, and every later job takes the levels of its point from them."""
    levels_jobs = [("levels", (name, "levels", point, None), plan.dut, plan.bias, point, point_folder(plan.folder, point), None)
                   for name, plan in plans.items() for point in plan.levels]
    results = {name: {"levels": {}, "toggle": {}, "pulse": {}, "delay": {}, "follower": {}} for name in plans}
    for (_, (name, _, point, _), *_), value in taper_study.pool_map(job, levels_jobs, max(1, min(workers, len(levels_jobs)))):
        results[name]["levels"][point] = value
    jobs = []
    for name, plan in plans.items():
        jobs += plan_jobs(name, plan, results[name]["levels"])
    for (kind, (name, _, point, wire), *_), value in taper_study.pool_map(job, jobs, max(1, min(workers, len(jobs)))):
        if kind == "pulse":
            results[name]["pulse"].setdefault(point, {})[wire] = value
        else:
            results[name][kind][point] = value
    return results


def cores():
    return taper_study.cores()


def measure(netlists, folder, workers=None):
    """Every figure of the buffer: levels and followers by point, toggle searches and delays by
    corner, and the single pulse searches by wire."""
    for cell, netlist in netlists.items():
        if not os.path.isfile(netlist):
            raise DatasheetError(f"no extracted netlist {netlist}; run make extract")
    folder = os.path.abspath(folder)
    schematic = cdl.subckt(CELL, cml_buffer.PORTS, cml_buffer.circuit(cml_buffer.DESIGN))
    dut = prepare(os.path.abspath(netlists[CELL]), schematic, os.path.join(folder, "dut"))
    speed = tuple(SPEED_POINTS.values())
    plan = Plan(dut, os.path.abspath(netlists[BIAS]), folder, LEVEL_POINTS, toggles=speed, pulses=(TYPICAL,),
                delays=speed, followers=EXTREMES)
    found = run_plans({CELL: plan}, min(workers or cores(), cores()))[CELL]
    return {
        "levels": found["levels"],
        "toggle": {corner: found["toggle"][point] for corner, point in SPEED_POINTS.items()},
        "delay": {corner: found["delay"][point] for corner, point in SPEED_POINTS.items()},
        "pulse": found["pulse"][TYPICAL],
        "follower": found["follower"],
    }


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


def document(results, run, size, pins):
    width, height = size
    area = width * height
    taper_size, _ = taper_study.lef_pins(os.path.join("views", "lef", f"{TAPER}.lef"))
    taper_area = taper_size[0] * taper_size[1]
    design = cml_buffer.DESIGN
    pulldowns = [item for item in pulldown_resistors() if item.a == WIRES[0]]
    lines = heading(CELL, "=")
    lines += paragraph(f"Generated by ``python -m bilt.study.cml_buffer`` (``make study``) from the extracted netlists of "
                       f"the buffer and of {BIAS} (``signoff extract``). Every figure below comes from run {run}, and "
                       f"those of {TAPER} come from its datasheet of the same run. The buffer has no MOS device, so it "
                       "is extracted with capacitance only, as signoff advises for such cells, and its wiring carries no "
                       "resistance in these figures.")
    lines += paragraph(f"{CELL} drives the line pair LINE_P and LINE_N from the collector-level inputs IN_P and IN_N. "
                       f"The npn13G2 pair QP and QN switches the tail current of QT, set by VBIAS over RT "
                       f"({design.tail:g} ohm), between the rppd loads RLP and RLN ({design.load:g} ohm) on VCC. Each "
                       f"collector drives {spelled(design.followers)} repeated emitter followers (Nx = 1, le = 0.9 um) onto the "
                       f"opposite wire, so LINE_P follows IN_P. Each wire is pulled down by {spelled(len(pulldowns))} rppd "
                       f"resistors of {pulldowns[0].ohms:g} ohm (w = {pulldowns[0].width:g} um) in parallel, "
                       f"{pulldown_ohms():.1f} ohm in all. RTC ({design.tail_collector:g} ohm) in the "
                       "tail's collector keeps QT under BVCEO at the high supply. The rppd pull-downs toggle faster than "
                       f"{NMOS_MODEL} pull-downs of the same area (Pull-down variants of {CELL}, result).")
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
    lines += paragraph("VCC is 2.5 V nominal, and 2.25 V at the slow corner. VBIAS comes from the bias reference of the column, which is placed in every "
                       f"testbench on its own supply. VDD serves the ntap1 of the tap section only. IN_P and IN_N are "
                       f"collector levels, VCC and VCC - {INPUT_SWING_V:g} V, complementary. IN_P high puts IN_P at VCC. "
                       f"Each wire carries {LOAD_PF:g} pF in every testbench.")
    lines += paragraph("The tt corner is at 25 C with VDD of 1.2 V. The ss corner has VDD of 1.08 V, and its resistor, "
                       "capacitor and hbt models are at their worst case (wcs). The operating points are given at five "
                       "points, tt at 25 C and 2.5 V, and ss at 2.25 and 2.75 V at -40 and 125 C. Delay and toggle rate "
                       "are given at tt, 25 C, 2.5 V and at ss, 125 C, 2.25 V, and the follower current at the four "
                       "points of the slow corner. Signoff holds the cell at all 18 points, both corners at VCC of 2.25, 2.5 and "
                       f"2.75 V and at -40, 25 and 125 C, in the rows {join(ROWS['cml_line'])} (bench cml_line) and "
                       f"{join(ROWS['cml_stress'])} (bench cml_stress).")
    lines += levels_section(results["levels"])
    lines += swing_section(results["levels"])
    lines += delay_section(results["delay"])
    lines += toggle_section(results, area, taper_area)
    lines += follower_section(results["follower"])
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
    taper_low, taper_high = taper_study.TOGGLE_BOUNDS_GHZ
    lines = heading("Toggle rate")
    lines += paragraph(f"The toggle rate is found as for the tapers (Datasheet of bilt_taper4, toggle rate): the highest "
                       f"frequency of the complementary square wave on IN_P and IN_N (edges of {taper_line.RAMP_PS:g} ps, "
                       f"10-90 %) at which the wire, with {LOAD_PF:g} pF, makes {spelled(2 * COUNTED)} full transitions in the "
                       f"last {spelled(COUNTED)} of {spelled(PERIODS)} periods, by bisection in {spelled(BISECTION_STEPS)} steps between {low:g} "
                       f"and {high:g} GHz. A full transition runs between {LOW_SHARE * 100:g} % and "
                       f"{HIGH_SHARE * 100:g} % of the wire's own settled swing at the same point. The rate of {TAPER} "
                       f"and its current are those of its datasheet of the same run (Datasheet of {TAPER}, toggle "
                       f"rate), from the same bisection between {taper_low:g} and {taper_high:g} GHz with its thresholds "
                       "at 10 % and 90 % of VDD. The current is the mean VCC current of the buffer, or the mean VDD "
                       "current of the taper, over the counted periods at the rate in the table, for the buffer that "
                       "of the slower wire.")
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
                       "the slow corner. The table gives the follower with the greatest ratio.")
    rows = []
    for point, found in followers.items():
        name, ratio = worst_follower(found["ratios"])
        rows.append((where(point), name, f"{ratio:.3f}"))
    lines += table(("point", "follower", "peak / ICMAX"), rows) + [""]
    return lines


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
    parser.add_argument("--workers", type=int, help="runs at a time (default: the core count)")
    parser.add_argument("--toggles", help=f"toggle figures of the taper study (default build/study/RUN/taper/{taper_study.TOGGLES})")
    args = parser.parse_args(argv)
    run = args.run or runs.run_name()
    folder = os.path.join("build", "study", run, "cml_buffer")
    netlists = {cell: os.path.join(args.netlists, f"{cell}.spice") for cell in (CELL, BIAS)}
    try:
        size, pins = lef_pins(args.lef)
        taper = taper_study.read_toggles(args.toggles or taper_study.toggles_path(run), run, TAPER)
        results = measure(netlists, folder, args.workers)
        results["taper"] = taper
        failed = checks(results)
        text = None if failed else document(results, run, size, pins)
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
