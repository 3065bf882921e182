# Network delay read from a contaminated low level

The top bench places each sample's envelope window at the enable edge plus
the output network's delay, which it measures once a run at the first code
step. The delay is the difference between the 50% points of the rf_out and
load envelopes, each read over one LO cycle sliding in 64ths of a cycle.

The first version took the low level from the first eight windows, which
started one LO cycle before the edge. All but the first of them already
held part of the step, so the low level and the 50% threshold rose with
the step, and by a different amount on rf_out than on the slower load. On a
synthetic record whose load is the rf node delayed as a whole
(tests/test_top.py), it read 30, 97 and -25 ps for delays of 40, 120 and
-30 ps. The first landing's runs read 11, -5 and 145 ps at tt, slow and
fast with the same output network.

Fix: the windows now start a cycle and a half before the edge, so the ones
that set the low level end before it. The same synthetic records read
within 5 ps of the delay with windows sliding in sixteenths of a cycle.

When the clk_code phase moved by 70 ps, the same records read 6 to 7 ps
off at 40 and -30 ps, because the windowed amplitude is not linear in the
window's start and linear interpolation between windows then depends on
where the carrier sits against them. Windows sliding in 64ths of a cycle
read within 3.5 ps over eight carrier phases and the three delays.

Through a real network the 50% point still moves with the carrier's phase
at the step, because a window that holds the step does not cancel the
carrier's image. We tried the area above the normalised step response, a
two-cycle triangular window and the analytic signal on hard synthetic
steps at eight carrier phases, and each moved by tens of ps as well, so the
50% point was kept. That part is the same in the trimmed run and the stiff
reference of a corner, whose enable phase is the same.
