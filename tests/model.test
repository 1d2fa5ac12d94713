# Model fit tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Reverse a flat list of pairs
proc reversed {pairs} {
    set out {}
    foreach {a b} $pairs {
        set out [linsert $out 0 $a $b]
    }
    return $out
}

# post-amplifier
proc postamp_points {gain fhp1 fhp2 fpole} {
    set points {}
    for {set i 0} {$i <= 33} {incr i} {
        set f [expr {1e5 * pow(10, $i / 10.0)}]
        lappend points $f [model::postamp_gain $f $gain $fhp1 $fhp2 $fpole]
    }
    return $points
}

test postamp-shape {one input corner, the lower corner and the stage pole each twice} -body {
    # 10 / sqrt(2) * 0.2 * 0.2, in whole numbers as the log prints them
    format %.5f [model::postamp_gain 1000000 10 1000000 2000000 500000]
} -result 0.28284

test postamp-known {gain and corners of a known curve come back} -body {
    set fit [model::fit_postamp [postamp_points 20.5 1.9e6 0.3e6 86e6]]
    list [near [dict get $fit gain] 20.5 1e-4] [near [dict get $fit fhp1] 1.9e6 1e-4] \
        [near [dict get $fit fhp2] 0.3e6 1e-4] [near [dict get $fit fpole] 86e6 1e-4] \
        [expr {[dict get $fit worst_db] < 1e-3}]
} -result {1 1 1 1 1}

test postamp-reversed {points in falling frequency give the same fit} -body {
    set fit [model::fit_postamp [reversed [postamp_points 20.5 1.9e6 0.3e6 86e6]]]
    list [near [dict get $fit gain] 20.5 1e-4] [near [dict get $fit fhp1] 1.9e6 1e-4] \
        [near [dict get $fit fhp2] 0.3e6 1e-4] [near [dict get $fit fpole] 86e6 1e-4]
} -result {1 1 1 1}

test postamp-corners-apart {corners twice as high are read as twice as high} -body {
    set fit [model::fit_postamp [postamp_points 20.5 3.8e6 0.6e6 172e6]]
    list [near [dict get $fit gain] 20.5 1e-4] [near [dict get $fit fhp1] 3.8e6 1e-4] \
        [near [dict get $fit fhp2] 0.6e6 1e-4] [near [dict get $fit fpole] 172e6 1e-4]
} -result {1 1 1 1}

test postamp-double {half the gain is read as half} -body {
    set fit [model::fit_postamp [postamp_points 10.25 1.9e6 0.3e6 86e6]]
    list [near [dict get $fit gain] 10.25 1e-4] [near [dict get $fit fhp1] 1.9e6 1e-4] \
        [near [dict get $fit fhp2] 0.3e6 1e-4] [near [dict get $fit fpole] 86e6 1e-4]
} -result {1 1 1 1}

test postamp-run {the tt run's curve fits within 0.2 dB, the input corner above the lower one} -body {
    set fit [model::fit_postamp [dict get [model::chain [read_case model_chain.log]] postamp]]
    list [expr {[dict get $fit worst_db] < 0.2}] [expr {abs(20 * log10([dict get $fit gain]) - 26.2) < 0.2}] \
        [near [dict get $fit fhp1] 1.89e6 0.01] [near [dict get $fit fhp2] 0.298e6 0.01] \
        [near [dict get $fit fpole] 86e6 0.01]
} -result {1 1 1 1 1}

test postamp-too-few {four points fail} -body {
    model::fit_postamp {1e5 0.1 1e6 9 1e7 20 1e8 9}
} -returnCodes error -match glob -result {*five or more*}

test postamp-negative {a gain that is not positive fails} -body {
    model::fit_postamp {1e5 0.1 1e6 9 1e7 -20 1e8 9 2e8 3}
} -returnCodes error -match glob -result {*not positive*}

# detector law
proc law_points {level slope knee curve} {
    set points {}
    for {set i -25} {$i <= 25} {incr i} {
        set v [expr {$i * 0.02}]
        lappend points $v [model::law $v $level $slope $knee $curve]
    }
    return $points
}

test law-known {a known law comes back} -body {
    set fit [model::fit_law [law_points 0.586 0.471 0.112 -0.045]]
    list [near [dict get $fit level] 0.586 1e-5] [near [dict get $fit slope] 0.471 1e-4] \
        [near [dict get $fit knee] 0.112 1e-3] [near [dict get $fit curve] -0.045 1e-3]
} -result {1 1 1 1}

test law-reversed {points in falling order give the same law} -body {
    set fit [model::fit_law [reversed [law_points 0.586 0.471 0.112 -0.045]]]
    near [dict get $fit knee] 0.112 1e-3
} -result 1

test law-sharp-and-soft {a knee of 20 mV and one of 200 mV are told apart} -body {
    set sharp [model::fit_law [law_points 0.5 0.5 0.02 0]]
    set soft [model::fit_law [law_points 0.5 0.5 0.2 0]]
    list [near [dict get $sharp knee] 0.02 1e-3] [near [dict get $soft knee] 0.2 1e-3]
} -result {1 1}

test law-run {the tt run's law fits within 1 mV} -body {
    set fit [model::fit_law [dict get [model::chain [read_case model_chain.log]] law]]
    expr {[dict get $fit worst_v] < 1e-3}
} -result 1

test law-falling {a law that falls with the input fails} -body {
    model::fit_law [law_points 0.586 -0.471 0.112 0]
} -returnCodes error -match glob -result {*does not rise*}

test law-one-sided {points of one sign fail} -body {
    model::fit_law {0.1 0.6 0.2 0.64 0.3 0.68 0.4 0.73 0.5 0.77}
} -returnCodes error -match glob -result {*both signs*}

# averaging time
test averaging-known {three sections reach 63 % at 3.258 time constants} -body {
    near [model::fit_averaging 3.258e-6] 1e-6 1e-4
} -result 1

test averaging-zero {a failed 63 % measure fails} -body {
    model::fit_averaging -1
} -returnCodes error -match glob -result {*not positive*}

# comparator
test comparator-known {trips of a known comparator give it back} -body {
    lassign [model::comparator_trips 0.5e-3 4e-3 0.4e-3] up down
    set fit [model::fit_comparator $up $down]
    list [near [dict get $fit offset] 0.5e-3 1e-9] [near [dict get $fit feedback] 4e-3 1e-9] \
        [near [dict get $fit sharpness] 0.4e-3 1e-9]
} -result {1 1 1}

test comparator-offset-sign {an upper trip nearer zero gives a negative offset} -body {
    format %.4f [expr {1000 * [dict get [model::fit_comparator 2e-3 -4e-3] offset]}]
} -result -1.0000

test comparator-swapped {trips in the wrong order fail} -body {
    model::fit_comparator -3.3e-3 3.3e-3
} -returnCodes error -match glob -result {*not above*}

test comparator-delay-saturated {a large step crosses at ln 2 time constants} -body {
    set parameters [dict create offset 0 feedback 1e-3 sharpness 1e-4]
    list [format %.3f [model::comparator_delay $parameters -1 1]] \
        [format %.3f [model::comparator_delay $parameters 1 -1]]
} -result {0.693 0.693}

test comparator-delay-overdrive {less overdrive takes longer} -body {
    set parameters [model::fit_comparator 3.3e-3 -3.3e-3]
    expr {[model::comparator_delay $parameters -0.02 0.005] > [model::comparator_delay $parameters -0.02 0.013]}
} -result 1

test comparator-delay-no-edge {a step that stays under the trip fails} -body {
    set parameters [model::fit_comparator 3.3e-3 -3.3e-3]
    model::comparator_delay $parameters -0.02 0.002
} -returnCodes error -match glob -result {*does not cross*}

# simplex
proc bowl {point} {
    lassign $point x y
    expr {pow($x - 1.5, 2) + 10 * pow($y + 0.5, 2)}
}

test simplex-known {the least of a bowl} -body {
    lassign [model::simplex bowl {0 0} {1 1}] best
    lmap value $best {format %.4f $value}
} -result {1.5000 -0.5000}

test simplex-other-side {a start from the other side finds the same least} -body {
    lassign [model::simplex bowl {4 -3} {-1 1}] best
    lmap value $best {format %.4f $value}
} -result {1.5000 -0.5000}

# wake threshold bracket
test narrow-known {the least amplitude that sets and the greatest that does not} -body {
    model::narrow 0.010 0.020 {0.010 0 -1 0.012 0 -1 0.014 1 2e-6 0.016 1 1e-6 0.020 1 0.5e-6}
} -result {0.012 0.014}

test narrow-reversed {copies listed from the top give the same bracket} -body {
    model::narrow 0.010 0.020 {0.020 1 0.5e-6 0.016 1 1e-6 0.014 1 2e-6 0.012 0 -1 0.010 0 -1}
} -result {0.012 0.014}

test narrow-not-monotonic {a flag set under the lower end fails} -body {
    model::narrow 0.010 0.020 {0.010 1 3e-6 0.012 0 -1 0.014 1 2e-6 0.020 1 0.5e-6}
} -returnCodes error -match glob -result {*not monotonic*}

test copies-garbled {a copy line without its edge fails} -body {
    model::copies "copy 0 amp=0.01 high=1.2 rise=\n" 1.2 1e-6 1
} -returnCodes error -match glob -result {*unreadable copy line*}

test copies-missing {fewer copies than driven fail} -body {
    model::copies "copy 0 amp=0.01 high=0 rise=-1\n" 1.2 1e-6 2
} -returnCodes error -match glob -result {*1 copies in the log, expected 2*}

test copies-delay {a set copy gives its delay from the tone start} -body {
    lindex [model::copies "copy 0 amp=0.025 high=1.2 rise=1.578e-06\n" 1.2 1e-6 1] 2
} -result 5.78e-7

# node sums
test nodes-run {per-side node values of the tt run} -body {
    set p [model::biquad_parameters [model::cells [read_case model_cells.log]] \
        [model::chain [read_case model_chain.log]]]
    list [format %.3f [expr {[dict get $p c1] * 1e12}]] [format %.3f [expr {[dict get $p c2] * 1e12}]] \
        [format %.1f [expr {[dict get $p g2] * 1e6}]] [format %.1f [expr {[dict get $p g3] * 1e6}]] \
        [format %.1f [expr {[dict get $p cp] * 1e15}]]
} -result {10.268 10.291 638.9 293.9 175.1}

test nodes-caps {C1 is four halves, a plate and the wire when the cells carry nothing} -body {
    set cells [dict create gu {100e-6 0} gs {400e-6 0} g6 {1e-4 0} g6b {1e-4 0} g7 {1e-4 0} \
        g8 {1e-4 0} cap_half 2e-12 cap_plate 0.5e-12 cap_c3 5e-12]
    foreach name {yu_in yu_out ys_in ys_out yk1 yk2 yk3 yk4 y_in3} {
        dict set cells $name {0 0}
    }
    dict set cells y4 {0 1e-5}
    set p [model::biquad_parameters $cells [dict create node1_load {0 0}]]
    list [format %.3f [expr {[dict get $p c1] * 1e12}]] [format %.3f [expr {[dict get $p c2] * 1e12}]] \
        [format %.1f [expr {[dict get $p g5] * 1e6}]] [format %.1f [expr {[dict get $p g3] * 1e6}]]
} -result {8.520 8.525 400.0 184.0}

# run logs
test cells-garbled {a cell line that is no number fails} -body {
    model::cells [read_case model_cells_garbled.log]
} -returnCodes error -match glob -result {*not a number*}

test cells-missing {a cell deck without the capacitor fails} -body {
    model::cells [read_case model_cells_missing.log]
} -returnCodes error -match glob -result {*printed no cap_half*}

test chain-garbled {a detector line without its output fails} -body {
    model::chain [read_case model_chain_garbled.log]
} -returnCodes error -match glob -result {*unreadable detector line*}

test chain-missing {a chain deck without its trips fails} -body {
    model::chain [read_case model_chain_missing.log]
} -returnCodes error -match glob -result {*printed no trip_up_v*}

test log-missing {a run that wrote no log fails} -body {
    model::read_log [file join $here cases model_none.log] "cell deck"
} -returnCodes error -match glob -result {*wrote no log*}

test response-known {f0, Qp and gain of a biquad run} -body {
    set values [model::response [read_case model_biquad.log]]
    list [dict get $values f0_mhz] [dict get $values qp] [dict get $values gain_f0]
} -result {9.85683 1.95245 1.03961}

test response-failed {a failed f0 measure fails} -body {
    model::response [read_case model_biquad_failed.log]
} -returnCodes error -match glob -result {*f0_mhz*}

# comparison
test error-both-signs {one percent over and under} -body {
    list [format %.3f [model::error_pct 10.1 10]] [format %.3f [model::error_pct 9.9 10]]
} -result {1.000 1.000}

test error-reference {the error is taken on the transistors' f0} -body {
    format %.3f [model::error_pct 10 9.9]
} -result 1.010

test error-no-reference {a transistor f0 of zero fails} -body {
    model::error_pct 10 0
} -returnCodes error -match glob -result {*not positive*}

cleanupTests
