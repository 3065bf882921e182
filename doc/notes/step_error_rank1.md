# Trimmed step error equals bypass (attempt 1 of 3)

In the first CI run the trim ran at every corner and in every mismatch
sample, but the trimmed step error was no better than bypass:

| Corner | Bypass | Trimmed | Limit |
|---|---|---|---|
| tt | 0.627% | 0.642% | 0.6% |
| slow | 0.964% | 0.952% | 0.6% |
| fast | 0.788% | 0.800% | 0.6% |

Per sample at tt, the error after the 16 to 63 step is -0.64, -0.58, -0.32,
-0.18 and -0.10% trimmed, against -0.63, -0.58, -0.33, -0.18 and -0.09% in
bypass. The first sample is within 0.02% of bypass and carries the largest
error, and the logic changed no output code there.

Cause: the fitted a_jm holds two parts of similar size. The current tap
carries the array's static shape (a small expansion with code), and taps 1
to 3 carry the supply droop's step response. The largest singular vector of
a_jm follows the static part, so the rank-1 factorisation keeps it and drops
most of the dynamic droop (rank-1 residue 36% at tt, 55% at fast). The fitted
h is then nearly all h_0, so the droop estimate hardly changes across a step,
and the change it does make is below a quarter LSB. The trimmed INL rose from
0.04 to 0.23 LSB at tt for the same reason, though it stays within 0.8 LSB.

Next attempt: fit g and h directly as a rank-1 least-squares problem on the
weighted capture (alternating solves from the SVD start), so that the
step-response samples, not the static plateaus alone, decide the split.
