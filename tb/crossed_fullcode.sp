Full-code array output power and leaf duty on an ideal supply
.include bench_parts.spice
.option klu
.param lo_period={1/915e6}

* SUPPLY
vsupply vdd 0 {vdd}

* ENABLES
* Full code holds the 63 unit cells on and the half and quarter cells off.
* The 16 ohm stands for 63 buf_2 outputs of 1 kohm in parallel.
renable vdd enable 16

* LO SOURCE
* The bench LO (0.8 V behind 50 ohm), with a second source that holds
* lo_open at the LO's mean for the operating point and drops out over the
* first edge, so the receiver's bias starts centred.
vlo_square lo_mid 0 pulse(-0.4 0.4 0 62.5p 62.5p {lo_period/2-62.5p} {lo_period})
vlo_centre lo_open lo_mid pwl(0 0.4 62.5p 0)
rlo lo_open lo_in 50

* RECEIVER, TREE AND ARRAY
xreceiver lo_in lo_buf vdd 0 lo_receiver
xtree lo_buf leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13
+ leaf14 leaf15 vdd 0 lo_tree
xarray leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15
+ enable enable enable enable enable enable enable enable enable enable enable enable enable enable enable enable
+ enable enable enable enable enable enable enable enable enable enable enable enable enable enable enable enable
+ enable enable enable enable enable enable enable enable enable enable enable enable enable enable enable enable
+ enable enable enable enable enable enable enable enable enable enable enable enable enable enable enable
+ 0 0 rf_out vdd 0 dac_array
xload rf_out rf_load bench_load

.control
set num_threads=1
save v(vdd) v(rf_load) v(leaf0) v(leaf1) v(leaf2) v(leaf3) v(leaf4) v(leaf5) v(leaf6) v(leaf7)
+ v(leaf8) v(leaf9) v(leaf10) v(leaf11) v(leaf12) v(leaf13) v(leaf14) v(leaf15)
tran 10p 22n 0 20p

* LO-bin power over the last 8 of 20 LO cycles
let from = 12/915e6
let to = 20/915e6
let in_phase = v(rf_load)*cos(2*pi*915e6*time)
let quadrature = v(rf_load)*sin(2*pi*915e6*time)
meas tran in_phase_area integ in_phase from=$&from to=$&to
meas tran quadrature_area integ quadrature from=$&from to=$&to
let amplitude = 2*sqrt(in_phase_area^2 + quadrature_area^2)/(to - from)
let pout_dbm = 10*log10(amplitude^2/(2*50)/1e-3)
print amplitude pout_dbm

* leaf record on a 10 ps grid
linearize
let rail = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata crossed_fullcode.dat rail v(leaf0) v(leaf1) v(leaf2) v(leaf3) v(leaf4) v(leaf5) v(leaf6) v(leaf7)
+ v(leaf8) v(leaf9) v(leaf10) v(leaf11) v(leaf12) v(leaf13) v(leaf14) v(leaf15)
.endc
.end
