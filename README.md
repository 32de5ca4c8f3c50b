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

Today SHOAL characterises sg13g2_inv_1, sg13g2_buf_8, sg13g2_nand2_2, sg13g2_a21oi_1,
sg13g2_mux2_1 and the flip-flop sg13g2_dfrbp_1 at the four device corners of `specs/corners.spec` and writes
`liberty/shoal_PVT.lib` with its report `reports/char-PVT.md` for each. It checks
the written pin capacitance, times chains of each cell and paths from the flip-flop's clock in
OpenSTA against ngspice from fanout 1 up to the `max_fanout` that the Liberty gives each
output, with copies of the cell and into the library's worst receivers, judges
each table at points off its grid against ngspice, bisects each of the flip-flop's constraints
again off its grid, and maps a small design and a registered one with Yosys, in
`reports/checks.md`. It reads
the kit's interconnect stack and solves the capacitance of three-wire cross-sections with its
own 2-D field solver, reported in `reports/solver.md`. It derives the joint RC corners of
Metal2 and Metal3 by Monte Carlo over W, T, H and M and writes them as per-micron tables, with
the paper's conventional corners beside them for comparison. The tables of its run of 3,000
draws are committed under `models/corners`, with their guide `reports/corners.md` and the
paper's Tables 1 and 2 recomputed in `reports/misalignment-tables.md`. `reports/offset-sensitivity.md`
shows how kM and km grow with the sigma of M.
Every other part of the design is listed with its reason in `signoff/pending`.

## Getting started

On a fresh machine you need two commands, each run from the project's folder:

    make run      # the main job on the default specs (bin/shoal all)
    make test     # the unit tests (tcltest, tests/all.tcl)

Each of them first installs the Debian packages SHOAL uses (tcl, tcl-dev, tcllib and
tcllib-critcl among them) through `.ci/setup`, as root or through sudo, checks the tools and
builds the field solver. SHOAL does not install these tools, and you need them on PATH: `ngspice` (45), OpenSTA's
`sta`, `yosys`, and `signoff`, the project's sign-off command. `PDK_ROOT` must name the folder
that holds `ihp-sg13g2`. `.ci/setup` names each one that is missing.

## Characterising cells

`bin/shoal char` characterises the cells of `specs/cells.spec` at one device corner and writes
the Liberty and its report together. It checks that both can be written before any run
starts, writes both to temporary names and renames them only when both are complete, so they
never go out of step. Each cell may stand in `-cells` only once, and `-out` and `-report`
must name two different files. A run that leaves every cell out stops, naming each cell and
its misses, and writes nothing.

    bin/shoal char ?-pvt PVT? ?-cells LIST? ?-out FILE? ?-report FILE? ?-workers N? ?-dir DIR? ?-bench COUNTS? ?-signoff FILE?

| option | default | meaning |
|---|---|---|
| `-pvt` | `typ_1p20V_25C` | device corner of `specs/corners.spec` |
| `-cells` | every cell of `specs/cells.spec` | cells to characterise; an empty list is an error |
| `-out` | `liberty/shoal_PVT.lib` | Liberty file |
| `-report` | `reports/char-PVT.md` | Markdown report |
| `-workers` | the machine's cores | ngspice runs at once |
| `-dir` | `build` | build folder with the run cache and the run folders |
| `-bench` | none | worker counts, starting at 1, at which to time one batch for the report |
| `-signoff` | `build/signoff/shoal/report.json` | signoff's report, read for the kit median error of this very Liberty |

`bin/shoal all` runs the main job on the default specs. It takes no options. Today it is
`bin/shoal corners` on the full sample count, `bin/shoal sensitivity`, `bin/shoal char` at
each of the four PVTs, `bin/shoal check` and `bin/shoal solver`, in that order. It writes every
output under `build/` (`build/corners`, `build/liberty`, `build/reports`), so `make run` leaves
the committed files as they are.

`bin/shoal release` writes the committed generated files again, each where it lies: the
waveform spec, the Liberty and its report at each PVT, the two inv_1 samples, the checks
report, the solver report, the corner tables under `models/corners` with their reports, and
the offset sensitivity. It characterises first, runs signoff's reference check
(`signoff run signoff/shoal.toml --only reference`), and characterises again from the cache,
since each report gives signoff's kit median of the very Liberty beside it. The whole sign-off
is CI's step. A generated file carries a run id, the SHA-256 of the specs, decks and code
that shape it and of the kit files it reads, and no commit or date, so it changes only when
its content does. It names each file from the project's root or the kit's folder, with every
link resolved, and sorts the files by those names, so a host that keeps the clone or the kit
elsewhere gives the same id. Only the Benchmark section of `reports/corners.md`, which `-bench` asks for,
changes from run to run.

Each arc starts on the grid of `specs/char.spec` and gains a point in any interval whose
simulated midpoint lies more than 2% from the bilinear value, up to 16 points an axis. Each
grid starts at or beyond the kit's own range (2507.4 ps of input transition, and the kit's
`max_capacitance` of the cell). A table that still misses after refinement loses its last slew
or load for as long as its worst miss lies in the last interval, and the Liberty writes the
narrower range as `max_transition` or `max_capacitance`. An arc whose miss lies further in is
left out of the Liberty and listed in the report with its measured error. A cell with no arc
left is left out whole, and the Liberty's header names it on a line `Left out:`. The report gives
each pin's range beside the kit's and names the figure that stopped it. A pin capacitance must
be positive and below `pincap_max_ff`, else the run stops and names the cell and pin.

### Side states

An arc in `specs/cells.spec` is `{related pin timing_sense side}`, where `side` holds every
other input at a level. Where more than one side state makes an arc sensitive, as for
a21oi_1's B1 (A1 and A2 at 00, 01 or 10) or mux2_1's S (A0 and A1 at 01 or 10), the spec lists
one entry a state, each with its own unate sense. SHOAL refines all states of an arc on one
grid. The Liberty writes one timing group a state with its `when` and `sdf_cond`, then a
default group without `when` that takes, table by table and at each grid point, the largest
value over the states. Its delay is thus the slowest state's, as signoff expects of a default
arc, and its transition is the largest of any state, as OpenSTA's slew merge at the pin would
give. Where two states' delays cross but their transitions differ twofold, taking the slowest
state's own transition would make a table that jumps between grid points, and bilinear lookup
across the jump gives a transition no state has. The default tables are refined on as the
states' are. Its `timing_sense` is the states' common sense, else `non_unate`. The report
names, table by table, the state that gives the default at most points. A `non_unate` entry
in the spec is an error, as is a state listed twice.

### Start of each edge

Each table value comes from an edge that starts at the DC operating point of its input
levels, the usual convention of a characteriser, and the one signoff's arcs decks follow. The
NLDM deck, `decks/nldm.sp`, drives the rising input into one copy of the cell and the falling
input into another, in one ngspice run. An edge that follows the opposite one instead finds
the internal node of a series or parallel stack still charged, and reads a few ps fast: a
stack's idle-node delay is the slower one.

Each report gives two checks of this convention, both with `decks/edge.sp`, which drives one
edge into a single copy of the cell. As a second simulation, every state of every arc runs
again from DC at a step 4 times finer (`finer` in `specs/char.spec`) at the grid point nearest
the middle of its grid, and a table more than 0.5% from it is a miss that leaves the arc out.
The report also gives, for each arc, the largest spread between the table and a start one
settle after the opposite edge, measured at the four corners of the grid and that middle point.
At small loads the spread is the stack's stored charge. At the largest loads it also holds the
opposite edge's output, which ends its settle within `settle_pct` of its rail but not on it,
so that the next edge starts nearer its threshold.

### Device corners

Each PVT of `specs/corners.spec` takes the thresholds of the kit Liberty its `header` names.
slow_1p08V_150C takes the slow_1p08V_125C header, since the kit ships no Liberty above 125 C,
and its Liberty says in its header that the device models are extrapolated there. Each report
ends with signoff's kit median error for that PVT, read from `build/signoff/shoal/report.json`
when signoff judged that very Liberty. Run `signoff run signoff/shoal.toml` and then `bin/shoal
char` again, which takes every run from the cache, to fill it in. At 150 C there is none, and
the report says so.

### The input edge

Every table, fit and chain is driven by the same input edge, the one a real inverter makes.
It is not a straight ramp: above 80% of the swing it has a long tail, and a cell driven by it
is slower than one driven by a ramp of the same 20% to 80% slew. Tables made with a ramp timed
a chain of six inv_1 10.6% fast in OpenSTA, in a run of `bin/shoal check` on such a Liberty
(Gate 1 of `doc/design_review.rst`). The edge's shape is `specs/waveform.spec`, which
`bin/shoal waveform` measures on stages 3 and 4 of an inv_1 chain at typ_1p20V_25C, driven by a
ramp so that the shape never depends on the one before it. It is the mean of the rising and
falling edges, in units of the 20% to 80% slew from the 50% point. For each table slew the
edge is scaled so that its slew between the header's thresholds is the table's. The Liberty
states it as `normalized_driver_waveform`, and `signoff/shoal.toml` declares the same points
as `models.waveform`, so that signoff simulates its arcs with the same edge. A test holds the
two lists equal and runs the generator again.

    bin/shoal waveform ?-pvt PVT? ?-cell CELL? ?-out FILE? ?-workers N? ?-dir DIR?

| option | default | meaning |
|---|---|---|
| `-pvt` | `typ_1p20V_25C` | device corner of the chain |
| `-cell` | `sg13g2_inv_1` | an inverting cell whose chain gives the edge |
| `-out` | `specs/waveform.spec` | the generated spec |

The command prints the list to put under `[models]` in `signoff/shoal.toml`. After you change
the edge, characterise every PVT again. `bin/shoal char` and `bin/shoal check` stop when
`specs/waveform.spec` is missing and tell you to run `bin/shoal waveform`, which drives its
chain with a straight ramp and so runs without it.

### Pin capacitance

On the edge where a pin rises or falls, the Liberty's `rise_capacitance` and
`fall_capacitance` are each the mean of two lumped loads. Both are found against the
transistor-level receiver loaded by one copy of itself. The delay-matched load gives the driver
the same delay, input 50% to pin 50%, and the transition-matched load gives the pin the same
transition. The driver is the cell's own first arc at the middle slew of its index, with side
pins at the arc's levels, and each load is found on straight lines between the points of the
cell's `pinload loads_ff`. `capacitance` is the mean of rise and fall.

OpenSTA takes a stage's delay and its output transition from one lumped load. A receiver keeps
drawing charge after its input passes 50%, so the edge at a real pin is slower than the edge
into the delay-matched load, and the next stage is timed with too fast an input. The more
receivers a net carries, the more this counts, and the delay-matched load alone times chains
above fanout one fast. The transition-matched load is larger and makes each stage itself
slow. Their mean keeps OpenSTA within the timed-path limit on every chain from fanout 1 up to
the output's `max_fanout`, below (`reports/checks.md`). At typ, inv_1/A's rise capacitance is
3.0075 fF, the mean of 2.6451 fF delay-matched and 3.3698 fF transition-matched, and its
fall capacitance 2.8144 fF (`reports/char-typ_1p20V_25C.md`). The charge the pin draws over a full swing is larger
still, 3.7483 fF rising. Signoff's capacitance check compares with that charge within a
factor of 1.35, so `signoff/shoal.toml` declares `capacitance` under `differs` with the
reason. The report lists all of these beside the kit's values.

At points the fit never saw, the written value must lie between the two loads: the driver's
delay into it no more than 3% short of its delay into the real receiver, and the pin's
transition no more than 3% longer. The points are the first slew of the index and each check
driver of `pinload_checks` (today buf_8 and a21oi_1) at its middle slew, and a miss there leaves
the cell out. From the last slew of the index down, the stage check runs again, and the cell's
inputs take as `max_transition` the largest slew at which every pin passes. A receiver's
effective capacitance grows with its input slew, and at fast_1p32V_m40C nand2_2/A misses on its
rising edge at 2062.5 ps, its delay 3.09% short, so nand2_2's inputs stop at 1615 ps there
(`reports/char-fast_1p32V_m40C.md`). Every other input reaches the index's last slew, 2510 ps.

### Fanout limit

Behind a net of many receivers each receiver gets a slow edge and draws more charge than its
fitted capacitance holds, and how much more depends on the receiver. OpenSTA then times each
stage after the first too fast, and the error grows with the fanout. The Liberty bounds the use
in which its pin capacitances hold with a limit that OpenSTA checks. Every input pin has
`fanout_load : 1`, and each output, the flip-flop's too, has the `max_fanout` of its cell in
`specs/char.spec`. Run `report_check_types -max_fanout` in OpenSTA to find the nets of your
design that exceed it.

Since each receiver counts one, a limit must hold whatever pins a net carries. `bin/shoal
check` first ranks the Liberty's input pins as receivers. It drives each pin with a ramp of
400 ps, 2 fF on each output, and compares the charge the pin draws over the edge with its
written capacitance. That charge is what a receiver takes behind a slow edge, so the two pins
whose written value lies furthest below it are the worst receivers. The check then times each
output at its `max_fanout` at every PVT with copies of its cell and into each of the two worst
receivers, and fails when a chain misses the timed-path limit.

In the check run behind `reports/checks.md` the ranking named sg13g2_buf_8/A and
sg13g2_nand2_2/A at all four PVTs. Trial runs of the chain code at slow_1p08V_125C timed each
output at its `max_fanout` into each of the 13 input pins of the library, and there nand2_2/A
timed worst and buf_8/A second for every output. At the other PVTs only the ranking stands for
that (`signoff/pending`). The table gives each output's worst error over the four PVTs
at its `max_fanout`, the worse edge at slow_1p08V_125C unless another PVT is named. For buf_8 the copies
are buf_8/A receivers, and for nand2_2 they are nand2_2/A receivers. A flip-flop's copies are
inv_1/A, the pin of its follower.

| output | max_fanout | with copies | into sg13g2_buf_8/A | into sg13g2_nand2_2/A |
|---|---|---|---|---|
| sg13g2_inv_1 Y | 4 | -5.83% | -8.32% | -9.46% |
| sg13g2_buf_8 X | 16 | -7.28% | as the copies | -8.11% (typ_1p20V_25C) |
| sg13g2_nand2_2 Y | 6 | -9.65% | -8.88% | as the copies |
| sg13g2_a21oi_1 Y | 3 | +0.90% | -8.12% (slow_1p08V_150C) | -8.92% (slow_1p08V_150C) |
| sg13g2_mux2_1 X | 3 | +6.33% | -6.74% | -6.63% (typ_1p20V_25C) |
| sg13g2_dfrbp_1 Q | 10 | -5.07% | -6.98% | -8.96% |
| sg13g2_dfrbp_1 Q_N | 10 | -3.92% | -6.30% | -8.37% |

From fanout 1, which OpenSTA times between +1.97% and +8.02%, up to these limits no chain misses
at any PVT. The check also times chains above the limits in OpenSTA alone, and OpenSTA bars each
of them. These are inv_1 at 6, at 7, at 7 into nand2_2/A, at 12 with 0.5 fF and at 32 with
12.8 fF of wire a net, buf_8 at 24, a21oi_1 at 4, at 4 into nand2_2/A, at 9, at 9 into inv_1/A
and at 12 with 4.8 fF, mux2_1 at 4, at 12 and at 12 into inv_1/A, and Q at 24.

Each limit held at every PVT in trial runs of the chain code, and the next fanout tried above it
missed: inv_1 at 5, buf_8 at 20, a21oi_1 at 4, mux2_1 at 4 and Q at 12, each into nand2_2/A, and
nand2_2 at 7 with copies. The kit's own Liberty gives every cell `default_max_fanout : 8`. A net
whose receivers belong to several cells is not timed.

### Flip-flops

A cell of `specs/cells.spec` with an `ff` key is a flip-flop. Its `ff` group (state,
`clocked_on`, `next_state`, `clear`) is written by reading the kit's netlist, and it names the
roles of the pins: the clock, the data pin, the active-low reset and the outputs whose
functions are the state and its complement. `bin/shoal char` characterises it with
`decks/seq.sp` and `lib/shoal/seq.tcl`, and writes it after the combinational cells.

Every run first sets the flop's state, with a reset release and, for Q high, a clock pulse
that takes D high, and then launches the measured edge. The deck always measures Q's final,
highest and lowest levels and its level before the edge, and reads the crossings of Q and Q_N
only when they lie on both sides of the threshold. A probe in which the flop does not capture
is therefore a fail verdict, while any ngspice error stays an error. A probe whose Q was not at
its old level before the edge is an error too.

| group | Liberty | tables |
|---|---|---|
| CLK to Q and Q_N | `rising_edge`, `non_unate` | cell_rise, rise_transition, cell_fall, fall_transition over CLK's transition and the load |
| RESET_B to Q | `clear`, `positive_unate` | cell_fall, fall_transition, the largest over CLK and D at 0 and 1 |
| RESET_B to Q_N | `preset`, `negative_unate` | cell_rise, rise_transition, as for Q |
| D | `setup_rising`, `hold_rising`, `when : "RESET_B"` | rise_constraint, fall_constraint over D's and CLK's transitions |
| RESET_B | `recovery_rising`, `removal_rising`, `when : "D"` | rise_constraint over RESET_B's and CLK's transitions |
| CLK | `min_pulse_width`, `when : "D&RESET_B"` | rise_constraint (high pulse), fall_constraint (low pulse) over CLK's transition |
| RESET_B | `min_pulse_width`, `when : "!CLK&D"` | fall_constraint (low pulse) over RESET_B's transition |

The delay tables are refined as the combinational ones are. A constraint is the boundary skew
between the constrained pin's edge and CLK's rising edge, found by bisection. The bracket is
found by doubling from a 10 ps step out to 2 ns either way, from a skew of 0 on the grid and
from the grid's bilinear value at a midpoint or a cell centre, and the bisection stops at
0.1 ps or after 24 steps. No bracket is an error that names the cell, the table and the point. Setup,
recovery and the pulses pass when Q takes the new value and its CLK to Q delay is at most 10%
above the delay at a skew of 2 ns, the push-out rule. The probes and that reference run at the
smallest load of the delay index, which the report states. Hold passes when Q, started at the
other level, takes D's old level and ends within 10% of VDD of it. Removal passes when Q stays
within 10% of VDD of VSS. A hold probe that started with Q already at D's old level came out at
-150.3 ps at typ_1p20V_25C, D 100 ps and CLK 10 ps, and signoff's arcs check, which starts Q at
the other level, saw the flip-flop miss D's old level at -142.8 ps. A pulse is a full-swing trapezoid, and its width is
bisected from the narrowest one that reaches the rails, S/0.6 for a 20% to 80% transition S,
to that floor plus 2 ns. An entry the floor sets is marked in the report. A reset pulse must
also leave Q within 10% of VSS at its release, and the capture after it must not be pushed
out. Constraint tables start at 5 by 5 points (`constraint_slews_ps`) and gain a point where a
midpoint or a cell centre, bisected, lies more than 2.5% and more than 1 ps from the bilinear
value. The settings stand under `sequential` in `specs/char.spec`. The input capacitances of a
flip-flop are fitted as a combinational pin's, the mean of the delay-matched and the
transition-matched load, with the other inputs at the levels of its `sides` key and each output
at 8 fF. The flip-flop has no combinational arc to drive its own fit, so its `pinload driver`
names sg13g2_inv_1. Charge over swing, which the Liberty held before, made a net of inv_1 that
carries one CLK pin beside the next stage 12.95% slow in OpenSTA at slow_1p08V_125C, in a trial
run of the chain code on the Liberty of commit 502f678. The report gives the charge beside the
fit. `bin/shoal check` fits each pin again and runs the stage check on it, with inv_1 at its
first slew and at the pin's `max_transition` and with each check driver.

The flip-flop's grids end at 250 ps, and so does the `max_transition` of its inputs, which takes
the last transition of every table a pin indexes. Its constraints bend with both transitions:
on a grid from 10 to 2510 ps with 5 points an axis, setup at typ_1p20V_25C missed the bilinear
value by up to 14 ps at the midpoints of the wide intervals, in a trial run of
`shoal::seq::cell` stopped in its second round, and each bisected point costs about 11 ngspice
runs.

## Checking the written Liberty

`bin/shoal check` runs the project's own checks on the Liberty of every PVT that has one, as
written, and fails when any row misses. CI runs it on every change.

    bin/shoal check ?-pvt LIST? ?-liberty DIR? ?-workers N? ?-dir DIR? ?-report FILE?

| option | default | meaning |
|---|---|---|
| `-pvt` | every PVT with a `shoal_PVT.lib` | device corners to check; an empty list is an error |
| `-liberty` | `liberty` | folder of the Liberty files |
| `-report` | `reports/checks.md` | Markdown report |

| check | what is compared | limit |
|---|---|---|
| fresh fit | each pin's written rise and fall capacitance against a new fit, the delay-matched and the transition-matched load each found by the secant method on the lumped load | 1% |
| stage | the driver's delay and the pin's transition into the written value against those into the real receiver, at the first slew, at the written `max_transition` and with each check driver: the delay no more than the limit short, the transition no more than the limit long | 3% |
| timed paths | OpenSTA's `report_checks` arrival at the end of a chain against ngspice's delay of the same transistor-level chain, each input edge, at fanout 1 for every arc and, for each cell's first arc and each of the flip-flop's outputs, at the fanouts of `chain fanouts` and at the output's `max_fanout` with copies and into each of the worst receivers; a chain above `max_fanout` passes instead when OpenSTA's `report_check_types -max_fanout` names every pin that drives a net of its fanout | 10% |
| off the grid | each table's bilinear value at points off its grid against ngspice from DC | 5% or 2 ps |
| flip-flop constraints | each constraint table's value at one point off its grid against a fresh bisection, and the verdict at that value minus and plus the bound | 5% or 2 ps |
| mapping | Yosys maps a small design with the Liberty, and OpenSTA times the mapped netlist | no error or warning |
| registered mapping | Yosys maps a registered design with `dfflibmap` onto the Liberty's flip-flop, and OpenSTA times its setup and hold paths | every register bit a flip-flop of the Liberty, no error or warning |

A chain holds six copies of one cell, each stage loading the next and the last a fixed
capacitor (`chain` in `specs/char.spec`), with side pins held by `set_case_analysis` at the
levels of the ngspice chain. Each arc gets one chain, in its first side state unless `chain
side` names another. OpenSTA takes at a pin the largest slew of all its arcs, whatever the case
analysis, so it times a chain held in a faster state than the default's slow: a21oi_1's B1
chain with A1 and A2 at 0 came out 13.6% slow at typ, in a run of `bin/shoal check` before
`chain side` existed. That chain therefore holds A1 at 1 and A2
at 0, the state the default arc takes. An arc that the Liberty left out gets no chain; the
report of its PVT and `signoff/pending` name it. The input has the middle slew of the cell's
index. OpenSTA's
path must run through the intended arc of every stage, else the check fails naming the pin
where it leaves it. The limits are those of the SHOAL architecture and stand in
`specs/char.spec`. The report says plainly that signoff does not judge pin capacitance and why.

The first arc of each cell is also timed, in the same side state, at the fanouts its `chain
fanouts` key lists and at the `max_fanout` of its output. Such a chain holds eight copies
(`fanout_chains`). Each net between two stages carries the next stage, further copies of the
cell up to the fanout, each with 2 fF on its output, and 0.5 fF of wire unless the entry gives
its own, and the end carries the fanout times 2 fF. An entry `{fanout wire receiver}` puts a pin
of another cell, such as `sg13g2_nand2_2/A`, in place of the copies. Its other inputs are held
at the levels of its first arc, and each of its outputs carries 2 fF. OpenSTA gets the same
capacitances with `set_load` on the nets. At its `max_fanout` each output is timed with copies
and into each of the two worst receivers of the library (`receiver_count`), which the next
section describes.

The flip-flop's paths start at the rising edge of CLK, which OpenSTA gets as a clock with the
middle slew of the flip-flop's index as its transition, and run through Q or Q_N into five
sg13g2_inv_1 (`chain follower` of sg13g2_dfrbp_1). Only the first follower shares the output's
net with the side receivers and the wire, and the end carries 4 fF. The other output carries
2 fF. In ngspice a reset pulse holds Q low from the DC point, CLK rises with D high, and D falls
before the second rising edge, so each output edge is timed once.

A chain within `max_fanout` must meet the limit, and OpenSTA's `report_check_types -max_fanout
-violators` must name no pin of it. A chain above it is timed in OpenSTA only, and passes when
OpenSTA names every pin that drives a net of the chain's fanout, and only those, with that fanout
over the limit, since the Liberty then bars that use.

The off-grid check runs at two kinds of point, listed in `specs/draw.spec`. The first are 23
points where an earlier review found the tables more than 5% or 2 ps off, before each edge
started from its DC operating point and before the default tables took the largest value of
each state. The second are drawn afresh for every Liberty, two points an arc group,
log-uniform in slew and load within the table and at least 0.5% from every index value, from
Tcl's own generator with a fixed seed. At each point every side state of the arc runs in
`decks/edge.sp`, one edge a run from the DC operating point, and a default group is judged
against the largest value over its states. The limit is signoff's arcs bar.

The flip-flop's check runs at one point off the grid of each of its constraint tables. Counting
the tables from 0 in file order, an even table's index_1 point lies a third of the way into the
last interval of index_1 and its index_2 point in the middle of the middle interval, and an odd
table's the other way round. A min_pulse_width table's point lies a third of the way into its
last interval. A fresh bisection there must lie within 5% or 2 ps of the table's value. Two more
probes stand at the table's value minus and plus that bound: the first must fail and the second
pass. Where the minus probe would be narrower than the floor of a pulse, it cannot run, and the
row passes only if the fresh bisection also stops at the floor. Signoff compares constraints
only roughly, so this check carries them.

The mapping check runs Yosys on `tests/cases/addsub4.v`, a 4-bit adder and subtractor with a
2:1 select, with `synth`, `abc -liberty` and `stat -liberty`, then has OpenSTA read the same
Liberty and the mapped netlist and report its longest path. Any error or warning fails it,
and so does a mapped cell the Liberty lacks. The one line it passes is ABC's `Warning: The
network is combinational`, which ABC prints for every design without flops and which says
nothing of the library. The registered design, `tests/cases/addsub4_reg.v`, holds the same
logic between 14 flip-flops with an active-low asynchronous reset. Yosys maps them with
`dfflibmap` before `abc`, every one must become the Liberty's flip-flop, and OpenSTA reports the
worst setup and hold paths on a 5 ns clock. A Liberty whose header leaves the flip-flop out
gets no registered run, and the report says so.

`bin/shoal check` reads every Liberty before any run and stops when one lacks a cell or input
pin of `specs/cells.spec` that its header does not name as left out, when a cell has no timing
group of its arcs, or when a table or pin value is not a finite number. Pin capacitances and
ranges must be above 0.

A bad input stops the run with exit status 1 and an error that names the file, key and value.
The command prints its usage when you give an unknown command or option.

## Solving cross-sections

SHOAL reads the kit's stack where it lies: the ITF (`libs.tech/parasitics/itf/sg13g2_typ.itf`)
for layer thickness, ER and RPSQ, and the tech LEF (`sg13g2_tech.lef`) for WIDTH, PITCH and
spacing. The ITF lists layers top to bottom. Dielectrics stack in that order, a repeated name
stacking like any other layer (the kit lists `oxTopMetal2` twice around TopMetal2). A conductor
sits on the dielectric listed under it and is embedded in the dielectrics above, so Metal2 runs
from 2.40 to 2.89 um inside ox2 with 0.54 um of oxide over it. A conductor taller than the
dielectrics above its base is an error naming file, line and layer. Where the ITF and the LEF
disagree (Metal2 is 0.49 um thick in the ITF and 0.45 um in the LEF), the ITF's value is used
and the disagreement is listed in `reports/solver.md`. The ITF puts 0.50 um of oxide between
Metal1 and Metal2, where the SG13G2 Process Specification (section 2.16, TILD1) gives 540 nm.
SHOAL uses the ITF's value.

A cross-section is three parallel wires of one layer: the victim in the middle and its left
and right neighbours at centre distances of a whole number of pitches. The layer below is a
grounded plane (the substrate for Metal1). The sides and top are open, as Neumann walls that
stand 42 times the largest of pitch, T and H beyond the wires (21 um on Metal2). That is the
least whole factor at which doubling the box moves none of Cg, Cc_left and Cc_right of any
structure of Metal2 or Metal3 by 0.2% or more: `reports/solver.md` gives 0.194% at most at 42,
and test fd-box-2 gives 0.207% on Metal2 4x/4x at 41. An earlier box at 10 times (5 um on
Metal2) left Cg of Metal2 4x/4x 2.1% low and its Cc_left 5.0% high against walls at 80 times,
in a probe of the solver at refine 1, and refining the grid inside that box could not show the
error. Below the wires the dielectrics scale with H, beside them with T, and above them they
keep their own thickness.

The solver is a C extension, `src/fd.c`, that `make` builds against Tcl's stubs into
`build/lib/libshoalfd.so` and `package require shoal` loads. It refuses a library built from
another `src/fd.c`, so run `make` after you change the source. It solves Laplace's equation by
five-point finite volumes on a tensor grid on which every conductor edge and every interface of
two different ERs is a grid line. Cells are smallest at the conductor edges and the plane and
grow away from them by at most the ratio, so the grid follows nm-sized changes of W, T, H and
the offset smoothly. A dielectric interface is a grid line but seeds no fine cells of its own,
so the stack above the wires costs few nodes.

The default of 12 corner cells is the least count at which every component of every structure
of Metal2 and Metal3 lies within 1% of its Richardson value. That value extrapolates the runs
at refine 1, 2 and 4 to a grid without end, at the order the three runs show. The grid twice as
fine alone is not enough: at an observed order near 1.5 it reads the error low by about 1.5
times. With 8 corner cells, the solver report of commit 8e5091f gave 0.899% at most against
the grid twice as fine, while Metal2 1x/1x Cc_left lay 1.302% from its Richardson value.
`reports/solver.md` gives the Richardson value and the difference from it for
every structure, 0.956% at most (Metal2 4x/4x Cc_left). Test fd-converged-3 gives 1.03% on
Metal2 4x/1x at 11 corner cells, and fd-converged-4 1.07% on Metal3 1x/1x at 10. A
preconditioned conjugate gradient (incomplete Cholesky) solves to the tolerance within the
iteration limit, and a solve that does not converge is an error. The charge on each conductor
is the flux out of it, in fF/um with that conductor at 1 V and the others at 0 V.

    bin/shoal solver ?-layers LIST? ?-report FILE? ?-times BOOLEAN?

| option | default | meaning |
|---|---|---|
| `-layers` | `interconnect layers` of `specs/corners.spec` | routing layers to report |
| `-report` | `reports/solver.md` | Markdown report |
| `-times` | `0` | with `1`, the report also gives each solve's wall time, which changes from run to run |

The report gives, for every structure of `specs/structures.spec` at nominal geometry, Cg,
Cc_left, Cc_right and Ctot per micron, the largest difference of the three components from
their Richardson values, from the grid twice as fine and from the box twice as large, each
naming the component, the unknowns, the iterations, and the solve time with `-times 1`. The
command stops on a structure past 1% from its Richardson value or past 0.2% from the box twice
as large. For every structure it then follows each component over refine 1, 2 and 4 with the
observed order and the Richardson value. Last come the checks against hand values: the area capacitance of each layer over its plane against section 2.17 of
the process specification, two wide plates and two coplanar strips.

From Tcl you use these commands:

| command | gives |
|---|---|
| `shoal::stack::load ?-itf PATH? ?-lef PATH? ?-layers LIST? ?-spec PATH?` | the stack dict: `dielectrics` bottom to top, `layers` with `z_bottom`, `thickness`, `height`, `plane`, `width`, `pitch`, `spacing`, `rpsq`, `tc1` and the `source` of each, and `disagreements` |
| `shoal::fd::cross_section STACK LAYER ?-left K? ?-right K? ?-width W? ?-thickness T? ?-height H? ?-offset M? ?-walls K?` | the solver's input: `box`, `conductors` (`left`, `victim`, `right`) and `dielectrics`; W, T and H default to the layer's, M (the victim's offset to the right) to 0, the walls to 42 |
| `shoal::fd::capacitance SECTION ?-refine N? ?-matrix BOOLEAN? ?-cells N?` | Ctot, Cc_left, Cc_right and Cg; with `-matrix 1` also Cg_left and Cg_right, each outer wire's own ground capacitance |
| `shoal::fd::richardson_difference SECTION ?-cells N?` | the percent difference of each component from its Richardson value, `worst` and `component`, the largest of Cg, Cc_left and Cc_right, `fine`, the same against the grid twice as fine, and `convergence` |
| `shoal::fd::grid_difference SECTION ?-cells N?` | the percent difference of each component from the grid twice as fine, and `worst` and `component`, the largest of Cg, Cc_left and Cc_right |
| `shoal::fd::box_difference STACK LAYER ?-walls K? ?-cells N? ?options?` | the same against the box twice as large; other options go to `cross_section` |
| `shoal::fd::bound WHAT FIGURE LIMIT` | the worst of a grid or box figure, or an error `SHOAL FD BOUND` when it is not below LIMIT percent (1 for the Richardson value, 0.2 for the box) |
| `shoal::fd::convergence SECTION ?-cells N?` | each component at refine 1, 2 and 4 with its observed order and Richardson value |

`shoal::fd::solve SECTION ?options?` is the solver itself. It returns each excited conductor's
charges on every conductor and on the plane (`ground`), the unknowns, the iterations and the
cells in x and z.

| option | default | meaning |
|---|---|---|
| `-victim NAME` | `victim` | the conductor at 1 V |
| `-matrix` | off | excite every conductor in turn, for the full matrix |
| `-refine N` | 1 | split every cell into N, 1 to 8; 2 gives the grid twice as fine |
| `-cells N` | 12 | cells across the narrowest interval at a conductor edge or the plane, 2 to 1000 |
| `-ratio R` | 1.2 | largest ratio of neighbouring cells, above 1 and at most 1.3 |
| `-tolerance X` | 1e-10 | relative residual at which the solve stops |
| `-maxiter N` | 20000 | iteration limit |

A bad argument, conductors that overlap or touch, a conductor of no width or height or outside
the box, and dielectrics that leave a gap are errors with the code `SHOAL FD` and a word that
names the kind (`ARGUMENT`, `GEOMETRY`, `DIELECTRIC`, `NOT_CONVERGED`).

## Deriving RC corners

`bin/shoal corners` derives the joint RC corners of each routing layer by the method of Hyun and
Shin, sections 2 and 3. For every structure of `specs/structures.spec` it draws W, T, H and M
together. W, T and H apply to all three wires, and M moves the victim alone. Each draw is
solved three times at the default grid: at M = 0, which makes the 3-variable set, and at +M and
at -M, which make the 4-variable set. These antithetic offsets make the sample covariance of M
with W, T and H exactly 0, so a structure and its mirror give the same kM and km. With one
offset a draw, the chance covariance of 3,000 draws had moved the kM of every 1x/Nx structure
one way and its Nx/1x mirror the other. A sample count n therefore means n draws and 3n solves.

    bin/shoal corners ?-spec FILE? ?-layers LIST? ?-samples ci|full|N? ?-structures LIST? ?-sigma_m UM? ?-method joint|conventional|both? ?-workers N? ?-dir DIR? ?-out DIR? ?-report FILE? ?-tables FILE? ?-bench COUNTS?

| option | default | meaning |
|---|---|---|
| `-spec` | `specs/corners.spec` | corner spec; any file of the same form |
| `-layers` | `interconnect layers` of the spec | routing layers; each gets its own table |
| `-samples` | `full` | `ci` or `full` of the spec's `interconnect samples`, or a count of at least 10 |
| `-structures` | all 16 | structures by name, `1x/4x` and so on |
| `-sigma_m` | the spec's | sigma of M in um for every layer, in place of the spec's; the tables name it |
| `-method` | `both` | `joint` writes `LAYER.csv`, `conventional` writes `LAYER-conventional.csv`, `both` writes both and the reports |
| `-workers` | the machine's cores | solve processes at once |
| `-dir` | `build` | build folder with the solve cache and the run folders |
| `-out` | `build/corners` | folder of the tables |
| `-report` | `DIR/reports/corners.md` | the guide to the tables, with both methods side by side; needs `-method both` |
| `-tables` | `DIR/reports/misalignment-tables.md` | the paper's Tables 1 and 2 recomputed; needs `-method both` |
| `-bench` | none | worker counts, starting at 1, at which to time the solves of two structures for the report |

The committed tables and reports come from one command, which you can run again:

    bin/shoal corners -samples full -out models/corners -report reports/corners.md \
        -tables reports/misalignment-tables.md -bench '1 2 4 8'

The corner arithmetic is that of the SHOAL architecture (Parts, item 4):

- Cmax and Cmin are the mean plus and minus 3 standard deviations of Ctot over the 3-variable
  set. C'max and C'min are the same over the 4-variable set, whose variance is taken as the
  spread within draws over 2n plus the spread of the draws' means over n - 1. The two solves
  of a draw are correlated, so the plain variance of all 2n values would run low. On Metal2
  1x/1x at 200 draws it moved kM and km by about two standard errors (a run of
  `bin/shoal corners -layers Metal2 -samples ci` at commit bb16a99, recomputed both ways).
- A least-squares fit of Ctot on W, T and H gives the most probable point on the 3-sigma
  contour. One solve there, with every wire excited, gives the split into Cg, Cc_left and
  Cc_right, which is scaled so that it sums to Cmax (or Cmin).
- kM = 1 + (C'max - Cmax) / (Cc_left + Cc_right) with the scaled split, and km likewise at the
  minus point. A structure has one coefficient for both sides, so 1x/4x and 4x/1x have their
  own.
- Each coefficient carries a bootstrap standard error over resamples of whole draws, each
  with its three solves. One with |k - 1| < 2 SE is flagged as unresolved at that sample
  count, and so is one whose SE is 0, since no draw then moved it.
- A sigma of M below 3.33e-9 um is refused, since 3 sigma of M must span at least 10 steps of
  the 1e-9 um to which the solver rounds wire edges.
- R per um is RPSQ x (T_nom / T) / W x (1 + TC1 (t - t_ref)) at the corner's W and T.

The nominal W is the tech LEF WIDTH plus the line width delta of the SG13G2 Process
Specification (section 2.13), since the sheet resistance is defined with that delta. Each sigma
and the width bias are stated assumptions in the spec, each with value, unit and source, and
every table repeats them. Capacitance does not change with temperature, because the ITF gives
each dielectric one ER, so the four temperatures differ in R only.

Each table has a row for every structure at typ, cmax and cmin at each of -40, 25, 125 and
150 C (`typ_m40c` to `cmin_150c`). It opens with comment lines that name the run, the samples,
the seeds and the assumptions, and that state that the models are extrapolated at 150 C, and
each 150 C row says so again in its `note` column.

| column | unit | meaning |
|---|---|---|
| `W`, `T`, `H`, `M` | um | the corner's geometry: nominal at typ, the most probable point at cmax and cmin |
| `Cg`, `Cc_left`, `Cc_right`, `Ctot` | fF/um | the victim's split; at cmax and cmin scaled to Cmax or Cmin |
| `R` | ohm/um | R per um at the row's geometry and temperature |
| `k`, `k_se`, `unresolved` | | kM on cmax rows, km on cmin rows, 1 on typ rows; its bootstrap standard error; 1 where unresolved |
| `linearity` | | (Ctot at the point - Cmax) / Cmax, or the same with Cmin |
| `Cg_point`, `Cc_left_point`, `Cc_right_point`, `Ctot_point` | fF/um | the solve at the row's geometry, unscaled |
| `Cg_left`, `Cg_right` | fF/um | each outer wire's own ground capacitance from the same solve |
| `note` | | `models extrapolated` on 150 C rows |

### Conventional corners

The conventional corners of Hyun and Shin, section 2, are reported beside the joint ones and used
for nothing else. They start from the same Cmax and Cmin points. At the Cmax point the victim
moves 3 sigma of M toward its left neighbour, and kM = 1 + dCmax / (Cc_left + Cc_right) (eqs 1
and 3). At the Cmin point the victim and one neighbour move 3 sigma of M away from the other
neighbour, which widens that one spacing, and of the two sides the one that lowers Ctot most
gives dCmin and km = 1 - dCmin / (Cc_left + Cc_right) (eqs 2 and 4). Each coefficient comes
from the symmetric structure of its spacing, and every structure takes the coefficient of its
left spacing on Cc_left and of its right spacing on Cc_right (eq 5). A run of the conventional
method therefore needs the symmetric structure of every spacing it holds, and it stops before
any solve when one is missing or when 3 sigma of M would close the 1x spacing.

Each conventional figure carries a bootstrap standard error over the same resamples as the
joint ones. A resample refits Ctot on W, T and H, finds its own Cmax and Cmin points and solves
there and at the moves again, so that the error takes in the movement of the points. With 200
resamples that is 44 solves a resample on 16 structures. `LAYER-conventional.csv` has a
`cmax_conv` and a `cmin_conv` row for every structure and temperature.

| column | unit | meaning |
|---|---|---|
| `W`, `T`, `H`, `M` | um | the Cmax or Cmin point |
| `Cg`, `Cc_left`, `Cc_right`, `Ctot` | fF/um | the conventional corner by eq 5 |
| `k_left`, `k_right`, `k_left_se`, `k_right_se` | | the coefficients of the left and right spacing and their standard errors |
| `joint_Ctot` | fF/um | the joint corner of the same structure, C'max or C'min |
| `difference`, `difference_se` | % | (joint_Ctot - Ctot) / Ctot, the paper's Table 2 measure, and its standard error |
| `note` | | `models extrapolated` on 150 C rows |

Sample solves run through the job pool as batches of solves in worker tclsh processes, one
thread each, and each solve is cached in `build/cache` under the SHA-256 of its complete input:
every conductor rectangle, every dielectric's bottom, top and ER, the grid options and the
digest of `src/fd.c`. The arithmetic reads the cached results, so a second run, or a run after
a change to the arithmetic, solves nothing. A sample with a width, thickness, height or
spacing at or below 0 stops the run with an error naming the structure, the sample and the
variable. It is never drawn again.

The generator is xoshiro256** seeded by splitmix64, with Gaussians by the polar method, in
`src/sample.c`. From Tcl it gives `shoal::sample::normal SEED COUNT`,
`shoal::sample::uniform SEED COUNT`, `shoal::sample::indices SEED COUNT N` and
`shoal::sample::raw SEED COUNT`, each starting afresh from SEED. The same seed gives the same
samples on every machine.

## Offset sensitivity

The spec's sigma of M, 5 nm, is an assumption of its own, and at that value most kM and km of
this stack differ from 1 by less than 200 draws can resolve. `bin/shoal sensitivity` shows you
how large the offset must be before it moves the corners. It runs `bin/shoal corners` on a few
structures at several sigmas of M, the spec's other sigmas unchanged and the spec itself as it
is, and writes the table with each coefficient, its standard error and whether it is resolved
to `reports/offset-sensitivity.md`. It also moves the victim of 1x/1x by 3 sigma of M at nominal geometry,
so that you can set the change of each coupling beside the paper's Table 1.

    bin/shoal sensitivity ?-spec FILE? ?-layers LIST? ?-structures LIST? ?-sigmas LIST? ?-samples ci|full|N? ?-workers N? ?-dir DIR? ?-report FILE?

| option | default | meaning |
|---|---|---|
| `-layers` | `interconnect layers` of the spec | routing layers |
| `-structures` | `1x/1x 1x/4x 2x/2x` | structures by name |
| `-sigmas` | `0.005 0.010 0.020 0.040` | sigmas of M in um, one run of the layer's structures each |
| `-samples` | `full` | draws per structure, as for `corners` |
| `-report` | `reports/offset-sensitivity.md` | Markdown report |

The other options are those of `corners`. Every run shares the solve cache, so the 3-variable
set is solved once for all sigmas.

## The build folder

| path | what |
|---|---|
| `build/cache/KEY` | the measures of one ngspice run or field solve; KEY is the SHA-256 of the deck and of every file it loads, or of the solve's complete input |
| `build/cache/KEY.failed-check` | an entry that failed its check, set aside and never read again |
| `build/runs/wK` | the run folder of worker K, cleared at the start of each batch |
| `build/lock` | the lock file; it holds the pid of the run using the folder |
| `build/lib/libshoalfd.so` | the field solver, built by `make` from `src/fd.c` |
| `build/lib/libshoalsample.so` | the generator, built by `make` from `src/sample.c` |
| `build/corners/LAYER.csv` | the joint corner table of one layer |
| `build/corners/LAYER-conventional.csv` | the conventional corners of one layer, reported only |
| `build/reports/corners.md`, `build/reports/misalignment-tables.md` | the reports of the last `bin/shoal corners` run on this build folder |
| `build/paths/PVT/CHAIN/` | the Verilog, OpenSTA script and log of one timed chain |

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
Write each count, seed and spacing in decimal digits without a leading zero. SHOAL refuses
`010` rather than read it as Tcl would, in octal, and so does every option that takes a count.
Every slew, load, settling figure and `tolerance_pct` in `char.spec` must be a positive number
in decimal digits, and slews and loads must rise strictly. In `corners.spec`, `process` is tt,
ss or ff, `header` names a kit Liberty, `temp` is a number and `vdd` a positive one. Each arc of
`cells.spec` is positive_unate or negative_unate, on pins the cell has in the spec and in the
kit's netlist.

| file | key | unit | meaning |
|---|---|---|---|
| `cells.spec` | `CELL read` | text | what was read in the cell's subcircuit of the kit's `sg13g2_stdcell.spice` to write its function; a record, not used by SHOAL |
| `cells.spec` | `CELL inputs` | pin names | input pins; each gets `rise_capacitance` and `fall_capacitance`, and `max_transition` from the stage check |
| `cells.spec` | `CELL outputs` | pin and function | output pins with their Liberty `function`; `max_capacitance` is the last load point |
| `cells.spec` | `CELL arcs` | `{related pin timing_sense side}` | timing arcs; `side` sets every other input to 0 or 1, its non-controlling level |
| `char.spec` | `refine tolerance_pct` | % | largest error of the bilinear value against a simulated interval midpoint |
| `char.spec` | `refine max_points` | points | most points an axis may hold |
| `char.spec` | `settle settle_ps` | ps | fixed part of the settling time after each input edge |
| `char.spec` | `settle settle_pct` | % of VDD | how close to its rail the output must be when settling ends, else the run fails |
| `char.spec` | `options` | text | ngspice `.options` of every run |
| `char.spec` | `finer` | `divide`, `tolerance_pct` | how many times finer the step of the second simulation is, and how far from it a table may lie |
| `char.spec` | `pincap_max_ff` | fF | upper bound of a pin capacitance |
| `char.spec` | `cells CELL slews_ps` | ps | starting `index_1` (`input_net_transition`) points |
| `char.spec` | `cells CELL loads_ff` | fF | starting `index_2` (`total_output_net_capacitance`) points |
| `char.spec` | `cells CELL settle_ps_per_ff` | ps/fF | settling time added per fF of load |
| `char.spec` | `cells CELL pincap` | `slew_ps`, `load_ff` | input slew and output load of the charge-over-swing run, reported beside the Liberty's value |
| `char.spec` | `cells CELL pinload loads_ff` | fF | lumped loads between which the delay-matched and the transition-matched loads are found |
| `char.spec` | `cells CELL pinload driver` | cell | the fit's driver, when not the cell itself; a flip-flop must name one |
| `char.spec` | `cells CELL chain` | `stages`, `load_ff`, `settle_ps`, `side`, `fanouts`, and for a flip-flop `follower` | the cell's chain for the timed paths, and the fanouts above 1 at which its first arc, or a flip-flop's first output, is also timed, each a fanout, `{fanout wire_ff}` or `{fanout wire_ff receiver}` |
| `char.spec` | `cells CELL max_fanout` | count | `max_fanout` of each output of the cell |
| `char.spec` | `pinload_checks` | `drivers`, `refit_pct`, `stage_pct` | the stage check's other drivers and the limits of the two pin capacitance checks |
| `char.spec` | `paths limit_pct` | % | limit of the timed paths |
| `char.spec` | `fanout_chains` | `stages`, `side_load_ff`, `wire_ff`, `settle_ps`, `settle_ps_per_fanout`, `receiver_settle_ps_per_fanout`, `receiver_slew_ps`, `receiver_count` | the chains above fanout 1: their stages, each side receiver's load on each output, each net's wire unless the entry gives its own, and the settling time, which grows with the fanout, faster into another cell's pins; the ramp that ranks the receivers and how many of the worst each output is timed into |
| `waveform.spec` | `waveform` | `{time share}` | the input edge, generated by `bin/shoal waveform` |
| `draw.spec` | `draw` | `seed`, `points`, `limit_pct`, `limit_ps` | the off-grid draw of `bin/shoal check`: its seed, points an arc group, and the limit |
| `draw.spec` | `review` | one dict a point | the review's points, each a PVT, arc, group, table, slew and load, with the review's figures under `seen` as a record |
| `corners.spec` | `pvt CORNER process` | `tt`, `ss`, `ff` | section `mos_PROCESS` of the kit's `cornerMOSlv.lib` |
| `corners.spec` | `pvt CORNER vdd` | V | supply, also `nom_voltage` |
| `corners.spec` | `pvt CORNER temp` | C | ngspice `.temp`, also `nom_temperature` |
| `corners.spec` | `pvt CORNER header` | kit corner | the kit Liberty whose header gives the thresholds and `slew_derate_from_library` |
| `corners.spec` | `pvt CORNER note` | text | stated in the header of every file written for the corner |
| `corners.spec` | `interconnect stack` | paths | the ITF and the tech LEF, relative to `$PDK_ROOT/ihp-sg13g2` |
| `corners.spec` | `interconnect layers` | layer names | routing layers to treat |
| `corners.spec` | `interconnect assumptions tc1 LAYER` | ppm/K | temperature coefficient of RPSQ, with its source |
| `corners.spec` | `interconnect assumptions t_ref` | C | temperature at which RPSQ holds, with its source |
| `corners.spec` | `interconnect assumptions width_bias LAYER` | um | added to the LEF WIDTH for the nominal width, with its source |
| `corners.spec` | `interconnect assumptions sigma LAYER W`, `T`, `H`, `M` | um | one sigma of each geometry variable, with its source |
| `corners.spec` | `interconnect temperatures` | C | corner temperatures |
| `corners.spec` | `interconnect samples` | samples | per structure, `ci` and `full` |
| `corners.spec` | `interconnect seed` | | seed of the sample draws |
| `corners.spec` | `interconnect bootstrap` | | `resamples` and `seed` of the bootstrap |
| `structures.spec` | `spacings` | pitches | left and right spacings; every pair is a structure |
| `structures.spec` | `width` | `lef` | every wire takes the layer's LEF WIDTH |

## Sign-off

`signoff run signoff/shoal.toml` is the project's sign-off (`signoff help models`). Only a last
line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands in
`signoff/pending`, the list of every figure not met and every part not built yet. No release is
made while that list holds a row. `signoff/shoal.limits.toml` is an unchanged copy of the shared
lock.

`.ci/run` is the whole of CI. It runs `make setup`, `make test`, the joint corners of Metal2
at the `ci` sample count from an empty cache, a rebuild of inv_1 alone at typ_1p20V_25C and at
slow_1p08V_150C, `bin/shoal check` on the committed Liberty, `signoff run signoff/shoal.toml`,
and `tests/generated.tcl`, and prints `signoff/pending`. It ends with `N passed, N failed`,
and each step prints its time.

The two rebuilds run the characteriser's whole path, the extrapolated corner's among them, on
every change. Signoff's `[[rebuilt]]` check compares each with its sample under
`liberty/sample/`. Every other cell is judged as committed, since signoff's arcs check
simulates every cell of every committed Liberty again. The whole Liberty at typ takes 5,326
ngspice decks, the count `bin/shoal char -pvt typ_1p20V_25C` prints for the committed file,
against 431 for inv_1 alone. On 2 cores that leaves no room for the other steps, so only
`bin/shoal release` writes it.

`tests/generated.tcl` runs the generators that CI can afford a second time, now that signoff
has judged the Liberty, and finds each of their committed files byte-equal: the waveform
spec, the two inv_1 samples, the checks report and the solver report. It names the committed
files that only `bin/shoal release` writes again.

## Layout

| path | what |
|---|---|
| `bin/shoal` | command line: `corners`, `sensitivity`, `char`, `check`, `waveform`, `solver`, `all`, `release` |
| `lib/shoal/` | package `shoal`, one file a part (`shoal`, `spec`, `kit`, `table`, `deck`, `pool`, `char`, `pinload`, `paths`, `waveform`, `liberty`, `check`, `stack`, `fd`, `sample`, `corner`), the report writers (`char_report`, `check_report`, `solver_report`, `corner_report`), `bench`, the pool's benchmarks, and `solve_worker.tcl`, the pool's solve process |
| `sta/` | OpenSTA scripts: `chain.tcl` times one chain |
| `src/fd.c`, `src/sample.c` | the field solver and the generator, C extensions built by `make` |
| `decks/` | ngspice deck templates with `{{SLOT}}`s |
| `specs/` | default inputs: `cells.spec`, `corners.spec`, `char.spec`, `structures.spec`, and `waveform.spec`, generated |
| `liberty/` | committed, generated Liberty, one file a PVT, and `sample/`, inv_1 alone at typ_1p20V_25C and at slow_1p08V_150C, which CI rebuilds |
| `reports/` | committed, generated short reports |
| `signoff/` | sign-off configuration, locked limits, `pending` |
| `tests/` | tcltest files, `cases/` (inputs the project wrote), `faults/` (planted bugs) |
| `doc/design_review.rst` | the review table: each design review finding beside the test, run or pending row that covers it |
