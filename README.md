# bilt

Pitch-matched line-driver slices for IHP SG13G2, and a study that compares CMOS tapers, a CML
line with npn13G2 emitter followers, a clamped line and the kit's sg13g2_buf_16, all after
extraction.

## Set-up

The project needs the ihp-sg13g2 kit under `PDK_ROOT`, Python 3.11 with its venv module,
ngspice, Magic, Netgen and `signoff`, the sign-off command of this machine. The Makefile makes
its own virtual environment in `.venv` on first use and installs what the project imports
(KLayout's Python module and pytest), so these two commands are all the set-up needed:

    make          # builds every cell, view and datasheet
    make check    # the tests, the cells, then signoff run signoff/slices.toml

The cells are listed once, in `bilt/cells.py`; `python -m bilt.cells product` prints the names
that the Makefile and `signoff/slices.toml` follow, and a test fails when a signoff
configuration lists other cells.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason.

## Studies

`make study` writes the datasheets of bilt_bias_reference, bilt_taper3, bilt_taper4 and
bilt_cml_buffer from the extracted netlists, in that order and under one run name, the commit and
the date that `python -m bilt.study.runs` prints. Each datasheet names its run. The taper study
leaves its toggle figures in `build/study/RUN/taper/toggles.json`, and the buffer's study takes the
rate and current of bilt_taper4 from there, so it fails when the taper study of the same run has
not run first. The HBT slices are given at the typical point (tt, 25 C, VCC 2.5 V) and at the four
extremes of the slow corner (ss, VCC 2.25 and 2.75 V, -40 and 125 C), the tapers at tt and at ss,
125 C, 2.25 V. Signoff's rows hold every cell at all 18 points.

`make compare-pulldowns` runs the buffer's pull-down variants on schematics and writes their
comparison (Pull-down variants of bilt_cml_buffer). Neither `make` nor CI runs it, so the document
names the run that made it and is committed with it.

CI runs `.ci/run`.
