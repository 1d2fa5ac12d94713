# Kit-rule measure tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $root build tests rules]

# Write the test layouts
if {![info exists ::env(PYTHON_EXE)]} {
    puts "rules: PYTHON_EXE is not set"
    exit 1
}
puts "rules: writing the test layouts to $cases"
exec $::env(PYTHON_EXE) [file join $here cases rule_layouts.py] $cases >@ stdout

# Run the measure and return its exit code and output
proc measure {args} {
    set command [list $::env(PYTHON_EXE) [file join $::root layout rules.py] {*}$args]
    set code [catch {exec {*}$command 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status ne "CHILDSTATUS"} {
        error "rules.py did not run: $output"
    }
    return [list [lindex [dict get $options -errorcode] 2] $output]
}

proc case {name} {
    return [file join $::cases $name.gds]
}

# Pick one figure line out of the output
proc figure {output name} {
    foreach line [split $output \n] {
        if {[string match "$name = *" $line]} {
            return $line
        }
    }
    error "no $name in the output"
}

proc value {output name} {
    return [lindex [figure $output $name] 2]
}

# latch-up
test lu-clean {N+ 14 um from its tie passes} -body {
    lassign [measure [case lu_clean] top] code output
    list $code [figure $output lu_b_max_um]
} -result {0 {lu_b_max_um = 14.000 rule 20}}

test lu-far {N+ 25 um from its tie fails} -body {
    lassign [measure [case lu_far] top] code output
    list $code [figure $output lu_b_max_um]
} -result {1 {lu_b_max_um = 25.000 rule 20 VIOLATED}}

test lu-near-far {the farther N+ is reported, listed last} -body {
    lassign [measure [case lu_near_far] top] code output
    list $code [value $output lu_b_max_um]
} -result {0 15.000}

test lu-far-near {the farther N+ is reported, listed first} -body {
    lassign [measure [case lu_far_near] top] code output
    list $code [value $output lu_b_max_um]
} -result {0 15.000}

test lu-diagonal {corner to corner is Euclidean, 10 um by 10 um} -body {
    lassign [measure [case lu_diagonal] top] code output
    set distance [value $output lu_b_max_um]
    expr {abs($distance - 14.142) < 0.02}
} -result 1

test lu-ntap {N+ inside an NWell is left out} -body {
    lassign [measure [case lu_ntap] top] code output
    list $code [value $output lu_b_max_um]
} -result {0 14.000}

test lu-well-tie {P+ inside an NWell is no tie} -body {
    lassign [measure [case lu_well_tie] top] code output
    list $code [value $output lu_b_max_um]
} -result {1 30.000}

test lu-no-tie {N+ with no tie anywhere fails} -body {
    lassign [measure [case lu_no_tie] top] code output
    list $code [figure $output lu_b_max_um]
} -result {1 {lu_b_max_um = none rule 20 (N+ areas but no substrate tie) VIOLATED}}

# wide-metal spacing
test space-clean {every tier at a legal space passes with its known space} -body {
    lassign [measure [case space_clean] top] code output
    set figures {}
    foreach name {space_m1_wide_um space_m1_very_wide_um space_mn_wide_um
            space_mn_very_wide_um space_tm2_wide_um} {
        lappend figures [lrange [figure $output $name] 2 end]
    }
    list $code [value $output lu_b_max_um] {*}$figures
} -result {0 5.000 {0.250 rule 0.22 on Metal1} {0.700 rule 0.6 on Metal1} {0.300 rule 0.24 on Metal3} {0.700 rule 0.6 on Metal5} {6.000 rule 5 on TopMetal2}}

test space-m1-wide {0.2 um beside a 0.5 um Metal1 line fails} -body {
    lassign [measure [case space_m1_wide] top] code output
    list $code [figure $output space_m1_wide_um]
} -result {1 {space_m1_wide_um = 0.200 rule 0.22 on Metal1 VIOLATED}}

test space-m1-very-wide {0.5 um between 11 um Metal1 lines fails the wider tier only} -body {
    lassign [measure [case space_m1_very_wide] top] code output
    list $code [figure $output space_m1_wide_um] [figure $output space_m1_very_wide_um]
} -result {1 {space_m1_wide_um = 0.500 rule 0.22 on Metal1} {space_m1_very_wide_um = 0.500 rule 0.6 on Metal1 VIOLATED}}

test space-mn-wide {0.22 um beside a 0.5 um Metal3 line fails} -body {
    lassign [measure [case space_mn_wide] top] code output
    list $code [figure $output space_mn_wide_um]
} -result {1 {space_mn_wide_um = 0.220 rule 0.24 on Metal3 VIOLATED}}

test space-mn-very-wide {0.5 um between 11 um Metal5 lines fails} -body {
    lassign [measure [case space_mn_very_wide] top] code output
    list $code [figure $output space_mn_very_wide_um]
} -result {1 {space_mn_very_wide_um = 0.500 rule 0.6 on Metal5 VIOLATED}}

test space-tm2-wide {3 um between 6 um TopMetal2 lines over 60 um fails} -body {
    lassign [measure [case space_tm2_wide] top] code output
    list $code [figure $output space_tm2_wide_um]
} -result {1 {space_tm2_wide_um = 3.000 rule 5 on TopMetal2 VIOLATED}}

test space-wide-narrow {a narrow line beside a wide one counts} -body {
    lassign [measure [case space_wide_narrow] top] code output
    list $code [value $output space_mn_wide_um]
} -result {1 0.220}

test space-near-far {the nearer pair is reported, listed first} -body {
    lassign [measure [case space_near_far] top] code output
    list $code [value $output space_mn_wide_um]
} -result {0 0.300}

test space-far-near {the nearer pair is reported, listed last} -body {
    lassign [measure [case space_far_near] top] code output
    list $code [value $output space_mn_wide_um]
} -result {0 0.300}

test space-narrow {lines of exactly the threshold width are not wide} -body {
    lassign [measure [case space_narrow] top] code output
    list $code [figure $output space_m1_wide_um] [figure $output space_mn_wide_um]
} -result {0 {space_m1_wide_um = none rule 0.22 (no line wider than 0.3 um)} {space_mn_wide_um = none rule 0.24 (no line wider than 0.39 um)}}

test space-short-run {a run of 0.8 um is under the rule's run} -body {
    lassign [measure [case space_short_run] top] code output
    list $code [value $output space_m1_wide_um]
} -result {0 none}

# inputs that cannot be measured
test missing-file {a missing layout fails} -body {
    lassign [measure [case no_such_layout] top] code output
    list $code [string match "*no layout file*" $output]
} -result {2 1}

test wrong-cell {a top cell that is not in the layout fails} -body {
    lassign [measure [case lu_clean] gyrator] code output
    list $code [string match "*has no cell gyrator*" $output]
} -result {2 1}

test garbled-file {a file that is no layout fails} -body {
    lassign [measure [case garbled] top] code output
    list $code [string match "*cannot read*" $output]
} -result {2 1}

test no-arguments {a call without a cell name fails} -body {
    lassign [measure [case lu_clean]] code output
    list $code [string match "*usage*" $output]
} -result {2 1}

test no-kit {a PDK_ROOT without the kit fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $cases nokit]
} -body {
    lassign [measure [case lu_clean] top] code output
    list $code [string match "*cannot read the kit's DRC deck*" $output]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {2 1}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "rules: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
