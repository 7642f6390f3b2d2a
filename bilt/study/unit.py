"""Input capacitance and self-loading of the unit inverter, at tt, on its extracted netlist.

Cin is the charge that the input source delivers over one full edge, divided by VDD, with a
second unit inverter as the load (fanout of one); the figure is the mean of both edges. Gamma
comes from the delay of the unit inverter, driven by another unit inverter, into k Cin for
k = 1 to 6: the mean of the rise and fall delay is a + b k, and gamma = a / b. The measured Cin
is held against the gate capacitance that the unit's gate areas give under the thin-oxide
thicknesses of the SG13G2 Process Specification (section 2.16).

    python -m bilt.study.unit [--netlist build/extracted/bilt_unit_inv.spice] [--run build/study/unit]
"""

import argparse
import os
import sys

from bilt import sizing, spice, template
from bilt.slices import taper

VDD = 1.2
LOADS = (1, 2, 3, 4, 5, 6)
DRIFT_LIMIT = 0.02

# the oxide-only figure leaves out overlap, fringe and wiring and counts the whole gate charge
# over the full swing, so it is held within a factor of 1.5 either way, which still fails a
# cin that is doubled or halved
HAND_FACTOR = 1.5


class StudyError(RuntimeError):
    pass


def unit_inv(instance, net_in, net_out):
    """An instance of bilt_unit_inv with its ports in declared order; the channel ports go to ground."""
    nets = {"IN": net_in, "LINE": net_out, "VDD": "vdd"}
    return f"{instance} {' '.join(nets.get(port.name, '0') for port in taper.PORTS)} bilt_unit_inv\n"


def header(netlist):
    models = os.path.join(spice.kit(), "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    return (
        f".lib {models} mos_tt\n"
        f".include {os.path.abspath(netlist)}\n"
        ".temp 25\n"
        ".option reltol=1e-4\n"
        f"Vdd vdd 0 {VDD}\n"
    )


def cin_deck(netlist):
    return (
        "* unit inverter input capacitance\n" + header(netlist) +
        f"Vin in 0 PWL(0 0 1n 0 1.1n {VDD} 4n {VDD} 4.1n 0 7n 0)\n"
        + unit_inv("Xdut", "in", "out") + unit_inv("Xload", "out", "o2") +
        ".tran 2p 7n\n"
        ".control\nset num_threads=1\nrun\n"
        "meas tran q_rise integ i(Vin) from=0.9n to=3.9n\n"
        "meas tran q_fall integ i(Vin) from=3.9n to=6.9n\n"
        "quit\n.endc\n.end\n"
    )


def delay_deck(netlist, load_ff):
    return (
        "* unit inverter delay into a capacitor\n" + header(netlist) +
        f"Vin in 0 PWL(0 0 1n 0 1.05n {VDD} 4n {VDD} 4.05n 0 8n 0)\n"
        + unit_inv("Xdrv", "in", "a") + unit_inv("Xdut", "a", "out") +
        f"Cload out 0 {load_ff}f\n"
        ".tran 1p 8n\n"
        ".control\nset num_threads=1\nrun\n"
        f"meas tran t_rise trig v(a) val={VDD / 2} fall=1 targ v(out) val={VDD / 2} rise=1\n"
        f"meas tran t_fall trig v(a) val={VDD / 2} rise=1 targ v(out) val={VDD / 2} fall=1\n"
        "quit\n.endc\n.end\n"
    )


def run(deck, folder, names):
    try:
        return spice.parse(spice.run(deck, folder), names)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


def fit(xs, ys):
    n = len(xs)
    if n < 2 or len(set(xs)) < 2:
        raise StudyError("a line needs two distinct points")
    mx, my = sum(xs) / n, sum(ys) / n
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    return my - b * mx, b


def measure(netlist, folder):
    if not os.path.isfile(netlist):
        raise StudyError(f"no extracted netlist {netlist}; run make extract")
    charge = run(cin_deck(netlist), os.path.join(folder, "cin"), ("q_rise", "q_fall"))
    cin_ff = (abs(charge["q_rise"]) + abs(charge["q_fall"])) / 2 / VDD * 1e15
    delays = []
    for k in LOADS:
        t = run(delay_deck(netlist, k * cin_ff), os.path.join(folder, f"load{k}"), ("t_rise", "t_fall"))
        if t["t_rise"] <= 0 or t["t_fall"] <= 0:
            raise StudyError(f"load {k}: a delay is not positive")
        delays.append((t["t_rise"] + t["t_fall"]) / 2 * 1e12)
    a, b = fit(list(LOADS), delays)
    return {"cin_ff": cin_ff, "gamma": a / b, "tau_ps": b, "delays_ps": delays}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/extracted/bilt_unit_inv.spice")
    parser.add_argument("--run", default="build/study/unit")
    parser.add_argument("--check", action="store_true", help="fail on a drift above 2 %% from the constants in bilt.sizing, "
                        f"or on a cin more than a factor of {HAND_FACTOR} from the oxide figure")
    args = parser.parse_args(argv)
    result = measure(args.netlist, args.run)
    print(f"cin_ff = {result['cin_ff']:.3f}")
    print(f"gamma = {result['gamma']:.3f}")
    print(f"tau_ps = {result['tau_ps']:.3f}")
    print("delays_ps = " + " ".join(f"{d:.2f}" for d in result["delays_ps"]))
    hand = unit_hand_cin_ff()
    print(f"cin_hand_ff = {hand:.3f}")
    print(f"cin_over_hand = {result['cin_ff'] / hand:.3f}")
    if args.check:
        failed = drift(result) + hand_check(result["cin_ff"], hand)
        for line in failed:
            print(line)
        return 1 if failed else 0
    return 0


def hand_cin_ff(wn_um, wp_um, length_um, tox_nmos=None, tox_pmos=None):
    """Gate capacitance of an inverter from its gate areas and the specified oxide thicknesses, in fF."""
    tox_nmos = sizing.TOX_NMOS_ANGSTROM if tox_nmos is None else tox_nmos
    tox_pmos = sizing.TOX_PMOS_ANGSTROM if tox_pmos is None else tox_pmos
    return (sizing.oxide_capacitance_ff(wn_um * length_um, tox_nmos)
            + sizing.oxide_capacitance_ff(wp_um * length_um, tox_pmos))


def unit_hand_cin_ff():
    unit = sizing.unit_stage()
    return hand_cin_ff(unit.wn_total, unit.wp_total, template.GATE_LENGTH)


def hand_check(cin_ff, hand_ff, factor=HAND_FACTOR):
    """Lines naming a measured cin that lies more than factor from the hand calculation."""
    ratio = cin_ff / hand_ff if hand_ff > 0 else float("nan")
    if 1.0 / factor <= ratio <= factor:
        return []
    return [f"hand: measured cin {cin_ff:.3f} fF is {ratio:.3f} times the oxide figure "
            f"{hand_ff:.3f} fF, outside a factor of {factor}"]


def drift(result, limit=DRIFT_LIMIT):
    """Lines naming each constant of bilt.sizing that the measurement left by more than limit."""
    failed = []
    for name, constant, measured in (
        ("UNIT_CIN_FF", sizing.UNIT_CIN_FF, result["cin_ff"]),
        ("UNIT_GAMMA", sizing.UNIT_GAMMA, result["gamma"]),
    ):
        change = abs(measured - constant) / constant
        if not change <= limit:
            failed.append(f"drift: {name} is {constant}, measured {measured:.3f} ({change:.1%})")
    return failed


if __name__ == "__main__":
    sys.exit(main())
