# bilt

Pitch-matched line-driver slices for IHP SG13G2, and a study that compares CMOS tapers, a CML
line with npn13G2 emitter followers, a clamped line and the kit's sg13g2_buf_16, all after
extraction.

## Set-up

The project needs the ihp-sg13g2 kit under `PDK_ROOT`, Python 3.11 with its venv module,
ngspice, Magic, Netgen and `signoff`, the sign-off command of this machine. The Makefile makes
its own virtual environment in `.venv` on first use and installs what the project imports
(KLayout's Python module and pytest), so these two commands are all the set-up needed:

    make          # builds every cell, view and study document
    make check    # the tests, the cells, then signoff run signoff/slices.toml

The cells are listed once, in `bilt/cells.py`; `python -m bilt.cells product` prints the names
that the Makefile and `signoff/slices.toml` follow, and a test fails when a signoff
configuration lists other cells.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason.

CI runs `.ci/run`.
