"""Two npn13G2 and two thin-oxide nmos, each pair with one device clearly ahead in every figure.

xq1 carries 1 mA as the hand cell does. xq2 has its base at VSS and its emitter at 0.24 VCC,
so it leads in collector to emitter, collector to base and reverse emitter to base voltage.
MN1 has its gate on IN_P and every other terminal on VSS. MN2 has its gate on IN_N and its
drain and source at -0.3 V, so it leads by 0.3 V with IN_N high.
"""

from bilt.slices import Port

PORTS = (
    Port("VCC", use="power"),
    Port("B1", "input"),
    Port("E1", "output"),
    Port("B2", "input"),
    Port("E2", "input"),
    Port("IN_P", "input"),
    Port("IN_N", "input"),
    Port("S2", "input"),
    Port("VSS", use="ground"),
)

STRESS = {
    "inputs": {("IN_P", "IN_N"): ("0.3", "vdd")},
    "fixture": [
        "Bbase1 B1 VSS V = max(0, v(VCC) - 0.62)",
        "Remitter1 E1 VSS 1k",
        "Rbase2 B2 VSS 1k",
        "Bemitter2 E2 VSS V = 0.24 * v(VCC)",
        "Vsource2 S2 VSS -0.3",
    ],
    "rate_ghz": 2.0,
}
