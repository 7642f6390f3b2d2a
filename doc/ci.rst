CI timing
=========

Two whole runs of ``.ci/run``, each in a fresh clone of main with an empty HOME and a copy of
the shared folder beside it, on 2026-12-22. The first ran commit 0f7f2f7 on all eight cores of
this machine (``nproc`` printed 8). The second ran commit eba7364, which changes only the
pending list, restricted to two cores with ``taskset -c 0,1``. The figures are the stage lines
that ``.ci/run`` printed. Both runs ended in SIGNOFF OPEN, with the CML and clamp spec rows
open, and exited 0.

=======  ===============  ==============  ===============  ==============
stage    8 cores, wall    8 cores, CPU    2 cores, wall    2 cores, CPU
=======  ===============  ==============  ===============  ==============
venv     0.11 min         0.11 min        0.08 min         0.07 min
cells    0.02 min         0.02 min        0.02 min         0.02 min
extract  0.10 min         0.18 min        0.13 min         0.17 min
study    0.15 min         0.15 min        0.10 min         0.10 min
check    2.27 min         7.15 min        3.22 min         6.25 min
=======  ===============  ==============  ===============  ==============

Nearly all of the check stage is signoff's logic item (135 s on eight cores). The lock check
passed in both runs. These runs cover only the tapers and the stack. Each later slice, bench
and fault adds to the check stage.

A third run, of commit 9b9a3c5 (slice modules, compact LEF and the narrower channel), used all
eight cores in the same way. Its tests count 92 instead of 39, and the study stage now builds
and extracts again before it measures, because ``make study`` depends on ``make extract``. It
ended in SIGNOFF OPEN with the same open rows and exited 0; the logic item took 131 s.

=======  ===============  ==============
stage    8 cores, wall    8 cores, CPU
=======  ===============  ==============
venv     0.17 min         0.16 min
cells    0.02 min         0.02 min
extract  0.13 min         0.22 min
study    0.28 min         0.36 min
check    2.27 min         7.07 min
=======  ===============  ==============

``make check`` alone was also run on commit ea147d9 in a fresh clone with an empty HOME and no
virtual environment. The Makefile made ``.venv``, installed the project, passed 92 tests, built the cells and ended in SIGNOFF OPEN
with exit 0.

A fourth run, of commit 7e2f37e (the HBT section, bilt_bias_reference, its stack over
bilt_taper4 and the two HBT testbenches), used all eight cores while other ngspice runs shared
the machine, so its times are upper bounds. It passed 174 tests, ended in SIGNOFF OPEN with the
cml_thin_oxide, cml_swing and clamp rows open, and exited 0. The study stage now also writes the
bias reference's datasheet (nine points, in a process pool), and the check stage runs the
bias_startup and cml_stress benches at 18 corner and stress points each. The logic item took
193 s.

=======  ===============  ==============
stage    8 cores, wall    8 cores, CPU
=======  ===============  ==============
venv     0.14 min         0.13 min
cells    0.02 min         0.02 min
extract  0.09 min         0.18 min
study    0.44 min         1.01 min
check    3.54 min         13.12 min
=======  ===============  ==============

A fifth run, of commit 6ff5735 (the repaired taper supply wiring, the landing check, the
taper_line testbench and the taper datasheets), used all eight cores in a fresh clone with an
empty HOME and no other work on the machine. It passed 386 tests, ended in SIGNOFF OPEN with the
cml_thin_oxide, cml_thick_oxide, cml_swing and clamp rows open, and exited 0. The study stage
now writes the two taper datasheets, about ten of its CPU minutes, and the check stage runs the
taper_line testbench at tt and ss. The spec item took 67 s and the logic item 134 s.

=======  ===============  ==============
stage    8 cores, wall    8 cores, CPU
=======  ===============  ==============
venv     0.13 min         0.12 min
cells    0.01 min         0.01 min
extract  0.08 min         0.18 min
study    2.34 min         12.56 min
check    2.54 min         11.34 min
=======  ===============  ==============

A sixth run, of commit 60d068c (the bias reference rated for 16 unit sources and the stress
bench's hierarchy, columns and supply steps), used all eight cores in a fresh clone with an empty
HOME and no other work on the machine. It passed 427 tests, ended in SIGNOFF OPEN with the
cml_thick_oxide, cml_swing and clamp rows open, and exited 0. The study stage now writes the
bias reference's datasheet at all 18 points, each with the stress testbench and the start-up
testbench at 4, 16 and 20 unit sources. The check stage runs cml_stress over
bilt_bias_reference and bilt_bias_over_taper4, whose taper now toggles, with the two new supply
states. The spec item took 364 s and the logic item 313 s. The two stages together now take
about 68 CPU minutes, which two cores would need at least 34 minutes of wall time for, inside the
60 minutes that a CI run may take. This run was not repeated on two cores.

=======  ===============  ==============
stage    8 cores, wall    8 cores, CPU
=======  ===============  ==============
venv     0.21 min         0.20 min
cells    0.03 min         0.03 min
extract  0.14 min         0.25 min
study    4.16 min         23.22 min
check    7.42 min         44.28 min
=======  ===============  ==============

A seventh run, of commit 61d654b (the line buffer bilt_cml_buffer and its stack under bilt_taper4,
the cml_line testbench, the buffer in cml_stress and the raised tail resistor fault), used all
eight cores in a fresh clone with an empty HOME and no other work on the machine. It passed 625
tests, ended in SIGNOFF OPEN with the cml_thick_oxide and clamp rows open, and exited 0. The study
stage now writes the line buffer's datasheet too, with its toggle-rate search beside bilt_taper4.
The check stage adds the buffer and its stack to logic (260 s), the buffer to cml_stress and the
cml_line testbench at all 18 points (the spec item took 306 s), and the fault (26 s). The two
stages together take about 67 CPU minutes, which two cores would need at least 34 minutes of
wall time for, inside the 60 minutes that a CI run may take. This run was not repeated on two
cores.

=======  ===============  ==============
stage    8 cores, wall    8 cores, CPU
=======  ===============  ==============
venv     0.14 min         0.14 min
cells    0.02 min         0.02 min
extract  0.10 min         0.22 min
study    6.00 min         25.19 min
check    6.54 min         42.04 min
=======  ===============  ==============

Repetition removed
------------------

The plan's budget (Line-driver slices for SG13G2: architecture, section CI and budgets) gives the
release about 110 CPU minutes, 60 minutes of wall time on two cores. Commit e8f6707 took 34.4 min
of wall time and 65.8 CPU min on two cores, as that section records. Commit 8d17590 removes the
repetition that the section lists. The datasheets characterise at five points with the load table
of the bias reference at one, the buffer's pull-down comparison runs under ``make
compare-pulldowns`` outside CI, the buffer's datasheet takes bilt_taper4's toggle figures from the
taper study of the same run, and the stress testbench holds every ramp and step 2 us after its
last edge, with a settling check in place of 4 us, and reads one ``wrdata`` table a state in place
of a ``let`` and a ``print`` for every device (CML stress testbench in Testbenches).

Three whole runs of ``.ci/run`` were made on 2026-12-23, each in a fresh clone with an empty HOME
and a copy of the shared folder beside it: commit 8d17590 restricted to two cores with ``taskset
-c 0,1``, commit 8d17590 on all eight cores, and commit e8f6707 on all eight cores. In the two
eight-core runs ``ngspice`` on PATH was a script that runs the kit's ngspice under
``/usr/bin/time`` and appends its CPU seconds to a file in the run folder, so that every
simulation of the stages, signoff's own among them, is counted apart. All three passed their
tests (756 for 8d17590), ended in SIGNOFF OPEN with the cml_thick_oxide and clamp rows open, and
exited 0. The stage figures are the lines that ``.ci/run`` printed.

=======  ===========  ===========  ===========  ===========  ===========  ===========
stage    e8f6707, 8   e8f6707, 8   8d17590, 2   8d17590, 2   8d17590, 8   8d17590, 8
         cores, wall  cores, CPU   cores, wall  cores, CPU   cores, wall  cores, CPU
=======  ===========  ===========  ===========  ===========  ===========  ===========
venv     0.17 min     0.16 min     0.16 min     0.15 min     0.14 min     0.13 min
cells    0.03 min     0.03 min     0.02 min     0.02 min     0.02 min     0.02 min
extract  0.13 min     0.27 min     0.12 min     0.17 min     0.12 min     0.24 min
study    6.31 min     27.45 min    7.53 min     14.07 min    3.03 min     14.76 min
check    7.43 min     45.05 min    15.48 min    29.48 min    5.20 min     31.37 min
whole    14.1 min     73.0 min     23.3 min     43.9 min     8.5 min      46.5 min
=======  ===========  ===========  ===========  ===========  ===========  ===========

On two cores the whole run took 23.3 min of wall time (``time`` printed 23 min 18 s) and 43.9
CPU min, against 34.4 and 65.8 min for e8f6707, so it ends within three quarters of the earlier
wall time (25.8 min). The check stage on two cores took 708 s for logic and 777 s for the spec
item. The CPU minutes of a stage include Python and signoff's own work besides ngspice, and the
eight-core runs read 5 to 10 % more ngspice CPU time for the same deck than a quiet machine.

CPU seconds of ngspice
~~~~~~~~~~~~~~~~~~~~~~

Sums of the recorded CPU seconds of every ngspice run of the two eight-core runs. A bench point is
one corner, temperature and VCC of signoff's spec item, with every cell that the bench runs there.

=========================================  ======================  ======================
Item                                       e8f6707                 8d17590
=========================================  ======================  ======================
logic, bilt_taper3, tt and ss              21.8 and 19.5           23.0 and 21.8
logic, bilt_taper4                         49.6 and 47.9           53.9 and 47.2
logic, bilt_taper4_stack                   116.6 and 112.6         129.8 and 124.2
logic, bilt_bias_over_taper4               34.3 and 33.5           39.8 and 38.0
logic, bilt_cml_buffer                     1.6 and 1.5             1.6 and 1.5
logic, bilt_cml_under_taper4               70.1 and 63.0           59.6 and 47.6
logic, all cells                           571.9                   588.0
bias_startup, a point (18 points)          2.4 (2.0 to 3.9)        2.6 (2.2 to 3.8)
cml_line, a point (18 points)              9.3 (6.9 to 13.6)       9.5 (7.0 to 14.6)
cml_stress, a point (18 points)            78.3 (68.3 to 91.0)     39.3 (31.1 to 48.2)
cml_stress, bilt_bias_over_taper4          68.4 a point            30.8 a point
cml_stress, bilt_bias_reference            4.6 a point             3.7 a point
cml_stress, bilt_cml_buffer                5.3 a point             4.8 a point
taper_line, a corner (tt and ss)           37.9 (36.5 to 39.2)     34.5 (33.4 to 35.7)
fault raised_tail_resistor                 140.1                   146.9
datasheet of bilt_bias_reference           249.3                   17.4
datasheets of bilt_taper3 and bilt_taper4  855.2                   793.4
datasheet of bilt_cml_buffer               347.4                   53.0
pull-down comparison                       159.3                   outside CI
unit inverter check                        7.1                     6.5
=========================================  ======================  ======================

The logic of bilt_cml_under_taper4 now runs with its legal inputs (48 steps in place of 96) and a
fixture instance of the bias reference. The other logic rows did not change, and their spread
shows the noise of a loaded machine. Of the 347.4 s of the buffer's datasheet in e8f6707, 280.7 s
searched bilt_taper4's toggle rate again. Of the 793.4 s of the taper datasheets, the toggle-rate
searches take 405.0 s, the supply current at 500 MHz 169.5 s, the single-pulse searches 86.9 s and
the delay with and without supply resistance 124.7 s.

Projection of the release
~~~~~~~~~~~~~~~~~~~~~~~~~

From the two-core run's 43.9 CPU min, the stacks leave once the columns stand: 7.3 min of logic and
9.2 min of cml_stress on bilt_bias_over_taper4. The release then adds, estimated from the rows
above:

==============================================================  ================
Addition                                                        CPU minutes
==============================================================  ================
logic of six more slices, at 45 to 100 s each like the tapers   7.5
logic of the five columns (design review, finding 38)           28
stress of the receiver, input slice and clamped slices at 18    6
points, at the buffer's 5 s a point
static states and 1 us holds of the clamped column at 18        9
points, at bilt_bias_over_taper4's 30 s a point
datasheets of the buf16 wrapper, CMOS tap and clamped driver,   20
at a taper's 400 s each
datasheets of the receiver, input slice and decap               3
column benches and toggle searches of five columns, at a        33
taper's 400 s each
sweep variants N = 2, 5, 6 and 7 at tt and ss, at taper_line's  5
35 s a corner
three more faults                                               3
==============================================================  ================

That gives about 141 CPU min, some 31 over the budget. The release needs one more cut of that
size before the columns land. The toggle-rate search is the largest single cost of every CMOS
datasheet and will be of every column, eight runs a corner, and the supply run at 500 MHz takes a
largest step of 4 ps over 16 ns. Either is the next place to look, with the figures held to their
present values as this run held them.

Spec rows before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~

The worst value of every spec row that signoff measured, from ``spec/table.md`` of the eight-core
run of e8f6707 that was made first that day, without the ngspice script, and of the two-core
run of 8d17590.

==================  ========================  ===========  ===========  ==========
Row                 Where                     e8f6707      8d17590      Change
==================  ========================  ===========  ===========  ==========
taper_delay         ss                        343.74 ps    343.75 ps    +0.003 %
taper_delay_tt      tt                        227.23 ps    227.24 ps    +0.004 %
cml_vce             tt, 125 C, 2.75 V         1.2798 V     1.2798 V     none
cml_vcb             tt, 125 C, 2.75 V         0.48485 V    0.48485 V    none
cml_veb             tt, -40 C, 2.25 V         0.14921 V    0.14923 V    +0.013 %
cml_icmax           tt, -40 C, 2.75 V         0.8057       0.8057       none
cml_thin_oxide      tt, -40 C, 2.25 V         1.2505 V     1.2505 V     none
cml_swing           ss, -40 C, 2.25 V         289.87 mV    289.87 mV    none
cml_swing_max       ss, 125 C, 2.75 V         312.79 mV    312.79 mV    none
bias_drop           ss, 125 C, 2.25 V         0.5252 V     0.5252 V     none
bias_current        ss, 125 C, 2.25 V         0.85825 mA   0.85825 mA   none
bias_startup_time   ss, 125 C, 2.25 V         0.98656 us   0.98656 us   none
==================  ========================  ===========  ===========  ==========

Every row lies within 1 % of its value before. The taper delays move by 0.01 ps from one
extraction to the next. cml_veb rises by 0.02 mV because VCC now ramps at 3 us in vdd_first
instead of 5 us, so the pair's common emitter has drifted less while VCC was at 0.
