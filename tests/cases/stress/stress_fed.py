"""stress_hand with its base fed by stress_feed, a cell of the same file. The feed holds an npn13G2
of its own in an instance, with the whole of VCC from collector to emitter."""

from bilt.slices import Port

PORTS = (Port("VCC", use="power"), Port("B", "input"), Port("E", "output"), Port("VSS", use="ground"))

STRESS = {
    "fixture": ["Xfeed VCC B VSS stress_feed", "Remitter E VSS 1k"],
}
