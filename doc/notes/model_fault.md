# Circuit faults against the model rows

Both model rows are hard to move from a circuit under spice/. The model
takes its tables from the same circuit on a stiff supply, so a slip that
acts on every cell alike moves the model and the transistors together, and
the trim takes up a droop of any size.

## Decap gate and drain swapped

With the MOS capacitors' gate and drain pins swapped in decap_grid, the
bank sits in depletion. The model bench at tt (scratch copy of commit
2894725) read a 15.3 pF bank in its AC run. Against the unpatched tt run
(commit c5f7cbe, the same bench):

| Figure | Unpatched | Swapped |
|---|---|---|
| am_h2_dbc, trimmed | -51.6 dBc | -52.6 dBc |
| agreement_pct | 1.35 % | 0.81 % |
| Transistors full code | 0.6720 V | 0.6756 V |

Neither row fails. Settled full code and a 1 MHz AM depend on the supply's
impedance below a few MHz (1.6 ohm), which the decap does not set. The
decap shapes the first two samples after a step, which the step error on
transistors reads.

## Leaf driver fed from the trunk

With the leaf15 driver's gates on the trunk instead of branch3, the cells
on leaf15 (37, 45 and 53 in the drawn order, and the half and quarter
cells) switch in antiphase. The table run at tt showed the envelope's
slope between codes 32 and 56 down by a quarter. The trim then refused the
model's capture (h0 = 0.266 gives pin value 8721, outside -2048 to 2047),
so the bench stopped without a figure.

A synthetic table offline (the tt table with leaf15's three unit cells
taken out, as if its driver were stuck) gave -32.7 dBc in bypass, but the
trim again refused it (h0 pin value 3811). A static bow large enough to
lift the trimmed sideband above -36 dBc overflows the current tap first.

## The planted fault

The decap swap is the planted circuit fault. It moves the model's own
network, from a 300.0 pF to a 15.3 pF bank at tt, and a row of the
project's own (decap_model, at least 270 pF at tt on the model bench's
decap_pf) holds the bank that the network model and the step budget plan.
The locked model rows do not move, for the reason above. The leaf15 patch
is not planted, because it makes the model bench fail by a refused trim
rather than by a figure.
