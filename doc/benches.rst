Testbenches
===========

The project's testbenches run under ``signoff run`` as commands (``[[bench]]`` entries with
``cell``), once for every corner and stress point of the rows that name them. Each reads the
extracted netlist that signoff gives it and prints figures as ``name = number``. Each ngspice
run has its own folder, one thread and the kit's ``.spiceinit``. A failed simulation, a missing
measurement or an unreadable netlist ends the command with a message and prints no figure.

CML stress testbench
--------------------

``python -m bilt.benches.stress NAME ...`` (bench ``cml_stress``) holds HBT slices and their
columns against the npn13G2 and thin-oxide limits of the process. For every named cell it reads the
cell's CDL for its devices, with Nx and le of every npn13G2, and checks that the simulated netlist
holds the same npn13G2 devices by name and as many thin-oxide gate fingers. It then runs every
state below and measures every device at every time point.

=============  ===========================================================================
State          Supplies and inputs
=============  ===========================================================================
dc             VCC and VDD on, operating point, once for every combination of input levels
vdd0           VCC on and VDD at 0, operating point, every combination of input levels
toggle         VCC and VDD on, every input a square wave at the slice's rate with edges of a
               tenth of the period, for 8 periods after the first edge
vdd0_ramp      VCC ramped from 0 in 1 us with VDD at 0, run to 3 us
vcc_first      VCC ramped from 0 in 1 us, VDD ramped from 3 us to 4 us, run to 6 us
vdd_first      VDD ramped first and VCC second, on the same times as vcc_first
vcc_step       VCC at 2.25 V, stepped to 2.75 V in 1 ns at 0.1 us, held for 2 us, stepped
               back to 2.25 V in 1 ns and run for 2 us more, with VDD on
brownout       VCC at its value, down to 0.6 V in 10 ns at 0.1 us, held for 1.5 us, back up
               in 10 ns and run for 2 us more, with VDD on
=============  ===========================================================================

The toggle state runs only for a slice with inputs and a rate. The ramps and the two VCC steps
hold every input at its low level. Input levels follow the supply nodes, so an input that a VDD
circuit drives is at 0 while VDD is off. The levels of vcc_step are the lowest and the highest
stress points of the CML rows, whatever VCC the corner gives, and both steps start from the
operating point at that level.

The ramps and both VCC steps run with a largest time step of 10 ns. The 1 ns edges of vcc_step are
resolved by the time points that ngspice places at the corners of the supply waveform and by its
truncation error control. Each brownout edge has a corner every 1 ns, because with only its two
ends the extracted bilt_bias_over_taper4 at ss, 125 C and 2.25 V stopped on a time step too small,
where the falling collector supply drives the unit sources on VBIAS into saturation faster than
VBIAS falls. With them it runs at both corners and every temperature and stress point of the CML
rows. On a test cell whose collector feed rings at about 500 MHz after the 1 ns step, the
peak collector to emitter voltage with this step lies within 3 % of the overshoot found with a
largest step of 0.1 ns, and the test suite holds it within 10 %. On the extracted
bilt_bias_reference at tt, 25 C and 2.5 V, vce_max lies within 0.1 mV of its value with a largest
step of 0.1 ns.

==================  ========  ====================================================================
Figure              Unit      Quantity, the largest over devices, states and time
==================  ========  ====================================================================
vce_max             V         npn13G2 collector to emitter voltage
vcb_max             V         npn13G2 collector to base voltage
veb_reverse_max     V         npn13G2 reverse emitter to base voltage, v(e) - v(b)
ic_ratio_max        x ICMAX   npn13G2 peak collector or emitter current, whichever is larger, in
                              either direction, over 3.5 mA x Nx x le / 0.9 um, with Nx and le of
                              the CDL
thin_oxide_vmax     V         largest voltage between two terminals of an sg13_lv_nmos or pmos
==================  ========  ====================================================================

A figure whose devices the cell does not have is not printed, so its row stays open, and a cell
with no npn13G2 and no thin-oxide device fails the run. The collector and emitter currents are
read from 0 V sources in series with every collector and every emitter, in the testbench's own copy
of the netlist, because the VBIC instance current leaves out the charge currents and reads a few
percent low on fast edges. The emitter current is read as well because a saturated device carries
most of its current from base to emitter, so its collector current understates the stress. The run
folder keeps ``stress_devices.csv``, with the worst value of every device and quantity, the state
that gave it and the lead that carried the worst current, and ``stress_states.csv``, which lists
every state and whether it ran.

Holds and settling
~~~~~~~~~~~~~~~~~~

After its last edge every ramp and step state holds its supplies for 2 us: between the two ramps
of vcc_first and vdd_first, at the stepped level of vcc_step and at the end of every ramp and step
state. The 1 us ramps, the 1 ns and 10 ns edges and the 1.5 us low level of the brownout define
the states and are not settling time. At the end of every hold every judged quantity must have
settled. Over the last 0.5 us it must move by no more than its band, or else stay under the
largest value that it reached in the state by more than ten times what it moved, so that it
cannot set a new largest value within ten more windows:

=======================================================  =========================================
Quantity                                                 Band over the last 0.5 us of a hold
=======================================================  =========================================
npn13G2 vce, vcb and veb; each of the six terminal       1 mV
pairs of a thin-oxide device
npn13G2 collector and emitter current                    0.1 % of the device's ICMAX (3.5 uA for
                                                         Nx = 1 and le = 0.9 um)
=======================================================  =========================================

A state that has not settled fails the run with a message that names the cell, the state, the
hold, the device, the quantity and how far it moved, and the run is never lengthened. The toggle
state has no hold and is not judged. A table that does not reach the end of a hold fails the run
as well.

The move of a quantity is the difference between the largest and the smallest mean of two
successive time points, and the window starts one time point early so that the means span the
whole 0.5 us. The means cancel the alternation that the trapezoidal rule of ngspice leaves from one
time point to the next after a fast edge. After the 1 ns steps of vcc_step the wires of the
extracted bilt_cml_buffer at tt, -40 C alternate by 2.2 mV at 0.75 us, 1.0 mV at 2 us and 0.2 mV
at 4 us, while their means move by 0.01 mV or less.

The hold was chosen on the extracted cells with every hold lengthened to 8 us (scratch run of
commit 4f74b20 on 2026-12-23, at tt and ss, -40 and 125 C, and VCC of 2.25 and 2.75 V). A cell is
settled in the table below once every move stays within half of its band until 8 us, and the
largest moves are those of a 2 us hold.

=====================  ===========  ===========================  ============================
Cell                   Settled      Largest voltage move at      Largest current move at 2 us
                       after        2 us                         (share of ICMAX)
=====================  ===========  ===========================  ============================
bilt_bias_reference    0.65 us      0.003 mV                     0.0001 %
bilt_bias_over_taper4  1.05 us      0.17 mV (gate to source of   0.0001 %
                                    X1, vdd0_ramp, ss, 125 C)
bilt_cml_buffer        0.55 us      0.37 mV (vcb of Xqt, first   0.0014 %
                                    hold of vdd_first, tt,
                                    125 C)
=====================  ===========  ===========================  ============================

The slowest quantities belong to circuits left without their supply. With VDD at 0 the taper's
nodes of bilt_bias_over_taper4 come to rest on leakage, and with VCC at 0 the buffer's pair and
tail drift by about 0.7 mV per microsecond for many microseconds. The test cell whose base is fed
through a time constant of 3 us fails on a move of more than ten times its band.

The low level of the brownout is not judged, because the dip's length belongs to the state. At
-40 C the buffer does not come to rest in it: at 0.6 V every device is off, the common emitter of
the input pair is pulled 54 mV below VSS by the falling edge and recovers on junction leakage
alone, by 8.1 to 8.2 mV over the last 0.5 us of the dip at tt and ss. A dip of 6 us and one of 20
us (scratch runs of the buffer's brownout at ss, -40 C and 2.75 V on 2026-12-23) left every figure
of the cell unchanged. The largest reverse emitter to base voltage of Xqp in the state rose from
-0.291 V to -0.264 V and -0.239 V, under the cell's largest of 0.144 V from the other states.

Reading the maxima
~~~~~~~~~~~~~~~~~~

Every state writes the saved node voltages and sense currents with ``wrdata`` into ``stress.txt``
in its folder, with ``wr_singlescale``, ``wr_vecnames`` and ``numdgt`` at 16, so that every value
carries the 17 digits that a double needs. The testbench takes every difference, largest value
and move from that table. A largest value is kept to the seven digits that ngspice's ``print``
gave, so the device table and the figures are those that the earlier ``let`` and ``print`` of
every device gave, in every digit at the three points below (run of commit 59aa5f8 on
2026-12-23). An operating point of bilt_bias_over_taper4 took 3.6 to 4.2 CPU seconds with them
and takes 0.9 to 2.0 s with the table. A missing, empty, short or garbled table, a missing column,
a value that is not finite and a transient table that ends before its stop time fail the run.

Run time
~~~~~~~~

CPU seconds of a cell at three points, on the extracted netlists, with the 4 us holds and the
``print`` of every device (run of commit e8f6707 on 2026-12-23) and with the holds, the settling
rule and the table above (scratch run of the code of commit 0247214 on 2026-12-23). Seven runs
shared the machine's cores at a time.

=====================  ====================  ====================  ====================
Cell                   tt, 25 C, 2.5 V       ss, 125 C, 2.25 V     ss, -40 C, 2.75 V
=====================  ====================  ====================  ====================
bilt_bias_reference    3.4 to 2.8            8.8 to 7.6            3.6 to 2.9
bilt_bias_over_taper4  74.1 to 26.8          76.9 to 31.7          70.7 to 24.7
bilt_cml_buffer        5.4 to 5.3            5.2 to 4.9            4.2 to 3.6
=====================  ====================  ====================  ====================

Every figure at these points is unchanged in all six printed digits, except veb_reverse_max of
bilt_cml_buffer. It rises from 0.145571 V to 0.145589 V at tt, from 0.142436 V to 0.143429 V
(0.7 %) at ss, 125 C and from 0.144088 V to 0.144102 V at ss, -40 C. It is read on Xqp as VCC
ramps in vdd_first, from the level that the pair's common emitter has drifted to while VCC was at
0, and VCC now ramps at 3 us in place of 5 us. The same run passed the settling check for all three
cells at tt, -40 C (2.25 and 2.75 V), tt, 125 C, 2.75 V, ss, -40 C (2.25, 2.5 and 2.75 V) and ss,
25 C, 2.25 V as well.

Hierarchy
~~~~~~~~~

Every instance of a subcircuit that the same file defines is flattened, at any depth, in the CDL
and in the simulated netlist alike. The copy of the cell that ngspice runs is the flattened one, so
every probe and current sense reaches every device. An inner device or net is named as the
extraction names it, by the instance name, an underscore and its own name: device xq1 and net b1
of instance X1 are X1_xq1 and x1_b1. A deeper level adds its instance name in the same way, so xq1
of X2 inside X1 is X1_X2_xq1. Calls of kit devices (npn13G2, rppd, sg13_lv_nmos, sg13_lv_pmos and
the kit's other devices) are never flattened. The run fails on a call of a subcircuit that is
neither defined in the file nor a kit device, on an instance with parameters or one that calls
itself, and on any element other than R, C, L, D, V, I, M and X inside an instance.

Columns and several cells
~~~~~~~~~~~~~~~~~~~~~~~~~

A column of ``bilt.cells`` is described by its slots. Its ports are those that ``bilt.column``
gives it, and its ``STRESS`` holds every slot's inputs and every slot's fixture lines, a line that
two slots share only once. A slot's own ports take the slot's index in its inputs and fixture lines,
as in the column's netlist (IN of the first slot is IN_0), and a fixture line on an own port takes
the index in its element name too. bilt_bias_over_taper4 therefore carries the bias reference's
load on VBIAS, and its taper's devices give it a thin_oxide_vmax. The taper's ``STRESS`` drives IN
between 0 and VDD and toggles it at 1.5 GHz, below the slowest taper's rate into 2 pF at ss, so
that the stack's toggle state switches the taper beside the bias reference.

Several cells can be named in one run, and signoff's netlist then holds all of them. Each cell has
its own folder in the run folder. For each cell the command prints a line with the cell's name and
then its figures, and a failure in any cell prints no figure at all.

Fixture cells
~~~~~~~~~~~~~

A fixture line can instantiate a subcircuit that the simulated netlist defines (the CDL when no
netlist is given), as bilt_cml_buffer takes VBIAS from bilt_bias_reference. That subcircuit, and
every subcircuit of the file that it instantiates in turn, is written unflattened into
``fixture.spice`` beside ``dut.spice``, and every state's deck includes it. Its devices are not
judged, because each of the library's cells has a stress run of its own.

The run fails on a fixture line that calls a subcircuit which is neither a kit device nor defined
in the file, on a fixture that instantiates the cell under test at any depth, and on a line whose
nets do not match the subcircuit's ports in number. A line that names exactly the subcircuit's
ports in another order fails as well. Fixture lines are written in the port order of the
schematic, and an extracted netlist need not keep it.

Slice description
~~~~~~~~~~~~~~~~~

A slice module describes its testbench in ``STRESS``:

===========  ==============================================================================
Key          Meaning
===========  ==============================================================================
inputs       port name, or (P, N) pair of a differential input, to (low, high) levels
fixture      SPICE lines around the instance, whose nodes are the port names
rate_ghz     frequency of the square wave of the toggle state, in GHz
===========  ==============================================================================

A level is an expression of vcc, vdd and numbers in volts, such as ``vcc-0.3``, clamped at 0 V. A
pair is high when P is at its high level and N at its low level. VCC and VDD follow the
parameters vcc and vdd and VSS is ground. Every port that is neither a supply, an input nor named
in the fixture is tied to VSS through 1 Gohm. The bias reference loads VBIAS with its rated 16
unit sources and 2 pF.

Bias reference start-up testbench
---------------------------------

``python -m bilt.benches.bias_startup`` (bench ``bias_startup``) ramps VCC from 0 to its value in
1 us with bilt_bias_reference driving its rated load of 16 unit sources and 2 pF on VBIAS, each
unit source's collector 1 V below VCC, and runs to 8 us. ``--units N`` loads it with another
count, as the datasheet's load table does. It prints:

==========  ====  ======================================================================
Figure      Unit  Quantity
==========  ====  ======================================================================
drop_v      V     emitter drop of the first unit source at the end of the run
iref_ma     mA    its collector current
vbias_v     V     VBIAS
supply_ma   mA    the reference's own VCC current, without the unit sources
startup_us  us    from the start of the ramp to the last time the drop lies more than 1 %
                  from its final value
==========  ====  ======================================================================

A drop that still moves by more than 0.2 % over the last microsecond fails the run, so a
reference that oscillates prints nothing. The rows ``bias_drop`` (0.50 to 0.60 V),
``bias_current`` (0.80 to 1.20 mA) and ``bias_startup_time`` (at most 3 us) in
``signoff/slices.toml`` hold these figures at both corners and every stress point. Their lower
bounds fail a cold or starved reference as their upper bounds fail an overdriven one.

The same module gives the operating point of every npn13G2 of the reference with its collector to
emitter and collector to base voltages, and ``saturated`` names every device whose collector to
base voltage is below 0 V. The tests run it at the nine tt points with the rated load, and the
datasheet study at its five points. Both fail on a saturated device.

Taper line testbench
--------------------

``python -m bilt.benches.taper_line`` (bench ``taper_line``) drives bilt_taper3 and bilt_taper4,
each from one netlist that holds both (signoff's, or ``--netlist``). IN is driven by a straight
ramp of 50 ps from 10 % to 90 % of VDD, rising at 1 ns and falling at 4 ns, and LINE carries
2 pF. The other ports are tied to ground. The delay runs from IN crossing VDD/2 to LINE crossing
VDD/2, and rise and fall name the edge of LINE, so the inverting bilt_taper3 gives its fall delay
on the rising input. For each taper and each edge it prints a line naming both and then
``delay_ps``, four values a run. LINE must sit within 10 % of a rail before each edge and must
follow both edges, or the run fails. Each run also writes IN and LINE into ``line.txt`` in its
folder, from which the taper datasheets read the same delays a second time.

With ``--shorted`` every resistor between two VDD nodes or two VSS nodes of the extracted
netlist is set to 1 mohm, which gives the delay without the supply wiring. The rows
``taper_delay`` (at most 360 ps at every corner) and ``taper_delay_tt`` (at most 240 ps at tt)
hold the printed delays.

CML line testbench
------------------

``python -m bilt.benches.cml_line`` (bench ``cml_line``) runs bilt_cml_buffer with VBIAS from
bilt_bias_reference, both from one netlist (signoff's, or ``--netlist``), else from the two
extracted netlists in ``build/extracted``. Each of LINE_P and LINE_N carries 2 pF to VSS, LINE is
tied to VSS and VDD is at its value. The reference is placed with the buffer's own fixture line,
wired by port name. VCC ramps from 0 in 1 us and the reference starts by itself. IN_P and IN_N are
complementary collector levels, VCC - 0.3 V and VCC, with IN_P low at first. From 5 us the pair
toggles three times, each edge a straight ramp of 50 ps from 10 % to 90 %, and every hold lasts
5 ns. Hold 0 is the one before the first edge.

======================  ====  ===============================================================
Figure                  Unit  Quantity
======================  ====  ===============================================================
swing_mv                mV    the smaller settled single-ended swing of LINE_P and LINE_N
swing_max_mv            mV    the larger of the two
swing_hand_mv           mV    tail current times the drawn load RL, the tail current being the
                              emitter drop of QT (net te) at the end of holds 0 and 1 over
                              the drawn RT
line_p_rise_delay_ps    ps    IN_P at its midpoint to LINE_P at the midpoint of its own settled
                              levels, the larger of its two rising edges
line_p_fall_delay_ps    ps    the same on the falling edges of LINE_P
line_n_rise_delay_ps    ps    the same for LINE_N, from IN_N
line_n_fall_delay_ps    ps    the same for LINE_N, from IN_N
======================  ====  ===============================================================

A wire's level in a hold is read at the end of the hold, and its swing is its lower high level less
its higher low level. A wire must move by at most 1 mV over the last 1 ns of every hold, its two
holds at one level must agree within 2 mV, and each of its high levels must lie above each of its
low levels. Otherwise the run fails, as it does on a missing subcircuit or port, on a buffer
without the net te and on any ngspice error. The row ``cml_swing`` holds swing_mv at 250 mV or more
and ``cml_swing_max`` holds swing_max_mv at 350 mV or less, at both corners and every temperature
and stress point.

From one hold before the first edge to the end of the run, the selector source that moves both
inputs has a corner every 20 ps. ngspice cuts its step at every corner. Without the corners the
largest step of 2 ns left the trapezoidal rule ringing on the wires, and the swing at tt, 25 C and
2.5 V read 3 mV low in a scratch run of the schematic on 2026-12-23, which is not kept.

``hand_check`` holds a swing within 25 % of swing_hand_mv. The hand figure leaves out the
followers' base current in the load and the pair's alpha, and 25 % still fails a swing that is
doubled or halved. The row's load includes one receiver on each wire, which is added to the
testbench once bilt_cml_receiver exists.
