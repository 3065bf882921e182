# LO receiver sizing at the slow corner

The receiver is a MIM capacitor (14 x 14 um, 0.4 pF) from lo_in into an
inverter that a res_high_po resistor (0.35 x 19 um, 20 kohm) biases at its
trip point, and a restoring inverter into the tree root. The slow corner
(ss, 1.7 V, -40 C) sets the sizes, because there the devices sit near
threshold at their trip point.

| Device | nfet (um) | pfet (um) | Length (um) |
|---|---|---|---|
| Amplifier | 6 | 12 | 0.15 |
| Restoring inverter | 2 | 3.2 | 0.15 |

The amplifier is six times the first cut, which brings its bias current
at the slow corner from 2.28 uA to 16.5 uA. The restoring inverter's ratio
of 1.6 places its trip point below the amplifier's bias point (see the
large-swing duty note).

## Loop and bias

From the lorx_loop bench (operating point and AC runs):

| Corner | Amplifier (uA) | Restoring inverter (uA) | Phase margin (deg) | Unity-gain frequency (MHz) | Input corner (MHz) | Bias time constant (ns) |
|---|---|---|---|---|---|---|
| tt | 177 | 47.2 | 91.2 | 172 | 192 | 0.83 |
| slow | 16.5 | 4.31 | 85.2 | 106 | 115 | 1.38 |
| fast | 462 | 125 | 96.9 | 147 | 172 | 0.92 |

The input corner is that of lo_in to amp_in with the loop closed. It lies
near Rf/(1 + A) with Cc, not at 1/(2 pi Rf Cc) = 20 MHz. The bias time
constant is 1/(2 pi) of its inverse. With a large LO the amplifier clips,
and the bias then moves with Rf Cc (8 ns by hand).

## Smallest LO swing

The lorx_duty deck drives the receiver, the tree and the array (all cells
off) from an ideal supply for 60 ns, with the LO started at its mean, and
takes the worst leaf duty over the last eight cycles. The swing is the
peak-to-peak open-circuit voltage behind 50 ohm. The sweep ran from 0.04 to
1.0 V:

| Corner | Smallest swing with every leaf in 45 to 55% | Next step down |
|---|---|---|
| tt | below 0.04 V (52.2% at 0.04 V) | not reached |
| slow | 0.13 V (53.71%) | 0.12 V (55.16%) |
| fast | below 0.04 V (52.76% at 0.04 V) | not reached |

The locked corners need 0.13 V. At the crossed corner of ss with res and cap
low (1.7 V, -40 C) the leaves settled at 55.3% duty after the restart at
0.13 V, and 0.14 V gave 53.35%. So the datasheet's smallest swing is
0.14 V, and the start-up bench runs there. Above 0.13 V the slow corner's
leaf duty stays between 46.53% (0.5 V) and 53.71% (0.13 V) up to 1.0 V, and
tt and fast stay within 49.9 to 53.0% from 0.04 to 0.8 V. These runs have
no device noise, so the jitter at a small swing is not in them.

The start-up bench at 0.13 V gave 4.72, 7.11 and 3.59 ns at tt, slow and
fast (the ramp is the later start at each corner). The figures at 0.14 V
are in the results table of the README.

## Power

The amplifier runs class A at its trip point, so it adds about 0.4 mW at
tt and 1.1 mW at fast (1.9 V) to the rail, against 0.09 mW for the first
cut at tt.
