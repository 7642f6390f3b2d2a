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
