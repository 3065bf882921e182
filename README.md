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

RESULTS_TABLE

## Set-up

The project needs the `signoff` sign-off command, ngspice 45 with d_cosim and
Icarus Verilog, Yosys with read_slang, OpenSTA, Python 3 with NumPy and
pytest, and the sky130A PDK under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending`.

```
make top     # the whole circuit at typical: capture, trim, trimmed run, stiff reference
make test    # unit tests of the trim, measurements, predistorter model and start-up measurement
```

`bash .ci/run` installs the Python packages, runs the tests and the logic
timing run, runs `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One block a file: `lo_receiver`, `lo_tree`, `dac_array`, `decap_grid`, and `hulda_core` above them |
| `rtl/` | `hulda_logic`, the predistorter and decoder |
| `tb/` | Bench parts, the LO receiver benches, the d_cosim wrapper and the RTL check |
| `hulda/` | The trim, the measurements, the bit-exact predistorter model and the top bench |
| `flow/` | The synthesis and timing run of the logic |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review, design notes and plots |
