"""Start-up testbench of bilt_bias_reference: python -m bilt.benches.bias_startup [--netlist F] [--units N] [--corner tt --temp 25 --vcc 2.5].

VCC ramps from 0 to its value in RAMP_US with the reference loading VBIAS with its rated count
of unit current sources (or --units) and the strap capacitance. The emitter drop and collector
current of the first unit source, VBIAS and the reference's own VCC current are read at the end
of the run. The start-up time runs from the start of the ramp to the last time the emitter drop
lies more than SETTLE_BAND from its final value.
"""

import argparse
import os
import sys

from bilt import spice
from bilt.benches import stress
from bilt.slices import bias_reference

RAMP_US = 1.0
END_US = 8.0
STEP_NS = 2.0
STRAP_PF = 2.0
SETTLE_BAND = 0.01
# the drop must hold still over the last microsecond, or the run has not settled
QUIET_US = 1.0
QUIET_BAND = 0.002

FIGURES = ("drop_v", "iref_ma", "vbias_v", "supply_ma", "startup_us")


class BenchError(RuntimeError):
    pass


def ports_line(name):
    nets = {"VBIAS": "vbias", "VCC": "vcc_ref", "VSS": "0", "VDD": "vdd"}
    return f"Xdut {' '.join(nets.get(port.name, '0') for port in bias_reference.PORTS)} {name}"


def deck(netlist, header, name="bilt_bias_reference", ramp=True, units=bias_reference.RATED_UNITS):
    supply = f"PWL(0 0 {RAMP_US}u {{vcc}})" if ramp else "{vcc}"
    lines = [
        "* bias reference start-up from a vcc ramp" if ramp else "* bias reference operating point",
        f".include {header}",
        f".include {netlist}",
        f"Vvcc vcc 0 {supply}",
        "Vown vcc vcc_ref 0",
        "Vvdd vdd 0 {vdd}",
        "Bcollector collector 0 V = max(v(vcc) - 1.0, 0)",
        ports_line(name),
        f"Cstrap vbias 0 {STRAP_PF}p",
    ]
    lines += bias_reference.unit_sources(units, "vbias", "collector")
    if not ramp:
        return lines
    lines += [
        f".tran {STEP_NS}n {END_US}u",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "run",
        "wrdata startup.txt v(unit1_e) i(Vunit1) v(vbias) i(Vown)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_point(netlist, header, folder, name="bilt_bias_reference", units=bias_reference.RATED_UNITS):
    """Collector to emitter and collector to base voltage of every npn13G2 of the netlist, and the
    unit's emitter drop, with VCC settled at its value."""
    cell = stress.Netlist(netlist, name)
    nets = {"VBIAS": "vbias", "VCC": "vcc_ref", "VDD": "vdd"}
    ports = [port.lower() for port in cell.ports]

    def probe(node):
        found = next((port for port in cell.ports if port.lower() == node.lower()), None)
        if found is not None:
            mapped = nets.get(found, "0")
            return "0" if mapped == "0" else f"v({mapped})"
        return stress.node(node, ports)

    lines = deck(os.path.abspath(netlist), os.path.abspath(header), name, ramp=False, units=units)
    lines += [".control", "set num_threads=1", "op"]
    names = []
    for item in cell.npns:
        c, b, e = (probe(node) for node in item.nodes[:3])
        device = item.name.lower()
        lines += [f"let {device}_vce = {c} - {e}", f"let {device}_vcb = {c} - {b}",
                  f"print {device}_vce", f"print {device}_vcb"]
        names += [f"{device}_vce", f"{device}_vcb"]
    lines += ["let drop_v = v(unit1_e)", "print drop_v", "quit", ".endc", ".end"]
    values = spice.parse(spice.run("\n".join(lines) + "\n", folder), names + ["drop_v"])
    devices = {item.name: (values[f"{item.name.lower()}_vce"], values[f"{item.name.lower()}_vcb"]) for item in cell.npns}
    return devices, values["drop_v"]


def settle(times, values, band):
    """Time after which values stay within band (a share of the final value) of the final value."""
    final = values[-1]
    if final <= 0:
        raise BenchError(f"the final emitter drop is {final:.4f} V")
    last = 0.0
    for time, value in zip(times, values):
        if abs(value - final) > band * final:
            last = time
    return last


def figures(rows):
    times = [row[0] for row in rows]
    drop = [row[1] for row in rows]
    quiet = [value for time, value in zip(times, drop) if time >= times[-1] - QUIET_US * 1e-6]
    if len(quiet) < 2:
        raise BenchError("the run holds too few points in its last microsecond")
    if max(quiet) - min(quiet) > QUIET_BAND * max(abs(value) for value in quiet):
        raise BenchError(f"the emitter drop still moves by {max(quiet) - min(quiet):.4f} V in the last microsecond")
    last = rows[-1]
    return {
        "drop_v": last[1],
        "iref_ma": last[2] * 1e3,
        "vbias_v": last[3],
        "supply_ma": last[4] * 1e3,
        "startup_us": settle(times, drop, SETTLE_BAND) * 1e6,
    }


def saturated(devices, floor=0.0):
    """Lines naming every npn13G2 whose collector to base voltage lies under floor."""
    if not devices:
        raise BenchError("the operating point holds no npn13G2")
    return [f"{name} is saturated: collector to base {vcb:.4f} V" for name, (_, vcb) in sorted(devices.items()) if not vcb >= floor]


def measure(netlist, header, folder, units=bias_reference.RATED_UNITS):
    if not os.path.isfile(netlist):
        raise BenchError(f"no netlist {netlist}")
    if not (isinstance(units, int) and units >= 1):
        raise BenchError(f"{units!r} is no count of unit sources")
    text = deck(os.path.abspath(netlist), os.path.abspath(header), units=units)
    spice.run(text, folder)
    return figures(spice.read_table(os.path.join(folder, "startup.txt"), 5))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bilt.benches.bias_startup", description="start-up of bilt_bias_reference")
    parser.add_argument("--netlist", help="default $SIGNOFF_NETLIST, else views/cdl/bilt_bias_reference.cdl")
    parser.add_argument("--units", type=int, default=bias_reference.RATED_UNITS,
                        help=f"unit sources on VBIAS (default the rated {bias_reference.RATED_UNITS})")
    spice.corner_options(parser)
    parser.add_argument("--dir", help="default $SIGNOFF_DIR, else build/bias_startup")
    args = parser.parse_args(argv)
    try:
        folder, header = spice.bench_folder(args, os.path.join("build", "bias_startup"))
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST") or os.path.join("views", "cdl", "bilt_bias_reference.cdl")
        result = measure(netlist, header, folder, args.units)
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"bilt.benches.bias_startup: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
