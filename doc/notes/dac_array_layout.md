# Capacitor array layout

The array is drawn by `layout/dac_array.py` with klayout.db on the sky130 GDS
layers (`make layout` writes `build/layout/dac_array.gds`, and
`make layout-png` redraws the plot `doc/plots/dac_array_layout.png`).

![dac_array layout](../plots/dac_array_layout.png)

## Cells

Every cell is 6.0 x 6.0 um. The NAND2 and the three driver stages sit under
the MIM capacitor in one row: n devices at the bottom on a vss rail with a
substrate tap, p devices at the top on a vdd rail with an n-well tap. Odd
rows are mirrored, so neighbouring rows share their rails. The last stage is
drawn as three fingers in the unit and half cells (unit nfet 3 x 0.9 um, pfet
3 x 2.335 um) and as one finger in the quarter cell, because Magic holds every
nfet finger to at least 0.42 um. Netgen merges the fingers, and the sizes
agree with the schematic within 0.3%.

The capacitor's bottom plate is met3. A met3 tab outside the capm carries the
via stack down to the last stage's output. The top plate reaches met4 through
a via3 array inside the capm. The pitch comes from Magic's capm.11 rule, which
keeps a capm 1.34 um from any met3 that is not its own plate. The 4 x 4 um
capm and the via tab, which reaches 0.485 um beyond it, then need at least
5.83 um.

| Cell | Capacitor | Last stage nfet / pfet |
|---|---|---|
| Unit (63) | 4.0 x 4.0 um | 3 x 0.9 / 3 x 2.335 um |
| Half | 2.785 x 2.785 um | 3 x 0.45 / 3 x 1.165 um |
| Quarter | 1.925 x 1.925 um | 0.68 / 1.75 um |
| Dummy (35) | 4.0 x 4.0 um, both plates on vss | none |

## Array

The 63 unit cells and the half cell fill an 8 x 8 core. A ring of dummy cells
surrounds the core. The ring position at the right end of row 7 holds the
quarter cell instead of a dummy. The dummies' top plates are tied to their
grounded bottom plates by a via3 beside the capm, so LVS drops them as
shorted devices. With the vdd strap (met3, left) and the vss strap (met3,
right) the block is 62.8 x 60.5 um, or 3798 um2 (LVS figure
dac_array.area_um2).

Each row has a band of six met2 tracks under the bottom plates. The left four
cells of a row take their enables and their leaf to the left edge, and the
right four take theirs to the right edge. Every port is labelled at its track
end. rf_out is a met4 mesh over the core: a strip over each column of
capacitors, a bar over each shared rail, and a bar along the top edge that
also reaches the quarter cell.

### Turn-on order

Enables turn on in point-symmetric pairs about the core centre (en0 and en1,
en2 and en3, and so on), from the centre outwards. Among pairs at equal
distance, the next pair is the one that keeps the second moments (x2 - y2
and xy) of the cells already on closest to zero. The half cell takes the
position paired with en62, so en62 is the only unpaired unit. Rows run from
the bottom (0) to the top (7), and H and Q mark the half and quarter cells.

| Row | c0 | c1 | c2 | c3 | c4 | c5 | c6 | c7 | Ring |
|---|---|---|---|---|---|---|---|---|---|
| 7 | 61 | 57 | 49 | 41 | 37 | 45 | 53 | H | Q |
| 6 | 55 | 35 | 29 | 21 | 17 | 25 | 33 | 59 | |
| 5 | 47 | 27 | 15 | 9 | 5 | 13 | 31 | 51 | |
| 4 | 39 | 19 | 7 | 3 | 1 | 11 | 23 | 43 | |
| 3 | 42 | 22 | 10 | 0 | 2 | 6 | 18 | 38 | |
| 2 | 50 | 30 | 12 | 4 | 8 | 14 | 26 | 46 | |
| 1 | 58 | 32 | 24 | 16 | 20 | 28 | 34 | 54 | |
| 0 | 62 | 52 | 44 | 36 | 40 | 48 | 56 | 60 | |

### Leaf grouping

Leaf 2r drives the left four cells of row r, and leaf 2r + 1 drives the right
four. Leaf15 drives five NAND inputs: the units en37, en45 and en53, the half
cell and the quarter cell, all on one track at the right end of row 7. The
schematic's leaf connections follow this map.

## Sign-off

`signoff run signoff/dac_array.toml` on the array as drawn gave:

| Check | Result |
|---|---|
| DRC | no violation in Magic's full rules or the kit's KLayout deck |
| LVS | 715 devices and 84 ports match; the 35 shorted dummy capacitors are dropped |
| Planted fault | the dummy via3 left out is caught by LVS (100 MIM capacitors in the layout against 65) |
| Output power at full code, extracted array on an ideal vdd | 6.86 dBm at tt, 6.24 dBm at slow, 7.33 dBm at fast (at least 2 dBm) |

The same bench on the schematic array, which now has no wire loads, gives
7.00 dBm at tt (`signoff sim --schematic`). The extracted wiring thus costs
0.14 dB.

## Wiring capacitance

Magic extracts 1082 fF of wiring capacitance (figure dac_array.wiring_fF),
against the 409 fF of estimated loads that were removed from the schematic.
The split below sums every extracted capacitor that touches a net class, so
a capacitor between two classes appears in both rows. It was summed from
the extracted netlist once, outside the flow.

| Nets | Estimated (removed) | Extracted |
|---|---|---|
| Bottom plates | 199 fF (1.5 fF + 0.1 fF/um2 each) | 350 fF, of which 119 fF to rf_out |
| NAND outputs | 33 fF (0.5 fF each) | 106 fF |
| First driver outputs | 33 fF (0.5 fF each) | 82 fF |
| Second driver outputs | 65 fF (1 fF each) | 124 fF |
| rf_out | 80 fF to vss | 150 fF, of which 119 fF to the bottom plates and 15 fF to vss |

The largest single part is 180 fF between vdd and vss, which loads nothing.
The 119 fF from rf_out to the bottom plates adds 1.8 fF to a cell's
capacitance on average and, like the MIM, switches with the code. The NAND
and driver nodes carry two to three times their estimates, mostly to vdd and
vss. Their gate poly crosses the 1.9 to 3.4 um gap between the n and p
devices, and their li1 straps run most of the cell's height.

## Problems met

- Magic measures capm.8 (MIM to via2, 0.1 um) from its own via2 area, which
  is larger than the 0.2 um cut. With the cut 0.12 um from the capm, the unit
  cell failed (4 errors). The via stack was moved to 0.2 um from the capm.
- The n-well tap ran to the cell edge, so at the ends of each row the well
  enclosed it by nothing (diff/tap.10, 17 errors in the lone cell). The taps
  stop 0.2 um short of the cell edge.
- The quarter cell's last stage was first drawn as two fingers of 0.34 um.
  Magic refuses nfet fingers under 0.42 um (diff/tap.2, 4 errors), so it is
  one finger now.
- The dummies' met1 around the via1 to the vss rail was 0.29 um wide. This
  gave 35 KLayout via.5a errors and 140 Magic via.4a errors. It is 0.34 um wide now.
- The full-code deck first ran with `tran 1p`, which in ngspice also sets a
  1 ps largest step. 20 LO cycles ran for over 10 minutes. With a 10 ps step, a
  40 ps largest step and 14 cycles (the last 8 measured), tt takes 57 s. Its
  6.857 dBm differs by 0.001 dB from 20 cycles with the last 10 measured. A
  10 ps largest step over 20 cycles gave 6.913 dBm in 153 s, so the 40 ps
  step reads about 0.06 dB low, which is well inside the 4.2 dB margin.
