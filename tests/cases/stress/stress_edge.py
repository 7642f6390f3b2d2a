"""One npn13G2, off, with its collector fed from VCC through 10 nH and 10 pF to VSS, damped by
100 ohm. The feed rings at about 500 MHz, so a 1 ns step of VCC overshoots on the collector
about half a nanosecond after the edge ends, away from every corner of the supply waveform."""

from bilt.slices import Port

PORTS = (Port("VCC", use="power"), Port("C"), Port("VSS", use="ground"))

STRESS = {
    "fixture": ["Lfeed VCC C 10n", "Cfeed C VSS 10p", "Rfeed C VSS 100"],
}
