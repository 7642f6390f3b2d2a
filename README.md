# bilt

Pitch-matched line-driver slices for IHP SG13G2, and a study that compares CMOS tapers, a CML
line with npn13G2 emitter followers, a clamped line and the kit's sg13g2_buf_16, all after
extraction.

## Set-up

The project needs the ihp-sg13g2 kit under `PDK_ROOT`, KLayout's Python module, ngspice,
Magic, Netgen and `signoff`, the sign-off command of this machine.

    make          # builds every cell, view and study document
    make check    # the tests, then signoff run signoff/slices.toml

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason.

CI runs `.ci/run`.
