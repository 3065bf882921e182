Capacitor array at full code into the bench load
* A block bench: the array sits on an ideal vdd, so the figure leaves out
* the supply droop that the whole-circuit bench carries.
.include bench_parts.spice
.include ../spice/dac_array.spice

.param lo_hz=915e6

* SUPPLY
vsupply vdd 0 {vdd}

* LO AND LEAF DRIVERS
* A 915 MHz square with 50 ps edges (10 to 90%) behind 100 ohm stands for a
* tree branch. Each leaf driver has the tree's leaf size and drives one leaf.
vlo lo_open 0 pulse(0 {vdd} 0 62.5p 62.5p {0.5/lo_hz-62.5p} {1/lo_hz})
rlo lo_open branch 100
.subckt leaf_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends leaf_driver
xleaf0 branch leaf0 vdd 0 leaf_driver
xleaf1 branch leaf1 vdd 0 leaf_driver
xleaf2 branch leaf2 vdd 0 leaf_driver
xleaf3 branch leaf3 vdd 0 leaf_driver
xleaf4 branch leaf4 vdd 0 leaf_driver
xleaf5 branch leaf5 vdd 0 leaf_driver
xleaf6 branch leaf6 vdd 0 leaf_driver
xleaf7 branch leaf7 vdd 0 leaf_driver
xleaf8 branch leaf8 vdd 0 leaf_driver
xleaf9 branch leaf9 vdd 0 leaf_driver
xleaf10 branch leaf10 vdd 0 leaf_driver
xleaf11 branch leaf11 vdd 0 leaf_driver
xleaf12 branch leaf12 vdd 0 leaf_driver
xleaf13 branch leaf13 vdd 0 leaf_driver
xleaf14 branch leaf14 vdd 0 leaf_driver
xleaf15 branch leaf15 vdd 0 leaf_driver

* FULL CODE
* Every enable is held high through 1 kohm, as by a logic output.
ven en_high 0 {vdd}
ren en_high en 1k

* ARRAY
xarray leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15
+ en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en en
+ en rf_out vdd 0 dac_array

* OUTPUT NETWORK
* 13.3 nH resonates about 2.27 pF at 915 MHz (hand calculation).
xload rf_out load bench_load ls=13.3n

.control
set num_threads=1
save v(load)

* 14 LO cycles
* The 40 ps largest step keeps a corner under a minute. A 10 ps largest
* step read 0.06 dB higher at tt.
tran 10p 15.3005n 0 40p
linearize v(load)

* LO bin over the last eight of 14 whole cycles
let period = 1/915e6
let omega = 2*pi/period
let window = time ge (14 - 8)*period
let inphase = 2*mean(v(load)*cos(omega*time)*window)/mean(window)
let quadrature = 2*mean(v(load)*sin(omega*time)*window)/mean(window)
let amplitude = sqrt(inphase^2 + quadrature^2)
let pout_dbm = 10*log10(amplitude^2/(2*50)/1e-3)
print pout_dbm
.endc
.end
