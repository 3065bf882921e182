# LO tree duty at the slow corner

## What failed

The first tree used a p/n width ratio of 2 in every stage. With an ideal
supply and 16 fF on each leaf in place of the NAND inputs, the leaf duty was
44.4% at the slow corner, outside the 45 to 55% that the start-up bench
counts as a good cycle. The receiver output itself stayed at 50.3%.

| Corner | Receiver output | Leaf, p/n 2 | Leaf, p/n 2.6 |
|---|---|---|---|
| tt | 49.8% | 48.1% | 50.5% |
| slow | 49.9% | 44.4% | 47.9% |
| fast | 49.7% | 49.3% | 51.1% |

## Cause

The tree has three inverting stages, so the difference between rise and fall
delay does not cancel from stage to stage. At ss and -40 C the pfet is weaker
against the nfet than at typical, and every stage with a slow rising output
shortens the high phase at the leaf.

## Fix

We raised the p/n ratio of the root, branch and leaf inverters to 2.6. The
duty now sits within 2.1% of 50% at every corner with the stand-in load. The
receiver keeps a ratio of 2, because its restoring inverter must trip at the
amplifier's own bias point, and that ratio is what sets it.
