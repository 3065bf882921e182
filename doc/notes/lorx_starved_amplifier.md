# LO receiver starved at the slow corner

## What failed

The first receiver had an amplifier of nfet 1 um and pfet 2 um, and a
restoring inverter of the same size. At the slow corner (ss, 1.7 V, -40 C)
each device drew 2.28 uA at the trip point (operating point of a receiver
and tree deck). With a 0.4 V LO the amplifier output swung only 0.49 to
1.03 V, the restoring inverter reached 0.18 to 1.27 V with a duty of 41.8%,
and the leaves were saved only by the tree's own gain (lorx_duty deck with
the real array, 0.4 V, slow). At 0.2 V the restoring inverter output
stayed between 0.73 and 0.97 V, so no leaf toggled.

## Cause

At -40 C the ss devices sit near threshold at vdd/2. The amplifier's gm of
83 uS drives its own drain, the restoring inverter's gate and the wire, so
its gain at 915 MHz is small, and only a large LO overdrives it into
switching.

## Fix

The amplifier is nfet 6 um and pfet 12 um, and the restoring inverter nfet
2 um and pfet 3.2 um (the ratio is the subject of the large-swing duty
note). At the slow corner the amplifier now draws 16.5 uA with a gm of
about 0.8 mS, the amplifier output swings nearly rail to rail at 0.3 V, and
the leaves keep 45 to 55% duty down to a 0.13 V LO. The figures at each
corner are in the receiver sizing note.
