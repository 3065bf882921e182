# Logic flow

hulda_logic goes through the stock OpenROAD flow (ORFS) on sky130hd, from
Yosys synthesis to detailed route, by flow/run.sh with flow/config.mk. The
flow repairs timing at two corners, slow (ss_100C_1v60) and fast
(ff_n40C_1v95), against flow/hulda_logic.sdc: clk_code at 8.743 ns, 5%
early and late derate, 2.2 ns maximum and 0.2 ns minimum input delay on every
input, 4.37 ns output delay and 10 fF on every enable. flow/report.tcl then
reads the routed database, extracts it with OpenRCX and the platform's rules,
and reports each corner alone. `python3 -m hulda.flow build/flow` turns the
reports into the bench's figures.

| Figure | Source |
|---|---|
| violations | markers in the detailed router's DRC report, plus nets that check_antennas finds on the routed layout |
| slack_slow_ns, slack_fast_ns | the worse of setup and hold at that corner, extracted, propagated clock |
| cells, area_um2 | logic cells of the routed layout (no taps, fill, decap or antenna diodes) |
| runtime_min | wall time of the flow itself, without the report |

A missing report, a line that can't be read and a DRC line outside a
violation stop the bench with an error, so nothing prints as zero.

## Settings

| Variable | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| SYNTH_ARGS | -noabc | Yosys's own abc pass turns the prefix adders into ripple chains |
| ADDER_MAP_FILE | empty | see the second failure below |
| CORNERS | slow fast | with SLOW_LIB_FILES and FAST_LIB_FILES from the PDK |
| CORE_UTILIZATION, PLACE_DENSITY | 45, 0.60 | |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.15, 0.05 ns | |
| OR_SEED | 1 | |
| NUM_CORES | 3 unless set | CI runs the bench beside ngspice jobs |

TMPDIR is set to /tmp in the script, because abc hangs in a long TMPDIR.

## Failures on the way

All runs used 3 cores on a machine shared with ngspice runs. A run that
could no longer close was stopped, so some have no routed figures.

| Run | RTL | Flow | Result |
|---|---|---|---|
| 1 | products of the trim pins combinational, false path from the pins | stock adder map | Yosys: 12,198 cells, 117,719 um2 (tt Liberty). Setup -1.73 ns at the slow corner after CTS, TNS -164 ns. About 15 minutes to reach global routing, stopped there |
| 2 | products registered (one tap a cycle), tables loaded from a carry-save product | stock adder map | setup -1.77 ns after CTS (scale register), stopped |
| 3 | as run 2 | no adder map | 13,471 instances after floorplan. Setup -1.00 ns after CTS and -1.18 ns in the global-route repair, 18.5 minutes in, stopped |
| 4 | operands, coefficients and reference registered, current tap looked up ahead of the code register | no adder map | 14,122 instances. Setup -0.52 ns after CTS, now in stage 2 (Booth digit register to cell_en), stopped |
| 5 | Booth rows and their first tree level at the end of stage 1, current tap reduced to two rows ahead of the code register | no adder map | setup closes to -0.009 ns before detailed route, which does not converge (see the results) |

**Stage 1 missed by 1.7 ns (runs 1 and 2).** The flow's synthesis maps the
carry-save trees onto the sky130_fd_sc_hd full-adder cell (extract_fa and
the platform's adder map), whose sum output takes 1.0 to 1.3 ns at the slow
corner, and the stage 1 path ran through four of them. The adder map is now
left out, so abc maps the trees into gates (run 3 gained 0.8 ns).

**Stage 1 still missed by 1.0 to 1.2 ns (run 3).** The one-hot code
selects drive the tables of all four taps, and the routed path spent about
2 ns in their buffer trees and the AND-OR lookup before the nine-row tree.
The current tap is now looked up from the code pins and reduced to two rows
ahead of the code register, where the input path has time to spare. The
stage 1 tree has four rows instead of nine.

**Stage 2 missed by 0.52 ns (run 4).** Stage 2 selects the Booth rows of
4 n scale, reduces them, adds and decodes. The row selection and the first
tree level now close stage 1, and stage 2 starts from four registered rows.
Latency stays two cycles, and the Icarus check against the bit-exact model
passes (tests/test_predistorter.py).

**The table path from pd_dref missed before placement.** The reference
1 - dref is a constant minus the pin value, which the pre-layout synthesis
maps as a ripple borrow chain (3.3 ns at the slow corner, `make timing`),
and the tap 0 tables add it to each entry. The reference now has its own
register beside the multiplier operands.

## Products after reset release

The eight products h_m g1 and h_m g2 were combinational in run 1, so the
pins needed a false path and the products took about 22 ns to settle. They
are now formed by two shared Booth multipliers, one tap a cycle, through an
operand register, a carry-save product register, a coefficient register and
the table registers of that tap. Every table holds its final value from the
seventh edge after release. The code must therefore stay 0 for six edges
after release, which the reset contract (eight edges) covers, and the Icarus
check runs six zero codes clean and finds mismatches with five. Code 0
selects only the zero entries and the reference, and no output depends on the
scale at n = 0, so the outputs are 0 and known throughout.

| Netlist (`make timing`, Yosys on ss_100C_1v60) | Cells | Cell area |
|---|---|---|
| First version, combinational products | 22,717 | 125,851 um2 |
| Current RTL | 16,522 | 107,154 um2 |

## Results

Run 5 was started through the bench (`signoff sim signoff/hulda.toml flow
--corner tt`) and stopped in detailed routing, so the bench has printed no
figures yet. The flow's own figures, with both corners loaded and estimated
parasitics:

| Step | Setup | Hold |
|---|---|---|
| After CTS repair | +0.032 ns | +0.151 ns |
| After global-route repair | -0.009 ns (2 endpoints, product row registers) | +0.177 ns |

Yosys reported 21,871 cells, of which about 7,800 unused buffers were
removed at floorplan, which left 13,861 instances. The flow reached detailed
routing after about 17 minutes.

**Detailed routing does not converge.** Global routing ended with no
overflow, at 53% of met1 and 58% of met2. The detailed router then left
11,920 violations after its first iteration (11 minutes) and 8,549 after the
second (10 minutes), most of them met1 shorts (5,634) and met1 spacing
(2,101). Nearly all wire runs on met1 and met2 (420 mm of 494 mm). Lower
placement density, a larger die or a higher layer adjustment for met1 are
the next things to try. The run time also has to come down, because a bench
run of this length does not fit beside the whole-circuit benches in CI.
