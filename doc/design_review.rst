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
2   Tail source sees VCC - Vbe - V_Re, up to 1.59 V; a bias from    high      VBIAS referred to VSS, emitter drop near 0.55 V,            comes with the bias reference and
    VCC moves the emitter drop 1.6 times over the supply range.                resistor pull-downs on the followers.                       buffer step; pending
3   One Nx = 1 follower slewing 2 pF peaks at 2 to 2.5 times        high      Stress bench prints peak current over ICMAX; followers      locked rows cml_icmax and clamp_icmax,
    ICMAX, and nothing measures it.                                            are repeated Nx = 1 instances, never m=.                    pending until the benches exist
4   VCC decap across thin oxide; no bench reads MOS voltages.       high      Thick-oxide or MIM decap; the stress bench prints the       locked rows cml_thin_oxide and
                                                                               largest thin-oxide voltage.                                 clamp_thin_oxide, pending
5   A tail resistor fault patched in the circuit alone leaves the   high      The patch lengthens the drawn resistor and the build        fault of the buffer step; pending
    extracted swing unchanged, so it is not caught.                            redraws the cell; the datasheet states 250 mV.
6   The report check passes exchanged rise and fall columns where   high      Compare at the point of largest difference, fail under      report check of a later step; pending
    the two differ by less than its tolerance.                                 twice the tolerance; edges named by the output.
7   Taper sizes need the unit inverter's Cin and gamma, which a     high      Constants in bilt/sizing.py naming their run; make study    make study (bilt.study.unit --check) in
    clean checkout does not have.                                              measures again and fails on a drift over 2 %.               .ci/run; tests/test_unit_drift.py
8   C-only extraction leaves out rail resistance and ranks the      medium    Every cell with MOS drivers extracts with parasitics rc.    signoff/slices.toml and signoff/sweep.toml
    tapers about 30 % fast.
9   Only the tapers are held to 17 fF at IN; a clamped driver       medium    Every driver group is held to 17 fF at IN, measured.        tapers: sizing from the measured unit Cin;
    needs about 57 fF.                                                                                                                     the measurement per group comes later
10  Minimum rails, stacks and straps carry 0.44 to 2.4 mA against   high      Straps on TopMetal1 and Metal5, Metal4 and Metal5 buses,    doc/template.rst (generated table); the
    4.1 mA for a taper and 8 mA for a CML column.                              a stack on every source; sized from column currents.        strap current check comes with the columns
11  Metal2 line tracks left no room for a Via2 landing from the     high      VCC and VBIAS on horizontal Metal3 tracks; 0.62 um of       kit DRC of bilt_taper4_stack in signoff run
    Metal3 tracks.                                                             free Metal2 wherever a stack passes.
12  CI did not fit two cores.                                       medium    Budget in CPU minutes, stage times printed, faults name     doc/ci.rst: eight-core and two-core runs
                                                                               their item.                                                 of 2026-12-22
13  An npn13G2 input pair with CMOS-level bases puts 2.5 V across   high      IN_P and IN_N are collector levels; no thin-oxide device    CML stress bench with the input slice;
    its devices.                                                               in the input slice sees over 1.32 V.                        pending
==  ==============================================================  ========  ==========================================================  ==========================================

Cases of the second review
--------------------------

====  ==========================================================  ===================================================================
Case  Failing case                                                Handling
====  ==========================================================  ===================================================================
1     VCC on with VDD at 0 leaves the receiver's level shift      not built yet: the receiver's description requires stress runs with
      without current, so a thin-oxide gate sees about 2.2 V.     VDD at 0 and both supply orders; on the pending list
2     Every row at -40 C is an upper limit, so a stuck CML        not built yet: the CML steps add rows for the bias drop, the swing
      circuit passes cold.                                        and OUT toggling at every stress point; on the pending list
3     0.44 um Metal1 rails cannot carry a slice's current.        already handled: Metal4 and Metal5 buses inside every slice and a
                                                                  Metal1 to Metal5 stack on every source; rails carry taps only
4     The strap check reads 500 MHz currents, not the maximum     already handled in the template: straps and buses are sized from
      toggle rate.                                                column currents at the maximum toggle rate; the strap check of the
                                                                  column step must use the largest of that, the 500 MHz and the
                                                                  static currents
====  ==========================================================  ===================================================================
