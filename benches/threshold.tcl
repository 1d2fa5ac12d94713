#!/usr/bin/env tclsh
# Devrez threshold testbench

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval threshold {
    # 2.5 MHz interferer at node 1 with f0 at the low edge of its 5 %, mV
    variable interferer_mv 8.3
}

proc threshold::number {value what} {
    if {![string is double -strict $value]} {
        error "threshold: $what is not a number: '$value'"
    }
    return $value
}

# Read the ramp lines of one run, mV at node 1 by ramp rate
proc threshold::ramps {log} {
    set ramps [dict create]
    foreach line [split $log \n] {
        if {![regexp {^ramp\M} $line]} {
            continue
        }
        set pattern {^ramp\s+(\S+)\s+hold\s+(\S+)\s+peak\s+(\S+)\s+up\s+(\S+)\s+(\S+)\s+down\s+(\S+)\s+(\S+)\s*$}
        if {![regexp $pattern $line -> rate hold peak tup up tdown down]} {
            error "threshold: unreadable ramp line '$line'"
        }
        foreach name {rate hold peak tup up tdown down} {
            number [set $name] "ramp $name"
        }
        if {$rate <= 0} {
            error "threshold: ramp rate $rate is not positive"
        }
        if {[dict exists $ramps $rate]} {
            error "threshold: ramp at $rate printed twice"
        }
        if {$hold > 0.5} {
            error "threshold: comparator high before the ramp at $rate"
        }
        if {$tup <= 0 || $tup >= $peak} {
            error "threshold: no rising edge on the way up at $rate"
        }
        if {$tdown <= $peak} {
            error "threshold: no falling edge on the way down at $rate"
        }
        if {$up <= $down} {
            error "threshold: upper trip $up mV is not above lower trip $down mV at $rate"
        }
        dict set ramps $rate [list $up $down]
    }
    if {[dict size $ramps] != 2} {
        error "threshold: [dict size $ramps] ramps in the log, expected two"
    }
    return $ramps
}

# Extrapolate both trips to a zero ramp rate
#
# A ramp reads the upper trip late and the lower trip early, each by the rate times the
# chain's delay, so two rates fix a straight line through each reading.
proc threshold::trips {ramps} {
    lassign [lsort -real [dict keys $ramps]] slow fast
    if {$fast == $slow} {
        error "threshold: the two ramps have one rate"
    }
    lassign [dict get $ramps $slow] upslow downslow
    lassign [dict get $ramps $fast] upfast downfast
    if {$upfast < $upslow} {
        error "threshold: the faster ramp reads the upper trip lower ($upfast < $upslow mV)"
    }
    if {$downfast > $downslow} {
        error "threshold: the faster ramp reads the lower trip higher ($downfast > $downslow mV)"
    }
    set high [expr {($fast * $upslow - $slow * $upfast) / ($fast - $slow)}]
    set low [expr {($fast * $downslow - $slow * $downfast) / ($fast - $slow)}]
    if {$high <= $low} {
        error "threshold: extrapolated trips cross ($high <= $low mV)"
    }
    return [list $high $low]
}

# 10 MHz equivalent of the interferer, from the gain at both frequencies in dB
proc threshold::interferer {gain10 gain2m5} {
    variable interferer_mv
    number $gain10 "gain at 10 MHz"
    number $gain2m5 "gain at 2.5 MHz"
    return [expr {$interferer_mv * pow(10.0, ($gain2m5 - $gain10) / 20.0)}]
}

# Work out every figure from a run's log
proc threshold::figures {log {names {gain_10m_db gain_2m5_db node1_ratio}}} {
    set values [bench::figures $log $names]
    set ratio [dict get $values node1_ratio]
    if {$ratio < 0.5 || $ratio > 1.5} {
        error "threshold: node 1 carries $ratio of the source"
    }
    foreach name {step_delay_us release_us} {
        if {[dict exists $values $name] && [dict get $values $name] <= 0} {
            error "threshold: no comparator edge for $name"
        }
    }
    if {[dict exists $values ripple_mv] && [dict get $values ripple_mv] < 0} {
        error "threshold: no detector ripple measured"
    }
    lassign [trips [ramps $log]] high low
    set equivalent [interferer [dict get $values gain_10m_db] [dict get $values gain_2m5_db]]
    dict set values trip_hi_mv [format %.3f $high]
    dict set values trip_lo_mv [format %.3f $low]
    dict set values hyst_node1_mv [format %.3f [expr {$high - $low}]]
    dict set values int_eq_mv [format %.3f $equivalent]
    dict set values trip_lo_over_int_db [format %.3f [expr {20.0 * log10($low / $equivalent)}]]
    return $values
}

proc threshold::run {deck} {
    set dir [bench::need SIGNOFF_DIR]
    set corner [bench::need SIGNOFF_CORNER]
    if {![file exists $deck]} {
        error "threshold: $deck is missing"
    }
    lassign [bench::compose $deck [bench::need SIGNOFF_HEADER] [bench::need SIGNOFF_NETLIST] \
        $corner [bench::need SIGNOFF_VDD] [bench::need SIGNOFF_TEMP]] text searched source
    set names [bench::declared $source]

    set log [bench::simulate $dir threshold $corner $text]

    # Print the figures
    dict for {figure value} [figures $log $names] {
        puts "$figure = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {threshold::run [file join benches threshold.sp]} message]} {
        puts stderr $message
        exit 1
    }
}
