# CLOCK
create_clock -name clk_code -period 8.743 [get_ports clk_code]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LIMITS
# The kit's Liberty sets no fanout limit, so the flow's repair and the
# routed fanout count take this one. It lies above the clock tree's leaf
# clusters and leaves the wide selects to the slew and capacitance limits.
set_max_fanout 32 [current_design]

# INPUTS
# Every input comes from a flip-flop on clk_code outside the block, with a
# quarter period for its clock-to-output delay and route. The trim pins
# keep these timed paths and no false path, because they are launched on
# clk_code and may change at any edge. rst_n reaches only the reset
# synchroniser, whose second stage times the release.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk_code -max 2.2 $inputs
set_input_delay -clock clk_code -min 0.2 $inputs
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The enables drive a buffer at the array, about 10 fF with the route, and
# settle half a period after the edge.
set_load 0.010 [all_outputs]
set_output_delay -clock clk_code -max 4.37 [all_outputs]
set_output_delay -clock clk_code -min 0.0 [all_outputs]

# REFRESH
# The operand registers of the coefficient refresh load every second edge,
# and the coefficient registers take their products two edges later and
# hold them in the edge between, so the paths from the operands have two
# cycles. The paths from the refresh phase and each coefficient's own hold
# keep one.
proc registers_on {nets} {
    return [get_cells -of_objects [get_nets $nets] -filter "ref_name =~ sky130_fd_sc_hd__df*"]
}
set coefficient_registers [registers_on {linear[*] square[*]}]
set single_cycle [dict create]
foreach register [concat $coefficient_registers [registers_on refresh_wait]] {
    dict set single_cycle [get_full_name $register] 1
}
set operand_registers {}
foreach register [get_fanin -to [get_pins -of_objects $coefficient_registers -filter "lib_pin_name == D"] \
                      -flat -startpoints_only -only_cells] {
    if {![dict exists $single_cycle [get_full_name $register]]} {
        lappend operand_registers $register
    }
}
if {[llength $coefficient_registers] != 120 || [llength $operand_registers] != 38} {
    error "refresh registers not found: [llength $coefficient_registers] coefficient and [llength $operand_registers] operand registers, not 120 and 38"
}
set_multicycle_path 2 -setup -from $operand_registers -to $coefficient_registers
set_multicycle_path 1 -hold -from $operand_registers -to $coefficient_registers
