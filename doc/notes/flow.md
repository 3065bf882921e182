# Logic flow

hulda_logic goes through the stock OpenROAD flow (ORFS) on sky130hd, from
Yosys synthesis to detailed route, by flow/run.sh with flow/config.mk. The
constraints are in flow/hulda_logic.sdc: clk_code at 8.743 ns, 5% early and
late derate, a fanout limit of 32, 2.2 ns maximum and 0.2 ns minimum input
delay on every input, 4.37 ns output delay and 10 fF on every enable. The
flow repairs setup and hold with four Liberty corners loaded, so its repair
works on the worst of them for each check. The detailed router runs to its
own limit and the antenna repair follows it.

| Corner | Liberty | Used for |
|---|---|---|
| slow | ss_100C_1v60 | setup and hold, the locked row flow_slack_slow |
| cold | ss_n40C_1v60 | setup and hold; it binds setup, because the cells are slower cold at 1.6 V |
| fast | ff_n40C_1v95 | setup and hold, the locked row flow_slack_fast |
| hot | ff_100C_1v95 | setup and hold |
| typical | tt_025C_1v80 | enable delays and power (report only) |

After the route, flow/report.tcl loads the five corners and the routed
database, extracts it with OpenRCX and the platform's rules, writes the SPEF
and reads it back into every corner. Extraction alone leaves the timer on its
wire estimates. The rules hold a single RC model, so one SPEF serves all
corners. The script prints the timer's annotation report, writes the routed
netlist without taps, fill and decap, and prints one line a figure.
flow/power.tcl then times the netlist at typical on the same SPEF with the
activity of a gate-level run (below). `python3 -m hulda.flow build/flow`
turns the reports into the bench's figures.

| Figure | Source |
|---|---|
| violations | markers in the detailed router's DRC report, nets that check_antennas finds, and the pins over the slew, capacitance and fanout limits (report_check_types), each also printed alone |
| slack_slow_ns, slack_cold_ns, slack_fast_ns, slack_hot_ns | the worse of setup and hold (recovery and removal included) at that corner, on the SPEF, propagated clock |
| enable_min_tt_ns, enable_max_tt_ns, and the same for slow and fast | the earliest and latest arrival at the 65 enables (cell_en[62:0], half_en, quarter_en) from the clk_code pin, through the clock tree, on the SPEF, with the SDC's derate, at tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95 |
| enable_min_ns, enable_max_ns | the least and greatest of those over the three corners |
| logic_power_mw | vccd power at tt_025C_1v80 (report_power), with its clock-tree, register and combinational parts |
| cells, flip_flops, area_um2 | logic cells of the routed layout (no taps, fill, decap or antenna diodes) |
| runtime_min, report_min | wall time of the flow to the end of routing, and of the reports and the gate-level run |

The bench stops with an error, and prints no figure, on a missing or
garbled report, on a driver with a net that the SPEF does not annotate, on
a slack that is not finite or not below the clock period (sta::worst_slack
returns 1e+39 when no path is constrained), on an enable missing at a
corner, on a pin without activity from the dump, on an unknown value in the
dump, and on power groups that do not add up. Unannotated drivers without a
net (the clock tree's dummy loads and the spare output of a tie cell) are
listed by the report script and counted as unconnected_drivers.

## Activity and power

The power run simulates the routed netlist itself, in Icarus on the kit's
cell models, and dumps every cell pin. We chose this over the inputs'
activity propagated by the timer, because the propagation treats the inputs
of every gate as independent. The carry-save trees and the Booth selects
see strongly correlated bits, and the refresh multipliers switch every edge
whatever the code does. The gates have no delay in the models, so the dump
holds no glitches, and the combinational part is low by their share.

| Stimulus | Value |
|---|---|
| clk_code | 114.375 MHz (8.743 ns, half period 4.3715 ns on a 100 fs grid) |
| rst_n | low for 16 edges, then released |
| trim pins | static from time 0 at hulda.logic.trimmed_registers(920, -260, (640, 470, 310, 160)): g1 920, g2 -260, h 640 470 310 160, dref 126 |
| code | 0 through reset and for 16 edges after release, then 400 codes of hulda.logic.code_stream with seed 1, one a falling edge |
| dump window | the 400 code periods, opened and closed on falling edges |

FUNCTIONAL leaves out the models' timing checks, and UNIT_DELAY gives each
flip-flop 1 ns from clock to Q, so that the zero-delay clock tree cannot race
the data. The testbench (tb/hulda_logic_power.sv) counts the cycles and any
unknown enable, and the bench rejects a dump with any x or z value.

## Settings

| Variable | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| SYNTH_ARGS | -noabc | Yosys's own abc pass turns the prefix adders into ripple chains |
| ADDER_MAP_FILE | empty | see the second failure below |
| CORNERS | slow cold fast hot | with SLOW_, COLD_, FAST_ and HOT_LIB_FILES from the PDK |
| CORE_UTILIZATION, PLACE_DENSITY | 30, 0.45 | run 6; run 7's cell padding cost 0.13 ns of setup at the slow corner |
| FASTROUTE_TCL | flow/fastroute.tcl | global routing keeps 50% of met1 and 30% of met2 free, 20% above |
| DETAILED_ROUTE_END_ITERATION | 64 (ROUTE_ITERATIONS) | the router's own limit; `make flow-build ROUTE_ITERATIONS=0` stops it after its first iteration for a quicker development route, and then skips the antenna repair (see the CI section) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.15, 0.05 ns | |
| OR_SEED | 1 | |
| NUM_CORES | 4 unless set | |

TMPDIR is set to /tmp in the script, because abc hangs in a long TMPDIR.

The Liberty of sky130_fd_sc_hd sets no fanout limit, so the SDC sets 32.
Without it the fanout count has nothing to count against, and run 9 left
placement buffers with up to 140 loads. 32 lies above the clock tree's leaf
clusters (at most 16 sinks in run 10).

## Failures on the way

Runs 1 to 8 were made on the first logic, whose per-tap lookup tables took
about 15,000 routed cells. The flow then had two corners, slow and fast, and
the report timed the extraction without writing and reading back the SPEF,
so its slack kept the wire estimates (see run 9).

Runs 1 to 5 used 3 cores on a machine shared with ngspice runs, and runs 6
and 7 used 4. A run that could no longer close was stopped, so some have no
routed figures.

| Run | RTL | Flow | Result |
|---|---|---|---|
| 1 | products of the trim pins combinational, false path from the pins | stock adder map | Yosys: 12,198 cells, 117,719 um2 (tt Liberty). Setup -1.73 ns at the slow corner after CTS, TNS -164 ns. About 15 minutes to reach global routing, stopped there |
| 2 | products registered (one tap a cycle), tables loaded from a carry-save product | stock adder map | setup -1.77 ns after CTS (scale register), stopped |
| 3 | as run 2 | no adder map | 13,471 instances after floorplan. Setup -1.00 ns after CTS and -1.18 ns in the global-route repair, 18.5 minutes in, stopped |
| 4 | operands, coefficients and reference registered, current tap looked up ahead of the code register | no adder map | 14,122 instances. Setup -0.52 ns after CTS, now in stage 2 (Booth digit register to cell_en), stopped |
| 5 | Booth rows and their first tree level at the end of stage 1, current tap reduced to two rows ahead of the code register | no adder map | setup closes to -0.009 ns before detailed route, which had not converged when it was stopped (see the results) |
| 6 | as run 5 | 30% utilization, met1 held back in global routing | detailed route still slow, stopped in its second iteration (see the results) |
| 7 | as run 5 | as run 6 with cell padding | see the results |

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

Runs 5 to 7 were started through the bench (`signoff sim signoff/hulda.toml
flow --corner tt`). None has reached the end of detailed routing, so the bench
has printed no figures yet. The figures below are the flow's own, with both
corners loaded and estimated parasitics, and the setup slack is the slow
corner's.

| Run | Floorplan and routing | Setup after CTS | Setup after global-route repair | Hold after global-route repair |
|---|---|---|---|---|
| 5 | CORE_UTILIZATION 45, PLACE_DENSITY 0.60, platform layer adjustment (0.2 on every layer), 3 cores | +0.032 ns | -0.009 ns (2 endpoints, product row registers) | +0.177 ns |
| 6 | 30, 0.45, flow/fastroute.tcl (met1 0.5, met2 0.3), at most 10 detailed-route iterations, 4 cores | +0.013 ns | +0.040 ns | +0.150 ns |
| 7 | as run 6 with one site of cell padding in global and detailed placement, PLACE_DENSITY 0.55, at most 5 iterations | +0.008 ns | -0.094 ns (product_rows[18]) | +0.154 ns |

| Run | Global route (met1, met2, met3 usage) | Pin access | Detailed route |
|---|---|---|---|
| 5 | 53%, 58%, 14%, no overflow, 715 mm | 4.3 min | 11,920 violations after iteration 0 (11 min) and 8,549 after iteration 1 (10 min), mostly met1 shorts (5,634) and met1 spacing (2,101). Stopped after about 42 minutes |
| 6 | 49%, 47%, 15%, no overflow, 735 mm | 3.2 min in global routing and 3.2 min again in detailed routing | 6,831 violations after iteration 0 (4.7 min), of them 3,009 met1 shorts and 1,747 met1 spacing. Stopped 22 minutes in, during iteration 1 |
| 7 | 54%, 47%, 15%, no overflow, 768 mm | 0.9 min in global routing | 6,170 violations after iteration 0 (4.4 min), of them 2,436 met1 shorts and 1,686 met1 spacing, 2,738 after iteration 1 (4.5 min) and 2,466 after iteration 2 (3.8 min). The make of detailed routing received a termination signal 28 minutes in, during iteration 3, with 1,056 violations at 90% of it, so the run left no routed figures |

Yosys reported 21,871 cells in run 5, of which about 7,800 unused buffers were
removed at floorplan, which left 13,861 instances. The core is 111,934 um2 of
cells at 30% in runs 6 and 7.

**Detailed routing converges slowly.** A third fewer cells per area, half of
met1 held back in global routing and a free site beside every cell cut the
violations after the first iteration from 11,920 (run 5) to 6,170 (run 7),
still mostly met1 shorts and spacing. The second iteration of run 7 then
removed 56% of them, against 28% in run 5, the third 10%, and the fourth had reached 1,056 at 90% of its work. Global routing has no overflow on
any layer, so the shorts come from met1 access inside the cell rows and not
from the routing demand. The violations have not been looked at by location
yet.

**Run time.** In run 7 the flow took 12 minutes to reach detailed routing on
4 cores: synthesis 1.5 minutes, global placement 2.8 (eleven routability
passes), resizing, detailed placement and CTS 1.9, global routing with its repair 3.7.
The detailed router's first iteration alone then takes 4.4 minutes, so the
flow cannot end within 15 minutes until routing converges in one or two
iterations. The cell padding cut pin access from 3.2 to 0.9 minutes.

**Setup after the looser floorplan.** Run 6 closed the global-route repair
at +0.040 ns, but the padding of run 7 stretched the product row paths and
left -0.094 ns with the same margins.

## Full route (run 8)

Runs 5 to 7 were the first two attempts at the flow_violations row, and
each was stopped before the router finished. Run 8, the third, gave the
router its own limit (DETAILED_ROUTE_END_ITERATION 64) on the database of
the CI run of 2cb0463 (run 6's floorplan, placed and clock-routed there),
and reran global and detailed routing from it with the flow's own make
targets on 4 cores, beside six whole-circuit ngspice runs.

| Iteration | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| Violations after it | 6,831 | 3,758 | 3,767 | 882 | 137 | 25 | 3 | 3 | 0 |

The route converged with no DRC violation, and check_antennas found no
antenna net, so the flow's antenna repair changed nothing. The routed
report (flow/report.tcl, OpenRCX) read:

| Figure | Value |
|---|---|
| violations | 0 |
| slack_slow_ns | +0.312 (hold; setup +0.664) |
| slack_fast_ns | +0.173 (hold; setup +3.541) |
| cells, area | 14,947 cells, 127,530 um2 |

The slack figures are those of the capped route to the printed digits. The
worst paths at both corners are the rst_n recovery and removal checks and
hold paths whose nets had no violation after the first iteration, so the
later iterations left them as they were.

| Stage (4 cores, shared machine) | Wall time | CPU time |
|---|---|---|
| Global routing with pin access and timing repair | 6.3 min | 1,029 s |
| Detailed routing (iterations 0 to 3 took about 6 minutes each) | 38.8 min | 7,136 s |
| Synthesis to CTS, from the CI run of 2cb0463 | 8.5 min | about 600 s |

The whole flow therefore takes about 54 minutes and 8,800 CPU-seconds. CI's
whole-circuit runs already keep its eight cores busy for most of its time,
so CI cannot hold the full route within 60 minutes, and the bench stops the
router after its first iteration, as before. The row stays pending with the
figure of the full route recorded here. A smaller netlist is the way to
bring the full route into CI. Synthesis holds 1,466 flip-flops, 1,297 of
them with a reset, and by the RTL's widths most of them are the four taps'
tables, whose eight-way lookups feed the trees. Forming each tap's rows as
small products of its two registered coefficients would drop the tables,
but that has not been tried.

A first step in that direction was tried and not taken. The reference
1 - dref was moved out of tap 0's Bc k^2 table into a register of its own,
loaded with tap 0's tables, as an eighth row of tap 0's tree. The sum is
the same modulo 2^30, the logic bench and reset test ran clean, and a
reviewer with no part in it found no output different in a side-by-side
Icarus run of the old and new RTL. `make timing` gave 15,280 cells and
99,684 um2 (from 16,522 and 107,154) and +0.471 ns of setup slack (from
+0.277). In the stock flow the floorplan held 13,210 instances against
13,861, but the timing repair after global routing left -0.195 ns at the
slow corner (product_rows[45], with its 0.05 ns margin), where the current
netlist closes at +0.040 ns. A 5% smaller netlist does not bring the full
route into CI's time, so the change waits for the larger rework of the
tables.

The flow's area-oriented mapping (ABC_AREA 1) made the netlist larger:
Yosys reported 27,216 cells and 171,153 um2 on the current RTL, against
21,871 and 166,229 with the default speed script, and on the RTL above the
floorplan held 18,880 instances against 13,210. It was stopped there.

A variant with li1 as the lowest routing layer (MIN_ROUTING_LAYER li1, li1
held back by 0.99 in global routing) gave the same 6,831 violations after
the first iteration, so the detailed router did not take li1 up in that
setting. It was stopped there.

## Four corners, the SPEF and power (run 9)

Run 9 was a development route of the first logic (RTL of a7ace79) with the
four-corner configuration, the router stopped after its first iteration
(ROUTE_ITERATIONS=0), on 4 cores beside two other jobs. The timing repair
after global routing was still at -1.30 ns at the cold corner (381
endpoints) after 8 minutes, because the first logic does not close there, so
it was stopped and global and detailed routing were rerun from the clock
tree with SKIP_INCREMENTAL_REPAIR=1. That setting served this run only. The
report scripts were then run on its routed database.

| Figure | Run 9 |
|---|---|
| violations | 6,934: 6,861 DRC, 18 antenna nets, 5 slew, 1 capacitance and 49 fanout violators |
| slack_slow_ns | -0.260 (setup; hold +0.509) |
| slack_cold_ns | -0.945 (setup; hold +0.352) |
| slack_fast_ns | +0.187 (hold; setup +3.301) |
| slack_hot_ns | +0.182 (hold; setup +3.273) |
| annotation | every driver with a net annotated; 149 unannotated drivers without a net |
| enable delays tt, slow, fast | 1.365 to 1.584, 2.786 to 3.213, 0.943 to 1.100 ns |
| logic_power_mw | 20.98: clock tree 8.12, registers 7.28, combinational 5.59 |
| cells, flip-flops, area | 16,008, 1,464, 134,732 um2 |
| report_min | 1.4 (report 80 s, gate-level run 13 s, power 12 s) |

The fanout violators are counted against the limit of 32 that the SDC gained
after this run's repair, so the repair had not seen it. The slack is not
comparable with runs 1 to 8, since this route skipped the repair after
global routing.

Failures met on the way:

- **The fanout count crashed the timer.** sta::max_fanout_violation_count
  stopped OpenROAD with signal 11 when it was called first. It now follows
  report_check_types, and the counts ran clean.
- **149 unannotated drivers.** All were outputs without a net: the Y or X
  pin of the clock tree's dummy loads (clkload) and the LO pin of a tie cell.
  No extraction annotates them. flow/annotation.tcl prints the timer's
  report and then each listed pin that has no net, and the bench fails on
  any other unannotated or partially unannotated driver.
- **Placement buffers drove up to 140 loads.** The Liberty sets no fanout
  limit, so the repair never split them and the count had no limit. The SDC
  now sets 32.
- **Only the ports took activity from a dump of the nets.** In a trial on a
  small counter, read_vcd annotated 16 of 121 pins, because it matches cell
  pins. The testbench now dumps one level into the cells, and all 53,200
  pins of run 9 took their activity from the dump.
- **The half period was rounded.** 4.3715 ns on the cell models' 1 ps grid
  runs as 4.372 ns. The power testbench now has a 100 fs grid.

## The table-free logic (run 10)

Run 10 was the first route of the table-free logic (RTL of 0483d64, merged
at 9c0b7d4), started with `make flow-build` (full route) on 4 cores beside
two other jobs. Synthesis gave 12,219 cells, and the floorplan held 9,496
instances. The logic misses both 1.6 V corners by several ns, so the
repair took most of the time: 9.9 minutes after the clock tree (-3.90 ns
left at cold, scale[12]) and 14.7 minutes after global routing (-4.25 ns
left at cold, 336 endpoints, RSZ-0062).

The detailed router then fell from 3,055 violations after its first
iteration (numbered 0) to 1,147, 1,005, 200 and 22, and stayed at 20 after
iterations 5 to 20, by then about a minute an iteration. All 20
were met3 spacing between an enable or rst_n pin on the right edge and VDD.
pdngen places a met4 stripe on the core's right edge (x 489.10 to
490.70 um), and its via stacks down to each met1 rail leave met3 pads of
489.11 to 490.69 um, which the route from the side pins (met3, from
490.99 um at the edge) cannot clear. At that rate the remaining 43
iterations would have taken about 45 minutes, so the run was stopped and
the detailed route rerun from the global route with ROUTE_ITERATIONS=8,
which keeps the antenna repair. It reached the same 20 after the fourth
iteration. The antenna repair then found and repaired 5 antenna
violations, and its reroute, capped at 8 iterations as well, left 40
violations of the same kind and no antenna net.

| Figure | Run 10 |
|---|---|
| violations | 45: 40 DRC (met3 spacing to VDD at the right edge), 0 antenna nets, 4 slew, 1 capacitance and 0 fanout violators |
| slack_slow_ns | -2.399 (setup, code_square[7] to scale[14]; hold +0.334) |
| slack_cold_ns | -3.897 (setup, code_now[3] to scale[14]; hold +0.145) |
| slack_fast_ns | +0.173 (removal at cell_en[10] after the reset synchroniser; setup +3.442) |
| slack_hot_ns | +0.198 (hold; setup +3.413) |
| annotation | every driver with a net annotated; 54 unannotated drivers without a net |
| enable delays tt, slow, fast | 1.153 to 1.383, 2.353 to 2.797, 0.795 to 0.960 ns |
| enable_max_ns | 2.797 (row at 3.5 ns) |
| logic_power_mw | 14.95: clock tree 2.44, registers 2.37, combinational 10.14 (row at 10 mW) |
| cells, flip-flops, area | 12,535, 440, 106,353 um2 |
| runtime_min | 49.6, the sum of the stage times with the rerun detailed route (16.9 minutes); the stopped 64-iteration route had taken 19 minutes more |
| report_min | 1.0 |

The slack and power figures are from this route, on the SPEF. The route was
stopped short of the router's own limit, so flow_violations is not yet
judged on a full route, but the 20 violations that it left had not changed
in 16 iterations.

Two fixes are open and neither has been run:

- **The edge stripe.** A core margin of a few um (CORE_MARGIN) would keep
  the side pins clear of the stripe's via pads, or the pins could be kept
  off that stretch of the edge. Run 8 converged on the first logic's larger
  die, whose stripe positions were not looked at.
- **Setup and power are in the RTL.** The worst setup paths at both 1.6 V
  corners end at scale[14], 3.9 ns over at cold after the flow's repair.
  The combinational part of the power (10.1 mW) is two thirds of the
  total. It includes the two refresh multipliers, which switch every edge
  on static pins, but their share has not been measured. The budget's
  estimate for a compact logic with free-running refresh was 8.4 to
  11.9 mW, with pacing or gating the refresh as the lever.

## The table-free logic closed (run 11)

Run 11 routed the logic as it now stands (RTL of c9e2fdf: the carry-save
tap chain with thirteen-row trees, the refresh every second edge on a
two-cycle path), with two changes to the flow: the area script for ABC
(ABC_AREA), which met both 1.6 V corners before layout in `make timing`,
and a core margin of 4 um (CORE_MARGIN), which keeps the side pins' met3
routes clear of the edge stripe's via pads. It ran `make flow-build` on 4
cores with one or two ngspice runs beside it.

Synthesis gave 16,453 cells and the repair after the clock tree left
-0.148 ns against its margins. The repair after global routing took 10.1
minutes and left -0.48 ns on the global route's estimates, at tap3_carry
and scale. The detailed router fell from 4,115 violations after its first
iteration to 1,689, 1,657, 330, 21, 1 and 0, and the antenna repair's
reroute from 326 to 0, in 12.5 minutes. On the SPEF every corner met.

| Figure | Run 11 |
|---|---|
| violations | 0: 0 DRC, 0 antenna nets, 0 slew, 0 capacitance and 0 fanout violators |
| slack_slow_ns | +0.405 (hold; setup +0.505) |
| slack_cold_ns | +0.082 (setup; hold +0.280) |
| slack_fast_ns | +0.191 (hold; setup +3.441) |
| slack_hot_ns | +0.203 (hold; setup +3.407) |
| annotation | every driver with a net annotated; 53 unannotated drivers without a net |
| enable delays tt, slow, fast | 1.162 to 1.383, 2.384 to 2.795, 0.801 to 0.966 ns |
| enable_max_ns | 2.795 (row at 3.5 ns) |
| logic_power_mw, seeded code stream | 13.14: clock tree 2.77, registers 2.40, combinational 7.98 (row at 10 mW) |
| logic_power_full_code_mw, code 63 | 6.08: clock tree 2.77, registers 2.13, combinational 1.19 |
| cells, flip-flops, area | 16,404, 443, 99,891 um2 |
| runtime_min | 33.4 on 4 cores (aim 15) |
| report_min | 0.8 |

The full-code power run was added to the bench after this route, and was
run by hand on its netlist with the bench's own stimulus and power script.
The CI run of 387a9cd then built the flow from scratch with both power runs
and read every figure of the table above to the last digit, in 59.7
minutes beside the whole-circuit runs. The estimates after global routing were 0.5 ns more
pessimistic at cold than the SPEF.

The power row is missed. The seeded stream jumps across the full code
range, so every Booth row and tree switches on most edges, and that
combinational part (8 mW) is the one that a full-code or slowly moving code
does not pay. The zero-delay gate-level run leaves glitch power out, so the
figures are low by that share.

## The bench as CI runs it

CI runs the full route: `make flow-build` with ROUTE_ITERATIONS at its
default of 64, then the routed report and the power run. Runs 1 to 8 stopped
the router after its first iteration in CI, and skipped the antenna repair
with it, because each reroute after a repair is a single iteration as well:
on commit cfe127f it took the 6,831 violations of the first iteration to
12,457, 17,932 and finally 17,544, and added about 8 minutes. The same skip
still applies to a development route with ROUTE_ITERATIONS=0.

The build is the make target flow-build, which reruns flow/run.sh only when
the RTL, one of the flow's own files, the power testbench or the Python that
writes its stimulus is newer than the stamp of the last complete build with
the same ROUTE_ITERATIONS. .ci/run starts it in the background before the
tests, and the bench (flow/bench.sh) takes the same lock and make target, so
it waits for that build and reads it. signoff starts the benches in the order
of the rows, which put the flow behind the eight top runs and the model runs
in the CI run of 2cb0463.

The CI run of commit 068230c, on the first logic with the capped route and
without the SPEF read back, printed 6,841 violations (6,831 in the router's
DRC report, 10 antenna nets), slack_slow_ns +0.312 (hold; setup +0.664),
slack_fast_ns +0.173 (hold; setup +3.541), 14,947 cells and 127,530 um2 in
35.8 minutes on 4 cores beside the whole-circuit runs.
