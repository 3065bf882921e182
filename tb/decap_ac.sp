Decoupling grid capacitance and ESR by an AC run
vsupply vdd 0 dc {vdd} ac 1
xdecap vdd 0 decap_grid

.control
set num_threads=1
ac dec 20 1meg 1g
let impedance = -1/vsupply#branch
let capacitance = -1/(2*pi*frequency*imag(impedance))
let resistance = real(impedance)
meas ac decap_c find capacitance at=10meg
meas ac decap_esr find resistance at=10meg
let decap_pf = decap_c*1e12
let decap_esr_ohm = decap_esr
print decap_pf decap_esr_ohm
.endc
.end
