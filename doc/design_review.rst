Design review
=============

The plan was reviewed against the requirements alone, by reviewers who had no
part in it, the first circuit was reviewed as built (rows 8 to 16), and so
were the trim (rows 17 to 20) and the logic's registered products (rows 21
to 24). Each
finding below has a failing case that was worked through the plan or the
circuit, and the fix that the design now carries. The last column names what
covers the fix in this project. Where that is a figure not yet met, the row
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The fit with j = 0 has a_0m columns equal to G's column x[k]. The
       13-column matrix of the planned capture has rank 9, and a
       minimum-norm solve gives G = 0.20, taps of a boxcar, d_ref = -3.96
       and a trimmed step error of 1.26% against 0.87% in bypass.
     - serious
     - The fit has G, j = 1, 2 and the two linear-memory terms only, the
       polynomial has no constant term, and the trim refuses regressors that
       are not of full rank.
     - ``tests/test_trim.py``: ``test_recovers_synthetic_droop``,
       ``test_reversed_taps_fail_the_check``, ``test_rank_deficient_reason``,
       ``test_bad_capture_refused``.
   * - 2
     - Stage 2 held a 12 x 12 product, a four-way sum, a divide or a second
       product, rounding, clamp and decode. At ss_100C_1v60 with 5% derate a
       stage has 7.7 ns, and this path needs 18 to 23 ns.
     - serious
     - Static products A_m = h_m g1 and B_m = h_m g2, cut to a resolution of
       2^-16 in d. The three past taps are summed a cycle ahead. The current
       tap and the past sum form one sum. The scale is the first-order
       form. Tables of h_m g(n) filled after reset were not taken, because
       the fill would add 560 ns to every trimmed run.
     - ``make timing`` (slack in the timing note). The routed flow rows are
       pending.
   * - 3
     - Enables that change while the LO is high cut the first pulse of the
       changed cells. The error cancels in the step error but not in the
       bypass capture that the trim fits, and at c = 0.063 the trimmed step
       error reaches 3.9 to 5.8%.
     - serious
     - The fit carries b_1 (x[k] - x[k-1]) and b_2 (x[k+1] - x[k]), which
       the logic does not apply. Envelope windows start at the measured
       enable edges plus the measured output network delay. The clk_code
       phase is set at typical against the LO at the NAND inputs, and the
       top bench prints the enable-to-LO phase at each corner. Retiming the
       enables inside the cell is not taken, because a flip-flop at
       ss_100C_1v60 takes 0.59 ns, more than the 0.546 ns half period, and
       a latch in the cell would change the cell.
     - ``tests/test_trim.py``: ``test_truncation_terms_leave_droop_in_place``.
       The top bench's ``enable_phase_deg`` and ``step_pct`` at each corner.
   * - 4
     - e[k] = A[k]/A_63 - R[k]/R_63 carried the quarter-LSB rounding of the
       sample and of the settled full-code normaliser, up to 0.40% of full
       scale. A worked case reaches -0.67%.
     - serious
     - d_ref is raised by at most 16 steps of 2^-12 so that the settled
       full-code output lies within 0.04 quarter LSB of a step. The fit
       weights the settled plateau samples and the first three samples
       after each burst edge. Normalising by an unrounded full scale was
       not taken, because it would hide a real output error.
     - ``tests/test_trim.py``: ``test_settled_full_code_on_quarter_step``,
       ``test_dref_covers_largest_droop``. The ``step_error`` row.
   * - 5
     - The vdd and vss package legs each carry 1 nH and 0.3 ohm, so the
       step sees 5.6 ohm, not 5.3 ohm. 300 pF of MOS decoupling needs about
       58,000 um2 after contacts and taps, not 36,000 um2.
     - moderate
     - The bench supply carries both legs, and the decoupling is sized from
       the gate capacitance of a unit with its contacts and taps.
     - ``bench_supply`` in ``tb/bench_parts.spice``, used by the top
       bench's capture and trimmed runs and by the start-up bench. The
       loop bench, the array-only benches and the stiff reference run use
       an ideal rail on purpose. The decoupling's AC run is in the
       crossed-corner configuration.
   * - 6
     - The capture, trimmed run, reference and start-ups simulate about
       1.7 us, not 1.3 us, so a top run takes 17 to 34 CPU-minutes at the
       planned rate. The mismatch row was read as running at every corner.
     - moderate
     - A mismatch sample runs the capture, the trim and the nine-code
       staircase only. The rate is measured, and a run over 30 minutes
       shortens the capture plateaus before any row is dropped.
     - The top bench's ``wall_s_*`` and ``cpu_s_total`` figures and the CPU
       note in ``doc/notes/``.
   * - 7
     - Plateaus of four samples leave 11% of the 16 ns regulator tail in
       the fit, and over ten capture seeds the trimmed step error is 0.20 to
       0.67%.
     - moderate
     - Plateaus of six samples with the last two read, and the weighting of
       finding 4.
     - ``tests/test_trim.py``: ``test_plan_layout``. The ``step_error`` row.
   * - 8
     - After a 47-code step the load envelope takes about 0.6 ns to settle,
       so a whole-sample window loses about 4% of full scale in the first
       sample, seven times the droop. b_1 took the droop's first-sample
       dynamics with it, the SVD of the whole a_jm followed the array's
       static shape in the current tap, and the trimmed step error equalled
       bypass (0.642, 0.952 and 0.800% at tt, slow and fast).
     - serious
     - The capture is read over the last seven LO cycles of each sample. g
       is the largest singular vector of the past taps, refitted on the
       weighted capture. h_0 was the projection of the current tap on g,
       and is now fitted at the INL codes (row 17).
     - ``tests/test_trim.py``:
       ``test_static_bow_and_transition_leave_g_and_past_taps``,
       ``test_budget_step_error``. ``tests/test_top.py``:
       ``test_tester_window_leaves_out_the_first_cycle``. The
       ``step_error`` row.
   * - 9
     - The first LO cycle after an up-step is still at the old rail, so
       seven cycles see about 16% more first-sample droop than the whole
       sample, and the trim over-corrects sample 0.
     - minor
     - Carried in the budget.
     - ``tests/test_trim.py``: ``test_first_cycle_ramp`` (0.086% on a
       synthetic ramp). The ``step_error`` row.
   * - 10
     - The macro's vss reached ground only through 1 nH, so every LO edge
       rang at 17 to 53 GHz, and with XSPICE forcing trtol to 1 a top run
       took 86.5 CPU-s for a short deck and CI took 76 minutes.
     - serious
     - A substrate branch of 5 pF and 10 ohm from vss to ground in the
       bench supply, and xtrtol=7 in the top deck.
     - The CPU note in ``doc/notes/`` (a short run before and after) and
       the CI time of each landing.
   * - 11
     - The LO started at 849 ns with the rail at 85%, so the start-up
       figure was the wait for the next LO edge, and a receiver that
       cannot self-bias would still pass on the 0.8 V LO.
     - moderate
     - A 10 ns rail ramp with the LO running, then the LO stopped and
       restarted on the settled rail, at the smallest LO swing that the
       datasheet states.
     - The ``lorx_startup`` row at every corner, and ``tests/test_lorx.py``.
   * - 12
     - At ss, 1.7 V and -40 C each receiver inverter drew 2.3 uA, and at a
       0.4 V LO the output duty was 41.5%. It passed only on the 0.8 V LO.
     - moderate
     - The receiver is sized for that corner, its phase margin re-checked,
       and the smallest LO swing stated and benched.
     - ``lorx_startup`` and ``lorx_loop`` at every corner and in the
       crossed-corner configuration.
   * - 13
     - The decoupling's ESR in the AC run was the 0.05 ohm strap, because
       the quasi-static MOS model shows no channel resistance, and a comment
       claimed that long fingers lowered it.
     - moderate
     - Fingers of 5 x 1.5 um. The channel's share of the ESR (0.019 ohm at
       tt) comes from a DC run of one finger, spread as R/12.
     - The comment in ``spice/decap_grid.spice`` and the decap figures of
       the crossed-corner configuration.
   * - 14
     - The top bench's enable delay, network delay, enable phase, windows
       and step search had no tests, and shifting the windows by a code
       period or taking the phase from falling edges passed every test.
     - moderate
     - Tests with known answers for each, both orders where a worst is
       picked. Writing them found that the network delay's low level held
       part of the step (the note on the network delay).
     - ``tests/test_top.py``, ``tests/test_measure.py``,
       ``tests/test_lorx.py``, ``tests/test_trim.py``.
   * - 15
     - With an empty HOME, ``make test`` stopped at once, since only
       ``.ci/run`` installed pytest, and ``.ci/run`` checked for ``sta``
       while ``make timing`` runs ``openroad``.
     - moderate
     - The Makefile installs the Python packages that the project imports,
       and ``.ci/run`` checks the tools that it runs.
     - A clean clone with an empty HOME.
   * - 16
     - The plate driver's last stage measured 480 ohm in the linear region
       but 1.62 kohm (nfet) and 1.01 kohm (pfet) at 0.75 vdd over Idsat, so
       the edges differed 1.6 to 1.
     - low
     - The nfet is 2.7 um, 1.06 kohm against the pfet's 1.11 kohm in the
       same DC run.
     - The ``inl`` and ``pout`` rows.
   * - 17
     - Review of the trim as built, by a reviewer with no part in it. h_0
       was the projection of the current tap on g in full-scale coefficient
       space, so the static bow's share along g entered the static
       correction. The trimmed synthetic INL was 0.330 LSB on the static bow
       case against 0.079 in bypass, and 0.446 on the budget droop against
       0.044.
     - moderate
     - h_0 is the least-squares fit of n r(n) - n r(63) at the nine INL
       codes, with r(n) = c(n) - h_0 g(n). The INL is then 0.143 and 0.134
       LSB, and the step error is unchanged (0.138 and 0.209%).
     - ``tests/test_trim.py``: ``test_trimmed_inl``,
       ``test_settled_inl_known_answer``. The ``inl`` row.
   * - 18
     - Review of the trim as built, by a reviewer with no part in it. The
       fallback scale had no end-to-end test. With g = (1, -0.95) of full
       scale, negating g without recomputing the taps gave h pins of
       (-655, 437, 262, 131) and a step error of 0.946% against 0.542% in
       bypass, and passed every test.
     - moderate
     - None to the design. A synthetic capture that takes the fallback
       scale, with h_m g_j within 2% and the step error at most a third
       of bypass (0.146%).
     - ``tests/test_trim.py``: ``test_fallback_scale_end_to_end``.
   * - 19
     - Review of the trim as built, by a reviewer with no part in it. The
       reversed-tap test compared results with reversed truth only. A
       reversed tap order or a sign error in the free fit's columns left
       every register the same, because the refit settles from any start.
     - low
     - The free fit and the refit take their delayed-code columns from one
       function. A known-answer test of the free fit, and a trim with that
       order reversed, which must fail the 2% check.
     - ``tests/test_trim.py``: ``test_fit_recovers_droop_coefficients``,
       ``test_reversed_tap_order_trim_fails_the_check``.
   * - 20
     - Review of the trim as built, by a reviewer with no part in it. The
       0.04 quarter-LSB tolerance of the d_ref raise was not pinned, and a
       tolerance of 0.08 passed every test.
     - low
     - None to the design. A capture whose unraised full-code output lies
       0.0615 quarter LSB from a step, raised to 0.0156.
     - ``tests/test_trim.py``: ``test_dref_raise_reaches_step_tolerance``.
   * - 21
     - Review of the logic's registered products, by a reviewer with no part
       in them. The trim products are formed after reset release and held
       in registers, so a pin written with rst_n high never reaches the
       tables. Written after edge 10 with rst_n high, trimmed pins left 9
       of 20 outputs different from the model (code 16 gave y = 64 where
       the model gives 62). The architecture calls the pins static and
       says the products settle after a pin change.
     - moderate
     - The contract is stated in the datasheet's Pins section: the register
       pins change only while rst_n is asserted, and code stays 0 for 8
       clk_code edges after release (6 are needed). Continuous reloading
       was not taken, because the RTL was held fixed while its routed flow
       was being closed.
     - The logic bench's vector writer checks the contract
       (``contract_errors``), and ``tests/test_logic_bench.py``:
       ``test_tables_ready_from_the_seventh_edge``.
   * - 22
     - Review of the logic's registered products. The reset test ran the
       clock during reset, where the registers without reset are already
       known at release. Tables loading a cycle early passed it, but gave
       15 unknown outputs with no clk_code edge in reset, as the top bench
       releases rst_n.
     - minor
     - The reset test also runs with no edge in reset.
     - The ``logic_reset`` row. ``tests/test_logic_bench.py``:
       ``test_reset_without_edges_finds_an_early_load``.
   * - 23
     - Review of the logic's registered products. The code pins now feed
       the current tap's lookup and tree ahead of the code register, so
       their arrival time is part of the first stage, and it was stated
       only in the flow's constraints (2.2 ns after clk_code).
     - minor
     - The datasheet states that code must change at most 2.2 ns after
       the rising edge of clk_code.
     - The ``flow_slack_slow`` row, with the constraints unchanged.
   * - 24
     - Review of the logic's registered products. The top bench's stiff
       reference plays code 16 from the first edge after release, which
       the contract's wording forbids. Its outputs are right, because
       bypass does not read the products.
     - low
     - The contract exempts bypass, in the logic bench and the datasheet.
     - The ``step_error`` row's reference run.
   * - 25
     - The INL staircase levels were shortened from six samples to four to
       cut whole-circuit CPU time (the burst plateaus of finding 7 stay at
       six). Review by a reviewer with no part in the change: the logic's
       four taps see the new code only from the fourth sample of a level,
       so the two samples read include one that is not settled. On the
       first-cycle-ramp case, seed 1, code 8 gave y = 32 on the third
       sample and 31 on the fourth, and the staircase read 0.045 LSB
       against a settled INL of 0.148 LSB.
     - moderate
     - Staircase levels of five samples (taps plus the two samples read,
       less one), and three leading samples of code 0, so that the logic
       still sees code 0 for 8 edges after release. The capture goes from
       110 to 96 samples and the trimmed run from 80 to 66. On the budget
       droop case with envelope noise of 1e-4 of full scale, the predicted
       step error over capture seeds 1 to 20 was a mean of 0.212% and a
       worst of 0.270% with six-sample levels, and 0.209% and 0.209% with
       five (a synthetic study with the test suite's envelope).
     - ``tests/test_trim.py``: ``test_staircase_reads_settled_logic``,
       ``test_staircase_inl_reads_settled_inl``. ``tests/test_top.py``:
       ``test_runs_hold_code_0_while_the_logic_settles``. The ``inl`` and
       ``inl_mismatch`` rows.

