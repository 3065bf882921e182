LO receiver loop gain by a Tian probe
.include bench_parts.spice
.include ../spice/lo_receiver.spice

* SUPPLY
vsupply vdd 0 {vdd}

* LO SOURCE
* Its AC magnitude is zero for the loop gain, so it stands for the 50 ohm
* source impedance. It drives the input corner run alone.
xlo lo_in bench_lo

* RECEIVER WITH THE LOOP BROKEN AT THE AMPLIFIER GATE
xbias lo_in amp_in amp_out 0 lo_receiver_bias
vprobe amp_in gate dc 0 ac 0
iprobe 0 gate dc 0 ac 0
xgain gate amp_out lo_buf vdd 0 lo_receiver_gain

* TREE AS THE RECEIVER LOAD
* Every tree stage sits at its trip point here, so the restoring inverter
* sees the root's full Miller capacitance.
xtree lo_buf leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13
+ leaf14 leaf15 vdd 0 lo_tree

.control
set num_threads=1
op
let amp_bias_ua = @m.xgain.xamp_n.msky130_fd_pr__nfet_01v8[id]*1e6
let restore_bias_ua = @m.xgain.xout_n.msky130_fd_pr__nfet_01v8[id]*1e6
let amp_gm_us = (@m.xgain.xamp_n.msky130_fd_pr__nfet_01v8[gm] + @m.xgain.xamp_p.msky130_fd_pr__pfet_01v8[gm])*1e6
print v(amp_out) v(lo_buf) amp_bias_ua restore_bias_ua amp_gm_us

* voltage injection
alter vprobe acmag=1
ac dec 40 1meg 20g
let v_voltage = v(gate)
let i_voltage = vprobe#branch

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1meg 20g
let v_current = v(gate)
let i_current = vprobe#branch

* loop gain
* The vprobe branch current flows from amp_in into the gate and iprobe
* injects into the gate. With these signs the loop gain is tian/(1 - tian),
* which matched the return ratio of an ideal gm stage with an RC load.
let tian = 2*(ac1.i_voltage*v_current - ac1.v_voltage*i_current) - ac1.v_voltage - i_current
let loop = tian/(1 - tian)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=1meg
meas ac loop_ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=loop_ugf
let pm_deg = 180 + phase_at_ugf
print pm_deg

* input corner
* The loop is closed for this run, so the corner holds the Miller-reduced
* feedback resistance.
alter iprobe acmag=0
alter @v.xlo.vlo[acmag]=1
ac dec 40 1meg 20g
let coupling_db = db(v(gate)/v(lo_in))
meas ac coupling_max_db max coupling_db
let corner_level = coupling_max_db - 3
meas ac input_corner when coupling_db=corner_level rise=1
let input_corner_mhz = input_corner/1e6
let bias_tau_ns = 1e9/(2*pi*input_corner)
print input_corner_mhz bias_tau_ns
.endc
.end
