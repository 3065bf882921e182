# Decoupling ESR from the channel resistance

The first decap_grid used 5 x 5 um gates and claimed that the long
channel kept the series resistance low. For a given gate area the channel
resistance of a finger grows as L/W while the number of fingers falls as
1/(W L), so the bank's resistance grows as L squared, the other way round.
The AC run could not show it, because the quasi-static MOS model puts no
resistance in the channel, and its 0.054 ohm was the strap alone.

We now use fingers of 5 x 1.5 um. One-off ngspice runs of a single
nfet_01v8 at tt (gate at 1.8 V, source and body at ground) gave:

| Gate | Capacitance at 1 MHz | Drain-source resistance at 10 mV |
|---|---|---|
| 5 x 1.0 um | 40.9 fF | 763 ohm |
| 5 x 1.5 um | 60.5 fF | 1105 ohm |
| 5 x 5.0 um | 197.8 fF | 3495 ohm |

A channel fed from both ends and spread along its length presents R/12, so
the 4960 fingers of 5 x 1.5 um (300 pF) add 1105 / 12 / 4960 = 0.019 ohm to
the strap's 0.05 ohm, against 0.19 ohm with 5 x 5 um gates. The model takes
the bank's ESR as the strap plus this channel share. The crossed-corner
configuration's AC run reads 298.6 to 300.2 pF across the crossings.
