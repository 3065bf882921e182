Design review
=============

The plan was reviewed against the requirements alone, by reviewers who had no
part in it, the first circuit was reviewed as built (rows 8 to 16), and so
were the trim (rows 17 to 20) and the logic's registered products (rows 21
to 24). Rows 26 to 34 take the findings of the review of the drawn array,
the logic and the release documents that concern the logic, its flow and
CI (findings 17 to 20, 27, 28, 31, 33 and 34 there), rows 35 to 39 the
review of the table-free logic as built, and row 40 the release documents'
account of the logic's delay. Each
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
     - Superseded by row 28: the table-free logic refreshes its
       coefficients from the pins at any time, and the contract is gone.
   * - 22
     - Review of the logic's registered products. The reset test ran the
       clock during reset, where the registers without reset are already
       known at release. Tables loading a cycle early passed it, but gave
       15 unknown outputs with no clk_code edge in reset, as the top bench
       releases rst_n.
     - minor
     - The reset test also runs with no edge in reset.
     - The ``logic_reset`` row, which still runs both kinds of reset.
       ``tests/test_logic_bench.py``:
       ``test_check_bench_finds_a_missing_synchroniser``.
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
       The table-free logic has no such contract, and bypass runs open
       with three codes of 0 for its synchroniser.
     - The ``step_error`` row's reference run.
       ``tests/test_top.py``:
       ``test_runs_hold_code_0_while_the_logic_settles``.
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
   * - 26
     - Finding 17: flow/report.tcl ran extract_parasitics but never wrote
       and read back the SPEF, so the timer kept its estimates. The capped
       route (6,841 violations) and the full route printed the same four
       slack figures to the digit.
     - serious
     - The report writes the SPEF of the extraction and reads it back into
       each corner, prints the annotation report, and fails on a driver
       with a net that is not annotated, on a slack that is not finite or
       not below the period, and counts slew, capacitance and fanout
       violators with the routing violations.
     - ``tests/test_flow.py``. The ``flow_violations``,
       ``flow_slack_slow`` and ``flow_slack_fast`` rows.
   * - 27
     - Finding 18: the logic held 1,466 flip-flops, about 1,300 of them in
       per-tap tables, and about 15,000 routed cells, and the detailed
       router needed about 39 minutes on 4 cores.
     - serious
     - Eight coefficient registers and Booth rows of every tap each cycle,
       with no per-tap tables: 445 flip-flops and 14,063 cells by
       ``make timing`` with the flow's area script. The cells miss the aim
       of 8,000, because the mappings with fewer cells miss the cold
       corner (table-free logic note).
     - ``make timing``. ``logic:cells`` in ``signoff/pending``.
   * - 28
     - Finding 19: a trim written 10 edges after release, with rst_n high,
       was never applied, and 256 of 298 samples differed from the trimmed
       model.
     - serious
     - A free-running refresh writes one tap's A and B every second edge
       from the pins, so a pin change is on every enable from the
       fourteenth edge after it. The logic bench writes trims after
       release while codes stream, retrims at each of the eight refresh
       phases, toggles bypass and redraws the pins at random edges.
     - The ``logic_bench`` row. ``tests/test_logic_bench.py``:
       ``test_late_trim_needs_the_free_running_refresh``.
       ``tests/test_predistorter.py``:
       ``test_pin_change_reaches_every_tap``.
   * - 29
     - Finding 20: the supply-power row reads the vdd source only, and the
       routed logic drew about 13 mW on vccd, which no row counted.
     - serious
     - The flow bench simulates the routed netlist in Icarus with a
       fixed-seed trimmed code stream and reports its vccd power at tt on
       the SPEF. A row of the project's own holds it at 10 mW. The refresh
       is paced to every second edge, which halves its multipliers'
       activity.
     - The ``logic_power`` row.
   * - 30
     - Finding 27: CI took 58 minutes and 286 CPU-minutes on 8 cores with
       a load near 30.
     - minor
     - The model bench holds one ngspice process a token. Runs of a chain
       side by side were tried and not taken: they shorten a chain by 30%
       but raise the whole-circuit work by 15%, which binds CI on eight
       cores (CPU note).
     - The CI time recorded at each landing.
   * - 31
     - Finding 28: the locked slow corner runs the logic at -40 C and 1.6 V,
       where the cells are 10 to 35% slower than at 100 C, but the flow
       repaired and timed setup at ss_100C_1v60 only.
     - serious
     - The flow repairs and times setup at ss_100C_1v60 and ss_n40C_1v60
       and hold at ff_n40C_1v95 and ff_100C_1v95, and ``make timing``
       times both slow corners.
     - The ``flow_slack_cold`` and ``flow_slack_hot`` rows.
   * - 32
     - Finding 31: coefficients with a refresh pointer that has no reset
       start unknown in Icarus, and so would every enable.
     - serious
     - rst_n clears the pointer, the coefficients, the code history and
       the outputs through a synchroniser. The operands have no reset and
       load at every edge in reset, which the synchroniser's two edges
       guarantee before the first write.
     - The ``logic_reset`` row, with and without edges in reset and with a
       trim written after release.
   * - 33
     - Finding 33: the top bench accepted the first enable edge only within
       a quarter code period (2.186 ns); trim pins were untimed; the
       refresh's power was estimated at 8.4 to 11.9 mW; the scale's range
       did not fit a 6 x 10 product; a pin change needs nine edges, not
       eight.
     - moderate
     - The guard is 3.5 ns, the window that the flow row holds. The pins
       are timed as the code. The refresh is paced. Every sum holds its
       full range (1 - dref plus the past taps between 0.018 and 1.74, y
       between -56.4 and 498.6 quarter LSB), so nothing saturates. The
       pacing makes the pin-change latency fourteen edges, stated in the
       datasheet.
     - ``tests/test_top.py``: ``test_enable_delay_accepts_a_slow_corner_edge``.
       ``tests/test_predistorter.py``:
       ``test_full_range_pins_stay_in_range``. The limit cases of the logic
       bench.
   * - 34
     - Finding 34: a table-free logic with the scale formed in stage 1 and
       then multiplied by the code missed ss_n40C_1v60 by 0.96 ns before
       layout.
     - serious
     - y = 4 n S + 256 A_0 n^2 + 4 B_0 n^3 in one tree, with S formed a
       cycle ahead. Before layout this met both slow corners only with the
       flow's area script (+1.603 and +0.911 ns); the cycle that forms S
       holds a tree and a 29-bit adder and binds.
     - ``make timing``. The ``flow_slack_slow`` and ``flow_slack_cold``
       rows.
   * - 35
     - Review of the table-free logic as built, by a reviewer with no part
       in it. A pin change sampled at edge e reached every enable only from
       edge e + 14, and the datasheet said within 14 edges counting e.
     - moderate
     - The datasheet and the model state e + 14.
     - ``tests/test_predistorter.py``: ``test_pin_change_reaches_every_tap``.
   * - 36
     - Same review. Comments gave y a range of -64 to 523 quarter LSB,
       which the 10-bit rounded level could not hold. The bound over every
       reachable state is -56.4 to 498.6.
     - minor
     - Comments and the logic note state the computed range.
     - None beyond the range check of row 37.
   * - 37
     - Same review. The cycle model checked the scale's range on every edge
       but not the level sum's. With the level width set to 20 bits in a
       copy, run() returned 252 where output_code raised.
     - minor
     - The cycle model checks the level sum's 30 bits on every edge.
     - ``tests/test_predistorter.py``: ``test_full_range_pins_stay_in_range``.
   * - 38
     - Same review. The one-sweep mutant of the late-trim test matched no
       text in the RTL, so its pointer stayed unknown and the test passed
       on a frozen pointer.
     - minor
     - Every edit of the mutant must match exactly once, and it now stops
       after one sweep.
     - ``tests/test_logic_bench.py``:
       ``test_late_trim_needs_the_free_running_refresh``.
   * - 39
     - Same review. The datasheet said the refresh writes the last
       coefficient at the eleventh edge after rst_n rises (it is the
       twelfth) and that the first two codes taken play 4 code (only the
       first does, since A_0 is written before the second reaches stage 1).
     - minor
     - The datasheet's reset paragraph is corrected.
     - ``tests/test_predistorter.py``:
       ``test_coefficients_read_zero_until_refreshed``.
   * - 40
     - The step-error rows did not say that their runs leave the routed
       logic delay out, and the trim's windows had no stated start, which
       moves 1.4 ns from tt to slow.
     - moderate
     - Both documents state them.
     - None, documents only.
