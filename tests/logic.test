# Wake flag testbench tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# flag levels
test judge-pass {every level of the tone run as expected} -body {
    logic::judge [read_case logic_tone_pass.log] tone
} -result {}

test judge-swapped {a flag low after release and high in a clear are both caught} -body {
    lmap failure [logic::judge [read_case logic_tone_swapped.log] tone] {lrange $failure 1 3}
} -result {{released 3.5 high} {cleared 7.1 low}}

test judge-midlevel {a flag at half the supply is neither level} -body {
    lmap failure [logic::judge [read_case logic_tone_midlevel.log] tone] {lindex $failure 1}
} -result returned

test judge-other-run {the quiet run's checks do not match the tone run's log} -body {
    logic::judge [read_case logic_tone_pass.log] quiet
} -returnCodes error -match glob -result {*printed no level for middle*}

test judge-garbled {a level with a unit is unreadable} -body {
    logic::judge [read_case logic_tone_garbled.log] tone
} -returnCodes error -match glob -result {*unreadable level line*}

test judge-failed-measure {a measure left at its preset fails} -body {
    logic::judge [read_case logic_tone_failed_measure.log] tone
} -returnCodes error -match glob -result {*measure of after_tone*failed*}

test judge-missing {a level that was not printed fails} -body {
    logic::judge [read_case logic_tone_missing.log] tone
} -returnCodes error -match glob -result {*no level for stays_low*}

test judge-empty {an empty log fails} -body {
    logic::judge "" tone
} -returnCodes error -match glob -result {*printed no level*}

test judge-twice {a level printed twice fails} -body {
    set log [read_case logic_tone_pass.log]
    logic::judge "$log\nlevel end 18.0 0\n" tone
} -returnCodes error -match glob -result {*printed twice*}

# measures
test measures-tone {one measure for each check of the run, at its time} -body {
    set lines [split [logic::measures tone] \n]
    list [llength [lsearch -all $lines {meas tran *}]] [lindex $lines 1]
} -result {10 {meas tran level_held_clear find v(wake) at=2.5u}}

test measures-quiet {the quiet run has its own checks} -body {
    llength [lsearch -all [split [logic::measures quiet] \n] {meas tran *}]
} -result 5

# reset counts
test reset-clean {no unknown flag} -body {
    logic::reset_count [read_case reset_clean.log]
} -result 0

test reset-two {two unknown flags are counted} -body {
    logic::reset_count [read_case reset_two_unknown.log]
} -result 2

test reset-no-count {a run that printed no count fails} -body {
    logic::reset_count [read_case reset_no_count.log]
} -returnCodes error -match glob -result {*printed 0 counts*}

test reset-no-checks {a run that made no checks fails} -body {
    logic::reset_count [read_case reset_no_checks.log]
} -returnCodes error -match glob -result {*made no checks*}

test reset-twice {two counts in one log fail} -body {
    set log [read_case reset_clean.log]
    logic::reset_count "$log\nreset_unknowns = 0\n"
} -returnCodes error -match glob -result {*printed 2 counts*}

# watchdog on each ngspice run
proc watch_case {command} {
    set dir [makeDirectory watch]
    set saved [list $logic::watchdog $logic::watchdog_grace]
    set logic::watchdog 1
    set logic::watchdog_grace 1
    set start [clock milliseconds]
    set status [catch {logic::watched $dir $command [file join $dir run.log] "the test run"} message]
    lassign $saved logic::watchdog logic::watchdog_grace
    removeDirectory watch
    list $status [expr {([clock milliseconds] - $start) < 5000}] $message
}

test watchdog-hang {a run past the limit is killed and named a hang within seconds} -body {
    watch_case {sleep 30}
} -match glob -result {1 1 {*sleep did not finish the test run in 1 s*d_cosim hand-over deadlock*}}

test watchdog-ignores-term {a run that ignores SIGTERM is killed after the grace} -body {
    watch_case {sh -c {trap '' TERM; sleep 30}}
} -match glob -result {1 1 {*sh did not finish the test run in 1 s*d_cosim hand-over deadlock*}}

test watchdog-ordinary-failure {a run that fails by itself gets the ordinary message} -body {
    lassign [watch_case {sh -c {echo broken deck; exit 1}}] status quick message
    list $status $quick [string match {*deadlock*} $message] \
        [string match {*sh failed in the test run*broken deck*} $message]
} -result {1 1 0 1}

test watchdog-pass {a run that finishes in time passes and leaves the working directory} -body {
    set here [pwd]
    list {*}[lrange [watch_case {true}] 0 1] [expr {[pwd] eq $here}]
} -result {0 1 1}

cleanupTests
