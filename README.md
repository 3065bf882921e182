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

Figures from the CI run of commit a850bf7 (`bash .ci/run` in a clean clone
with an empty HOME, 2026-12-20, 8 cores, 69 minutes), unless a note says
otherwise. The whole-circuit rows simulate the extracted array (its lumped
copy, `make extract`) with the receiver, tree and decoupling as schematics.
Trimmed figures come first, with bypass in parentheses. The model rows have
no figure because the envelope model is not built yet.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| Output power at full code | at least 2 dBm | 6.56 (6.66) dBm | 5.78 (5.99) dBm | 7.03 (7.13) dBm | extracted array | met |
| Output power of the array alone, full code | at least 2 dBm | 6.86 dBm | 6.24 dBm | 7.33 dBm | extracted array | met |
| Supply power at full code | at most 30 mW | 14.5 (14.6) mW | | | extracted array | met |
| Static INL over nine codes | at most 0.8 LSB | 0.26 (0.11) | 0.26 (0.22) | 0.40 (0.13) | extracted array | met |
| Static INL under mismatch, 5 samples at tt | at most 0.8 LSB | 0.258 to 0.274 (0.105 to 0.120) | | | extracted array | met |
| INL of the array alone under mismatch, 30 samples at tt, untrimmed | at most 0.8 LSB | 0.098 to 0.128 (mean 0.109, sigma 0.008) [1] | | | extracted array | met |
| Step error, 16 to 63 | at most 0.6% FS | 0.200 (0.637) | 0.150 (0.910) | 0.240 (0.898) | extracted array | met |
| Step error cut by the predistorter (stretch) | at least 3 | 3.2 | 6.1 | 3.7 | extracted array | met |
| AM second harmonic at 1 MHz, 80% | at most -36 dBc | | | | model | not built |
| Model against transistors | at most 3% | | | | model | not built |
| LO receiver start-up at a 0.14 V LO | at most 200 ns | 4.74 ns | 5.99 ns | 3.60 ns | extracted array | met |
| LO receiver phase margin | at least 45 deg | 91.2 deg | 85.2 deg | 96.9 deg | schematic | met |
| Logic setup slack, ss_100C_1v60, 5% derate | at least 0 ns | +0.247 ns | | | synthesis, unplaced | the routed flow rows are pending |

- [1] `make mismatch` on commit 6ad676e (the mismatch note).

The trimmed INL is above bypass because the trim's static term h_0 g
carries the array's own shape, which the logic then applies. The enables
change at 293 deg of the LO cycle at the NAND inputs at tt (0 deg at the
LO's rising edge there), 261 deg at slow and 308 deg at fast. The clk_code
phase was set for the first receiver, which put tt at 270 deg, the middle
of the LO-low half. The resized receiver delays the LO less, and the phase
has not been set again (`signoff/pending`). The receiver keeps every tree
leaf within 45 to 55% duty down to a 0.14 V LO (peak-to-peak, open circuit
behind 50 ohm) at the locked and the crossed corners, and the start-up
bench runs at that swing. The NAND inputs see the LO inverted: a leaf is
the fifth inversion from lo_in. `signoff/crossed.toml` runs the receiver,
tree, array and decoupling at four crossed corners, where every row was
met in the same CI run. `signoff/pending` lists every figure not met yet
and every part not built yet.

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

`make top` takes about 45 minutes on two cores and exits non-zero while a
row that it judges is missed. `bash .ci/run` runs the tests, extracts the
array and runs `signoff run` on each configuration in `signoff/`, then
prints `signoff/pending`. Other targets:

| Target | What it runs |
|---|---|
| `make model` | The model bench at typical: block tables, decap runs, trim on the model, AM run, full-code transistor run |
| `make model-records` | The longer model records at typical: 64-code AM-AM and AM-PM, a 64-period AM spectrum, the trim over 20 capture seeds |
| `make mismatch` | 30 mismatch samples of the array alone |
| `make timing` | A pre-layout synthesis and timing run of the logic at ss_100C_1v60 |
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
