# Hulda datasheet

Hulda is a 6-bit polar switched-capacitor RF-DAC hard macro for the
amplitude path of a 915 MHz transmitter on sky130A. A 6-bit code at
114.375 MS/s (LO/8) sets how many of 63 unit capacitors switch with the LO,
and a half-LSB and a quarter-LSB cell give quarter-LSB steps. A digital
supply-network predistorter estimates the droop that the array's own
current causes on the shared rail, from the code history, and rescales
each code to cancel it. Its coefficients arrive on register pins and come
from a production trim that reads the output envelope.

```
             +----------------------------- hulda_core (vdd) -----------------------------+
  lo_in ---->| lo_receiver --> lo_tree --(65 LO)--> dac_array --(common top plate)--> rf_out ---> Ls (Q 15) --> L-match --> 50 ohm
             | decap_grid (vdd to vss)                  ^ cell_en[62:0], half_en, quarter_en   |
             +------------------------------------------|-------------------------------------+
  code[5:0], clk_code, rst_n, pd_* --> hulda_logic (vccd): code reg -> droop estimate -> scale -> decode reg
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | RF-DAC rail of the receiver, tree, array and decoupling |
| vccd | supply | 1.6 to 1.95 V | rail of the predistorter logic (sky130_fd_sc_hd) |
| lo_in | input | RF | 915 MHz LO, AC-coupled inside the receiver |
| rf_out | output | RF | common top plate of the array |
| clk_code | input | vccd | 114.375 MHz (LO/8), phase-locked to the LO |
| rst_n | input | vccd | asynchronous reset, active low |
| code[5:0] | input | vccd | amplitude code, sampled on the rising edge of clk_code |
| pd_bypass | input | vccd | 1 plays y = 4 code with the same latency |
| pd_g1, pd_g2 | input | vccd | supply-current polynomial, 12-bit two's complement |
| pd_h0 to pd_h3 | input | vccd | supply-impedance taps, 12-bit two's complement |
| pd_dref | input | vccd | reference droop, 10-bit unsigned |

The register pins are launched on clk_code like the code and may change at
any edge, also while codes stream. A change of g1, g2 or a tap that a
rising edge of clk_code samples is on every enable from the fourteenth
edge after it, because the logic refreshes one tap's coefficients every
second edge. The enables follow the code by two clk_code cycles.

## Timing

| Signal | Setup to the rising edge of clk_code | Hold after it | Note |
|---|---|---|---|
| code[5:0], pd_* | 6.54 ns | 0.2 ns | launched on clk_code, valid from 2.2 ns after the launching edge |
| rst_n | none | none | asserted asynchronously, released at any time |
| cell_en[62:0], half_en, quarter_en | | | change after each rising edge of clk_code, within the routed delays of the Logic section |

The release of rst_n is synchronised inside the logic, and takes effect at
the second rising edge of clk_code after rst_n rises. Codes may follow the
release at once, and every output is known from the first edge. The logic
takes its first code at the third edge, so the codes at the first two edges
are not played. Reset clears the coefficients, and the refresh writes the
last of them at the twelfth edge after rst_n rises. Codes sampled before
then play partly trimmed levels (the first code taken plays y = 4 code),
so a transmitter that needs its first symbol trimmed holds code at 0 for
the first eleven edges after the release.

## Registers

| Register | Format | Meaning |
|---|---|---|
| pd_bypass | 1 bit | 1 bypasses the predistorter |
| pd_g1 | signed, 2^-10 | g(n) = g1 (n/64) + g2 (n/64)^2 |
| pd_g2 | signed, 2^-10 | as above |
| pd_h0 to pd_h3 | signed, 2^-15 | droop d[k] = h0 g(n[k]) + h1 g(n[k-1]) + h2 g(n[k-2]) + h3 g(n[k-3]) |
| pd_dref | unsigned, 2^-12 | largest droop that any code sequence gives |

The logic plays y = 4 n (1 - dref + d), rounded to the nearest quarter LSB
and clamped between 0 and 4 n. The code's upper bits y[7:2] set the
thermometer cells, y[1] the half-LSB cell and y[0] the quarter-LSB cell.
The full-scale output therefore never exceeds the untrimmed one. The first
order form differs from 4 n (1 - dref)/(1 - d) by at most dref^2/4.

The logic forms y = 4 n (S + T_0(n)), where S = 1 - dref plus the three
past taps is formed a cycle ahead and truncated to units of 2^-14, and
4 n T_0(n) = 256 A_0 n^2 + 4 B_0 n^3 with A_m = h_m g1 and B_m = h_m g2 in
units of 2^-16. The cube is taken as 64 floor(n^3 / 64). Both cuts move y by
at most 0.024 quarter LSB. Every sum holds its full range for any pin
values, so nothing saturates before the clamp.

## Electrical characteristics

Figures from the CI run of commit 387a9cd (`bash .ci/run` in a clean clone
with an empty HOME, 8 cores, 2026-12-21, 68 minutes). Trimmed figures come first, with
bypass in parentheses. "Extracted array" marks whole-circuit runs with the
array as extracted (capacitance only) and the receiver, tree and decoupling
as schematics; "model" marks the envelope model, with tables from block
runs at the same corner. Corners: tt (27 C, 1.8 V), slow (ss, -40 C,
1.7 V, resistors and capacitors high) and fast (ff, 85 C, 1.9 V, low).

| Parameter | Condition | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| Output power at full code | trimmed (bypass), into 50 ohm | at least 2 dBm | 6.54 (6.65) dBm | 5.82 (5.96) dBm | 7.01 (7.11) dBm | extracted array |
| Output power, array alone | full code, untrimmed, ideal supply | at least 2 dBm | 6.86 dBm | 6.24 dBm | 7.33 dBm | extracted array |
| Supply power at full code | trimmed (bypass) | at most 30 mW | 14.6 (14.6) mW |  |  | extracted array |
| Static INL, nine codes | trimmed (bypass) | at most 0.8 LSB | 0.26 (0.11) LSB | 0.32 (0.21) LSB | 0.22 (0.12) LSB | extracted array |
| Static INL under mismatch | 5 samples at tt, trimmed (bypass) | at most 0.8 LSB | 0.25 to 0.27 (0.10 to 0.12) LSB |  |  | extracted array |
| Step error, 16 to 63 | largest sample, trimmed (bypass), enables 1 ps after clk_code, routed logic delay left out | at most 0.6 %FS | 0.169 (0.720) %FS | 0.168 (1.069) %FS | 0.242 (0.812) %FS | extracted array |
| Step error cut | bypass over trimmed, enables 1 ps after clk_code, routed logic delay left out | at least 3 (stretch, tt) | 4.2 | 6.4 | 3.3 | extracted array |
| Enable-to-LO phase | at the NAND inputs |  | 272 deg | 239 deg | 288 deg | extracted array |
| AM second harmonic | 1 MHz AM, 80% depth, trimmed (bypass) | at most -36 dBc | -67.3 (-49.6) dBc | -58.0 (-53.2) dBc | -66.5 (-50.0) dBc | model |
| Model against transistors | full-code envelope, trimmed | at most 3 % | 1.33 % | 1.84 % | 0.95 % | model, extracted array |
| Full-code envelope at the load | model / transistors, trimmed |  | 0.6801 / 0.6711 V | 0.6311 / 0.6197 V | 0.7143 / 0.7076 V | model, extracted array |
| Decoupling | C at 10 MHz, ESR | at least 270 pF at tt | 300.0 pF, 0.070 ohm | 300.2 pF, 0.066 ohm | 300.1 pF, 0.073 ohm | schematic |
| LO receiver start-up | 0.14 V LO, every leaf within 45 to 55% duty | at most 200 ns | 4.74 ns | 5.99 ns | 3.60 ns | extracted array |
| LO receiver phase margin |  | at least 45 deg | 91.2 deg | 85.2 deg | 96.9 deg | schematic |

## Logic

hulda_logic is synthesised by Yosys and placed and routed by the stock
OpenROAD flow on sky130_fd_sc_hd at 30% utilisation, with setup repaired and
timed at ss_100C_1v60 and ss_n40C_1v60 and hold at ff_n40C_1v95 and
ff_100C_1v95, with 5% derate against clk_code at 8.743 ns, on the SPEF of
its routed layout. The figures are from the CI run named above, whose flow
build took 59.7 minutes on 4 cores beside the whole-circuit runs and read
the same figures as run 11 of the flow note (33.4 minutes with one or two
other runs beside it).

| Figure | Value | Limit |
|---|---|---|
| Mismatches against the bit-exact model (15,996 cycles, Icarus) | 0 | 0 |
| Outputs unknown after reset, with and without clk_code edges in reset, and with a trim written after release | 0 | 0 |
| Cells, flip-flops, area | 16,404 cells, 443 flip-flops, 99,891 um2 | |
| Routing violations (DRC, antenna, slew, capacitance, fanout) | 0 | 0 |
| Worst slack at ss_100C_1v60 | +0.405 ns (hold; setup +0.505 ns) | at least 0 |
| Worst slack at ss_n40C_1v60 | +0.082 ns (setup; hold +0.280 ns) | at least 0 |
| Worst slack at ff_n40C_1v95 | +0.191 ns (hold; setup +3.441 ns) | at least 0 |
| Worst slack at ff_100C_1v95 | +0.203 ns (hold; setup +3.407 ns) | at least 0 |
| clk_code to enable, tt_025C_1v80 | 1.162 to 1.383 ns | |
| clk_code to enable, ss_n40C_1v60 | 2.384 to 2.795 ns | at most 3.5 ns |
| clk_code to enable, ff_100C_1v95 | 0.801 to 0.966 ns | |
| vccd power at tt, seeded code stream (400 codes across the full range) | 13.14 mW (clock tree 2.77, registers 2.40, combinational 7.98) | at most 10 mW, missed |
| vccd power at tt, code 63 | 6.08 mW (clock tree 2.77, registers 2.13, combinational 1.19) | |

The power figures come from a zero-delay gate-level run of the routed
netlist, so they leave glitch power out. At full code and tt the macro
draws 14.55 mW on vdd and 6.08 mW on vccd in that CI run, 20.6 mW in all
against the specification's 30 mW.

## Trim

The trim is a Python routine (`python3 -m hulda.trim CAPTURE.csv OUT_FOLDER`, which writes the register file trim.hex and trim.json) that a
tester runs once a part, with the predistorter in bypass. The capture plays
the nine INL codes (0, 8, 16, 24, 32, 40, 48, 56 and 63) for five samples
each, then 16, 63 and 16 for 6, 12 and 6 samples, then 24 samples of
seeded random codes. The tester reads each sample's envelope over its last
seven LO cycles, because the first cycle after a code change holds the
output network's transition. Each sample's window starts where that
sample's code change reaches the output, which the tester finds at each
trim condition, because the logic's delay moves it by more than an LO cycle
between corners.

The fit is v[k] = G x[k] (1 - sum over j and m of a_jm x[k-m]^j) + b_1
(x[k] - x[k-1]) + b_2 (x[k+1] - x[k]) by weighted least squares, after
"A Circuit-Inspired Digital Predistortion of Supply Network Effects for
Capacitive RF-DACs" (Section III-C). g is the largest singular vector of the
past taps a_j1 to a_j3, refitted with h_1 to h_3 as a rank-1 model on the
weighted capture. h_0 is fitted at the nine INL codes, so that the static
correction takes out the droop's bow without the array's own shape. d_ref is
the largest droop that any code sequence can give, raised by up to 16 steps
so that the settled full-code output lies within 0.04 quarter LSB of a
step. The trim refuses an empty, garbled or rank-deficient capture, and one
whose coefficients leave the pins.

## LO interface

| Item | Value |
|---|---|
| Frequency | 915 MHz |
| Swing at lo_in | 0.8 V peak-to-peak open circuit behind 50 ohm nominal, 0.14 V smallest |
| Input | AC-coupled (0.4 pF), self-biased inverter with a 20 kohm feedback resistor |
| Polarity | the NAND inputs see the LO inverted (a leaf is the fifth inversion from lo_in) |
| clk_code phase | rising edge 0.504 ns after an LO rising edge at lo_in, set at typical |

At the smallest swing every tree leaf stays within 45 to 55% duty at the
three corners and at four crossed corners (ss and ff at 1.7 V, and ss and
ff with the resistors and capacitors crossed). The enables change in the
LO-low half at the NAND inputs (0 deg at the LO's rising edge there). At
the slow corner a flip-flop's clock-to-output delay exceeds the half
period, so the enables can change while the LO is high, which cuts the
first pulse of the cells that change. That error is linear in the code
step and is taken up by the trim's b terms.

## Application circuit

```
  supply --> regulator (1 ohm, rising to 5 ohm above 10 MHz) --> 1 nH + 0.3 ohm --> vdd
                                                   ground --> 1 nH + 0.3 ohm --> vss
  die substrate: vss --> 5 pF + 10 ohm --> ground (die on a grounded paddle)
  rf_out --> 13.3 nH (Q 15) --> node --+--> 8.70 nH (Q 30) --> 50 ohm load
                                       +--> 1.74 pF to ground
```

The series inductor resonates the array's 2.27 pF at 915 MHz, and the
L-match presents about 100 ohm to it. The bench also drives every enable
through 1 kohm with 100 ps edges, as a sky130_fd_sc_hd__buf_2 output would.

## Curves

The plots are drawn by `make plots` from the tt runs of the model and top
benches in the CI run named above.

![AM-AM](plots/am_am.png)

The model's settled AM-AM, trimmed and in bypass. The trimmed curve steps by
a quarter LSB where the correction rounds to the next level.

![16 to 63 step](plots/step.png)

The whole circuit's envelope after a step from code 16 to 63, each run over
its own settled full-code level, and the error against the stiff reference.

![AM spectrum](plots/am_spectrum.png)

The model's envelope spectrum under 1 MHz AM of 80% depth, trimmed and in
bypass.

![dac_array layout](plots/dac_array_layout.png)

The drawn array: 63 unit cells, the half and quarter cells and a ring of
dummy cells, 62.8 x 60.5 um.
