"""Pull-down variants of bilt_cml_buffer on schematics: python -m bilt.study.cml_pulldowns.

The drawn rppd pull-downs and two sg13_hv_nmos pull-downs of the same area run the testbenches of
the buffer's datasheet, with VBIAS from the schematic of the bias reference. Every ngspice run has
its own folder under build/study/RUN/cml_pulldowns, and the document names the run.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass

from bilt import spice
from bilt.slices import cml_buffer
from bilt.study import runs
from bilt.study import cml_buffer as buffer_study
from bilt.study.cml_buffer import (BVCEO_V, CELL, DEVICE_GROUPS, EDGES, NMOS_MODEL, STATES, STRESS_GHZ, TYPICAL, WIRES,
                                   DatasheetError, group_figures, join, least_rate, mv, state_name, swing_v, where,
                                   worst_follower)
from bilt.study.taper import heading, paragraph
from bilt.template_doc import table
from bilt.views import cdl

BIAS_SCHEMATIC = os.path.join("views", "cdl", f"{buffer_study.BIAS}.cdl")
EXTREMES = tuple((corner, temp, vcc) for corner in ("tt", "ss") for temp in (-40.0, 125.0) for vcc in (2.25, 2.75))
COMPARISON_POINTS = (TYPICAL, ("ss", 125.0, 2.25), ("ss", -40.0, 2.25))
LEVEL_POINTS = tuple(dict.fromkeys((*COMPARISON_POINTS, *EXTREMES)))
HIGH_VCC = 2.75
THICK_OXIDE_V = 3.63

NMOS_PCELL = "nmosHV"
NMOS_WIDTH_UM = 26.0
NMOS_LENGTH_UM = 0.45
NMOS_FINGERS = 4

TITLE = f"Pull-down variants of {CELL}"


@dataclass(frozen=True)
class Variant:
    name: str
    # gate net of each wire's sg13_hv_nmos, or none for the drawn rppd pull-downs
    gates: tuple = ()

    def circuit(self):
        lines = cml_buffer.circuit(cml_buffer.DESIGN)
        if not self.gates:
            return lines
        pulldowns = {f"x{item.name.lower()} " for item in buffer_study.pulldown_resistors()}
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


def drawn_areas():
    """Bounding-box area in um2 of one wire's rppd pull-down and of one sg13_hv_nmos, from the kit's PCells."""
    from bilt import devices
    layout = devices.new_layout()
    resistors = [item for item in buffer_study.pulldown_resistors() if item.a == WIRES[0]]
    rppd = sum(box_area(devices.pcell(layout, "rppd", w=item.width, l=item.segment_length)) * item.segments
               for item in resistors)
    nmos = box_area(devices.pcell(layout, NMOS_PCELL, w=NMOS_WIDTH_UM, l=NMOS_LENGTH_UM, ng=NMOS_FINGERS))
    return {"rppd": rppd, "nmos": nmos}


def box_area(cell):
    box = cell.dbbox()
    return box.width() * box.height()


# picks

def winner(rates_by_variant):
    """Name of the variant whose least toggle rate over points and wires is greatest; the first of equal ones."""
    return max(rates_by_variant, key=lambda name: min(rates_by_variant[name]))


def variant_rates(found):
    return [found["toggle"][point][wire]["rate_ghz"] for point in COMPARISON_POINTS for wire in WIRES]


def thick_voltage(levels, follower):
    values = [value for state in STATES for key, value in levels[state].items() if "_thick_" in key]
    if follower["thick_v"] is not None:
        values.append(follower["thick_v"])
    return max(values) if values else None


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


# jobs

def variant_folder(name):
    return re.sub(r"\W+", "_", name).strip("_")


def prepare_variants(folder):
    """The flat schematic buffer of every variant, written under folder."""
    duts = {}
    for variant in VARIANTS:
        base = os.path.join(folder, variant_folder(variant.name))
        os.makedirs(base, exist_ok=True)
        path = os.path.join(base, f"{CELL}.cdl")
        text = cdl.subckt(CELL, cml_buffer.PORTS, variant.circuit())
        with open(path, "w") as handle:
            handle.write(text)
        duts[variant.name] = buffer_study.prepare(path, text, os.path.join(base, "dut"))
    return duts


def measure(folder, workers=None):
    """results[variant][kind][point]: levels and followers at the extreme points, toggle rates and
    delays at the comparison points."""
    bias = os.path.abspath(BIAS_SCHEMATIC)
    if not os.path.isfile(bias):
        raise DatasheetError(f"no schematic {bias}")
    folder = os.path.abspath(folder)
    duts = prepare_variants(folder)
    workers = min(workers or buffer_study.cores(), buffer_study.cores())
    plans = {name: buffer_study.Plan(dut, bias, os.path.join(folder, variant_folder(name)), LEVEL_POINTS,
                                     toggles=COMPARISON_POINTS, delays=COMPARISON_POINTS, followers=EXTREMES)
             for name, dut in duts.items()}
    found = buffer_study.run_plans(plans, workers)
    return {name: {kind: found[name][kind] for kind in ("levels", "toggle", "delay", "follower")} for name in plans}


# document

def document(results, run, areas):
    lines = heading(TITLE, "=")
    lines += paragraph(f"Generated by ``python -m bilt.study.cml_pulldowns`` (``make compare-pulldowns``) from the "
                       f"schematics of {CELL} and of {buffer_study.BIAS}, not from extracted netlists. Every figure "
                       f"below comes from run {run}.")
    lines += paragraph(f"The drawn rppd pull-downs of {CELL} are compared with an active pull-down of one {NMOS_MODEL} "
                       f"per wire (PCell {NMOS_PCELL}, w = {NMOS_WIDTH_UM:g} um, l = {NMOS_LENGTH_UM:g} um, "
                       f"{NMOS_FINGERS} fingers), whose bounding box of {areas['nmos']:.2f} um2 matches the "
                       f"{areas['rppd']:.2f} um2 of the rppd pull-downs of one wire that it replaces. The gate is "
                       "either the opposite wire or the opposite collector, which rises as the wire falls and carries "
                       "the input swing above the wire. An npn13G2 sink under the line would see up to 1.65 V "
                       "collector to emitter at 2.75 V, above BVCEO, so none is compared.")
    rows = [(variant.name, "rppd" if not variant.gates else NMOS_MODEL,
             ", ".join(f"{wire} from {gate}" for wire, gate in zip(WIRES, variant.gates)) or "none")
            for variant in VARIANTS]
    lines += table(("variant", "pull-down", "gate"), rows) + [""]
    lines += paragraph("Each variant runs the testbenches of the buffer's datasheet (Datasheet of bilt_cml_buffer, "
                       "operating points, delay, toggle rate and follower current), with VBIAS from the schematic of "
                       "the bias reference and 2 pF on each wire.")
    lines += heading("Toggle rate and delay")
    lines += paragraph(f"The toggle rate of each wire, the slowest delay of any wire and edge, and the mean VCC "
                       f"current at the lower toggle rate, at {join([where(point) for point in COMPARISON_POINTS])}.")
    rows = []
    for name, found in results.items():
        for point in COMPARISON_POINTS:
            rates = found["toggle"][point]
            delays = found["delay"][point]["meas"]
            slowest_edge = max(((wire, edge) for wire in WIRES for edge in EDGES), key=lambda item: delays[item[0]][item[1]])
            rows.append((name, where(point), *(f"{rates[wire]['rate_ghz']:.3f}" for wire in WIRES),
                         f"{delays[slowest_edge[0]][slowest_edge[1]]:.1f} ({slowest_edge[0]} {slowest_edge[1]})",
                         f"{rates[least_rate(rates)]['supply_ma']:.2f}"))
    lines += table(("pull-down", "point", "LINE_P (GHz)", "LINE_N (GHz)", "slowest delay (ps)", "VCC (mA)"), rows) + [""]
    lines += heading("Limits")
    lines += paragraph("At the four extreme points of both corners (2.25 and 2.75 V at -40 and 125 C), the swing of "
                       "each wire, the peak follower current over ICMAX at "
                       f"{HIGH_VCC:g} V while toggling at {STRESS_GHZ:g} GHz, and the largest voltage between two "
                       f"terminals of a {NMOS_MODEL} over both operating points and the toggling run (limit "
                       f"{THICK_OXIDE_V:g} V).")
    rows = []
    for name, found in results.items():
        for point in EXTREMES:
            levels = found["levels"][point]
            follower = found["follower"][point]
            peak = f"{worst_follower(follower['ratios'])[1]:.3f}" if point[2] == HIGH_VCC else ""
            thick = thick_voltage(levels, follower)
            rows.append((name, where(point), mv(swing_v(levels, "LINE_P")), mv(swing_v(levels, "LINE_N")), peak,
                         "" if thick is None else f"{thick:.3f}"))
    lines += table(("pull-down", "point", "LINE_P (mV)", "LINE_N (mV)", "peak / ICMAX", "thick oxide (V)"), rows) + [""]
    lines += heading("Result")
    rates = {name: variant_rates(found) for name, found in results.items()}
    best = winner(rates)
    lines += paragraph(variant_verdict(best, rates))
    broken = {name: limit_breaks(found) for name, found in results.items()}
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
    return "\n".join(lines[:-1]) + "\n"


def variant_verdict(best, rates):
    least = {name: min(values) for name, values in rates.items()}
    others = [name for name in rates if name != best]
    parts = [f"{least[best] / least[name]:.2f} times that of the {name} pull-down" for name in others]
    return (f"The {best} pull-down wins at equal area. Its least toggle rate over the three points and both wires is "
            f"{least[best]:.3f} GHz, " + join(parts) + f" ({', '.join(f'{least[name]:.3f} GHz' for name in others)}).")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bilt.study.cml_pulldowns", description=__doc__.splitlines()[0])
    parser.add_argument("--run", help="run name (default: the commit and the date)")
    parser.add_argument("--doc", default=os.path.join("doc", "study", "cml_pulldowns.rst"))
    parser.add_argument("--workers", type=int, help="runs at a time (default: the core count)")
    args = parser.parse_args(argv)
    run = runs.run_name() if args.run is None else args.run
    if not run.strip() or os.sep in run or run in (".", ".."):
        parser.error(f"--run: '{run}' cannot name a run folder")
    if args.workers is not None and args.workers < 1:
        parser.error("--workers: at least one run at a time")
    folder = os.path.join("build", "study", run, "cml_pulldowns")
    try:
        areas = drawn_areas()
        results = measure(folder, args.workers)
        text = document(results, run, areas)
    except (DatasheetError, spice.SpiceError, OSError) as error:
        print(f"bilt.study.cml_pulldowns: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.doc) or ".", exist_ok=True)
    with open(args.doc, "w") as handle:
        handle.write(text)
    print(f"wrote {args.doc} from run {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
