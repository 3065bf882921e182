# Trim normalisation at a cancelling full-code term

The trim factors the fitted a_jm into g and h and scales g to g(63) = 1.
That needs a clear full-code term. In the first tt capture the array's own
static shape and the supply droop nearly cancelled at full code, so g(63)
was close to zero. The scale then gave g1 = -3.78 and g2 = 3.57 in
full-scale units, outside the pins' range of +-2, and the full-code droop
came out negative, which the trim refused.

Fix: g(63) = 1 is kept wherever it fits the pins and gives a positive
full-code droop. Otherwise the larger g coefficient is set to 1.5 of full
scale, with the sign that makes h_0 positive. The logic uses only the
products h_m g_j, which the scale does not change. On that capture the trim
then gives g1 = -1560, g2 = 1497, h = (1148, 47, -3, 34) and d_ref = 3.

Since g is taken from the past taps, the same rule is applied to the
refitted g. The static shape no longer enters g, so g(63) = 1 overflows the
pins only where the past taps' own g(63) is near zero.

The refit and this scale were reviewed with the trim as built (design
review rows 17 to 20). The review kept both, and h_0 is now fitted at the
nine INL codes instead of projected on g (trim review note).
