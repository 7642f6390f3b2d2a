Testbenches
===========

The project's testbenches run under ``signoff run`` as commands (``[[bench]]`` entries with
``cell``), once for every corner and stress point of the rows that name them. Each reads the
extracted netlist that signoff gives it and prints figures as ``name = number``. Each ngspice
run has its own folder, one thread and the kit's ``.spiceinit``. A failed simulation, a missing
measurement or an unreadable netlist ends the command with a message and prints no figure.

CML stress testbench
--------------------

``python -m bilt.benches.stress NAME`` (bench ``cml_stress``) holds one HBT slice against the npn13G2 and
thin-oxide limits of the process. It reads the slice's CDL for its devices, with Nx and le of
every npn13G2, and checks that the simulated netlist holds the same npn13G2 devices by name and as
many thin-oxide gate fingers. It then runs every state below and measures every device at every
time point.

=============  ===========================================================================
State          Supplies and inputs
=============  ===========================================================================
dc             VCC and VDD on, operating point, once for every combination of input levels
vdd0           VCC on and VDD at 0, operating point, every combination of input levels
toggle         VCC and VDD on, every input a square wave at the slice's rate with edges of a
               tenth of the period, for 8 periods after the first edge
vdd0_ramp      VCC ramped from 0 in 1 us with VDD at 0, run to 5 us
vcc_first      VCC ramped from 0 in 1 us, VDD ramped from 5 us to 6 us, run to 10 us
vdd_first      VDD ramped first and VCC second, on the same times as vcc_first
=============  ===========================================================================

The toggle state runs only for a slice with inputs and a rate. The ramps hold every input at its
low level. Input levels follow the supply nodes, so an input that a VDD circuit drives is at 0
while VDD is off.

==================  ========  ====================================================================
Figure              Unit      Quantity, the largest over devices, states and time
==================  ========  ====================================================================
vce_max             V         npn13G2 collector to emitter voltage
vcb_max             V         npn13G2 collector to base voltage
veb_reverse_max     V         npn13G2 reverse emitter to base voltage, v(e) - v(b)
ic_ratio_max        x ICMAX   npn13G2 peak collector current, either direction, over
                              3.5 mA x Nx x le / 0.9 um, with Nx and le of the CDL
thin_oxide_vmax     V         largest voltage between two terminals of an sg13_lv_nmos or pmos
==================  ========  ====================================================================

A figure whose devices the cell does not have is not printed, so its row stays open. The
collector current is read from a 0 V source in series with each collector, in the testbench's own
copy of the netlist, because the VBIC instance current leaves out the charge currents and reads a
few percent low on fast edges. The run folder keeps ``stress_devices.csv``, with the worst value
of every device and quantity and the state that gave it, and ``stress_states.csv``.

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
in the fixture is tied to VSS through 1 Gohm. The bias reference loads VBIAS with four unit
sources and 2 pF.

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
datasheet study at all 18 points. Both fail on a saturated device.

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
