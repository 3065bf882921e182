# Hulda

Hulda is a 6-bit polar switched-capacitor RF-DAC hard macro for the amplitude
path of a 915 MHz transmitter on SkyWater SKY130 (sky130A). A 6-bit code at
114.375 MS/s (LO/8) sets how many of 63 unit capacitors switch with the LO,
and a half-LSB and a quarter-LSB cell give the predistorter quarter-LSB steps.
The array's own switching current droops the shared supply rail. A digital
supply-network predistorter estimates that droop from the code history and
rescales each code to cancel it, with coefficients that a production trim
fits from the output envelope.

```
             +----------------------------- hulda_core (vdd) -----------------------------+
  lo_in ---->| lo_receiver --> lo_tree --(65 LO)--> dac_array --(common top plate)--> rf_out ---> Ls (Q 15) --> L-match --> 50 ohm
             | decap_grid (vdd to vss)                  ^ cell_en[62:0], half_en, quarter_en   |
             +------------------------------------------|-------------------------------------+
  code[5:0], clk_code, rst_n, pd_* --> hulda_logic (vccd): code reg -> droop estimate -> scale -> decode reg
  bench supply: source --> regulator model --> package (vdd and vss legs) --> vdd, vss pins
```

## Results

Figures from the CI run of commit 387a9cd (`bash .ci/run` in a clean clone
with an empty HOME, 2026-12-21, 8 cores, 68 minutes). Trimmed figures come
first, with bypass in parentheses. "Extracted array" marks whole-circuit
runs with the array as extracted and the receiver, tree and decoupling as
schematics. The datasheet (`doc/datasheet.md`) has the same table with the
pins, registers, trim procedure and application circuit.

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

| Logic | Figure | Limit | Status |
|---|---|---|---|
| Mismatches against the bit-exact model (Icarus) | 0 | 0 | met |
| Outputs unknown after reset (Icarus) | 0 | 0 | met |
| Routing violations after the stock flow (DRC, antenna, slew, capacitance, fanout) | 0 | 0 | met |
| Worst slack at ss_100C_1v60, 5% derate, on the SPEF | +0.405 ns (hold; setup +0.505) | at least 0 | met |
| Worst slack at ss_n40C_1v60, 5% derate, on the SPEF | +0.082 ns (setup) | at least 0 | met |
| Worst slack at ff_n40C_1v95, 5% derate, on the SPEF | +0.191 ns (hold) | at least 0 | met |
| Worst slack at ff_100C_1v95, 5% derate, on the SPEF | +0.203 ns (hold) | at least 0 | met |
| Latest clk_code-to-enable delay (tt, ss_n40C_1v60 and ff_100C_1v95 Liberty) | 2.795 ns | at most 3.5 ns | met |
| Logic power on vccd at tt, seeded code stream | 13.14 mW | at most 10 mW | missed, pending |
| Logic power on vccd at tt, code 63 | 6.08 mW | | |
| Cells, flip-flops (routed) | 16,404, 443 | under 8,000, under 450 | cells missed, pending |

The logic figures are from the same CI run, whose flow build read the same
figures as run 11 of the flow note to the last digit. At full code and tt
the macro draws 14.55 mW on vdd and 6.08 mW on vccd in that run, 20.6 mW in
all against 30 mW.

Every row of the specification is met. The logic's power with the seeded
code stream, its cell count and the CI time stand in `signoff/pending`
against the project's own targets. The stretch
row (step error cut at least 3 at tt) is met at tt. At the slow corner the
cut falls below 3 once the enables carry the routed logic delay. Four
planted faults are caught: the receiver's feedback on the wrong node
(lorx_startup), a floating dummy top plate (LVS), the logic's clamp
compared as unsigned numbers (logic_bench), and the decap's gate and drain swapped,
which moves the model's bank from 300 to 15.3 pF (decap_model).
`signoff/crossed.toml` runs the receiver, tree, array and decoupling at four
crossed corners, and `signoff/dac_array.toml` holds the drawn array's DRC,
LVS and full-code row; both passed in the same CI run.

## Set-up

The project needs the `signoff` sign-off command, ngspice 45 with d_cosim and
Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts at
`$FLOW_HOME`, Magic, netgen, KLayout's Python module, Python 3, and the
sky130A PDK under `$PDK_ROOT`. The Makefile installs the Python packages that
the project imports. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

```
make top     # the whole circuit at typical: capture, trim, trimmed run, stiff reference
make test    # unit tests of the trim, model, measurements, logic bench, flow reports and plots
```

`make top` takes about 35 minutes on two cores and exits non-zero while a
row that it judges is missed. `bash .ci/run` runs the tests, extracts the
array, starts the logic's flow in the background and runs `signoff run` on
each configuration in `signoff/`, then prints `signoff/pending`. It took 49.6
minutes and about 309 CPU-minutes on 8 cores in the CI run of 3b0eff5
(CPU note). Other targets:

| Target | What it runs |
|---|---|
| `make model` | The model bench at typical: block tables, decap runs, trim on the model, AM run, full-code transistor run |
| `make model-records` | The longer model records at typical: 64-code AM-AM and AM-PM, a 64-period AM spectrum, the trim over 20 capture seeds |
| `make mismatch` | 30 mismatch samples of the array alone |
| `make flow` | The logic's stock OpenROAD flow with the full route, its SPEF-timed report and gate-level power run, as CI runs it, and its figures; `make flow-build ROUTE_ITERATIONS=0` stops the router after its first iteration for a quicker development route |
| `make timing` | A pre-layout synthesis and timing run of the logic at ss_100C_1v60 and ss_n40C_1v60, mapped as the flow maps it |
| `make layout`, `make extract` | The array's GDS, and its extraction for the whole-circuit benches |
| `make plots` | The datasheet plots, from the model and top runs that `signoff run` leaves |

## Files

| Folder | Contents |
|---|---|
| `spice/` | One block a file: `lo_receiver`, `lo_tree`, `dac_array`, `decap_grid`, and `hulda_core` above them |
| `rtl/` | `hulda_logic`, the predistorter and decoder |
| `tb/` | Bench parts, the LO receiver benches, the d_cosim wrapper, the logic's testbench and reset test |
| `hulda/` | The trim, the envelope model and its bench, the measurements, the bit-exact predistorter model, the top, logic and flow benches, and the plots |
| `flow/` | The stock OpenROAD flow of the logic, and the pre-layout timing run |
| `layout/` | The array's layout generator (klayout.db), its extraction clean-up and its plot |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | The datasheet, the design review, design notes and plots |
