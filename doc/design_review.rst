Design review
=============

The plan was reviewed against the requirements alone, by reviewers who had no
part in it. Each finding below has a failing case that was worked through the
plan, and the fix that the design now carries. The last column names what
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
     - ``tb/bench_parts.spice`` in every supplied bench. The decoupling's AC
       run for the model is pending with the model.
   * - 6
     - The capture, trimmed run, reference and start-ups simulate about
       1.7 us, not 1.3 us, so a top run takes 17 to 34 CPU-minutes at the
       planned rate. The mismatch row was read as running at every corner.
     - moderate
     - A mismatch sample runs the capture, the trim and the nine-code
       staircase only. The rate is measured, and a run over 30 minutes
       shortens the capture plateaus before any row is dropped.
     - The top bench's ``cpu_s_*`` figures and the CPU note in
       ``doc/notes/``.
   * - 7
     - Plateaus of four samples leave 11% of the 16 ns regulator tail in
       the fit, and over ten capture seeds the trimmed step error is 0.20 to
       0.67%.
     - moderate
     - Plateaus of six samples with the last two read, and the weighting of
       finding 4.
     - ``tests/test_trim.py``: ``test_plan_layout``. The ``step_error`` row.
