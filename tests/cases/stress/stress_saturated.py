"""One npn13G2 driven hard into saturation: 2 mA into its base, its collector 10 kohm from VCC
and its emitter on VSS, so that the emitter carries several times the collector current. The base
to collector junction is forward biased by about 1 V, so part of the base current leaves through
the substrate and the emitter carries less than base and collector together."""

from bilt.slices import Port

PORTS = (Port("VCC", use="power"), Port("C"), Port("B", "input"), Port("VSS", use="ground"))

BASE_A = 2e-3
COLLECTOR_OHM = 10e3

STRESS = {
    "fixture": [f"Ibase VSS B {BASE_A:g}", f"Rcollector VCC C {COLLECTOR_OHM:g}"],
}
