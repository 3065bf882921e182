# Logic bench coverage

The logic bench runs the RTL against the bit-exact model in Icarus over
16438 cycles: 29 register sets with seeded random code streams (random pins,
two trimmed sets, zero pins, every pin at its limits, bypass with and
without extreme pins, and 58 resets in the middle of a stream), then 227
short segments that place the scale one step either side of the full-scale
and zero clamps. A separate reset test starts with every register and input
unknown and checks the outputs from the reset onwards for three register
sets, once with 16 clk_code edges in reset and once with none, as the
whole-circuit bench releases rst_n. The second kind found unknown outputs
from tables that load a cycle early, which the first kind misses (design
review row 22). Under `signoff sim` at tt it printed `mismatches = 0` and
`unknown_outputs = 0` in 22.5 s.

The planted fault turns the full-scale clamp compare from >= into >. It gave
66 mismatches, each one quarter LSB above 4 code. The same patched RTL gave
no mismatch on the 9628 cycles of the random and limit streams alone, so
the clamp segments are the part of the vectors that catches a clamp off by
one. Random codes with random pins almost never land on the exact scale at
which the clamp turns on.
