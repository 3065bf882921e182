LO receiver start-up on a rail ramp and after the LO stops
.include bench_parts.spice
.option klu
.param lo_swing=0.14
.param lo_period={1/915e6}

* SUPPLY
* A 10 ns ramp at the regulator's source, with the LO already running
vsupply supply_src 0 pwl(0 0 10n {vdd})
xsupply supply_src vdd vss bench_supply

* LO SOURCE
* The datasheet's smallest swing behind 50 ohm. The first source stops
* after 41 cycles (at 44.8 ns) and rests low. The second adds the swing
* from 55 cycles on (60.1 ns), so the LO restarts on a settled rail.
* The bench's post command is given the same times.
vlo_run lo_mid 0 pulse({-lo_swing/2} {lo_swing/2} 0 62.5p 62.5p {lo_period/2-62.5p} {lo_period} 41)
vlo_restart lo_open lo_mid pulse(0 {lo_swing} {55*lo_period} 62.5p 62.5p {lo_period/2-62.5p} {lo_period})
rlo lo_open lo_in 50

* RECEIVER, TREE AND ARRAY
xreceiver lo_in lo_buf vdd vss lo_receiver
xtree lo_buf leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13
+ leaf14 leaf15 vdd vss lo_tree
xarray leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss rf_out vdd vss dac_array
xload rf_out rf_load bench_load
xdecap vdd vss decap_grid

.control
set num_threads=1
save v(vdd) v(vss) v(leaf0) v(leaf1) v(leaf2) v(leaf3) v(leaf4) v(leaf5) v(leaf6) v(leaf7)
+ v(leaf8) v(leaf9) v(leaf10) v(leaf11) v(leaf12) v(leaf13) v(leaf14) v(leaf15)
tran 10p 85n 0 100p

* record on a 10 ps grid, against the macro's vss
linearize
let rail = v(vdd) - v(vss)
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let leaf$n = v(leaf$n) - v(vss)
end
set wr_singlescale
set wr_vecnames
wrdata lorx_startup.dat rail leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11
+ leaf12 leaf13 leaf14 leaf15
.endc
.end
