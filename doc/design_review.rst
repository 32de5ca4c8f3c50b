==================
SHOAL review table
==================

The table below gives you each finding of the SHOAL design review (DR-1 to DR-15 and the
"Also seen" of round 1, S-1 to S-5 of round 2 on sequential arcs, P-1 to P-4 of round 3 on pin
capacitance and timed paths, X-1 to X-3 of round 4 on crosstalk alignment, T-1 to T-7 of
round 5 on the solver's box and step 5), the four cases of the project's second review of the
plan, the faults that a probe of the walking skeleton found (Probe 1 to 8), and the repairs
from the second review of the solver and the joint corners (Repair 1 to 6) and from its probe
of the corner commands and its mutation draw (Repair 7 to 19), U-1 to U-7 of round 6 on step 6
and the budgets with the fourth review's probe of bad inputs and its mutation draw (Repair 20
to 41), L-1 to L-5 of round 7 on the Liberty off its grid, the repairs that characterising the
flip-flop needed (Repair 42 to 44), and what the
project's own timed-path gate found when it was added (Gate 1), above fanout one (Gate 2), at high fanout (Gate 3) and into other cells' pins (Gate 4), and a clean-environment CI run
found (CI 1 and CI 2), each beside the
tcltest case, signoff run or ``signoff/pending`` row that covers it. It was written by reading
the design review, the SHOAL architecture and the project's code, tests, sign-off
configuration and pending list, not the logs of any run, and nothing new was simulated for it,
except the figures of T-6, Repair 5 and Repair 6, which come from ``bin/shoal solver``, a run
of ``bin/shoal corners -layers Metal2 -samples ci`` recomputed with the plain variance, and
``tests/corner.test`` as run, and those of Gate 1, which come from ``bin/shoal check`` on the
typ_1p20V_25C Liberty before and after the change of input edge, and those of Repair 42 to 44,
which come from the flip-flop's ngspice runs at typ_1p20V_25C and a signoff run on its Liberty,
and that of Gate 2, which comes from the chain code of ``bin/shoal check`` (``paths::cell``),
run by a script that is not committed on the typ_1p20V_25C Liberty of commit 8c210a9, before
the change of pin capacitance, and that of Gate 3, which comes from the same code run by such a
script on the slow_1p08V_125C Liberty of commit 0f2204c, before the fanout limit, and those of
Gate 4, which come from the same code run by such a script on the slow_1p08V_125C Liberty of
commit 502f678, before the receivers were timed. Severity
follows the consequence: high
where a wrong model is written with exit 0 or a check cannot see a fault, medium where a run
stops or fails in the open or a budget is missed, low where only speed or a diagnosis suffers.

.. list-table::
   :header-rows: 1
   :widths: 16 30 7 27 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1 dcalc compared unlike networks
     - cmax_125c, Metal2 1x/1x, 500 um, buf_8 into inv_1/A: OpenSTA grounds Cc while held
       aggressors follow the victim, about 12% apart against a 5% bar
     - medium
     - The dcalc comparison uses ngspice in ``rail`` mode, the network OpenSTA times; ``held``
       is reported beside it as a Miller figure
     - ``plan:part:sta``, ``plan:part:ladder``
   * - DR-2 kM absorbed the gap between the point solve and the sampled Cmax
     - Metal2 1x/1x at 200 samples: Cmax scatters 0.5% around the point's Ctot, so kM swings
       by 0.7% and falls below 1 at cmax for many seeds
     - high
     - The point's split is scaled to Cmax and kM comes from the paired draws
     - Built: ``corner-joint-1``, ``corner-k-1``, ``corner-scale-1``, ``corner-paired-1``,
       ``corner-paired-2``, ``corners-scale-1``
   * - DR-3 the xtalk reference lacked kM
     - cmax_125c, 1x/4x, 500 um: the estimator uses kM Cc, the reference a bare FD solve, and
       kM - 1 of 1.5 to 5% uses most of the 5% and 15 mV bars
     - high
     - The reference takes a fresh FD solve at the recorded geometry times the recorded kM or
       km
     - When built, the held-out xtalk check, which the ``lr_swap`` fault must fail;
       ``plan:part:xtalk_estimate``, ``plan:fault:lr_swap``
   * - DR-4 two planted faults claimed by checks that cannot see them
     - TC1 negated at 125 C moves estimator and reference alike; kM on Cg moves SPEF total
       cap by 0.2% on 1x/1x
     - high
     - The TC1 fault runs the R test with 1.35 as a literal; the kM fault runs an
       element-by-element SPEF test on a 1x/4x cmax net that asserts ``|kM - 1| > 0.01``
       first
     - Built: ``corner-r-1`` with fault ``tc1_sign_flip`` in ``signoff run``. Not built:
       ``plan:fault:km_on_cg``, ``plan:part:spef``
   * - DR-5 no kit table at 150 C
     - signoff's reference check at slow_1p08V_150C has no kit table to read, and a missed
       median cannot stand pending, so CI stays red
     - medium
     - ``unlike_kit`` on that corner in the locked limits; logic, liberty and arcs still judge
       it, and the reports say no reference median is made there
     - In place: ``unlike_kit`` in ``signoff/shoal.limits.toml``, held by the lock check of
       ``signoff run signoff/shoal.toml``; ``shoal:liberty:slow_1p08V_150C/present``,
       ``plan:part:reports``
   * - DR-6 kM at wide spacing is sampling noise
     - Metal2 4x/4x at 200 samples: the standard error on kM is about 5% against an effect of
       0.4%
     - high
     - As DR-2, plus a bootstrap standard error per coefficient, ``|k - 1| < 2 SE`` printed as
       unresolved, shipped tables from the 3,000-sample run
     - Built: ``corner-gauss-1``, ``corner-gauss-2``, ``corner-resolved-1`` to ``-3``; the
       table's ``k_se`` and ``unresolved`` columns; the tables of the 3,000-draw run in
       ``models/corners/``, with the unresolved count at 200 and 3,000 draws in
       ``reports/corners.md`` and the paper's Tables 1 and 2 with standard errors in
       ``reports/misalignment-tables.md``; ``conventional-fresh-1``, ``conventional-paper-1``
   * - DR-7 estimator and reference shared the alignment search
     - 2 mm Metal2 at cmax_150c: the far end crosses 0.2 ns after the near end, outside an
       11-point window, and both sides miss alike
     - high
     - A worst skew in an end interval is an error on each side; the reference sweeps its own
       grid, a step of at most half the faster slew, at most 24 points, then 3 around the best
     - ``plan:part:xtalk_estimate``
   * - DR-8 the cache key left out the compiled device models
     - psp103.osdi rebuilt in place: every key still hits and old results return as new
     - high
     - The key hashes each ``osdi`` file of the ``.spiceinit``, every file loaded through
       ``.lib``, ``.include`` and sourcepath, the ``.spiceinit`` text, the ngspice version
       line, PDK_ROOT and PDK; remote jobs recompute it
     - Built: ``pool-key-osdi-1``, ``pool-run-osdi-1``, ``pool-key-model-1``,
       ``pool-key-model-2``, ``pool-key-model-3``, ``pool-key-sourcepath-1``, ``pool-key-temp-1``,
       ``pool-key-options-1``, ``pool-key-spiceinit-1``, ``pool-fail-meas-1``, ``pool-fail-syntax-1``,
       ``pool-fail-batch-1``, ``pool-run-hit-1``; faults ``key_osdi`` and ``key_temperature`` in
       ``signoff run``. Not built: ``plan:part:pool-remote``, ``plan:deck:signoff_header``
   * - DR-9 the ITF repeats a dielectric name
     - ``oxTopMetal2`` twice around TopMetal2: a reader keyed by name keeps one 1.5 um layer
       and Cc drops about 20% silently
     - high
     - Dielectrics are an ordered list in which a repeat stacks; a conductor taller than the
       dielectrics above its base is an error naming file, line and layer
     - ``stack-kit-topmetal2-1`` and ``stack-kit-dielectrics-1`` (the kit's two
       ``oxTopMetal2`` stack to 11.63, 13.13 and 14.63 um), ``stack-repeat-1``,
       ``stack-equal-1``, ``stack-too-tall-1`` to ``-3`` (1 nm and 10 pm too tall, and no room)
       on stacks in ``tests/cases/``; ``fd-section-2`` (TopMetal1's section holds the nitride
       and air above it)
   * - DR-10 150 C reference, DR-5 found again
     - As DR-5
     - medium
     - As DR-5
     - As DR-5
   * - DR-11 CI with an empty cache did not fit
     - Held-out ladder runs, full characterisation and serial FD took 80 to 115 min against 60
     - medium
     - A counted CI table in the Budgets, fixed held-out points in CI and the rest in the full
       run, the Liberty judged as committed with one cell rebuilt
     - No timed test, since budgets are benchmark figures; ``.ci/run`` rebuilds the typ
       Liberty and ``reports/char-typ_1p20V_25C.md`` gives its run count and wall time; each
       part's own pending row
   * - DR-12 FD solves serial, uncached and run again in fault copies
     - 12,928 solves at 0.05 to 0.2 s in one tclsh, and each fault copy re-ran the Monte Carlo
     - medium
     - Solves go through the pool, cached by the complete solver input; the corner arithmetic
       reads the cache; each fault runs a targeted command
     - Built: ``pool-solve-run-1``, ``corners-cache-1`` (a changed arithmetic solves
       nothing), and the built faults run one test each (``signoff/shoal.toml``). Not built:
       ``plan:fault:km_on_cg``, ``plan:fault:lr_swap``, ``plan:fault:lumped_coupling``
   * - DR-13 kM at 200 samples, DR-2 and DR-6 found again
     - Paired standard error of C'max - Cmax 0.10% against 0.50% unpaired
     - high
     - As DR-2 and DR-6
     - As DR-2 and DR-6; ``corner-paired-1`` prints the paired and unpaired standard errors
   * - DR-14 xtalk_estimate could not meet 20 ms a query
     - 96 transients at N = 100 take 0.5 to 2 s a query
     - low
     - The skew is searched on the superposed linear response and only the best skew and its
       neighbours get the full model, 50 ms a figure
     - A benchmark figure in the reports, not a timed test; ``plan:part:xtalk_estimate``,
       ``plan:part:reports``
   * - DR-15 a fixed-R Thevenin driver misses the delta-delay bar
     - Metal2 1x/1x: opposite aggressors pull a saturated output back 150 mV, the model
       restores about 25% too much current and reports too short a delta
     - medium
     - The driver's output stage is a current source I(V_in, V_out) from ngspice DC sweeps,
       with Newton at the node
     - When built, delta delay against ngspice within 5% or 2 ps; ``plan:part:xtalk_fits``,
       ``plan:part:hold``, ``plan:part:xtalk_estimate``
   * - Also seen, a 7x7 NLDM grid misses between points
     - inv_1 fall at 2.51 ns and 12.2 fF: 378.9 ps simulated, 334.8 ps interpolated, -11.6%
     - high
     - Midpoint refinement to 2%, at most 12 points an axis; an arc still missing is left out
       of the Liberty and listed
     - Built: ``char-arc-refine-1``, ``char-arc-refine-2``, ``char-arc-limit-1``, ``char-splits-*``,
       ``liberty-write-misses-1``, ``table-bilinear-offgrid-1``, ``table-bilinear-last-interval-1``,
       ``table-bilinear-last-interval-2``; the arcs check of ``signoff run``
   * - S-1 a failing probe stopped every setup bisection
     - Slow corner, setup near 190 ps: the +10 ps probe fails, Q never rises, the CLK to Q
       ``.meas`` finds no crossing and the run is an error
     - medium
     - ``seq.sp`` measures only values that always exist and reads the crossing only when Q
       switched; no capture is a fail verdict, an ngspice error still an error
     - ``seq-verdict-1``, ``seq-log-1`` to ``-4``, ``pool`` reads a deck's optional measures
   * - S-2 the pulse-width bracket ended below the narrowest full-swing pulse
     - A 2.5 ns transition reaches the rails only above 4.2 ns, past the 2 ns bracket, so no
       bracket is found at any PVT
     - medium
     - A full-swing trapezoid, bisected from S/0.6 to that floor plus 2 ns, entries set by the
       floor marked
     - ``seq-search-6``, ``seq-search-7``, ``seq-pwl-4``, ``seq-context-2``,
       ``seq_check-judge-floor-1``
   * - S-3 the pulse-width criterion converged on the metastable point
     - With no push-out rule the bisection lands where the latch balances, and the verdict
       depends on the stop time
     - high
     - The push-out rule for clock pulses; for RESET_B, Q within 10% of VSS at release and an
       unpushed capture after it
     - ``seq-verdict-2``, ``seq-verdict-6``
   * - S-4 the push-out allowance depended on the load
     - CLK to Q rise is 0.29 ns at 1 fF and 1.58 ns at 0.3 pF, so a flop driving 5 fF with
       data at the written setup is 150 ps late
     - high
     - The push-out reference is taken at the smallest index load, stated in the report
     - ``seq-deck-4``, ``seq-report-*``
   * - S-5 constraint refinement stopped at the check's own bound
     - Fast-corner hold near -40 ps: edge midpoints at 1.9 ps pass, the cell centre is 3.8 ps
       off, and the off-grid check drops the table
     - medium
     - Refinement at 2.5% or 1 ps, cell centres probed too, bisection to 0.1 ps
     - ``seq-misses-1``, ``seq-refine-1`` to ``-3``, ``seq-split-1``, ``seq-split-2``, and the
       off-grid constraint check within 5% or 2 ps in ``bin/shoal check`` (``seq_check-*``)
   * - P-1 a delay-matched pin capacitance fails signoff's capacitance check
     - inv_1/A at typ: 2.58 fF delay-matched against signoff's 3.75 fF, outside its factor of
       1.35; every pin measured fails alike
     - medium
     - ``differs = {capacitance = ...}`` under ``[models]`` in ``signoff/shoal.toml`` with its
       reason; clamping to the 1.35 floor was rejected as a value chosen to suit the judge
     - ``signoff run`` (its arcs note says capacitance was not compared), ``bin/shoal check``
       in ``.ci/run``
   * - P-2 the definition was ill-posed and its check too weak
     - A 3% stage-delay window accepts 2.28 to 2.88 fF for inv_1 and cannot see a rise/fall
       swap (0.8%) or a doubled dfrbp_1/D behind buf_8 (1.4%)
     - high
     - Per pin, edge and PVT, fitted with the cell's own output as driver at the middle slew;
       a fresh fit within 1% with a planted rise/fall swap; 3% stage delay at unseen slews and
       drivers
     - ``pinload-refit-1`` with the ``[[fault]]`` pincap_swap, ``pinload-refit-judge-1`` to
       ``-3``, ``pinload-stage-judge-1``, ``pinload-range-1`` to ``-4``, ``bin/shoal check``
       in ``.ci/run``; a21oi_1 as a check driver stands in ``plan:part:pincap_a21oi_1_driver``
   * - P-3 the timed path on mux2_1/S
     - OpenSTA reports the slower sense of S, 24 to 31% from the other, while the ngspice
       chain holds one state: a 10% miss
     - medium
     - ``set_case_analysis`` on side pins and an assertion on the arc used
     - ``tests/paths.test`` (the arc assertion and the side pins as ports with their levels),
       the mux2_1 S chain of ``bin/shoal check`` at every PVT, ``states-liberty-sta-1``
   * - P-4 a mixed chain that misses names no cell
     - A miss on a chain of several cell types points at none of them
     - low
     - One cell type per chain; a mixed chain's miss lists every cell
     - ``tests/paths.test`` for one type per chain; the mixed chains of the net set stand in
       ``plan:part:mixed_chains``
   * - CI 1 a cache-key case that read the caller's PDK
     - Run alone under an environment with no PDK, as signoff's fault step runs it,
       ``pool-key-osdi-1`` stopped on ``::env(PDK)``; with the machine's PDK of another kit it
       expanded ``$PDK`` to that kit
     - medium
     - ``shoal::pool::expand`` sets the pool's environment first, so ``$PDK`` is always the
       kit's own name
     - ``pool-expand-pdk-1``
   * - CI 2 a run id of the host's own
     - The project's CI found 4 of the 6 files of its generated step different, as many as
       read a kit file into their run id. The run id sorted its inputs by absolute path, so a
       clone that lies before the kit in that order moved the kit's lines. A PDK_ROOT reached
       through a link or a ``..`` step also gave the kit file's absolute path
     - medium
     - Input lines sort by their names below the project or the kit, and a kit file is named
       from the kit's folder with every link resolved; the generated step ends with the first
       differing line of each file
     - ``shoal-runid-kit-1`` to ``-5``, ``stack-kit-files-1`` (under a linked PDK_ROOT)
   * - Gate 1 the timed-path gate found ramp-made tables fast
     - Six inv_1 at typ, 80 ps input, 8 fF at the end: with delay-matched pin capacitance and
       tables made with a straight ramp, OpenSTA gave 172.35 ps against ngspice's 192.69 ps on
       the rising input, -10.55%. A real edge of the same 20% to 80% slew has a long tail above
       80%, so each later stage of the chain is slower than the ramp-made table says (stage 3:
       21.53 ps in OpenSTA against 26.50 ps in an ngspice run of the same chain deck with a
       measure at each node)
     - high
     - Every table and fit is made with the measured edge of an inv_1 chain
       (``specs/waveform.spec``, made by ``bin/shoal waveform``), declared to signoff as
       ``models.waveform`` and written to the Liberty as ``normalized_driver_waveform``; the
       same chain then gives +1.87% (``reports/checks.md``)
     - ``bin/shoal check`` in ``.ci/run``, ``tests/waveform.test``, ``char-edges-2``
   * - Gate 2 chains above fanout one timed fast
     - inv_1 fanout 6, typ: -14.68% with delay-matched pin capacitance
     - high
     - Pin capacitance is the mean of the delay-matched and transition-matched loads
     - Fanout chains of ``bin/shoal check``, ``paths-*fanout*``
   * - Gate 3 chains above fanout 6 timed fast
     - inv_1 fanout 32, 12.8 fF wire, slow_1p08V_125C: -14.42%
     - high
     - Outputs carry max_fanout and inputs fanout_load 1, so OpenSTA bars longer fanouts
     - Chains at and over max_fanout in ``bin/shoal check``, ``paths-judge-barred-*``, fault ``fanout_load_dropped``
   * - Gate 4 nets into other cells' pins
     - a21oi_1 fanout 4 into nand2_2/A: -11.97%; inv_1 fanout 2 into dfrbp_1/CLK: +12.95%
     - high
     - Flip-flop pins fitted, limits set by the worst receivers
     - Receiver and flip-flop rows of ``bin/shoal check``, faults ``worst_receiver_least``, ``flop_pins_charge``
   * - X-1 the alignment window missed the worst skew
     - A window tied to the victim's input edge and slews put the worst on its edge in 22 of 32
       delta figures; on 1000 um Metal2 the aggressor must switch 70 to 140 ps early
     - high
     - A window from quiet runs of victim and aggressor that holds every skew at which the
       noise pulse can overlap the victim's transition at the receiver pin
     - ``plan:part:xtalk_estimate``
   * - X-2 a noise failure was timed as a delay
     - a21oi_1 victim on 200 um Metal2 1x/1x with nand2_2 aggressors: a 535 to 662 mV glitch
       drags it back across 50%, and the delta, up to +2 ns, grows with the window
     - high
     - More than one threshold crossing, or a quiet glitch across the threshold, is
       ``noise_failure`` with the glitch peak, counted by the glitch check and listed by the
       delta check
     - ``plan:part:xtalk_estimate``
   * - X-3 the xtalk check's budget
     - A delta figure costs 23 to 105 runs of 0.5 to 2.8 s, so the CI points would not fit 60
       minutes
     - medium
     - One ngspice process per skew sweep (``alterparam`` and repeated ``tran``), CI points at
       or under 500 um, long routes in the full run
     - ``plan:part:xtalk_estimate``
   * - Case 1 delta delay from the rail quiet delay
     - OpenSTA reports the ``rail`` delay while the delta came from the shorter ``held`` one,
       so STA delay plus delta is off by their gap and neither comparison sees it
     - high
     - Delta delay from the ``rail`` quiet delay on both sides; one check that OpenSTA delay
       plus delta equals the coupled ngspice delay within 5% or 2 ps
     - ``plan:review2:delta_base``, with ``plan:part:xtalk_estimate`` and ``plan:part:sta``
   * - Case 2 combinations with no held-out point
     - Most (driver, receiver, corner) combinations have no held-out point, and xtalk_estimate
       answers them untested
     - high
     - xtalk_estimate answers only the combinations on a committed pass list that the full
       run writes; a test asks for one off the list and expects the refusal
     - ``plan:review2:untested_combinations``, with ``plan:part:xtalk_estimate``
   * - Case 3 aggressor wires' own Cg
     - The ladder, the aggressors' ``*D_NET`` entries and the estimator have only the victim's
       Cg, and estimator and ngspice share the error
     - high
     - Each corner records the left and right wires' own Cg from a ``-matrix`` solve, used by
       every consumer; on Metal2 1x/1x each outer Cg must exceed the victim's
     - Built: ``fd-sides-4``, ``fd-sides-5``, ``corners-outer-1`` (each corner's outer Cg
       exceeds the victim's on Metal2 1x/1x), ``corners-fresh-1``, ``corners-mirror-1``; the
       table's ``Cg_left`` and ``Cg_right``. Not built: ``plan:review2:aggressor_cg``, with
       ``plan:part:ladder``, ``plan:part:spef`` and ``plan:part:xtalk_estimate``
   * - Case 4 the FD cache key leaves out ER
     - After a kit update that changes only an ER every solve hits the cache, the corners keep
       the old values under a new run id, and CI's empty cache never sees it
     - high
     - The key hashes the complete solver input, every dielectric's bottom, top and ER
       included; a test changes ER alone and sees the key change
     - Built: ``pool-solve-key-1`` (ER alone), ``pool-solve-key-2`` to ``-5``
   * - T-1 the box was too small, and no check could see it
     - Walls at 10 times the largest of pitch, T and H (5 um on Metal2): walls 8 times as far
       move Metal2 4x/4x Cc_left by -5.0% and Cg by +2.1%, while the 2x grid check passes at
       0.66%
     - high
     - Walls and top at 42 times, the least whole factor at which doubling the box moves no
       component of any Metal2 or Metal3 structure by 0.2% or more; a dielectric interface
       seeds no fine cells, so the larger box costs no more nodes; a box check per component
     - ``fd-box-1`` to ``-4``, ``fd-box-9`` (all 32 structures, both bounds), ``fd-box-2`` just
       past the limit at walls 41, ``fd-section-1``;
       the 2x box column of ``reports/solver.md``
   * - T-2 the SPEF element test's premise failed on this stack
     - At the spec's 5 nm sigma of M, Metal2 1x/4x kM is 1.0057 at 200 draws, below the 0.01
       the test asserted first
     - high
     - Each element compared to 0.01%, the file's 6 significant digits, and |kM - 1| of at
       least ten times that asserted first; the sigma stays; the offset table shows the user
       how much offset matters
     - Not built: ``plan:part:spef`` (the rule is in its reason). Built: the offset table of
       ``reports/offset-sensitivity.md``, ``cli-sensitivity-1``
   * - T-3 the dcalc gate read the wire delay from report_dcalc
     - ``report_dcalc -from u1/X -to u2/A`` prints nothing for a wire arc, so a 1000 um
       Metal2 stage would lose 40 to 50 ps against ngspice
     - high
     - The stage delay is the receiver pin's arrival in ``report_checks -unconstrained
       -format full`` in ps
     - ``plan:part:sta`` (the rule is in its reason)
   * - T-4 "every net annotated" fails on a correct SPEF
     - ``report_parasitic_annotation -report_unannotated`` lists every input port and every
       receiver output as an unannotated driver
     - medium
     - No driver of a net-set net unannotated or partly annotated, and the listed ones
       exactly the ports and receiver outputs
     - ``plan:part:spef``, ``plan:part:sta`` (the rule is in their reasons)
   * - T-5 the element test ignored the pi ladder's end nodes
     - On 500 um with N = 25 the two end nodes carry half of Cg L / N, 50% off a 0.01%
       tolerance
     - high
     - Interior nodes and ends stated apart, and each net's caps summing to Cg L and kM Cc L
     - ``plan:part:spef`` (the rule is in its reason)
   * - T-6 the full run's budget
     - 192,000 solves plus 54,000 for the offset table at 40 to 60 ms a solve in the larger
       box could not meet the budget on 8 cores
     - medium
     - One solve under 60 ms on one core: the graded box keeps Metal2 and Metal3 at 4,670 to
       6,154 unknowns, a median of 17.0 ms in ``bin/shoal solver`` at bb16a99; the full run counts 3
       solves a draw
     - ``reports/solver.md``; the full run's solves, wall time and speed-up over workers in
       ``reports/corners.md``, section Benchmark
   * - T-7 a structure and its mirror disagreed on kM
     - At 3,000 draws Metal2 1x/4x kM 1.00412 against 4x/1x 1.00169 (SE 0.00058 each); every
       1x/Nx above its Nx/1x mirror
     - high
     - Antithetic offsets: each draw solved at +M and at -M, so the covariance of M with W,
       T and H is exactly 0; the bootstrap resamples whole draws
     - ``corners-mirror-2`` (1e-9 at 30 draws), ``corners-mirror-3`` (one -M solve replaced
       must fail it), ``corners-antithetic-1``, ``corner-antithetic-1``
   * - U-1 the 2x-grid check read the grid error low
     - At 8 corner cells Metal2 couplings read 0.83 to 0.90% against the grid twice as fine,
       inside the 1% bound, while the solver's own Richardson column put Metal2 1x/1x Cc_left
       1.30% above its converged value (``reports/solver.md`` of commit 8e5091f), since at an
       observed order near 1.5 the true error is about 1.5 times the 2x-grid difference
     - high
     - Each of Cg, Cc_left and Cc_right is bounded at 1% from its Richardson value at the order
       observed on refine 1, 2 and 4; ``bin/shoal solver`` stops on a structure past it and
       reports the value for all 32 structures; the default grid is 12 corner cells, the least
       that meets it with the 0.2% box bound; the corner tables and reports are made again on it
     - ``fd-converged-1`` and ``-2`` (each layer's worst structure at the default grid),
       ``fd-converged-3`` and ``-4`` (11 and 10 corner cells, just past the bound),
       ``fd-converged-5`` (the 2x grid reads low by 1 / (1 - 2^-order)), ``cli-solver-1``
   * - U-2 CI had no room for steps 5 and 6
     - The clean-clone run on 2 cores took 44 to 50 of its 60 minutes, 32 of them in
       rebuilding the whole five-cell typ Liberty, where the Budgets planned inv_1 alone
     - medium
     - CI rebuilds inv_1 alone at typ and at 150 C as samples under ``liberty/sample/``, which
       signoff's ``[[rebuilt]]`` and ``tests/generated.tcl`` compare byte for byte; the whole
       Liberty at every PVT is written by ``bin/shoal release``, and signoff's arcs check still
       simulates every cell of every committed Liberty
     - ``.ci/run`` (its step times), ``tests/generated.tcl``; ``plan:part:generated_full``
       names the files only the release writes
   * - U-3 a noise-failure verdict was never judged
     - An a21oi_1 victim on 200 um Metal2 1x/1x at cmax_125c: ngspice 548 mV against a
       540 mV threshold, the estimator 535 mV; the glitch check passes at 13 mV and the user
       gets four delays for a route that glitches through its receiver
     - high
     - The gate judges the verdict, and the estimator returns noise_failure within 15 mV of
       the threshold
     - ``plan:part:xtalk_estimate``
   * - U-4 a linear receiver spends the whole glitch bar near mid-rail
     - inv_1/A as 2.58 fF where its full-swing charge is 3.75 fF: 15 mV at 0.6 V on a 45.6 fF
       victim
     - high
     - Each receiver as a charge table Q(V_pin) from a slow ngspice sweep with its output loaded
       as in the ladder deck
     - ``plan:part:xtalk_fits``
   * - U-5 the swap fault could not reach the estimator
     - A patch of the corner code changes only CI's 200-draw tables, which the estimator never
       reads
     - high
     - The swap is planted where ``xtalk.tcl`` maps Cc_left and Cc_right onto its lines; a
       unit check holds Cc_left above Cc_right on CI's own 1x/4x rows
     - ``plan:fault:lr_swap``
   * - U-6 the xtalk gate's budget did not add up
     - 16 points of 2 glitch and 4 delta sweeps take 4.6 to 56.5 minutes on 2 cores, and a
       step of half the faster slew needs 36 points against a cap of 24
     - medium
     - The reference steps by a quarter of the noise pulse's width at half its peak, capped
       at 24 points; the CI list is counted and timed on 2 cores before it is fixed
     - ``plan:part:xtalk_estimate``
   * - U-7 the ladder deck's measures fail on the normal outcome
     - A buf_8 victim glitches by tens of mV, so a threshold measure finds no crossing and an
       ordinary run becomes an error
     - medium
     - The deck measures MAX, MIN and the value at tstop and reads crossings only when those
       show one; a victim short of the threshold at tstop is a noise failure
     - ``plan:part:ladder``
   * - L-1 each edge but the first started from the charge of the one before
     - a21oi_1 A1 cell_rise at typ, 10.3 ps and 1.33 fF: table 46.85 ps against 49.82 ps from
       DC (-6.0%); mux2_1 A0 and A1 fall_transition 3 to 4 ps low; the nldm deck drove the
       falling edge one settle after the rising one, and the stack's internal node still held
       charge
     - high
     - Each edge starts from the DC operating point of its input levels, the rising and the
       falling input each in its own copy of the cell in one ngspice run; each report gives a
       second simulation of every state, one edge a run at a step 4 times finer, and the
       spread to a start after the opposite edge
     - ``char-nldm-timing-1``, ``char-nldm-deck-1``, ``char-nldm-second-sim-1``,
       ``char-edge-deck-1`` to ``-3``, ``char-finer-miss-1``, ``states-deck-edges-1``; the
       section Start of each edge of ``reports/char-PVT.md``
   * - L-2 a default transition that no state has
     - mux2_1 S default rise_transition at fast, 1037 ps and 2.07 fF: the states give 34.5 and
       17.5 ps and the table 29.1 ps (-15.6%), since the slowest state changed between grid
       points and the default took that state's own transition
     - high
     - The default group takes, table by table, the largest value over its states, which is
       continuous, and is refined on as the states are
     - ``states-slowest-rise-1``, ``-fall-1``, ``-tally-1``, ``-order-1``,
       ``states-errors-default-1``, ``states-arc-stub-2``, ``char-largest-1``
   * - L-3 the worst error off the grid was never measured
     - 23 of 1,200 table values drawn off the grids were more than 5% or 2 ps from ngspice
     - high
     - ``bin/shoal check`` judges every Liberty at the 23 points and at a seeded draw of two
       points an arc group, each state from DC, against signoff's arcs bar, and fails on a
       miss
     - ``tests/draw.test``; ``reports/checks.md``, section Liberty against ngspice off the grid
   * - L-4 nand2_2 A to Y left out at fast
     - Its cell_rise missed the 2% midpoint tolerance by 2.04% at 360 ps and 1 fF on a 12 by
       12 grid, the count limit
     - medium
     - ``max_points`` is 16; the arc is written on 13 by 13 points
     - ``reports/char-fast_1p32V_m40C.md``, section Arcs
   * - L-5 Yosys only read the Liberty
     - No design was ever mapped with a written library
     - medium
     - ``bin/shoal check`` maps a 4-bit adder and subtractor with each Liberty, fails on any
       error, any warning but ABC's combinational one, or a cell the Liberty lacks, and has
       OpenSTA time the mapped netlist
     - ``tests/mapping.test``; ``reports/checks.md``, section Mapping a design with Yosys
   * - Repair 1 Cg had no bound of its own
     - ``shoal::fd::grid_difference`` left Cg out of its worst, though SPEF carries Cg
       unscaled
     - high
     - The grid and box checks bound each of Cg, Cc_left and Cc_right, and name the one that
       differs most
     - ``fd-grid-1`` to ``-3``, ``fd-grid-8`` just past the limit at 7 cells, ``fd-grid-9``,
       ``fd-differences-1`` to ``-7``, ``fd-bound-1`` to ``-4``
   * - Repair 2 at the spec's sigma of M, misalignment barely shows
     - 30 of 32 coefficients a layer unresolved at 200 draws; Metal2 1x/4x kM 1.0057 (SE
       0.0031)
     - medium
     - ``bin/shoal sensitivity`` gives kM and km of 1x/1x, 1x/4x and 2x/2x at 5, 10, 20 and
       40 nm with their SE, and ``-sigma_m`` runs the corners at another sigma without editing
       the spec
     - ``cli-sensitivity-1``, ``-2``, ``cli-corners-5`` to ``-7``; ``reports/offset-sensitivity.md``
   * - Repair 3 a structure and its mirror disagreed on kM
     - As T-7
     - high
     - As T-7
     - As T-7
   * - Repair 4 a mutation in the spacing check survived
     - In ``shoal::fd::structures`` the ``||`` of the spacing check turned to ``&&`` passed
       every test
     - medium
     - A spacing of 0, -1, 1.5 and text in a structures spec is each an error naming the
       file and value
     - ``fd-structures-1`` to ``-5``
   * - Repair 5 the plain sd of antithetic pairs runs low
     - With two correlated solves a draw, the variance of all 2n values is low by a factor
       (2n - 1 - rho) / (2n - 1); on Metal2 1x/1x at 200 draws it moved kM by 2.1 SE and km
       by 2.3 SE
     - high
     - The 4-variable variance is the spread within draws over 2n plus the spread of the
       draws' means over n - 1, unbiased whatever rho is; the same in every resample
     - ``corner-group-1`` to ``-4``
   * - Repair 6 the bootstrap's check over 50 seeds
     - On the linear model at 200 draws, the spread of kM over seeds 1 to 50 lies 21% under
       the mean bootstrap SE; over 400 seeds the two agree within 1%
     - low
     - The check runs at 400 seeds; the 50-seed case stays in as a listed miss
     - ``corner-antithetic-1``, ``corner-antithetic-2``,
       ``plan:miss:antithetic_bootstrap_50_seeds``
   * - Probe 1 a cache entry cut short or edited
     - A pincap entry with one byte of an exponent cut wrote ``capacitance : 1.87284e+11`` with
       exit 0, and an edited nldm value dropped an arc
     - high
     - Each entry's first line carries its key and the SHA-256 of key and measures, checked on
       every read; a failed entry is moved to ``KEY.failed-check`` with a line and the deck runs
       again; a pin capacitance must lie in 0 < C < ``pincap_max_ff``
     - ``pool-cache-seal-1``, ``pool-cache-cut-1``, ``pool-cache-edit-1``,
       ``pool-cache-header-1``, ``pool-cache-other-key-1``, ``pool-cache-garbled-1``,
       ``char-pincap-check-*``
   * - Probe 2 an error inside the pool's handler hung the batch
     - An unwritable cache folder or a deck deleted under a running batch left ``vwait``
       waiting forever
     - high
     - Any handler error ends the batch with that error, stops its ngspice runs and exits 1
     - ``pool-handler-entry-1``, ``pool-handler-deck-1``
   * - Probe 3 two runs in one build folder collided
     - A second run in the same ``build/`` hung or reported a false missing measure
     - medium
     - A kernel lock (``flock``) on the build folder for the length of a run, which ends with
       the run however it ends; a second run stops at once naming the lock and the pid that
       holds it
     - ``pool-lock-held-1``, ``pool-lock-unknown-1``, ``pool-lock-stale-1``,
       ``pool-lock-nested-1``, ``pool-interrupt-1``, ``cli-locked-1``
   * - Probe 4 an interrupted run left ngspice running and stray files
     - Killing the run left its ngspice children and ``.sp``, ``.log`` and ``.tmp`` files
     - medium
     - Each ngspice is watched by a shell whose input is a pipe from the run; the run folders
       are cleared at the start of a batch; temporary files are removed on every error path
     - ``pool-interrupt-1``, ``pool-runs-cleared-1``, ``shoal-writefile-1``,
       ``shoal-writefile-2``
   * - Probe 5 the Liberty and its report out of step
     - An unwritable ``reports/`` after the Liberty was renamed left a new Liberty beside an
       old report
     - medium
     - Both are written to temporary names and renamed together, and ``bin/shoal char`` checks
       that both can be written before any run starts
     - ``shoal-writefiles-1`` to ``-3``, ``shoal-writefile-2``, ``cli-output-1``,
       ``cli-output-2``
   * - Probe 6 a threshold typo in a kit header
     - ``input_threshold_pct_rise : 5`` in place of 50 was accepted
     - high
     - Delay thresholds must lie within the slew thresholds, else an error naming file,
       attribute and value
     - ``kit-thresholds-delay-typo-1``, ``-low-1``, ``-low-2``, ``-high-1``
   * - Probe 7 unclear errors for an empty cell list or an unknown PVT
     - ``-cells ""`` gave ``key "ctx" not known in dictionary``
     - low
     - Clear errors that list the valid cells and PVTs
     - ``cli-cells-empty-1``, ``cli-pvt-unknown-1``, ``cli-cell-unknown-1``
   * - Probe 8 mutants that survived the tests
     - ``$rise <= 0 || $fall <= 0`` as ``&&``, and a broken redirection of ``ngspice -v``, passed
       every test
     - medium
     - Cases with only one edge non-positive, and an ``ngspice -v`` that fails or prints on
       stderr alone
     - ``char-pincap-check-rise-1``, ``char-pincap-check-fall-1``, ``pool-version-fails-1``,
       ``pool-version-stderr-1``
   * - Repair 7 a spacing or a count with a leading zero read as octal
     - ``spacings {1 010}`` ran rows ``010x/1x`` at 8 pitches; ``-samples 012`` ran 10 draws and
       failed in the bootstrap naming no option
     - high
     - Every whole number of a spec or an option goes through ``shoal::spec::whole``, decimal
       digits without a leading zero, else an error naming the file and key or the option
     - ``fd-probe-3``, ``corners-settings-6``, ``cli-probe-1``, ``char-max-points-1``
   * - Repair 8 a width bias that leaves no width blamed a sample
     - A bias of minus the LEF WIDTH failed on "sample 1"
     - low
     - The nominal width must stay above 0, else an error naming the ``width_bias`` key
     - ``corners-bias-1`` (1 nm of width passes, 0 fails)
   * - Repair 9 ``-layers Metal9`` asked for a width bias
     - The corner settings were read before the stack
     - low
     - The stack is loaded first, and names the layer it lacks
     - ``cli-probe-2``
   * - Repair 10 a repeated layer failed on a rename
     - ``-layers "Metal2 Metal2"`` wrote the table whole, then failed renaming it
     - low
     - An error naming the repeated layer before any solve
     - ``cli-probe-2``
   * - Repair 11 NaN and Inf lengths reached Tcl's arithmetic
     - ``-width NaN`` gave ARITH DOMAIN, ``-width Inf`` or ``1e400`` an integer overflow
     - low
     - Each length, offset, pitch count and wall factor must be a finite number
     - ``fd-probe-1``
   * - Repair 12 errors that named no argument
     - ``-matrix maybe`` and ``shoal::fd::solve {a b c}``
     - low
     - ``-matrix`` must be a boolean, and SECTION a dict, each named in the error
     - ``fd-probe-2``
   * - Repair 13 an early stop left an empty output folder
     - Touching wires, a ``-dir`` that is a file or a locked ``-dir`` left ``-out`` behind
     - low
     - The output probe makes no folder; the writer makes it with the files
     - ``cli-probe-3``
   * - Repair 14 ``-structures ""`` ran all 16
     - An empty list given on the command line meant the default
     - low
     - An error, as for ``-layers ""``
     - ``cli-probe-2``
   * - Repair 15 a failed solve entry said the deck runs again
     - The set-aside message named a deck for a solve
     - low
     - It names the kind
     - ``pool-solve-aside-1``
   * - Repair 16 mutant: the split tolerance divided by Ctot
     - ``$split_tolerance / $ctot`` passed every test, since each split had Ctot near 1
     - medium
     - A split at Ctot 0.25 just past and just inside the tolerance
     - ``corner-scale-5``
   * - Repair 17 mutant: a ``pincap_max_ff`` of 0 accepted
     - ``<= 0`` as ``< 0`` passed every test
     - medium
     - The case at 0
     - ``char-pincap-max-1``
   * - Repair 18 mutant: the wrapper's stderr lost
     - ``2>@1`` as ``2>=@1`` in ``shoal::pool::start`` passed every test
     - medium
     - The pool keeps what the wrapper's shell says and puts it in the progress log and the
       error
     - ``pool-wrapper-said-1`` (a run folder removed before the wrapper enters it)
   * - Repair 19 ``make run`` changed committed files
     - The Liberty's run line named the commit and hashed all of lib/shoal, the char report
       lost its speed-up section, the solver report changed its run id and solve times
     - medium
     - ``bin/shoal all`` writes under ``build/`` only; ``bin/shoal release`` writes the
       committed files again; run ids hash only the inputs that shape each file and name no
       commit; times appear only with ``-bench`` or ``-times 1``
     - ``tests/generated.tcl`` in ``.ci/run`` for the files CI can afford;
       ``plan:part:generated_full`` for the rest
   * - Repair 20 ``-cells`` naming a cell twice
     - The cell was characterised and written twice
     - high
     - A cell named twice in ``-cells`` is an error naming it, before any run
     - ``char-input-1-1``
   * - Repair 21 a run that left every cell out wrote an empty library
     - A spec whose slews left every arc missing wrote a Liberty with no cell and exited 0; a cell whose every arc missed was kept with pins and no timing
     - high
     - A run that keeps no cell stops, naming each cell and its misses, and writes nothing; a cell with no arc left is left out whole and the Liberty's header names it on a ``Left out:`` line, which ``bin/shoal check`` reads
     - ``char-input-2-1`` to ``-4``, ``check-input-9`` to ``-11``
   * - Repair 22 a slew of 0, or of -10
     - A slew of 0 wrote a driver waveform row of zeros; -10 blamed the settling time
     - high
     - Every slew and load must be a positive number in decimal digits, rising strictly
     - ``char-input-3-1``, ``char-input-8-1``
   * - Repair 23 a load of -1 wrote ``index_2`` -0.001
     - A negative load reached the Liberty
     - high
     - As Repair 22
     - ``char-input-4-1``
   * - Repair 24 ``tolerance_pct`` read as text
     - ``2%`` was compared as text and the report dropped an 11.66% miss; -5 left every arc out
     - high
     - ``tolerance_pct``, ``settle_ps`` and ``settle_pct`` must be positive numbers
     - ``char-input-5-1``, ``char-input-5-2``, ``char-input-6-1``
   * - Repair 25 a Liberty lacking cells passed ``bin/shoal check``
     - ``check`` named none of the missing cells and checked the rest
     - high
     - ``check`` reads every Liberty before any run and stops naming the file and each cell of the spec it lacks, unless its header names the cell as left out
     - ``check-input-1``, ``cli-input-1``, ``check-input-9``
   * - Repair 26 a sigma of M too small to move a wire
     - ``-sigma_m 1e-12`` rounded to an offset of 0; every solve hit the M = 0 entry and k read 1 with SE 0, resolved
     - high
     - 3 sigma of M must span 10 steps of the 1e-9 um to which wire edges are rounded, so the least sigma is 3.33e-9 um; a coefficient with SE 0 is unresolved
     - ``corners-input-1`` to ``-5``, ``cli-input-5``
   * - Repair 27 ``-structures '1x/1x 1x/1x'`` counted two
     - The structure was solved and written twice
     - medium
     - A repeated structure is an error naming it
     - ``cli-input-6``
   * - Repair 28 unclear errors of the run folder
     - A ``-dir`` under a read-only folder, naming a file or under one, and a read-only build folder gave Tcl's ``can't create directory`` or ``couldn't open .../lock``; a lock that was a folder left the lock held
     - low
     - ``SHOAL POOL DIR`` names the folder and what is wrong, and flock is released when the pid can't be written
     - ``pool-lock-dir-1`` to ``-4`` (the read-only cases run as user nobody), ``cli-input-10``
   * - Repair 29 two outputs on one path
     - ``char -out`` and ``-report`` naming one file left the report in the Liberty's place; ``corners -report`` and ``-tables`` could name one file or a table
     - medium
     - Refused before any run, naming both options
     - ``char-input-7-1``, ``cli-input-9``
   * - Repair 30 a garbled ``-signoff`` report
     - Tcl's ``syntax error``, naming no file
     - low
     - ``SHOAL CHECK SIGNOFF`` names the file, and the key it lacks
     - ``check-kit-median-6``, ``-7``
   * - Repair 31 non-numeric, unsorted or repeated spec figures
     - A word as a slew, load, ``settle_pct`` or pincap slew gave Tcl's ``non-numeric string as operand``; unsorted or repeated slews named no key
     - low
     - ``shoal::spec::numbers`` reads each figure in decimal digits and names the file, key and value
     - ``char-input-9-1`` to ``-3``, ``char-input-10-1``
   * - Repair 32 a missing ``specs/waveform.spec``
     - char ran on a straight ramp without a word, then failed on a hash
     - medium
     - char and check stop naming the file and ``bin/shoal waveform``, which drives its chain with a ramp and runs without it
     - ``char-input-11-1`` to ``-5``
   * - Repair 33 spec errors that blamed the wrong key
     - An arc naming a pin the cell lacks blamed a side level; a cell without ``arcs`` gave ``key "arcs" not known``; a wrong timing sense blamed settle; a header, process or temperature that doesn't exist named no key
     - low
     - Each names the spec file, the cell or PVT, the key and the value
     - ``char-input-12-1``, ``-12-2``, ``-13-1``, ``-14-1``, ``-15-1`` to ``-15-3``
   * - Repair 34 bad Liberty values reached OpenSTA or ngspice
     - A NaN table value gave OpenSTA's ``no data arrival time`` or passed off the chain's slew; a Liberty without a timing group gave ``no rows to pick the largest error_pct`` and wrote ``checks.md``; a negative ``max_transition`` or capacitance named no file
     - high
     - ``check`` reads every table and pin value first and names the file, line, cell, pin, table or attribute and value; a PVT with no timed path stops before the report is written
     - ``check-input-3`` to ``-8``, ``cli-input-2`` to ``-4``
   * - Repair 35 ``corners -method both`` on one structure
     - ``corner::guide`` took ``min`` over the empty list of asymmetric structures
     - low
     - The pessimism table shows ``-`` where a run holds no such structure and says why
     - ``cli-input-7``
   * - Repair 36 ``sensitivity -sigmas`` named ``-sigma_m``
     - A bad ``-sigmas`` value was blamed on another option
     - low
     - The error names ``-sigmas``
     - ``corners-input-3``, ``cli-input-8``, ``cli-sensitivity-2``
   * - Repair 37 mutant: the stage deck's load check, ``||`` to ``&&``
     - A NaN or non-numeric load was never tested
     - medium
     - A case with NaN, a word, 0 and -1
     - ``pinload-deck-4``
   * - Repair 38 mutant: ``digest``, ``$st(mtime) < $hashed`` to ``<=``
     - No case had a file whose mtime fell in the second it was hashed
     - low
     - A case with the mtime set ahead of ``ctime`` and a memo hashed in that second. On Linux the mutant is equivalent, since a rewrite moves ``ctime``, which the same test reads. The matching mutant of ``ctime`` also passed every test and is not equivalent: a case with the mtime set back and a memo hashed in the second of the ``ctime``
     - ``pool-digest-memo-3``, ``pool-digest-memo-4``
   * - Repair 39 mutant: the offset's share of the spacing
     - ``* $sigma / $spacing`` as ``* $sigma * $spacing`` or ``/ $sigma / $spacing`` passed every test
     - medium
     - A hand calculation of 3 sigma of M over the spacing of Metal2 1x/4x and 2x/2x at 5 and 20 nm
     - ``corner-sensitivity-share-1``
   * - Repair 40 mutant: max_transition bound by an arc's last slew, ``== 0`` to ``!= 0``
     - No case had an arc whose index ended below the stage check's range
     - medium
     - A case with a clean arc ending at 240 ps beside one that misses
     - ``char-max-transition-arc-1``
   * - Repair 41 mutant: the unit of the ``layer`` column
     - ``-`` to ``+`` passed, since the table wrote no unit at all
     - low
     - Each table states its columns' units on a ``# Units:`` line, and a case holds them to the README's tables
     - ``corner-csv-units-1`` to ``-3``
   * - Repair 42 ngspice stopped a flip-flop probe at the end of a quiet gap
     - ``Timestep too small`` at 2.764 ns, where the set pulse's falling edge began 1210 ps,
       1512.5 steps of 0.8 ps, after the rising one ended
     - medium
     - Each quiet gap holds its level again 0.37 of a step before the next edge starts
     - ``seq-pwl-5``
   * - Repair 43 the flip-flop's constraint grid from 10 to 2510 ps
     - Setup at typ missed its bilinear value by up to 14 ps at the midpoints of the wide
       intervals, and every interval was halved at about 12 runs a point
     - high
     - The flip-flop's grids end at 250 ps, which bounds its inputs' max_transition; the range
       to 2.5 ns stands in ``signoff/pending``
     - ``plan:miss:dfrbp_range``
   * - Repair 44 hold from Q already at D's old level
     - Hold of D falling at typ, D 100 ps and CLK 10 ps, came out at -150.3 ps; signoff's arcs
       check, starting Q low, saw the flip-flop miss D's old level at -142.8 ps
     - high
     - A hold probe starts Q at the other level and passes when Q takes D's old level
     - ``seq-verdict-3``, ``seq-verdict-4``, ``seq-deck-2``; the arcs check of ``signoff run``
