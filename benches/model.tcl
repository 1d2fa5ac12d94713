#!/usr/bin/env tclsh
# Devrez model fit and check

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] threshold.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1)}]
    # frequency of the admittances the cell deck prints
    variable fcell 10e6
    # unit counts and estimated wire loads of the biquad as planned
    variable units {g1 2 g2 4 g3 1.84 g4 2 g5 4}
    variable wire {node1 20e-15 node2 25e-15}
    # comparator sharpness as a share of its feedback
    variable sharp_ratio 0.1
}

proc model::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "model: $what is not a number: '$value'"
    }
    return $value
}

proc model::positive {value what} {
    number $value $what
    if {$value <= 0} {
        error "model: $what is not positive: $value"
    }
    return $value
}

# Read the cell deck's log: complex values and capacitances
proc model::cells {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {![regexp {^cell\s} $line]} {
            continue
        }
        if {[regexp {^cell (\w+) re=(\S+) im=(\S+)\s*$} $line -> name re im]} {
            number $re "cell $name real part"
            number $im "cell $name imaginary part"
            set value [list $re $im]
        } elseif {[regexp {^cell (\w+) = (\S+)\s*$} $line -> name value]} {
            number $value "cell $name"
        } else {
            error "model: unreadable cell line '$line'"
        }
        if {[dict exists $values $name]} {
            error "model: cell $name printed twice"
        }
        dict set values $name $value
    }
    foreach name {gu gs g6 g6b g7 g8 yu_in yu_out ys_in ys_out yk1 yk2 yk3 yk4 y_in3 y4
        cap_half cap_plate cap_c3} {
        if {![dict exists $values $name]} {
            error "model: the cell deck printed no $name"
        }
    }
    return $values
}

# Read the chain deck's log
proc model::chain {log} {
    set postamp {}
    set law {}
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^postamp\s} $line]} {
            if {![regexp {^postamp f=(\S+) gain=(\S+)\s*$} $line -> f gain]} {
                error "model: unreadable post-amplifier line '$line'"
            }
            lappend postamp [positive $f "post-amplifier frequency"] \
                [positive $gain "post-amplifier gain at $f Hz"]
        } elseif {[regexp {^law\s} $line]} {
            if {![regexp {^law v=(\S+) out=(\S+)\s*$} $line -> v out]} {
                error "model: unreadable detector line '$line'"
            }
            lappend law [number $v "detector input"] [number $out "detector output at $v V"]
        } elseif {[regexp {^node1_load\s} $line]} {
            if {![regexp {^node1_load re=(\S+) im=(\S+)\s*$} $line -> re im]} {
                error "model: unreadable node 1 load line '$line'"
            }
            dict set values node1_load [list [number $re "node 1 load"] [number $im "node 1 load"]]
        } elseif {[regexp {^chain\s} $line]} {
            if {![regexp {^chain (\w+) = (\S+)\s*$} $line -> name value]} {
                error "model: unreadable chain line '$line'"
            }
            dict set values $name [number $value "chain $name"]
        }
    }
    if {[llength $postamp] < 20} {
        error "model: [expr {[llength $postamp] / 2}] post-amplifier points, expected ten or more"
    }
    if {[llength $law] < 20} {
        error "model: [expr {[llength $law] / 2}] detector points, expected ten or more"
    }
    foreach name {node1_load vth_v vdd_v t63_s delay_up_s delay_down_s trip_up_v trip_down_v} {
        if {![dict exists $values $name]} {
            error "model: the chain deck printed no $name"
        }
    }
    foreach name {vth_v vdd_v t63_s delay_up_s delay_down_s} {
        positive [dict get $values $name] "chain $name"
    }
    dict set values postamp $postamp
    dict set values law $law
    return $values
}

# Minimise a function of a point by Nelder and Mead's simplex
#
# Stops when the spread of the simplex's values falls under tolerance, or fails after the
# given number of steps.
proc model::simplex {function start steps {tolerance 1e-10} {limit 4000}} {
    set n [llength $start]
    set points [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend points $point
    }
    set values {}
    foreach point $points {
        lappend values [{*}$function $point]
    }
    for {set iteration 0} {$iteration < $limit} {incr iteration} {
        # order best first
        set order [lsort -real -indices $values]
        set sorted {}
        set sortedvalues {}
        foreach index $order {
            lappend sorted [lindex $points $index]
            lappend sortedvalues [lindex $values $index]
        }
        set points $sorted
        set values $sortedvalues
        set best [lindex $values 0]
        set worst [lindex $values end]
        if {abs($worst - $best) <= $tolerance * (abs($best) + $tolerance)} {
            return [list [lindex $points 0] $best]
        }

        # centroid of all but the worst
        set centroid {}
        for {set i 0} {$i < $n} {incr i} {
            set sum 0.0
            foreach point [lrange $points 0 end-1] {
                set sum [expr {$sum + [lindex $point $i]}]
            }
            lappend centroid [expr {$sum / $n}]
        }
        set worstpoint [lindex $points end]
        set reflected [step $centroid $worstpoint -1.0]
        set fr [{*}$function $reflected]
        if {$fr < $best} {
            set expanded [step $centroid $worstpoint -2.0]
            set fe [{*}$function $expanded]
            if {$fe < $fr} {
                lset points end $expanded
                lset values end $fe
            } else {
                lset points end $reflected
                lset values end $fr
            }
        } elseif {$fr < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $fr
        } else {
            set contracted [step $centroid $worstpoint 0.5]
            set fc [{*}$function $contracted]
            if {$fc < $worst} {
                lset points end $contracted
                lset values end $fc
            } else {
                # shrink toward the best
                set first [lindex $points 0]
                for {set k 1} {$k <= $n} {incr k} {
                    set point [step $first [lindex $points $k] 0.5]
                    lset points $k $point
                    lset values $k [{*}$function $point]
                }
            }
        }
    }
    error "model: the simplex did not converge in $limit steps"
}

# centroid + factor * (point - centroid)
proc model::step {centroid point factor} {
    set out {}
    foreach c $centroid p $point {
        lappend out [expr {$c + $factor * ($p - $c)}]
    }
    return $out
}

# Post-amplifier magnitude: gain, the input coupling corner, two equal lower coupling corners
# and two equal stage poles
proc model::postamp_gain {f gain fhp1 fhp2 fpole} {
    set x1 [expr {double($f) / $fhp1}]
    set x2 [expr {double($f) / $fhp2}]
    set y [expr {double($f) / $fpole}]
    return [expr {$gain * $x1 / sqrt(1 + $x1 * $x1) * $x2 * $x2 / (1 + $x2 * $x2) / (1 + $y * $y)}]
}

proc model::postamp_error {points logparams} {
    set params [lmap value $logparams {expr {exp($value)}}]
    set sum 0.0
    foreach {f gain} $points {
        set sum [expr {$sum + pow(log([postamp_gain $f {*}$params] / $gain), 2)}]
    }
    return $sum
}

# Fit the post-amplifier's response, frequency and magnitude pairs
#
# Returns gain, fhp1, fhp2, fpole and the worst error of the fit in dB.
proc model::fit_postamp {points} {
    if {[llength $points] < 10 || [llength $points] % 2} {
        error "model: the post-amplifier fit needs five or more frequency and gain pairs"
    }
    set peak 0.0
    set fpeak 0.0
    foreach {f gain} $points {
        positive $f "post-amplifier frequency"
        positive $gain "post-amplifier gain"
        if {$gain > $peak} {
            set peak $gain
            set fpeak $f
        }
    }

    # start from the peak, the corners spread around it
    set start [list [expr {log($peak)}] [expr {log($fpeak / 5)}] [expr {log($fpeak / 30)}] \
        [expr {log($fpeak * 8)}]]
    lassign [simplex [list model::postamp_error $points] $start {0.3 0.5 0.5 0.5}] best
    lassign [lmap value $best {expr {exp($value)}}] gain fhp1 fhp2 fpole

    # worst error over every point
    set worst 0.0
    foreach {f measured} $points {
        set error [expr {abs(20 * log10([postamp_gain $f $gain $fhp1 $fhp2 $fpole] / $measured))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [dict create gain $gain fhp1 $fhp1 fhp2 $fhp2 fpole $fpole worst_db $worst]
}

# Detector law: level + slope * knee * ln(cosh(v / knee)) + curve * v^2
proc model::law {v level slope knee curve} {
    set x [expr {abs($v) / $knee}]
    return [expr {$level + $slope * $knee * ($x + log(1 + exp(-2 * $x)) - log(2)) + $curve * $v * $v}]
}

# Least squares of level, slope and curve for one knee; returns the three and the sum
proc model::law_solve {points knee} {
    # normal equations of the basis 1, knee*lncosh(v/knee), v^2
    set a [lrepeat 3 [lrepeat 3 0.0]]
    set b [lrepeat 3 0.0]
    foreach {v out} $points {
        set basis [list 1.0 [expr {[law $v 0 1 $knee 0]}] [expr {$v * $v}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset b $i [expr {[lindex $b $i] + [lindex $basis $i] * $out}]
        }
    }
    set solution [solve $a $b]
    lassign $solution level slope curve
    set sum 0.0
    foreach {v out} $points {
        set sum [expr {$sum + pow([law $v $level $slope $knee $curve] - $out, 2)}]
    }
    return [list $level $slope $curve $sum]
}

# Gaussian elimination with partial pivoting
proc model::solve {a b} {
    set n [llength $b]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $a $row $col]) > abs([lindex $a $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $col]) < 1e-300} {
            error "model: singular fit, the points do not fix every parameter"
        }
        if {$pivot != $col} {
            set swap [lindex $a $col]
            lset a $col [lindex $a $pivot]
            lset a $pivot $swap
            set swap [lindex $b $col]
            lset b $col [lindex $b $pivot]
            lset b $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $a $row $col] / [lindex $a $col $col]}]
            for {set k $col} {$k < $n} {incr k} {
                lset a $row $k [expr {[lindex $a $row $k] - $factor * [lindex $a $col $k]}]
            }
            lset b $row [expr {[lindex $b $row] - $factor * [lindex $b $col]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $b $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $a $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $a $row $row]}]
    }
    return $x
}

# Fit the detector's DC law, input and output pairs
#
# The knee is searched by golden section on its logarithm between 1 mV and 1 V, the rest by
# least squares. Returns level, slope, knee, curve and the worst error in volts.
proc model::fit_law {points} {
    if {[llength $points] < 10 || [llength $points] % 2} {
        error "model: the detector fit needs five or more input and output pairs"
    }
    set negative 0
    set positive 0
    foreach {v out} $points {
        number $v "detector input"
        number $out "detector output"
        if {$v < 0} {incr negative}
        if {$v > 0} {incr positive}
    }
    if {$negative == 0 || $positive == 0} {
        error "model: the detector points do not cover both signs of the input"
    }
    set golden [expr {(sqrt(5) - 1) / 2}]
    set low [expr {log(1e-3)}]
    set high [expr {log(1.0)}]
    set x1 [expr {$high - $golden * ($high - $low)}]
    set x2 [expr {$low + $golden * ($high - $low)}]
    set f1 [lindex [law_solve $points [expr {exp($x1)}]] 3]
    set f2 [lindex [law_solve $points [expr {exp($x2)}]] 3]
    while {$high - $low > 1e-6} {
        if {$f1 < $f2} {
            set high $x2
            set x2 $x1
            set f2 $f1
            set x1 [expr {$high - $golden * ($high - $low)}]
            set f1 [lindex [law_solve $points [expr {exp($x1)}]] 3]
        } else {
            set low $x1
            set x1 $x2
            set f1 $f2
            set x2 [expr {$low + $golden * ($high - $low)}]
            set f2 [lindex [law_solve $points [expr {exp($x2)}]] 3]
        }
    }
    set knee [expr {exp(($low + $high) / 2)}]
    lassign [law_solve $points $knee] level slope curve
    if {$slope <= 0} {
        error "model: the detector law does not rise with the input (slope $slope)"
    }
    set worst 0.0
    foreach {v out} $points {
        set error [expr {abs([law $v $level $slope $knee $curve] - $out)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [dict create level $level slope $slope knee $knee curve $curve worst_v $worst]
}

# Time constant of each of three equal averaging sections from the 63 % step time
proc model::fit_averaging {t63} {
    positive $t63 "detector 63 % time"
    # 1 - exp(-x) * (1 + x + x^2/2) = 1 - exp(-1), by bisection
    set low 0.0
    set high 10.0
    while {$high - $low > 1e-9} {
        set x [expr {($low + $high) / 2}]
        if {1 - exp(-$x) * (1 + $x + $x * $x / 2) < 1 - exp(-1)} {
            set low $x
        } else {
            set high $x
        }
    }
    return [expr {$t63 / (($low + $high) / 2)}]
}

# Comparator offset, feedback and sharpness from its two trip levels
#
# The state x = tanh((u - offset + feedback * x) / sharpness) loses its low branch where
# 1 = feedback / sharpness * (1 - x^2), at u = offset + feedback * r - sharpness * atanh(r)
# with r = sqrt(1 - sharpness / feedback), and its high branch at the mirror image.
proc model::fit_comparator {up down} {
    variable sharp_ratio
    number $up "upper trip"
    number $down "lower trip"
    if {$up <= $down} {
        error "model: the upper trip $up V is not above the lower trip $down V"
    }
    set r [expr {sqrt(1 - $sharp_ratio)}]
    set atanh [expr {0.5 * log((1 + $r) / (1 - $r))}]
    set feedback [expr {($up - $down) / (2 * ($r - $sharp_ratio * $atanh))}]
    return [dict create offset [expr {($up + $down) / 2}] feedback $feedback \
        sharpness [expr {$sharp_ratio * $feedback}]]
}

# Trip levels of the comparator model, for the check of the fit
proc model::comparator_trips {offset feedback sharpness} {
    set r [expr {sqrt(1 - $sharpness / $feedback)}]
    set atanh [expr {0.5 * log((1 + $r) / (1 - $r))}]
    set swing [expr {$feedback * $r - $sharpness * $atanh}]
    return [list [expr {$offset + $swing}] [expr {$offset - $swing}]]
}

# Time for the comparator state to cross zero after its input steps, in units of its tau
proc model::comparator_delay {parameters from to} {
    dict with parameters {}
    # settle on the branch that the first input holds
    set x [expr {$to > $from ? -1.0 : 1.0}]
    for {set i 0} {$i < 2000} {incr i} {
        set x [expr {tanh(($from - $offset + $feedback * $x) / $sharpness)}]
    }
    if {($to > $from && $x > 0) || ($to < $from && $x < 0)} {
        error "model: the comparator state starts past its edge at $from V"
    }
    set dt 1e-3
    set t 0.0
    set rate [list apply {{u offset feedback sharpness x} {
        expr {tanh(($u - $offset + $feedback * $x) / $sharpness) - $x}
    }}]
    while {$t < 100} {
        set k1 [{*}$rate $to $offset $feedback $sharpness $x]
        set k2 [{*}$rate $to $offset $feedback $sharpness [expr {$x + $dt * $k1 / 2}]]
        set k3 [{*}$rate $to $offset $feedback $sharpness [expr {$x + $dt * $k2 / 2}]]
        set k4 [{*}$rate $to $offset $feedback $sharpness [expr {$x + $dt * $k3}]]
        set next [expr {$x + $dt * ($k1 + 2 * $k2 + 2 * $k3 + $k4) / 6}]
        if {($x < 0) != ($next < 0)} {
            return [expr {$t + $dt * $x / ($x - $next)}]
        }
        set x $next
        set t [expr {$t + $dt}]
    }
    error "model: the comparator state does not cross zero after a step to $to V"
}

# Per-side biquad parameters from the cell and chain runs
proc model::biquad_parameters {cells chain} {
    variable units
    variable wire
    variable fcell
    variable pi
    set w [expr {2 * $pi * $fcell}]
    foreach name {yu_in yu_out ys_in ys_out yk1 yk2 yk3 yk4 y_in3 y4} {
        lassign [dict get $cells $name] re im
        set G($name) $re
        set C($name) [expr {$im / $w}]
    }
    lassign [dict get $chain node1_load] re im
    set G(load) $re
    set C(load) [expr {$im / $w}]
    set unit [positive [lindex [dict get $cells gu] 0] "unit cell gm"]
    foreach name {g1 g2 g3 g4 g5} {
        set g($name) [expr {[dict get $units $name] * $unit}]
    }
    foreach name {g6 g6b g7 g8} {
        set g($name) [positive [lindex [dict get $cells $name] 0] "gyrator $name"]
    }
    set half [positive [dict get $cells cap_half] "C1 and C2 half"]
    set plate [positive [dict get $cells cap_plate] "C1 and C2 plate"]
    set c3 [positive [dict get $cells cap_c3] "C3"]

    # outputs and inputs of the cells on each node
    set out1 [expr {[dict get $units g1] + [dict get $units g5]}]
    set in1 [dict get $units g2]
    set out2 [expr {[dict get $units g2] + [dict get $units g3] + [dict get $units g4]}]
    set in2 [expr {[dict get $units g5] + [dict get $units g3]}]

    # node 1: C1, g1 and g5 outputs, g2 inputs, its amplifier, the post-amplifier, wiring
    set p [dict create]
    dict set p c1 [expr {4 * $half + $plate + [dict get $wire node1] + $out1 * $C(yu_out) \
        + $in1 * $C(yu_in) + $C(yk1) + $C(load)}]
    dict set p gn1 [expr {$out1 * $G(yu_out) + $in1 * $G(yu_in) + $G(yk1) + $G(load)}]

    # node 2: C2, g2, g3, g4 and g8 outputs, g5 and g3 inputs, its amplifier, wiring
    dict set p c2 [expr {4 * $half + $plate + [dict get $wire node2] + $out2 * $C(yu_out) \
        + $C(ys_out) + $in2 * $C(yu_in) + $C(yk2)}]
    dict set p gn2 [expr {$out2 * $G(yu_out) + $G(ys_out) + $in2 * $G(yu_in) + $G(yk2)}]

    # node 3: C3, g7 output, the second g6 pair, its amplifier
    dict set p c3 [expr {$c3 + $C(ys_out) + $C(y_in3) + $C(yk3)}]
    dict set p gn3 [expr {$G(ys_out) + $G(y_in3) + $G(yk3)}]

    # node 4 as the drawn core gives it, its amplifier included
    dict set p cp [positive $C(y4) "node 4 capacitance"]
    dict set p gn4 $G(y4)

    # in3: the first g6 pair
    dict set p cin3 $C(y_in3)
    foreach name {g1 g2 g3 g4 g5 g6 g6b g7 g8} {
        dict set p $name $g($name)
    }
    foreach name {c1 c2 c3 cp} {
        positive [dict get $p $name] $name
    }
    return $p
}

# Threshold chain parameters from the chain run
proc model::fit_chain {chain} {
    set p [dict create]

    # post-amplifier
    set amp [fit_postamp [dict get $chain postamp]]
    dict set p gain [dict get $amp gain]
    foreach name {fhp1 fhp2 fpole} {
        dict set p $name [dict get $amp $name]
    }
    dict set p postamp_worst_db [dict get $amp worst_db]

    # detector and replica
    set detector [fit_law [dict get $chain law]]
    foreach name {level slope knee curve} {
        dict set p $name [dict get $detector $name]
    }
    dict set p law_worst_v [dict get $detector worst_v]
    dict set p vth_ratio [expr {[dict get $chain vth_v] / [dict get $chain vdd_v]}]
    dict set p dtau [fit_averaging [dict get $chain t63_s]]

    # comparator
    set comparator [fit_comparator [dict get $chain trip_up_v] [dict get $chain trip_down_v]]
    # the chain deck steps from -20 to +13 mV and then to -13 mV
    set up [comparator_delay $comparator -0.020 0.013]
    set down [comparator_delay $comparator 0.013 -0.013]
    dict set p ctau [expr {([dict get $chain delay_up_s] / $up + [dict get $chain delay_down_s] / $down) / 2}]
    dict for {name value} $comparator {
        dict set p $name $value
    }
    return $p
}

# Every model parameter from the two runs
proc model::fit {cells chain} {
    return [dict merge [biquad_parameters $cells $chain] [fit_chain $chain]]
}

# Parameters of rxmodel as one line of name=value pairs
proc model::instance_parameters {p} {
    set names {g1 g2 g3 g4 g5 g6 g6b g7 g8 gn1 gn2 gn3 gn4 c1 c2 c3 cp cin3
        gain fhp1 fhp2 fpole level slope knee curve vth_ratio dtau offset feedback sharpness ctau}
    set out {}
    foreach name $names {
        lappend out "$name=[format %.6g [dict get $p $name]]"
    }
    return [join $out " "]
}

# Deck of the model biquad, driven as the transistor biquad is
proc model::biquad_deck {p osdi vcore} {
    set names {g1 g2 g3 g4 g5 g6 g6b g7 g8 gn1 gn2 gn3 gn4 c1 c2 c3 cp cin3}
    set card ".model mbq devrez_biquad"
    foreach name $names {
        append card " $name=[format %.9g [dict get $p $name]]"
    }
    return [join [list "* Model biquad" $card \
        "vsp sp 0 dc $vcore ac 0.5" "vsn sn 0 dc $vcore ac -0.5" \
        "rsp sp in3p 1k" "rsn sn in3n 1k" \
        "nbq 0 0 0 0 in3p in3n out1p out1n out2p out2n 0 mbq" \
        ".control" "pre_osdi $osdi" \
        "let f0 = 0" "let gpk = 0" "let flo = 0" "let fhi = 0" \
        "ac dec 400 3meg 30meg" \
        "let h = (v(out1p)-v(out1n))/(v(in3p)-v(in3n))" \
        "let hm = abs(h)" "let him = imag(h)" \
        "meas ac f0 when him=0 from=3meg to=30meg" \
        "meas ac gpk max hm from=3meg to=30meg" \
        "let thr = gpk/sqrt(2)" \
        "meas ac flo when hm=thr rise=1 from=3meg to=30meg" \
        "meas ac fhi when hm=thr fall=1 from=3meg to=30meg" \
        "let f0_mhz = f0/1e6" "let qp = f0/(fhi - flo)" \
        {echo "figure f0_mhz = $&f0_mhz"} {echo "figure qp = $&qp"} \
        {echo "figure gain_f0 = $&gpk"} \
        ".endc" ".end"] \n]
}

# Read f0, Qp and the gain at f0 from a biquad run
proc model::response {log} {
    set values [bench::figures $log {f0_mhz qp gain_f0}]
    foreach name {f0_mhz qp gain_f0} {
        positive [dict get $values $name] $name
    }
    return $values
}

proc model::error_pct {model transistors} {
    positive $transistors "transistor f0"
    number $model "model f0"
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# Write a deck into a run folder and start ngspice on it, in the background
proc model::start {dir text {osdi ""}} {
    file mkdir $dir
    bench::spiceinit $dir
    set handle [open [file join $dir run.sp] w]
    puts $handle $text
    close $handle
    return [open "|sh -c {cd '$dir' && exec ngspice -b run.sp > run.log 2>&1}" r]
}

# Read a run log
proc model::read_log {path what} {
    if {![file exists $path]} {
        error "model: the $what wrote no log"
    }
    set handle [open $path]
    set log [read $handle]
    close $handle
    if {[string trim $log] eq ""} {
        error "model: the $what log is empty"
    }
    return $log
}

# Wait for a run and return its log
proc model::finish {channel dir what} {
    if {[catch {close $channel} message]} {
        error "model: ngspice failed on the $what: $message"
    }
    return [read_log [file join $dir run.log] $what]
}

proc model::compose {deck corner vdd temp {trim ""}} {
    variable root
    lassign [bench::compose [file join $root benches $deck] [bench::need SIGNOFF_HEADER] \
        [bench::need SIGNOFF_NETLIST] $corner $vdd $temp] text
    if {$trim ne ""} {
        set text [string map [list @TRIM $trim] $text]
    }
    return $text
}

# Compile the model into a run folder
proc model::compile {dir} {
    variable root
    set osdi [file join $dir devrez.osdi]
    if {[catch {exec openvaf [file join $root model devrez.va] -o $osdi 2>@1} message]} {
        error "model: OpenVAF failed: $message"
    }
    if {![file exists $osdi]} {
        error "model: OpenVAF wrote no $osdi"
    }
    return $osdi
}

# Block runs and fit at one supply and temperature; returns the parameters and the code
proc model::blocks {dir corner vdd temp} {
    set start [clock milliseconds]

    # transistor biquad with its trim search, and the chain beside it
    puts stderr "model: transistor biquad and threshold chain at $corner"
    set biquadrun [start [file join $dir biquad] [compose model_biquad.sp $corner $vdd $temp]]
    set chainrun [start [file join $dir chain] [compose model_chain.sp $corner $vdd $temp]]
    set biquadlog [finish $biquadrun [file join $dir biquad] "transistor biquad"]
    set chainlog [finish $chainrun [file join $dir chain] "threshold chain"]
    set code [dict get [trim::check $biquadlog] pick]
    set transistors [response $biquadlog]
    puts stderr "model: trim code $code"

    # cells, gyrator and capacitors at the code
    puts stderr "model: biquad parts at code $code"
    set cellsrun [start [file join $dir cells] [compose model_cells.sp $corner $vdd $temp $code]]
    set cellslog [finish $cellsrun [file join $dir cells] "biquad parts"]
    set parameters [fit [cells $cellslog] [chain $chainlog]]
    puts stderr [format "model: block runs and fit took %.1f s" \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    return [list $parameters $code $transistors]
}

# Run the model biquad and return its response
proc model::check {dir parameters osdi vdd} {
    set folder [file join $dir model]
    set run [start $folder [biquad_deck $parameters $osdi [expr {0.64 * $vdd}]]]
    return [response [finish $run $folder "model biquad"]]
}

# Receiver model deck with one copy for each tone amplitude
#
# Each copy is driven by its own differential source of 1 kOhm a pin, and the tone starts at
# ton. Every copy prints the highest comparator level and the time of its first rising edge.
proc model::receiver_deck {parameters osdi vdd freq amplitudes ton tstop} {
    variable root
    set lines [list "* Receiver model" ".include [file join $root model rxmodel.sp]" \
        "vdd vdd 0 $vdd" "vsrccm srccm 0 0.6"]
    set instance [instance_parameters $parameters]
    set k 0
    foreach amplitude $amplitudes {
        positive $amplitude "tone amplitude"
        lappend lines "bsig$k sig$k 0 v = $amplitude*sin(2*pi*$freq*(time-$ton))*u(time-$ton)" \
            "esp$k sp$k srccm sig$k 0 0.5" "esn$k sn$k srccm sig$k 0 -0.5" \
            "rsp$k sp$k inp$k 1k" "rsn$k sn$k inn$k 1k" \
            "x$k inp$k inn$k cmp$k vdd 0 rxmodel $instance"
        incr k
    }
    set step [expr {min(2e-9, 1.0 / (40 * $freq))}]
    lappend lines ".control" "pre_osdi $osdi" "tran $step $tstop 0 $step"
    set half [expr {$vdd / 2}]
    set k 0
    foreach amplitude $amplitudes {
        lappend lines "let high$k = -1" "let rise$k = -1" \
            "meas tran high$k max v(cmp$k) from=$ton to=$tstop" \
            "meas tran rise$k when v(cmp$k)=$half rise=1 from=$ton" \
            "echo \"copy $k amp=$amplitude high=\$&high$k rise=\$&rise$k\""
        incr k
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Read the copies of a receiver run: amplitude, set or not, and the delay of the edge
proc model::copies {log vdd ton count} {
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^copy\s} $line]} {
            continue
        }
        if {![regexp {^copy (\d+) amp=(\S+) high=(\S+) rise=(\S+)\s*$} $line -> k amplitude high rise]} {
            error "model: unreadable copy line '$line'"
        }
        number $amplitude "copy $k amplitude"
        number $high "copy $k comparator level"
        number $rise "copy $k edge"
        if {$high < 0} {
            error "model: copy $k has no comparator level"
        }
        set set [expr {$high > $vdd / 2}]
        if {$set && $rise <= $ton} {
            error "model: copy $k is set but has no rising edge"
        }
        dict set found $k [list $amplitude $set [expr {$set ? $rise - $ton : -1}]]
    }
    if {[dict size $found] != $count} {
        error "model: [dict size $found] copies in the log, expected $count"
    }
    set out {}
    for {set k 0} {$k < $count} {incr k} {
        lappend out {*}[dict get $found $k]
    }
    return $out
}

# Narrow a bracket of the wake threshold with one run of several copies
#
# lo leaves the flag clear and hi sets it. Returns the new pair.
proc model::narrow {lo hi results} {
    foreach {amplitude set delay} $results {
        if {$set && $amplitude < $hi} {
            set hi $amplitude
        }
    }
    foreach {amplitude set delay} $results {
        if {!$set && $amplitude > $lo && $amplitude < $hi} {
            set lo $amplitude
        }
    }
    foreach {amplitude set delay} $results {
        if {$amplitude > $lo && $amplitude < $hi} {
            continue
        }
        if {($amplitude <= $lo && $set) || ($amplitude >= $hi && !$set)} {
            error "model: the flag is not monotonic in the amplitude near $amplitude V"
        }
    }
    return [list $lo $hi]
}

proc model::spread {lo hi count} {
    set out {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend out [format %.9g [expr {$lo * pow($hi / $lo, double($k) / ($count + 1))}]]
    }
    return $out
}

# Wake threshold at one frequency, from a starting bracket
#
# Once a run has narrowed the bracket, an end that flips in a later run is taken as the
# transient's own noise near the threshold (about 0.1 % of the amplitude), and the bracket
# stands.
proc model::threshold {dir parameters osdi vdd freq lo hi} {
    set ton 1e-6
    set tstop 11e-6
    set count 12
    set narrowed 0
    for {set pass 0} {$pass < 12} {incr pass} {
        if {$hi / $lo < 1.01} {
            return [expr {sqrt($lo * $hi)}]
        }
        set amplitudes [concat $lo [spread $lo $hi $count] $hi]
        set folder [file join $dir [format "f%.4g_%d" [expr {$freq / 1e6}] $pass]]
        set run [start $folder [receiver_deck $parameters $osdi $vdd $freq $amplitudes $ton $tstop]]
        set results [copies [finish $run $folder "receiver model"] $vdd $ton [llength $amplitudes]]
        lassign [lrange $results 0 2] a lowset
        lassign [lrange $results end-2 end] a highset
        if {$narrowed && ($lowset || !$highset)} {
            return [expr {sqrt($lo * $hi)}]
        }
        if {$lowset} {
            # the whole bracket sets the flag: move it down
            set hi $lo
            set lo [expr {$lo / 4}]
            continue
        }
        if {!$highset} {
            set lo $hi
            set hi [expr {$hi * 4}]
            continue
        }
        lassign [narrow $lo $hi $results] lo hi
        set narrowed 1
    }
    error "model: no wake threshold found at $freq Hz"
}

# Model gain from the source to the post-amplifier's output at each frequency
proc model::gains {dir parameters osdi vdd freqs} {
    variable root
    set lines [list "* Receiver model gain" ".include [file join $root model rxmodel.sp]" \
        "vdd vdd 0 $vdd" "vsig sig 0 dc 0 ac 1" "vsrccm srccm 0 0.6" \
        "esp sp srccm sig 0 0.5" "esn sn srccm sig 0 -0.5" "rsp sp inp 1k" "rsn sn inn 1k" \
        "x1 inp inn cmp vdd 0 rxmodel [instance_parameters $parameters]" \
        ".control" "pre_osdi $osdi" "ac dec 200 0.5meg 60meg" \
        "let hm = abs(v(x1.pap) - v(x1.pan))"]
    set k 0
    foreach freq $freqs {
        lappend lines "let gain$k = -1" "meas ac gain$k find hm at=$freq" \
            "echo \"gain $k f=$freq value=\$&gain$k\""
        incr k
    }
    lappend lines ".endc" ".end"
    set folder [file join $dir gains]
    set log [finish [start $folder [join $lines \n]] $folder "receiver model gain"]
    set out {}
    foreach line [split $log \n] {
        if {[regexp {^gain (\d+) f=(\S+) value=(\S+)\s*$} $line -> k f value]} {
            lappend out [positive $value "model gain at $f Hz"]
        }
    }
    if {[llength $out] != [llength $freqs]} {
        error "model: [llength $out] model gains, expected [llength $freqs]"
    }
    return $out
}

proc model::write_csv {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle [join $row ,]
    }
    close $handle
    set handle [open $path]
    puts stderr [string trimright [read $handle]]
    close $handle
}

# Wake threshold at the pins against tone frequency
proc model::selectivity {} {
    set dir [bench::need SIGNOFF_DIR]
    set corner [bench::need SIGNOFF_CORNER]
    set vdd [bench::need SIGNOFF_VDD]
    set osdi [compile $dir]
    lassign [blocks $dir $corner $vdd [bench::need SIGNOFF_TEMP]] parameters code

    set freqs {}
    foreach mhz {1 1.5 2 2.5 3 4 5 6 7 8 8.5 9 9.5 10 10.5 11 11.5 12 13 15 17.5 20 25 30 35 40 45 50} {
        lappend freqs [expr {$mhz * 1e6}]
    }
    set gains [gains $dir $parameters $osdi $vdd $freqs]
    set reference [lindex $gains [lsearch -exact -real $freqs 10e6]]

    # threshold at 10 MHz from a wide bracket, the rest scaled from it by the gain
    set t10 [threshold $dir $parameters $osdi $vdd 10e6 2e-3 0.2]
    set rows {}
    foreach freq $freqs gain $gains {
        if {$freq == 10e6} {
            set value $t10
        } else {
            set estimate [expr {$t10 * $reference / $gain}]
            set value [threshold $dir $parameters $osdi $vdd $freq \
                [expr {0.7 * $estimate}] [expr {1.4 * $estimate}]]
        }
        puts stderr [format "model: %.2f MHz, threshold %.3f mV" [expr {$freq / 1e6}] [expr {$value * 1e3}]]
        lappend rows [list [format %g [expr {$freq / 1e6}]] [format %.4f [expr {$value * 1e3}]]]
    }
    write_csv [file join $dir selectivity.csv] "freq_mhz,threshold_mv" $rows
    puts "trim_code = $code"
    puts "threshold_10m_mv = [format %.4f [expr {$t10 * 1e3}]]"
    puts "points = [llength $rows]"
}

# Wake delay at 10 MHz against tone amplitude at the pins
proc model::delays {} {
    set dir [bench::need SIGNOFF_DIR]
    set corner [bench::need SIGNOFF_CORNER]
    set vdd [bench::need SIGNOFF_VDD]
    set osdi [compile $dir]
    lassign [blocks $dir $corner $vdd [bench::need SIGNOFF_TEMP]] parameters code

    set amplitudes {}
    for {set k 0} {$k <= 16} {incr k} {
        lappend amplitudes [expr {(20 + 2.5 * $k) * 1e-3}]
    }
    set ton 1e-6
    set folder [file join $dir delay]
    set run [start $folder [receiver_deck $parameters $osdi $vdd 10e6 $amplitudes $ton 6e-6]]
    set results [copies [finish $run $folder "receiver model"] $vdd $ton [llength $amplitudes]]
    set rows {}
    foreach {amplitude set delay} $results {
        if {!$set} {
            error "model: a tone of [expr {$amplitude * 1e3}] mV sets no flag within 5 us"
        }
        lappend rows [list [format %g [expr {$amplitude * 1e3}]] [format %.4f [expr {$delay * 1e6}]]]
    }
    write_csv [file join $dir delay.csv] "amplitude_mv,delay_us" $rows
    puts "trim_code = $code"
    puts "delay_25mv_us = [lindex $rows [lsearch -exact -index 0 $rows 25] 1]"
    puts "points = [llength $rows]"
}

# Threshold chain model from node 1, with the envelope ramped at two rates
proc model::chain_deck {parameters osdi vdd rates} {
    set alo 5e-3
    set ahi 30e-3
    set hold 4e-6
    set cards [list ".model mpa devrez_postamp" ".model mdet devrez_detector" ".model mcmp devrez_comparator"]
    set groups [list {gain fhp1 fhp2 fpole} {level slope knee curve vth_ratio} {offset feedback sharpness}]
    set lines [list "* Threshold chain model"]
    foreach card $cards names $groups {
        foreach name $names {
            append card " $name=[format %.9g [dict get $parameters $name]]"
        }
        lappend lines $card
    }
    lset lines 2 "[lindex $lines 2] tau=[format %.9g [dict get $parameters dtau]]"
    lset lines 3 "[lindex $lines 3] tau=[format %.9g [dict get $parameters ctau]]"
    lappend lines "vdd vdd 0 $vdd"
    set longest 0
    set k 0
    foreach rate $rates {
        set top [expr {$hold + ($ahi - $alo) / $rate}]
        set end [expr {$hold + 2 * ($ahi - $alo) / $rate}]
        set longest [expr {max($longest, $end)}]
        lappend lines "venv$k env$k 0 pwl(0 $alo $hold $alo $top $ahi $end $alo)" \
            "bsp$k n1p$k 0 v = 0.6 + 0.5*v(env$k)*sin(2*pi*10e6*time)" \
            "bsn$k n1n$k 0 v = 0.6 - 0.5*v(env$k)*sin(2*pi*10e6*time)" \
            "npa$k n1p$k n1n$k pap$k pan$k 0 mpa" \
            "ndet$k pap$k pan$k det$k rep$k vdd 0 mdet" \
            "ncmp$k det$k rep$k cmp$k vdd 0 mcmp"
        incr k
    }
    lappend lines ".control" "pre_osdi $osdi" "tran 2n $longest 0 2n"
    set half [expr {$vdd / 2}]
    set k 0
    foreach rate $rates {
        set top [expr {$hold + ($ahi - $alo) / $rate}]
        lappend lines "let hold$k = -1" "let up$k = -1" "let down$k = -1" \
            "let envup$k = -1" "let envdown$k = -1" \
            "meas tran hold$k max v(cmp$k) from=[expr {$hold - 1e-6}] to=$hold" \
            "meas tran up$k when v(cmp$k)=$half rise=1 from=$hold" \
            "meas tran down$k when v(cmp$k)=$half fall=1 from=$hold" \
            "meas tran envup$k find v(env$k) at=\$&up$k" \
            "meas tran envdown$k find v(env$k) at=\$&down$k" \
            "let holdfrac$k = hold$k/$vdd" "let upmv$k = 1000*envup$k" "let downmv$k = 1000*envdown$k" \
            "echo \"ramp $rate hold \$&holdfrac$k peak $top up \$&up$k \$&upmv$k down \$&down$k \$&downmv$k\""
        incr k
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Trip levels at node 1 against supply and temperature, fitted at each point
proc model::trips {} {
    set dir [bench::need SIGNOFF_DIR]
    set corner [bench::need SIGNOFF_CORNER]
    set osdi [compile $dir]
    set points {}
    foreach vdd {1.08 1.2 1.32} {
        foreach temp {-40 27 105} {
            lappend points [list $vdd $temp]
        }
    }

    # chain runs two at a time
    set fits [dict create]
    foreach {first second} $points {
        set runs {}
        foreach point [list $first $second] {
            if {$point eq ""} {
                continue
            }
            lassign $point vdd temp
            set folder [file join $dir [format "chain_%s_%s" $vdd $temp]]
            puts stderr "model: threshold chain at $vdd V and $temp C"
            lappend runs $point $folder [start $folder [compose model_chain.sp $corner $vdd $temp]]
        }
        foreach {point folder run} $runs {
            dict set fits $point [fit_chain [chain [finish $run $folder "threshold chain"]]]
        }
    }

    # model ramps at each point
    set rows {}
    dict for {point parameters} $fits {
        lassign $point vdd temp
        set folder [file join $dir [format "ramp_%s_%s" $vdd $temp]]
        set log [finish [start $folder [chain_deck $parameters $osdi $vdd {1000 2000}]] $folder "chain model"]
        lassign [threshold::trips [threshold::ramps $log]] high low
        puts stderr [format "model: %.2f V, %d C: trips %.3f and %.3f mV" $vdd $temp $high $low]
        lappend rows [list $vdd $temp [format %.4f $high] [format %.4f $low]]
    }
    write_csv [file join $dir trip.csv] "vdd_v,temp_c,trip_mv,trip_low_mv" $rows
    set highs [lmap row $rows {lindex $row 2}]
    puts "trip_max_mv = [tcl::mathfunc::max {*}$highs]"
    puts "trip_min_mv = [tcl::mathfunc::min {*}$highs]"
    puts "points = [llength $rows]"
}

proc model::run {} {
    set dir [bench::need SIGNOFF_DIR]
    set corner [bench::need SIGNOFF_CORNER]
    set vdd [bench::need SIGNOFF_VDD]
    set temp [bench::need SIGNOFF_TEMP]

    set osdi [compile $dir]
    lassign [blocks $dir $corner $vdd $temp] parameters code transistors
    set modelled [check $dir $parameters $osdi $vdd]

    # Keep the fit for the sweeps and the logic bench
    set handle [open [file join $dir rxmodel.params] w]
    puts $handle "* model fit at $corner, trim code $code"
    puts $handle "+ [instance_parameters $parameters]"
    close $handle

    # Print the figures
    set f0 [dict get $transistors f0_mhz]
    set f0model [dict get $modelled f0_mhz]
    puts "trim_code = $code"
    puts "f0_mhz = $f0"
    puts "qp = [dict get $transistors qp]"
    puts "gain_f0 = [dict get $transistors gain_f0]"
    puts "model_f0_mhz = $f0model"
    puts "model_qp = [dict get $modelled qp]"
    puts "model_gain_f0 = [dict get $modelled gain_f0]"
    puts "f0_err_pct = [format %.4f [error_pct $f0model $f0]]"
    puts "unit_gm_us = [format %.3f [expr {[dict get $parameters g2] / 4 * 1e6}]]"
    puts "c1_pf = [format %.4f [expr {[dict get $parameters c1] * 1e12}]]"
    puts "c2_pf = [format %.4f [expr {[dict get $parameters c2] * 1e12}]]"
    puts "cp_ff = [format %.2f [expr {[dict get $parameters cp] * 1e15}]]"
    puts "postamp_gain_db = [format %.3f [expr {20 * log10([dict get $parameters gain])}]]"
    puts "postamp_fit_db = [format %.3f [dict get $parameters postamp_worst_db]]"
    puts "detector_fit_mv = [format %.3f [expr {1000 * [dict get $parameters law_worst_v]}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set commands {check run selectivity selectivity delay delays trip trips}
    set mode [expr {[llength $argv] ? [lindex $argv 0] : "check"}]
    if {[llength $argv] > 1 || ![dict exists $commands $mode]} {
        puts stderr "usage: model.tcl ?check|selectivity|delay|trip?"
        exit 2
    }
    if {[catch {model::[dict get $commands $mode]} message]} {
        puts stderr $message
        exit 1
    }
}
