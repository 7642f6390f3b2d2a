Design review
=============

The project's table of the plan's design review, one row for each finding, and after it the
cases of the second review. Each cover names a test or run that exists, or the step of the
plan that brings it. The figures in the failing cases are those that the plan's review reported
from its own scratch decks, and those of the second review, which simulated nothing; the
project has not run them again.

==  ==============================================================  ========  ==========================================================  ==========================================
#   Failing case                                                    Severity  Fix or reason for none                                      Cover
==  ==============================================================  ========  ==========================================================  ==========================================
1   Receiver pair on the follower line with loads on VCC sees       high      Loads below one shared drop of at least 0.5 V, tail         comes with the receiver step (cml_stress
    two Vbe collector to emitter (1.74 V at tt, BVCEO 1.4 V); its              biased inside the slice, CML level table.                   rows at every stress point); pending
    tail on the shared VBIAS starves at 2.25 V and -40 C.
2   Tail source sees VCC - Vbe - V_Re, up to 1.59 V; a bias from    high      VBIAS referred to VSS, emitter drop near 0.55 V,            rows bias_drop, bias_current and
    VCC moves the emitter drop 1.6 times over the supply range.               resistor pull-downs on the followers. The buffer's pair     bias_startup_time of the bias reference;
                                                                              emitters sit one Vbe under VCC in either static state, so   cml_vce over bilt_cml_buffer at all 18
                                                                              RTC (100 ohm) in the tail's collector holds QT at 1.270 V   points in signoff run; the buffer's
                                                                              at most (tt, 125 C, 2.75 V, datasheet run                   datasheet (Vce of QT at its five points)
                                                                              1bd611b-2026-12-23).
3   One Nx = 1 follower slewing 2 pF peaks at 2 to 2.5 times        high      Stress bench prints peak current over ICMAX; followers      locked row cml_icmax over bilt_cml_buffer
    ICMAX, and nothing measures it.                                           are repeated Nx = 1 instances, never m=. The buffer has     in signoff run; tests/test_cml_buffer.py;
                                                                              eight a wire, each with its own pull-down, and peaks at     clamp_icmax pending
                                                                              0.806 of ICMAX toggling at 2 GHz with 50 ps edges
                                                                              (datasheet run 1bd611b-2026-12-23).
4   VCC decap across thin oxide; no bench reads MOS voltages.       high      Thick-oxide or MIM decap; the stress bench prints the       locked rows cml_thin_oxide and
                                                                               largest thin-oxide voltage.                                 clamp_thin_oxide, pending
5   A tail resistor fault patched in the circuit alone leaves the   high      The patch lengthens the drawn resistor (RT 2.92 to 4.17     fault raised_tail_resistor (spec:cml_swing)
    extracted swing unchanged, so it is not caught.                           um) and the build redraws the cell. This signoff's LVS      in signoff run, 224 to 231 mV in a scratch
                                                                              compares resistor sizes, so a drawing alone fails LVS and   run of the patched cell
                                                                              its extraction; the circuit follows the drawing and the
                                                                              build writes the schematic view again. The datasheet
                                                                              states 250 mV.
6   The report check passes exchanged rise and fall columns where   high      Compare at the point of largest difference, fail under      report check of a later step; pending
    the two differ by less than its tolerance.                                 twice the tolerance; edges named by the output.
7   Taper sizes need the unit inverter's Cin and gamma, which a     high      Constants in bilt/sizing.py naming their run; make study    make study (bilt.study.unit --check) in
    clean checkout does not have.                                              measures again and fails on a drift over 2 %.               .ci/run; tests/test_unit_drift.py
8   C-only extraction leaves out rail resistance and ranks the      medium    Every cell with MOS drivers extracts with parasitics rc.    signoff/slices.toml and signoff/sweep.toml
    tapers about 30 % fast.
9   Only the tapers are held to 17 fF at IN; a clamped driver       medium    Every driver group is held to 17 fF at IN, measured.        tapers: sizing from the measured unit Cin;
    needs about 57 fF.                                                                                                                     the measurement per group comes later
10  Minimum rails, stacks and straps carry 0.44 to 2.4 mA against   high      Straps on TopMetal1 and Metal5, Metal4 and Metal5 buses,    the Slice template document (measured in
    4.1 mA for a taper and 8 mA for a CML column.                              a stack on every source; sized from column currents.        the GDS); the strap current check comes
                                                                                                                                           with the columns
11  Metal2 line tracks left no room for a Via2 landing from the     high      VCC and VBIAS on horizontal Metal3 tracks; 0.62 um of       kit DRC of bilt_taper4_stack in signoff run
    Metal3 tracks.                                                             free Metal2 wherever a stack passes.
12  CI did not fit two cores.                                       medium    Budget in CPU minutes, stage times printed, faults name     the CI timing document: eight-core and
                                                                               their item.                                                 two-core runs of 2026-12-22
13  An npn13G2 input pair with CMOS-level bases puts 2.5 V across   high      IN_P and IN_N are collector levels; no thin-oxide device    CML stress bench with the input slice;
    its devices.                                                               in the input slice sees over 1.32 V.                        pending
==  ==============================================================  ========  ==========================================================  ==========================================

Review of the first landing
---------------------------

Findings 14 to 23 were shown on the cells of the first landing and changed the plan. The
project's figures below come from its own files, as named.

==  ==============================================================  ========  ==========================================================  ==========================================
#   Failing case                                                    Severity  Fix or reason for none                                      Cover
==  ==============================================================  ========  ==========================================================  ==========================================
14  Metal3 VCC and VBIAS tracks drawn across a mixed slice would    high      HBT sections next to the channel, CMOS sections beyond;     kit DRC and LVS of bilt_bias_reference and
    overlap or crowd the lower and upper NMOS source pads.                     the tracks cross the HBT sections only.                    bilt_bias_over_taper4 in signoff run;
                                                                                                                                          tests/test_template.py (tracks end before
                                                                                                                                          the CMOS section)
15  A 1.44 um Metal3 VCC track carries 2.88 mA, less than one CML   high      A Metal4 and Metal5 VCC bus over each HBT section where     the Slice template document (VCC track
    buffer draws.                                                              the current needs it.                                      2.88 mA); the bias reference draws at most
                                                                                                                                          0.678 mA (its datasheet, run
                                                                                                                                          7f2d9d1-2026-12-23); the VCC bus
                                                                                                                                          comes with the buffer, pending row
                                                                                                                                          release:template:vcc_bus
16  Each VSS bus reaches its strap through 3 TopVia1 cuts (4.2 mA)  medium    The VSS strap runs over the devices, 5.52 um wide, and      tests/test_template.py and
    against 6 mA.                                                              meets each bus through 6 TopVia1 cuts (8.4 mA).             tests/test_template_doc.py count the cuts
                                                                                                                                           in the layout; the Slice template document
17  The unit gamma of 3.05 comes from a fixed driver and ideal      high      Gamma from the output charge, checked by a fanout chain.    pending row release:study:gamma; the
    capacitor loads; the output charge gives 1.1 to 1.3.                       The constant stays until the alpha sweep measures it.       alpha sweep step
18  Doubling gamma or Cin inside the unit study passes every test.  high      Each figure has a test against a second method. A doubled   tests/test_unit_hand.py and the hand check
                                                                               or halved Cin now fails the hand check of make study;       in make study; the alpha sweep step for
                                                                               patched copies of the measurement come later.               gamma
19  A toggle-rate check over fixed half-period windows fails a      high      Count full transitions in the last four periods.            the toggle rate of the taper datasheets
    working driver near half a period of delay.                                                                                            (bilt.study.taper), held at tt against
                                                                                                                                           the shortest single pulse; the alpha
                                                                                                                                           sweep reuses it, pending
20  The stack's LEF is 85 kB with 2115 rectangles, some outside     medium    SIZE is the outline, rails are Metal1 pins with SHAPE       tests/test_views.py (size, rectangles
    SIZE, and the rails are not pins.                                          ABUTMENT, VBIAS is USE ANALOG, OBS is merged.               inside SIZE, rail and VBIAS pins); the
                                                                                                                                           lef item of signoff run
21  The channel is 28 % of bilt_taper3, because the TopMetal1       medium    The VSS strap runs over the devices; the VDD and VCC        widths before and after in the Slice
    straps sit beside the devices.                                             straps stay in the channel, the VDD strap over the line     template document (bilt_taper3 54.24 to
                                                                               tracks. The channel is 10.56 um wide, not 15.36.            49.44 um, builds of commits 1c2553b and
                                                                                                                                           9b9a3c5); tests/test_template.py
22  A VDD strap over a CML buffer's HBT section would land on VCC,  high      Straps over devices only where every slice type has their   kit DRC and LVS of bilt_bias_over_taper4
    and Metal4 and Metal5 there leave no room for a landing.                  net under them; VDD crosses HBT sections on Metal3. The     and bilt_cml_under_taper4 in signoff run;
                                                                              buffer draws its own supply wiring (Departures from the     tests/test_vias.py (no cut joins two
                                                                              plan, supply wiring of the line buffer).                    labelled nets, full arrays in both);
                                                                                                                                          the buffer under a receiver with the
                                                                                                                                          receiver step, pending
23  A toggle count that needs both crossings inside the window      high      Seed the level from the last threshold crossed before the   tests/test_taper_datasheet.py sweeps the
    counts 7 of 8 when an edge spans the window's start.                       window and count level changes.                             delay over one half period
==  ==============================================================  ========  ==========================================================  ==========================================

A review that drew faults at random into copies of the tapers found one survivor: a ptap1
dropped from bilt_taper3 passed every signoff item, because the gap that it left (13.77 um) is
inside the kit's latch-up rule of 20 um and nothing held the template's own tap pitch. The
template now places taps at most 6 um apart, centre to centre, and within 3 um of each end of
the device span. tests/test_taps.py measures the taps of every slice in its layout, holds cases
just inside and just past both limits, and drops one ptap1 from a copy of bilt_taper3, which
must fail. The Slice template document gives each slice's largest gap.

Cases of the second review
--------------------------

====  ==========================================================  ===================================================================
Case  Failing case                                                Handling
====  ==========================================================  ===================================================================
1     VCC on with VDD at 0 leaves the receiver's level shift      built for the bias reference: the stress bench (bilt.benches.stress) runs
      without current, so a thin-oxide gate sees about 2.2 V.     VCC on with VDD at 0 and ramps in both supply orders on every HBT
                                                                  slice, as cml_stress in signoff run. The row cml_thin_oxide is
                                                                  judged on the taper of bilt_bias_over_taper4 (1.2 V at tt), and
                                                                  the receiver, where the thin-oxide stress arises, is not built
                                                                  yet and stays on the pending list as release:bilt_cml_receiver
2     Every row at -40 C is an upper limit, so a stuck CML        partly built: the bias reference's rows bias_drop and bias_current
      circuit passes cold.                                        have lower bounds and run at both corners and every stress point,
                                                                  including -40 C and 2.25 V, and a test fails a starved copy; the
                                                                  swing and OUT toggling rows come with the buffer and the receiver,
                                                                  on the pending list
3     0.44 um Metal1 rails cannot carry a slice's current.        already handled: Metal4 and Metal5 buses inside every slice and a
                                                                  Metal1 to Metal5 stack on every source; rails carry taps only. In
                                                                  the departure review's run at tt and 3.224 GHz the rail ties of
                                                                  bilt_taper4 averaged about 0 mA (0.245 mA RMS)
4     The strap check reads 500 MHz currents, not the maximum     already handled in the template: straps and buses are sized from
      toggle rate.                                                column currents at the maximum toggle rate. In the departure
                                                                  review's runs bilt_taper4 drew 1.94 mA from VSS at 500 MHz and
                                                                  10.56 mA at its highest passing rate of 3.765 GHz (tt). The strap
                                                                  check of the column step must use the largest of that, the
                                                                  500 MHz and the static currents; on the pending list
====  ==========================================================  ===================================================================

Review of the template departure
--------------------------------

One reviewer, given only the plan, the issue and the departures document, worked cases on the
cells built from commit 13af95b. It simulated the extracted bilt_taper4 with 2 pF and a
bilt_unit_inv receiver at tt and ss in scratch runs of 2026-12-22, which are not kept, and
gave the figures below. It did not run bilt_taper3, a column or a per-bus current split.

==  ==============================================================  ========  ==========================================================  ==========================================
#   Failing case                                                    Severity  Fix or reason for none                                      Cover
==  ==============================================================  ========  ==========================================================  ==========================================
D1  Each VSS bus met its strap through 3 TopVia1 cuts (4.2 mA a     high      First two rows under a taller landing; since the channel    tests/test_template.py counts the drawn
    bus); bilt_taper4 into 2 pF at tt drew 10.81 mA from VSS at                step one row of 6 cuts (8.4 mA a bus) under a VSS strap     cuts; the Slice template document; kit
    3.224 GHz, about 5.4 mA a bus.                                             5.52 um wide over the devices.                              DRC and LVS in signoff run
D2  The kit's sg13g2_buf_16 feeds its sources from its Metal1       medium    Rule in the departure: such a slice adds rail-to-bus        comes with the wrapper step; pending row
    rails, 1.19 mA at 500 MHz into 2 pF, beyond a 0.44 mA rail                 stacks along its rails.                                     release:bilt_buf16_wrapper
    and the 0.8 mA tie.
D3  Buses drawn in every slice leave no room for a VCC bus over     medium    Rule in the departure: the buses are those of a CMOS        the bias reference: VSS buses through the
    an HBT section, and the lower VSS bus covers the VCC track.                section; the HBT section step sets its own.                HBT section over the Metal3 VCC track,
                                                                                                                                          Metal4 and Metal5 left free between them
                                                                                                                                          for a VCC bus, rail ties in the CMOS
                                                                                                                                          section and emitter ties under the VCC
                                                                                                                                          track (Slice template document); VCC bus
                                                                                                                                          pending
D4  The VSS rail ties put Metal2 to Metal5 0.22 um outside the      low       The VSS ties stand on the inner half of their rails.        tests/test_template.py (nothing above
    outline.                                                                                                                               Metal1 outside the outline)
==  ==============================================================  ========  ==========================================================  ==========================================

Review of the bias reference landing
------------------------------------

Findings 24 to 34 were shown on the cells of commit 1e595c0 and in scratch decks of the plan's
reviewers, and changed the plan.

==  ==============================================================  ========  ==========================================================  ==========================================
#   Failing case                                                    Severity  Fix or reason for none                                      Cover
==  ==============================================================  ========  ==========================================================  ==========================================
24  The slice repair made both tapers about 30 % slower into 2 pF   high      The extracted port node sits on a rail label, and the       bench taper_line in signoff run (rows
    (bilt_taper4 294/287 ps at tt), all of it in the supply                    rails met their buses through one tie each. Every source    taper_delay and taper_delay_tt at tt and
    wiring, and no check measured a taper's delay.                             pad now runs to its rail and every landing has a full       ss); tests/test_taper_line.py; the
                                                                               Via4 array (the supply buses and source stacks              datasheets of both tapers give the delay
                                                                               departure).                                                 with shorted supplies beside it, and make
                                                                                                                                           study fails past 5 %
25  VBIAS sags under a column's load: 0.474 V and 0.775 mA with     high      Rated for 16 unit sources. RF (2829 to 1800 ohm), RSO (518  bias_startup rows with 16 units at all 18
    20 unit sources at ss, 125 C and 2.25 V.                                  to 260 ohm) and the collector chain (1517 to 765 ohm) are   points in signoff run; the datasheet's
                                                                              lower, so the shunt carries more current and VBIAS hangs    load table at 4, 16 and 20 units;
                                                                              nearer its loop, and R3 (1164 to 1230 ohm) re-centres the   tests/test_bias_startup.py runs the nine
                                                                              drop. A larger RC3A over R1 would flatten the drop further  tt points and fails a saturated device,
                                                                              but brings the positive loop through Q1 near one, which     and a copy with RC3B four times longer
                                                                              oscillated after the start-up ramp in schematic scratch     must fail
                                                                              runs of 2026-12-23, not kept.
26  The stress bench reads only top-level devices, so a stack       high      The bench flattens every instance of a subcircuit that      cml_stress runs bilt_bias_reference and
    yields an empty table and exits 0.                                         the same file defines, at any depth, names inner devices    bilt_bias_over_taper4 in signoff run;
                                                                               as the extraction does (X1_xq3), fails a cell with no       tests/test_stress.py holds an npn13G2 at
                                                                               device to judge, and takes columns and several cells in     2.75 V inside an instance and at depth
                                                                               one run.                                                    two, and an empty cell that must fail
27  Q3 of the bias reference comes within 100 mV of BVCEO on a      medium    The stress bench steps VCC between 2.25 and 2.75 V in 1 ns  cml_stress rows over both new states in
    1 ns supply step and on recovery from a 0.6 V dip.                        and takes it to 0.6 V and back in 10 ns. In schematic       signoff run (largest vce_max 1.277 V, ss,
                                                                              scratch runs of 2026-12-23 (not kept) of the re-centred     -40 C, 2.75 V, in the CI run of commit
                                                                              reference without a bleed, Q3 reached 1.32 V in a DC sweep  60d068c); tests/test_stress.py compares a
                                                                              of VCC at ss and -40 C, where it carries little current     step's peak with a run of a hundred times
                                                                              below the supply range, so the bleed RBL holds a standing   smaller largest step
                                                                              current in its collector chain.
28  One TopVia1 cut removed from the bias reference's lower VSS     medium    Every landing has its full via arrays, tested in the        tests/test_vias.py
    landing passed every check.                                                built GDS of every product slice.
29  Two test runs at once race on the file that the kit's PCell     low       Each process loads the PCells through a temporary folder    tests/test_devices.py
    loader writes into the shared temporary folder.                            of its own.
30  A keep-alive current into the receivers' bases sets each        high      A diode-connected npn13G2 on LINE with a reference          the clamped-line step (row
    clamped receiver's current through beta.                                   current, receivers as its mirror outputs.                   clamp_out_errors); pending
31  Clamped receivers below saturation cannot pull a CMOS stage     high      Soft saturation, bounded at 0.5 V forward base to           the clamped-line step (row
    under 0.5 V.                                                               collector.                                                  clamp_vbc_forward); pending
32  A pull-up left on lifts LINE to 0.9 to 1.1 V and saturates      high      The pull-up turns off at the clamp; the stress bench        stress bench: tests/test_stress.py drives
    every receiver, while the bench reads only collector current.             reads the larger of collector and emitter current, built    a device into saturation and must report
                                                                              with the stress bench repair.                               its emitter current; the pull-up and the
                                                                                                                                          1 us high state come with the
                                                                                                                                          clamped-line step, pending
33  No switch gated from the 1.2 V domain can steer a VBIAS tail.   high      sg13_hv_nmos switches with resistor loads from VCC in       the input slice step; pending
                                                                               the input slice.
34  A thin-oxide device and one npn13G2 cannot share a stack from   high      Thick-oxide switches on the VCC side; a locked row at       the input slice step (row
    VCC at 2.75 V.                                                             3.63 V.                                                     cml_thick_oxide); pending
38  The budget could not hold the columns: two cores took 34.4 min   high      Datasheets at five points with the load table at one;       the CI timing document (two-core run of
    and 65.8 CPU min on e8f6707, and the columns add at least                  the pull-down comparison under make compare-pulldowns;      commit 8d17590, 23.3 min and 43.9 CPU
    100 CPU min more.                                                          the buffer study takes the taper's toggle figures; the      min); tests/test_stress.py (a slow cell
                                                                               stress bench reads one wrdata table a state and holds 2     fails the settling check);
                                                                               us after the last edge, with a settling check in place of   tests/test_cml_pulldowns.py; the stacks
                                                                               4 us.                                                       leave with the columns, pending
39  The logic run of bilt_cml_under_taper4 tied LINE_P and LINE_N   medium    The stack's wires are left out of bias and judged at CML    logic of bilt_cml_under_taper4 in signoff
    to 0 V while the buffer drove them: VCC drew 312 mA and each               levels, with legal inputs and the bias reference as its     run of commit 8d17590 (VCC 15.0 mA at tt,
    follower 16.6 mA, 4.7 times ICMAX.                                         fixture; a test of the configuration fails where a bias     12.0 mA at ss); tests/test_cells.py
                                                                               ties a driven port (Departures from the plan, logic bias
                                                                               of the line wires).
40  The taper datasheets gave the sizing figure 16.6 fF as IN's     low       Named a sizing figure; no kept run measures IN, so none is  bilt.study.taper's text
    capacitance; scratch runs of commit 0aa786a, not kept, gave               given.
    14.1 fF.
==  ==============================================================  ========  ==========================================================  ==========================================

Review of the rail departure
----------------------------

One reviewer, given only the plan, the issue and the supply buses and source stacks departure,
worked cases on the cells of commit 0aa786a in scratch runs of 2026-12-23, which are not kept.
It ran the taper_line testbench on signoff's extracted netlists, and Magic with signoff's own
extraction script on copies of the flat GDS, with the typical and the worst-case resistance
styles, to feed the tapers through their straps and to read every resistor's current. It did
not run the full sign-off, the plan's toggle-rate count, a fast corner or any column.

==  ==============================================================  ========  ==========================================================  ==========================================
#   Failing case                                                    Severity  Fix or reason for none                                      Cover
==  ==============================================================  ========  ==========================================================  ==========================================
R1  The slowdown came from where the extracted port sits: with      medium    The pads stay joined, so that the delay does not depend     the departure states both cases; the
    the rail labels of commit 1e595c0 removed, the old layout                  on whether the supply enters at the strap or at a rail      taper_line rows hold the extracted cells
    gave 220.6/226.1 ps (bilt_taper4, tt), within 3.8 % of the                 pin; fed through the strap the joined pads gain about       in signoff run
    shorted netlist.                                                           0.8 points.
R2  The departure's ladder put 0.26 and 0.30 mA in the rails; the   medium    The departure quotes the simulated rail currents (0.364     the departure; the strap current check of
    extracted network at 3.765 GHz gives up to 0.372 mA, because               mA VSS, 0.372 mA VDD, 84 % of a 0.44 um rail).              the columns reads rail segments, pending
    the ladder left out the earlier stages.                                                                                                row release:check:strap_current
R3  Two driver slices abutting on one VSS rail, 2 pF each, put      medium    A column holds one driver slice; the stack of two tapers    the departure; pending row
    0.485 mA on the shared rail, over 0.44 mA.                                 drives one 2 pF line (0.373 mA).                            release:check:strap_current
R4  Signoff extracts one netlist with typical resistance for both   low       None in the rows, which signoff judges on its extraction.   the datasheets of the tapers state the
    corners; with worst-case resistance the supply wiring adds up              The datasheets name the extraction and this estimate.      extraction; this review
    to 3.8 % at ss, and bilt_taper4's fall delay would be about
    356 ps against 360 ps.
==  ==============================================================  ========  ==========================================================  ==========================================

Held in the same runs: the tapers' input capacitance (14.1 fF for both, charge per edge over VDD
at tt, under 17 fF), the drain capacitance that the joined pads add (LINE 138.9 against 138.4
fF), every via cut under 0.13 mA and every TopVia1 cut under 0.95 mA at 3.765 GHz, the largest
rail current of bilt_taper3 (0.25 mA at 2.31 GHz, its highest full-swing rate), and the unit
inverter's drift check (Cin 8.353 fF, gamma 3.070).

Review of the stack extraction departure
----------------------------------------

One reviewer, given only the plan, the issue and the extraction of the HBT stack departure,
ran the stress testbench on the rc and c extractions of bilt_bias_over_taper4 from commit
2ce5e7f in scratch runs of 2026-12-23, which are not kept, at ss, 125 C, 2.25 V, at tt, -40 C,
2.25 V and at ss, -40 C, 2.25 V. It did not run the departure's own rc points, a toggle state,
DRC, LVS or the full sign-off.

==  ==============================================================  ========  ==========================================================  ==========================================
#   Failing case                                                    Severity  Fix or reason for none                                      Cover
==  ==============================================================  ========  ==========================================================  ==========================================
S1  The departure said the taper's IN was held at VSS, but through  medium    The taper's STRESS drives IN between 0 and VDD and          tests/test_stress.py (the stack takes the
    1 Gohm it followed the VDD ramp to 0.607 V (tt, -40 C), the                toggles it at 1.5 GHz, so the stack has DC states with      taper's input as IN_0); cml_stress in
    first stage drew 0.174 mA, and rc read a reverse Veb of                    IN at both levels and a toggle state.                       signoff run
    0.283 mV against 1.1 uV with c.
S2  Signoff's rc extraction gives npn13G2 wires no resistance, so   medium    The departure states the limit; the CML and clamped         pending row
    the comparison covers only the resistor and taper wiring, and              columns stand on the pending list for it.                   release:tool:npn13g2_wire_resistance
    the CML and clamped columns would meet the rc rule in name
    only.
S3  The stack was never toggled, so no current flowed in the        low       As S1. Compared again with the toggle state, c reads        the departure's table, from runs with the
    taper's wiring in any state.                                               ic_ratio_max up to 10 % and thin_oxide_vmax up to 8 mV      toggle state at two points
                                                                               lower than rc, far from both limits; the departure
                                                                               requires rc for a cell near a limit.
S4  The departure cited the rule for cells with MOS, not the        low       The departure names the plan's rule for npn13G2 cells and   the departure
    plan's rule that a cell with npn13G2 keeps c where signoff                 stands in for the datasheet note.
    advises it, with a datasheet note.
S5  The configuration's comment gave 3 to 8 minutes a point for     low       The comment gives the measured times.                       signoff/slices.toml
    rc, the departure 220 to 240 s.
==  ==============================================================  ========  ==========================================================  ==========================================

Held in the same runs: with capacitance only, vce_max, vcb_max and ic_ratio_max read 8 to 10 mV
and 0.8 to 1.9 % higher than rc without the toggle state, for each of Q1, Q2 and Q3, and the
worst vce_max of all 18 points (1.277 V, ss, -40 C, 2.75 V) leaves Q3 123 mV under BVCEO.

Review of the line buffer departure
-----------------------------------

One reviewer, given only the plan, the issue and the departure on the supply wiring of the line
buffer, simulated the extracted buffer with the extracted bias reference and 2 pF on each wire at
all 18 points (a 100 ns VCC ramp, toggling at 200 MHz and 2 GHz, a dip to 0.6 V for 1.5 us with
1 ns edges, and at six points a 2.25 to 2.75 V step in 1 ns), ran operating points with and
without RTC, and read the GDS of the buffer and of bilt_cml_under_taper4, in scratch runs of
2026-12-23 that are not kept. It did not run slow ramps, a real input slice or receiver, the
toggle rate, an AC analysis, DRC, LVS or a column of 16.

==  ==============================================================  ========  ==========================================================  ==========================================
#   Failing case                                                    Severity  Fix or reason for none                                      Cover
==  ==============================================================  ========  ==========================================================  ==========================================
B1  The VCC landing had 12 TopVia1 cuts (16.8 mA), not the 15 that  high      The strap lands on a Metal5 pad of y 0.57 to 6.99 in the    tests/test_cml_buffer.py counts the cuts
    the departure stated, against 17.84 mA at tt, 125 C, 2.75 V.               channel, 21 cuts (29.4 mA).                                 of the built cell against SUPPLY_MA
B2  The upper VSS bus (2.0 um on Metal4 and Metal5, 8.0 mA) took    high      Metal2 and Metal3 strips of y 6.48 to 7.30 join the upper   tests/test_cml_buffer.py (widths against
    every LINE_P pull-down, 8.71 mA with LINE_P high at tt, 125 C,             bus with full Via2 and Via3 arrays, 11.3 mA in all.        SUPPLY_MA); the departure's table
    2.75 V.
B3  The lower VSS bus took the LINE_N pull-downs and the tail,      high      The lower bus is 2.40 um tall (9.6 mA), with its Via4 rows  tests/test_cml_buffer.py; tests/test_vias.py
    about 9.7 mA against 8.0 mA.                                               on the abutting pitch, and the tail returns to the upper    (full arrays in the buffer and the stack)
                                                                               bus, so the lower one takes 8.7 mA.
B4  The departure said the Metal3 tracks keep their positions, put  medium    Rewritten: the straps and rails keep their positions, the   the departure
    the Via4 rows 0.30 um from each edge, and listed capacities as             Metal3 wiring lies inside the outline, the rows are given
    the currents carried.                                                      by their heights, and capacity and the largest current
                                                                               carried stand in two columns.
B5  The extracted netlist in the review's folder gave RT as w 2 um  low       None: that netlist was extracted before RT was narrowed,    signoff run extracts the GDS it judges;
    and l 3.98 um while the GDS drew 1.5 by 2.92 um.                           and the review's folder held it beside the newer GDS. A     the datasheet's run
                                                                               fresh extraction gives w 1.5 um and l 2.92 um, and the
                                                                               datasheet comes from it.
B6  RTC buys margin, not a fix: without it QT peaks at 1.383 V      low       RTC is kept, for 130 mV under BVCEO at that point.          cml_vce over bilt_cml_buffer
    (tt, 125 C, 2.75 V, toggling at 2 GHz, extracted).
==  ==============================================================  ========  ==========================================================  ==========================================

Held in the same runs: every npn13G2 stayed inside its limits at every time point, the worst
being a follower on LINE_N at 1.397 V from collector to emitter and Q3 of the bias reference at
1.393 V, both at ss, -40 C, 2.75 V, at the end of a 1 ns recovery from the 0.6 V dip. That dip
is steeper than the brown-out state of the stress testbench (10 ns edges), over whose states
the buffer's largest collector to emitter voltage is 1.280 V (signoff run of commit e2de1f3, tt,
125 C, 2.75 V). In the same recovery Q2 of the bias reference is
forward biased from base to collector by 9 mV, which draws no current; its operating points, to
which the plan's bound applies, keep it forward-active. The swing stayed within 289 to 313 mV,
the line and VBIAS came up from the ramp and from the dip at every point, and LINE rises with an
overshoot of 31 to 37 mV that settles within 0.5 ns from ideal 50 ps inputs, for which the plan
sets no limit. The stack with bilt_taper4 showed no short between nets in a metal trace.

The reviewer judged the departure needed in part: a smaller VDD channel stack and a larger
landing could have kept the template's Metal3 heights for VCC, but not its 1.56 um VSS buses,
which carry 6.24 mA each against the 8.7 and 9.7 mA of the two sides.

Review of the logic bias departure
----------------------------------

One reviewer, given only the plan, the issue and the departure on the logic bias of the line
wires, ran the logic item of signoff on the cells of commit 3b93ea3 in a clone, added 0 V probes
to every npn13G2 of copies of its decks, and ran the configuration test on edited copies of the
configuration, in scratch runs of 2026-12-23 that are not kept. It did not run the stress points
other than tt and ss, a start-up from a VCC ramp, 2 pF or column loads, or the logic of a cell
whose CML inputs swing between the CMOS rails.

==  ==============================================================  ========  ==========================================================  ==========================================
#   Failing case                                                    Severity  Fix or reason for none                                      Cover
==  ==============================================================  ========  ==========================================================  ==========================================
T1  The hand figure counted 0.8 mA for the bias reference, the      low       The hand figure is 16 followers at 1.47 V over 1760 ohm     the departure
    unit source's bound; the reference draws 0.588 mA at tt, and               (13.4 mA), the 1.0 mA tail and the reference's 0.59 mA,
    the followers 13.3 mA, not 13.6.                                           15.0 mA in all.
T2  A bias that ties VBIAS of the buffer to 1.3 V while the         low       A port that an instance of a library cell in the fixture    tests/test_cells.py (the fixture case)
    fixture's bias reference drives it passed the test, and the                drives counts as driven.
    logic item passed 14 of 14 with both in parallel.
T3  The test read no included file, so a bias set in an included    low       The configuration is read with its includes merged as       tests/test_cells.py (the include cases)
    file passed it.                                                            signoff merges them; a key set twice fails.
T4  The test took bias = "" and two [[cell]] tables that both set   low       Both fail the test.                                         tests/test_cells.py (the garbled cases)
    a bias, which signoff refuses.
T5  Nothing checked that a cell with CML ports gives them levels    low       The CML levels are declared in the line buffer's slice      tests/test_cells.py (the levels cases)
    and its CML inputs a legal.                                                module; the test fails on a missing, other or undeclared
                                                                               level and on CML inputs without legal.
T6  The logic run starts from an operating point that failed in     low       Stated in the departure: a change to the fixture line is    the departure
    every fallback with one more 0 V source in the fixture's VCC.              run through the logic item before it is committed.
==  ==============================================================  ========  ==========================================================  ==========================================

Held in the same runs: every item of the logic check passed, with 48 steps on each output of the
stack. LINE_P and LINE_N lay 72 to 150 mV inside their levels at tt and 67 to 145 mV at ss, with
a swing of 302 mV at tt and 292 mV at ss. VBIAS was 1.442 V at tt and 1.368 V at ss from the first
step. The largest collector to emitter voltage was 1.186 V (a follower, tt) and the largest
current 0.27 of ICMAX. VCC drew 14.98 mA at tt and 12.03 mA at ss.
