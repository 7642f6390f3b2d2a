"""An npn13G2 in an instance and another at depth two, each with its collector on VCC and its
base and emitter at VSS, so that both hold the whole of VCC from collector to emitter."""

from bilt.slices import Port

PORTS = (Port("VCC", use="power"), Port("B", "input"), Port("VSS", use="ground"))

STRESS = {
    "fixture": ["Rbase B VSS 1k"],
}
