#!/usr/bin/env tclsh
# Wake flag through the stock flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

proc fail {message} {
    puts stderr $message
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: run.tcl BUILD_DIR"
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "flow: FLOW_HOME is not a flow folder"
}
set build [file normalize [lindex $argv 0]]

# Clear the previous run
foreach folder {logs objects reports results} {
    file delete -force [file join $build $folder]
}
file mkdir $build

# Run the flow
# Yosys's abc can hang where TERM is unset and TMPDIR is long, as in a bare CI shell.
set env(TMPDIR) /tmp
set log [file join $build flow.log]
puts stderr "flow: running the stock flow into $build"
set start [clock seconds]
set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$build NUM_CORES=2 finish]
if {[catch {exec {*}$command > $log 2>@1} message]} {
    catch {exec tail -n 30 $log} tail
    fail "flow: the stock flow failed ($message)\n$tail"
}
set seconds [expr {[clock seconds] - $start}]
puts stderr "flow: finished in $seconds s"

# Read the reports
set reports [file join $build reports ihp-sg13g2 wake_flag base]
set table [flowreport::slacks [flowreport::read_text [file join $reports 6_flag_slack.rpt]] \
    {slow fast}]
set route_log [flowreport::read_text [file join $build logs ihp-sg13g2 wake_flag base 5_2_route.log]]
set drc [flowreport::drc_count [flowreport::read_text [file join $reports 5_route_drc.rpt]] \
    $route_log]
set antenna [flowreport::antenna_count \
    [flowreport::read_text [file join $reports drt_antennas.log]] $route_log]
dict for {corner checks} $table {
    dict for {check value} $checks {
        puts stderr "flow: $corner $check slack $value ns"
    }
}
puts stderr "flow: $drc routing DRC and $antenna antenna violations"

puts "worst_slack_slow_ns = [flowreport::worst $table slow]"
puts "worst_slack_fast_ns = [flowreport::worst $table fast]"
puts "route_violations = [expr {$drc + $antenna}]"
puts "flow_seconds = $seconds"
