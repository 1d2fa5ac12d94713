# Neag 2 sizing tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass error skip} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing neag2.tcl]

# Compare result entries with expected values, listing each one off by more than tolerance
proc mismatches {result expected tolerance} {
    set misses {}
    foreach {key value} $expected {
        set actual [dict get $result $key]
        if {abs($actual - $value) > $tolerance*abs($value)} {
            lappend misses "$key = $actual, expected $value"
        }
    }
    return $misses
}

# Compare poles with {real imaginary} pairs in MHz, to 0.01 MHz
proc pole_mismatches {result expected} {
    set misses {}
    foreach pole [dict get $result poles] want $expected {
        lassign $pole real imaginary
        lassign $want wantreal wantimaginary
        if {abs($real/1e6 - $wantreal) > 0.01 || abs($imaginary/1e6 - $wantimaginary) > 0.01} {
            lappend misses "pole [expr {$real/1e6}] [expr {$imaginary/1e6}], expected $want"
        }
    }
    return $misses
}

# The reference's design example (section III, Table 1 and Table 2)
set paper {-fp 10e6 -fz 10e6 -qp 1 -qz 1 -h0 1 -c 10e-12 -g1 551e-6 -g7 902e-6}

test paper-cells {design example gives Table 1 within 1%} -body {
    mismatches [neag2::size {*}$paper] \
        {g2 716e-6 g3 628e-6 g4 628e-6 g5 551e-6 g8 902e-6} 0.01
} -result {}

test paper-poles {design example poles at -5 +/- j8.66 MHz} -body {
    pole_mismatches [neag2::size {*}$paper] {{-5 -8.66} {-5 8.66}}
} -result {}

test paper-g6 {f_res of 67.6 MHz at 100 fF gives the table's g6 of 200 uS} -body {
    mismatches [neag2::size {*}$paper -fres 67.6e6 -cp 100e-15] {g6 200e-6} 0.01
} -result {}

# Unequal Qp and Qz, both orders. With equal C and H0 = 1, equations (15) reduce to
# g3 = wp*C/Qp and g4 = wz*C/Qz, where wC = 2*pi*10 MHz*10 pF = 628.3 uS. g2 and g5
# do not depend on Q and stay at 716.5 and 551 uS. Qp = 2 moves the poles to
# -fp/(2*Qp) = -2.5 MHz and fp*sqrt(1 - 1/(4*Qp^2)) = 9.682 MHz.
test q-high-pole {Qp 2, Qz 1} -body {
    set result [neag2::size {*}[dict replace $paper -qp 2]]
    concat [mismatches $result {g2 716.5e-6 g3 314.16e-6 g4 628.3e-6 g5 551e-6 qp 2 qz 1} 0.001] \
        [pole_mismatches $result {{-2.5 -9.682} {-2.5 9.682}}]
} -result {}

test q-high-zero {Qp 1, Qz 2} -body {
    set result [neag2::size {*}[dict replace $paper -qz 2]]
    concat [mismatches $result {g2 716.5e-6 g3 628.3e-6 g4 314.16e-6 g5 551e-6 qp 1 qz 2} 0.001] \
        [pole_mismatches $result {{-5 -8.660} {-5 8.660}}]
} -result {}

# Unequal fp and fz, both orders. g2 = (wz*C)^2/g1 and g5 = (wp*C)^2/g2, with
# wC = 314.16 uS at 5 MHz: fz = 5 MHz gives g2 = 179.1 and g5 = 2204 uS, fp = 5 MHz
# gives g2 = 716.5 and g5 = 137.7 uS. g3 and g4 follow fp and fz respectively.
test f-low-zero {fp 10 MHz, fz 5 MHz} -body {
    mismatches [neag2::size {*}[dict replace $paper -fz 5e6]] \
        {g2 179.12e-6 g3 628.3e-6 g4 314.16e-6 g5 2204e-6 fp 10e6 fz 5e6} 0.001
} -result {}

test f-low-pole {fp 5 MHz, fz 10 MHz} -body {
    mismatches [neag2::size {*}[dict replace $paper -fp 5e6]] \
        {g2 716.5e-6 g3 314.16e-6 g4 628.3e-6 g5 137.75e-6 fp 5e6 fz 10e6} 0.001
} -result {}

# The receiver: C3 of 5 pF, H0 0.5 and unit band-pass gain give g1 = wC/(2*Qp) and the
# plan's 2 and 4 unit cells of 157 uS. f_res = 628 uS/sqrt(5 pF*100 fF)/(2*pi) = 141.3 MHz.
test receiver {default design matches the plan's cell table} -body {
    set result [neag2::size {*}[neag2::receiver]]
    mismatches $result {g1 314e-6 g2 628e-6 g3 314e-6 g4 314e-6 g5 628e-6 g6 628e-6
        g7 628e-6 g8 628e-6 bpgain 1 qp 2 fres 141.3e6} 0.01
} -result {}

test receiver-command {command line without options prints the receiver table} -body {
    set output [exec [info nameofexecutable] [file join $root sizing neag2.tcl]]
    regexp -line {^g1 +314\.2 +2\.00$} $output
} -result 1

# Missing arguments
test missing-qz {missing -qz fails} -body {
    neag2::size {*}[dict remove $paper -qz]
} -returnCodes error -match glob -result {neag2: missing -qz*}

test missing-g1 {neither -g1 nor -bpgain fails} -body {
    neag2::size {*}[dict remove $paper -g1]
} -returnCodes error -match glob -result {*exactly one of -g1 and -bpgain*}

test missing-value {option without a value fails} -body {
    neag2::size {*}$paper -cp
} -returnCodes error -match glob -result {*option without a value*}

test missing-capacitor {only two of three capacitors fails} -body {
    neag2::size {*}[dict remove $paper -c] -c1 10e-12 -c2 10e-12
} -returnCodes error -match glob -result {*missing capacitor*}

test missing-command {command line with a missing option exits non-zero} -body {
    exec [info nameofexecutable] [file join $root sizing neag2.tcl] {*}[dict remove $paper -fz]
} -returnCodes error -match glob -result {*missing -fz*}

# Garbled arguments
test garbled-negative {negative frequency fails} -body {
    neag2::size {*}[dict replace $paper -fp -10e6]
} -returnCodes error -match glob -result {*-fp must be positive*}

test garbled-text {non-numeric frequency fails} -body {
    neag2::size {*}[dict replace $paper -fz 10MHz]
} -returnCodes error -match glob -result {*-fz needs a number*}

test garbled-zero {zero quality factor fails} -body {
    neag2::size {*}[dict replace $paper -qp 0]
} -returnCodes error -match glob -result {*-qp must be positive*}

test garbled-infinite {infinite capacitor fails} -body {
    neag2::size {*}[dict replace $paper -c Inf]
} -returnCodes error -match glob -result {*-c needs a number*}

test garbled-option {unknown option fails} -body {
    neag2::size {*}$paper -fq 10e6
} -returnCodes error -match glob -result {*unknown option "-fq"*}

test garbled-twice {option given twice fails} -body {
    neag2::size {*}$paper -fp 10e6
} -returnCodes error -match glob -result {*-fp given twice*}

# Report and exit non-zero on any failure
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "neag2: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
