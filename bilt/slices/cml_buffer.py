"""CML line buffer: an npn13G2 pair with rppd loads on VCC, a VBIAS tail source, and emitter
followers with rppd pull-downs onto LINE_P and LINE_N.

IN_P and IN_N are collector levels, VCC - (0 to s). QP takes IN_P and QN takes IN_N, and each
collector drives the followers of the opposite wire, so LINE_P follows IN_P. The tail source QT
carries (VBIAS - Vbe) / RT, about 1 mA, and the single-ended swing is that current times RL.
RTC in the tail's collector drops about 0.1 V, which keeps QT under BVCEO at 2.75 V and 125 C,
where the pair's emitters sit one low Vbe under VCC. The followers are repeated Nx = 1 devices,
enough to keep each one inside ICMAX while it charges 2 pF against its pull-down. The pull-downs
set the falling edge, which is the slower one, so their current sets the toggle rate.
"""

from dataclasses import dataclass

from bilt.slices import Port
from bilt.slices.bias_reference import Npn, Resistor

PORTS = (
    Port("IN_P", "input"),
    Port("IN_N", "input"),
    Port("LINE_P", "output"),
    Port("LINE_N", "output"),
    Port("LINE"),
    Port("VBIAS", use="analog"),
    Port("VDD", use="power"),
    Port("VSS", use="ground"),
    Port("VCC", use="power"),
)

# single-ended swing that the datasheet states, and the bounds of the cml level table
SWING_MV = 250.0
SWING_MAX_MV = 350.0


@dataclass(frozen=True)
class Design:
    tail: float = 550.0
    tail_collector: float = 100.0
    load: float = 310.0
    followers: int = 8
    # each wire's pull-down is this many rppd segments in parallel
    pulldown_segments: int = 2
    pulldown: float = 440.0
    width: float = 2.0

    def resistors(self):
        w = self.width
        found = [
            Resistor("RT", "te", "VSS", self.tail, w),
            Resistor("RTC", "tail", "tc", self.tail_collector, w),
            Resistor("RLP", "VCC", "cp", self.load, w),
            Resistor("RLN", "VCC", "cn", self.load, w),
        ]
        for side in "PN":
            found += [Resistor(f"RP{side}{index}", f"LINE_{side}", "VSS", self.pulldown, w)
                      for index in range(self.pulldown_segments)]
        return tuple(found)

    def npns(self):
        found = [Npn("QT", "tc", "VBIAS", "te"), Npn("QP", "cn", "IN_P", "tail"), Npn("QN", "cp", "IN_N", "tail")]
        for side, base in (("P", "cp"), ("N", "cn")):
            found += [Npn(f"QF{side}{index}", "VCC", base, f"LINE_{side}") for index in range(self.followers)]
        return tuple(found)

    def resistor(self, name):
        return next(item for item in self.resistors() if item.name == name)


DESIGN = Design()


def fixture_bias():
    """SPICE lines that feed VBIAS from the bias reference, as in a column."""
    return ["Xbias VBIAS LINE LINE_P LINE_N VDD VSS VCC bilt_bias_reference"]


# the stress testbench drives the pair with collector levels, complementary, loads each wire with
# 2 pF and takes VBIAS from the bias reference; it toggles at 2 GHz, whose 50 ps input edges are
# those of the line bench
STRESS = {
    "inputs": {("IN_P", "IN_N"): ("vcc - 0.3", "vcc")},
    "fixture": fixture_bias() + ["Cline_p LINE_P VSS 2p", "Cline_n LINE_N VSS 2p"],
    "rate_ghz": 2.0,
}


# circuit

def circuit(design):
    lines = [f"x{npn.name.lower()} {npn.c} {npn.b} {npn.e} VSS npn13G2 Nx=1 le=0.9u" for npn in design.npns()]
    for resistor in design.resistors():
        if resistor.segments != 1:
            raise ValueError(f"{resistor.name}: {resistor.ohms:g} ohm at w = {resistor.width:g} um needs more than one segment")
        lines.append(f"x{resistor.name.lower()} {resistor.a} {resistor.b} VSS rppd "
                     f"w={resistor.width:g}u l={resistor.segment_length:g}u")
    return lines


def function(design):
    return {"LINE_P": "IN_P", "LINE_N": "IN_N"}
