set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set platform_dir $::env(FLOW_HOME)/platforms/sky130hd
set work $::env(FLOW_WORK)
source [file dirname [info script]]/annotation.tcl

# CORNERS
# Setup and hold are reported at the four corners of the flow, and the
# enable delays at the Liberty nearest each analog corner (tt, slow, fast).
set libraries {
    slow    ss_100C_1v60
    cold    ss_n40C_1v60
    fast    ff_n40C_1v95
    hot     ff_100C_1v95
    typical tt_025C_1v80
}
set timing_corners {slow cold fast hot}
set enable_corners {tt typical slow cold fast hot}

define_corners {*}[dict keys $libraries]
dict for {corner name} $libraries {
    read_liberty -corner $corner $liberty_dir/sky130_fd_sc_hd__$name.lib
}
read_db $::env(ROUTED_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# EXTRACTION
# The platform's rules hold one RC model, so one extraction serves every
# corner. It is written and read back, because extract_parasitics alone
# leaves the timer on its wire estimates.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform_dir/rcx_patterns.rules
write_spef $work/hulda_logic.spef
foreach corner [dict keys $libraries] {
    read_spef -corner $corner $work/hulda_logic.spef
}
report_annotation

# NETLIST FOR THE ACTIVITY RUN
# Taps, fill and decap cells have no function and are left out.
set physical {}
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        if {[llength [$master getMTerms]] == 0 || [string match *__decap_* [$master getName]]} {
            lappend physical [$master getName]
        }
    }
}
write_verilog -remove_cells $physical $work/hulda_logic.v

# CELLS AND AREA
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
puts [format "flip_flops %d" [llength [all_registers -edge_triggered]]]

# VIOLATIONS
puts [format "antenna_nets %d" [check_antennas]]
# The counts follow report_check_types, because max_fanout_violation_count
# crashed (signal 11) when it was called first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts [format "slew_violators %d" [sta::max_slew_violation_count]]
puts [format "capacitance_violators %d" [sta::max_capacitance_violation_count]]
puts [format "fanout_violators %d" [sta::max_fanout_violation_count]]
puts [format "fanout_limit %g" [sta::max_fanout_check_limit]]

# SLACK
puts [format "clock_period_ns %.4f" [get_property [get_clocks clk_code] period]]
foreach corner $timing_corners {
    puts [format "setup_%s_ns %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts [format "hold_%s_ns %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
foreach corner {slow cold} {
    report_checks -path_delay max -corner $corner -digits 3
}
foreach corner {fast hot} {
    report_checks -path_delay min -corner $corner -digits 3
}

# ENABLE DELAYS
# From the clk_code pin to each output, through the clock tree, with the
# SDC's derate: the earliest and the latest arrival of each enable.
foreach {analog corner} $enable_corners {
    foreach port [all_outputs] {
        set arrival {}
        foreach path_delay {min max} {
            set ends [find_timing_paths -to $port -path_delay $path_delay -corner $corner]
            if {[llength $ends] != 1} {
                error "[get_full_name $port]: [llength $ends] $path_delay paths at $corner"
            }
            lappend arrival [sta::time_sta_ui [[lindex $ends 0] data_arrival_time]]
        }
        puts [format "enable %s %s %.4f %.4f" $analog [get_full_name $port] {*}$arrival]
    }
}
