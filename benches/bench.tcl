#!/usr/bin/env tclsh
# Devrez command testbench runner

source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval bench {}

proc bench::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set"
    }
    return $::env($name)
}

# Read the figures a deck declares
proc bench::declared {text} {
    foreach line [split $text \n] {
        if {[regexp {^\*\s*figures:(.*)$} $line -> names]} {
            return $names
        }
    }
    error "bench: the deck declares no figures"
}

# Collect the figures the run printed
proc bench::figures {log names} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^figure\s+(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "bench: figure $name is not a number: '$value'"
            }
            if {[dict exists $values $name]} {
                error "bench: figure $name printed twice"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "bench: figure $name was not printed"
        }
    }
    return $values
}

# Write the ngspice control lines of one loop-gain measurement
#
# Tian's double injection: a 0 V source from the driver side X to the load side Y, and a
# current source into Y. The voltage run gives the load's admittance and the driver's loaded
# transfer, the current run the driver's output impedance, so the loop gain keeps the true
# loading on both sides of the break. The deck's sources take their AC values from the
# parameters isw (0 voltage, 1 current) and brk (which break is live).
proc bench::loopgain {label x y source live} {
    foreach {name value} [list label $label x $x y $y source $source] {
        if {![regexp {^[A-Za-z0-9_.]+$} $value]} {
            error "bench: loop gain $name '$value' is not a plain name"
        }
    }
    if {![string is integer -strict $live]} {
        error "bench: loop gain break '$live' is not a number"
    }
    set lines [list "alterparam brk=$live" "alterparam isw=0" "reset" "option temp=@TEMP" \
        "ac dec 40 1 3g" \
        "let lgvx = v($x)" "let lgvy = v($y)" "let lgil = -i($source)" \
        "set lgplot = \"\$curplot\"" \
        "alterparam isw=1" "reset" "option temp=@TEMP" \
        "ac dec 40 1 3g" \
        "let lgv2 = v($y)" "let lgi2 = -i($source)" \
        "let lgvx = {\$lgplot}.lgvx" "let lgvy = {\$lgplot}.lgvy" "let lgil = {\$lgplot}.lgil" \
        "let lgyl = lgil/lgvy" "let lga = lgvx/lgvy" "let lgb = lgv2*lgyl/lgi2" \
        "let lgk = (lga - lgb)/(1 - lgb)" "let lgzd = (lgk - 1)*lgv2/lgi2" \
        "let lg = -lgk/(1 + lgzd*lgyl)" \
        "let lgm = abs(lg)" "let lgp = cph(lg)*180/pi" "let lgdc = real(lg\[0\])" \
        "meas ac lgfc when lgm=1 fall=1" "meas ac lgph find lgp at=lgfc" \
        "let lgpm = 180 + lgph" "let lgfc_mhz = lgfc/1e6" \
        "echo \"loop_dc $label = \$&lgdc\"" \
        "echo \"loop_fc $label = \$&lgfc_mhz\"" \
        "echo \"loop_pm $label = \$&lgpm\""]
    return [join $lines \n]
}

# Read the loop-gain results and keep the least phase margin
proc bench::least_margin {log labels} {
    set margins [dict create]
    foreach line [split $log \n] {
        if {[regexp {^loop_(dc|fc|pm) (\w+) = (.*)$} $line -> kind label value]} {
            if {![string is double -strict $value]} {
                error "bench: loop $label has no $kind ('$value')"
            }
            if {$kind eq "dc" && $value <= 1} {
                error "bench: loop $label has a DC loop gain of $value"
            }
            if {$kind eq "pm"} {
                dict set margins $label $value
            }
        }
    }
    if {[llength $labels] == 0} {
        error "bench: no loops to judge"
    }
    set least {}
    foreach label $labels {
        if {![dict exists $margins $label]} {
            error "bench: loop $label printed no phase margin"
        }
        set margin [dict get $margins $label]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    return [list $least $margins]
}

# Read the THD of one vector from ngspice's fourier output, in dB
proc bench::thd_db {log vector} {
    set found {}
    set lines [split $log \n]
    foreach index [lsearch -all -regexp $lines "^Fourier analysis for $vector:"] {
        set summary [lindex $lines [expr {$index + 1}]]
        if {![regexp {THD:\s*(\S+)\s*%} $summary -> percent] || ![string is double -strict $percent]} {
            error "bench: unreadable fourier summary for $vector: '$summary'"
        }
        lappend found $percent
    }
    if {[llength $found] != 1} {
        error "bench: [llength $found] fourier analyses of $vector, expected one"
    }
    set percent [lindex $found 0]
    if {$percent <= 0} {
        error "bench: THD of $vector is $percent %"
    }
    return [expr {20.0 * log10($percent / 100.0)}]
}

# Capacitance a side of node 4 from its differential admittance, in fF
#
# Below and above the resonance the imaginary part is w*C - 1/(w*L), so two frequencies
# give C. A differential admittance sees each side's capacitance halved.
proc bench::node4_cap_ff {log} {
    set points {}
    foreach line [split $log \n] {
        if {[regexp {^node4_y\s} $line]} {
            if {![regexp {^node4_y f=(\S+) im=(\S+)\s*$} $line -> frequency imaginary] ||
                ![string is double -strict $frequency] || ![string is double -strict $imaginary]} {
                error "bench: unreadable node 4 admittance line '$line'"
            }
            lappend points $frequency $imaginary
        }
    }
    if {[llength $points] != 4} {
        error "bench: [expr {[llength $points] / 2}] node 4 admittance points, expected two"
    }
    lassign $points f1 im1 f2 im2
    if {$f1 == $f2} {
        error "bench: node 4 admittance points share one frequency"
    }
    set w1 [expr {2 * acos(-1) * $f1}]
    set w2 [expr {2 * acos(-1) * $f2}]
    set differential [expr {($im1 * $w1 - $im2 * $w2) / ($w1 * $w1 - $w2 * $w2)}]
    if {$differential <= 0} {
        error "bench: node 4 capacitance is not positive ($differential F)"
    }
    return [expr {2.0 * $differential * 1e15}]
}

# Put the run deck together
#
# Relative includes are resolved against the deck's folder, the line `* @trim-bisect RESPONSE`
# becomes the trim search for the corner and `* @trim-steps RESPONSE` the sweep of every code,
# and @TEMP and @VDD become the corner's values.
proc bench::compose {deck header netlist corner vdd temp} {
    set folder [file dirname [file normalize $deck]]
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set body [lrange [split $text \n] 1 end]
    set out [list "* [file rootname [file tail $deck]] at $corner" \
        ".include $header" ".include $netlist"]
    set searched none
    set loops {}
    foreach line $body {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join $folder $path]]"
        } elseif {[regexp {^\*\s*@trim-bisect\s+(.+)$} $line -> response]} {
            set line [trim::search $response $vdd $temp]
            set searched search
        } elseif {[regexp {^\*\s*@trim-steps\s+(.+)$} $line -> response]} {
            set line [trim::steps $response]
            set searched steps
        } elseif {[regexp {^\*\s*@operating-point\s+(.+)$} $line -> probe]} {
            set line [trim::operating_point [string trim $probe]]
        } elseif {[regexp {^\*\s*@trim} $line]} {
            error "bench: unknown trim line '$line'"
        } elseif {[regexp {^\*\s*@loopgain\s+(.+)$} $line -> arguments]} {
            if {[llength $arguments] != 5} {
                error "bench: @loopgain takes LABEL X Y SOURCE BREAK, not '$arguments'"
            }
            set line [loopgain {*}$arguments]
            lappend loops [lindex $arguments 0]
        }
        lappend out [string map [list @TEMP $temp @VDD $vdd] $line]
    }
    return [list [join $out \n] $searched $text $loops]
}

proc bench::spiceinit {dir} {
    set osdi [file join [need PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {
            error "bench: $path is missing"
        }
        lappend lines "osdi $path"
    }
    set handle [open [file join $dir .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle
}

# Write a run deck into the run folder, simulate it and return its log
#
# ngspice buffers stdout but not stderr, so stdout runs line-buffered to keep its notes in order.
proc bench::simulate {dir name corner text} {
    spiceinit $dir
    set handle [open [file join $dir run.sp] w]
    puts $handle $text
    close $handle
    puts stderr "bench $name: ngspice at $corner"
    set start [clock milliseconds]
    if {[catch {exec -ignorestderr sh -c "cd '$dir' && stdbuf -oL ngspice -b run.sp > run.log 2>&1"} message]} {
        error "bench: ngspice failed: $message"
    }
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    puts stderr [format "bench %s: ngspice took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $log
}

proc bench::run {deck} {
    set dir [need SIGNOFF_DIR]
    set corner [need SIGNOFF_CORNER]
    set name [file rootname [file tail $deck]]
    if {![file exists $deck]} {
        error "bench: $deck is missing"
    }
    lassign [compose $deck [need SIGNOFF_HEADER] [need SIGNOFF_NETLIST] $corner \
        [need SIGNOFF_VDD] [need SIGNOFF_TEMP]] text searched source loops
    set names [declared $source]

    set log [simulate $dir $name $corner $text]

    # Check the search and print the figures
    set values [figures $log $names]
    if {[llength $loops] > 0} {
        lassign [least_margin $log $loops] least margins
        dict for {label margin} $margins {
            dict set values pm_${label}_deg [format %.2f $margin]
        }
        dict set values pm_deg [format %.2f $least]
    }
    if {[regexp -line {^\*\s*thd:\s*(\S+)} $source -> vector]} {
        dict set values thd_db [format %.2f [thd_db $log $vector]]
    }
    if {[regexp -line {^\*\s*node4:} $source]} {
        dict set values c4_ff [format %.2f [node4_cap_ff $log]]
    }
    if {$searched eq "search"} {
        set result [trim::check $log]
        puts stderr "bench $name: trim code [dict get $result pick], from the phase of\
            [expr {[llength [dict get $result signs]] / 2}] codes and the sweeps of\
            [dict get $result low] and [dict get $result high]"
        dict set values trim_code [dict get $result pick]
    } elseif {$searched eq "steps"} {
        set f0 [trim::parse_steps $log]
        dict set values trim_step_pct [format %.3f [trim::worst_step $f0]]
        dict set values trim_least_step_pct [format %.3f [trim::least_step $f0]]
    }
    dict for {figure value} $values {
        puts "$figure = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: bench.tcl BENCH"
        exit 2
    }
    if {[catch {bench::run [file join benches [lindex $argv 0].sp]} message]} {
        puts stderr $message
        exit 1
    }
}
