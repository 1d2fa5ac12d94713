# Flow report and gate netlist tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow reports.tcl]
source [file join $here .. flow spice.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# slack
test slacks-known {each check at each corner} -body {
    set table [flowreport::slacks [read_case flow_slack.rpt] {slow fast}]
    list [dict get $table slow recovery] [dict get $table fast hold]
} -result {1.2000 0.3100}

test worst-corner {recovery is the least at slow and hold at fast} -body {
    set table [flowreport::slacks [read_case flow_slack.rpt] {slow fast}]
    list [flowreport::worst $table slow] [flowreport::worst $table fast]
} -result {1.2000 0.3100}

test worst-first {the least slack listed first} -body {
    flowreport::worst [dict create slow {setup -0.20 hold 0.30}] slow
} -result -0.20

test worst-last {the least slack listed last} -body {
    flowreport::worst [dict create slow {setup 0.30 hold -0.20}] slow
} -result -0.20

test slacks-missing {a missing check fails} -body {
    flowreport::slacks [read_case flow_slack_missing.rpt] {slow fast}
} -returnCodes error -match glob -result {*no removal slack at fast*}

test slacks-none {a check with no path fails} -body {
    flowreport::slacks [read_case flow_slack_none.rpt] {slow fast}
} -returnCodes error -match glob -result {*hold at slow has no slack*}

test slacks-garbled {a slack with a unit is unreadable} -body {
    flowreport::slacks [read_case flow_slack_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {*unreadable slack line*}

test slacks-empty {an empty report fails} -body {
    flowreport::slacks "" {slow fast}
} -returnCodes error -match glob -result {*no setup slack at slow*}

# routing violations
test drc-clean {an empty report with a clean route} -body {
    flowreport::drc_count "" [read_case flow_route_clean.log]
} -result 0

test drc-two {two violations, the router's last summary agrees} -body {
    flowreport::drc_count [read_case flow_drc_two.rpt] [read_case flow_route_two.log]
} -result 2

test drc-disagree {a report that disagrees with the route log fails} -body {
    flowreport::drc_count "" [read_case flow_route_two.log]
} -returnCodes error -match glob -result {*gives 2 violations and the DRC report 0*}

test drc-no-summary {a route log without a summary fails} -body {
    flowreport::drc_count "" [read_case flow_route_no_counts.log]
} -returnCodes error -match glob -result {*no violation count*}

test drc-garbled {an unknown line in the report fails} -body {
    flowreport::drc_count [read_case flow_drc_garbled.rpt] [read_case flow_route_two.log]
} -returnCodes error -match glob -result {*unreadable DRC line*}

test antenna-clean {no net breaks the rule} -body {
    flowreport::antenna_count "" [read_case flow_route_clean.log]
} -result 0

test antenna-last {the count after the last repair} -body {
    flowreport::antenna_count [read_case flow_antenna_one.rpt] [read_case flow_route_two.log]
} -result 1

test antenna-disagree {a report that lists nets against a clean log fails} -body {
    flowreport::antenna_count [read_case flow_antenna_one.rpt] [read_case flow_route_clean.log]
} -returnCodes error -match glob -result {*lists nets*}

test antenna-no-count {a route log without a count fails} -body {
    flowreport::antenna_count "" [read_case flow_route_no_counts.log]
} -returnCodes error -match glob -result {*no antenna count*}

# gate netlist to SPICE
set kit [gatespice::kit_ports [read_case flow_kit_cells.spice]]

test spice-known {cells in kit port order, fill and decap dropped, open pins named} -body {
    lassign [gatespice::convert [read_case flow_gates.v] $kit wake_flag {cmp clr_n wake}] text used
    list [split $text \n] $used
} -result {{{.subckt wake_flag cmp clr_n wake vdd vss} {xflag net2 net cmp net1 vdd vss sg13g2_dlhrq_1} {xflag_1 net vdd vss sg13g2_tiehi} {xinput2 net1 clr_n vdd vss sg13g2_buf_1} {xoutput3 wake net2 vdd vss sg13g2_buf_1} {xspare nc_spare_Q nc_spare_Q_N net cmp net1 vdd vss sg13g2_dlhr_1} {.ends wake_flag}} {sg13g2_buf_1 sg13g2_dlhr_1 sg13g2_dlhrq_1 sg13g2_tiehi}}

test spice-ports {a port list that differs from the module's fails} -body {
    gatespice::convert [read_case flow_gates.v] $kit wake_flag {cmp clr_n flag}
} -returnCodes error -match glob -result {*expected {cmp clr_n flag}*}

test spice-assign {an assign fails} -body {
    gatespice::convert [read_case flow_gates_assign.v] $kit wake_flag {cmp clr_n wake}
} -returnCodes error -match glob -result {*assign is not handled*}

test spice-constant {a constant on a pin fails} -body {
    gatespice::convert [read_case flow_gates_constant.v] $kit wake_flag {cmp clr_n wake}
} -returnCodes error -match glob -result {*constant*flag/D*}

test spice-unknown-cell {a cell that is not in the kit fails} -body {
    gatespice::convert [read_case flow_gates.v] [dict remove $kit sg13g2_tiehi] wake_flag \
        {cmp clr_n wake}
} -returnCodes error -match glob -result {*sg13g2_tiehi is not a kit cell*}

test spice-other-module {a netlist without the module fails} -body {
    gatespice::convert [read_case flow_gates.v] $kit receiver {cmp clr_n wake}
} -returnCodes error -match glob -result {*no module receiver*}

test spice-no-kit {a kit file without subcircuits fails} -body {
    gatespice::kit_ports "* empty\n"
} -returnCodes error -match glob -result {*no subcircuits*}

cleanupTests
