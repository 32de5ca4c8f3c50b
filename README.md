# SHOAL

SHOAL (Statistical Hot Overlay-Aware Layer corners) is a Tcl kit for library and timing
engineers on IHP SG13G2. It derives the interconnect RC corners the kit does not ship (hot
automotive ones above all) from its own 2-D field solver and a joint Monte Carlo over width,
thickness, dielectric height and lateral line offset; writes them as per-micron tables and
SPEF; characterises sg13g2_stdcell drivers and receivers into Liberty from its own ngspice
runs; and gives `xtalk_estimate`, a Tcl command for glitch peak and delta delay on coupled
routes. The design is "SHOAL architecture"; the method, Hyun and Shin, "Modeling
Interconnect Corners under Double Patterning Misalignment", Proc. SPIE 9781 (2016).

## Status

Built: the job pool and run cache, the deck templates `nldm.sp` and `pincap.sp`, the
characteriser with midpoint grid refinement, and the Liberty writer, for sg13g2_inv_1 and
sg13g2_buf_8 at typ_1p20V_25C (`liberty/shoal_typ_1p20V_25C.lib`). Everything else of the
architecture is listed, with its reason, in `signoff/pending`.

## Set-up (a fresh machine)

    sudo .ci/setup        # Debian packages: tcl, tcl-dev, tcllib, tcllib-critcl, make, gcc
    make                  # builds what is compiled and checks the tools

SHOAL needs, on PATH: `ngspice` (45), OpenSTA's `sta`, `yosys`, and `signoff`, the
project's sign-off command; and `PDK_ROOT` naming the folder that holds `ihp-sg13g2`.
`.ci/setup` names each one that is missing.

## Main job

    bin/shoal all         # the main job on the default specs (specs/*.spec)

Now: characterises the cells of `specs/cells.spec` at typ_1p20V_25C and writes
`liberty/shoal_typ_1p20V_25C.lib` and `reports/char-typ_1p20V_25C.md`. Runs and their
cache live under `build/` (`build/runs/wK`, one folder per worker; `build/cache`).

## Tests

    make test             # tcltest, tests/all.tcl

`.ci/run` is the whole of CI: set-up, `make test`, a rebuild of the typ Liberty, `signoff
run signoff/shoal.toml`, and `signoff/pending`; it ends with `N passed, N failed`.

## Sign-off

`signoff run signoff/shoal.toml` is the project's sign-off (`signoff help models`). Only a
last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means all that failed stands in
`signoff/pending`, the list of every figure not met and every part not built yet; no
release while it holds a row. `signoff/shoal.limits.toml` is an unchanged copy of the
shared lock.

## Layout

| path | what |
|---|---|
| `bin/shoal` | command line: `char`, `all` |
| `lib/shoal/` | package `shoal`: one file a part (`pool`, `deck`, `char`, `liberty`, `kit`, `spec`, `table`) |
| `decks/` | ngspice deck templates with `{{SLOT}}`s |
| `specs/` | default inputs: `cells.spec`, `corners.spec`, `char.spec` (Tcl dicts read as data) |
| `liberty/` | committed, generated Liberty |
| `reports/` | committed, generated short reports |
| `signoff/` | sign-off configuration, locked limits, `pending` |
| `tests/` | tcltest files, `cases/` (inputs the project wrote), `fixtures/`, `faults/`, `review.md` |
| `doc/` | the project's own design review |
