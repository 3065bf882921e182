# Routed timing, cells and area of hulda_logic, one line a figure.
set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set platform_dir $::env(FLOW_HOME)/platforms/sky130hd

# DESIGN
define_corners slow fast
read_liberty -corner slow $liberty_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $::env(ROUTED_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# EXTRACTION
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform_dir/rcx_patterns.rules

# FIGURES
# Taps, fill, decap and antenna diodes are left out of the count.
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] in {CORE CORE_TIEHIGH CORE_TIELOW} && ![string match *__decap_* [$master getName]]} {
        incr cells
        set area [expr {$area + [$master getWidth] * [$master getHeight]}]
    }
}
set dbu [$block getDbUnitsPerMicron]
puts [format "cells %d" $cells]
puts [format "area_um2 %.1f" [expr {$area / ($dbu * $dbu)}]]

puts [format "antenna_nets %d" [check_antennas]]

foreach corner {slow fast} {
    puts [format "setup_%s_ns %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts [format "hold_%s_ns %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
report_checks -path_delay max -corner slow -digits 3
report_checks -path_delay min -corner fast -digits 3
