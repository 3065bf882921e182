# Prints the timer's annotation report, then each unannotated driver pin
# that has no net. Those are the spare outputs of the clock tree's dummy
# loads and of tie cells, which no extraction can annotate.
proc report_annotation {} {
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set report [sta::redirect_string_end]
    puts -nonewline $report

    set block [ord::get_db_block]
    foreach line [split $report "\n"] {
        if {![string match " *" $line]} {
            continue
        }
        set name [string trim $line]
        set slash [string last / $name]
        # The database keeps the escapes of a bus name, as the report does.
        set instance [$block findInst [string range $name 0 [expr {$slash - 1}]]]
        if {$instance eq "NULL"} {
            continue
        }
        set iterm [$instance findITerm [string range $name [expr {$slash + 1}] end]]
        if {$iterm ne "NULL" && [$iterm getNet] eq "NULL"} {
            puts "unconnected_driver $name"
        }
    }
}
