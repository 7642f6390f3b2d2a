"""Datasheets of bilt_taper3 and bilt_taper4 from their extracted netlists: python -m bilt.study.taper.

Every ngspice run has its own folder under build/study/RUN/taper, and the runs share a pool no
larger than the core count. A toggle-rate search is one job of BISECTION_STEPS runs in turn. The
toggle figures are handed to the later studies of the run in build/study/RUN/taper/toggles.json.
"""

import argparse
import json
import math
import os
import re
import sys
import textwrap
from concurrent.futures import ProcessPoolExecutor

from bilt import sizing, spice, template
from bilt.benches import taper_line
from bilt.slices import taper
from bilt.study import off_ratio, runs
from bilt.template_doc import table

CELLS = {"bilt_taper3": 3, "bilt_taper4": 4}
EDGES = ("rise", "fall")
# temperature, VCC and VDD of each corner
CORNERS = {"tt": (25.0, 2.5, 1.2), "ss": (125.0, 2.25, 1.08)}
TYPICAL = "tt"

# the supply wiring may add at most this share to the delay with shorted supplies, at tt
SHARE_LIMIT = 0.05

# square wave on IN, with the bench's edges, from START_NS for PERIODS periods
START_NS = 0.5
PERIODS = 8
COUNTED = 4
SUPPLY_GHZ = 0.5
TOGGLE_BOUNDS_GHZ = (1.0, 5.0)
BISECTION_STEPS = 8
LOW_SHARE = 0.1
HIGH_SHARE = 0.9

# the .meas figures and the ones read from the written waveform come from the same time points,
# so they agree to the 8 digits of wrdata; 0.5 ps is still well below the gap between the rise
# and fall delays of either taper
TRACE_TOLERANCE_PS = 0.5
# the switched charge leaves out the drain and wiring capacitance and the short-circuit current,
# which can only add to the current; 25 % still fails a current that is doubled or halved
SUPPLY_TOLERANCE = 0.25
# a single pulse starts every stage from its rail, where a steady square wave starts it from its
# last swing, so the two limits are close but not equal; 20 % still fails a rate that is doubled
# or halved, as it is when edges are counted as periods
TOGGLE_TOLERANCE = 0.20
# LINE is read this long after the single pulse, back at its first rail
PULSE_TAIL_NS = 1.0

TRACE_SIGNALS = ("in", "line")
TOGGLE_TRACE = "toggle.txt"
TOGGLES = "toggles.json"
HANDED = ("rate_ghz", "failed_ghz", "supply_ma")


class DatasheetError(RuntimeError):
    pass


# waveform reading

def crossings(times, values, level):
    """Times at which values cross level, with the direction (+1 up, -1 down), linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level) != (after < level):
            time = times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before)
            found.append((time, 1 if after > before else -1))
    return found


def transitions(times, values, low, high, start, end):
    """Changes of level in start <= t < end, where the level is the last threshold crossed:
    low once below low, high once above high. Before the first crossing the level is that of the
    first sample, or none between the thresholds, and a first arrival from none is not counted."""
    if values[0] <= low:
        level = "low"
    elif values[0] >= high:
        level = "high"
    else:
        level = None
    count = 0
    for index in range(1, len(times)):
        value = values[index]
        if level != "high" and value >= high:
            threshold, reached = high, "high"
        elif level != "low" and value <= low:
            threshold, reached = low, "low"
        else:
            continue
        before = values[index - 1]
        time = times[index - 1] + (threshold - before) * (times[index] - times[index - 1]) / (value - before)
        if level is not None and start <= time < end:
            count += 1
        level = reached
    return count


def window(ghz, start_ns=START_NS, periods=PERIODS, counted=COUNTED):
    """Start and end in seconds of the last counted periods of the square wave."""
    period = 1e-9 / ghz
    end = start_ns * 1e-9 + periods * period
    return end - counted * period, end


def toggles(times, values, vdd, ghz):
    start, end = window(ghz)
    return transitions(times, values, LOW_SHARE * vdd, HIGH_SHARE * vdd, start, end)


def bisect(passes, low, high, steps=BISECTION_STEPS):
    """Highest passing and lowest failing value after steps halvings of low to high, and the
    trials as (value, passed). The bounds are not run, so a search that never moved off one fails."""
    passed, failed = low, high
    trials = []
    for _ in range(steps):
        middle = (passed + failed) / 2
        verdict = bool(passes(middle))
        trials.append((middle, verdict))
        if verdict:
            passed = middle
        else:
            failed = middle
    if not any(verdict for _, verdict in trials):
        raise DatasheetError(f"no step between {low:g} and {high:g} passed; lower the lower bound")
    if all(verdict for _, verdict in trials):
        raise DatasheetError(f"every step between {low:g} and {high:g} passed; raise the upper bound")
    return passed, failed, trials


def trace_figures(rows, vdd):
    """Delay and 10-90 % slew of each LINE edge, in ps, from the waveform of a delay run.

    Each edge of IN is followed to the first crossing of VDD/2 by LINE after it, and the edge is
    named by the direction of LINE there."""
    times = [row[0] for row in rows]
    inputs = [row[1] for row in rows]
    line = [row[3] for row in rows]
    half = vdd / 2
    edges = crossings(times, inputs, half)
    outputs = crossings(times, line, half)
    lows = crossings(times, line, LOW_SHARE * vdd)
    highs = crossings(times, line, HIGH_SHARE * vdd)
    result = {}
    for time, _ in edges[:2]:
        after = [(out, direction) for out, direction in outputs if out > time]
        if not after:
            raise DatasheetError(f"LINE does not cross VDD/2 after the input edge at {time * 1e9:.3f} ns")
        middle, direction = after[0]
        edge = "rise" if direction > 0 else "fall"
        start_levels, end_levels = (lows, highs) if direction > 0 else (highs, lows)
        begun = [crossing for crossing, _ in start_levels if crossing <= middle]
        ended = [crossing for crossing, _ in end_levels if crossing >= middle]
        if not begun or not ended:
            raise DatasheetError(f"the {edge} of LINE does not span 10 to 90 % of VDD in the waveform")
        result[edge] = {"delay_ps": (middle - time) * 1e12, "slew_ps": (ended[0] - begun[-1]) * 1e12}
    if sorted(result) != sorted(EDGES):
        raise DatasheetError("the waveform does not hold one rise and one fall of LINE")
    return result


# checks

def share(delay_ps, shorted_ps):
    """Delay that the supply wiring adds, over the delay with shorted supplies."""
    return (delay_ps - shorted_ps) / shorted_ps


def share_check(results, limit=SHARE_LIMIT, corner=TYPICAL):
    """Lines naming each edge of each taper whose supply wiring adds more than limit at corner."""
    failed = []
    for cell, corners in results.items():
        measured = corners[corner]
        for edge in EDGES:
            delay = measured["delay"][edge]["delay_ps"]
            shorted_delay = measured["shorted"][edge]["delay_ps"]
            added = share(delay, shorted_delay)
            if not added <= limit:
                failed.append(f"share: the supply wiring of {cell} adds {added:.2%} to the {edge} delay at {corner} "
                              f"({shorted_delay:.2f} ps shorted, {delay:.2f} ps extracted), more than {limit:.0%}")
    return failed


def trace_check(cell, measured, traced, tolerance_ps=TRACE_TOLERANCE_PS):
    """Lines naming each figure of the bench's .meas that differs from the waveform's by more than tolerance_ps."""
    failed = []
    for edge in EDGES:
        for name in ("delay_ps", "slew_ps"):
            gap = measured[edge][name] - traced[edge][name]
            if not abs(gap) <= tolerance_ps:
                failed.append(f"trace: {cell} {edge} {name[:-3]} is {measured[edge][name]:.2f} ps by .meas and "
                              f"{traced[edge][name]:.2f} ps in the waveform, {abs(gap):.2f} ps apart")
    return failed


def stage_capacitances_ff(count):
    """Input capacitance of each stage of the taper of count stages, from the unit inverter's."""
    return [stage.units * sizing.UNIT_CIN_FF for stage in sizing.size_taper(count).stages]


def switched_ff(count, load_ff=sizing.LOAD_FF):
    """Capacitance that VDD charges once a period: the load and the input of every stage after the first."""
    return load_ff + sum(stage_capacitances_ff(count)[1:])


def supply_hand_ma(count, vdd, ghz=SUPPLY_GHZ):
    return switched_ff(count) * 1e-15 * vdd * ghz * 1e9 * 1e3


def supply_check(cell, measured_ma, hand_ma, tolerance=SUPPLY_TOLERANCE):
    ratio = off_ratio(measured_ma, hand_ma, tolerance)
    if ratio is None:
        return []
    return [f"supply: {cell} draws {measured_ma:.3f} mA at {SUPPLY_GHZ * 1e3:g} MHz, {ratio:.3f} times the "
            f"switched charge ({hand_ma:.3f} mA), outside {tolerance:.0%}"]


def pulse_passes(values, vdd):
    """Whether LINE, from a rail, crossed the far threshold and came back past the near one."""
    low, high = LOW_SHARE * vdd, HIGH_SHARE * vdd
    if values["first"] <= low:
        return values["top"] >= high and values["final"] <= low
    if values["first"] >= high:
        return values["bottom"] <= low and values["final"] >= high
    raise DatasheetError(f"LINE sits at {values['first']:.3f} V before the pulse, not at a rail")


def toggle_check(cell, rate_ghz, pulse_ghz, tolerance=TOGGLE_TOLERANCE):
    ratio = off_ratio(rate_ghz, pulse_ghz, tolerance)
    if ratio is None:
        return []
    return [f"toggle: {cell} toggles up to {rate_ghz:.3f} GHz, {ratio:.3f} times the rate of its shortest "
            f"single pulse ({pulse_ghz:.3f} GHz), outside {tolerance:.0%}"]


# testbenches

def ports_of(cell, netlist):
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"netlist {netlist}: {error.strerror}") from None
    return taper_line.subckt_ports(text, cell)


def square_wave(vdd, ghz, start_ns=START_NS, ramp_ps=taper_line.RAMP_PS):
    """PULSE of IN: a 50 % square wave whose edges run 0 to 100 % in ramp_ps / 0.8."""
    period = 1e3 / ghz
    full = ramp_ps / 0.8
    width = period / 2 - full
    if width <= 0:
        raise DatasheetError(f"a {ghz:g} GHz square wave has no room for edges of {full:g} ps")
    return f"Vin in 0 PULSE(0 {vdd:g} {start_ns:g}n {full:g}p {full:g}p {width:.6g}p {period:.6g}p)"


def wave_deck(cell, netlist, header, vdd, ghz, title, commands):
    end_ns = START_NS + PERIODS / ghz
    lines = taper_line.opening(f"{cell}: {title}", cell, ports_of(cell, netlist), netlist, header, vdd,
                               square_wave(vdd, ghz), end_ns)
    return "\n".join(lines + [*commands, "quit", ".endc", ".end"]) + "\n"


def supply_deck(cell, netlist, header, vdd, ghz=SUPPLY_GHZ):
    start, end = window(ghz)
    return wave_deck(cell, netlist, header, vdd, ghz, f"VDD current at {ghz:g} GHz into {taper_line.LOAD_PF:g} pF",
                     [f"meas tran supply avg i(vvdd) from={start * 1e9:.6g}n to={end * 1e9:.6g}n"])


def toggle_deck(cell, netlist, header, vdd, ghz):
    start, end = window(ghz)
    return wave_deck(cell, netlist, header, vdd, ghz, f"square wave of {ghz:g} GHz into {taper_line.LOAD_PF:g} pF",
                     [f"wrdata {TOGGLE_TRACE} v(line)",
                      f"meas tran supply avg i(vvdd) from={start * 1e9:.6g}n to={end * 1e9:.6g}n"])


def static_deck(cell, netlist, header, vdd):
    lines = [
        f"* {cell}: static VDD current with IN low and high",
        f".include {header}",
        f".include {netlist}",
        f"Vvdd vdd 0 {vdd:g}",
        "Vin in 0 0",
        taper_line.instance(cell, ports_of(cell, netlist)),
        ".control",
        "set num_threads=1",
        "op",
        "let static_low = -i(vvdd)",
        "print static_low",
        f"alter vin dc = {vdd:g}",
        "op",
        "let static_high = -i(vvdd)",
        "print static_high",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse_deck(cell, netlist, header, vdd, ghz):
    """One pulse on IN as wide as a half period at ghz (at VDD/2), from IN settled low."""
    full = taper_line.RAMP_PS / 0.8 * 1e-3
    width = 0.5 / ghz
    read = f"{START_NS + width + full + PULSE_TAIL_NS:.4f}n"
    # ngspice's find fails at the very end of a run, so the run goes on a little past the last read
    end_ns = START_NS + width + full + PULSE_TAIL_NS + 0.05
    source = (f"Vin in 0 PWL(0 0 {START_NS:g}n 0 {START_NS + full:.6g}n {vdd:g} {START_NS + width:.6g}n {vdd:g} "
              f"{START_NS + width + full:.6g}n 0)")
    lines = taper_line.opening(f"{cell}: single pulse of {width * 1e3:.1f} ps into {taper_line.LOAD_PF:g} pF", cell,
                               ports_of(cell, netlist), netlist, header, vdd, source, end_ns)
    lines += [
        f"meas tran first find v(line) at={START_NS:g}n",
        f"meas tran top max v(line) from={START_NS:g}n to={read}",
        f"meas tran bottom min v(line) from={START_NS:g}n to={read}",
        f"meas tran final find v(line) at={read}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def supply_figures(output):
    """Mean VDD current in mA from the supply run's output; a missing or non-numeric figure fails."""
    return -spice.parse(output, ("supply",))["supply"] * 1e3


def static_figures(output):
    """Static VDD current with IN low and high, in nA."""
    values = spice.parse(output, ("static_low", "static_high"))
    return {"low_na": values["static_low"] * 1e9, "high_na": values["static_high"] * 1e9}


def toggle_passes(cell, netlist, header, vdd, ghz, folder):
    """Whether LINE makes every counted transition at ghz, and the mean VDD current in mA of the run."""
    output = spice.run(toggle_deck(cell, netlist, header, vdd, ghz), folder)
    rows = spice.read_table(os.path.join(folder, TOGGLE_TRACE), 2)
    count = toggles([row[0] for row in rows], [row[1] for row in rows], vdd, ghz)
    return count == 2 * COUNTED, supply_figures(output)


def pulse_run_passes(cell, netlist, header, vdd, ghz, folder):
    output = spice.run(pulse_deck(cell, netlist, header, vdd, ghz), folder)
    return pulse_passes(spice.parse(output, ("first", "top", "bottom", "final")), vdd), None


def search(passes, low, high, steps=BISECTION_STEPS):
    """Bisection of passes, which gives a verdict and a current of its run, with the current of the
    highest passing run."""
    currents = {}

    def verdict(ghz):
        passed, current = passes(ghz)
        currents[ghz] = current
        return passed

    passed, failed, trials = bisect(verdict, low, high, steps)
    return {"rate_ghz": passed, "failed_ghz": failed, "trials": trials, "supply_ma": currents[passed]}


# jobs

def job(args):
    kind, cell, corner, netlist, header, folder = args
    vdd = CORNERS[corner][2]
    if kind in ("delay", "shorted"):
        figures = taper_line.measure(cell, netlist, header, folder, short=kind == "shorted")
        if kind == "shorted":
            return args, figures
        rows = spice.read_table(os.path.join(folder, taper_line.TRACE), 2 * len(TRACE_SIGNALS))
        return args, {"figures": figures, "traced": trace_figures(rows, vdd)}
    if kind == "supply":
        return args, supply_figures(spice.run(supply_deck(cell, netlist, header, vdd), folder))
    if kind == "static":
        return args, static_figures(spice.run(static_deck(cell, netlist, header, vdd), folder))
    if kind in ("toggle", "pulse"):
        run = toggle_passes if kind == "toggle" else pulse_run_passes

        def passes(ghz):
            return run(cell, netlist, header, vdd, ghz, os.path.join(folder, f"{ghz:.4f}ghz"))
        return args, search(passes, *TOGGLE_BOUNDS_GHZ)
    raise ValueError(f"no job {kind}")


def cores():
    return len(os.sched_getaffinity(0))


def pool_map(function, jobs, workers):
    if workers <= 1:
        return list(map(function, jobs))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, item) for item in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def write_header(corner, folder):
    temp, vcc, vdd = CORNERS[corner]
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(spice.header_text(corner, temp, vcc, vdd))
    return path


def measure(netlists, folder, workers=None):
    """Every figure of both tapers at both corners: results[cell][corner][kind]."""
    for cell, netlist in netlists.items():
        if not os.path.isfile(netlist):
            raise DatasheetError(f"no extracted netlist {netlist}; run make extract")
    headers = {corner: os.path.abspath(write_header(corner, os.path.join(folder, corner))) for corner in CORNERS}
    # the searches go first, because each is eight runs in turn
    points = [("toggle", corner) for corner in CORNERS] + [("pulse", TYPICAL)]
    points += [(kind, corner) for kind in ("delay", "shorted", "supply", "static") for corner in CORNERS]
    jobs = [(kind, cell, corner, os.path.abspath(netlists[cell]), headers[corner], os.path.join(folder, corner, cell, kind))
            for kind, corner in points for cell in CELLS]
    results = {cell: {corner: {} for corner in CORNERS} for cell in CELLS}
    for (kind, cell, corner, *_), value in pool_map(job, jobs, min(workers or cores(), cores(), len(jobs))):
        results[cell][corner][kind] = value
    for corners in results.values():
        for measured in corners.values():
            measured["traced"] = measured["delay"]["traced"]
            measured["delay"] = measured["delay"]["figures"]
    return results


def checks(results):
    """Lines naming every check that fails: the wiring share at tt, and the second methods at tt."""
    failed = share_check(results)
    for cell, count in CELLS.items():
        typical = results[cell][TYPICAL]
        vdd = CORNERS[TYPICAL][2]
        failed += trace_check(cell, typical["delay"], typical["traced"])
        failed += supply_check(cell, typical["supply"], supply_hand_ma(count, vdd))
        failed += toggle_check(cell, typical["toggle"]["rate_ghz"], typical["pulse"]["rate_ghz"])
    return failed


# hand-over of the toggle figures to later studies of the same run

def toggles_path(run):
    return os.path.join("build", "study", run, "taper", TOGGLES)


def write_toggles(path, results, run):
    """The toggle rate, first failing rate and VDD current at the rate of each taper and corner,
    with the run and the conditions of each corner."""
    found = {"run": run, "bounds_ghz": list(TOGGLE_BOUNDS_GHZ), "steps": BISECTION_STEPS,
             "corners": {corner: {"temp": temp, "vcc": vcc, "vdd": vdd} for corner, (temp, vcc, vdd) in CORNERS.items()},
             "toggle": {cell: {corner: {name: measured["toggle"][name] for name in HANDED}
                               for corner, measured in corners.items()} for cell, corners in results.items()}}
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    # written aside and renamed, so that a study that stops half way leaves no partial file
    with open(f"{path}.part", "w") as handle:
        json.dump(found, handle, indent=1)
    os.replace(f"{path}.part", path)


def read_toggles(path, run, cell):
    """The toggle figures of cell by corner, from the taper study of run."""
    try:
        with open(path) as handle:
            found = json.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"no toggle figures {path}; run python -m bilt.study.taper --run {run} first") from None
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path} is not a file of toggle figures: {error}") from None
    if not isinstance(found, dict):
        raise DatasheetError(f"{path} is not a file of toggle figures")
    if found.get("run") != run:
        raise DatasheetError(f"{path} comes from run {found.get('run')}, not from run {run}")
    figures = {}
    for corner, (temp, vcc, vdd) in CORNERS.items():
        try:
            conditions = found["corners"][corner]
            given = found["toggle"][cell][corner]
            values = {name: float(given[name]) for name in HANDED}
            same = (float(conditions["temp"]), float(conditions["vcc"]), float(conditions["vdd"])) == (temp, vcc, vdd)
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path} holds no toggle figures of {cell} at {corner}") from None
        if not same:
            raise DatasheetError(f"{path} gives {corner} at other conditions than {temp:g} C, VCC {vcc:g} V and VDD {vdd:g} V")
        if not all(math.isfinite(value) and value > 0 for value in values.values()) or not values["failed_ghz"] > values["rate_ghz"]:
            raise DatasheetError(f"{path} gives {cell} at {corner} figures that no search can give: "
                                 + ", ".join(f"{name} {value:g}" for name, value in values.items()))
        figures[corner] = values
    return figures


# datasheet

def lef_pins(path):
    """Outline and the layers of each pin of the committed LEF."""
    size = None
    pins = {}
    pin = None
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if words[:1] == ["SIZE"]:
                    size = float(words[1]), float(words[3])
                elif words[:1] == ["PIN"]:
                    pin = words[1]
                    pins[pin] = []
                elif words[:1] == ["END"] and pin is not None and words[1:2] == [pin]:
                    pin = None
                elif words[:1] == ["LAYER"] and pin is not None and words[1] not in pins[pin]:
                    pins[pin].append(words[1])
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if size is None:
        raise DatasheetError(f"{path} has no SIZE")
    return size, pins


NUMBERS = {2: "two", 3: "three", 4: "four", 8: "eight"}
USES = {
    "IN": "input of the first stage, at the right edge",
    "LINE": "line track, driven by the last stage",
    "VDD": "supply, strap and rails",
    "VSS": "ground and substrate, strap and rails",
}

UNITS = ("ps", "pF", "fF", "GHz", "MHz", "mA", "nA", "V", "C", "um", "um2", "%", "mohm")
TIE = "\u00a0"


def paragraph(text, width=100):
    """Lines of text wrapped at width, never between a number and its unit or around an equals sign."""
    text = re.sub(rf"(?<=\d) (?=({'|'.join(UNITS)})(?!\w))", TIE, text).replace(" = ", f"{TIE}={TIE}")
    return [line.replace(TIE, " ") for line in textwrap.wrap(text, width)] + [""]


def heading(title, rule="-"):
    return [title, rule * len(title), ""]


def percent(value):
    return f"{value * 100:.1f} %"


def document(cell, results, run, size, pins):
    count = CELLS[cell]
    sized = sizing.size_taper(count)
    inputs = stage_capacitances_ff(count)
    width, height = size
    typical = results[TYPICAL]
    low, high = TOGGLE_BOUNDS_GHZ
    ramp = f"{taper_line.RAMP_PS:g} ps"
    load = f"{taper_line.LOAD_PF:g} pF"
    lines = heading(cell, "=")
    lines += paragraph(f"Generated by ``python -m bilt.study.taper`` (``make study``) from the extracted netlist of the "
                       f"cell (``signoff extract``, rc parasitics). Every figure below comes from run {run}.")
    lines += paragraph(f"{cell} drives the Metal2 line track LINE from IN through {NUMBERS[count]} inverters, each "
                       f"{sized.ratio:.3f} times the size of the one before, so that a first stage of "
                       f"{NUMBERS[sized.stages[0].fingers]} unit inverters drives a {load} line. The logic function is "
                       f"LINE = {taper.function(taper.sized(count))['LINE']}.")
    lines += heading("Ports")
    rows = [(port.name, port.direction, ", ".join(pins.get(port.name, [])), USES.get(port.name, "track, passes through"))
            for port in taper.PORTS]
    lines += table(("port", "direction", "layer", "use"), rows) + [""]
    lines += paragraph(f"The outline is {width:.2f} um by {height:.2f} um, an area of {width * height:.1f} um2, as the "
                       f"SIZE of views/lef/{cell}.lef gives it.")
    lines += heading("Stages")
    lines += paragraph(f"The stages are sized by ``bilt.sizing`` for {sized.load_ff / 1e3:g} pF, from a unit inverter "
                       f"of {sizing.UNIT_CIN_FF:.2f} fF input capacitance and a self-loading gamma of "
                       f"{sizing.UNIT_GAMMA:.2f}. Widths are the totals of both half rows, and every gate is "
                       f"{template.GATE_LENGTH:.2f} um long. The input column is a sizing figure, the stage's units times the "
                       "unit's, and not a measured capacitance: that of stage 1 is not the capacitance of IN.")
    rows = [(str(stage.index + 1), f"{stage.units:.2f}", str(stage.fingers), f"{stage.wn_total:.2f}",
             f"{stage.wp_total:.2f}", f"{capacitance:.1f}") for stage, capacitance in zip(sized.stages, inputs)]
    lines += table(("stage", "units", "fingers", "nmos W (um)", "pmos W (um)", "input (fF)"), rows) + [""]
    lines += heading("Corners")
    lines += paragraph("Every figure is given at two corners: tt at 25 C with VDD of 1.2 V, and ss at 125 C with VDD "
                       "of 1.08 V, whose resistor, capacitor and hbt models are at their worst case (wcs). VCC is 2.5 V "
                       "and 2.25 V and is not used by the taper. VCC, VBIAS, LINE_P and LINE_N are tied to VSS in "
                       "every testbench.")
    lines += heading("Delay")
    lines += paragraph(f"The delays are measured by ``bilt.benches.taper_line`` with a {ramp} (10-90 %) ramp on IN and {load} on "
                       "LINE. The delay runs from IN crossing VDD/2 to LINE crossing VDD/2, the slew is the 10-90 % "
                       "time of LINE, and rise and fall name the edge of LINE. The shorted delay is that of the same "
                       "netlist with every resistor between two VDD nodes or two VSS nodes set to "
                       f"{taper_line.SHORT_OHMS * 1e3:g} mohm. The wiring share is the extracted delay over the shorted "
                       f"delay, less one. It must not exceed {SHARE_LIMIT * 100:g} % at tt on either edge, or the "
                       "generator fails.")
    rows = []
    for corner, measured in results.items():
        for edge in EDGES:
            delay = measured["delay"][edge]
            shorted_delay = measured["shorted"][edge]["delay_ps"]
            rows.append((corner, edge, f"{delay['delay_ps']:.1f}", f"{delay['slew_ps']:.1f}", f"{shorted_delay:.1f}",
                         percent(share(delay["delay_ps"], shorted_delay))))
    lines += table(("corner", "LINE edge", "delay (ps)", "slew (ps)", "shorted delay (ps)", "wiring share"), rows) + [""]
    lines += paragraph("Signoff extracts one netlist with the typical wiring resistance, and both corners use it. "
                       "With the worst-case via and metal resistance, the review of the rail departure (Design "
                       "review) estimated the wiring share at up to 3.8 % at ss, with the slowest edges at about "
                       "351 ps (bilt_taper3 rise) and 356 ps (bilt_taper4 fall) against the 360 ps limit.")
    lines += heading("Supply current")
    lines += paragraph(f"The dynamic current is the mean VDD current over the last {NUMBERS[COUNTED]} of "
                       f"{NUMBERS[PERIODS]} periods of a {SUPPLY_GHZ * 1e3:g} MHz 50 % square wave on IN (edges of "
                       f"{ramp}, 10-90 %), with {load} on LINE. The static current is the VDD current at the operating "
                       "point with IN held low and with IN held high.")
    rows = [(corner, f"{measured['supply']:.3f}", f"{measured['static']['low_na']:.1f}",
             f"{measured['static']['high_na']:.1f}") for corner, measured in results.items()]
    lines += table(("corner", f"at {SUPPLY_GHZ * 1e3:g} MHz (mA)", "IN low (nA)", "IN high (nA)"), rows) + [""]
    lines += paragraph("Every source pad runs on to its Metal1 rail, so the rails carry a share of the supply "
                       "current beside the buses. With bilt_taper4 toggling at 3.765 GHz, above its toggle rate, the "
                       "largest rail current was 0.372 mA, against the 0.44 mA of a 0.44 um rail (Departures from the plan, supply buses "
                       "and source stacks). A column therefore holds one driver slice: two abutting driver slices "
                       "with 2 pF each put 0.485 mA on the VSS rail between them.")
    lines += heading("Toggle rate")
    lines += paragraph(f"The toggle rate is the highest frequency of a 50 % square wave on IN (edges of {ramp}, "
                       f"10-90 %) at which LINE, with {load}, makes {NUMBERS[2 * COUNTED]} full transitions in the "
                       f"last {NUMBERS[COUNTED]} of {NUMBERS[PERIODS]} periods. A full transition runs from below "
                       f"{LOW_SHARE * 100:g} % of VDD to above {HIGH_SHARE * 100:g} %, or back. The level of LINE at "
                       "the start of that window is that of the last threshold crossed before it, and every change of "
                       "level inside the window is counted, so an edge that begins before the window and ends inside "
                       f"it counts. The rate is found by bisection in {NUMBERS[BISECTION_STEPS]} steps between {low:g} "
                       f"and {high:g} GHz, to a resolution of {(high - low) / 2 ** BISECTION_STEPS * 1e3:.1f} MHz. "
                       "The table gives the highest frequency that passed and the lowest that failed.")
    rows = [(corner, f"{measured['toggle']['rate_ghz']:.3f}", f"{measured['toggle']['failed_ghz']:.3f}")
            for corner, measured in results.items()]
    lines += table(("corner", "toggle rate (GHz)", "first failing (GHz)"), rows) + [""]
    lines += heading("Checks")
    lines += paragraph(f"The delays and slews, the current at {SUPPLY_GHZ * 1e3:g} MHz and the toggle rate at tt are "
                       "held against a second method, and the generator fails when one of them misses its tolerance.")
    hand_ma = supply_hand_ma(count, CORNERS[TYPICAL][2])
    pulse = typical["pulse"]
    rows = [(f"{edge} {name}", f"{typical['delay'][edge][f'{name}_ps']:.2f} ps",
             f"{typical['traced'][edge][f'{name}_ps']:.2f} ps, waveform", f"{TRACE_TOLERANCE_PS:g} ps")
            for name in ("delay", "slew") for edge in EDGES]
    rows += [
        (f"current at {SUPPLY_GHZ * 1e3:g} MHz", f"{typical['supply']:.3f} mA", f"{hand_ma:.3f} mA, switched charge",
         f"{SUPPLY_TOLERANCE * 100:g} %"),
        ("toggle rate", f"{typical['toggle']['rate_ghz']:.3f} GHz", f"{pulse['rate_ghz']:.3f} GHz, single pulse",
         f"{TOGGLE_TOLERANCE * 100:g} %"),
    ]
    lines += table(("figure", "measured", "second method", "tolerance"), rows) + [""]
    lines += paragraph("The waveform figures are read from the waveform that the delay run itself writes, and each "
                       "edge is named by the direction in which LINE crosses VDD/2, so a swapped edge fails. The "
                       "switched charge is that of the load and of the input of every stage after the first, "
                       f"{switched_ff(count):.0f} fF in all, times VDD and the frequency. It leaves out the drain and "
                       "wiring capacitance and the short-circuit current, so the measured current lies above it. The "
                       "single pulse is the shortest pulse on IN, from IN settled low, after which LINE crosses the far "
                       "threshold and comes back past the near one. Its width is found by the same bisection over the "
                       f"rate 1 / (2 x width), which passed at {pulse['rate_ghz']:.3f} GHz and failed at "
                       f"{pulse['failed_ghz']:.3f} GHz.")
    return "\n".join(lines[:-1]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bilt.study.taper", description=__doc__.splitlines()[0])
    parser.add_argument("--netlists", default=os.path.join("build", "extracted"), help="folder of CELL.spice")
    parser.add_argument("--docs", default=os.path.join("doc", "datasheets"))
    parser.add_argument("--run", help="run name (default: the commit and the date)")
    parser.add_argument("--workers", type=int, help="runs at a time (default: the core count)")
    parser.add_argument("--toggles", help=f"toggle figures for the later studies (default build/study/RUN/taper/{TOGGLES})")
    args = parser.parse_args(argv)
    run = args.run or runs.run_name()
    folder = os.path.join("build", "study", run, "taper")
    netlists = {cell: os.path.join(args.netlists, f"{cell}.spice") for cell in CELLS}
    try:
        results = measure(netlists, folder, args.workers)
        outlines = {cell: lef_pins(os.path.join("views", "lef", f"{cell}.lef")) for cell in CELLS}
    except (DatasheetError, taper_line.BenchError, spice.SpiceError, OSError) as error:
        print(f"bilt.study.taper: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    failed = checks(results)
    for line in failed:
        print(f"bilt.study.taper: {line}", file=sys.stderr)
    if failed:
        return 1
    os.makedirs(args.docs, exist_ok=True)
    for cell in CELLS:
        path = os.path.join(args.docs, f"{cell}.rst")
        with open(path, "w") as handle:
            handle.write(document(cell, results[cell], run, *outlines[cell]))
        print(f"wrote {path} from run {run}")
    toggles = args.toggles or toggles_path(run)
    try:
        write_toggles(toggles, results, run)
    except OSError as error:
        print(f"bilt.study.taper: {toggles}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
