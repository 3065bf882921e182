# Whole-circuit CPU time

The whole circuit is about 780 MOSFETs, the d_cosim logic and the bench
network. Its CPU time is set by the LO edges, which move every node of the
receiver, tree and array twice a cycle.

## Substrate branch and xtrtol

The first bench reached the bench ground from the macro's vss only through
the 1 nH package leg. The macro then rang against the few fF that reach
ground at 17 to 53 GHz after every LO edge, and XSPICE had reduced trtol to
1. The bench supply now has a substrate branch of 5 pF and 10 ohm from vss to
ground, and the top deck sets `xtrtol=7`.

We compared one short whole-circuit run at tt (code 0, then a 16 to 63 step
with 12 samples at 63, 215 ns, logic in bypass) before and after, on the
same netlists, with three to five other ngspice runs on the machine:

| Bench supply | ngspice seconds | Iterations | Pout | First sample after the step |
|---|---|---|---|---|
| Package legs only, trtol 1 | 578 | 104,221 | 6.549 dBm | 0.95091 of settled |
| With the substrate branch, xtrtol 7 | 287 | 56,032 | 6.518 dBm | 0.95095 of settled |

The run takes half the time and half the iterations. Pout moves by 0.03 dB
and the first sample by 4e-5 of full scale.

## Top bench

`make top` at tt (2026-12-20, schematic array, five to seven other ngspice
runs on 8 cores) took these ngspice seconds:

| Run | Simulated | Seconds | Seconds per ns |
|---|---|---|---|
| capture | 990 ns | 1208 | 1.22 |
| stiff reference | 238 ns | 336 | 1.41 |
| trimmed | 727 ns | 897 | 1.23 |

The capture and the reference run side by side, so a corner takes about 35
minutes of wall time.
