* COUPLING AND BIAS
* The receiver is split at amp_in so that the loop-gain bench can break the
* feedback loop between the bias network and the amplifier gate.
.subckt lo_receiver_bias lo_in amp_in amp_out vss
xcouple amp_in lo_in sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 20 MHz corner with Rf
xfeedback amp_out amp_in vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm at minimum width
* Estimated bottom-plate load (met3 plate to substrate). The bottom plate
* faces lo_in, where the 50 ohm source drives it, because on amp_in it would
* divide the LO swing.
cbottom lo_in vss 10f
.ends lo_receiver_bias

* AMPLIFIER AND RESTORING INVERTER
.subckt lo_receiver_gain amp_in amp_out lo_out vdd vss
xamp_p amp_out amp_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, trip point near vdd/2
xamp_n amp_out amp_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 25 uA at the trip point (tt)
* The restoring inverter keeps the amplifier's p/n ratio, so it trips at the
* amplifier's own bias point and the duty stays near 50% at every corner.
xout_p lo_out amp_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3 into the tree root
xout_n lo_out amp_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 6 fF on the amplifier output
camp_wire amp_out vss 2f $ estimated wire, amplifier to Rf and restoring inverter
.ends lo_receiver_gain

* RECEIVER
.subckt lo_receiver lo_in lo_out vdd vss
xbias lo_in amp_in amp_out vss lo_receiver_bias
xgain amp_in amp_out lo_out vdd vss lo_receiver_gain
.ends lo_receiver
