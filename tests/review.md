# SHOAL review table

Each finding of the SHOAL design review, round 1 (DR-1 to DR-15 and its 'Also seen'), and each
case of the second review of the plan (issue 5, entered in the SHOAL design review, round 2),
beside the test or run that would fail if it came back, or the row of `signoff/pending` that says
it is not built yet. Plan: the SHOAL architecture, cited by part.

Status of this table: written by reading the design review, the architecture and the
project's files; each test named here is in `tests/*.test` and runs in `make test`; each
fault in `signoff/shoal.toml`'s `[[fault]]` entries runs in `signoff run`.

## Round 1

| finding | where | would fail if it came back | pending row |
|---|---|---|---|
| DR-1 dcalc compared unlike networks | SHOAL design review, round 1, Ordinary operation | When built: report_dcalc on the net set against ngspice ladder runs in `rail` mode, 5% or 2 ps (SHOAL architecture, Parts, 9 STA); `held` only reported beside it. | `plan:part:sta`, `plan:part:ladder` |
| DR-2 kM absorbed the gap between the point solve and the sampled Cmax | SHOAL design review, round 1, Ordinary operation | When built: the corners hand case (Ctot linear in known sensitivities: most probable point, split scaled so that Cg,M + Cleft,M + Cright,M = Cmax exactly, kM, km); kM from the paired difference against kM from unpaired means, within their standard errors (SHOAL architecture, Proof). | `plan:part:corners` |
| DR-3 the xtalk reference lacked kM | SHOAL design review, round 1, Ordinary operation | When built: xtalk_estimate against ngspice whose per-um values come from a fresh FD solve at the corner's recorded geometry times its recorded kM or km (SHOAL architecture, Parts, 10 xtalk_estimate); the `lr_swap` fault must fail it. | `plan:part:xtalk_estimate`, `plan:fault:lr_swap` |
| DR-4 two planted faults claimed caught by checks that cannot see them | SHOAL design review, round 1, Ordinary operation | When built: signoff's faults check, each fault turning a passing item failing. TC1 fault: the R per um test with R(125 C)/R(25 C) = 1.35 as a literal. kM-on-Cg fault: the element-by-element SPEF test on a 1x/4x cmax net against a fresh FD solve, asserting \|kM - 1\| > 0.01 first. | `plan:fault:tc1_sign_flip`, `plan:fault:km_on_cg`, `plan:part:r_per_um`, `plan:part:spef` |
| DR-5 no kit table at 150 C | SHOAL design review, round 1, Ordinary operation | In place: `unlike_kit` on slow_1p08V_150C in `signoff/shoal.limits.toml`, an unchanged copy of the locked limits; `signoff run signoff/shoal.toml` fails its lock check if the copy loses it. Not built: the 150 C Liberty (logic, liberty and arcs will judge it) and the reports' statement. | `shoal:liberty:slow_1p08V_150C/present`, `plan:part:reports` |
| DR-6 kM at wide spacing is sampling noise | SHOAL design review, round 1, Limits, errors and mode changes | When built: bootstrap SE against the analytic SE of mean + 3 sd on a Gaussian case; \|k - 1\| < 2 SE printed as unresolved; shipped tables from the 3,000-sample run. | `plan:part:corners`, `plan:output:misalignment_tables` |
| DR-7 estimator and reference shared the alignment search | SHOAL design review, round 1, Limits, errors and mode changes | When built: a worst skew in the first or last interval is an error, in the estimator and in its ngspice side each; the ngspice side sweeps its own grid (step at most half the faster slew, at most 24 points, then 3 around the best). | `plan:part:xtalk_estimate` |
| DR-8 the cache key left out the compiled device models | SHOAL design review, round 1, Limits, errors and mode changes | Built: `::shoal::pool::key` hashes each `osdi` file of the `.spiceinit` after expanding `$PDK_ROOT` and `$PDK`, every file loaded through `.lib`, `.include` and sourcepath, the `.spiceinit` text, the ngspice version line, PDK_ROOT and PDK. Tests in `tests/pool.test`: pool-key-osdi-1 (one byte of an OSDI copy, in a temporary folder, never the kit's), pool-run-osdi-1 (the same batch after that change is not taken from the cache), pool-key-model-1 to -3 and pool-key-sourcepath-1 (a model file's text), pool-key-temp-1, pool-key-options-1, pool-key-spiceinit-1; pool-fail-meas-1, pool-fail-syntax-1, pool-fail-batch-1 (an error naming deck and log, and no cache entry); pool-run-hit-1 (a second run starts no ngspice). Faults: `key_osdi` (the key names the OSDI files but not their bytes) must fail pool-key-osdi-1, and `key_temperature` (the key drops `.temp`) must fail pool-key-temp-1, each in `signoff run`'s faults check. Not built: remote jobs recomputing the key, and signoff's header in `{{MODELS}}`. | `plan:part:pool-remote`, `plan:deck:signoff_header` |
| DR-9 the ITF repeats a dielectric name | SHOAL design review, round 1, Limits, errors and mode changes | When built: stack reader tests on project-written stacks in `tests/cases/` (a repeated dielectric stacks; a conductor taller than the dielectrics above its base is an error naming file, line and layer) and on the kit's ITF (TopMetal2, 3.0 um, between two 1.5 um `oxTopMetal2`). | `plan:part:stack` |
| DR-10 150 C reference (DR-5 found again) | SHOAL design review, round 1, Limits, errors and mode changes | As DR-5. | As DR-5 |
| DR-11 CI with an empty cache did not fit | SHOAL design review, round 1, Budgets | No timed test (SHOAL architecture, Budgets: benchmark figures, not timed tests). Now: `.ci/run` rebuilds the typ_1p20V_25C Liberty of the two built cells; the report's Run section gives the run count and wall time of the run that wrote it. The counted steps of the other parts come with them. | the parts' own rows |
| DR-12 FD solves serial and uncached, and run again in fault copies | SHOAL design review, round 1, Budgets | When built: sample solves through the pool, cached by the complete solver input; the corner arithmetic reads the cache; each `[[fault]]` runs a targeted command. | `plan:part:sampler`, `plan:fault:km_on_cg`, `plan:fault:lr_swap`, `plan:fault:tc1_sign_flip`, `plan:fault:lumped_coupling` |
| DR-13 kM at 200 samples (DR-2 and DR-6 found again) | SHOAL design review, round 1, Budgets | As DR-2 and DR-6. | `plan:part:corners` |
| DR-14 xtalk_estimate could not meet 20 ms a query | SHOAL design review, round 1, Budgets | When built: skew searched on the superposed linear response, the full model at the best skew and its two neighbours; the benchmark (50 ms a figure, at least 100x faster than ngspice) in the reports; not a timed test. | `plan:part:xtalk_estimate`, `plan:part:reports` |
| DR-15 a fixed-R Thevenin driver misses the 5% delta-delay bar | SHOAL design review, round 1, Budgets | When built: the driver's output stage a current source I(V_in, V_out) from ngspice DC sweeps (`hold.sp`), Newton at the node; a miss shows in xtalk_estimate's delta delay against ngspice, 5% or 2 ps. | `plan:part:xtalk_fits`, `plan:part:hold`, `plan:part:xtalk_estimate` |
| Also seen: a 7x7 NLDM grid misses 5% between points (inv_1 fall, 2.51 ns slew, 12.2 fF: -11.6%) | SHOAL design review, round 1, Budgets | Built: the midpoint refinement of `lib/shoal/char.tcl` (`::shoal::char::arc`: a point in any interval whose simulated midpoint lies more than 2% from the bilinear value, at most 12 points an axis, an arc still missing left out of the Liberty and listed); `reports/char-typ_1p20V_25C.md` gives each arc's final grid and worst midpoint error per table. Tests: `tests/char.test`, char-arc-refine-1 and -2 (a table of known curvature: the slew axis halved until every midpoint is within 2%, the worst midpoint the hand figure), char-arc-limit-1 (at most 5 points: the arc misses and lists its measured error, 5.00% by hand), char-splits-*; `tests/liberty.test`, liberty-write-misses-1 (an arc with misses is left out); `tests/table.test`, table-bilinear-offgrid-1 (off the grid in both axes), table-bilinear-last-interval-1 and -2 (the last interval), on a table whose corners all differ. Run: `signoff run signoff/shoal.toml`, arcs, one point between grid points within 5% or 2 ps. | none: built |

## Second review of the plan (issue 5)

Each case was judged by reading the SHOAL architecture; nothing could be simulated (no ladder
deck, STA, field solver or sampler yet). All four hold; none is built yet.

| case | where | rule when built | pending row |
|---|---|---|---|
| R5-1 delta delay measured from another quiet delay than OpenSTA's | SHOAL design review, round 2, Case 1 | Delta delay from the `rail` quiet delay in xtalk_estimate and its ngspice side alike; one check: OpenSTA delay + delta = coupled ngspice delay, 5% or 2 ps. | `plan:review2:delta_base` (with `plan:part:xtalk_estimate`, `plan:part:sta`) |
| R5-2 most estimator combinations offered without a held-out point | SHOAL design review, round 2, Case 2 | xtalk_estimate refuses every (driver, receiver, corner) with no passing held-out point; the full run's list covers all 108; its pass list committed and read. | `plan:review2:untested_combinations` (with `plan:part:xtalk_estimate`) |
| R5-3 aggressor wires have no ground capacitance of their own | SHOAL design review, round 2, Case 3 | Left and right wires' Cg from a `-matrix` solve at each corner geometry, in ladder.sp, SPEF, the estimator and its ngspice side. | `plan:review2:aggressor_cg` (with `plan:part:fd`, `plan:part:corners`, `plan:part:ladder`, `plan:part:spef`, `plan:part:xtalk_estimate`) |
| R5-4 the field-solve cache key leaves out permittivity | SHOAL design review, round 2, Case 4 | Key on the complete solver input, every dielectric's boundaries and ER; a test changes ER alone and sees the key change. | `plan:review2:fd_key_er` (with `plan:part:sampler`) |
