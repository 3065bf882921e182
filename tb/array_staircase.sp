Array staircase over the nine INL codes on a stiff supply
.include bench_parts.spice
.option klu

* SUPPLY
* A stiff rail, so that the array's own shape and its capacitor mismatch
* show without the supply droop that the trim takes up.
vsupply vdd 0 {vdd}

* LO AND LOAD
xlo lo_in bench_lo
xload rf_out load bench_load ls=13.3n

* RECEIVER, TREE AND ARRAY
xreceiver lo_in lo_buf vdd 0 lo_receiver
xtree lo_buf leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13
+ leaf14 leaf15 vdd 0 lo_tree
xarray leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35
+ en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55
+ en56 en57 en58 en59 en60 en61 en62 0 0 rf_out vdd 0 dac_array

* ENABLES
* Codes 0, 8, 16 ... 56 and 63, one code period each from tstart on. Each
* enable is driven through 1 kohm with 100 ps edges, as the logic's output
* buffer would.
.param tcode={8/915e6} tstart=10n
ven0 en0_drive 0 pulse(0 {vdd} {tstart+1*tcode} 100p 100p 1 2)
ren0 en0_drive en0 1k
ven1 en1_drive 0 pulse(0 {vdd} {tstart+1*tcode} 100p 100p 1 2)
ren1 en1_drive en1 1k
ven2 en2_drive 0 pulse(0 {vdd} {tstart+1*tcode} 100p 100p 1 2)
ren2 en2_drive en2 1k
ven3 en3_drive 0 pulse(0 {vdd} {tstart+1*tcode} 100p 100p 1 2)
ren3 en3_drive en3 1k
ven4 en4_drive 0 pulse(0 {vdd} {tstart+1*tcode} 100p 100p 1 2)
ren4 en4_drive en4 1k
ven5 en5_drive 0 pulse(0 {vdd} {tstart+1*tcode} 100p 100p 1 2)
ren5 en5_drive en5 1k
ven6 en6_drive 0 pulse(0 {vdd} {tstart+1*tcode} 100p 100p 1 2)
ren6 en6_drive en6 1k
ven7 en7_drive 0 pulse(0 {vdd} {tstart+1*tcode} 100p 100p 1 2)
ren7 en7_drive en7 1k
ven8 en8_drive 0 pulse(0 {vdd} {tstart+2*tcode} 100p 100p 1 2)
ren8 en8_drive en8 1k
ven9 en9_drive 0 pulse(0 {vdd} {tstart+2*tcode} 100p 100p 1 2)
ren9 en9_drive en9 1k
ven10 en10_drive 0 pulse(0 {vdd} {tstart+2*tcode} 100p 100p 1 2)
ren10 en10_drive en10 1k
ven11 en11_drive 0 pulse(0 {vdd} {tstart+2*tcode} 100p 100p 1 2)
ren11 en11_drive en11 1k
ven12 en12_drive 0 pulse(0 {vdd} {tstart+2*tcode} 100p 100p 1 2)
ren12 en12_drive en12 1k
ven13 en13_drive 0 pulse(0 {vdd} {tstart+2*tcode} 100p 100p 1 2)
ren13 en13_drive en13 1k
ven14 en14_drive 0 pulse(0 {vdd} {tstart+2*tcode} 100p 100p 1 2)
ren14 en14_drive en14 1k
ven15 en15_drive 0 pulse(0 {vdd} {tstart+2*tcode} 100p 100p 1 2)
ren15 en15_drive en15 1k
ven16 en16_drive 0 pulse(0 {vdd} {tstart+3*tcode} 100p 100p 1 2)
ren16 en16_drive en16 1k
ven17 en17_drive 0 pulse(0 {vdd} {tstart+3*tcode} 100p 100p 1 2)
ren17 en17_drive en17 1k
ven18 en18_drive 0 pulse(0 {vdd} {tstart+3*tcode} 100p 100p 1 2)
ren18 en18_drive en18 1k
ven19 en19_drive 0 pulse(0 {vdd} {tstart+3*tcode} 100p 100p 1 2)
ren19 en19_drive en19 1k
ven20 en20_drive 0 pulse(0 {vdd} {tstart+3*tcode} 100p 100p 1 2)
ren20 en20_drive en20 1k
ven21 en21_drive 0 pulse(0 {vdd} {tstart+3*tcode} 100p 100p 1 2)
ren21 en21_drive en21 1k
ven22 en22_drive 0 pulse(0 {vdd} {tstart+3*tcode} 100p 100p 1 2)
ren22 en22_drive en22 1k
ven23 en23_drive 0 pulse(0 {vdd} {tstart+3*tcode} 100p 100p 1 2)
ren23 en23_drive en23 1k
ven24 en24_drive 0 pulse(0 {vdd} {tstart+4*tcode} 100p 100p 1 2)
ren24 en24_drive en24 1k
ven25 en25_drive 0 pulse(0 {vdd} {tstart+4*tcode} 100p 100p 1 2)
ren25 en25_drive en25 1k
ven26 en26_drive 0 pulse(0 {vdd} {tstart+4*tcode} 100p 100p 1 2)
ren26 en26_drive en26 1k
ven27 en27_drive 0 pulse(0 {vdd} {tstart+4*tcode} 100p 100p 1 2)
ren27 en27_drive en27 1k
ven28 en28_drive 0 pulse(0 {vdd} {tstart+4*tcode} 100p 100p 1 2)
ren28 en28_drive en28 1k
ven29 en29_drive 0 pulse(0 {vdd} {tstart+4*tcode} 100p 100p 1 2)
ren29 en29_drive en29 1k
ven30 en30_drive 0 pulse(0 {vdd} {tstart+4*tcode} 100p 100p 1 2)
ren30 en30_drive en30 1k
ven31 en31_drive 0 pulse(0 {vdd} {tstart+4*tcode} 100p 100p 1 2)
ren31 en31_drive en31 1k
ven32 en32_drive 0 pulse(0 {vdd} {tstart+5*tcode} 100p 100p 1 2)
ren32 en32_drive en32 1k
ven33 en33_drive 0 pulse(0 {vdd} {tstart+5*tcode} 100p 100p 1 2)
ren33 en33_drive en33 1k
ven34 en34_drive 0 pulse(0 {vdd} {tstart+5*tcode} 100p 100p 1 2)
ren34 en34_drive en34 1k
ven35 en35_drive 0 pulse(0 {vdd} {tstart+5*tcode} 100p 100p 1 2)
ren35 en35_drive en35 1k
ven36 en36_drive 0 pulse(0 {vdd} {tstart+5*tcode} 100p 100p 1 2)
ren36 en36_drive en36 1k
ven37 en37_drive 0 pulse(0 {vdd} {tstart+5*tcode} 100p 100p 1 2)
ren37 en37_drive en37 1k
ven38 en38_drive 0 pulse(0 {vdd} {tstart+5*tcode} 100p 100p 1 2)
ren38 en38_drive en38 1k
ven39 en39_drive 0 pulse(0 {vdd} {tstart+5*tcode} 100p 100p 1 2)
ren39 en39_drive en39 1k
ven40 en40_drive 0 pulse(0 {vdd} {tstart+6*tcode} 100p 100p 1 2)
ren40 en40_drive en40 1k
ven41 en41_drive 0 pulse(0 {vdd} {tstart+6*tcode} 100p 100p 1 2)
ren41 en41_drive en41 1k
ven42 en42_drive 0 pulse(0 {vdd} {tstart+6*tcode} 100p 100p 1 2)
ren42 en42_drive en42 1k
ven43 en43_drive 0 pulse(0 {vdd} {tstart+6*tcode} 100p 100p 1 2)
ren43 en43_drive en43 1k
ven44 en44_drive 0 pulse(0 {vdd} {tstart+6*tcode} 100p 100p 1 2)
ren44 en44_drive en44 1k
ven45 en45_drive 0 pulse(0 {vdd} {tstart+6*tcode} 100p 100p 1 2)
ren45 en45_drive en45 1k
ven46 en46_drive 0 pulse(0 {vdd} {tstart+6*tcode} 100p 100p 1 2)
ren46 en46_drive en46 1k
ven47 en47_drive 0 pulse(0 {vdd} {tstart+6*tcode} 100p 100p 1 2)
ren47 en47_drive en47 1k
ven48 en48_drive 0 pulse(0 {vdd} {tstart+7*tcode} 100p 100p 1 2)
ren48 en48_drive en48 1k
ven49 en49_drive 0 pulse(0 {vdd} {tstart+7*tcode} 100p 100p 1 2)
ren49 en49_drive en49 1k
ven50 en50_drive 0 pulse(0 {vdd} {tstart+7*tcode} 100p 100p 1 2)
ren50 en50_drive en50 1k
ven51 en51_drive 0 pulse(0 {vdd} {tstart+7*tcode} 100p 100p 1 2)
ren51 en51_drive en51 1k
ven52 en52_drive 0 pulse(0 {vdd} {tstart+7*tcode} 100p 100p 1 2)
ren52 en52_drive en52 1k
ven53 en53_drive 0 pulse(0 {vdd} {tstart+7*tcode} 100p 100p 1 2)
ren53 en53_drive en53 1k
ven54 en54_drive 0 pulse(0 {vdd} {tstart+7*tcode} 100p 100p 1 2)
ren54 en54_drive en54 1k
ven55 en55_drive 0 pulse(0 {vdd} {tstart+7*tcode} 100p 100p 1 2)
ren55 en55_drive en55 1k
ven56 en56_drive 0 pulse(0 {vdd} {tstart+8*tcode} 100p 100p 1 2)
ren56 en56_drive en56 1k
ven57 en57_drive 0 pulse(0 {vdd} {tstart+8*tcode} 100p 100p 1 2)
ren57 en57_drive en57 1k
ven58 en58_drive 0 pulse(0 {vdd} {tstart+8*tcode} 100p 100p 1 2)
ren58 en58_drive en58 1k
ven59 en59_drive 0 pulse(0 {vdd} {tstart+8*tcode} 100p 100p 1 2)
ren59 en59_drive en59 1k
ven60 en60_drive 0 pulse(0 {vdd} {tstart+8*tcode} 100p 100p 1 2)
ren60 en60_drive en60 1k
ven61 en61_drive 0 pulse(0 {vdd} {tstart+8*tcode} 100p 100p 1 2)
ren61 en61_drive en61 1k
ven62 en62_drive 0 pulse(0 {vdd} {tstart+8*tcode} 100p 100p 1 2)
ren62 en62_drive en62 1k

.control
set num_threads=1
save v(load)
tran 5p 90n 0 10p
set wr_singlescale
set wr_vecnames
wrdata array_staircase.dat v(load)
.endc
.end
