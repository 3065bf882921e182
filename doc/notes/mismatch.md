# Array mismatch spread

`make mismatch` runs the array_staircase bench (receiver, tree and the
extracted array on a stiff 1.8 V rail, the nine INL codes for one code
period each, no trim) at tt with 30 fixed-seed mismatch samples. Each
sample's level is the LO-bin amplitude of the load voltage over the last
four LO cycles of its code period.

## Results

Run of 2026-12-20 on commit 6ad676e, with Magic's full extraction of the
array (before the lumped copy) and the first receiver, 30 of 30 samples
finished:

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| INL over nine codes | 0.109 LSB | 0.0078 LSB | 0.098 LSB | 0.128 LSB |
| Full-code amplitude at the load | 0.6939 V | 0.51 mV | 0.6925 V | 0.6946 V |

The INL is almost all systematic. Its spread is a tenth of its mean, and
the full-code amplitude varies by 0.07% (one sigma), because the kit's MIM
mismatch across 4 x 4 um units is small and the 63 unit capacitors
average it. The worst sample leaves 0.67 LSB to the 0.8 LSB limit before
any trim. The systematic 0.11 LSB is the array's own bow on the drawn
wiring (0.07 LSB on the schematic array with its estimated wire loads).
