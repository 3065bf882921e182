# Table-free predistorter

The first landing's logic formed its tap products once after reset release
and filled per-tap lookup tables from them. The tables held about 1,300 of
its 1,466 flip-flops, the routed netlist had about 15,000 cells, and a trim
written after release was never applied. The logic now holds eight
coefficient registers and evaluates every tap each cycle from Booth rows.

## Datapath

- A reset synchroniser asserts the internal reset with rst_n and releases it
  on the second clk_code edge after rst_n rises. The first two codes after
  release are therefore not taken, and the model drops them too.
- The refresh pointer loads one tap's h with g1 and g2 into the operand
  registers every second edge. Two edges later the two Booth multipliers'
  products are written into that tap's A = (h g1) >> 9 and B = (h g2) >> 9,
  as the next operands load. The operand-to-coefficient paths carry a
  two-cycle exception in the SDC. The last coefficient is written at the
  twelfth edge after rst_n rises, so trimmed runs open with eleven codes of
  0. A pin change sampled at edge e is on every enable from edge e + 14
  (`PIN_EDGES` in the model, checked over 400 random pin changes).
- The code register also holds n^2 and floor(n^3 / 64) from constant tables
  of the code pins, so only the Booth encoding lies ahead of the row
  multiplexers.
- The past taps T_m(n) = 64 A_m n + B_m n^2 enter a transposed chain in
  carry-save form. Every tree has thirteen rows because the sign constants
  of all three taps enter with T_3. The last link resolves
  S = 1 - dref + T_1 + T_2 + T_3 and keeps bits 28 to 14 (units of 2^-14).
  The chain resets to 1, so the first codes after release see S = 1.
- Stage 1 sums Y = 256 n S + A_0 n^2 + B_0 floor(n^3 / 64) + 2^19 in one
  tree, in units of 2^-20 of a quarter LSB. Stage 2 adds, takes
  y = Y >> 20, clamps it to 0 and 4n, and decodes.

The ranges hold for any pin values, so nothing saturates. 1 - dref plus the
past taps lies between 0.018 and 1.74 (29 bits, a hand calculation with
|T_m| below 2^26), and Y between -56.4 and 498.6 quarter LSB (30 bits, the
bound over every reachable register state). The model checks both ranges
on every edge, and the logic bench plays full-range pin
sets. The cube table's floor moves y by at most 0.008 quarter LSB, and the
truncation of S by at most 0.016 quarter LSB at code 63.

## Size and timing before layout

All figures below are `make timing` runs (Yosys and OpenROAD, ideal wires
and clock, 5% derate, buffered and sized by the Resizer) with the ABC script
varied. Setup slack is given at ss_100C_1v60 and at ss_n40C_1v60.

| Version | ABC script | Cells | Flip-flops | Setup slack (ns) |
|---|---|---|---|---|
| Tables of n^2 and n^3 in stage 1 | classic delay mapper | 12,301 | 421 | -3.393 / not run |
| Tables in the input path, carry-save chain | classic delay mapper | 11,696 | 442 | -1.243 / -2.380 |
| The same | ABC's own script | 8,493 | 442 | -2.149 / -3.520 |
| Each chain link with its own adder | ABC's own script | 8,549 | 393 | -2.046 / -3.285 |
| Refresh every second edge | flow's speed script | 10,410 | 394 | -1.487 / -2.854 |
| Thirteen-row chain trees | ABC's own script | 8,142 | 445 | -1.377 / -2.912 |
| The same, two-cycle refresh path | flow's speed script | 9,452 | 445 | -1.156 / -2.583 |
| The same, without maj3 and xor3 cells | ABC's own script | 10,105 | 445 | -0.749 / -2.034 |
| The same | flow's area script | 14,063 | 445 | +1.603 / +0.911 |

- The first version took the tables and the Booth encoding in series with
  stage 1's 19-row tree. Moving the tables ahead of the code register fixed
  that.
- At 1.6 V the maj3 and xor3 cells take 0.8 to 1.05 ns each at ss_n40C_1v60,
  and a flip-flop with reset takes 1.0 to 1.15 ns from clock to output. The
  mappings that build the trees from them miss the scale step, which holds a
  carry-save tree and a 29-bit adder in one cycle, by 2.0 to 3.5 ns cold.
- The flow's area script builds the trees from nand2 and xor2 cells and
  meets both slow corners, at 14,063 cells and 77,248 um2 of cell area
  against 8,142 cells and 66,045 um2 with ABC's own script. It is the
  mapping that `make timing` and the flow bench use.

The cell count misses the aim of 8,000 and stands in `signoff/pending`. The
cells are small (nand2 and inverters make 53% of them), and the flip-flops
are 445 against 1,466. Routed with the same mapping (run 11 of the flow
note) the logic met every corner on the SPEF, +0.082 ns at ss_n40C_1v60
the least, with no routing violation, 16,404 cells and 99,891 um2.

## Bench

The logic bench plays codes from the first edge after every release, a trim
written at edges 1, 10 and 37 after release while codes stream, a retrim at
each of the eight refresh phases, bypass toggled four times in a stream,
pins redrawn at random edges (sometimes on consecutive edges), and settled
codes whose unclamped y sits at 4n, 4n + 1, 0 and -1 for full-range pins.
The reset test adds a trim written 10 edges after release with the pins at
0 through reset. The planted logic fault compares the clamp as unsigned
numbers, so a negative y plays 4n, and the limit cases catch it (126
mismatches in a run of the patched copy).

## Failures on the way

- **1 - dref one step low.** The reference row was first written as
  {2'b11, ~dref} << 16, which is 4095 - dref, not 4096 - dref. A check
  bench run with random pins (9,094 cycles) gave 214 outputs one quarter
  LSB below the model, and the scale read 4 units of 2^-14 low. The +1 now
  sits in tap 3's constant row.
- **S = 0 after release.** With the reference in the first link of the
  chain and the links reset to 0, the first codes after release saw S = 0
  and played y near 0. The links now reset to 1 plus the constants of the
  taps still to come, so those codes play 4n.
- **The stiff reference lost its first code.** The top bench at tt on the
  first table-free commit stopped with "en0 did not rise within a quarter
  code period": the reference run played code 16 from its first sample,
  which the synchroniser drops, so the first enable edge came two code
  periods late. Every bypass run now opens with three codes of 0.
