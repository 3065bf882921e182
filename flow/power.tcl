set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set work $::env(FLOW_WORK)
source [file dirname [info script]]/annotation.tcl

# DESIGN AT TYPICAL
read_liberty $liberty_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $::env(ROUTED_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $work/hulda_logic.spef
report_annotation

# ACTIVITY
read_vcd -scope hulda_logic_power/dut $work/$::env(POWER_FOLDER)/activity.vcd
report_activity_annotation -report_unannotated

# POWER
report_power -digits 6
