# Testbench runner and trim procedure tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches bench.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# picking a code
test pick-known-answer {nearest code to 10 MHz} -body {
    trim::pick {6 10.52e6 7 10.16e6 8 9.83e6 9 9.51e6}
} -result 7

test pick-unequal-ascending {the lower deviation wins, listed first} -body {
    trim::pick {3 9.90e6 4 10.40e6}
} -result 3

test pick-unequal-descending {the lower deviation wins, listed last} -body {
    trim::pick {3 9.60e6 4 10.05e6}
} -result 4

test pick-order-free {the dict order does not matter} -body {
    list [trim::pick {4 10.40e6 3 9.90e6}] [trim::pick {4 10.05e6 3 9.60e6}]
} -result {3 4}

test pick-other-target {a target away from 10 MHz} -body {
    trim::pick {0 12.0e6 1 11.6e6 2 11.2e6} 11.3e6
} -result 2

test pick-empty {nothing to pick from fails} -body {
    trim::pick {}
} -returnCodes error -match glob -result {*nothing to pick*}

test pick-garbled {a non-numeric f0 fails} -body {
    trim::pick {3 9.9e6 4 abc}
} -returnCodes error -match glob -result {*no f0*}

# reading a steps log
test steps-log {sixteen codes read back, a falling table shows as a negative least step} -body {
    set f0 [trim::parse_steps [read_case trim_search.log]]
    list [dict size $f0] [format %.2f [trim::least_step $f0]]
} -result {16 -3.24}

test steps-missing-code {a code missing from the steps fails} -body {
    trim::parse_steps [read_case trim_search_missing.log]
} -returnCodes error -match glob -result {*code 11 missing*}

test steps-garbled-f0 {an empty f0 fails} -body {
    trim::parse_steps [read_case trim_search_garbled.log]
} -returnCodes error -match glob -result {*code 5 has no f0*}

test steps-zero-f0 {a zero f0, a sweep that did not run, fails} -body {
    trim::parse_steps [string map {f0=1.08557e+07 f0=0} [read_case trim_search.log]]
} -returnCodes error -match glob -result {*code 5 has no f0*}

test steps-twice {a code swept twice fails} -body {
    set text [read_case trim_search.log]
    trim::parse_steps "$text\ntrim_search code=3 f0=1.1e7\n"
} -returnCodes error -match glob -result {*code 3 swept twice*}

test steps-empty {an empty log fails} -body {
    trim::parse_steps ""
} -returnCodes error -match glob -result {*code 0 missing*}

# reading a search log
test check-log {phase at four codes, sweeps of the bracket 5 and 6, code 6 picked} -body {
    set result [trim::check [read_case trim_bisect.log]]
    list [dict get $result pick] [dict get $result low] [dict get $result high] \
        [llength [dict get $result signs]]
} -result {6 5 6 8}

test check-garbled-phase {a phase line with no value fails} -body {
    trim::check [read_case trim_bisect_garbled.log]
} -returnCodes error -match glob -result {*unreadable phase line*}

test check-missing-sweep {a bracket end without its sweep fails} -body {
    trim::check [read_case trim_bisect_missing.log]
} -returnCodes error -match glob -result {*swept codes 5, the bracket is 5 and 6*}

test check-stopped {a bisection that stops short fails} -body {
    trim::check [read_case trim_bisect_stopped.log]
} -returnCodes error -match glob -result {*stopped before code 6*}

test check-wrong-pick {a pick that disagrees with the procedure fails} -body {
    trim::check [read_case trim_bisect_wrong_pick.log]
} -returnCodes error -match glob -result {*ngspice picked code 5, the procedure picks 6*}

test check-swapped-sign {phases of the wrong sign contradict the swept f0} -body {
    trim::check [read_case trim_bisect_swapped.log]
} -returnCodes error -match glob -result {*code 14 has its f0 at 1.38379E+07, but its phase put f0 below*}

test check-wrong-path {a phase tested at a code off the bisection's path fails} -body {
    trim::check [string map {code=3 code=4} [read_case trim_bisect.log]]
} -returnCodes error -match glob -result {*tested code 4 where the bisection tests 3*}

test check-extra-phase {a phase past the bracket fails} -body {
    set text [read_case trim_bisect.log]
    trim::check "$text\ntrim_sign code=5 im=10\n"
} -returnCodes error -match glob -result {*past the bracket*}

test check-no-pick {a log without a pick fails} -body {
    trim::check [string map {trim_pick other} [read_case trim_bisect.log]]
} -returnCodes error -match glob -result {*picked no code*}

test check-empty {an empty log fails} -body {
    trim::check ""
} -returnCodes error -match glob -result {*picked no code*}

test check-zero-phase {a zero phase, an analysis that did not run, fails naming the code} -body {
    trim::check [string map {im=496.251 im=0} [read_case trim_bisect.log]]
} -returnCodes error -match glob -result {*code 5 has no phase*}

# worst step
test step-known {a 5 % step between two 2 % steps} -body {
    format %.2f [trim::worst_step {0 10.0e6 1 10.2e6 2 10.71e6 3 10.924e6}]
} -result 5.00

test step-either-direction {a falling table gives the same step} -body {
    format %.2f [trim::worst_step {0 10.924e6 1 10.71e6 2 10.2e6 3 10.0e6}]
} -result 5.00

test step-too-short {one code gives no step} -body {
    trim::worst_step {0 10.0e6}
} -returnCodes error -match glob -result {*fewer than two*}

test least-step-known {smallest rise, a falling step shows as negative} -body {
    list [format %.2f [trim::least_step {0 10.0e6 1 10.4e6 2 10.6e6}]] \
        [format %.2f [trim::least_step {0 10.0e6 1 9.8e6 2 10.4e6}]]
} -result {1.92 -2.00}

test least-step-both-orders {the least step is found wherever it lies} -body {
    list [format %.2f [trim::least_step {0 10.0e6 1 10.1e6 2 10.5e6}]] \
        [format %.2f [trim::least_step {0 10.0e6 1 10.4e6 2 10.504e6}]]
} -result {1.00 1.00}

test least-step-too-short {one code gives no step} -body {
    trim::least_step {0 10.0e6}
} -returnCodes error -match glob -result {*fewer than two*}

# node 4 capacitance from two admittance points
proc node4_log {c_side l_gyr f1 f2} {
    set text ""
    foreach f [list $f1 $f2] {
        set w [expr {2 * acos(-1) * $f}]
        set im [expr {$w * $c_side / 2.0 - 1.0 / ($w * $l_gyr)}]
        append text "node4_y f=$f im=$im\n"
    }
    return $text
}

test node4-known {100 fF a side with 1 uH across, read back} -body {
    format %.2f [bench::node4_cap_ff [node4_log 100e-15 1e-6 100e6 200e6]]
} -result 100.00

test node4-unequal-orders {the frequencies in either order give one answer} -body {
    list [format %.1f [bench::node4_cap_ff [node4_log 175e-15 4e-7 100e6 200e6]]] \
        [format %.1f [bench::node4_cap_ff [node4_log 175e-15 4e-7 200e6 100e6]]]
} -result {175.0 175.0}

test node4-one-point {a single point fails} -body {
    bench::node4_cap_ff "node4_y f=100e6 im=1e-4\n"
} -returnCodes error -match glob -result {*expected two*}

test node4-garbled {an empty value fails} -body {
    bench::node4_cap_ff "node4_y f=100e6 im=\nnode4_y f=200e6 im=1e-4\n"
} -returnCodes error -match glob -result {*unreadable node 4*}

test node4-inductive {a negative capacitance fails} -body {
    bench::node4_cap_ff "node4_y f=100e6 im=1e-4\nnode4_y f=200e6 im=-1e-4\n"
} -returnCodes error -match glob -result {*not positive*}

# search lines
test search-lines {the search runs at 1.2 V and 27 C, one AC point at 10 MHz, and leaves the corner's supply} -body {
    set text [trim::search {v(a)/v(b)} 1.08 -40]
    list [regexp {while \$trimhi - \$trimlo > 1} $text] [regexp {alterparam vsup=1.2\n} $text] \
        [regexp {option temp=27\n} $text] [regexp {ac lin 1 10e6 10e6} $text] \
        [regexp {if trimim < 0\n    set trimhi} $text] \
        [regexp {alterparam vsup=1.08\nreset\noption temp=-40\nsetplot new$} $text] \
        [regexp {set trimf0best = \$trimf0hi} $text]
} -result {1 1 1 1 1 1 1}

test search-retry-lines {a point with no phase or no f0 runs once more with gmin stepping, which is then put back} -body {
    set text [trim::search {v(a)/v(b)} 1.08 -40]
    list [regexp -all {if trimim = 0\n    echo "trim_retry code=\$trimcode"\n    option gminsteps=10\n} $text] \
        [regexp -all {if trimf0 = 0\n    echo "trim_retry code=\$trimcode"\n    option gminsteps=10\n} $text] \
        [regexp -all {option gminsteps=10\n} $text] [regexp -all {option gminsteps=0\n  end\n} $text] \
        [regexp {option gminsteps=0\n  end\n  echo "trim_sign} $text]
} -result {1 2 3 3 1}

test search-garbled-vdd {a supply that is no number fails} -body {
    trim::search {v(a)} 1.2V 27
} -returnCodes error -match glob -result {*vdd is not a number*}

test search-garbled-temp {a temperature that is no number fails} -body {
    trim::search {v(a)} 1.2 cold
} -returnCodes error -match glob -result {*temp is not a number*}

test search-no-response {an empty response fails} -body {
    trim::search {} 1.2 27
} -returnCodes error -match glob -result {*no response*}

test steps-lines {the steps sweep all sixteen codes at 1.2 V and 27 C} -body {
    set text [trim::steps {v(a)/v(b)}]
    list [regexp {foreach trimcode 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\n} $text] \
        [regexp {alterparam vsup=1.2\n} $text] [regexp {option temp=27\n} $text] \
        [regexp {trim_pick} $text]
} -result {1 1 1 0}

test steps-no-response {an empty response fails} -body {
    trim::steps { }
} -returnCodes error -match glob -result {*no response*}

test compose-unknown-marker {a trim line the runner does not know fails} -body {
    set deck [makeFile "* title\n* figures: x\n.control\n* @trim v(a)\n.endc\n" old_marker.sp]
    bench::compose $deck header.spice cells.spice tt 1.2 27
} -returnCodes error -match glob -result {*unknown trim line*}

# search run in ngspice on a resonator whose f0 is f0base*1.04^code, inverting at f0
proc trim_run {f0base {mode search} {failcode -1} {response v(a)}} {
    set dir [file join $::here .. build tests trim_${mode}_${f0base}_${failcode}_[string length $response]]
    file delete -force $dir
    file mkdir $dir
    set deck [string map [list f0base=8e6 f0base=$f0base failcode=-1 failcode=$failcode] \
        [read_case trim_rlc.sp]]
    if {$mode eq "search"} {
        set control [trim::search $response 1.2 27]
    } else {
        set control [trim::steps $response]
    }
    set failed [catch {bench::simulate $dir trim_rlc tt "$deck\n$control\n.endc\n.end\n"}]
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    return [list $failed $log]
}

test search-above {f0 of the pick above the target: code 6 (10.12 MHz against 9.73), four phases} -body {
    lassign [trim_run 8e6] failed log
    set result [trim::check $log]
    list $failed [dict get $result pick] [dict get $result low] [expr {[llength [dict get $result signs]] / 2}]
} -result {0 6 5 4}

test search-below {f0 of the pick below the target: code 8 (9.99 MHz against 10.39)} -body {
    lassign [trim_run 7.3e6] failed log
    list $failed [dict get [trim::check $log] pick]
} -result {0 8}

test search-agrees {the search picks what the sixteen sweeps pick} -body {
    lassign [trim_run 7.3e6 steps] failed log
    list $failed [trim::pick [trim::parse_steps $log]]
} -result {0 8}

test search-low-end {a target under every code's f0 gives code 0} -body {
    lassign [trim_run 11e6] failed log
    set result [trim::check $log]
    list $failed [dict get $result pick] [dict get $result low] [dict get $result high]
} -result {0 0 0 1}

test search-high-end {a target over every code's f0 gives code 15} -body {
    lassign [trim_run 5e6] failed log
    set result [trim::check $log]
    list $failed [dict get $result pick] [dict get $result low] [dict get $result high]
} -result {0 15 14 15}

test search-swapped-sign {a response of the other sign walks to the wrong end, and the check fails} -body {
    lassign [trim_run 8e6 search -1 -v(a)] failed log
    set pick [dict get [trim::parse $log] pick]
    list $failed $pick [catch {trim::check $log} message] $message
} -match glob -result {0 14 1 {*code 14 has its f0 at*phase put f0 below*}}

test search-failed-point {a failed operating point on the bisection's path stops ngspice, naming the code} -body {
    lassign [trim_run 8e6 search 5] failed log
    list $failed [regexp {trim_pick} $log] [catch {trim::check $log} message] $message
} -match glob -result {1 0 1 {*code 5 has no phase*}}

test search-failed-end {a failed operating point at an untested end of the bracket stops ngspice} -body {
    lassign [trim_run 11e6 search 0] failed log
    list $failed [regexp {trim_pick} $log] [catch {trim::check $log} message] $message
} -match glob -result {1 0 1 {*code 0 has no f0*}}

test steps-failed-point {a failed operating point stops the steps, naming the code} -body {
    lassign [trim_run 8e6 steps 9] failed log
    list $failed [catch {trim::parse_steps $log} message] $message
} -match glob -result {1 1 {*code 9 has no f0*}}

test search-empty-plot {after the search a measurement with no analysis of its own finds no sweep} -body {
    set dir [file join $::here .. build tests trim_empty_plot]
    file delete -force $dir
    file mkdir $dir
    set control [trim::search v(a) 1.2 27]
    set log [bench::simulate $dir trim_rlc tt "[read_case trim_rlc.sp]\n$control\nlet stale = 0\n\
        meas ac stale when imag(v(a))=0\necho \"stale=\$&stale plot=\$curplot\"\n.endc\n.end\n"]
    regexp -line {^stale=(\S*) plot=(\S*)} $log -> stale plot
    list $stale [string match unknown* $plot]
} -result {0 1}

# corner operating point after the search
proc corner_run {failvdd} {
    set dir [file join $::here .. build tests trim_corner_$failvdd]
    file delete -force $dir
    file mkdir $dir
    set deck [string map [list failvdd=0 failvdd=$failvdd] [read_case trim_rlc.sp]]
    set control "[trim::search v(a) 1.32 27]\n[trim::operating_point v(a)]\necho corner_ok\n"
    set failed [catch {bench::simulate $dir trim_rlc tt "$deck\n$control\n.endc\n.end\n"}]
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    return [list $failed $log]
}

test corner-op-lines {the corner's operating point is solved, retried once with gmin stepping, and stops the run when it stays unsolved} -body {
    set text [trim::operating_point v(out1p)]
    list [regexp {^setplot new\nset trimop = 0\nop\nlet trimopv = 1 \+ 0\*v\(out1p\)\nif trimopv = 1\n} $text] \
        [regexp {if \$trimop = 0\n  echo "trim_retry corner"\n  option gminsteps=10\n} $text] \
        [regexp {option gminsteps=0\nend\n} $text] [regexp {if \$trimop = 0\n  quit 1\nend\nsetplot new$} $text]
} -result {1 1 1 1}

test corner-op-garbled {a probe that is no node voltage fails} -body {
    trim::operating_point {(v(a)}
} -returnCodes error -match glob -result {*not a node voltage*}

test corner-op-compose {the marker in a deck becomes the operating point's lines} -body {
    set deck [makeFile "* title\n* figures: x\n.control\n* @operating-point v(a)\n.endc\n" corner_marker.sp]
    lassign [bench::compose $deck header.spice cells.spice tt 1.2 27] text
    list [regexp {trim_corner op=} $text] [regexp {@operating-point} $text]
} -result {1 0}

test corner-op-solved {a corner whose operating point solves goes on to the analyses} -body {
    lassign [corner_run 0] failed log
    list $failed [regexp -line {^trim_corner op=1} $log] [regexp {trim_retry corner} $log] \
        [regexp -line {^corner_ok} $log]
} -result {0 1 0 1}

test corner-op-unsolved {a corner with no DC solution is retried once and stops the run} -body {
    lassign [corner_run 1.32] failed log
    list $failed [regexp {trim_retry corner} $log] [regexp -line {^trim_corner op=0} $log] \
        [regexp -line {^corner_ok} $log] [regexp {trim_pick code=6} $log]
} -result {1 1 1 0 1}

test search-failed-elsewhere {the same circuit with no failing code still picks 6} -body {
    lassign [trim_run 8e6 search -1] failed log
    list $failed [dict get [trim::check $log] pick]
} -result {0 6}

# figures printed by a run
test figures-read {two figures read back} -body {
    bench::figures "x\nfigure f0_mhz = 10.02\nfigure qp = 1.98\n" {f0_mhz qp}
} -result {f0_mhz 10.02 qp 1.98}

test figures-missing {a declared figure that was not printed fails} -body {
    bench::figures "figure f0_mhz = 10.02\n" {f0_mhz qp}
} -returnCodes error -match glob -result {*qp was not printed*}

test figures-garbled {a figure with no number fails} -body {
    bench::figures "figure qp = \n" {qp}
} -returnCodes error -match glob -result {*qp is not a number*}

test figures-twice {a figure printed twice fails} -body {
    bench::figures "figure qp = 2\nfigure qp = 2.1\n" {qp}
} -returnCodes error -match glob -result {*printed twice*}

test declared-none {a deck without a figures line fails} -body {
    bench::declared "* title\nr1 a 0 1k\n"
} -returnCodes error -match glob -result {*declares no figures*}

# THD from ngspice's fourier output
test thd-known {x + 0.01 x^3 gives 0.25 %, -52.0 dB} -body {
    format %.1f [bench::thd_db [read_case fourier_cubic.log] vo]
} -result -52.0

test thd-other-vector {a vector with no analysis fails} -body {
    bench::thd_db [read_case fourier_cubic.log] vout
} -returnCodes error -match glob -result {*0 fourier analyses*}

test thd-garbled {an unreadable summary fails} -body {
    bench::thd_db [read_case fourier_garbled.log] vo
} -returnCodes error -match glob -result {*unreadable fourier summary*}

test thd-twice {two analyses of one vector fail} -body {
    set text [read_case fourier_cubic.log]
    bench::thd_db "$text\n$text" vo
} -returnCodes error -match glob -result {*2 fourier analyses*}

# loop gain by double injection
proc run_case {deck} {
    set dir [makeDirectory run_[file rootname [file tail $deck]]]
    array set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_VDD) 1.2
    set ::env(SIGNOFF_TEMP) 27
    set ::env(SIGNOFF_HEADER) [file join $::here cases header_plain.spice]
    set ::env(SIGNOFF_NETLIST) [file join $::here cases cells_none.spice]
    set status [catch {bench::run [file join $::here cases $deck]} message]
    array unset ::env SIGNOFF_*
    if {$status} {
        error $message
    }
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    return $log
}

test loopgain-known {two ideal loops of 51.9 and 79.0 degrees} -body {
    lassign [bench::least_margin [run_case loopgain_two_pole.sp] {a b}] least margins
    list [format %.1f $least] [format %.1f [dict get $margins a]] [format %.1f [dict get $margins b]]
} -result {51.9 51.9 79.0}

test least-margin-orders {the least margin wins in either order} -body {
    set low_first "loop_dc a = 100\nloop_pm a = 40\nloop_dc b = 100\nloop_pm b = 60\n"
    set low_last "loop_dc a = 100\nloop_pm a = 60\nloop_dc b = 100\nloop_pm b = 40\n"
    list [lindex [bench::least_margin $low_first {a b}] 0] [lindex [bench::least_margin $low_first {b a}] 0] \
        [lindex [bench::least_margin $low_last {a b}] 0] [lindex [bench::least_margin $low_last {b a}] 0]
} -result {40 40 40 40}

test least-margin-missing {a loop without a margin fails} -body {
    bench::least_margin "loop_dc a = 100\nloop_pm a = 40\n" {a b}
} -returnCodes error -match glob -result {*loop b printed no phase margin*}

test least-margin-garbled {an empty margin fails} -body {
    bench::least_margin "loop_dc a = 100\nloop_pm a = \n" {a}
} -returnCodes error -match glob -result {*loop a has no pm*}

test least-margin-no-gain {a loop gain under one at DC fails} -body {
    bench::least_margin "loop_dc a = 0.5\nloop_pm a = 80\n" {a}
} -returnCodes error -match glob -result {*DC loop gain of 0.5*}

test loopgain-bad-name {a node name with a bracket fails} -body {
    bench::loopgain a {v(x)} y vbrk 1
} -returnCodes error -match glob -result {*not a plain name*}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "benches: $passed passed, $failed failed"
exit [expr {$failed > 0}]
