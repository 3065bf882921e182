LO tree leaf duty on an ideal supply
.include bench_parts.spice
.param lo_swing=0.14

* SUPPLY
vsupply vdd 0 {vdd}

* LO SOURCE
* The datasheet's smallest swing behind 50 ohm. The second source holds
* lo_open at the LO's mean for the operating point and drops out over the
* first edge. A start from the low level would leave amp_in half a swing
* off its bias, and once the amplifier clips that recovers with Rf Cc.
vlo_square lo_mid 0 pulse({-lo_swing/2} {lo_swing/2} 0 62.5p 62.5p {0.5/915e6-62.5p} {1/915e6})
vlo_centre lo_open lo_mid pwl(0 {lo_swing/2} 62.5p 0)
rlo lo_open lo_in 50

* RECEIVER, TREE AND ARRAY
xreceiver lo_in lo_buf vdd 0 lo_receiver
xtree lo_buf leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13
+ leaf14 leaf15 vdd 0 lo_tree
xarray leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 rf_out vdd 0 dac_array
xload rf_out rf_load bench_load

.control
set num_threads=1
save v(vdd) v(leaf0) v(leaf1) v(leaf2) v(leaf3) v(leaf4) v(leaf5) v(leaf6) v(leaf7)
+ v(leaf8) v(leaf9) v(leaf10) v(leaf11) v(leaf12) v(leaf13) v(leaf14) v(leaf15)
tran 10p 60n 0 100p

linearize
let rail = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata lorx_duty.dat rail v(leaf0) v(leaf1) v(leaf2) v(leaf3) v(leaf4) v(leaf5) v(leaf6) v(leaf7)
+ v(leaf8) v(leaf9) v(leaf10) v(leaf11) v(leaf12) v(leaf13) v(leaf14) v(leaf15)
.endc
.end
