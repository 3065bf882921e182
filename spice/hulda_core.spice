* Hulda core: LO receiver, LO tree, capacitor array and decoupling

.subckt hulda_core lo_in rf_out en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35
+ en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55
+ en56 en57 en58 en59 en60 en61 en62 en_half en_quarter vdd vss
xreceiver lo_in lo_buf vdd vss lo_receiver
xtree lo_buf leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13
+ leaf14 leaf15 vdd vss lo_tree
xarray leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35
+ en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55
+ en56 en57 en58 en59 en60 en61 en62 en_half en_quarter rf_out vdd vss dac_array
xdecap vdd vss decap_grid
.ends hulda_core
