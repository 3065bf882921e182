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

This changes the trim that the architecture describes, so it stands in the
pending list until it has had the same review as the plan.
