* Hulda capacitor array: 63 unit cells, a half-LSB and a quarter-LSB cell

* UNIT CELL
* The NAND passes the LO while en is high. Three inverters drive the MIM
* bottom plate, so an enabled cell's plate follows the NAND inputs' AND
* and a disabled cell holds its plate at vss.
.subckt hulda_cell lo en top vdd vss wn=2.7 wp=7.0 wc=4 lc=4
* nand2, lo on the device next to the output for the sharper edge
xnand_p1 nand lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand_p2 nand en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand_n1 nand lo stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14
xnand_n2 stack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26

* tapered driver
* The last stage is sized for equal large-signal strength, because the
* plate swings rail to rail. 0.75 vdd over the saturated current measures
* 1.06 kohm for the 2.7 um nfet and 1.11 kohm for the 7.0 um pfet at tt
* (DC run). In the linear region either device is below 500 ohm.
* Stages 1 and 2 step up by about 3 each.
xdrv1_p drv1 nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrv1_n drv1 nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrv2_p drv2 drv1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
xdrv2_n drv2 drv1 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
xdrv3_p bottom drv2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xdrv3_n bottom drv2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}

* capacitor, top plate first
xcap top bottom sky130_fd_pr__cap_mim_m3_1 w={wc} l={lc}
.ends hulda_cell

* ARRAY
.subckt dac_array leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en_half en_quarter rf_out vdd vss
* Separate instances, so that mismatch is drawn for every capacitor
* Leaf 2r drives the left four cells of row r in the drawn array, and leaf
* 2r+1 the right four. Leaf15 also drives the half and quarter cells.
xcell0 leaf6 en0 rf_out vdd vss hulda_cell
xcell1 leaf9 en1 rf_out vdd vss hulda_cell
xcell2 leaf7 en2 rf_out vdd vss hulda_cell
xcell3 leaf8 en3 rf_out vdd vss hulda_cell
xcell4 leaf4 en4 rf_out vdd vss hulda_cell
xcell5 leaf11 en5 rf_out vdd vss hulda_cell
xcell6 leaf7 en6 rf_out vdd vss hulda_cell
xcell7 leaf8 en7 rf_out vdd vss hulda_cell
xcell8 leaf5 en8 rf_out vdd vss hulda_cell
xcell9 leaf10 en9 rf_out vdd vss hulda_cell
xcell10 leaf6 en10 rf_out vdd vss hulda_cell
xcell11 leaf9 en11 rf_out vdd vss hulda_cell
xcell12 leaf4 en12 rf_out vdd vss hulda_cell
xcell13 leaf11 en13 rf_out vdd vss hulda_cell
xcell14 leaf5 en14 rf_out vdd vss hulda_cell
xcell15 leaf10 en15 rf_out vdd vss hulda_cell
xcell16 leaf2 en16 rf_out vdd vss hulda_cell
xcell17 leaf13 en17 rf_out vdd vss hulda_cell
xcell18 leaf7 en18 rf_out vdd vss hulda_cell
xcell19 leaf8 en19 rf_out vdd vss hulda_cell
xcell20 leaf3 en20 rf_out vdd vss hulda_cell
xcell21 leaf12 en21 rf_out vdd vss hulda_cell
xcell22 leaf6 en22 rf_out vdd vss hulda_cell
xcell23 leaf9 en23 rf_out vdd vss hulda_cell
xcell24 leaf2 en24 rf_out vdd vss hulda_cell
xcell25 leaf13 en25 rf_out vdd vss hulda_cell
xcell26 leaf5 en26 rf_out vdd vss hulda_cell
xcell27 leaf10 en27 rf_out vdd vss hulda_cell
xcell28 leaf3 en28 rf_out vdd vss hulda_cell
xcell29 leaf12 en29 rf_out vdd vss hulda_cell
xcell30 leaf4 en30 rf_out vdd vss hulda_cell
xcell31 leaf11 en31 rf_out vdd vss hulda_cell
xcell32 leaf2 en32 rf_out vdd vss hulda_cell
xcell33 leaf13 en33 rf_out vdd vss hulda_cell
xcell34 leaf3 en34 rf_out vdd vss hulda_cell
xcell35 leaf12 en35 rf_out vdd vss hulda_cell
xcell36 leaf0 en36 rf_out vdd vss hulda_cell
xcell37 leaf15 en37 rf_out vdd vss hulda_cell
xcell38 leaf7 en38 rf_out vdd vss hulda_cell
xcell39 leaf8 en39 rf_out vdd vss hulda_cell
xcell40 leaf1 en40 rf_out vdd vss hulda_cell
xcell41 leaf14 en41 rf_out vdd vss hulda_cell
xcell42 leaf6 en42 rf_out vdd vss hulda_cell
xcell43 leaf9 en43 rf_out vdd vss hulda_cell
xcell44 leaf0 en44 rf_out vdd vss hulda_cell
xcell45 leaf15 en45 rf_out vdd vss hulda_cell
xcell46 leaf5 en46 rf_out vdd vss hulda_cell
xcell47 leaf10 en47 rf_out vdd vss hulda_cell
xcell48 leaf1 en48 rf_out vdd vss hulda_cell
xcell49 leaf14 en49 rf_out vdd vss hulda_cell
xcell50 leaf4 en50 rf_out vdd vss hulda_cell
xcell51 leaf11 en51 rf_out vdd vss hulda_cell
xcell52 leaf0 en52 rf_out vdd vss hulda_cell
xcell53 leaf15 en53 rf_out vdd vss hulda_cell
xcell54 leaf3 en54 rf_out vdd vss hulda_cell
xcell55 leaf12 en55 rf_out vdd vss hulda_cell
xcell56 leaf1 en56 rf_out vdd vss hulda_cell
xcell57 leaf14 en57 rf_out vdd vss hulda_cell
xcell58 leaf2 en58 rf_out vdd vss hulda_cell
xcell59 leaf13 en59 rf_out vdd vss hulda_cell
xcell60 leaf1 en60 rf_out vdd vss hulda_cell
xcell61 leaf14 en61 rf_out vdd vss hulda_cell
xcell62 leaf0 en62 rf_out vdd vss hulda_cell
* Half and quarter cells scale the capacitor and the last stage together.
xcell_half leaf15 en_half rf_out vdd vss hulda_cell wn=1.35 wp=3.5 wc=2.785 lc=2.785
xcell_quarter leaf15 en_quarter rf_out vdd vss hulda_cell wn=0.68 wp=1.75 wc=1.925 lc=1.925
.ends dac_array
