# Envelope model

The envelope model (hulda/model.py) works per code period. The
predistorter's bit-exact model gives the played level y[k] in quarter LSB.
The block table gives the array's supply current I(y) and the envelope at
the load A(y) on a stiff supply, interpolated linearly over y between the
table's codes. The current drives a state-space model of the bench supply,
and the envelope of sample k is A(y[k]) times the mean rail over that
sample, over the table's supply.

## Supply network

The network has five states: the regulator inductor current, the vdd and
vss leg currents, the decap voltage and the substrate capacitor voltage.
Its element values are read from the bench_supply subcircuit, and the model
refuses a bench supply whose elements or nodes differ from the ones that
its equations are written for. The decap's C comes from the AC run of
decap_grid at 10 MHz, and its ESR is the AC run's real part (the strap)
plus the channel resistance of one finger from a DC run at 10 mV, as R/12
over the number of fingers.

The array current is held over each code period, so the network is
discretised exactly at the code period with a zero-order hold. The mean
rail over the whole period and over its last seven LO cycles comes from the
same matrix exponential, so the model's capture is read over the same
window as the tester reads the transistors.

A one-off ngspice run of bench_supply with the decap as 300 pF in series
with 0.0699 ohm and a current step from 2 to 8 mA matched the model's mean
rail per sample within 2 uV. Per amp of step, the droop over the first five
samples is 4.33, 3.72, 2.76, 2.24 and 1.95 ohm, settling to 1.6 ohm.

## Model bench

The `model` bench runs at each corner:

- the block table run: receiver, tree and extracted array on the stiff
  supply (the top bench's reference deck, bypass), one code period at each
  of codes 0, 8, 16, 24, 32, 40, 48, 56, 62 and 63, read over the last seven
  LO cycles
- the decap's AC run and the finger's DC run, beside the table run
- the trim on the model's own capture (the capture plan of seed 1)
- the AM run on the model, trimmed and in bypass
- one whole-circuit run through the bench supply with the model's trim in
  d_cosim, a code 0 sample and six samples at code 63, read over whole
  samples and compared with the model on the same codes

## Results

Runs of `signoff sim signoff/hulda.toml model --corner C` at each corner
on commit c5f7cbe, with two to six other ngspice runs on the machine:

| Figure | tt | slow | fast |
|---|---|---|---|
| am_h2_dbc, trimmed | -51.6 | -46.4 | -60.6 |
| am_h2_dbc, bypass | -49.5 | -52.3 | -49.4 |
| agreement_pct | 1.35 | 1.73 | 0.91 |
| Model full code, trimmed | 0.6811 V | 0.6302 V | 0.7157 V |
| Transistors full code, trimmed | 0.6720 V | 0.6195 V | 0.7093 V |
| Played full-code level | 249 | 248 | 249 |
| Decap C | 300.0 pF | 300.2 pF | 300.1 pF |
| Decap ESR (AC part) | 0.0699 (0.0513) ohm | 0.0658 (0.0513) ohm | 0.0731 (0.0513) ohm |
| d_ref pin | 79 | 9 | 97 |
| CPU seconds | 655 | 558 | 570 |

The model reads high at every corner. The transistors' RF current returns
through the vss package leg and the substrate branch, which the stiff
table run does not have, and the LO-rate ripple on the rail is not in a
per-sample model. With the decap's gate and drain swapped (a 15 pF bank)
the transistors' full-code amplitude rose by 0.54% and the agreement
improved to 0.81% at tt, so the offset is not the rail ripple alone.

At slow the trim on the model's capture takes its fallback scale (g1 at
its pin limit, g2 positive, d_ref of 9 steps), and the trimmed sideband is
6 dB above bypass. The model's 16 to 63 step error is still cut from 0.70%
to 0.16% (capture seed 1, table of this slow run). The trim's choice of
scale is already an open review item.

## CPU time

The table run simulates 159 ns and the full-code run 124 ns, each with the
top bench's 35 ns lead before the first clk_code edge. With two to six
other ngspice runs on the machine a corner took 558 to 655 CPU seconds, at
and above the 10 minutes allowed. The two leads are 70 ns of the 283, and
they are fixed in the top bench's deck.

## Longer records

`make model-records` runs tb/model_records.toml at tt: a 64-code block
run, the AM spectrum over 64 AM periods and the trim over capture seeds 1
to 20, each on the model. The run of commit cf14458 (2 to 5 other ngspice
runs on the machine) took 1447 CPU seconds, almost all in the 64-code run.
It leaves am_am_pm.csv, seed_spread.csv and the two spectra.

| Record | Trimmed | Bypass |
|---|---|---|
| INL over 64 codes, endpoint line | | 0.122 LSB (code 1) |
| DNL over 64 codes | | 0.122 LSB (code 0 to 1) |
| AM-PM, codes 1 to 63 | | 7.8 deg (code 8 against 63) |
| AM sidebands over 64 AM periods, 2nd, 3rd, 4th, 5th | -51.4, -74.5, -59.5, -69.2 dBc | -50.2, -61.8, -79.7, -69.4 dBc |
| am_h2_dbc over capture seeds 1 to 20 | -51.9 to -49.3 dBc (mean -51.1) | |
| Model step error, 16 to 63, over seeds 1 to 20 | 0.203 to 0.207% (mean 0.207%) | 0.78% |
| d_ref pin over seeds 1 to 20 | 43 to 58 | |

The code-0 phase is that of the leakage alone and is left out of the AM-PM.
With the 64-code table the trim of seed 1 sets d_ref to 49 steps, against
79 with the bench's ten-code table at tt, while the full-code level stays
at 249.
