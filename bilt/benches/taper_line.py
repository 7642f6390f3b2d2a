"""Line delay of the CMOS tapers into 2 pF: python -m bilt.benches.taper_line [--netlist F] [--shorted] [--corner tt ...].

IN is driven by a straight ramp of RAMP_PS from 10 % to 90 % of VDD, LINE carries LOAD_PF, and
the delay runs from IN crossing VDD/2 to LINE crossing VDD/2. Rise and fall name the edge of
LINE. With --shorted every resistor between two VDD nodes or two VSS nodes of the extracted
netlist is set to SHORT_OHMS, which gives the delay that the supply wiring adds to.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor

from bilt import spice

CELLS = ("bilt_taper3", "bilt_taper4")
RAMP_PS = 50.0
LOAD_PF = 2.0
EDGES_NS = (1.0, 4.0)
END_NS = 7.0
STEP_PS = 5.0
# the largest step stays under the print step: with the two equal, a run of the test chains
# ended at its stop time on a step too small to take
MAX_STEP_PS = 4.0
SHORT_OHMS = 1e-3
SUPPLIES = ("VDD", "VSS")
# ports of a taper that the bench drives or loads; the others are tied to ground
DRIVEN = {"IN": "in", "LINE": "line", "VDD": "vdd", "VSS": "0"}
# waveform of IN and LINE that every run leaves in its folder, as time and value pairs
TRACE = "line.txt"
# LINE must reach this share of the swing before each input edge, or the run has not settled
SETTLED = 0.9


class BenchError(RuntimeError):
    pass


def net_of(node):
    """Net of an extracted node: Magic names the pieces of net N as N__*."""
    return node.split("__")[0]


def shorted(text, nets=SUPPLIES, ohms=SHORT_OHMS):
    """The netlist with every resistor between two nodes of one of nets set to ohms, and the count."""
    lines = []
    count = 0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][:1].upper() == "R":
            first, second = net_of(words[1]), net_of(words[2])
            if first == second and first in nets:
                words[3] = f"{ohms:g}"
                line = " ".join(words)
                count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    ports = match.group(1).split()
    missing = [port for port in DRIVEN if port not in ports]
    if missing:
        raise BenchError(f"{cell} has no port {', '.join(missing)}")
    return ports


def header_vdd(header):
    """VDD of the corner, from the header's .param vdd line."""
    try:
        with open(header) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"header {header}: {error.strerror}") from None
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise BenchError(f"header {header} sets no .param vdd")
    return float(match.group(1))


def input_source(vdd, edges_ns=EDGES_NS, ramp_ps=RAMP_PS):
    """PWL of IN: a rise at the first edge and a fall at the second, each 0 to 100 % in ramp_ps / 0.8."""
    full = ramp_ps / 0.8 * 1e-3
    rise, fall = edges_ns
    return f"Vin in 0 PWL(0 0 {rise}n 0 {rise + full:.6g}n {vdd:g} {fall}n {vdd:g} {fall + full:.6g}n 0)"


def instance(cell, ports):
    return f"Xdut {' '.join(DRIVEN.get(port, '0') for port in ports)} {cell}"


def opening(title, cell, ports, netlist, header, vdd, source, end_ns, load_pf=LOAD_PF):
    """Deck lines up to the transient: supply, IN, the taper and its load, and the run to end_ns."""
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f"Vvdd vdd 0 {vdd:g}",
        source,
        instance(cell, ports),
        f"Cline line 0 {load_pf:g}p",
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS:g}p {end_ns:.6g}n 0 {MAX_STEP_PS:g}p",
    ]


def deck(cell, ports, netlist, header, vdd, load_pf=LOAD_PF):
    half = vdd / 2
    lines = opening(f"{cell} into {load_pf:g} pF", cell, ports, netlist, header, vdd, input_source(vdd), END_NS, load_pf)
    lines += [
        f"wrdata {TRACE} v(in) v(line)",
        f"meas tran in1 when v(in)={half:g} rise=1",
        f"meas tran in2 when v(in)={half:g} fall=1",
    ]
    for index, edge in enumerate(EDGES_NS, start=1):
        before = (EDGES_NS[index] if index < len(EDGES_NS) else END_NS) - 0.05
        lines += [
            f"meas tran out{index} when v(line)={half:g} cross=1 td={edge:g}n",
            f"meas tran low{index} when v(line)={0.1 * vdd:g} cross=1 td={edge:g}n",
            f"meas tran high{index} when v(line)={0.9 * vdd:g} cross=1 td={edge:g}n",
            f"meas tran level{index} find v(line) at={before:g}n",
        ]
    lines += [f"meas tran level0 find v(line) at={EDGES_NS[0] - 0.05:g}n", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


MEASURED = ("in1", "in2", "out1", "out2", "low1", "low2", "high1", "high2", "level0", "level1", "level2")


def figures(values, vdd):
    """Delay and 10-90 % slew of each LINE edge, in ps, keyed by the edge of LINE."""
    levels = [values[f"level{index}"] for index in range(3)]
    for index, level in enumerate(levels):
        if SETTLED * vdd > level > (1 - SETTLED) * vdd:
            raise BenchError(f"LINE sits at {level:.3f} V before edge {index + 1}, not settled at a rail")
    if (levels[0] > vdd / 2) == (levels[1] > vdd / 2) or (levels[1] > vdd / 2) == (levels[2] > vdd / 2):
        raise BenchError("LINE did not follow both edges of IN")
    result = {}
    for index in (1, 2):
        edge = "rise" if levels[index] > vdd / 2 else "fall"
        delay = values[f"out{index}"] - values[f"in{index}"]
        if delay <= 0:
            raise BenchError(f"LINE crossed VDD/2 {-delay * 1e12:.1f} ps before IN")
        slew = abs(values[f"high{index}"] - values[f"low{index}"])
        result[edge] = {"delay_ps": delay * 1e12, "slew_ps": slew * 1e12}
    return result


def measure(cell, netlist, header, folder, short=False):
    """Delay and slew of both LINE edges of one taper in the netlist at path netlist."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"netlist {netlist}: {error.strerror}") from None
    ports = subckt_ports(text, cell)
    os.makedirs(folder, exist_ok=True)
    if short:
        text, count = shorted(text)
        if count == 0:
            raise BenchError(f"{netlist} has no resistor between two supply nodes to short")
        netlist = os.path.join(folder, "shorted.spice")
        with open(netlist, "w") as handle:
            handle.write(text)
    vdd = header_vdd(header)
    output = spice.run(deck(cell, ports, os.path.abspath(netlist), os.path.abspath(header), vdd), folder)
    return figures(spice.parse(output, MEASURED), vdd)


def job(args):
    cell, netlist, header, folder, short = args
    return cell, measure(cell, netlist, header, folder, short)


def measure_all(netlists, header, folder, short=False, workers=None):
    """Results of every taper, keyed by cell; netlists maps each cell to its netlist."""
    jobs = [(cell, netlists[cell], header, os.path.join(folder, cell), short) for cell in CELLS]
    with ProcessPoolExecutor(max_workers=min(workers or os.cpu_count() or 1, len(jobs))) as pool:
        return dict(pool.map(job, jobs))


def netlists_from(given):
    """Each taper's netlist: the one given or $SIGNOFF_NETLIST for both, else each one's extracted netlist."""
    given = given or os.environ.get("SIGNOFF_NETLIST")
    if given:
        return {cell: given for cell in CELLS}
    return {cell: os.path.join("build", "extracted", f"{cell}.spice") for cell in CELLS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bilt.benches.taper_line", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", help="one netlist with both tapers (default $SIGNOFF_NETLIST, else build/extracted)")
    parser.add_argument("--shorted", action="store_true", help="short the resistors between supply nodes")
    spice.corner_options(parser)
    parser.add_argument("--dir", help="default $SIGNOFF_DIR, else build/taper_line")
    args = parser.parse_args(argv)
    try:
        folder, header = spice.bench_folder(args, os.path.join("build", "taper_line"))
        results = measure_all(netlists_from(args.netlist), header, folder, args.shorted)
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"bilt.benches.taper_line: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for cell in CELLS:
        for edge in ("rise", "fall"):
            print(f"{cell} {edge}")
            print(f"delay_ps = {results[cell][edge]['delay_ps']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
