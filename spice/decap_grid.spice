* Hulda on-chip decoupling

.subckt decap_grid vdd vss
* MOS capacitors
* A 5 x 1.5 um gate holds 60.5 fF in inversion at 1.8 V (AC run at tt), so
* 4960 of them give 300 pF in 37,200 um2 of gate, about 58,000 um2 drawn
* with contacts and taps. The channel resistance grows as L squared for a
* given area, so the fingers stay short. One finger measures 1.10 kohm
* from drain to source at tt (DC run, 10 mV), which the channel spreads as
* R/12, so the bank adds 0.019 ohm of ESR that the quasi-static model does
* not show in an AC run.
xmos vss gate_vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4960

* Estimated strap resistance of the vdd and vss grid
rgrid_vdd vdd gate_vdd 0.05
.ends decap_grid
