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

Figures from the first CI run (`bash .ci/run` on commit 6b9a90e, 2026-12-19,
8 cores). Every transistor figure is from the schematic netlists with
estimated wire loads; the array is not drawn yet. The model rows have no
figure because the envelope model is not built yet.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| Output power at full code, trimmed | at least 2 dBm | 6.42 dBm | 5.85 dBm | 6.81 dBm | schematic | met (row pout asks for the extracted array) |
| Supply power at full code, trimmed | at most 30 mW | 12.9 mW | | | schematic | met |
| Static INL over nine codes, trimmed (bypass) | at most 0.8 LSB | 0.23 (0.04) | 0.21 (0.06) | 0.25 (0.04) | schematic | met |
| Static INL under mismatch, 5 samples at tt | at most 0.8 LSB | 0.06 to 0.28 | | | schematic | met |
| Step error, 16 to 63, trimmed (bypass) | at most 0.6% FS | 0.642 (0.627) | 0.952 (0.964) | 0.800 (0.788) | schematic | missed, pending |
| Step error cut by the predistorter (stretch) | at least 3 | 0.98 | | | schematic | missed |
| AM second harmonic at 1 MHz, 80% | at most -36 dBc | | | | model | not built |
| Model against transistors | at most 3% | | | | model | not built |
| LO receiver start-up | at most 200 ns | 0.32 ns | 0.38 ns | 0.26 ns | schematic | met |
| LO receiver phase margin | at least 45 deg | 91.7 deg | 92.5 deg | 93.6 deg | schematic | met |
| Logic setup slack, ss_100C_1v60, 5% derate | at least 0 ns | +0.247 ns | | | synthesis, unplaced | the routed flow rows are pending |

The enables change at 269 deg of the LO cycle at the NAND inputs at tt
(0 deg at the LO's rising edge there, so the middle of the LO-low half is
270 deg), 222 deg at slow and 293 deg at fast. The receiver is already
running when the rail reaches 90% in the start-up bench, so its start-up
figure is the wait for the next full LO cycle. `signoff/pending` lists every
figure not met yet and every part not built yet.

## Set-up

The project needs the `signoff` sign-off command, ngspice 45 with d_cosim and
Icarus Verilog, Yosys with read_slang, OpenROAD, Magic, netgen, KLayout's
Python module, Python 3, and the sky130A PDK under `$PDK_ROOT`. The Makefile
installs the Python packages that the project imports. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending`.

```
make top     # the whole circuit at typical: capture, trim, trimmed run, stiff reference
make test    # unit tests of the trim, measurements, predistorter model and start-up measurement
make layout  # the array's GDS in build/layout, which signoff/dac_array.toml signs off
```

`make top` takes about 40 minutes on two cores and exits non-zero while a
row that it judges is missed. `bash .ci/run` runs the tests and the logic
timing run, runs `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`. `make mismatch` runs 30 mismatch samples of the
array alone, and `make layout` draws the array.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One block a file: `lo_receiver`, `lo_tree`, `dac_array`, `decap_grid`, and `hulda_core` above them |
| `rtl/` | `hulda_logic`, the predistorter and decoder |
| `tb/` | Bench parts, the LO receiver benches, the d_cosim wrapper and the RTL check |
| `hulda/` | The trim, the measurements, the bit-exact predistorter model and the top bench |
| `flow/` | The synthesis and timing run of the logic |
| `layout/` | The array's layout generator (klayout.db) and its plot |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | The design review, design notes and plots |
