CI timing
=========

Two whole runs of ``.ci/run``, each in a fresh clone of main with an empty HOME, on 2026-12-22.
The first had all eight cores of this machine (``nproc`` printed 8). The second was restricted
to two cores with ``taskset -c 0,1``. The figures are the stage lines that ``.ci/run`` printed.
Both runs ended in SIGNOFF OPEN, with the CML and clamp spec rows open, and exited 0.

=======  ===============  ==============  ===============  ==============
stage    8 cores, wall    8 cores, CPU    2 cores, wall    2 cores, CPU
=======  ===============  ==============  ===============  ==============
venv     0.13 min         0.12 min        0.14 min         0.13 min
cells    0.02 min         0.02 min        0.02 min         0.02 min
extract  0.13 min         0.22 min        0.16 min         0.20 min
study    0.13 min         0.13 min        0.14 min         0.14 min
check    3.27 min         11.44 min       5.25 min         10.13 min
=======  ===============  ==============  ===============  ==============

Nearly all of the check stage is signoff's logic item (194 s on eight cores). In both runs the
lock check had nothing to compare and was printed as not applicable. These runs cover only the
tapers and the stack. Each later slice, bench and fault adds to the check stage.
