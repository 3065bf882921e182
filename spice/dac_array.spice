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
* Estimated bottom-plate load: met3 plate and its strap to the driver,
* which the kit's MIM model leaves out.
cbottom bottom vss {1.5f+0.1f*wc*lc}
* Estimated local wiring on the NAND and driver nodes
cnand nand vss 0.5f
cdrv1 drv1 vss 0.5f
cdrv2 drv2 vss 1f
.ends hulda_cell

* ARRAY
.subckt dac_array leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en_half en_quarter rf_out vdd vss
* Separate instances, so that mismatch is drawn for every capacitor
xcell0 leaf0 en0 rf_out vdd vss hulda_cell
xcell1 leaf0 en1 rf_out vdd vss hulda_cell
xcell2 leaf0 en2 rf_out vdd vss hulda_cell
xcell3 leaf0 en3 rf_out vdd vss hulda_cell
xcell4 leaf1 en4 rf_out vdd vss hulda_cell
xcell5 leaf1 en5 rf_out vdd vss hulda_cell
xcell6 leaf1 en6 rf_out vdd vss hulda_cell
xcell7 leaf1 en7 rf_out vdd vss hulda_cell
xcell8 leaf2 en8 rf_out vdd vss hulda_cell
xcell9 leaf2 en9 rf_out vdd vss hulda_cell
xcell10 leaf2 en10 rf_out vdd vss hulda_cell
xcell11 leaf2 en11 rf_out vdd vss hulda_cell
xcell12 leaf3 en12 rf_out vdd vss hulda_cell
xcell13 leaf3 en13 rf_out vdd vss hulda_cell
xcell14 leaf3 en14 rf_out vdd vss hulda_cell
xcell15 leaf3 en15 rf_out vdd vss hulda_cell
xcell16 leaf4 en16 rf_out vdd vss hulda_cell
xcell17 leaf4 en17 rf_out vdd vss hulda_cell
xcell18 leaf4 en18 rf_out vdd vss hulda_cell
xcell19 leaf4 en19 rf_out vdd vss hulda_cell
xcell20 leaf5 en20 rf_out vdd vss hulda_cell
xcell21 leaf5 en21 rf_out vdd vss hulda_cell
xcell22 leaf5 en22 rf_out vdd vss hulda_cell
xcell23 leaf5 en23 rf_out vdd vss hulda_cell
xcell24 leaf6 en24 rf_out vdd vss hulda_cell
xcell25 leaf6 en25 rf_out vdd vss hulda_cell
xcell26 leaf6 en26 rf_out vdd vss hulda_cell
xcell27 leaf6 en27 rf_out vdd vss hulda_cell
xcell28 leaf7 en28 rf_out vdd vss hulda_cell
xcell29 leaf7 en29 rf_out vdd vss hulda_cell
xcell30 leaf7 en30 rf_out vdd vss hulda_cell
xcell31 leaf7 en31 rf_out vdd vss hulda_cell
xcell32 leaf8 en32 rf_out vdd vss hulda_cell
xcell33 leaf8 en33 rf_out vdd vss hulda_cell
xcell34 leaf8 en34 rf_out vdd vss hulda_cell
xcell35 leaf8 en35 rf_out vdd vss hulda_cell
xcell36 leaf9 en36 rf_out vdd vss hulda_cell
xcell37 leaf9 en37 rf_out vdd vss hulda_cell
xcell38 leaf9 en38 rf_out vdd vss hulda_cell
xcell39 leaf9 en39 rf_out vdd vss hulda_cell
xcell40 leaf10 en40 rf_out vdd vss hulda_cell
xcell41 leaf10 en41 rf_out vdd vss hulda_cell
xcell42 leaf10 en42 rf_out vdd vss hulda_cell
xcell43 leaf10 en43 rf_out vdd vss hulda_cell
xcell44 leaf11 en44 rf_out vdd vss hulda_cell
xcell45 leaf11 en45 rf_out vdd vss hulda_cell
xcell46 leaf11 en46 rf_out vdd vss hulda_cell
xcell47 leaf11 en47 rf_out vdd vss hulda_cell
xcell48 leaf12 en48 rf_out vdd vss hulda_cell
xcell49 leaf12 en49 rf_out vdd vss hulda_cell
xcell50 leaf12 en50 rf_out vdd vss hulda_cell
xcell51 leaf12 en51 rf_out vdd vss hulda_cell
xcell52 leaf13 en52 rf_out vdd vss hulda_cell
xcell53 leaf13 en53 rf_out vdd vss hulda_cell
xcell54 leaf13 en54 rf_out vdd vss hulda_cell
xcell55 leaf13 en55 rf_out vdd vss hulda_cell
xcell56 leaf14 en56 rf_out vdd vss hulda_cell
xcell57 leaf14 en57 rf_out vdd vss hulda_cell
xcell58 leaf14 en58 rf_out vdd vss hulda_cell
xcell59 leaf14 en59 rf_out vdd vss hulda_cell
xcell60 leaf15 en60 rf_out vdd vss hulda_cell
xcell61 leaf15 en61 rf_out vdd vss hulda_cell
xcell62 leaf15 en62 rf_out vdd vss hulda_cell
* Half and quarter cells scale the capacitor and the last stage together.
xcell_half leaf15 en_half rf_out vdd vss hulda_cell wn=1.35 wp=3.5 wc=2.785 lc=2.785
xcell_quarter leaf15 en_quarter rf_out vdd vss hulda_cell wn=0.68 wp=1.75 wc=1.925 lc=1.925
* Estimated top-plate routing on rf_out, met4 over the array
crf_wire rf_out vss 80f
.ends dac_array
