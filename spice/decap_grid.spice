* Hulda on-chip decoupling

.subckt decap_grid vdd vss
* MOS capacitors
* A 5 x 5 um gate holds 0.186 pF in inversion at 1.8 V, so 1520 of them
* give 300 pF in 38,000 um2 of gate. The drawn grid spreads them over about
* 58,000 um2 with contacts and taps. L stays at 5 um, which keeps the
* channel's series resistance near 0.05 ohm for the whole bank.
xmos vss gate_vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1520

* Estimated strap resistance of the vdd and vss grid
rgrid_vdd vdd gate_vdd 0.05
.ends decap_grid
