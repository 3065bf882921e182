# Leaf duty at a large LO on the slow corner

## What failed

With the amplifier resized for the slow corner and the restoring inverter
at the amplifier's p/n ratio of 2, the leaf duty at the slow corner fell
to 44.4% at a 0.5 V LO and 45.7% at 0.4 V, while 0.08 V gave 52.8% and
0.8 V gave 46.5% (lorx_duty deck with the real array, 30 ns runs, worst
cycle of the last eight). With the amplifier and the restoring inverter
both at a ratio of 2.6, a 60 ns run still gave 44.1% at 0.5 V.

## Cause

A run that saved the chain at the slow corner and 0.5 V gave these duties
at half the rail:

| Node | Duty |
|---|---|
| amp_in (at its own bias, 0.757 V) | 50.3% |
| amp_out | 47.0% |
| lo_buf | 52.0% |
| trunk | 45.3% |
| branch0 | 53.8% |
| leaf0 | 44.6% |

The three tree stages shorten the leaf high phase by about 5% at this
corner (a weak pfet against a full load of NAND inputs), and the receiver
adds 2% because its output rises late. A larger restoring inverter (nfet 4
um) left the leaf at 44.3%.

Note that a 30 ns run is not settled at a large LO. The amplifier clips,
so the bias recovers from the LO's start with Rf Cc (8 ns), and the leaf
duty at 0.6 V still moved from 42.6% to 46.6% over the last 20 cycles of
such a run. The leaf duty deck now runs 60 ns and starts the LO at its
mean.

## Fix

The restoring inverter's pfet is 3.2 um on a 2 um nfet (ratio 1.6), so its
trip point lies below the amplifier's bias point and lo_buf rises earlier.
The same chain run then gave 46.6% at the leaf, and the 60 ns sweep gives
at the slow corner:

| LO swing (V) | 0.12 | 0.13 | 0.14 | 0.16 | 0.2 | 0.3 | 0.5 | 0.8 | 1.0 |
|---|---|---|---|---|---|---|---|---|---|
| Leaf duty (%) | 55.16 | 53.71 | 52.82 | 51.84 | 52.03 | 48.25 | 46.53 | 48.70 | 49.48 |

The offset costs the smallest swing, which rose from 0.07 V (the lowest
that kept every leaf inside 45 to 55% in the 30 ns runs at a ratio of 2) to
0.13 V at the locked corners (0.14 V with the crossed corners, which the
start-up bench uses).
