set cell_library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

read_lef $cell_library/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $cell_library/lef/sky130_fd_sc_hd.lef
# The hd cells are slower cold than hot at 1.6 V, so setup is timed at both.
define_corners hot cold
read_liberty -corner hot $cell_library/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner cold $cell_library/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_verilog build/timing/hulda_logic.v
link_design hulda_logic

# CLOCK
# 114.375 MHz, ideal: there is no clock tree before placement.
create_clock -name clk_code -period 8.743 [get_ports clk_code]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# Every input comes from a flip-flop on clk_code outside the block. The
# maximum leaves a quarter period for its clock-to-output delay and route,
# and the minimum is below the clock-to-output delay of any sky130_fd_sc_hd
# flip-flop, so hold is checked with margin. The trim pins are timed too,
# because they are launched on clk_code and may change at any edge. rst_n
# reaches only the reset synchroniser, whose second stage times the release.
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_input_delay -clock clk_code -max 2.2 $data_inputs
set_input_delay -clock clk_code -min 0.2 $data_inputs
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The enables drive a buffer at the array, about 10 fF with the route. The
# maximum keeps them settled half a period after the edge, and the array
# has no hold requirement.
set_load 0.010 [all_outputs]
set_output_delay -clock clk_code -max 4.37 [all_outputs]
set_output_delay -clock clk_code -min 0.0 [all_outputs]

puts [format "synthesis netlist: worst setup slack %.3f ns, worst hold slack %.3f ns" \
          [sta::worst_slack -max] [sta::worst_slack -min]]

# BUFFERING AND SIZING
# Yosys leaves the reset and code nets unbuffered, so the Resizer buffers and
# sizes the netlist as the stock flow does before placement. Nothing is
# placed, so wires stay ideal. The setup margin of 1.043 ns asks for the
# 7.7 ns stage budget inside the 8.743 ns period.
set_dont_use {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*}
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met4
buffer_ports -inputs
repair_design
repair_timing -setup -setup_margin 1.043

# REPORTS
report_checks -path_delay max -corner hot -fields {slew capacitance fanout} -digits 3
report_checks -path_delay max -corner cold -fields {slew capacitance fanout} -digits 3
report_checks -path_delay min -fields {slew capacitance fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3
report_tns -digits 3

# Worst setup slack at the registers of each stage, found by the nets that
# the registers drive.
proc register_stage {net} {
    if {[regexp {^(cell_en|half_en|quarter_en)} $net]} { return "stage 2 (enables)" }
    if {[regexp {^(level_|code_level|bypass_level)} $net]} { return "stage 1 (level sum)" }
    if {[regexp {^scale} $net]} { return "scale" }
    if {[regexp {^tap} $net]} { return "past taps" }
    if {[regexp {^(code_|bypass_now)} $net]} { return "code register" }
    if {[regexp {^(linear|square)} $net]} { return "coefficients" }
    return "refresh and reset"
}

set stage_slack [dict create]
foreach register [get_cells -filter "ref_name =~ sky130_fd_sc_hd__df*"] {
    set output_net [get_full_name [get_nets -of_objects [get_pins -of_objects $register -filter "direction == output"]]]
    set stage [register_stage $output_net]
    set slack [get_property [get_pins -of_objects $register -filter "lib_pin_name == D"] slack_max]
    if {![dict exists $stage_slack $stage] || $slack < [dict get $stage_slack $stage]} {
        dict set stage_slack $stage $slack
    }
}
dict for {stage slack} $stage_slack {
    puts [format "%-18s worst setup slack %.3f ns" $stage $slack]
}

puts [format "worst setup slack %.3f ns at ss_100C_1v60" [sta::worst_slack -max -corner hot]]
puts [format "worst setup slack %.3f ns at ss_n40C_1v60" [sta::worst_slack -max -corner cold]]
puts [format "worst hold slack %.3f ns" [sta::worst_slack -min]]
write_verilog build/timing/hulda_logic_sized.v
