# Threshold testbench arithmetic tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches threshold.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc rounded {values} {
    set out {}
    foreach value $values {
        lappend out [format %.3f $value]
    }
    return $out
}

# extrapolation to zero rate
test trips-known {lag removed from both trips} -body {
    rounded [threshold::trips {1000 {13.0 10.5} 2000 {14.0 10.0}}]
} -result {12.000 11.000}

test trips-order-free {the faster ramp listed first gives the same trips} -body {
    rounded [threshold::trips {2000 {14.0 10.0} 1000 {13.0 10.5}}]
} -result {12.000 11.000}

test trips-unequal-rates {a rate ratio of three} -body {
    rounded [threshold::trips {500 {12.5 11.0} 1500 {13.5 10.0}}]
} -result {12.000 11.500}

test trips-swapped-up {a faster ramp that reads the upper trip lower fails} -body {
    threshold::trips {1000 {14.0 10.5} 2000 {13.0 10.0}}
} -returnCodes error -match glob -result {*upper trip lower*}

test trips-swapped-down {a faster ramp that reads the lower trip higher fails} -body {
    threshold::trips {1000 {13.0 10.0} 2000 {14.0 10.5}}
} -returnCodes error -match glob -result {*lower trip higher*}

test trips-one-rate {two ramps at one rate fail} -body {
    threshold::trips {1000 {13.0 10.5} 1000.0 {14.0 10.0}}
} -returnCodes error -match glob -result {*one rate*}

test trips-crossing {extrapolated trips that cross fail} -body {
    threshold::trips {1000 {13.0 12.9} 2000 {14.0 11.0}}
} -returnCodes error -match glob -result {*cross*}

# interferer equivalent
test interferer-known {6.02 dB less gain at 2.5 MHz halves 8.3 mV} -body {
    format %.3f [threshold::interferer 26.0 19.9794]
} -result 4.150

test interferer-sign {more gain at 2.5 MHz raises the equivalent} -body {
    format %.3f [threshold::interferer 19.9794 26.0]
} -result 16.600

test interferer-garbled {a gain that is no number fails} -body {
    threshold::interferer 26.0 nan0
} -returnCodes error -match glob -result {*not a number*}

# reading a run log
test figures-known {figures of a known log} -body {
    set values [threshold::figures [read_case threshold_known.log]]
    list [dict get $values trip_hi_mv] [dict get $values trip_lo_mv] \
        [dict get $values int_eq_mv] [dict get $values trip_lo_over_int_db] \
        [dict get $values hyst_node1_mv]
} -result {12.000 11.000 4.150 8.467 1.000}

test figures-reversed {ramp lines in the other order give the same figures} -body {
    set values [threshold::figures [read_case threshold_reversed.log]]
    list [dict get $values trip_hi_mv] [dict get $values trip_lo_mv]
} -result {12.000 11.000}

test figures-run {a log from the tt run} -body {
    set values [threshold::figures [read_case threshold_tt_run.log]]
    list [dict get $values trip_hi_mv] [dict get $values trip_lo_mv] [dict get $values int_eq_mv]
} -result {12.914 11.333 6.267}

test figures-swapped {swapped readings fail} -body {
    threshold::figures [read_case threshold_swapped.log]
} -returnCodes error -match glob -result {*upper trip lower*}

test figures-no-edge {a ramp without a comparator edge fails} -body {
    threshold::figures [read_case threshold_no_edge.log]
} -returnCodes error -match glob -result {*no rising edge*}

test figures-garbled {a ramp line with a field missing fails} -body {
    threshold::figures [read_case threshold_garbled.log]
} -returnCodes error -match glob -result {*unreadable ramp line*}

test figures-one-ramp {a log with one ramp fails} -body {
    set lines [split [read_case threshold_known.log] \n]
    threshold::figures [join [lsearch -all -inline -not -regexp $lines {^ramp 2000}] \n]
} -returnCodes error -match glob -result {*1 ramps*}

test figures-no-gain {a log without the gain fails} -body {
    threshold::figures [string map {gain_2m5_db other} [read_case threshold_known.log]]
} -returnCodes error -match glob -result {*gain_2m5_db was not printed*}

test figures-empty {an empty log fails} -body {
    threshold::figures ""
} -returnCodes error -match glob -result {*was not printed*}

test ramps-high-in-hold {a comparator high before the ramp fails} -body {
    threshold::ramps [string map {{hold 1.2E-07 peak 1.9E-05} {hold 0.98 peak 1.9E-05}} \
        [read_case threshold_known.log]]
} -returnCodes error -match glob -result {*high before the ramp*}

test ramps-falling-early {a falling edge before the top of the ramp fails} -body {
    threshold::ramps [string map {{down 2.75E-05} {down 1.5E-05}} [read_case threshold_known.log]]
} -returnCodes error -match glob -result {*no falling edge*}

test ramps-twice {a rate printed twice fails} -body {
    threshold::ramps [string map {{ramp 2000} {ramp 1000}} [read_case threshold_known.log]]
} -returnCodes error -match glob -result {*printed twice*}

test ramps-node1-ratio {a node 1 ratio far from one fails} -body {
    threshold::figures [string map {{node1_ratio = 0.98} {node1_ratio = 0.49}} \
        [read_case threshold_known.log]]
} -returnCodes error -match glob -result {*node 1 carries*}

test figures-step {the step figures are read with the rest} -body {
    set text "[read_case threshold_known.log]figure step_delay_us = 0.62\nfigure release_us = 0.91\n"
    set values [threshold::figures $text {gain_10m_db gain_2m5_db node1_ratio step_delay_us release_us}]
    list [dict get $values step_delay_us] [dict get $values release_us] [dict get $values trip_hi_mv]
} -result {0.62 0.91 12.000}

test figures-step-missing-edge {a step without a comparator edge fails} -body {
    set text "[read_case threshold_known.log]figure step_delay_us = -3000001\nfigure release_us = 0.91\n"
    threshold::figures $text {gain_10m_db gain_2m5_db node1_ratio step_delay_us release_us}
} -returnCodes error -match glob -result {*no comparator edge for step_delay_us*}

test figures-ripple-missing {a failed ripple measure fails} -body {
    set text "[read_case threshold_known.log]figure ripple_mv = -1000\n"
    threshold::figures $text {gain_10m_db gain_2m5_db node1_ratio ripple_mv}
} -returnCodes error -match glob -result {*no detector ripple*}

cleanupTests
