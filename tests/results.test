# Results table tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root doc results.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc known {} {
    return [list [results::read_rows [list [case results_limits.toml]]] \
        [results::read_values [case results_values.csv]] \
        [results::read_status [case results_report.json]]]
}

# reading the rows, the values and the verdicts
test rows-known {the spec rows and their limits} -body {
    set rows [results::read_rows [list [case results_limits.toml]]]
    list [dict keys $rows] [results::limit [dict get $rows f0]] \
        [results::limit [dict get $rows delay]] [results::limit [dict get $rows noise]]
} -result {{f0 delay noise} {9.5 to 10.5 MHz} {at most 2 us} {stretch, at most 120 uVrms}}

test values-places {a corner, a sample and a supply and temperature point} -body {
    set values [results::read_values [case results_values.csv]]
    list [lindex $values 0] [lindex $values 2] [lindex $values 6]
} -result {{delay {tt corner {}} 0.563 schematic} {delay {tt sample 1} 0.61 schematic} {f0 {tt point {105.0 1.08}} 8.83 schematic}}

test status-known {each row's verdict} -body {
    set status [results::read_status [case results_report.json]]
    list [results::verdict $status f0] [results::verdict $status delay]
} -result {missed met}

# the tables
test corner-table {one line a row, samples as a range, an empty corner left blank} -body {
    lassign [known] rows values status
    results::corner_table $rows $values $status {delay noise}
} -result {| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| delay | at most 2 us | 0.53 to 0.61 |  | 1.5 |  | met |
| noise | stretch, at most 120 uVrms | 134.4 |  |  | 6.1e-8 | met |}

test range-both-orders {the least and greatest whatever the order of the file} -body {
    set rows [results::read_rows [list [case results_limits.toml]]]
    set status [results::read_status [case results_report.json]]
    set first [results::corner_table $rows [results::read_values [case results_values.csv]] $status delay]
    set second [results::corner_table $rows [results::read_values [case results_values_reversed.csv]] $status delay]
    list [lindex [split $first \n] 2] [lindex [split $second \n] 2]
} -result {{| delay | at most 2 us | 0.53 to 0.61 |  | 1.5 |  | met |} {| delay | at most 2 us | 0.53 to 0.61 |  |  |  | met |}}

test point-table {one line a point, ordered by corner, temperature and supply} -body {
    lassign [known] rows values
    results::point_table $rows $values f0
} -result {| Corner | Temperature (C) | Supply (V) | f0 (9.5 to 10.5 MHz) |
|---|---|---|---|
| tt | -40 | 1.08 | 9.73 |
| tt | 105 | 1.08 | 8.83 |
| ss_cold | -40 | 1.32 | 10.6 |}

test number-figures {three significant figures, four from 100 up} -body {
    list [results::number 9.856] [results::number 133.44] [results::number -58.12] \
        [results::number 6.12e-8] [results::number 0.0]
} -result {9.86 133.4 -58.1 6.12e-8 0}

test rst-table {the same table as a list-table} -body {
    results::rst "| Row | tt |\n|---|---|\n| delay | 0.53 to 0.61 |\n| noise |  |"
} -result {.. list-table::
   :header-rows: 1

   * - Row
     - tt
   * - delay
     - 0.53 to 0.61
   * - noise
     - }

test rst-not-a-table {text without a rule line fails} -body {
    results::rst "| Row | tt |\n| delay | 0.5 |\n| noise | 1 |"
} -returnCodes error -result {results: not a table with a header and a rule}

test stretch-without-verdict {a stretch row that the report does not judge} -body {
    set rows [results::read_rows [list [case results_limits.toml]]]
    set status [dict create delay pass]
    lindex [split [results::corner_table $rows [results::read_values [case results_values.csv]] $status noise] \n] 2
} -result {| noise | stretch, at most 120 uVrms | 134.4 |  |  | 6.1e-8 | stretch, gates nothing |}

# missing and garbled inputs
test missing-values {a missing values file fails} -body {
    results::read_values [case results_nothing.csv]
} -returnCodes error -match glob -result {results: no values file *}

test missing-limits {a missing configuration fails} -body {
    results::read_rows [list [case results_nothing.toml]]
} -returnCodes error -match glob -result {results: no configuration file *}

test garbled-value {a value that is not a number fails} -body {
    results::read_values [case results_values_garbled.csv]
} -returnCodes error -result {results: */results_values_garbled.csv line 3 has value 'fast', not a number} -match glob

test garbled-place {a place that is neither a corner, a sample nor a point fails} -body {
    results::read_values [case results_values_place.csv]
} -returnCodes error -result {results: unreadable place 'tt at the end'}

test report-no-spec {a report without the spec check fails} -body {
    results::read_status [case results_report_nospec.json]
} -returnCodes error -match glob -result {results: * has no spec check}

test unknown-row {a row the configuration does not hold fails} -body {
    lassign [known] rows values status
    results::corner_table $rows $values $status {delay gain}
} -returnCodes error -result {results: no row named gain}

test row-without-value {a row the run gave no value and no error for fails} -body {
    set rows [results::read_rows [list [case results_limits.toml]]]
    set status [results::read_status [case results_report.json]]
    results::corner_table $rows [results::read_values [case results_values_delay.csv]] $status noise
} -returnCodes error -result {results: the run has no value for row noise}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "results: $passed passed, $failed failed"
exit [expr {$failed > 0}]
