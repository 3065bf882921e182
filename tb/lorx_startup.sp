LO receiver start-up on a supply ramp
.include bench_parts.spice
.option klu

* SUPPLY
vsupply supply_src 0 pwl(0 0 1u {vdd})
xsupply supply_src vdd vss bench_supply

* LO SOURCE
* The LO starts 777 periods in (0.849 us), 50 ns before the rail reaches 90%,
* which is five input time constants at the slow corner. Every LO edge rings
* the macro's vss against the bench ground at about 50 GHz (the package legs
* with the few fF from lo_in into the macro), so each LO cycle costs many
* time steps. An LO from t = 0 took three times the CPU and moved the start-up
* by less than 0.04 ns at every corner (stand-in load).
xlo lo_in bench_lo delay={777/915e6}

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
tran 10p 1.12u 0.8u 200p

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
