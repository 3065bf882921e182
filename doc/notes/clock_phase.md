# clk_code phase for the resized receiver

The clk_code phase was set once at typical for the first receiver, so that
the enables changed at 270 deg of the LO cycle at the NAND inputs (0 deg at
the LO's rising edge there), the middle of the LO-low half. The resized
receiver delays the LO less, and the CI run of commit a850bf7 read 293 deg
at tt, 261 deg at slow and 308 deg at fast.

We moved the clk_code edge 70 ps earlier, from 0.574 to 0.504 ns after an
LO rising edge at lo_in, which is 23 deg of the 1.093 ns LO period. A short
whole-circuit run at tt (code 0, a 16 to 63 step, 12 samples at 63, logic
in bypass) then read 270.7 deg with a 20 ps largest step and 271.7 deg with
30 ps. The same run read 266.1 deg with 10 ps, because the phase is taken
from interpolated crossings of the leaf waveform, so the figure carries a
few degrees of time-step error. The other corners keep the tt setting, and
the top bench prints the phase that results at each of them.
