* Hulda bench parts outside the macro

* REGULATOR AND PACKAGE
* src is the regulator's ideal source node. 1 ohm at DC rises to 5 ohm
* above 10 MHz (zero at 2 MHz, pole at 10 MHz). Both package legs carry
* 1 nH and 0.3 ohm.
.subckt bench_supply src vdd_pin vss_pin
rreg_dc src reg_mid 1
rreg_hf reg_mid reg_out 4
lreg reg_mid reg_out 63.7n
lpkg_vdd reg_out pkg_vdd 1n
rpkg_vdd pkg_vdd vdd_pin 0.3
lpkg_vss 0 pkg_vss 1n
rpkg_vss pkg_vss vdd_pin 0.3

* SUBSTRATE
* A die on a grounded paddle reaches the bench ground through its
* substrate. Without this branch the macro floats on the 1 nH legs and
* rings at 17 to 53 GHz against the few fF that reach ground, which costs
* many time steps at every LO edge.
csubstrate vss_pin substrate 5p
rsubstrate substrate 0 10
.ends bench_supply

* LO SOURCE
* 915 MHz square, 0.8 V peak-to-peak open circuit behind 50 ohm. 50 ps
* from 10 to 90% is a 62.5 ps linear ramp. delay shifts the first edge.
.subckt bench_lo lo_out delay=0
vlo lo_open 0 pulse(-0.4 0.4 {delay} 62.5p 62.5p {0.5/915e6-62.5p} {1/915e6})
rlo lo_open lo_out 50
.ends bench_lo

* OUTPUT NETWORK
* ls resonates the array's capacitance at 915 MHz with Q 15. The L-match
* (Q 30 inductor, ideal shunt capacitor) presents about 100 ohm at rf_node.
.subckt bench_load rf_in load ls=13.5n
lser rf_in ser_mid {ls}
rser ser_mid rf_node {2*3.14159265*915e6*ls/15}
cmatch rf_node 0 1.74p
lmatch rf_node match_mid 8.70n
rmatch match_mid load {2*3.14159265*915e6*8.70e-9/30}
rload load 0 50
.ends bench_load
