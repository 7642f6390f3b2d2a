"""Stress testbench of the HBT slices and their columns: python -m bilt.benches.stress NAME ...,
described in Testbenches, section CML stress testbench. For each cell it prints the cell's name
and then vce_max, vcb_max, veb_reverse_max, ic_ratio_max and thin_oxide_vmax, each only where
the cell has such devices."""

import argparse
import collections
import csv
import importlib
import importlib.util
import itertools
import math
import operator
import os
import re
import sys
import types
from dataclasses import dataclass

from bilt import column as columns
from bilt import spice
from bilt.spice import SpiceError

NPN = "npn13g2"
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_NAMES = {NPN: "npn13G2"}
SUPPLIES = {"VCC": "vcc", "VDD": "vdd"}
GROUND = "VSS"
GROUND_NODES = ("0", "gnd")

# kit devices are calls of the kit's own subcircuits and are never flattened
KIT_DEVICES = frozenset(name.lower() for name in (
    "npn13G2", "npn13G2_5t", "npn13G2l", "npn13G2l_5t", "npn13G2v", "npn13G2v_5t", "pnpMPA",
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "bondpad", "ntap1", "ptap1", "isolbox",
    "dantenna", "dpantenna", "ddnwpsub", "dpwdnw", "schottky_nbl1", "nmoscl_2", "nmoscl_4",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
))
# terminals of the other elements that may stand inside a flattened instance
TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2}
# file-level lines that the testbench's copy of the cell keeps
KEPT_OUTSIDE = (".param", ".global", ".model", ".func", ".include", ".inc", ".lib")

ICMAX_A = 3.5e-3
ICMAX_LE_UM = 0.9

RAMP_S = 1e-6
HOLD_S = 2e-6
RAMP_STEP_S = 10e-9
SETTLE_WINDOW_S = 0.5e-6
SETTLE_V = 1e-3
SETTLE_SHARE = 1e-3
SETTLE_AHEAD = 10
TIME_TOLERANCE_S = 1e-12
PERIODS = 8

# the stress points of the cml rows, between which vcc_step steps VCC
VCC_STRESS_LOW = 2.25
VCC_STRESS_HIGH = 2.75
STEP_EDGE_S = 1e-9
BROWNOUT_V = 0.6
BROWNOUT_EDGE_S = 10e-9
BROWNOUT_S = 1.5e-6
LEAD_S = 100e-9
LARGEST_STEP_S = RAMP_STEP_S
FLOAT_OHM = "1g"

FIGURES = (
    ("vce", "vce_max", "V"),
    ("vcb", "vcb_max", "V"),
    ("veb_reverse", "veb_reverse_max", "V"),
    ("ic_ratio", "ic_ratio_max", "x ICMAX"),
    ("thin_oxide", "thin_oxide_vmax", "V"),
)
MOS_PAIRS = ("dg", "ds", "db", "gs", "gb", "sb")
SIGNED = ("vce", "vcb", "veb_reverse")
TABLE = "stress.txt"
# a saturated npn13G2 carries most of its current from base to emitter, so both leads are read
CURRENTS = {"ic": "collector", "ie": "emitter"}
STRESS_KEYS = ("inputs", "fixture", "rate_ghz")

class StressError(SpiceError):
    pass


# netlists

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)


def number(text):
    """Value of a SPICE number such as 0.9u or 2; ValueError for an expression."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text, path):
    """Lines with their continuations joined and inline comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*", "", raw).rstrip()
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def tokens(line):
    return [token for token in re.findall(r"(?:[^\s'{}]+|'[^']*'|\{[^}]*\})+", line) if token != "/"]


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    params: dict
    line: int


def device(line, index, path):
    """The npn13G2 or thin-oxide MOS device of one line, or None for any other line."""
    if line[0].lower() not in "xm":
        return None
    words = tokens(line)
    if not any(word.lower() in (NPN, *THIN_OXIDE) for word in words[1:]):
        return None
    positional = list(itertools.takewhile(lambda word: "=" not in word, words))
    rest = words[len(positional):]
    model = positional[-1].lower()
    if len(positional) != 6 or model not in (NPN, *THIN_OXIDE) or not all(re.fullmatch(r"[^=\s]+=\S+", word) for word in rest):
        raise StressError(f"{path}: cannot read the device line '{line}'")
    params = dict(word.lower().split("=", 1) for word in rest)
    return Device(positional[0], model, tuple(positional[1:5]), params, index)


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise StressError(f"no file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"{path} cannot be read as a netlist: {error}") from None


@dataclass(frozen=True)
class Definition:
    name: str
    ports: tuple
    header: str
    body: tuple
    parametrised: bool


def definitions(lines, path):
    """Every top-level .subckt of a file by lower-case name, and the lines outside them."""
    found, outside, depth, start = {}, [], 0, None
    for index, line in enumerate(lines):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise StressError(f"{path}: a .subckt line names no cell")
            if depth == 0:
                start = index
            depth += 1
        elif head == ".ends":
            depth -= 1
            if depth < 0:
                raise StressError(f"{path}: an .ends line closes no .subckt")
            if depth == 0:
                words = lines[start].split()
                ports = tuple(word for word in words[2:] if "=" not in word and word.lower() != "params:")
                definition = Definition(words[1], ports, lines[start], tuple(lines[start + 1:index]),
                                        len(ports) != len(words) - 2)
                # a cell may come twice where signoff joins the schematics of several cells
                if found.setdefault(words[1].lower(), definition) != definition:
                    raise StressError(f"{path}: {words[1]} is defined twice, differently")
        elif depth == 0:
            outside.append(line)
    if depth > 0:
        raise StressError(f"{path}: .subckt {lines[start].split()[1]} has no .ends")
    return found, outside


class Netlist:
    """One cell of a CDL or SPICE file, flattened through every subcircuit that the file defines:
    its ports, its npn13G2 and thin-oxide devices, and a copy for ngspice."""

    def __init__(self, path, name):
        self.path, self.name = path, name
        self.cells, self.outside = definitions(logical_lines(read_text(path), path), path)
        top = self.cells.get(name.lower())
        if top is None:
            raise StressError(f"{path}: no .subckt {name}")
        self.header, self.ports = top.header, list(top.ports)
        self.globals = {word.lower() for line in self.outside if line.split()[0].lower() == ".global" for word in line.split()[1:]}
        self.body = []
        self.expand(top, {}, "", "", ())
        self.devices = [found for index, line in enumerate(self.body) if (found := device(line, index, path))]
        names = collections.Counter(item.name.lower() for item in self.devices)
        twice = sorted(item for item, count in names.items() if count > 1)
        if twice:
            raise StressError(f"{path}: two devices of {name} are named {twice[0]}")

    def expand(self, cell, nets, devices, prefix, stack):
        """Appends the lines of cell to the body. nets maps its ports to the caller's nets; devices and
        prefix go before the names of its devices and inner nets, as the extraction names them."""

        def net(node):
            lowered = node.lower()
            if lowered in nets:
                return nets[lowered]
            if not stack or lowered in GROUND_NODES or lowered in self.globals:
                return node
            return prefix + node

        for line in cell.body:
            head = line.split()[0].lower()
            if head.startswith("*"):
                continue
            if head == ".subckt":
                raise StressError(f"{self.path}: {cell.name} holds a .subckt of its own")
            if head.startswith("."):
                if stack:
                    raise StressError(f"{self.path}: cannot flatten the line '{line}' of {cell.name}")
                self.body.append(line)
                continue
            words = tokens(line)
            positional = list(itertools.takewhile(lambda word: "=" not in word, words))
            letter = words[0][0].lower()
            if letter == "x":
                if len(positional) < 3:
                    raise StressError(f"{self.path}: cannot read the line '{line}'")
                called = positional[-1].lower()
                if called in self.cells and called not in KIT_DEVICES:
                    self.instance(cell, words, positional, net, devices, prefix, stack)
                    continue
                if called not in KIT_DEVICES:
                    raise StressError(f"{self.path}: {words[0]} of {cell.name} calls {positional[-1]}, "
                                      "which is neither a device of the kit nor a cell of the file")
                count = len(positional) - 2
            elif letter == "m":
                count = 4
            elif letter in TERMINALS:
                count = TERMINALS[letter]
            elif not stack:
                count = 0
            else:
                raise StressError(f"{self.path}: cannot flatten the line '{line}' of {cell.name}")
            if not stack:
                self.body.append(line)
                continue
            if len(positional) < count + 1 + (letter == "m"):
                raise StressError(f"{self.path}: cannot read the line '{line}' of {cell.name}")
            # the kit's MOS models are subcircuits, so an inner MOS becomes a call named as the extraction names it
            if letter == "x" or (letter == "m" and positional[5].lower().startswith("sg13_")):
                renamed = devices + words[0]
            else:
                renamed = words[0][0] + devices + words[0]
            self.body.append(" ".join([renamed, *map(net, words[1:count + 1]), *words[count + 1:]]))

    def instance(self, cell, words, positional, net, devices, prefix, stack):
        called = self.cells[positional[-1].lower()]
        if called.parametrised or len(positional) != len(words):
            raise StressError(f"{self.path}: {words[0]} of {cell.name} passes parameters to {called.name}, "
                              "which the testbench does not flatten")
        if called.name.lower() in (*stack, cell.name.lower()):
            raise StressError(f"{self.path}: {called.name} calls itself through {words[0]} of {cell.name}")
        given = positional[1:-1]
        if len(given) != len(called.ports):
            raise StressError(f"{self.path}: {words[0]} of {cell.name} gives {len(given)} nets to the "
                              f"{len(called.ports)} ports of {called.name}")
        nets = {port.lower(): net(node) for port, node in zip(called.ports, given)}
        self.expand(called, nets, f"{devices}{words[0]}_", f"{prefix}{words[0].lower()}_", (*stack, cell.name.lower()))

    @property
    def npns(self):
        return [item for item in self.devices if item.model == NPN]

    @property
    def thin(self):
        return [item for item in self.devices if item.model in THIN_OXIDE]

    def fingers(self):
        """Thin-oxide gate fingers of each model, ng times m of every device line."""
        counts = dict.fromkeys(THIN_OXIDE, 0)
        for item in self.thin:
            try:
                counts[item.model] += round(number(item.params.get("ng", "1")) * number(item.params.get("m", "1")))
            except ValueError:
                raise StressError(f"{self.path}: cannot read ng or m of {item.name}") from None
        return counts

    def spice(self):
        """The flat cell for ngspice: kit MOS as subcircuit calls, and a 0 V source on the collector and
        on the emitter of every npn13G2."""
        senses = {item.line: (index, item) for index, item in enumerate(self.npns)}
        text = [line for line in self.outside if line.split()[0].lower() in KEPT_OUTSIDE]
        text.append(self.header)
        for index, line in enumerate(self.body):
            line = kit_call(line)
            if index in senses:
                sense, item = senses[index]
                collector, base, emitter, substrate = item.nodes
                text += [f"Vstress_ic{sense} {collector} stress_ic{sense} 0", f"Vstress_ie{sense} {emitter} stress_ie{sense} 0"]
                line = " ".join([item.name, f"stress_ic{sense}", base, f"stress_ie{sense}", substrate, *tokens(line)[5:]])
            text.append(line)
        text.append(f".ends {self.name}")
        return "\n".join(text) + "\n"

    def fixture(self, fixture):
        """The subcircuits of the file that the fixture lines call, and every one that they call in
        turn, unflattened, in the order of the file and for ngspice."""
        wanted = set()
        queue = [self.called(line, f"fixture line '{line}'", check_order=True) for line in fixture if line[0].lower() == "x"]
        while queue:
            called = queue.pop()
            if called is not None and called not in wanted:
                wanted.add(called)
                cell = self.cells[called]
                queue += [self.called(line, f"{line.split()[0]} of {cell.name}") for line in cell.body if line[0].lower() == "x"]
        text = []
        for key, cell in self.cells.items():
            if key in wanted:
                text += [cell.header, *map(kit_call, cell.body), f".ends {cell.name}"]
        return "\n".join(text) + "\n" if text else ""

    def called(self, line, where, check_order=False):
        """The lower-case name of the cell of the file that an instance line calls, or None for a kit device."""
        words = tokens(line)
        positional = list(itertools.takewhile(lambda word: "=" not in word, words))
        if len(positional) < 2:
            raise StressError(f"{self.path}: cannot read {where}")
        called = positional[-1].lower()
        if called in KIT_DEVICES:
            return None
        if called == self.name.lower():
            raise StressError(f"{where} instantiates {self.name}, the cell under test")
        if called not in self.cells:
            raise StressError(f"{where} calls {positional[-1]}, which is neither a device of the kit nor a cell of {self.path}")
        given, ports = [word.lower() for word in positional[1:-1]], [port.lower() for port in self.cells[called].ports]
        if len(given) != len(ports):
            raise StressError(f"{where} gives {len(given)} nets to the {len(ports)} ports of {positional[-1]}")
        # a fixture line is written in the port order of the schematic, which an extracted netlist
        # need not keep
        if check_order and sorted(given) == sorted(ports) and given != ports:
            raise StressError(f"{where} names the ports of {positional[-1]} in another order than {self.path}, "
                              f"which has {' '.join(self.cells[called].ports)}")
        return called


def kit_call(line):
    """The line with a kit MOS device written as the call of the kit's subcircuit."""
    words = line.split()
    if line[0].lower() == "m" and len(words) > 5 and words[5].lower().startswith("sg13_"):
        return "X" + line
    return line


@dataclass(frozen=True)
class Npn:
    nx: float
    le_um: float

    @property
    def icmax_a(self):
        return ICMAX_A * self.nx * self.le_um / ICMAX_LE_UM


def npn_sizes(cdl):
    """Nx and le of every npn13G2 of the CDL, by lower-case name."""
    sizes = {}
    for item in cdl.npns:
        try:
            nx = number(item.params["nx"])
            le_um = number(item.params["le"]) * 1e6
        except (KeyError, ValueError):
            raise StressError(f"{cdl.path}: cannot read Nx and le of {item.name}") from None
        if not (nx > 0 and le_um > 0):
            raise StressError(f"{cdl.path}: {item.name} has Nx {nx:g} and le {le_um:g} um, not both positive")
        sizes[item.name.lower()] = Npn(nx, le_um)
    return sizes


def matched(cdl, simulated):
    """The CDL name of every simulated npn13G2, by lower-case name.

    Every device is matched to a CDL device on the same collector, base, emitter and substrate
    nets. A device keeps its CDL name where the extraction kept it and the nets agree; devices that
    the extraction named afresh, such as repeated followers in parallel, take the remaining CDL
    devices on their nets, which makes them interchangeable.
    """
    # an rc extraction names the pieces of net N as N__*
    def nets(item):
        return tuple(node.split("__")[0].lower() for node in item.nodes)

    free = {}
    for item in cdl.npns:
        free.setdefault(nets(item), []).append(item.name.lower())
    mapping, left = {}, []
    for item in simulated.npns:
        pool = free.get(nets(item), [])
        if item.name.lower() in pool:
            pool.remove(item.name.lower())
            mapping[item.name.lower()] = item.name.lower()
        else:
            left.append(item)
    for item in left:
        pool = free.get(nets(item))
        if not pool:
            drawn = sorted(name for group in free.values() for name in group)
            raise StressError(f"{simulated.path}: npn13G2 {item.name} on {' '.join(item.nodes)} matches none of the "
                              f"CDL's remaining devices {' '.join(drawn) or 'none'}")
        mapping[item.name.lower()] = pool.pop(0)
    unmatched = sorted(name for group in free.values() for name in group)
    if unmatched:
        raise StressError(f"{simulated.path} has no npn13G2 for {' '.join(unmatched)} of the CDL")
    return mapping


def compare(cdl, simulated, sizes):
    """Fails where the simulated netlist does not hold the CDL's npn13G2 devices and thin-oxide
    fingers; returns the sizes of the simulated devices, by their lower-case names."""
    mapping = matched(cdl, simulated)
    for item in simulated.npns:
        size = sizes[mapping[item.name.lower()]]
        if "nx" in item.params:
            try:
                nx = number(item.params["nx"])
            except ValueError:
                raise StressError(f"{simulated.path}: cannot read Nx of {item.name}") from None
            if nx != size.nx:
                raise StressError(f"{simulated.path}: {item.name} has Nx {nx:g}, the CDL {size.nx:g}")
    drawn, found = cdl.fingers(), simulated.fingers()
    for model in THIN_OXIDE:
        if drawn[model] != found[model]:
            raise StressError(f"{simulated.path} has {found[model]} {model} fingers, the CDL {drawn[model]}")
    return {name: sizes[cdl_name] for name, cdl_name in mapping.items()}


# slice description

@dataclass(frozen=True)
class Input:
    ports: tuple
    low: str
    high: str

    def label(self):
        return "/".join(self.ports)


LEVEL = re.compile(r"\s*(?:(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)|([a-z_]\w*)|([-+*/()]))", re.IGNORECASE)


def level(text):
    """A level of vcc, vdd and numbers as an expression of the supply nodes."""
    text, parts, position = str(text), [], 0
    while position < len(text.rstrip()):
        match = LEVEL.match(text, position)
        if not match or (match.group(2) and match.group(2).lower() not in SUPPLIES.values()):
            raise StressError(f"input level '{text}' is not an expression of vcc, vdd and numbers")
        parts.append(f"v({match.group(2).lower()})" if match.group(2) else match.group(1) or match.group(3))
        position = match.end()
    if not parts:
        raise StressError("an input level is empty")
    return "(" + " ".join(parts) + ")"


def checked(ports, stress):
    """Inputs, fixture lines and rate of a STRESS dict, checked against the ports."""
    stress = stress or {}
    unknown = sorted(set(stress) - set(STRESS_KEYS))
    if unknown:
        raise StressError(f"STRESS has unknown keys {', '.join(unknown)}")
    names = [port.name for port in ports]
    inputs, taken = [], set()
    for key, levels in dict(stress.get("inputs", {})).items():
        members = (key,) if isinstance(key, str) else tuple(key)
        if len(members) not in (1, 2):
            raise StressError(f"STRESS input {key} is neither a port nor a pair")
        for member in members:
            if member not in names or member in SUPPLIES or member == GROUND or member in taken:
                raise StressError(f"STRESS input {member} is no free signal port of the cell")
            taken.add(member)
        if isinstance(levels, str) or len(levels) != 2:
            raise StressError(f"STRESS input {key} needs a low and a high level")
        inputs.append(Input(members, level(levels[0]), level(levels[1])))
    fixture = stress.get("fixture", ())
    fixture = fixture.splitlines() if isinstance(fixture, str) else list(fixture)
    fixture = [line.strip() for line in fixture if line.strip()]
    for line in fixture:
        if line[0].lower() == "x" and re.search(r"\sm\s*=", line, re.IGNORECASE):
            raise StressError(f"STRESS fixture line '{line}' puts m= on a subcircuit")
    rate = stress.get("rate_ghz")
    if rate is not None and not (isinstance(rate, (int, float)) and rate > 0):
        raise StressError(f"STRESS rate_ghz {rate!r} is not a positive number")
    for port in ports:
        if port.use in ("power", "ground") and port.name not in (*SUPPLIES, GROUND):
            raise StressError(f"supply port {port.name} is none of VCC, VDD and VSS")
    return inputs, fixture, rate


def floating(ports, inputs, fixture):
    """Ports that no source of the testbench, input or fixture line reaches."""
    driven = {*SUPPLIES, GROUND, *(member for item in inputs for member in item.ports)}
    named = {word.lower() for line in fixture for word in re.split(r"[\s(),=]+", line)}
    return [port.name for port in ports if port.name not in driven and port.name.lower() not in named]


# states

@dataclass(frozen=True)
class State:
    name: str
    supplies: str
    inputs: str
    vcc: str
    vdd: str
    selectors: tuple
    analysis: str
    stop: float = None
    holds: tuple = ()


def ramp(parameter, start):
    held = f" {start:g} 0" if start else ""
    return f"PWL(0 0{held} {start + RAMP_S:g} {{{parameter}}})"


def states(inputs, rate_ghz):
    """The states that are run, and the skipped ones as (name, reason). A transient state gives its
    stop time and every hold that must end settled, as (name, end time)."""
    run = []
    combinations = list(itertools.product((0, 1), repeat=len(inputs)))
    for supplies, vdd, prefix in (("VCC and VDD on", "{vdd}", "dc"), ("VCC on, VDD at 0", "0", "vdd0")):
        for combination in combinations:
            words = [("high" if bit else "low") for bit in combination]
            if len(inputs) > 1:
                words = [f"{item.ports[0].lower()}_{word}" for item, word in zip(inputs, words)]
            described = ", ".join(f"{item.label()} {'high' if bit else 'low'}" for item, bit in zip(inputs, combination))
            run.append(State("_".join([prefix, *words]), supplies, described or "none", "{vcc}", vdd,
                             tuple(str(bit) for bit in combination), "op"))
    skipped = []
    if inputs and rate_ghz:
        period = 1e-9 / rate_ghz
        edge = period / 10
        wave = f"PULSE(0 1 {period / 2:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})"
        stop = f"{(PERIODS + 0.5) * period:g}"
        run.append(State("toggle", "VCC and VDD on", f"square wave at {rate_ghz:g} GHz", "{vcc}", "{vdd}",
                         (wave,) * len(inputs), f"tran {period / 100:g} {stop} 0 {period / 50:g}", float(stop)))
    else:
        skipped.append(("toggle", "the slice has no rate_ghz" if inputs else "the slice has no inputs"))
    low = ", ".join(f"{item.label()} low" for item in inputs) or "none"
    second = RAMP_S + HOLD_S
    settled = 2 * second
    step = f"tran {RAMP_STEP_S:g} {{stop:g}} 0 {RAMP_STEP_S:g}"
    zeros = ("0",) * len(inputs)
    two = (("hold between the ramps", second), ("final hold", settled))
    run += [
        State("vdd0_ramp", "VCC ramped in 1 us, VDD at 0", low, ramp("vcc", 0), "0", zeros, step.format(stop=second),
              second, (("final hold", second),)),
        State("vcc_first", f"VCC ramped in 1 us, VDD ramped at {second * 1e6:g} us", low, ramp("vcc", 0), ramp("vdd", second),
              zeros, step.format(stop=settled), settled, two),
        State("vdd_first", f"VDD ramped in 1 us, VCC ramped at {second * 1e6:g} us", low, ramp("vcc", second), ramp("vdd", 0),
              zeros, step.format(stop=settled), settled, two),
    ]
    stepped, holds = excursion(f"{VCC_STRESS_LOW:g}", f"{VCC_STRESS_HIGH:g}", STEP_EDGE_S, "hold at the stepped level", HOLD_S)
    run.append(State("vcc_step", f"VCC at {VCC_STRESS_LOW:g} V, stepped to {VCC_STRESS_HIGH:g} V and back, "
                     f"each step in {STEP_EDGE_S * 1e9:g} ns, VDD on", low, stepped, "{vdd}", zeros, edges(holds[-1][1]),
                     holds[-1][1], holds))
    # the dip's length belongs to the state, so only its recovery must end settled. At -40 C the
    # buffer's pair emitters still drift through leakage at the end of the dip, and a dip of 20 us
    # left every figure of the cell unchanged
    dropped, holds = excursion("{vcc}", f"{BROWNOUT_V:g}", BROWNOUT_EDGE_S, "hold at the low level", BROWNOUT_S)
    run.append(State("brownout", f"VCC down to {BROWNOUT_V:g} V for {BROWNOUT_S * 1e6:g} us and back, "
                     f"each edge in {BROWNOUT_EDGE_S * 1e9:g} ns, VDD on", low, dropped, "{vdd}", zeros, edges(holds[-1][1]),
                     holds[-1][1], holds[1:]))
    return run, skipped


def excursion(base, level, edge, name, held):
    """VCC at base, moved to level at LEAD_S in edge, held for held, moved back in edge and held for
    HOLD_S; the waveform and its two holds, as (name, end time)."""
    # an edge gets a corner every STEP_EDGE_S, because ngspice cuts its step at every corner. With
    # only the two ends of the 10 ns brownout edge, the extracted bilt_bias_over_taper4 at ss and
    # 125 C stopped on a time step too small, as the falling collector supply drives the unit
    # sources on VBIAS into saturation.
    count = max(1, round(edge / STEP_EDGE_S))
    shares = [step / count for step in range(count + 1)]
    corners = [(0, base)]
    corners += [(LEAD_S + edge * share, between(base, level, share)) for share in shares]
    corners += [(LEAD_S + edge + held + edge * share, between(level, base, share)) for share in shares]
    points = " ".join(f"{time:.9g} {value}" for time, value in corners)
    stop = float(f"{corners[-1][0] + HOLD_S:.9g}")
    return f"PWL({points})", ((name, LEAD_S + edge + held), ("final hold", stop))


def between(origin, target, share):
    """A level share of the way from origin to target, where either may be a {vcc} expression."""
    if share in (0, 1):
        return (origin, target)[round(share)]
    first, second = (value.strip("{}") for value in (origin, target))
    return f"{{{first}+({second}-{first})*{share:g}}}"


def edges(stop):
    return f"tran {LARGEST_STEP_S:g} {stop:.9g} 0 {LARGEST_STEP_S:g}"


# testbench

def node(name, ports):
    """Probe of a node of the cell's body; a port is probed on its top-level net, which has its name."""
    lowered = name.lower()
    if lowered in GROUND_NODES:
        return "0"
    return f"v({lowered})" if lowered in ports else f"v(xdut.{lowered})"


def probes(netlist):
    """(vector, terms, device, quantity) of every judged quantity of every device, and the vectors to save.
    terms are the two node probes whose difference is judged, or the one sense current."""
    ports = {port.lower() for port in netlist.ports}
    measured = []
    for index, item in enumerate(netlist.npns):
        c, b, e, _ = (node(name, ports) for name in item.nodes)
        measured += [
            (f"s{index}_vce", (c, e), item, "vce"),
            (f"s{index}_vcb", (c, b), item, "vcb"),
            (f"s{index}_veb", (e, b), item, "veb_reverse"),
            (f"s{index}_ic", (f"i(v.xdut.vstress_ic{index})",), item, "ic"),
            (f"s{index}_ie", (f"i(v.xdut.vstress_ie{index})",), item, "ie"),
        ]
    for index, item in enumerate(netlist.thin):
        terminals = dict(zip("dgsb", (node(name, ports) for name in item.nodes)))
        measured += [(f"m{index}_{pair}", (terminals[pair[0]], terminals[pair[1]]), item, pair) for pair in MOS_PAIRS]
    saved = sorted({term for _, terms, _, _ in measured for term in terms if term != "0"})
    return measured, saved


def source_lines(ports, inputs, fixture, state):
    lines = [f"Vstress_vcc VCC 0 {state.vcc}", f"Vstress_vdd VDD 0 {state.vdd}", f"Vstress_vss {GROUND} 0 0"]
    for index, (item, selector) in enumerate(zip(inputs, state.selectors)):
        lines.append(f"Vstress_sel{index} stress_sel{index} 0 {selector}")
        low, high = item.low, item.high
        lines.append(f"Bstress_{item.ports[0]} {item.ports[0]} 0 V = max(0, {low} + ({high} - {low}) * v(stress_sel{index}))")
        if len(item.ports) == 2:
            lines.append(f"Bstress_{item.ports[1]} {item.ports[1]} 0 V = max(0, {high} + ({low} - {high}) * v(stress_sel{index}))")
    lines += [f"Rstress_{name} {name} {GROUND} {FLOAT_OHM}" for name in floating(ports, inputs, fixture)]
    return lines + fixture


def deck(name, netlist, header, dut, ports, inputs, fixture, state, cells=None):
    measured, saved = probes(netlist)
    # a cell whose devices all sit on ground still gives the table a column
    written = saved or [f"v({GROUND.lower()})"]
    lines = [f"* stress of {name}, state {state.name}", f".include {header}", f".include {dut}"]
    if cells:
        lines.append(f".include {cells}")
    lines += source_lines(ports, inputs, fixture, state)
    lines.append(f"Xdut {' '.join(netlist.ports)} {name}")
    # numdgt 16 writes every value with 17 digits, which a double needs to be read back exactly
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=16",
              "save " + " ".join(written), state.analysis, f"wrdata {TABLE} {' '.join(written)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", measured, written


class Table:
    """The vectors that ngspice wrote for one state, by name, after the time or sweep scale."""

    def __init__(self, path, vectors, stop=None):
        self.path = path
        if not os.path.isfile(path):
            raise StressError(f"ngspice wrote no table {path}")
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
        if not lines:
            raise StressError(f"the table {path} is empty")
        names = [name.lower() for name in lines[0][1:]]
        missing = [vector for vector in vectors if vector not in names]
        if missing:
            raise StressError(f"the table {path} has no column {missing[0]}")
        rows = []
        for number, words in enumerate(lines[1:], start=2):
            if len(words) != len(names) + 1:
                raise StressError(f"line {number} of the table {path} holds {len(words)} values where "
                                  f"{len(names) + 1} were written")
            try:
                row = [float(word) for word in words]
            except ValueError:
                raise StressError(f"line {number} of the table {path} is not a row of numbers") from None
            if not all(map(math.isfinite, row)):
                raise StressError(f"line {number} of the table {path} holds a value that is not finite")
            rows.append(row)
        if not rows:
            raise StressError(f"the table {path} holds no row")
        columns = list(zip(*rows))
        self.scale = columns[0]
        self.columns = dict(zip(names, columns[1:]))
        if stop is not None and self.scale[-1] < stop * (1 - 1e-9):
            raise StressError(f"the table {path} ends at {self.scale[-1] * 1e6:.6g} us, before the stop time "
                              f"{stop * 1e6:.6g} us")
        self.cache = {}

    def series(self, terms):
        """The judged quantity at every time point: the difference of two nodes or one current."""
        if terms not in self.cache:
            zeros = (0.0,) * len(self.scale)
            plus, minus = (self.columns[term] if term != "0" else zeros for term in (*terms, "0")[:2])
            self.cache[terms] = tuple(map(operator.sub, plus, minus))
        return self.cache[terms]


def judged(quantity, series):
    """The series as its maximum is judged: signed for the npn13G2 voltages, its size for the rest."""
    return series if quantity in SIGNED else tuple(map(abs, series))


def maxima(measured, table):
    """The largest value of every judged quantity over the table: signed for the npn13G2 voltages, in
    either direction for the currents and the thin-oxide pairs."""
    values = {}
    for vector, terms, _, quantity in measured:
        value = max(judged(quantity, table.series(terms)))
        # kept to the seven digits that ngspice's print gave, so that the tables and figures read
        # exactly as they did when ngspice computed the maxima
        values[vector] = float(f"{value:.6e}")
    return values


def settling(name, state, measured, table, sizes):
    """Fails where a judged quantity has not settled at the end of a hold of the state. Over the last
    SETTLE_WINDOW_S it must move by at most its band (SETTLE_V for a voltage, SETTLE_SHARE of the
    device's ICMAX for a current), or else stay under the largest value that it reached in the state
    by more than SETTLE_AHEAD times what it moved, so that it cannot reach a new largest value within
    as many more windows."""
    for hold, end in state.holds:
        inside = [index for index, time in enumerate(table.scale) if time <= end + TIME_TOLERANCE_S]
        opening = [index for index in inside if table.scale[index] <= end - SETTLE_WINDOW_S + TIME_TOLERANCE_S]
        if len(opening) < 2 or table.scale[inside[-1]] < end - TIME_TOLERANCE_S:
            raise StressError(f"the table {table.path} does not cover the last {SETTLE_WINDOW_S * 1e6:g} us of the "
                              f"{hold} of {state.name}, which ends at {end * 1e6:g} us")
        # the trapezoidal rule leaves a node alternating from one time point to the next for
        # microseconds after a fast edge (1 mV on the cml buffer after the 1 ns steps), so the mean
        # of every two successive points is judged, which cancels the alternation and keeps a
        # drift. The window starts one point early, so that the means span the whole window.
        first, last = opening[-2], inside[-1] + 1
        moves, worst = {}, None
        for _, terms, item, quantity in measured:
            key = (terms, quantity in SIGNED)
            if key not in moves:
                whole = judged(quantity, table.series(terms))
                series = whole[first:last]
                means = [(earlier + later) / 2 for earlier, later in zip(series, series[1:])]
                moves[key] = (max(means) - min(means), max(whole) - max(means))
            moved, below = moves[key]
            if quantity in CURRENTS:
                band, scale, unit = SETTLE_SHARE * sizes[item.name.lower()].icmax_a, 1e6, "uA"
                label = f"{CURRENTS[quantity]} current"
            else:
                band, scale, unit = SETTLE_V, 1e3, "mV"
                label = quantity.removesuffix("_reverse") if item.model == NPN else f"{'-'.join(quantity)} voltage"
            if moved <= band or below > SETTLE_AHEAD * moved:
                continue
            if worst is None or moved / band > worst[0]:
                worst = (moved / band, f"{label} of {item.name} moved by {moved * scale:.3g} {unit}, more than "
                                       f"{band * scale:.3g} {unit}, and lies within {SETTLE_AHEAD:g} times that of "
                                       f"its largest value")
        if worst:
            raise StressError(f"{name} has not settled in state {state.name} at the end of its {hold}: {worst[1]} "
                              f"over the last {SETTLE_WINDOW_S * 1e6:g} us")


# results

@dataclass(frozen=True)
class Reading:
    device: str
    model: str
    quantity: str
    value: float
    state: str
    terminals: str = ""


def readings(measured, values, sizes, state):
    """Readings of one state: the npn figures, and the largest pair of each thin-oxide device."""
    found, largest = [], {}
    for vector, _, item, quantity in measured:
        value = values[vector]
        if item.model == NPN:
            terminal = CURRENTS.get(quantity, "")
            if terminal:
                quantity, value = "ic_ratio", value / sizes[item.name.lower()].icmax_a
            found.append(Reading(item.name, item.model, quantity, value, state, terminal))
        elif item.name not in largest or value > largest[item.name].value:
            largest[item.name] = Reading(item.name, item.model, "thin_oxide", value, state, "-".join(quantity))
    return found + list(largest.values())


def worst(found):
    """The largest reading of every device and quantity; the earlier one of equal readings."""
    chosen = {}
    for reading in found:
        key = (reading.device, reading.quantity)
        if key not in chosen or reading.value > chosen[key].value:
            chosen[key] = reading
    return list(chosen.values())


def figures(found):
    """The largest value of every quantity over devices and states, for the quantities that were read."""
    result = {}
    for quantity, figure, _ in FIGURES:
        values = [reading.value for reading in found if reading.quantity == quantity]
        if values:
            result[figure] = max(values)
    return result


def write_tables(folder, chosen, run, skipped):
    units = {quantity: unit for quantity, _, unit in FIGURES}
    order = [quantity for quantity, _, _ in FIGURES]
    with open(os.path.join(folder, "stress_devices.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "model", "quantity", "worst", "unit", "state", "terminals"])
        for reading in sorted(chosen, key=lambda item: (item.device.lower(), order.index(item.quantity))):
            writer.writerow([reading.device, KIT_NAMES.get(reading.model, reading.model), reading.quantity, f"{reading.value:.6g}",
                             units[reading.quantity], reading.state, reading.terminals])
    with open(os.path.join(folder, "stress_states.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["state", "run", "supplies", "inputs"])
        for state in run:
            writer.writerow([state.name, "yes", state.supplies, state.inputs])
        for name, reason in skipped:
            writer.writerow([name, "no", "", f"skipped: {reason}"])


# entry points

def measure(name, cdl, ports, stress=None, netlist=None, header=None, folder="."):
    """Runs every state of one cell and returns its figures; writes the tables into folder.

    ports are the slice's PORTS and stress its STRESS dict. netlist is the simulated file (the CDL
    where None) and header a file of models, temperature and the parameters vcc and vdd.
    """
    drawn = Netlist(cdl, name)
    if [port.lower() for port in drawn.ports] != [port.name.lower() for port in ports]:
        raise StressError(f"{cdl}: ports {' '.join(drawn.ports)} of {name} are not the slice's {' '.join(p.name for p in ports)}")
    if not drawn.devices:
        raise StressError(f"{cdl}: {name} has no npn13G2 or thin-oxide device to judge")
    sizes = npn_sizes(drawn)
    simulated = drawn if netlist is None else Netlist(netlist, name)
    if simulated is not drawn:
        sizes = compare(drawn, simulated, sizes)
        if sorted(port.lower() for port in simulated.ports) != sorted(port.lower() for port in drawn.ports):
            raise StressError(f"{netlist}: ports {' '.join(simulated.ports)} of {name} are not those of the CDL")
    inputs, fixture, rate = checked(ports, stress)
    subcircuits = simulated.fixture(fixture)
    if header is None:
        raise StressError("no header of models and parameters")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    dut = os.path.join(folder, "dut.spice")
    with open(dut, "w") as handle:
        handle.write(simulated.spice())
    cells = None
    if subcircuits:
        cells = os.path.join(folder, "fixture.spice")
        with open(cells, "w") as handle:
            handle.write(subcircuits)
    run, skipped = states(inputs, rate)
    found = []
    for state in run:
        text, measured, written = deck(name, simulated, os.path.abspath(header), dut, ports, inputs, fixture, state, cells)
        where = os.path.join(folder, state.name)
        spice.run(text, where)
        table = Table(os.path.join(where, TABLE), written, state.stop)
        settling(name, state, measured, table, sizes)
        found += readings(measured, maxima(measured, table), sizes, state.name)
    chosen = worst(found)
    write_tables(folder, chosen, run, skipped)
    return figures(chosen)


def slice_module(name, given=None):
    """What describes the cell: given as a dotted name or a .py file, else its slice or column in bilt.cells."""
    if given is None:
        from bilt import cells
        try:
            entry = cells.lookup(name)
        except KeyError:
            raise StressError(f"no cell named {name} in bilt.cells; name its module with --slice") from None
        if isinstance(entry, columns.Column):
            return column_slice(entry)
        if not hasattr(entry, "kind"):
            raise StressError(f"{name} is no slice of bilt.cells")
        return entry.kind
    try:
        if given.endswith(".py"):
            spec = importlib.util.spec_from_file_location(os.path.splitext(os.path.basename(given))[0], given)
            module = importlib.util.module_from_spec(spec)
            spec.loader.exec_module(module)
            return module
        return importlib.import_module(given)
    except (ImportError, OSError) as error:
        raise StressError(f"slice module {given} cannot be loaded: {error}") from None


def column_slice(column):
    """PORTS and STRESS of a column, from those of its slots. A slot's own ports take the slot's
    index in its inputs and fixture lines, and a line that two slots share is placed once."""
    slots = [slice_module(slot) for slot in column.slots]
    slot_ports = [getattr(module, "PORTS", None) for module in slots]
    if not all(slot_ports):
        raise StressError(f"a slot of {column.name} has no PORTS")
    try:
        ports = columns.ports(column, slot_ports)
    except columns.ColumnError as error:
        raise StressError(str(error)) from None
    keep = columns.shared(column)
    inputs, fixture, elements, rates = {}, [], {}, set()
    for index, (module, own_ports) in enumerate(zip(slots, slot_ports)):
        description = getattr(module, "STRESS", None) or {}
        unknown = sorted(set(description) - set(STRESS_KEYS))
        if unknown:
            raise StressError(f"STRESS of {module.__name__} has unknown keys {', '.join(unknown)}")
        own = {port.name: columns.own_name(port.name, index) for port in own_ports if port.name not in keep}
        for key, levels in dict(description.get("inputs", {})).items():
            members = tuple(own.get(member, member) for member in ((key,) if isinstance(key, str) else key))
            key = members[0] if len(members) == 1 else members
            if inputs.setdefault(key, levels) != levels:
                raise StressError(f"slots of {column.name} give the input {key} different levels")
        lines = description.get("fixture", ())
        for line in lines.splitlines() if isinstance(lines, str) else lines:
            words = line.split()
            if not words:
                continue
            nets = " ".join(words[1:])
            for port, renamed in own.items():
                nets = re.sub(rf"(?<![\w.]){re.escape(port)}(?!\w)", renamed, nets, flags=re.IGNORECASE)
            # a line on a slot's own port is the slot's own, so its element takes the index too
            own_line = nets != " ".join(words[1:]) and words[0][0] not in ".*"
            element = columns.own_name(words[0], index) if own_line else words[0]
            line = f"{element} {nets}".strip()
            if line in fixture:
                continue
            element = element.lower()
            if element[0] not in ".*" and elements.setdefault(element, line) != line:
                raise StressError(f"slots of {column.name} both place {line.split()[0]} in their fixtures")
            fixture.append(line)
        if description.get("rate_ghz") is not None:
            rates.add(description["rate_ghz"])
    if len(rates) > 1:
        raise StressError(f"the slots of {column.name} toggle at different rates")
    stress = {"inputs": inputs, "fixture": fixture, **({"rate_ghz": rates.pop()} if rates else {})}
    return types.SimpleNamespace(__name__=column.name, PORTS=ports, STRESS=stress)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bilt.benches.stress",
                                     description="npn13G2 and thin-oxide stress of slices and columns")
    parser.add_argument("names", nargs="+", metavar="NAME")
    parser.add_argument("--cdl", help="the schematic of every named cell (default views/cdl/NAME.cdl)")
    parser.add_argument("--netlist", help="the simulated netlist of every named cell (default $SIGNOFF_NETLIST, else the CDL)")
    parser.add_argument("--slice", help="module or .py file with PORTS and STRESS of a single cell (default the cell's in bilt.cells)")
    spice.corner_options(parser)
    parser.add_argument("--dir", help="run folder, with a folder for each cell (default $SIGNOFF_DIR, else build/stress)")
    args = parser.parse_args(argv)
    results = {}
    try:
        if args.slice and len(args.names) > 1:
            raise StressError("--slice describes a single cell")
        if len(set(args.names)) != len(args.names):
            raise StressError("a cell is named twice")
        folder, header = spice.bench_folder(args, os.path.join("build", "stress"))
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        for name in args.names:
            module = slice_module(name, args.slice)
            ports = getattr(module, "PORTS", None)
            if not ports:
                raise StressError(f"slice module {module.__name__} has no PORTS")
            results[name] = measure(name, args.cdl or os.path.join("views", "cdl", f"{name}.cdl"), ports,
                                    getattr(module, "STRESS", None), netlist, header, os.path.join(folder, name))
    except (SpiceError, OSError) as error:
        print(f"bilt.benches.stress: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name, result in results.items():
        print(name)
        for _, figure, _ in FIGURES:
            if figure in result:
                print(f"{figure} = {result[figure]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
