# Whole-circuit CPU time

The whole circuit is about 780 MOSFETs, the d_cosim logic and the bench
network. Its CPU time is set by the LO edges, which move every node of the
receiver, tree and array twice a cycle.

## Substrate branch and xtrtol

The first bench reached the bench ground from the macro's vss only through
the 1 nH package leg. The macro then rang against the few fF that reach
ground at 17 to 53 GHz after every LO edge, and XSPICE had reduced trtol to
1. The bench supply now has a substrate branch of 5 pF and 10 ohm from vss to
ground, and the top deck sets `xtrtol=7`.

We compared one short whole-circuit run at tt (code 0, then a 16 to 63 step
with 12 samples at 63, 215 ns, logic in bypass) before and after, on the
same netlists, with three to five other ngspice runs on the machine:

| Bench supply | ngspice seconds | Iterations | Pout | First sample after the step |
|---|---|---|---|---|
| Package legs only, trtol 1 | 578 | 104,221 | 6.549 dBm | 0.95091 of settled |
| With the substrate branch, xtrtol 7 | 287 | 56,032 | 6.518 dBm | 0.95095 of settled |

The run takes half the time and half the iterations. Pout moves by 0.03 dB
and the first sample by 4e-5 of full scale.

## Top bench

`make top` at tt (2026-12-20, schematic array, five to seven other ngspice
runs on 8 cores) took these ngspice seconds:

| Run | Simulated | Seconds | Seconds per ns |
|---|---|---|---|
| capture | 990 ns | 1208 | 1.22 |
| stiff reference | 238 ns | 336 | 1.41 |
| trimmed | 727 ns | 897 | 1.23 |

The capture and the reference run side by side, so a corner takes about 35
minutes of wall time.

With the drawn array extracted (Magic, capacitance only) the same bench at
slow and fast (`signoff sim`, commit d765b62, seven to nine ngspice runs on
8 cores) took 2264 and 2284 seconds for the capture (2.3 s/ns), 513 and 530
for the reference and 1735 and 1820 for the trimmed run, about 70 minutes
of wall time a corner. The extracted array has 715 devices, since the last
stage is drawn as three fingers, and 4481 capacitors, 2888 of them couplings
under 0.1 fF that hold 4% of its 1082 fF.

## Lumped extraction

`make extract` moves every coupling capacitor under 0.1 fF to ground at both
of its nodes and sums them per node, so every node keeps its total
capacitance. The whole-circuit configurations simulate that copy. On the
short run at tt, side by side on the same loaded machine:

| Pair | Array netlist | ngspice seconds | Pout | First sample after the step |
|---|---|---|---|---|
| 1 | Magic's extraction | 575 | 6.6543 dBm | 0.95032 of settled |
| 1 | couplings under 0.1 fF dropped | 440 | 6.6805 dBm | 0.95035 of settled |
| 2 | Magic's extraction | 637 | 6.6543 dBm | 0.95032 of settled |
| 2 | couplings under 0.1 fF moved to ground (2000 capacitors) | 519 | 6.6560 dBm | 0.95018 of settled |

Moving them to ground saves 18% and keeps Pout within 0.002 dB. Dropping
them saves more but reads 0.026 dB high. The array's own configuration
keeps Magic's extraction for its row.

## Merged fingers and a 30 ps step

Magic extracts each finger of a multi-finger device as its own transistor,
so the array's 650 transistors came out as 906. `make extract` now merges
fingers with the same terminals, model, width and length into one instance
with m and mult (the kit's mismatch term takes the fingers' total area
from mult). The same short run at tt, side by side on the same machine,
read exactly the same figures:

| Array netlist | ngspice seconds | Pout | First sample after the step |
|---|---|---|---|
| 906 transistors | 465 | 6.6595 dBm | 0.95174 of settled |
| 650 instances with m | 349 | 6.6595 dBm | 0.95174 of settled |

The top deck's largest time step was 20 ps. With the merged array and the
clk_code phase set again, the short run at tt gave (two runs at a time,
other jobs on the machine):

| Largest step | ngspice seconds | Iterations | Pout | First sample after the step |
|---|---|---|---|---|
| 10 ps | 649 | 87,937 | 6.6656 dBm | 0.94998 of settled |
| 20 ps | 414 to 435 | 56,569 | 6.6584 dBm | 0.95046 of settled |
| 30 ps | 311 | 46,811 | 6.6497 dBm | 0.95064 of settled |
| 50 ps | 281 | 39,355 | 6.6332 dBm | 0.95272 of settled |

From 20 to 30 ps Pout moves by 0.009 dB and the first sample by 0.02% of
full scale, less than from 10 to 20 ps (0.007 dB and 0.05%). At 50 ps the
first sample moves by 0.23%, a third of the step error's limit. The top
deck now uses 30 ps. Moving every coupling under 0.5 fF that does not
touch rf_out to ground as well saved only 3.5% on the same run, and was
not taken.

## Shorter staircase

The nine-code INL staircase now holds each level for five samples instead
of six, and the runs open with three samples of code 0 instead of eight,
since the staircase's first level is code 0 and the logic needs eight (the
design review has the reason for five). The capture shrinks from 110 to 96
samples (998 to 876 ns simulated), the trimmed run at a corner from 80 to 66
(736 to 614 ns), and a mismatch sample's trimmed run from 62 to 48. The top
bench at tt, slow and fast (`signoff sim -j 3`, `--samples 0`, beside a
four-thread flow run on 8 cores) read:

| Figure | tt | slow | fast |
|---|---|---|---|
| capture, ngspice seconds (per ns) | 1247 (1.42) | 1233 (1.41) | 1217 (1.39) |
| trimmed run, ngspice seconds (per ns) | 738 (1.20) | 724 (1.18) | 697 (1.14) |
| step_pct, %FS (CI run of 2cb0463) | 0.173 (0.172) | 0.168 (0.168) | 0.242 (0.242) |
| inl_lsb, LSB (CI run of 2cb0463) | 0.259 (0.258) | 0.322 (0.321) | 0.217 (0.217) |
| pout_dbm, dBm (CI run of 2cb0463) | 6.545 (6.545) | 5.819 (5.819) | 7.006 (7.006) |

The step error and Pout moved by at most 0.001 in their units, INL by
0.001 LSB, and a corner's chain of capture and trimmed run is 28 samples
shorter.

## CI

The CI run of commit a850bf7 took 69 minutes, 61 of them for the
benches of signoff/hulda.toml, with captures at 2.2 to 2.3 seconds per ns
and trimmed runs at 1.8 to 2.0.

The CI run of commit 2cb0463 (clean clone, empty HOME, 8 cores) took
62 minutes, with the merged fingers, the 30 ps step, and the model,
logic and flow benches added. The configuration ran on ten core tokens,
with the two short configurations beside it on two more:

| Stage | Wall time |
|---|---|
| Tests and extraction | 4 minutes |
| Top bench, eight runs side by side | 48 minutes |
| Flow bench (4 cores), started after the top runs and the model runs at slow and tt had their tokens | 38.8 minutes, ending 53 minutes into the configuration |
| Planted faults, run after every bench had ended | about 8 minutes |

| Run | Simulated | Seconds | Seconds per ns |
|---|---|---|---|
| capture | 998 ns | 1657 to 1797 | 1.7 to 1.8 |
| stiff reference | 211 ns | 478 to 526 | 2.3 to 2.5 |
| trimmed, corners | 736 ns | 1140 to 1201 | 1.5 to 1.6 |
| trimmed, mismatch samples | 579 ns | 937 to 1006 | 1.6 to 1.7 |

The whole-circuit runs took about a quarter less per ns than in the run of
a850bf7, although the flow's four threads and the model benches shared the
cores with them. The run is over the 60 minutes allowed because the flow
bench did not start with the top runs, as its place in the configuration
was meant to make it, and the faults waited for it. Next: a shorter flow
bench (its detailed routing had not been seen to converge, the pending row),
and fewer tokens for the configuration, so that the flow's threads do not
slow the whole-circuit runs.

The CI run of commit 068230c (clean clone, empty HOME, 8 cores) took 51
minutes, with the shorter staircase, the flow built in the background from
the start, and the capped route without the antenna reroutes:

| Stage | Wall time |
|---|---|
| Tests and extraction | 1 minute |
| Flow build (4 cores), from the start of CI | 35.8 minutes |
| Top bench, eight runs side by side, from the start of sign-off | 44.3 minutes |
| Planted faults, run after every bench had ended | 5.8 minutes |

| Run | Simulated | Seconds | Seconds per ns |
|---|---|---|---|
| capture | 876 ns | 1712 to 1819 | 2.0 to 2.1 |
| stiff reference | 211 ns | 585 to 597 | 2.8 |
| trimmed, corners | 614 ns | 849 to 870 | 1.4 |
| trimmed, mismatch samples | 456 ns | 652 to 689 | 1.4 to 1.5 |

The captures ran beside the flow's four threads, the references and the
model runs, about nineteen busy threads on eight cores, and took longer
per ns than in the run of 2cb0463; the trimmed runs, which ran after the
flow had ended, took less. The seconds in these tables, and in the tables
above, are the wall time of each ngspice process, which the top bench
printed as cpu_s_capture and the like and now prints as wall_s_capture;
cpu_s_total is the CPU time of all its runs. The aim of 30 minutes is not
reached: the eight whole-circuit chains alone take about 44 minutes on
eight cores.

A second CI run, on commit 4ea6806 (the same design with the top bench's
seconds renamed), took 49 minutes with the same figures: the flow build
35.9 minutes, the captures 1759 to 1895 seconds and the trimmed runs 527
to 719 seconds of wall time.

## Runs side by side, tried and not taken

A corner's chain is the capture (96 samples, beside the stiff reference),
the trim and the trimmed run (66 samples). We tried the capture as two
segments cut where the bursts begin, and the trimmed run as a staircase run
beside a step run, each segment replaying the ten samples before its cut
(87 ns, over five time constants of the regulator's 16 ns tail). On the
trim's synthetic cases the joined capture equalled one run's to 1e-15 and
gave the same pins, and on the envelope model with the bench network's
whole tail it moved by 8.3e-6 of full scale. With five samples of history
the budget droop's joined capture moved by 1.8e-4, and with none its
predicted step error rose from 0.21% to 2.0%.

The top bench at tt (`signoff sim signoff/hulda.toml top --corner tt
--samples 0`, commit a7ace79 and a branch with the split runs, 4 to 10
other processes on 8 cores) gave:

| Figure | One run each | Side by side |
|---|---|---|
| pout_dbm (bypass) | 6.5448 (6.6502) | 6.5452 (6.6500) |
| inl_lsb (bypass) | 0.25905 (0.10626) | 0.25905 (0.10626) |
| step_pct (bypass) | 0.17336 (0.72105) | 0.17824 (0.71857) |
| Bench wall time | 32.5 minutes | 22.9 minutes |
| Bench CPU time | 2130 s | 2599 s |
| Whole-circuit time simulated | 1.70 us | 2.09 us |

The step error moved by as much as a rerun of the old trimmed run shifted
by two code periods moved it (-0.0026 %FS), which is the simulator's own
noise at reltol 2e-3. The chain is 30% shorter, but CI runs eight chains
on eight cores, so it is bound by the whole-circuit work, which the
replayed histories raise by 15%. A schedule calculation calibrated on the
CI run of 068230c (not a run) gives 47 minutes for the top bench with the
split runs against 44 without, and 49 and 57 minutes with 8 and 6 tokens
instead of 10. The split was not taken, because it costs CPU time on every
machine and wall time on this one. `make top` alone would gain 10 minutes.

CI at 30 minutes needs the whole-circuit work near 9 us, against 13.3 us.
Eight captures hold 7.0 us of it. On the budget droop with envelope noise
of 1e-4 of full scale over capture seeds 1 to 20, the predicted step error
stayed at 0.209% and the settled INL at 0.148 LSB with 24, 12 or 8 random
codes in the capture (a study of the trim's synthetic cases). Eight random
codes would save about 1.1 us, once a transistor run shows the figures
unchanged; it has not been run.

The model bench now runs its decap runs ahead of its table run instead of
beside it, so that it holds one ngspice process a token; the decap runs took
1.1 s at tt.

## CI with the table-free logic's full route

The CI run of commit 387a9cd (`bash .ci/run` in a clean clone beside a copy
of the shared folder, empty HOME, CI=true, 8 cores) ended with exit 0
after 68 minutes. The machine's busy time over the run, read from
/proc/stat, was about 390 CPU-minutes, with nothing else running beside it.

| Stage | Wall time |
|---|---|
| Tests and extraction | about 4 minutes |
| Top bench, eight runs side by side, from the start of CI | about 45 minutes |
| Flow build, full route, 4 threads, from the start of CI | 59.7 minutes, then 1.5 minutes of reports and power runs |
| Sign-off spec checks, bound by the flow bench waiting for the build | 59.9 minutes |
| Planted faults, after every bench had ended | 7.0 minutes |

The flow's full route now sets the critical path: it took 33.4 minutes with
one or two other runs beside it (run 11 of the flow note) and 59.7 minutes
beside the eight top runs. The top bench's chains took about as long as in
the CI run of 068230c. The aim of 30 minutes is not reached, and stands in
`signoff/pending`.

The CI run of commit 3b0eff5 (the same design and benches, with documents
changed) ended with exit 0 after 49.6 minutes and about 309 CPU-minutes
from /proc/stat, under the same conditions. Each of the 21 figures in its
sign-off report equals the README's to the digits printed there.

| Stage | Wall time |
|---|---|
| Top bench, eight runs side by side, from the start of CI | 35.8 minutes |
| Flow build, full route, 4 threads, from the start of CI | 43.8 minutes, then 1 minute of reports and power runs |
| Planted faults, after every bench had ended | 4.8 minutes |

The flow build again set the critical path. It took 43.8 minutes against
59.7 in the run before, with the same netlist and router settings. The
load on the machine beside it was not recorded in either run.
