Departures from the plan
========================

Supply buses and source stacks
------------------------------

The plan's template gives each slice Metal1 rails 0.44 um wide for VSS (on y = 0 and
y = 7.56) and VDD (on y = 3.78), drawn like the rails of kit cells so that slices abut, and it
requires every rail, bus and stack to be sized from current. A Metal1 rail of 0.44 um carries
0.44 mA at 1 mA/um, while one bilt_taper4 toggling 2 pF at 4 GHz draws 2 pF x 1.2 V x 4 GHz
= 9.6 mA from VDD for the load alone. The rails cannot be both 0.44 um wide and sized from
current, so the template keeps their width and carries the device current on upper metal
instead.

Every slice draws two VSS buses and one VDD bus on Metal4 and Metal5, with the same outline on
both layers. The design currents are the values of ``SLICE_CURRENT`` in ``bilt/template.py``,
one slice's estimate at its maximum toggle rate.

===========  ===============  =============  ===========================  =================
Bus          Layers           y (um)         x (um)                       Design current
===========  ===============  =============  ===========================  =================
VSS, lower   Metal4, Metal5   0.00 to 1.56   rail tie to outline          6 mA
VSS, upper   Metal4, Metal5   6.00 to 7.56   rail tie to outline          6 mA
VDD          Metal4, Metal5   2.04 to 5.52   VDD strap edge to outline    12 mA
===========  ===============  =============  ===========================  =================

Every source diffusion column of every MOS device carries its own stack from Metal1 to the
bus over its full contact pad, and its Metal1 pad runs on to the rail of its net. Drains are
joined on Metal1 and Metal2 only. The VDD bus meets its TopMetal1 strap in the channel on a
landing with Via4 and TopVia1 arrays. The VSS strap runs over the devices, 5.52 um wide, and
each VSS bus meets it through one row of six TopVia1 cuts (8.4 mA), kept 0.42 um from the
outline because TopMetal1 must enclose a cut by that much where a slice on its own ends its
strap. Every landing has a full Via4 array as well, and a stack whose Via4 would come within
the cut spacing of that array ends on Metal4. Where two slices abut in a column, their VSS
landings meet across the edge, and the column adds the TopVia1 row on that edge, which neither
slice can draw on its own. Each rail is also tied to its bus by one stack
just beyond the channel. The VSS ties stand on the inner half of their rails (0.96 um tall,
4 cuts a layer), so that nothing above Metal1 crosses the outline. The Slice template document
lists every landing and tie with its cut count, measured in the GDS.

The rails are pins, and the extracted netlist has one node for each port, which Magic places
on a rail label (mid-width of the slice). When the rails carried the taps alone, the whole
supply current of the extracted taper ran from that node along the rail to its single tie, and
both tapers were about 30 % slower into 2 pF than the same netlist with shorted supply
resistors. With every source pad joined to its rail, the rail meets the bus at every source
column, and the supply wiring adds little to the delay wherever the supply enters. Fed through
the strap, as in a column, the taps-only layout was already within 3.8 % of the shorted netlist,
and the joined pads gain about 0.8 points there. The pads are joined all the same, because a
block may feed a slice through its rail pins and a column labels the rails of every slot, and
the delay must not depend on which of them the extracted port lands on. The datasheets of the
tapers give the delay with and without shorted supplies.

A rail joined to the bus at many points carries a share of the lateral supply current when the
current enters through the strap: the rail and the bus run side by side, tied by the source
stacks, and the current divides in inverse proportion to their resistance along x. The Metal1
rail (0.25 ohm/um at 0.11 ohm/sq) lies beside a Metal4 and Metal5 bus of 0.028 ohm/um (VSS) or
0.013 ohm/um (VDD), with a stack of about 13.5 ohm at every source column. In the departure
review's scratch runs (extracted bilt_taper4 fed through its straps, typical extraction, tt,
3.765 GHz into 2 pF, 11.3 mA from each supply), the largest average rail current was 0.364 mA
in a VSS rail and 0.372 mA in the VDD rail, which serves both PMOS rows, against the 0.44 mA
that a 0.44 um Metal1 rail carries. With the worst-case extraction it was 0.29 mA, and at
500 MHz at most 0.063 mA. The earlier stages draw about a third of the current, from 35 to
60 um beyond the strap, so they add to the rail's share. Two driver slices that abut on one
VSS rail add their shares: two bilt_taper4 slices with 2 pF each put 0.485 mA on the rail
between them. A column therefore holds one driver slice, and the stack of two tapers drives one
2 pF line (0.373 mA). The strap current check of the columns reads the rail currents as well.

The VSS buses meet the outline at y = 0 and y = 7.56, so a bus of one slice abuts the bus of
its neighbour, as the rails do. The VDD bus lies inside the slice.

Consequences for later slices:

- Metal4 and Metal5 are taken by the buses over most of a CMOS section, so signal routing in
  a slice uses Metal1 to Metal3.
- A drain can pass under a bus on Metal1 or Metal2 only.
- The source stacks add capacitance from each source to the drain strips beside it, which the
  extracted netlists of the tapers contain.
- The buses above are those of a CMOS section. An HBT section has no VDD bus, and its VCC bus
  takes the middle band on Metal4 and Metal5. Its lower VSS bus must leave Metal4 free over
  enough of the VCC track for the Via3 cuts that join track and bus, and the rail ties move to
  the first CMOS section, where the VDD rail exists. The HBT section step sets both.
- A slice whose devices draw from the Metal1 rails (the kit's sg13g2_buf_16 in the wrapper feeds
  its sources from its own rails) adds rail-to-bus stacks along those rails, spaced so that no
  rail segment carries more than 0.44 mA and no cut more than 0.4 mA.

Extraction of the HBT stack
---------------------------

The plan extracts with ``parasitics = "rc"`` every cell whose speed depends on wide supply and
output wiring, the columns among them, and lets a cell with npn13G2 devices keep capacitance only
where signoff advises it, with a note in its datasheet. Signoff advises it for cells without MOS
devices, and bilt_bias_over_taper4 has the 416 thin-oxide devices of its taper, so neither rule
covers it. The stack is built by ``bilt/column.py`` to prove the abutment of an HBT slice on a
CMOS slice in the kit's DRC and LVS, and it carries the cml_stress rows over its devices. No
delay, rate or current of it is measured and it has no datasheet, so this section stands in for
the note. It is extracted with capacitance only, set in its ``[[cell]]`` entry of
``signoff/slices.toml``. The tapers, bilt_taper4_stack and every product column keep rc.

With rc its extracted netlist holds 5330 lines against 1086, and one corner and stress point of
the stress testbench took 239 to 376 s against 85 to 92 s (four runs at once on eight cores), so
the 18 points would add more than an hour of CPU time to each CI run. The taper's IN (IN_0 of
the stack) is driven low and high in the DC states, held low in the ramps and supply steps, and
toggled at 1.5 GHz in the toggle state, as the taper's STRESS gives. Both extractions of the
layout of commit 2ce5e7f were run with the testbench of commit 8540893, in scratch runs of
2026-12-23 that are not kept, at two points, the second of which gives the largest vce_max of
all 18:

===================  =================  =================  =================  =================
Figure               tt, 25 C, 2.5 V    tt, 25 C, 2.5 V    ss, -40 C, 2.75 V  ss, -40 C, 2.75 V
                     rc                 c                  rc                 c
===================  =================  =================  =================  =================
vce_max (V)          1.19774            1.20923            1.26615            1.27661
vcb_max (V)          0.434287           0.444007           0.434069           0.442381
veb_reverse_max (V)  8.7e-06            1.0e-06            1.3e-04            1.1e-04
ic_ratio_max         0.14377            0.146371           0.138218           0.123731
thin_oxide_vmax (V)  1.24932            1.24125            1.16604            1.16242
===================  =================  =================  =================  =================

Capacitance only reads vce_max and vcb_max 8 to 12 mV higher, and at ss, -40 C and 2.75 V Q3
stays 123 mV under BVCEO against 134 mV with rc. It reads thin_oxide_vmax up to 8 mV lower and
ic_ratio_max up to 10 % lower, both in the toggle state. With rc the taper's switching current
moves the VSS wiring under the resistors of the bias reference, which lifts Q3's emitter current
to 0.138 of ICMAX, and the unloaded LINE's edges put 1.249 V across thin oxide. Both figures stay
far from their limits (1.0 and 1.32 V), and the difference would change no verdict here. A cell
whose stress figures lie within 10 % or 10 mV of a limit must be judged with rc.

Signoff's rc extraction gives the wires of an npn13G2 no resistance (its terminals sit on the
unsplit nodes of their nets), so this comparison shows the wiring of the resistors and of the
taper only. The CML and clamped columns, whose followers and clamp carry their current on such
wires, stand on the pending list for it.

bilt_cml_under_taper4 is extracted with capacitance only for the same reason. It proves the
abutment of the line buffer under a CMOS slice in the kit's DRC and LVS and runs logic, and no
stress, delay or current figure is taken from it.

Supply wiring of the line buffer
--------------------------------

The plan's HBT section carries VCC on a Metal3 track 1.44 um wide (y 0.60 to 2.04) and adds a
Metal4 and Metal5 VCC bus over the section where the current needs it, keeps the template's VSS
buses (1.56 um on Metal4 and Metal5 at each edge), and crosses VDD on Metal3 between the VCC and
VBIAS tracks (y 2.40 to 5.28), with a channel stack from each strap onto its Metal3 track. The line
buffer draws up to 17.1 mA from VCC (its datasheet of run 1bd611b-2026-12-23, tt, 125 C, 2.75 V),
and the same current leaves through VSS, about half of it on each side. Between the VSS buses and
under the VDD channel stack, Metal4 and Metal5 leave a neck of 0.62 um where a bus would join the
channel, and 3 TopVia1 cuts (4.2 mA) land the VCC strap on its track. The buffer therefore draws
its own supply wiring from the template's straps and rails, which keep their positions, so that it
abuts every other slice. Its Metal3 VCC and VDD wiring lies at other heights than the template's
tracks, inside the outline, where no neighbour meets it.

==========  =======================  ============  ===========================  ========  =========
Net         Layers                   y (um)        x (um)                       Capacity  Carries
==========  =======================  ============  ===========================  ========  =========
VCC         Metal3 plate             1.43 to 5.40  VCC strap edge to section    7.9 mA
                                                   end
VCC         Metal4, Metal5 band      2.64 to 5.32  VCC strap edge to section    10.7 mA   17.1 mA
                                                   end
VCC         TopVia1 landing, 21      0.57 to 6.99  under the VCC strap          29.4 mA   17.1 mA
            cuts
VSS, lower  Metal4, Metal5 bus       0.00 to 2.40  rail tie to outline          9.6 mA    8.7 mA
VSS, upper  Metal4, Metal5 bus with  5.56 to 7.56  rail tie to outline          11.3 mA   9.7 mA
            Metal2, Metal3 strips
            (6.48 to 7.30)
VSS         TopVia1 landing, 12      each bus      under the VSS strap          16.8 mA   9.7 mA
            cuts a bus
VDD         Metal3 crossing          0.57 to 1.19  VDD strap edge to the tie    ntap1
                                                                                only
VBIAS       Metal3 track             5.64 to 6.24  as the template
==========  =======================  ============  ===========================  ========  =========

The capacity is the drawn width times the tech LEF's density (2 mA/um) or the cut count times
1.4 mA. The currents carried are the largest static ones at 2.75 V and 125 C (tt): the VCC current
of the buffer's datasheet of run 1bd611b-2026-12-23, and the pull-down currents of each side read
in the review of this departure (8.71 mA for LINE_P high, 8.7 mA for LINE_N high, and the tail's
1.03 mA). The plate, the band, the strips and the landings have full Via2, Via3, Via4 and TopVia1
arrays over their whole overlaps, one array a layer pair, so that every landing check of the
project holds. The VSS buses are drawn alike on both layers, so that an abutting slice's bus and
the buffer's form one double, and their Via4 rows under the strap (y 0.30 to 2.22 and 5.94 to 7.38)
keep the 0.48 um pitch that the rows of two abutting template buses have, so that the arrays of two
abutting buses are full together.

Each follower has its own pull-down (1760 ohm, w 0.5 um, l 3.19 um) beside it, so LINE_P and
LINE_N carry no DC along the slice. The pull-downs of LINE_P and the tail resistor return to the
upper bus through Via1 onto the Metal2 strip above the VBIAS track, those of LINE_N to the lower
bus through stacks beside the lower rail. VDD feeds only the ntap1 of the tie section, so its
crossing runs below the VCC plate and its channel stack is 0.62 um tall there.

Two changes to the circuit come with it. RTC (100 ohm) in the tail's collector keeps QT 130 mV
under BVCEO: the plan's level table puts the pair's emitters at VCC - s/2 - Vbe, but in either
static state they sit one Vbe under VCC. Without RTC that left QT at 1.37 V from collector to
emitter at 2.75 V and 125 C (tt, a scratch run of the schematic on 2026-12-23, not kept); with it
the datasheet (run 1bd611b-2026-12-23) gives 1.270 V. At 2.25 V and -40 C its base-collector
junction is then forward biased by up to 0.264 V in the same datasheet, which at that temperature
draws no measurable base current. The tail resistor RT is 1.5 um wide where the unit source's is 2 um,
so that it can be drawn longer in one segment. Both are in the line buffer's datasheet with their
measured values.

Logic bias of the line wires
----------------------------

The plan leaves the driven line wires of a CML cell "open" in ``bias`` and gives them
``levels``. Signoff's logic item compares no output that ``bias`` names, "open" included, and
says so in a note, so a wire left open there would be driven but never judged, which is the
fault of the stack's earlier configuration in another form. The line wires of every cell that
drives them are therefore left out of its ``bias`` altogether. A ``[[cell]]`` table's ``bias``
replaces the library's, so they are neither tied nor excluded, and they are compared at the
levels of the CML level table. An analog output such as VBIAS of bilt_bias_over_taper4, whose
functional model is undriven, stays "open", because its level is held by the bias reference's
rows and not by logic.

The rule is kept by a test of the signoff configuration, which reads the configuration with its
included files merged as signoff merges them. It fails where the ``bias`` that applies to a cell
(its own, else the library's) ties a port that the cell, any of its slots or an instance of a
library cell in its ``fixture`` drives to a level, where it leaves a driven logic output "open",
and where it names a port that the cell does not have. The CML levels are declared once, in the
line buffer's slice module, and the same test fails where a cell with such a port (under the
column's name for it) is given no levels or other levels, where the configuration gives levels
that no slice declares, and where a cell with inputs at declared levels has no ``legal``. A
missing or garbled configuration, a key that two included files set, and two ``[[cell]]`` tables
of one cell that both set a key fail too.

bilt_cml_under_taper4 runs its logic as bilt_cml_buffer does: VBIAS comes from a fixture
instance of bilt_bias_reference, IN_P_0 and IN_N_0 are complementary (``legal``) between VCC -
0.3 V and VCC, and LINE_P and LINE_N are judged between VCC - 1.03 V and VCC - 0.95 V. In the
logic run of commit e8f6707, with the wires tied to 0 V, VCC drew 312.4 mA at tt and 178.3 mA
at ss. With the wires left to the followers (the logic item of the two-core CI run of commit
8d17590 on 2026-12-23, read from its waveforms), VCC draws 15.0 mA on average at tt (14.7 to
15.3 mA) and 12.0 mA at ss (11.8 to 12.3 mA), the buffer and the bias reference together, and
both wires pass at both corners over 48 steps. The hand figure at tt is 16 followers, each over its
1760 ohm pull-down from a wire at 1.47 V on average (13.4 mA), plus the 1.0 mA tail and the 0.59
mA that the bias reference draws through RF, 15.0 mA in all.

The run starts from the operating point, so VBIAS is settled at the first judged step and the
reference's start-up is not exercised here (the row bias_startup_time holds it). That operating
point converges with the fixture line as given, but the review of this departure found that a 0 V
source added in series with the fixture's VCC made it fail at tt in every fallback of ngspice. A
change to the fixture line must therefore be run through the logic item before it is committed.
