# Whole-circuit CPU time

The whole circuit is about 780 MOSFETs, the d_cosim logic and the bench
network. At typical, one ngspice run takes about 1.9 CPU-seconds per
nanosecond of transient, so about 3.2 CPU-minutes per 100 ns. That is above
the planned 1 to 2 CPU-minutes, for two reasons:

- XSPICE devices make ngspice reduce trtol to 1. Setting xtrtol back to 7
  saved only 8%, because the steps are set by the edges and their ringing,
  not by the truncation error.
- Every LO edge rings the macro's vdd and vss against the bench ground at
  about 50 GHz through the package legs, which needs steps of a few ps for
  about 100 ps after each edge.

CPU seconds of each top run in the first CI run (8 runs at once on 8 cores):

| Run | Simulated | tt | slow | fast |
|---|---|---|---|---|
| capture | 1024 ns | 1969 | 1945 | 1944 |
| stiff reference | 236 ns | 441 | 457 | 488 |
| trimmed | 708 ns | 1557 | 1541 | 1522 |
| bench total | | 3690 | 3648 | 3656 |

A mismatch sample runs the capture and a 543 ns trimmed staircase, about
3,100 CPU-seconds. The capture and the reference run side by side, so the
top bench takes about 60 minutes of wall time at a corner. That is above the
30 minutes at which the plan shortens the capture plateaus. We have not
shortened them yet, because the step error, which the plateaus serve, is
not met.

The start-up bench takes 870 to 1010 CPU-seconds a corner and the loop bench
under a second.

The first whole CI run (`bash .ci/run` on commit 6b9a90e) took 76 minutes
on 8 cores, against the 45 minutes aimed at. The start-up benches waited for
cores until the top runs were done, which added their 15 minutes at the end.
