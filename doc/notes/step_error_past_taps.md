# Trimmed step error equals bypass (attempt 2 of 3)

The first trim factored the whole 2 x 4 block a_jm by its largest singular
vector. The current tap also holds the array's own static shape, which no
capture can tell apart from h_0 g, so the factorisation followed the static
shape and dropped the dynamic droop (see the note on attempt 1).

## Change

- g is taken from the past taps a_j1 to a_j3 alone, as their largest left
  singular vector in full-scale units. h_0 is the projection of the current
  tap on g, and the rest of the current tap is written to trim.json as
  `current_tap_residue` (full-scale units, j = 1, 2). The past block's ratio of
  second to first singular value is written as `past_singular_ratio`.
- g and h_1 to h_3 are then refitted on the weighted capture with the past
  taps held to rank 1, alternately with one of them held, and with the gain,
  the current tap and the b terms free in every solve. The singular vector is
  the starting point. The refit stops after 50 passes and refuses a capture
  whose g still moves by more than 1e-9 of full scale.
- The normalisation, d_ref and the refusals are unchanged.

The refit was added because the singular vector alone is not enough once the
droop has a tail past the fourth tap. The tail leaks into the past block
unevenly between the two orders, because the x and x^2 columns are nearly
collinear over codes 0 to 63. On the budget droop below, the past block's
singular value ratio was 0.31 and the singular vector gave g1 and g2 10% and
58% off. The logic then left sample 2 uncorrected, and the predicted step
error was 0.38%, only 2.1 times below bypass.

## Synthetic figures

Every case is a JSON file in tests/cases/ with known coefficients, run on the
capture plan with seed 1. Step errors are predicted by
`trim.predicted_step_error` (bypass envelope over whole samples times
y/(4 code), against a stiff-rail synthetic reference) and are in percent of
full scale.

| Case | Test | Figure |
|---|---|---|
| 4-tap droop, no bow | `test_recovers_synthetic_droop` | g and h exact to 1e-12, past ratio 2e-13 |
| 4-tap droop with a bow c1 x + c2 x^2 (2e-4, -3.2e-6) in the current tap and a transition of 4.3% at a 47-code step | `test_static_bow_and_transition_leave_g_and_past_taps` | g and h_1 to h_3 exact to 1e-11, h_0 = 0.01689 (0.00580 of droop and 0.01109 of bow projected on g), residue (0.00373, -0.01492) |
| same, whole-block factorisation of attempt 1 | one-off run of the same case | g1 +267%, g2 -1070%, h_1 to h_3 -84% |
| budget droop to 4 taps with the rail ramping over the first LO cycle, read over the last seven | `test_first_cycle_ramp` | g and h_1 to h_3 exact to 1e-12, sample 0 over-corrected by 0.086% on whole samples (hand value 0.085%) |
| budget droop with a tail, bow, transition and first-cycle ramp | `test_budget_step_error` | trimmed 0.209% (-0.018, 0.129, 0.021, -0.209, -0.116% in samples 0 to 4), bypass 0.781%, cut 3.7 |
| same, uniform weights | `test_weighted_fit_beats_uniform_on_tail` | 0.270% |
| same, singular vector without the refit | one-off run of the same case | 0.379% |

The budget droop is 5.66 mA between codes 16 and 63 (current 0.156 n -
4.5e-4 n^2 mA) on a rail whose step response is 4.33, 3.72, 2.76, 2.24 and
1.95 ohm, then halving its distance to 1.6 ohm each sample, on 1.8 V. Its
trimmed worst is sample 3, which the fourth tap cannot reach once the
settled droop is matched. With a tail past four taps g is no longer
identifiable between the orders (the refit gave g1 -18% and g2 -98% there),
and the step error is what the refit minimises in effect.

## Limits seen

- With the tail decaying by 0.55 a sample instead (the ratio of samples 2 to
  4 of the budget), one-off runs of the same case gave 0.263% against 0.773%
  with capture seed 1, a cut of 2.9, and 0.205% with seeds 2 to 5. At seed 1
  one sample's quarter-LSB rounding adds to the residue of the fourth sample.
- The weights decide little. Over capture seeds 1 to 5 without noise the
  refit gave 0.209% in each, and uniform weights 0.209 to 0.270%. Over seeds
  1 to 20 with envelope noise of 1e-4 of full scale, the mean was 0.209,
  0.212 and 0.233% at weights of 0.1, 0.3 and 1 for the other samples (one-off
  runs).
- The prediction leaves out the change of supply current that the trim
  makes. Against a synthetic trimmed run with the applied levels it was
  within 2e-4 of full scale (`test_prediction_matches_trimmed_run`).

The transistor step error with this trim is still to be measured at every
corner.

## On transistors

`make top` at tt on the schematic array (2026-12-20, before the array was
drawn) gave the registers g1 909, g2 133, h (684, -75, -120, -111) and
d_ref 95, with a past-tap singular value ratio of 0.37. The past taps are
negative because the droop is largest in the first sample after a step and
settles lower. The step error per sample after the 16 to 63 step, in % of
full scale:

| Sample | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| Bypass | -0.679 | -0.615 | -0.333 | -0.182 | -0.100 | -0.054 | -0.031 |
| Trimmed | 0.055 | -0.195 | 0.067 | -0.154 | -0.096 | -0.052 | -0.028 |

The worst is 0.195% trimmed against 0.679% in bypass, a cut of 3.5. From
the fifth sample on the trimmed error follows bypass, because that part of
the regulator's tail lies past the fourth tap. INL was 0.146 LSB trimmed and
0.143 LSB in bypass, and Pout 6.41 dBm trimmed (6.52 dBm in bypass).

At slow and fast, on the extracted array (`signoff sim signoff/hulda.toml
top --corner slow,fast`, commit d765b62), the step error was 0.148% at slow
against 1.155% in bypass (cut 7.8) and 0.220% at fast against 0.784% (cut
3.6). At fast the fallback scale was taken (g1 1560, g2 -253, h (21, -242,
-127, -88)), and the trimmed INL rose to 0.39 LSB from 0.14 LSB in bypass,
because h_0 g carries the array's static shape there. Both are within their
limits, so the step error is met at every corner with this trim, and the
refit and the fallback wait for their design review.

## In CI

The CI run of commit a850bf7 (extracted array, resized receiver) gave, per
sample after the step in % of full scale:

| Corner | Run | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|
| tt | bypass | -0.633 | -0.637 | -0.352 | -0.195 | -0.107 | -0.059 |
| tt | trimmed | 0.122 | -0.200 | 0.063 | -0.166 | -0.103 | -0.056 |
| slow | bypass | -0.910 | -0.590 | -0.322 | -0.176 | -0.097 | -0.053 |
| slow | trimmed | -0.142 | -0.150 | 0.093 | -0.141 | -0.088 | -0.048 |
| fast | bypass | -0.898 | -0.673 | -0.374 | -0.209 | -0.118 | -0.067 |
| fast | trimmed | -0.147 | -0.240 | 0.048 | -0.185 | -0.109 | -0.059 |

The worst is 0.200, 0.150 and 0.240% at tt, slow and fast against 0.6%,
with cuts of 3.2, 6.1 and 3.7. The step error is met at every corner.
