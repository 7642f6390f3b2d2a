"""Swing of the CML line buffer into 2 pF: python -m bilt.benches.cml_line [--netlist F] [--corner tt ...].

bilt_cml_buffer runs with VBIAS from bilt_bias_reference, both taken from the same netlists. VCC
ramps from 0 in SUPPLY_RAMP_US, so the reference starts by itself, and the pair then toggles
between collector levels, each hold long enough for both wires to settle.
"""

import argparse
import os
import sys

from bilt import spice
from bilt.benches import stress, taper_line
from bilt.slices import bias_reference, cml_buffer
from bilt.study import off_ratio

CELL = "bilt_cml_buffer"
BIAS = "bilt_bias_reference"
RAMP_PS = taper_line.RAMP_PS
LOAD_PF = 2.0
# collector swing of IN_P and IN_N under VCC, the levels of the buffer's STRESS inputs
INPUT_SWING_V = 0.3

SUPPLY_RAMP_US = 1.0
# the reference settles within 3 us of the start of the ramp at every corner
FIRST_EDGE_US = 5.0
EDGES = 3
HOLD_NS = 5.0
LARGEST_STEP_NS = 2.0
PRINT_STEP_PS = 10.0
# the selector has a corner every CORNER_PS from one hold before the first edge. ngspice cuts its
# step and drops to first order at every corner, which keeps the trapezoidal rule from ringing on
# the wires. Without the corners the largest step left the swing at tt 3 mV low.
CORNER_PS = 20.0

# a wire has settled when it moves by at most QUIET_MV over the last QUIET_NS of a hold, and the
# two holds at one level agree within REPEAT_MV
QUIET_NS = 1.0
QUIET_MV = 1.0
REPEAT_MV = 2.0

# the hand figure leaves out the followers' base current in the load and the pair's alpha; 25 %
# still fails a swing that is doubled or halved
HAND_TOLERANCE = 0.25

# wires and the input that each follows
WIRES = {"p": "IN_P", "n": "IN_N"}
FIGURES = ("swing_mv", "swing_max_mv", "swing_hand_mv", "line_p_rise_delay_ps", "line_p_fall_delay_ps",
           "line_n_rise_delay_ps", "line_n_fall_delay_ps")

# the receiver on each wire is placed here once bilt_cml_receiver exists, as the row cml_swing
# asks for one receiver beside the 2 pF
RECEIVER = ()


class BenchError(RuntimeError):
    pass


# netlists

def netlists_from(given):
    """The files that hold both cells: the one given or $SIGNOFF_NETLIST, else the two extracted netlists."""
    given = given or os.environ.get("SIGNOFF_NETLIST")
    if given:
        return [given]
    return [os.path.join("build", "extracted", f"{name}.spice") for name in (CELL, BIAS)]


def read_cells(paths):
    """Ports of the buffer and the reference, by cell, each in the order of its netlist. The buffer
    must have the net te, where the hand figure reads the tail's emitter drop."""
    found = {}
    for path in paths:
        lines = stress.logical_lines(stress.read_text(path), path)
        cells, _ = stress.definitions(lines, path)
        for name in (CELL, BIAS):
            if name in cells and name not in found:
                found[name] = cells[name]
    for name, ports in ((CELL, cml_buffer.PORTS), (BIAS, bias_reference.PORTS)):
        if name not in found:
            raise BenchError(f"no subcircuit {name} in {' or '.join(paths)}")
        given = [port.upper() for port in found[name].ports]
        expected = [port.name for port in ports]
        missing = [port for port in expected if port not in given]
        if missing:
            raise BenchError(f"{name} has no port {', '.join(missing)}")
        extra = [port for port in found[name].ports if port.upper() not in expected]
        if extra:
            raise BenchError(f"{name} has the port {', '.join(extra)}, which the testbench does not drive")
    nets = {word.lower() for line in found[CELL].body if not line.startswith("*") for word in line.split()[1:]}
    if "te" not in nets:
        raise BenchError(f"{CELL} has no net te, from which the hand figure reads the tail current")
    return {name: list(found[name].ports) for name in (CELL, BIAS)}


# deck

def edge_times():
    """Start of every input edge, in seconds."""
    return [FIRST_EDGE_US * 1e-6 + index * HOLD_NS * 1e-9 for index in range(EDGES)]


def hold_ends():
    """End of every hold, the first one before the first edge."""
    return edge_times() + [edge_times()[-1] + HOLD_NS * 1e-9]


def selector(time, full):
    """Selector level at time: 0 while IN_P is low, 1 while it is high, a straight ramp on every edge."""
    level = 0.0
    for index, start in enumerate(edge_times()):
        target = float(index % 2 == 0)
        share = min(max((time - start) / full, 0.0), 1.0)
        if share > 0:
            level += (target - level) * share
    return level


def selector_source():
    full = RAMP_PS / 0.8 * 1e-12
    start, stop = edge_times()[0] - HOLD_NS * 1e-9, hold_ends()[-1]
    count = round((stop - start) / (CORNER_PS * 1e-12))
    times = {start + index * (stop - start) / count for index in range(count + 1)}
    times |= {edge for edge in edge_times()} | {edge + full for edge in edge_times()}
    corners = [(0.0, 0.0)] + [(time, selector(time, full)) for time in sorted(times)]
    return "Vselect select 0 PWL(" + " ".join(f"{time * 1e9:.4f}n {level:.6g}" for time, level in corners) + ")"


def bias_instance(ports):
    """The buffer's fixture line of the reference, with its nets in the order of the netlist's ports."""
    [line] = cml_buffer.fixture_bias()
    words = line.split()
    nets = dict(zip((port.name for port in bias_reference.PORTS), words[1:-1]))
    return " ".join([words[0], *(nets[port.upper()] for port in ports), words[-1]])


def measurements():
    """Lines of the control block after the transient, and the names that they print."""
    lines, names = [], []
    ends = hold_ends()
    for wire in WIRES:
        for hold, end in enumerate(ends):
            quiet = end - QUIET_NS * 1e-9
            lines += [
                f"meas tran level_{wire}{hold} find v(line_{wire}) at={end:.9g}",
                f"meas tran top_{wire}{hold} max v(line_{wire}) from={quiet:.9g} to={end:.9g}",
                f"meas tran bottom_{wire}{hold} min v(line_{wire}) from={quiet:.9g} to={end:.9g}",
            ]
            names += [f"level_{wire}{hold}", f"top_{wire}{hold}", f"bottom_{wire}{hold}"]
    for hold in (0, 1):
        lines.append(f"meas tran tail{hold} find v(xdut.te) at={ends[hold]:.9g}")
        names.append(f"tail{hold}")
    lines += [f"meas tran vcc_level find v(vcc) at={ends[0]:.9g}", f"let in_mid = vcc_level - {INPUT_SWING_V / 2:g}"]
    for wire, source in WIRES.items():
        for edge, start in enumerate(edge_times(), start=1):
            lines += [
                f"let mid_{wire}{edge} = (level_{wire}{edge - 1} + level_{wire}{edge}) / 2",
                f"meas tran delay_{wire}{edge} trig v({source.lower()}) val=$&in_mid cross=1 td={start:.9g} "
                f"targ v(line_{wire}) val=$&mid_{wire}{edge} cross=1 td={start:.9g}",
            ]
            names.append(f"delay_{wire}{edge}")
    return lines, names


def deck(ports, netlists, header):
    low = INPUT_SWING_V
    lines = [
        f"* {CELL} into {LOAD_PF:g} pF with VBIAS from {BIAS}",
        f".include {header}",
        *(f".include {netlist}" for netlist in netlists),
        f"Vvcc VCC 0 PWL(0 0 {SUPPLY_RAMP_US:g}u {{vcc}})",
        "Vvdd VDD 0 {vdd}",
        "Vvss VSS 0 0",
        "Vline LINE VSS 0",
        selector_source(),
        f"Bin_p IN_P 0 V = max(0, v(VCC) - {low:g} * (1 - v(select)))",
        f"Bin_n IN_N 0 V = max(0, v(VCC) - {low:g} * v(select))",
        bias_instance(ports[BIAS]),
        f"Xdut {' '.join(port.upper() for port in ports[CELL])} {CELL}",
        f"Cline_p LINE_P VSS {LOAD_PF:g}p",
        f"Cline_n LINE_N VSS {LOAD_PF:g}p",
        *RECEIVER,
        ".control",
        "set num_threads=1",
        f"tran {PRINT_STEP_PS:g}p {hold_ends()[-1]:.9g} 0 {LARGEST_STEP_NS:g}n",
    ]
    measured, names = measurements()
    lines += measured + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# figures

def hand_swing_mv(drops, design=cml_buffer.DESIGN):
    """Tail current, the mean emitter drop of QT over RT, times the load resistor, in mV."""
    tail_a = sum(drops) / len(drops) / design.resistor("RT").ohms
    return tail_a * design.load * 1e3


def hand_check(swing_mv, hand_mv, tolerance=HAND_TOLERANCE):
    """Lines naming a swing that lies more than tolerance from the tail current times the load."""
    ratio = off_ratio(swing_mv, hand_mv, tolerance)
    if ratio is None:
        return []
    return [f"hand: the swing is {swing_mv:.1f} mV, {ratio:.3f} times the tail current times the load ({hand_mv:.1f} mV)"]


def figures(values, design=cml_buffer.DESIGN):
    """Least and greatest settled swing of the two wires in mV, the hand swing, and the delay of each
    wire's edges in ps, the larger of the two edges of one kind."""
    result, swings = {}, {}
    for wire, source in WIRES.items():
        name = f"LINE_{wire.upper()}"
        levels = [values[f"level_{wire}{hold}"] for hold in range(EDGES + 1)]
        for hold, level in enumerate(levels):
            # the level joins the window, because ngspice reads 0 V for the max and min of a window
            # that holds no time point
            top, bottom = max(values[f"top_{wire}{hold}"], level), min(values[f"bottom_{wire}{hold}"], level)
            moved = (top - bottom) * 1e3
            if moved > QUIET_MV:
                raise BenchError(f"{name} moves by {moved:.2f} mV over the last {QUIET_NS:g} ns of hold {hold}, not settled")
        # IN_P rises on the first edge, so it is high in the odd holds
        high, low = (levels[1::2], levels[0::2]) if wire == "p" else (levels[0::2], levels[1::2])
        if min(high) <= max(low):
            raise BenchError(f"{name} does not follow {source}: it settles at {', '.join(f'{level:.4f}' for level in high)} V "
                             f"with {source} high and at {', '.join(f'{level:.4f}' for level in low)} V with it low")
        for group, state in ((high, "high"), (low, "low")):
            apart = (max(group) - min(group)) * 1e3
            if apart > REPEAT_MV:
                raise BenchError(f"the {state} levels of {name} lie {apart:.2f} mV apart, not settled")
        swings[wire] = (min(high) - max(low)) * 1e3
        for edge in range(1, EDGES + 1):
            kind = "rise" if levels[edge] > levels[edge - 1] else "fall"
            delay = values[f"delay_{wire}{edge}"] * 1e12
            if delay <= 0:
                raise BenchError(f"{name} crossed its midpoint {-delay:.1f} ps before {source}")
            key = f"line_{wire}_{kind}_delay_ps"
            result[key] = max(result.get(key, delay), delay)
    result["swing_mv"] = min(swings.values())
    result["swing_max_mv"] = max(swings.values())
    result["swing_hand_mv"] = hand_swing_mv([values["tail0"], values["tail1"]], design)
    return result


def measure(netlists, header, folder):
    ports = read_cells(netlists)
    text, names = deck(ports, [os.path.abspath(path) for path in netlists], os.path.abspath(header))
    return figures(spice.parse(spice.run(text, folder), names))



def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bilt.benches.cml_line", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", help="one netlist with both cells (default $SIGNOFF_NETLIST, else build/extracted)")
    spice.corner_options(parser)
    parser.add_argument("--dir", help="default $SIGNOFF_DIR, else build/cml_line")
    args = parser.parse_args(argv)
    try:
        folder, header = spice.bench_folder(args, os.path.join("build", "cml_line"))
        result = measure(netlists_from(args.netlist), header, folder)
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"bilt.benches.cml_line: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
