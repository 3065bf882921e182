# LO receiver start-up bench

## What failed

The first start-up bench ramped the rail over 1 us and started a 0.8 V LO
at 849 ns, with the rail at 85%. The receiver then already sat at its bias
point, and the figure (0.3 ns) was only the wait for the next LO edge. A
0.8 V LO overdrives any bias error, so a receiver that could not bias
itself would have passed as well. The deck also took 870 to 1010 CPU-s a
corner.

## Fix

The bench now runs at the datasheet's smallest LO swing (0.14 V) in three
parts:

- a 10 ns ramp at the regulator's source through the bench supply network,
  with the LO running from t = 0 and stopping after 41 cycles (44.8 ns)
- the LO stopped until 60.1 ns, where no leaf may toggle
- the LO restarted on the settled rail, to 85 ns

The start-up of each part runs from its reference time (the rail's 90%
point, and the restart) to the point after which every leaf keeps good
cycles (45 to 55% duty, full swing, one LO period) to the end of the part,
with at least 16 of them. startup_ns is the later of the two. A leaf that
toggles while the LO is stopped, or never settles, prints nan, which fails
the row.

| Corner | Ramp (ns) | Restart (ns) | Transitions while stopped |
|---|---|---|---|
| tt | 4.72 | 0.96 | 1 |
| slow | 7.11 | 3.44 | 1 |
| fast | 3.59 | 0.88 | 0 |

## Settling while the LO is stopped

With the LO stopped the receiver parks at its trip point, and lo_buf sits
a few tens of millivolts from the tree root's trip point. The leaves then
make one last transition to their final side several bias time constants
after the last LO edge (8.8 ns after it at the slow corner, a time constant
of 1.4 ns). The first version of the measurement counted that as a toggle
and failed every corner but fast. One transition inside the static window
is now allowed, and a second one fails.

## Run time

An 85 ns run takes 65 to 70 s of wall time a corner with two runs side by
side (2 min 22 s for the three locked corners on two cores), of which
about 25 s is ngspice's expansion and parsing of the roughly 750 kit
devices. That is above the minute aimed at. A 75 ns run of an earlier
version (slow corner, restoring inverter at a ratio of 2, 0.12 V) gave the
same start-ups within 0.002 ns with a 50 ps and with the 100 ps time step
limit that the deck uses.
