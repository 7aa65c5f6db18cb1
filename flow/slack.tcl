source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# PARASITICS
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# SLACK
# worst_slack gives about 1e30 when no path is timed, and that is an error
# here rather than a large slack.
foreach corner $::env(CORNERS) {
    foreach {check edge} {setup max hold min} {
        set slack [sta::worst_slack -$edge -corner $corner]
        if { abs($slack) > 1e6 } {
            error "no $check path timed at corner $corner"
        }
        puts [format "slack %s %s %.4f" $check $corner $slack]
    }
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# ANTENNAS
puts "antenna_nets [check_antennas]"
