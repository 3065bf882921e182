* COUPLING AND BIAS
* The receiver is split at amp_in so that the loop-gain bench can break the
* feedback loop between the bias network and the amplifier gate.
* The Miller effect makes amp_in see Rf/(1 + A), so the input corner lies
* near 190 MHz at tt and 115 MHz at the slow corner (lorx_loop AC run), not
* at 1/(2 pi Rf Cc) = 20 MHz, and the small-signal bias settles with a time
* constant of 0.8 to 1.4 ns. With a large LO the amplifier clips, the Miller
* reduction is lost, and the bias moves with Rf Cc (8 ns by hand).
.subckt lo_receiver_bias lo_in amp_in amp_out vss
xcouple amp_in lo_in sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
xfeedback amp_out amp_in vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm at minimum width
* Estimated bottom-plate load (met3 plate to substrate). The bottom plate
* faces lo_in, where the 50 ohm source drives it, because on amp_in it would
* divide the LO swing.
cbottom lo_in vss 10f
.ends lo_receiver_bias

* AMPLIFIER AND RESTORING INVERTER
.subckt lo_receiver_gain amp_in amp_out lo_out vdd vss
* Sized for the slow corner (ss, 1.7 V, -40 C), where the amplifier biases
* near threshold at 16.5 uA (177 uA at tt, 462 uA at fast, op runs).
xamp_p amp_out amp_in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xamp_n amp_out amp_in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The restoring inverter's p/n ratio of 1.6 puts its trip point below the
* amplifier's bias point. At the slow corner the tree shortens the leaf
* high phase by about 5%, and with the amplifier's own ratio of 2 the leaf
* duty fell to 44.4% at a 0.5 V LO. The offset costs some of the smallest
* LO swing, which a small amp_out swing must clear.
xout_p lo_out amp_out vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xout_n lo_out amp_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
camp_wire amp_out vss 2f $ estimated wire, amplifier to Rf and restoring inverter
.ends lo_receiver_gain

* RECEIVER
.subckt lo_receiver lo_in lo_out vdd vss
xbias lo_in amp_in amp_out vss lo_receiver_bias
xgain amp_in amp_out lo_out vdd vss lo_receiver_gain
.ends lo_receiver
