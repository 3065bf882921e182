# Trim review: h_0 fitted at the INL codes

The trim takes g from the past taps, refits g and h_1 to h_3 as a rank-1
model on the weighted capture, and scales g to g(63) = 1 or, where that
leaves the pins, to 1.5 of full scale. The trim as built was reviewed by a
reviewer with no part in it, who ran Python cases through it. The refit and
the fallback scale stand. The review found one fault in the design and three
gaps in the tests (rows 17 to 20 of the design review table).

## h_0 at the INL codes

h_0 was the projection of the current tap c on g in full-scale coefficient
space. That puts the part of the array's static bow that lies along g into
the static correction, and the trimmed INL came out worse than bypass.

h_0 is now the closed-form least-squares fit of the endpoint-corrected
residue n r(n) - n r(63) at the nine INL codes, where r(n) = c(n) - h_0 g(n).
To first order that residue is the trimmed endpoint error before rounding.
g and h_1 to h_3 do not change, and neither does the step error.

We trimmed the synthetic captures of the trim tests and read the INL from
the settled envelope times y/(4n) at the nine codes, with the logic's own
rounding. The static bow case carries the truncation term, the budget droop
carries it and is read over the tester window, and the first-cycle ramp is
read over the tester window. INL is in LSB, and the step error is the worst
sample in % of full scale.

| Case | INL bypass | INL, projection | INL, fit at INL codes | h_0 pin | d_ref pin | Step bypass | Step trimmed |
|---|---|---|---|---|---|---|---|
| static bow | 0.079 | 0.330 | 0.143 | 553 to -4 | 100 to 30 | 0.244 | 0.138 |
| budget droop | 0.044 | 0.446 | 0.134 | 1144 to 375 | 146 to 50 | 0.781 | 0.209 |
| first-cycle ramp | 0.044 | 0.351 | 0.148 | 1021 to 401 | 142 to 65 | 0.779 | 0.117 |

The step error is the same to the third decimal before and after. Without
the logic's rounding the fitted h_0 leaves 0.036, 0.047 and 0.043 LSB, so
most of what remains is the quarter-LSB rounding. The INL of 0.0789 LSB in
bypass on the static bow case agrees with a hand calculation.

We also trimmed the budget droop with 30 random bows, c1 uniform within
+-2e-4 per code and c2 within +-3.2e-6 per code squared (seed 1):

| h_0 | Worse than bypass | Above 0.2 LSB | Worst INL | Worst step error |
|---|---|---|---|---|
| projection | 17 | 20 | 0.454 | 0.282% |
| fit at INL codes | 7 | 0 | 0.158 | 0.272% |

The seven that stay above bypass have 0.103 LSB or less in bypass, below
the quarter-LSB rounding.

Note that the fit can ask for a larger h_0 than the projection did. With
bows twice as large, one capture in 30 (0.855 LSB in bypass, already above
the 0.8 LSB row) needed h_0 = 0.0634 of full scale, pin 2078, and the trim
refused it, where the projection had trimmed it.

## Test gaps

Each new test was run on a copy of the trim with the fault that it targets,
and then on the trim as committed, where it passes.

| Finding | Test | Fault | Result with the fault |
|---|---|---|---|
| h_0 projection | `test_trimmed_inl` (at most 0.2 LSB) | the projection | 0.330, 0.446 and 0.351 LSB |
| fallback sign | `test_fallback_scale_end_to_end` | g negated without recomputing the taps | h pins (-655, 437, 262, 131), step 0.946% against 0.542% in bypass, 0.146% when right |
| tap order | `test_fit_recovers_droop_coefficients` | free-fit columns reversed, or their sign flipped | a_jm off by more than 2% |
| tap order | `test_reversed_tap_order_trim_fails_the_check` | refit columns not taken with the free fit's | the reversed trim recovers the true order |
| d_ref raise | `test_dref_raise_reaches_step_tolerance` | STEP_TOLERANCE of 0.08 | d_ref not raised, offset stays 0.0615 quarter LSB |

The fallback case has g = (1, -0.95) of full scale, so g(63) = 0.05. The
negated g passed every test that the trim had before.

The free fit and the refit now take their delayed-code columns from one
function, so a trim with the tap order reversed there recovers the reversed
taps and fails the 2% check. The refit still settles to the same registers
whatever the free fit gives, so a fault in the free fit alone moves only the
past singular ratio, and the known-answer test of the free fit covers it.

The d_ref case is the synthetic droop with h_3 = -0.0002. Its unraised
full-code output lies 0.0615 quarter LSB from a step, and 15 raises bring it
to 0.0156.
