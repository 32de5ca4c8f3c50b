===============================
SHOAL design review, round 2
===============================

The four cases of a second review of the plan (issue 5, "Cases from a second review of the
plan"), each judged against the SHOAL architecture. Findings of round 1 (DR-1 to DR-15) stand
in the SHOAL design review, round 1. The project's review table lists every finding and case
beside the test, run or pending row that covers it.

Scope
=====

- Read: the SHOAL architecture (all parts), the SHOAL design review, round 1, and the code
  that exists (job pool and cache, ``nldm.sp`` and ``pincap.sp``, the characteriser and the
  Liberty writer, for sg13g2_inv_1 and sg13g2_buf_8 at typ_1p20V_25C).
- Not run: no case could be simulated. The ladder deck, OpenSTA dcalc, the field solver and
  the sampler are not built. Each verdict below comes from reading the plan, and each figure
  is the case's own illustration or an arithmetic bound stated as such.
- Verdict: all four cases hold for the plan. None is built yet; each rule below goes into the
  part it concerns, and each case stands in ``signoff/pending`` until then.

Case 1: delta delay from the rail quiet delay
=============================================

:Case: OpenSTA grounds coupling caps (reduction factor 1), so the delay it reports is the
   ``rail`` delay. xtalk_estimate takes its delta from the ``held`` quiet delay, which is
   shorter because held aggressors follow the victim (about 12% apart in DR-1's case). STA
   delay plus delta is then off by the rail-held gap, optimistic for hold and pessimistic for
   setup. Neither comparison sees it: dcalc compares rail with rail, xtalk compares held
   with held.
:Concerns: SHOAL architecture, Parts, 9 STA; Parts, 10 xtalk_estimate; Parts, 5 Deck
   templates (``ladder.sp`` modes).
:Rule: delta_ps = coupled delay - ``rail`` quiet delay, in xtalk_estimate and in its ngspice
   side alike, both measured from the victim driver's input threshold to the receiver pin's
   threshold; the quiet run that sets the alignment window is the same rail run. ``held``
   stays a reported Miller figure and is no baseline. One check, on the net set, asserts
   OpenSTA delay (driver arc plus wire arc) + delta_ps = coupled ngspice delay within 5% or
   2 ps, for same and opposite direction, victim rise and fall.
:Status: not built yet. Pending: ``plan:review2:delta_base``; the rule stands in
   ``plan:part:xtalk_estimate`` and ``plan:part:sta``.

Case 2: combinations with no held-out point
===========================================

:Case: A combination is (driver, receiver, corner): 3 x 3 x 12 = 108 by the Budgets' count,
   against 24 held-out points in CI, so at least 84 have none. xtalk_estimate refuses only a
   combination whose points miss, so one with no point is offered untested, and "the gate
   holds on all that is offered" does not follow. The full run's larger list is for
   histograms and need not cover every combination.
:Concerns: SHOAL architecture, Proof, accuracy gates; Budgets, the xtalk row; Parts,
   10 xtalk_estimate.
:Rule: xtalk_estimate answers a combination only if a committed pass list names it, and
   refuses every other with an error naming the combination. The full run's held-out list
   has at least one point in each of the 108 combinations and writes the pass list, committed
   beside the driver models under ``models/xtalk/``; a combination that misses stands in
   ``signoff/pending`` by name with its measured error. CI's 24 points come from passing
   combinations, and one test asks for a combination off the list and expects the refusal.
:Status: not built yet. Pending: ``plan:review2:untested_combinations``; the rule stands in
   ``plan:part:xtalk_estimate``.

Case 3: the aggressors' own ground capacitance
==============================================

:Case: The corner table holds only the victim's Cg, Cc_left and Cc_right; the ladder, the
   aggressors' ``*D_NET`` entries and the estimator also need each aggressor's Cg, and the
   plan gives none. An outer wire has an open side, so its Cg is larger than the shielded
   victim's; with the victim's value a weakly driven aggressor switches too fast, and glitch
   and delta delay are off. The estimator and its ngspice side share the ladder values, so
   their comparison cannot see it.
:Concerns: SHOAL architecture, Parts, 2 Field solver (``-matrix``); Parts, 4 Corners; Parts,
   5 Deck templates (``ladder.sp``); Parts, 8 SPEF writer; Parts, 10 xtalk_estimate;
   Outputs (``build/corners/LAYER.csv``).
:Rule: at each corner's recorded geometry (nominal for typ) a ``-matrix`` solve gives the
   left and right wires' own Cg and the left-right coupling, recorded with the corner beside
   the victim's split. ``ladder.sp`` gives each aggressor line its own Cg; the aggressor nets'
   ``*D_NET`` entries carry it; xtalk_estimate reads it from the corner table and its ngspice
   side from its own fresh ``-matrix`` solve. Cg of any wire is never scaled; kM and km
   scale the victim's couplings only. Checks: on Metal2 1x/1x each outer wire's Cg exceeds
   the victim's; the element-by-element SPEF test covers the aggressors' ground caps.
:Status: not built yet. Pending: ``plan:review2:aggressor_cg``; the rule stands in
   ``plan:part:fd``, ``plan:part:corners``, ``plan:part:ladder``, ``plan:part:spef`` and
   ``plan:part:xtalk_estimate``.

Case 4: permittivity in the field-solve cache key
=================================================

:Case: Sample solves are cached by geometry, grid options and the solver build's hash; ER
   comes from the kit's ITF at run time and is in none of them. After a kit update that
   changes only an ER, every solve hits the cache and the corners keep the old values, while
   the report carries the new run id. CI starts from an empty cache and never sees it; the
   ngspice cache, which hashes every file it loads, has no such gap.
:Concerns: SHOAL architecture, Parts, 3 Sampler; Parts, 6 Job pool and cache.
:Rule: the key of a solve is SHA-256 of the solver's complete input as handed to
   ``shoal::fd::solve``: every conductor rectangle, every dielectric layer's bottom, top and
   ER, the ground plane, the walls, the grid options and the solver build's hash. One test
   changes one dielectric's ER alone and asserts that the key changes.
:Status: not built yet. Pending: ``plan:review2:fd_key_er``; the rule stands in
   ``plan:part:sampler``.

Judged wrong
============

None. Three details of the cases are off, and none changes a verdict:

- Case 2 takes 12 RC corners from the Budgets row, while Outputs names four corners
  (typ_25c, cmax_125c, cmin_m40c, cmax_150c); its example corner, cmin_150c, is not among
  them. With four corners there are 36 combinations, and 24 points still leave at least 12
  without one. The plan should settle its corner list.
- Case 3 says STA of the aggressor nets is optimistic. The STA part times the victims only,
  so within the plan the aggressors' ground caps are wrong in the SPEF output, not in a
  check; the case stands on the ladder and the estimator.
- Case 4's "up to 5%" is the bound for a field entirely in oxide: 3.9 / 4.1 = 0.951, old
  values 5.1% high (the kit's typical ITF gives ox2 ER 4.1, read). A change of ox2 alone
  moves Metal2 capacitance less, since Cg to the layer below passes through ox1.
