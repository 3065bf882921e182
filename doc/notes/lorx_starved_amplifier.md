# LO receiver starved at the slow corner

## What failed

The first receiver had an amplifier of nfet 1 um and pfet 2 um, and a
restoring inverter of the same size. At the slow corner (ss, 1.7 V, -40 C)
each device drew 2.28 uA at the trip point (operating point of a receiver
and tree deck). With a 0.4 V LO the amplifier output swung only 0.49 to
1.02 V, the restoring inverter reached 0.21 to 1.25 V with a duty of 42%,
and only the tree's own gain brought the leaves to full swing (lorx_duty
deck with the real array, 40 ns, slow). At 0.2 V the restoring inverter
output stayed between 0.73 and 0.97 V (receiver and tree deck), so no leaf
toggled.

## Cause

At -40 C the ss devices sit near threshold at vdd/2. The amplifier's gm of
83 uS (same operating point) drives its own drain, the restoring
inverter's gate and the wire, so its gain at 915 MHz is small, and only a
large LO overdrives it into switching.

## Fix

The amplifier is nfet 6 um and pfet 12 um, and the restoring inverter nfet
2 um and pfet 3.2 um (the ratio is the subject of the large-swing duty
note). At the slow corner the amplifier now draws 16.5 uA with a gm of
629 uS (lorx_loop operating point), and the leaves keep 45 to 55% duty
down to a 0.13 V LO at the locked corners and 0.14 V at the crossed ones.
The figures at each corner are in the receiver
sizing note.
