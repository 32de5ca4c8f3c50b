# SHOAL

SHOAL (Statistical Hot Overlay-Aware Layer corners) is a Tcl kit for library and timing
engineers on IHP SG13G2. It derives the interconnect RC corners that the kit does not ship, hot
automotive ones above all, from its own 2-D field solver and a joint Monte Carlo over width,
thickness, dielectric height and lateral line offset. It writes them as per-micron tables and
SPEF, characterises sg13g2_stdcell drivers and receivers into Liberty from its own ngspice runs,
and gives `xtalk_estimate`, a Tcl command for glitch peak and delta delay on coupled routes. The
design is "SHOAL architecture". The method is Hyun and Shin, "Modeling Interconnect Corners under
Double Patterning Misalignment", Proc. SPIE 9781 (2016).

## What is built

Today SHOAL characterises sg13g2_inv_1 and sg13g2_buf_8 at typ_1p20V_25C and writes
`liberty/shoal_typ_1p20V_25C.lib` with its report `reports/char-typ_1p20V_25C.md`. Every other
part of the design is listed with its reason in `signoff/pending`.

## Getting started

On a fresh machine you need two commands, each run from the project's folder:

    make run      # the main job on the default specs (bin/shoal all)
    make test     # the unit tests (tcltest, tests/all.tcl)

Each of them first installs the Debian packages SHOAL uses (tcl, tcl-dev, tcllib and
tcllib-critcl among them) through `.ci/setup`, as root or through sudo, and then checks the
tools. SHOAL does not install these tools, and you need them on PATH: `ngspice` (45), OpenSTA's
`sta`, `yosys`, and `signoff`, the project's sign-off command. `PDK_ROOT` must name the folder
that holds `ihp-sg13g2`. `.ci/setup` names each one that is missing.

## Characterising cells

`bin/shoal char` characterises the cells of `specs/cells.spec` at one device corner and writes
the Liberty and its report together. It checks that both can be written before any run
starts, writes both to temporary names and renames them only when both are complete, so they
never go out of step.

    bin/shoal char ?-pvt PVT? ?-cells LIST? ?-out FILE? ?-report FILE? ?-workers N? ?-dir DIR? ?-bench COUNTS?

| option | default | meaning |
|---|---|---|
| `-pvt` | `typ_1p20V_25C` | device corner of `specs/corners.spec` |
| `-cells` | every cell of `specs/cells.spec` | cells to characterise; an empty list is an error |
| `-out` | `liberty/shoal_PVT.lib` | Liberty file |
| `-report` | `reports/char-PVT.md` | Markdown report |
| `-workers` | the machine's cores | ngspice runs at once |
| `-dir` | `build` | build folder with the run cache and the run folders |
| `-bench` | none | worker counts, starting at 1, at which to time one batch for the report |

`bin/shoal all` runs the main job on the default specs. It takes no options. Today it is
`bin/shoal char` at typ_1p20V_25C.

Each arc starts on the grid of `specs/char.spec` and gains a point in any interval whose
simulated midpoint lies more than 2% from the bilinear value, up to 12 points an axis. An arc
that still misses is left out of the Liberty and listed in the report with its measured error.
A pin capacitance must be positive and below `pincap_max_ff`, else the run stops and names the
cell and pin.

A bad input stops the run with exit status 1 and an error that names the file, key and value.
The command prints its usage when you give an unknown command or option.

## The build folder

| path | what |
|---|---|
| `build/cache/KEY` | the measures of one ngspice run; KEY is the SHA-256 of the deck and of every file it loads |
| `build/cache/KEY.failed-check` | an entry that failed its check, set aside and never read again |
| `build/runs/wK` | the run folder of worker K, cleared at the start of each batch |
| `build/lock` | the lock file; it holds the pid of the run using the folder |

A cache entry's first line names its key and the SHA-256 of key and measures. SHOAL checks both
on every read. When an entry fails, SHOAL moves it aside, prints a line that names it, and runs
the deck again. Only complete, successful runs are stored.

Only one run at a time may use a build folder. A second run stops at once with an error that
names the lock and the pid that holds it. The lock is a kernel lock held for the run by a child
`flock`, so it ends with the run however the run ends, and you never remove a stale lock by
hand. If you interrupt a run, its ngspice processes end with it too: each is watched by a shell
whose input is a pipe from the run, and that pipe closes however the run ends.

## Specs

The specs are Tcl dicts read as data, never evaluated. Lines that begin with `#` are comments.

| file | key | unit | meaning |
|---|---|---|---|
| `cells.spec` | `CELL read` | text | what was read in the cell's subcircuit of the kit's `sg13g2_stdcell.spice` to write its function; a record, not used by SHOAL |
| `cells.spec` | `CELL inputs` | pin names | input pins; each gets `rise_capacitance` and `fall_capacitance`, and its `max_transition` is the last slew point |
| `cells.spec` | `CELL outputs` | pin and function | output pins with their Liberty `function`; `max_capacitance` is the last load point |
| `cells.spec` | `CELL arcs` | `{related pin timing_sense side}` | timing arcs; `side` sets every other input to 0 or 1, its non-controlling level |
| `char.spec` | `refine tolerance_pct` | % | largest error of the bilinear value against a simulated interval midpoint |
| `char.spec` | `refine max_points` | points | most points an axis may hold |
| `char.spec` | `settle settle_ps` | ps | fixed part of the settling time after each input edge |
| `char.spec` | `settle settle_pct` | % of VDD | how close to its rail the output must be when settling ends, else the run fails |
| `char.spec` | `options` | text | ngspice `.options` of every run |
| `char.spec` | `pincap_max_ff` | fF | upper bound of a pin capacitance |
| `char.spec` | `cells CELL slews_ps` | ps | starting `index_1` (`input_net_transition`) points |
| `char.spec` | `cells CELL loads_ff` | fF | starting `index_2` (`total_output_net_capacitance`) points |
| `char.spec` | `cells CELL settle_ps_per_ff` | ps/fF | settling time added per fF of load |
| `char.spec` | `cells CELL pincap` | `slew_ps`, `load_ff` | input slew and output load of the pin capacitance run |
| `corners.spec` | `pvt CORNER process` | `tt`, `ss`, `ff` | section `mos_PROCESS` of the kit's `cornerMOSlv.lib` |
| `corners.spec` | `pvt CORNER vdd` | V | supply, also `nom_voltage` |
| `corners.spec` | `pvt CORNER temp` | C | ngspice `.temp`, also `nom_temperature` |
| `corners.spec` | `pvt CORNER header` | kit corner | the kit Liberty whose header gives the thresholds and `slew_derate_from_library` |
| `corners.spec` | `pvt CORNER note` | text | stated in the header of every file written for the corner |

## Sign-off

`signoff run signoff/shoal.toml` is the project's sign-off (`signoff help models`). Only a last
line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands in
`signoff/pending`, the list of every figure not met and every part not built yet. No release is
made while that list holds a row. `signoff/shoal.limits.toml` is an unchanged copy of the shared
lock.

`.ci/run` is the whole of CI. It runs `make setup`, `make test`, a rebuild of the typ Liberty,
`signoff run signoff/shoal.toml` and prints `signoff/pending`. It ends with `N passed, N failed`.

## Layout

| path | what |
|---|---|
| `bin/shoal` | command line: `char`, `all` |
| `lib/shoal/` | package `shoal`, one file a part (`shoal`, `spec`, `kit`, `table`, `deck`, `pool`, `char`, `liberty`) |
| `decks/` | ngspice deck templates with `{{SLOT}}`s |
| `specs/` | default inputs: `cells.spec`, `corners.spec`, `char.spec` |
| `liberty/` | committed, generated Liberty |
| `reports/` | committed, generated short reports |
| `signoff/` | sign-off configuration, locked limits, `pending` |
| `tests/` | tcltest files, `cases/` (inputs the project wrote), `faults/` (planted bugs) |
| `doc/design_review.rst` | the review table: each design review finding beside the test, run or pending row that covers it |
