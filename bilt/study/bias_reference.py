"""Datasheet of bilt_bias_reference from its extracted netlist: python -m bilt.study.bias_reference.

Each point runs the start-up testbench and an operating point, and the load point runs the start-up
testbench with each other count of unit sources. Every run has its own folder under
build/study/RUN/bias_reference, and the runs share a pool no larger than the core count.
"""

import argparse
import os
import sys

from bilt import spice
from bilt.benches import bias_startup
from bilt.slices import bias_reference
from bilt.study import off_ratio, runs
from bilt.study.taper import cores, paragraph, pool_map
from bilt.template_doc import table

CELL = "bilt_bias_reference"
TYPICAL = ("tt", 25, 2.5)
POINTS = (TYPICAL, *((("ss", temp, vcc) for temp in (-40, 125) for vcc in (2.25, 2.75))))
# the drop is least at the slow corner, hot and at the low supply, so the load table is taken there
LOAD_POINT = ("ss", 125, 2.25)
# unit counts of the load table besides the rated one
LOADS = (4, 20)
# rows of signoff that hold the cell at all 18 points, by bench
ROWS = {"bias_startup": ("bias_drop", "bias_current", "bias_startup_time"),
        "cml_stress": ("cml_vce", "cml_vcb", "cml_veb", "cml_icmax")}
VDD = {"tt": 1.2, "ss": 1.08}
# the hand figure leaves out the base current and the wiring, so it is held within 10 %,
# which still fails a current that is doubled or halved
HAND_TOLERANCE = 0.10


class DatasheetError(RuntimeError):
    pass


def unit_ohms():
    """The unit source's emitter resistor from the kit's sheet resistance, width bias and heads."""
    unit = bias_reference.UNIT
    return bias_reference.SHEET * unit.segment_length / (unit.width + bias_reference.WIDTH_BIAS) + bias_reference.HEADS / unit.width


def hand_check(iref_ma, drop_v, ohms, tolerance=HAND_TOLERANCE):
    """Lines naming a reference current that lies more than tolerance from the emitter drop over R."""
    hand = drop_v / ohms * 1e3
    ratio = off_ratio(iref_ma, hand, tolerance)
    if ratio is None:
        return []
    return [f"hand: the unit carries {iref_ma:.4f} mA, {ratio:.3f} times the drop over R ({hand:.4f} mA)"]


def point_folder(folder, point):
    return os.path.join(folder, "{}_{}_{}".format(*point))


def write_header(point, folder):
    corner, temp, vcc = point
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(spice.header_text(corner, temp, vcc, VDD[corner]))
    return path


def job(args):
    kind, units, netlist, point, folder = args
    header = os.path.join(folder, "header.spice")
    if kind == "startup":
        return args, bias_startup.measure(netlist, header, os.path.join(folder, f"startup_{units}"), units)
    if kind == "op":
        devices, _ = bias_startup.operating_point(netlist, header, os.path.join(folder, "op"))
        return args, devices
    raise ValueError(f"no job {kind}")


def jobs_of(netlist, folder, points=POINTS, load_point=LOAD_POINT):
    """Start-up and operating point at every point, and the other loads at the load point, each
    job with the folder of its point, which holds the point's header."""
    rated = bias_reference.RATED_UNITS
    jobs = []
    for point in points:
        where_run = point_folder(folder, point)
        jobs += [("startup", rated, netlist, point, where_run), ("op", rated, netlist, point, where_run)]
        if point == load_point:
            jobs += [("startup", units, netlist, point, where_run) for units in LOADS]
    return jobs


def measure(netlist, folder, workers=None):
    """One result a point, in the order of POINTS, with the load table at the load point only."""
    if not os.path.isfile(netlist):
        raise DatasheetError(f"no extracted netlist {netlist}; run make extract")
    folder = os.path.abspath(folder)
    for point in POINTS:
        write_header(point, point_folder(folder, point))
    jobs = jobs_of(os.path.abspath(netlist), folder)
    done = pool_map(job, jobs, min(workers or cores(), cores(), len(jobs)))
    results = {point: {"corner": point[0], "temp": point[1], "vcc": point[2], "loads": {}} for point in POINTS}
    for (kind, units, _, point, _), value in done:
        if kind == "op":
            results[point]["devices"] = value
        else:
            results[point]["loads"][units] = value
    for result in results.values():
        result["figures"] = result["loads"][bias_reference.RATED_UNITS]
    return [results[point] for point in POINTS]


def load_result(results):
    """The result of the load point, which must hold every count of the load table."""
    found = [result for result in results if (result["corner"], result["temp"], result["vcc"]) == LOAD_POINT]
    counts = sorted((bias_reference.RATED_UNITS, *LOADS))
    if len(found) != 1 or sorted(found[0]["loads"]) != counts:
        raise DatasheetError(f"no load table at {LOAD_POINT[0]}, {LOAD_POINT[1]} C, {LOAD_POINT[2]:.2f} V")
    return found[0]


def where(result):
    return f"{result['corner']}, {result['temp']} C, {result['vcc']:.2f} V"


def join(parts):
    parts = list(parts)
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def document(results, run, width, height):
    typical = results[0]
    ohms = unit_ohms()
    rated = bias_reference.RATED_UNITS
    order = sorted((rated, *LOADS))
    counts = ", ".join(str(units) for units in order[:-1]) + f" and {order[-1]}"
    hand_ma = typical["figures"]["drop_v"] / ohms * 1e3
    unit = bias_reference.UNIT
    npns = [item.name for item in bias_reference.DESIGN.npns]
    lines = [
        "bilt_bias_reference",
        "===================",
        "",
        "Generated by ``python -m bilt.study.bias_reference`` (``make study``) from the extracted netlist",
        f"of the cell. Every figure below comes from run {run}.",
        "",
        "The bias reference sets VBIAS, the base voltage of every npn13G2 current source of the CML",
        "family. VBIAS is referred to VSS, so that a unit source (one npn13G2, Nx = 1 and le = 0.9 um, over",
        f"an rppd emitter resistor w = {unit.width:g} um and l = {unit.segment_length:g} um) carries its emitter drop of about",
        "0.55 V over that resistor whatever VCC is. A larger current source repeats the unit. The circuit",
        "is a shunt bandgap of three npn13G2 and rppd resistors, described in the slice's module.",
        "",
        "Ports",
        "-----",
        "",
    ]
    purpose = {
        "VBIAS": "bias of the unit sources, Metal5 strap",
        "VCC": "supply, TopMetal1 strap",
        "VDD": "ntap1 of the tap section only, TopMetal1 strap",
        "VSS": "ground and substrate, TopMetal1 strap and Metal1 rails",
        "LINE": "line track, passes through",
        "LINE_P": "line track, passes through",
        "LINE_N": "line track, passes through",
    }
    lines += table(("port", "direction", "use"), [(port.name, port.direction, purpose[port.name]) for port in bias_reference.PORTS])
    lines += [
        "",
        f"The outline is {width:.2f} um by {height:.2f} um. The straps and tracks lie at the template's",
        "positions (see the slice template).",
        "",
        "Supply",
        "------",
        "",
    ]
    lines += paragraph("VCC is 2.5 V, and 2.25 V at the slow corner. The datasheet gives the cell at five points, tt at "
                       "25 C and 2.5 V, and ss at 2.25 and 2.75 V at -40 and 125 C. Signoff holds it at all 18 points, both corners at VCC of 2.25, 2.5 and 2.75 V and at -40, 25 "
                       f"and 125 C, in the rows {join(ROWS['bias_startup'])} (bench bias_startup) and "
                       f"{join(ROWS['cml_stress'])} (bench cml_stress). It draws nothing from VDD but the leakage of its "
                       "ntap1.")
    lines += [
        "Figures",
        "-------",
        "",
        f"Read at the end of the start-up testbench, which ramps VCC from 0 in 1 us with the rated {rated} unit",
        "sources and 2 pF on VBIAS. The start-up time runs from the start of the ramp until the emitter drop",
        "stays within 1 % of its final value. The supply current is the cell's own, without the unit sources.",
        "",
    ]
    rows = []
    for result in results:
        figures = result["figures"]
        rows.append((where(result), f"{figures['vbias_v']:.4f}", f"{figures['drop_v'] * 1e3:.1f}",
                     f"{figures['iref_ma']:.4f}", f"{figures['supply_ma']:.4f}", f"{figures['startup_us']:.3f}"))
    lines += table(("point", "VBIAS (V)", "drop (mV)", "unit current (mA)", "VCC current (mA)", "start-up (us)"), rows)
    lines += [
        "",
        f"The unit's current at {where(typical)} is {typical['figures']['iref_ma']:.4f} mA. The hand calculation, its",
        f"emitter drop over the resistor's value from the kit's sheet resistance and heads ({ohms:.1f} ohm),",
        f"gives {hand_ma:.4f} mA.",
        "",
        "Load",
        "----",
        "",
    ]
    load = load_result(results)
    lines += paragraph(f"The reference is rated for {rated} unit sources, and the rows {join(ROWS['bias_startup'])} hold "
                       "with that load. Each unit's base current flows through RSO and the shunt loop's output "
                       "resistance, so the drop falls as units are added, most at the slow corner and 125 C, where the "
                       "current gain is least. The table gives the emitter drop and current of one unit with "
                       f"{counts} unit sources on VBIAS at {where(load)}, where the drop is least, from the same "
                       "start-up testbench.")
    rows = [(str(units), f"{load['loads'][units]['drop_v'] * 1e3:.1f}", f"{load['loads'][units]['iref_ma']:.4f}")
            for units in order]
    lines += table(("unit sources", "drop (mV)", "unit current (mA)"), rows)
    lines += [
        "",
        "Devices",
        "-------",
        "",
    ]
    lines += paragraph("Collector to emitter voltage and collector to base voltage of each npn13G2 at the operating point "
                       "with the rated load, in V. The collector to base voltage is the margin from saturation, and the "
                       "study fails on a negative one. Q1 is diode-connected, so its margin is zero by construction.")
    rows = []
    for result in results:
        devices = {name.upper().lstrip("X"): values for name, values in result["devices"].items()}
        rows.append((where(result), *(f"{devices[name][0]:.3f} / {devices[name][1]:.3f}" for name in npns)))
    lines += table(("point", *(f"{name} Vce / Vcb" for name in npns)), rows)
    lines += [""]
    lines += paragraph("The study runs no stress testbench. The row cml_vce holds every npn13G2 of the cell under BVCEO "
                       "of 1.4 V over every state of the CML stress testbench at all 18 points (Testbenches, CML stress "
                       "testbench), and the rows cml_vcb, cml_veb and cml_icmax hold its other limits there.")
    lines += paragraph("Extraction is capacitance only, as for every cell without MOS devices.")
    return "\n".join(lines)


def lef_size(path):
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["SIZE"]:
                return float(words[1]), float(words[3])
    raise DatasheetError(f"{path} has no SIZE")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bilt.study.bias_reference", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=os.path.join("build", "extracted", f"{CELL}.spice"))
    parser.add_argument("--doc", default=os.path.join("doc", "datasheets", f"{CELL}.rst"))
    parser.add_argument("--run", help="run name (default: the commit and the date)")
    args = parser.parse_args(argv)
    run = args.run or runs.run_name()
    folder = os.path.join("build", "study", run, "bias_reference")
    try:
        results = measure(args.netlist, folder)
        width, height = lef_size(os.path.join("views", "lef", f"{CELL}.lef"))
        typical = results[0]["figures"]
        failed = hand_check(typical["iref_ma"], typical["drop_v"], unit_ohms())
        for result in results:
            failed += [f"{where(result)}: {line}" for line in bias_startup.saturated(result["devices"])]
    except (DatasheetError, spice.SpiceError, bias_startup.BenchError, OSError) as error:
        print(f"bilt.study.bias_reference: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for line in failed:
        print(line, file=sys.stderr)
    if failed:
        return 1
    os.makedirs(os.path.dirname(args.doc), exist_ok=True)
    with open(args.doc, "w") as handle:
        handle.write(document(results, run, width, height))
    print(f"wrote {args.doc} from run {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
