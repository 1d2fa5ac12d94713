#!/usr/bin/env tclsh
# Neag 2 biquad sizing

# Equations (14) and (15) of "Analysis and Comparison of Universal gm-C Biquad Structures",
# section II.4. Every value is in SI units (S, F, Hz).

package require Tcl 8.6

namespace eval neag2 {
    namespace export size poles resonance table

    variable pi [expr {acos(-1.0)}]

    variable usage {neag2::size -fp HZ -fz HZ -qp Q -qz Q -h0 GAIN (-g1 S | -bpgain GAIN)
    -g7 S (-c F | -c1 F -c2 F -c3 F) [-g6 S | -fres HZ] [-cp F] [-gu S]}

    # the options that take a number, and those that must be present
    variable known {-fp -fz -qp -qz -h0 -g1 -bpgain -g7 -g6 -fres -c -c1 -c2 -c3 -cp -gu}
    variable required {-fp -fz -qp -qz -h0 -g7}
}

# Check one option value and return it as a double
proc neag2::positive {option value} {
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value]} {
        error "neag2: $option needs a number, got \"$value\""
    }
    if {$value <= 0} {
        error "neag2: $option must be positive, got $value"
    }
    return [expr {double($value)}]
}

# Parse option-value pairs into a dict, refusing anything unknown, doubled or missing
proc neag2::options {arguments} {
    variable known
    variable required
    variable usage

    if {[llength $arguments] % 2} {
        error "neag2: option without a value in \"$arguments\"\nusage: $usage"
    }
    set given {}
    foreach {option value} $arguments {
        if {$option ni $known} {
            error "neag2: unknown option \"$option\"\nusage: $usage"
        }
        if {[dict exists $given $option]} {
            error "neag2: $option given twice"
        }
        dict set given $option [positive $option $value]
    }

    foreach option $required {
        if {![dict exists $given $option]} {
            error "neag2: missing $option\nusage: $usage"
        }
    }

    # exactly one way of setting g1
    set ways [llength [lmap option {-g1 -bpgain} {
        if {[dict exists $given $option]} {set option} else continue
    }]]
    if {$ways != 1} {
        error "neag2: give exactly one of -g1 and -bpgain\nusage: $usage"
    }

    # capacitors, either all equal or all three
    set separate [llength [lmap option {-c1 -c2 -c3} {
        if {[dict exists $given $option]} {set option} else continue
    }]]
    if {[dict exists $given -c]} {
        if {$separate > 0} {
            error "neag2: give -c or -c1 -c2 -c3, not both"
        }
        foreach option {-c1 -c2 -c3} {
            dict set given $option [dict get $given -c]
        }
    } elseif {$separate != 3} {
        error "neag2: missing capacitor, give -c or all of -c1 -c2 -c3\nusage: $usage"
    }

    # g6 is chosen directly or from f_res and Cp
    if {[dict exists $given -g6] && [dict exists $given -fres]} {
        error "neag2: give -g6 or -fres, not both"
    }
    if {[dict exists $given -fres] && ![dict exists $given -cp]} {
        error "neag2: -fres needs -cp"
    }
    return $given
}

# Size the biquad from its canonical parameters, returning a dict of g1..g8 and checks
proc neag2::size {args} {
    variable pi
    set given [options $args]
    dict with given {}

    set wp [expr {2*$pi*${-fp}}]
    set wz [expr {2*$pi*${-fz}}]

    # The band-pass gain from in3 to node 1 at f0 is g5*g8*C3/(g3*g7*C1), which with
    # equations (15) reduces to Qp*wp*g1/(wz^2*C1), free of H0 and g7.
    if {[info exists -bpgain]} {
        set g1 [expr {${-bpgain}*$wz*$wz*${-c1}/(${-qp}*$wp)}]
    } else {
        set g1 ${-g1}
    }
    set g7 ${-g7}

    # equations (15)
    set g8 [expr {${-h0}*$g7*${-c2}/${-c3}}]
    set g2 [expr {$wz*$wz*$g8*${-c1}*${-c3}/($g1*$g7)}]
    set g5 [expr {$wp*$wp*${-c1}*${-c2}/$g2}]
    set g3 [expr {sqrt($g2*$g5*${-c2}/${-c1})/${-qp}}]
    set g4 [expr {sqrt($g1*$g2*$g8*${-c3}/($g7*${-c1}))/${-qz}}]
    if {[info exists -fres]} {
        set g6 [expr {pow(2*$pi*${-fres}, 2)*${-c3}*${-cp}/$g7}]
        set g6from fres
    } elseif {[info exists -g6]} {
        set g6 ${-g6}
        set g6from given
    } else {
        set g6 $g7
        set g6from g7
    }

    set result [dict create g1 $g1 g2 $g2 g3 $g3 g4 $g4 g5 $g5 g6 $g6 g7 $g7 g8 $g8 \
        g6from $g6from c1 ${-c1} c2 ${-c2} c3 ${-c3}]

    # equations (14) on the sized values, as a check
    dict set result fp [expr {sqrt($g2*$g5/(${-c1}*${-c2}))/(2*$pi)}]
    dict set result qp [expr {sqrt($g2*$g5*${-c2}/${-c1})/$g3}]
    dict set result fz [expr {sqrt($g1*$g2*$g7/($g8*${-c1}*${-c3}))/(2*$pi)}]
    dict set result qz [expr {sqrt($g1*$g2*$g8*${-c3}/($g7*${-c1}))/$g4}]
    dict set result h0 [expr {$g8*${-c3}/($g7*${-c2})}]
    dict set result bpgain [expr {$g5*$g8*${-c3}/($g3*$g7*${-c1})}]
    dict set result poles [poles [dict get $result fp] [dict get $result qp]]
    if {[info exists -cp]} {
        dict set result cp ${-cp}
        dict set result fres [resonance $g6 $g7 ${-c3} ${-cp}]
    }
    if {[info exists -gu]} {
        dict set result gu ${-gu}
    }
    return $result
}

# Poles of s^2 + s*w0/Q + w0^2 as {real imaginary} pairs in Hz
proc neag2::poles {f0 q} {
    set f0 [positive f0 $f0]
    set q [positive Q $q]
    set real [expr {-$f0/(2*$q)}]
    set discriminant [expr {1 - 1/(4*$q*$q)}]
    if {$discriminant >= 0} {
        set imaginary [expr {$f0*sqrt($discriminant)}]
        return [list [list $real [expr {-$imaginary}]] [list $real $imaginary]]
    }
    set spread [expr {$f0*sqrt(-$discriminant)}]
    return [list [list [expr {$real - $spread}] 0.0] [list [expr {$real + $spread}] 0.0]]
}

# Resonance of the gyrator inductance C3/(g6*g7) with the node 4 capacitance Cp, in Hz
proc neag2::resonance {g6 g7 c3 cp} {
    variable pi
    foreach name {g6 g7 c3 cp} {
        set $name [positive $name [set $name]]
    }
    return [expr {sqrt($g6*$g7/($c3*$cp))/(2*$pi)}]
}

# Format a sizing result as a text table
proc neag2::table {result} {
    set lines {}
    set perunit [dict exists $result gu]
    if {$perunit} {
        lappend lines [format "%-4s %10s %8s" cell "g (uS)" units]
    } else {
        lappend lines [format "%-4s %10s" cell "g (uS)"]
    }
    foreach cell {g1 g2 g3 g4 g5 g6 g7 g8} {
        set value [dict get $result $cell]
        set line [format "%-4s %10.1f" $cell [expr {$value*1e6}]]
        if {$perunit} {
            append line [format " %8.2f" [expr {$value/[dict get $result gu]}]]
        }
        if {$cell eq "g6" && [dict get $result g6from] eq "g7"} {
            append line "  (equal to g7)"
        }
        lappend lines $line
    }

    lappend lines ""
    lappend lines [format "C1 %.2f pF, C2 %.2f pF, C3 %.2f pF" \
        [expr {[dict get $result c1]*1e12}] [expr {[dict get $result c2]*1e12}] \
        [expr {[dict get $result c3]*1e12}]]
    lappend lines [format "fp %.4f MHz, Qp %.4f, fz %.4f MHz, Qz %.4f" \
        [expr {[dict get $result fp]/1e6}] [dict get $result qp] \
        [expr {[dict get $result fz]/1e6}] [dict get $result qz]]
    lappend lines [format "H0 (in3 to node 2) %.4f, band-pass gain at f0 (in3 to node 1) %.4f" \
        [dict get $result h0] [dict get $result bpgain]]
    foreach pole [dict get $result poles] {
        lassign $pole real imaginary
        lappend lines [format "pole %.4f %s j%.4f MHz" [expr {$real/1e6}] \
            [expr {$imaginary < 0 ? "-" : "+"}] [expr {abs($imaginary)/1e6}]]
    }
    if {[dict exists $result fres]} {
        lappend lines [format "f_res %.2f MHz with Cp %.1f fF" \
            [expr {[dict get $result fres]/1e6}] [expr {[dict get $result cp]*1e15}]]
    }
    return [join $lines \n]
}

# The receiver's design, run when no option is given
proc neag2::receiver {} {
    # g7 is four units and H0 is 0.5, so g8 equals g7 with C3 at half of C2.
    set unit 157e-6
    return [list -fp 10e6 -fz 10e6 -qp 2 -qz 1 -h0 0.5 -bpgain 1 \
        -c1 10e-12 -c2 10e-12 -c3 5e-12 -g7 [expr {4*$unit}] -g6 [expr {4*$unit}] \
        -cp 100e-15 -gu $unit]
}

proc neag2::main {arguments} {
    if {[llength $arguments] == 0} {
        puts "Receiver design (no options given)"
        set arguments [receiver]
    }
    if {[catch {size {*}$arguments} result]} {
        puts stderr $result
        return 1
    }
    puts [table $result]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [neag2::main $::argv]
}
