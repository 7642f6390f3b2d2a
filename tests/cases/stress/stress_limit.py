"""One npn13G2 and one thin-oxide nmos whose terminals the test drives; PORTS only."""

from bilt.slices import Port

PORTS = (Port("VCC", use="power"), Port("C"), Port("B"), Port("E"), Port("D"), Port("VSS", use="ground"))
