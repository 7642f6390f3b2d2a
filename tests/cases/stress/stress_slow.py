"""stress_hand with its base fed from VCC through 100 kohm into 30 pF, a time constant of 3 us, so
that the base and the emitter still rise at the end of the first hold."""

from bilt.slices import Port

PORTS = (Port("VCC", use="power"), Port("B", "input"), Port("E", "output"), Port("VSS", use="ground"))

FEED_OHM = 100e3
FEED_F = 30e-12

STRESS = {
    "fixture": [f"Rfeed VCC B {FEED_OHM:g}", f"Cfeed B VSS {FEED_F:g}", "Remitter E VSS 1k"],
}
