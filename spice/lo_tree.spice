.subckt lo_tree lo_in leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15 vdd vss

* ROOT
cin_wire lo_in vss 5f $ estimated wire from the receiver, about 30 um
xroot_p trunk lo_in vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ p/n 2.6 keeps the duty centred across corners
xroot_n trunk lo_in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives four branches and the trunk
ctrunk_wire trunk vss 16f $ estimated met2 trunk, about 110 um

* BRANCHES
xbranch0_p branch0 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ p/n 2.6
xbranch0_n branch0 trunk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four leaf drivers
cbranch0_wire branch0 vss 8f $ estimated met2, about 55 um
xbranch1_p branch1 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xbranch1_n branch1 trunk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbranch1_wire branch1 vss 8f
xbranch2_p branch2 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xbranch2_n branch2 trunk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbranch2_wire branch2 vss 8f
xbranch3_p branch3 trunk vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xbranch3_n branch3 trunk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbranch3_wire branch3 vss 8f

* LEAF DRIVERS
* A leaf is the fifth inversion from the receiver's lo_in pin (two in the
* receiver, then root, branch and leaf), so the NAND inputs see the LO
* inverted.
xleaf0_p leaf0 branch0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ p/n 2.6
xleaf0_n leaf0 branch0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout near 3 into four NAND inputs and wire
cleaf0_wire leaf0 vss 12f $ estimated met2 over four cells, about 80 um
xleaf1_p leaf1 branch0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf1_n leaf1 branch0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf1_wire leaf1 vss 12f
xleaf2_p leaf2 branch0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf2_n leaf2 branch0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf2_wire leaf2 vss 12f
xleaf3_p leaf3 branch0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf3_n leaf3 branch0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf3_wire leaf3 vss 12f
xleaf4_p leaf4 branch1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf4_n leaf4 branch1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf4_wire leaf4 vss 12f
xleaf5_p leaf5 branch1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf5_n leaf5 branch1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf5_wire leaf5 vss 12f
xleaf6_p leaf6 branch1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf6_n leaf6 branch1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf6_wire leaf6 vss 12f
xleaf7_p leaf7 branch1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf7_n leaf7 branch1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf7_wire leaf7 vss 12f
xleaf8_p leaf8 branch2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf8_n leaf8 branch2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf8_wire leaf8 vss 12f
xleaf9_p leaf9 branch2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf9_n leaf9 branch2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf9_wire leaf9 vss 12f
xleaf10_p leaf10 branch2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf10_n leaf10 branch2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf10_wire leaf10 vss 12f
xleaf11_p leaf11 branch2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf11_n leaf11 branch2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf11_wire leaf11 vss 12f
xleaf12_p leaf12 branch3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf12_n leaf12 branch3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf12_wire leaf12 vss 12f
xleaf13_p leaf13 branch3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf13_n leaf13 branch3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf13_wire leaf13 vss 12f
xleaf14_p leaf14 branch3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xleaf14_n leaf14 branch3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cleaf14_wire leaf14 vss 12f
* leaf15 drives five NAND inputs (cells 60 to 62, half and quarter) on a
* longer wire, so its driver scales by 5/4 to hold its delay to that of the
* other leaves.
xleaf15_p leaf15 branch3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
xleaf15_n leaf15 branch3 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
cleaf15_wire leaf15 vss 14f $ estimated met2, about 95 um
.ends lo_tree
