"""One npn13G2 with its collector on VCC, its base 0.62 V below VCC and 1 kohm from its emitter to VSS."""

from bilt.slices import Port

PORTS = (Port("VCC", use="power"), Port("B", "input"), Port("E", "output"), Port("VSS", use="ground"))

STRESS = {
    "fixture": ["Bbase B VSS V = max(0, v(VCC) - 0.62)", "Remitter E VSS 1k"],
}
