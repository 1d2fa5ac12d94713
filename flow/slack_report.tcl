# Slack of each check at each library corner

# Time the clear against the gate as well
set ::sta_recovery_removal_checks_enabled 1

set checks {
    setup    max outputs
    hold     min outputs
    recovery max clear
    removal  min clear
}
set endpoints(outputs) [all_outputs]
set endpoints(clear) [get_pins -hierarchical */RESET_B]

set path_file $::env(REPORTS_DIR)/6_flag_paths.rpt
file delete $path_file
set report [open $::env(REPORTS_DIR)/6_flag_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay group} $checks {
        set ends [find_timing_paths -path_delay $delay -corner $corner -to $endpoints($group) \
            -group_path_count 1]
        if {[llength $ends] == 0} {
            puts $report "slack $corner $check none"
            continue
        }
        puts $report [format "slack %s %s %.4f" $corner $check [get_property [lindex $ends 0] slack]]
        report_checks -path_delay $delay -corner $corner -to $endpoints($group) \
            -fields {slew cap} -digits 4 -format full >> $path_file
    }
}
close $report
