# Predistorter timing

The predistorter (rtl/hulda_logic.sv) is a two-stage pipeline on clk_code,
8.743 ns at 114.375 MHz. Stage 1 adds the current tap to the past-tap sum P
and forms the scale 1 - dref + d. Stage 2 multiplies the scale by 4n, rounds,
clamps and decodes into the enable register. The three past taps run one
cycle ahead in a transposed chain, one tap for each carry-save register, so
no carry-propagate add sits between the taps.

Every tap term T(n) = 64 Ac n + Bc n^2 is summed from seven rows. With
n = 8a + b, the rows come from eight-entry tables of Ac k, Bc k and Bc k^2.
Those tables, like Ac and Bc, depend only on the trim pins. They are now
computed into registers after reset release (see the last section).

## What was run

We ran Yosys 0.69 (read_slang built in) on flow/timing.ys and OpenROAD 26Q2
on flow/timing.tcl. OpenROAD's timer is OpenSTA. We used OpenROAD rather than
the stand-alone `sta` because the synthesis netlist has unbuffered nets of up
to 281 loads, and the Resizer buffers and sizes them as the stock flow does
before placement. The script reports the synthesis netlist first, then runs
`buffer_ports`, `repair_design` and `repair_timing -setup_margin 1.043`, and
reports again. The margin of 1.043 ns asks the Resizer for the 7.7 ns stage
budget inside the 8.743 ns period.

The `timing` target runs these commands from the project root:

```
mkdir -p build/timing
ln -sfn $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib build/timing/corner.lib
ln -sfn $(FLOW_HOME)/scripts/abc_area.script build/timing/abc_area.script
TMPDIR=/tmp yosys -q -l build/timing/yosys.log flow/timing.ys
openroad -exit -no_init flow/timing.tcl > build/timing/timing.log 2>&1
grep -E '^(stage|scale|past|code|coefficients|refresh|worst)' build/timing/timing.log
```

Since the table-free logic (its own note), synthesis maps with the flow's
ABC area script, and the timer reads the flow's own SDC and times setup at
ss_100C_1v60 and ss_n40C_1v60. The tables below describe the settings and
results of the first version.

Both tools exit non-zero on a missing Liberty file or netlist. The
run takes about 2 minutes on one core.

| Setting | Value | Reason |
|---|---|---|
| Library | sky130_fd_sc_hd, ss_100C_1v60, nominal LEF | the slow sign-off corner of the flow |
| Excluded cells | lpflow, probe | as in the stock sky130hd platform |
| Clock | clk_code, 8.743 ns, ideal | no clock tree before placement |
| Derate | 0.95 early, 1.05 late | |
| Inputs | 2.2 ns max and 0.2 ns min input delay, driven by buf_2 | launched by clk_code flip-flops outside the block, with a quarter period for their clock-to-output delay and route |
| pd_* pins | false path in the first version, timed as the other inputs since | the first version's products were combinational |
| Outputs | 4.37 ns max and 0 ns min output delay, 10 fF | settled half a period after the edge, and the array has no hold requirement |
| Wires | none | nothing is placed, and no wire-load model is set |

## Results of the first version

| Check | Worst slack |
|---|---|
| Setup, synthesis netlist | -7.573 ns |
| Setup after buffering and sizing | +0.247 ns |
| Hold after buffering and sizing | +0.578 ns |
| Stage 1, into the scale register | +0.247 ns |
| Stage 2, into the enable register | +0.395 ns |
| Past taps, into the carry-save registers | +0.351 ns |
| Code register, from the code pins | +5.289 ns |

The netlist has 22,717 cells and 125,851 um2 of cell area, 5.6% of it in
flip-flops. The critical path starts at a code select register with a fanout
of 28, runs through the buffered AND-OR table multiplexer, the nine-row
carry-save tree and the 30-bit prefix adder, and ends at the scale register
after 8.206 ns plus 0.290 ns of setup time. The worst hold check is the
removal check of rst_n.

A stage therefore takes about 8.5 ns, which is 0.8 ns over the 7.7 ns budget.
The margin left in the period for placement, routing and the clock tree is
0.25 ns, so the routed flow rows are at risk and should be watched first.

This is a pre-layout estimate with an ideal clock and wire-load-free nets.
Without placement the Resizer cannot build buffer trees. The rst_n net is
therefore left on one buf_8 driving 281 flip-flops, with a 2.19 ns slew
against the 1.5 ns limit (its recovery and removal checks pass), and the
buffers on static trim pins are 9 ps over the same limit.

Measured without the false path, the trim pins settled at the registers
within 21.8 ns at this corner.

## Restructuring

The first version wrote the tap terms as products, summed the past taps into
P with one carry-propagate add and scaled with a 6 x 18 product. Yosys built
array multipliers and ripple adders from it, and the synthesis netlist had a
worst setup slack of -17.0 ns on a 25.5 ns path. That version was not taken
through the Resizer. We changed the following:

- The past taps accumulate in a transposed chain of carry-save registers.
- Each tap term comes from the eight-entry tables as seven rows instead of
  eighteen partial products.
- The code register also holds one-hot selects of the code's high and low
  three bits, so that the table multiplexers are AND-OR gates.
- The reference 1 - dref is carried in the Bc k^2 table of tap 0, so that
  stage 1 registers the scale 1 - dref + d rather than d.
- Stage 2 uses radix-4 Booth digits of n formed in stage 1, runs the product
  modulo 2^24 and decides the clamp by comparing the scale with constants of
  n beside the product.
- The carry-save trees and the Kogge-Stone adders are written out, with their
  levels kept from resynthesis.
- ABC's classic `map` is used, because its default script rebuilt the prefix
  adders as ripple chains of maj3 cells at this corner.

The restructured RTL matches the bit-exact model in hulda/predistorter.py
on the logic bench, including the clamp limits for every code where a
register set reaches them.

## Registered products

The routed flow of the first version missed setup at the slow corner (the
logic flow note has the runs). The trim products are now formed after reset
release by two shared radix-4 Booth multipliers, one tap a cycle, and every
table holds its final value from the seventh edge after release. Two stage
boundaries moved as well, with the latency unchanged:

- The current tap's tables are looked up from the code pins, and its seven
  rows are reduced to two, ahead of the code register. Stage 1 adds those
  two rows and the past-tap sum in a four-row tree.
- The Booth rows of 4 n scale and their first tree level are formed at the
  end of stage 1, so stage 2 starts from four registered rows.

`make timing` on this version gave:

| Check | Worst slack |
|---|---|
| Setup after buffering and sizing | +0.277 ns |
| Hold after buffering and sizing | +0.533 ns |
| Stage 1, into the scale and product row registers | +2.364 ns |
| Stage 2, into the enable register | +0.912 ns |
| Past taps and the current tap, from the code pins | +0.277 ns |
| Products, into the carry-save registers | +1.108 ns |
| Coefficients | +3.405 ns |
| Tables | +1.091 ns |
| Code register | +4.668 ns |

The script sorts registers into these groups by the names of the nets they
drive, and the current tap's registers fall into the past-tap group. The
netlist has 16,522 cells and 107,154 um2 of cell area, against 22,717 cells
and 125,851 um2 before.
