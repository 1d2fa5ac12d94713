# Devrez f0 trim procedure

namespace eval trim {
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    variable target 10e6
    variable trim_vdd 1.2
    variable trim_temp 27
    # The phase test at the target and the swept f0 disagree by the sweep's interpolation at most.
    variable slack 0.002
}

proc trim::arguments {response vdd temp} {
    foreach {name value} [list vdd $vdd temp $temp] {
        if {![string is double -strict $value]} {
            error "trim: $name is not a number: '$value'"
        }
    }
    if {[string trim $response] eq ""} {
        error "trim: no response expression"
    }
}

# Control lines that put one code, held in trimcode, on the circuit at the trim point
proc trim::set_code {} {
    variable trim_vdd
    variable trim_temp
    return [list "  alterparam trim=\$trimcode" "  alterparam vsup=$trim_vdd" "  reset" \
        "  option temp=$trim_temp"]
}

# Control lines that sweep the code in trimcode and leave its f0 in trimf0
#
# Every sweep starts on a new, empty plot: an AC run whose operating point fails leaves the
# last plot current, and its f0 would be read again. A code with no f0 ends the session.
proc trim::sweep {response} {
    set analysis [list "ac dec 50 4meg 25meg" "let trimh = $response" \
        "let trimim = imag(trimh)" "let trimf0 = 0" \
        "meas ac trimf0 when trimim=0 from=4meg to=25meg"]
    return [list {*}[set_code] \
        "  setplot new" \
        {*}[indent $analysis] \
        {*}[retry trimf0 $analysis] \
        "  echo \"trim_search code=\$trimcode f0=\$&trimf0\"" \
        "  if trimf0 = 0" "    quit 1" "  end"]
}

proc trim::indent {lines {depth 1}} {
    set out {}
    foreach line $lines {
        lappend out "[string repeat {  } $depth]$line"
    }
    return $out
}

# Control lines that run an analysis on a new plot with gmin stepping, then put the
# configurations' gminsteps=0 back
proc trim::with_gmin {analysis depth} {
    return [indent [list "option gminsteps=10" "setplot new" {*}$analysis "option gminsteps=0"] \
        $depth]
}

# Control lines that run a failed analysis once more with gmin stepping
#
# The configurations go straight to source stepping, which at ss with rppd and MIM at their low
# end left one mismatch sample's operating point unsolved at one code, and ngspice's transient
# fallback failed too. Gmin stepping solves it, so a point whose result is still zero is tried
# with it before the search gives up.
proc trim::retry {result analysis} {
    return [list "  if $result = 0" \
        "    echo \"trim_retry code=\$trimcode\"" \
        {*}[with_gmin $analysis 2] "  end"]
}

# Write the ngspice control lines of the trim search
#
# The search runs inside the measurement's own session at 1.2 V and 27 C, as a die is trimmed
# once at test, and then puts the corner's supply and temperature back with the code it picked.
# f0 rises with the code, so a bisection on the phase at the target finds the bracket: from in3
# to node 1 the band-pass inverts at f0, so imag(h) at the target is negative while f0
# lies above it and positive while f0 lies below. Only the two ends of the bracket get a sweep,
# and the nearer f0 wins, a tie to the lower code. A target beyond the range leaves the
# bracket at that end, where the nearer code is the end code.
proc trim::search {response vdd temp} {
    variable codes
    variable target
    arguments $response $vdd $temp
    set lines [list "set trimlo = [lindex $codes 0]" "set trimhi = [lindex $codes end]"]

    # bisect on the sign of the phase
    lappend lines "while \$trimhi - \$trimlo > 1"
    lappend lines "  let trimmid = floor((\$trimlo + \$trimhi)/2)" "  set trimcode = \"\$&trimmid\""
    lappend lines {*}[set_code]
    set analysis [list "let trimim = 0" "ac lin 1 $target $target" \
        "let trimh = $response" "let trimim = imag(trimh)"]
    lappend lines "  setplot new" {*}[indent $analysis] {*}[retry trimim $analysis] \
        "  echo \"trim_sign code=\$trimcode im=\$&trimim\""
    lappend lines "  if trimim = 0" "    quit 1" "  end"
    lappend lines "  if trimim < 0" "    set trimhi = \$trimcode" "  else" \
        "    set trimlo = \$trimcode" "  end"
    lappend lines "end"

    # sweep the ends of the bracket
    foreach end {lo hi} {
        lappend lines "set trimcode = \$trim$end"
        lappend lines {*}[sweep $response]
        lappend lines "set trimf0$end = \"\$&trimf0\""
    }

    # pick the nearer end
    lappend lines "let trimdevlo = abs(\$trimf0lo - $target)" "let trimdevhi = abs(\$trimf0hi - $target)"
    lappend lines "if trimdevhi < trimdevlo"
    lappend lines "  set trimbest = \$trimhi" "  set trimf0best = \$trimf0hi"
    lappend lines "else"
    lappend lines "  set trimbest = \$trimlo" "  set trimf0best = \$trimf0lo"
    lappend lines "end"
    lappend lines "echo \"trim_pick code=\$trimbest\""

    # apply the pick at the corner
    # The plot left current is empty, so a corner analysis that fails has no sweep to measure.
    lappend lines "alterparam trim=\$trimbest" "alterparam vsup=$vdd" "reset"
    lappend lines "option temp=$temp" "setplot new"
    return [join $lines \n]
}

# Write the ngspice control lines that solve the corner's operating point before its analyses
#
# The operating point of the trimmed core at tt, -40 C and 1.32 V fails under source stepping and
# solves with gmin stepping, and an analysis after a solved operating point starts from it. A
# point that still has no solution stops the run. probe is a node voltage of the circuit, which
# only a solved operating point provides.
proc trim::operating_point {probe} {
    if {![regexp {^v\([A-Za-z0-9_.]+\)$} $probe]} {
        error "trim: the operating point's probe '$probe' is not a node voltage"
    }
    # A failed op leaves a new, empty plot current, so the flag is a variable, not a vector.
    set analysis [list "op" "let trimopv = 1 + 0*$probe" "if trimopv = 1" "  set trimop = 1" "end"]
    set lines [list "setplot new" "set trimop = 0" {*}$analysis "if \$trimop = 0" \
        "  echo \"trim_retry corner\"" {*}[with_gmin $analysis 1] "end"]
    lappend lines "echo \"trim_corner op=\$trimop\"" "if \$trimop = 0" "  quit 1" "end" "setplot new"
    return [join $lines \n]
}

# Write the ngspice control lines that sweep every code at the trim point
proc trim::steps {response} {
    variable codes
    arguments $response 0 0
    set lines [list "foreach trimcode $codes"]
    lappend lines {*}[sweep $response]
    lappend lines "end"
    return [join $lines \n]
}

proc trim::f0_value {code f0} {
    if {![string is double -strict $f0] || [regexp -nocase {nan|inf} $f0] || $f0 <= 0} {
        error "trim: code $code has no f0 ('$f0')"
    }
    return $f0
}

# Read the f0 of every code a log swept
proc trim::swept {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^trim_search\s} $line]} {
            continue
        }
        if {![regexp {^trim_search code=(\d+) f0=(\S*)\s*$} $line -> code f0]} {
            error "trim: unreadable search line '$line'"
        }
        if {[dict exists $found $code]} {
            error "trim: code $code swept twice"
        }
        dict set found $code [f0_value $code $f0]
    }
    return $found
}

# Read the f0 of all sixteen codes from a steps log
proc trim::parse_steps {log} {
    variable codes
    set found [swept $log]
    foreach code $codes {
        if {![dict exists $found $code]} {
            error "trim: code $code missing from the steps"
        }
    }
    if {[dict size $found] != [llength $codes]} {
        error "trim: the steps hold codes outside the range: [dict keys $found]"
    }
    return $found
}

# Read a search log: the phase signs in their order, the swept codes and the pick
proc trim::parse {log} {
    set signs {}
    set pick {}
    foreach line [split $log \n] {
        if {[regexp {^trim_sign\s} $line]} {
            if {![regexp {^trim_sign code=(\d+) im=(\S*)\s*$} $line -> code im] ||
                ![string is double -strict $im] || [regexp -nocase {nan|inf} $im]} {
                error "trim: unreadable phase line '$line'"
            }
            if {$im == 0} {
                error "trim: code $code has no phase at the target (its analysis did not run)"
            }
            lappend signs $code $im
        } elseif {[regexp {^trim_pick\s} $line]} {
            if {$pick ne ""} {
                error "trim: the search picked twice"
            }
            if {![regexp {^trim_pick code=(\d+)\s*$} $line -> pick]} {
                error "trim: unreadable pick line '$line'"
            }
        }
    }
    set f0 [swept $log]
    if {$pick eq ""} {
        error "trim: the search picked no code"
    }
    return [dict create signs $signs f0 $f0 pick $pick]
}

# Check a search log against this procedure and return its result
#
# The bisection is replayed from the phase signs, the two swept codes must be the bracket's
# ends, each f0 must lie on the side of the target that its phase gave, and the pick must be
# the nearer end.
proc trim::check {log} {
    variable codes
    variable target
    variable slack
    set result [parse $log]
    set signs [dict get $result signs]
    set f0 [dict get $result f0]

    # replay the bisection
    set low [lindex $codes 0]
    set high [lindex $codes end]
    set tested [dict create]
    set index 0
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {$index >= [llength $signs]} {
            error "trim: the search stopped before code $middle"
        }
        set code [lindex $signs $index]
        set im [lindex $signs [expr {$index + 1}]]
        incr index 2
        if {$code != $middle} {
            error "trim: the search tested code $code where the bisection tests $middle"
        }
        if {$im < 0} {
            set high $middle
            dict set tested $middle above
        } else {
            set low $middle
            dict set tested $middle below
        }
    }
    if {$index < [llength $signs]} {
        error "trim: the search tested codes past the bracket: [lrange $signs $index end]"
    }

    # sweeps at the bracket's ends
    if {[lsort -integer [dict keys $f0]] ne [list $low $high]} {
        error "trim: the search swept codes [lsort -integer [dict keys $f0]], the bracket is $low and $high"
    }
    dict for {code side} $tested {
        if {![dict exists $f0 $code]} {
            continue
        }
        set value [dict get $f0 $code]
        if {($side eq "above" && $value < $target * (1 - $slack)) ||
            ($side eq "below" && $value > $target * (1 + $slack))} {
            error "trim: code $code has its f0 at $value, but its phase put f0 $side the target"
        }
    }

    # pick
    set expected [pick $f0]
    if {$expected != [dict get $result pick]} {
        error "trim: ngspice picked code [dict get $result pick], the procedure picks $expected"
    }
    dict set result low $low
    dict set result high $high
    return $result
}

# Pick the code whose f0 lies nearest the target
#
# A tie goes to the lower code.
proc trim::pick {f0_by_code {goal ""}} {
    variable target
    if {$goal eq ""} {
        set goal $target
    }
    if {[dict size $f0_by_code] == 0} {
        error "trim: nothing to pick from"
    }
    set best {}
    set best_error {}
    foreach code [lsort -integer [dict keys $f0_by_code]] {
        set f0 [dict get $f0_by_code $code]
        if {![string is double -strict $f0]} {
            error "trim: code $code has no f0 ('$f0')"
        }
        set deviation [expr {abs($f0 - $goal)}]
        if {$best eq "" || $deviation < $best_error} {
            set best $code
            set best_error $deviation
        }
    }
    return $best
}

# Smallest signed f0 step from one code to the next, in percent
#
# A step that is zero or negative means f0 does not rise with the code.
proc trim::least_step {f0_by_code} {
    set codes [lsort -integer [dict keys $f0_by_code]]
    if {[llength $codes] < 2} {
        error "trim: fewer than two codes"
    }
    set least {}
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        set a [dict get $f0_by_code $low]
        set b [dict get $f0_by_code $high]
        set step [expr {($b - $a) / $a * 100.0}]
        if {$least eq "" || $step < $least} {
            set least $step
        }
    }
    return $least
}

# Largest f0 step between neighbouring codes, in percent
proc trim::worst_step {f0_by_code} {
    set codes [lsort -integer [dict keys $f0_by_code]]
    if {[llength $codes] < 2} {
        error "trim: fewer than two codes"
    }
    set worst 0.0
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        set a [dict get $f0_by_code $low]
        set b [dict get $f0_by_code $high]
        set step [expr {abs($b - $a) / min($a, $b) * 100.0}]
        if {$step > $worst} {
            set worst $step
        }
    }
    return $worst
}
