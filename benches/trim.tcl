# Devrez f0 trim procedure

namespace eval trim {
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    variable target 10e6
    variable trim_vdd 1.2
    variable trim_temp 27
}

# Write the ngspice control lines of the search
#
# The search runs inside the measurement's own ngspice session, so a mismatch sample keeps its
# draw. Each code's sweep starts on a new, empty plot, because an AC run whose
# operating point fails leaves the last code's plot current, and its f0 would be read again. It steps every code at 1.2 V and 27 C, as a die is trimmed once at test, picks the code
# nearest the target, and leaves the circuit at the corner's supply and temperature with it.
proc trim::search {response vdd temp} {
    variable codes
    variable target
    variable trim_vdd
    variable trim_temp
    foreach {name value} [list vdd $vdd temp $temp] {
        if {![string is double -strict $value]} {
            error "trim: $name is not a number: '$value'"
        }
    }
    if {[string trim $response] eq ""} {
        error "trim: no response expression"
    }
    set lines {}
    lappend lines "set trimbest = -1" "set trimerr = 1e30"
    lappend lines "foreach code $codes"
    lappend lines "  alterparam trim=\$code" "  alterparam vsup=$trim_vdd" "  reset"
    lappend lines "  option temp=$trim_temp"
    lappend lines "  setplot new"
    lappend lines "  ac dec 50 4meg 25meg"
    lappend lines "  let trimh = $response"
    lappend lines "  let trimim = imag(trimh)" "  let trimf0 = 0"
    lappend lines "  meas ac trimf0 when trimim=0 from=4meg to=25meg"
    lappend lines "  echo \"trim_search code=\$code f0=\$&trimf0\""
    lappend lines "  let trimdev = abs(trimf0 - $target)"
    lappend lines "  if trimdev < \$trimerr"
    lappend lines "    set trimerr = \"\$&trimdev\"" "    set trimbest = \$code" \
        "    set trimf0best = \"\$&trimf0\""
    lappend lines "  end"
    lappend lines "end"
    lappend lines "echo \"trim_pick code=\$trimbest\""
    lappend lines "alterparam trim=\$trimbest" "alterparam vsup=$vdd" "reset"
    lappend lines "option temp=$temp"
    return [join $lines \n]
}

# Write the ngspice control lines of a search by bisection
#
# f0 rises with the code, which the trim bench checks at every corner (trim_rising), so the
# code nearest the target lies at one end of the bracket that bisection leaves: f0 of the lower
# end under the target, f0 of the upper end at or over it. Four to six runs in place of sixteen.
# Each code it runs prints a trim_search line, as the full search does, and the pick is the
# nearer end of the bracket, a tie to the lower code.
proc trim::bisect {response vdd temp} {
    variable codes
    variable target
    variable trim_vdd
    variable trim_temp
    foreach {name value} [list vdd $vdd temp $temp] {
        if {![string is double -strict $value]} {
            error "trim: $name is not a number: '$value'"
        }
    }
    if {[string trim $response] eq ""} {
        error "trim: no response expression"
    }
    set first [lindex $codes 0]
    set last [lindex $codes end]
    # One run of a code held in the variable trimcode, f0 left in trimf0
    set run [list "  alterparam trim=\$trimcode" "  alterparam vsup=$trim_vdd" "  reset" \
        "  option temp=$trim_temp" \
        "  setplot new" \
        "  ac dec 50 4meg 25meg" \
        "  let trimh = $response" \
        "  let trimim = imag(trimh)" "  let trimf0 = 0" \
        "  meas ac trimf0 when trimim=0 from=4meg to=25meg" \
        "  echo \"trim_search code=\$trimcode f0=\$&trimf0\""]
    set lines {}
    lappend lines "set trimlo = $first" "set trimhi = $last" "set trimf0lo = 0" "set trimf0hi = 0"
    lappend lines "while \$trimhi - \$trimlo > 1"
    lappend lines "  let trimmid = floor((\$trimlo + \$trimhi)/2)" "  set trimcode = \"\$&trimmid\""
    lappend lines {*}$run
    lappend lines "  if trimf0 < $target"
    lappend lines "    set trimlo = \$trimcode" "    set trimf0lo = \"\$&trimf0\""
    lappend lines "  else"
    lappend lines "    set trimhi = \$trimcode" "    set trimf0hi = \"\$&trimf0\""
    lappend lines "  end"
    lappend lines "end"
    # The ends of the range have not run if the target lies beyond them
    foreach end {lo hi} {
        lappend lines "if \$trimf0$end = 0"
        lappend lines "  set trimcode = \$trim$end"
        lappend lines {*}$run
        lappend lines "  set trimf0$end = \"\$&trimf0\""
        lappend lines "end"
    }
    lappend lines "let trimdevlo = abs(\$trimf0lo - $target)" "let trimdevhi = abs(\$trimf0hi - $target)"
    lappend lines "if trimdevhi < trimdevlo"
    lappend lines "  set trimbest = \$trimhi" "  set trimf0best = \$trimf0hi"
    lappend lines "else"
    lappend lines "  set trimbest = \$trimlo" "  set trimf0best = \$trimf0lo"
    lappend lines "end"
    lappend lines "echo \"trim_pick code=\$trimbest\""
    lappend lines "alterparam trim=\$trimbest" "alterparam vsup=$vdd" "reset"
    lappend lines "option temp=$temp"
    return [join $lines \n]
}

# Read the search results from an ngspice log
#
# A full search must hold every code; a search by bisection (full 0) at least two.
proc trim::parse {log {full 1}} {
    variable codes
    set found [dict create]
    set pick {}
    foreach line [split $log \n] {
        if {[regexp {^trim_search\s} $line]} {
            if {![regexp {^trim_search code=(\d+) f0=(\S+)\s*$} $line -> code f0]} {
                error "trim: unreadable search line '$line'"
            }
            if {![string is double -strict $f0] || $f0 <= 0} {
                error "trim: code $code has no f0 ('$f0')"
            }
            if {[dict exists $found $code]} {
                error "trim: code $code searched twice"
            }
            dict set found $code $f0
        } elseif {[regexp {^trim_pick\s} $line]} {
            if {![regexp {^trim_pick code=(\d+)\s*$} $line -> pick]} {
                error "trim: unreadable pick line '$line'"
            }
        }
    }
    if {$full} {
        foreach code $codes {
            if {![dict exists $found $code]} {
                error "trim: code $code missing from the search"
            }
        }
    } elseif {[dict size $found] < 2} {
        error "trim: the bisection ran [dict size $found] codes, fewer than two"
    }
    if {$pick eq ""} {
        error "trim: the search picked no code"
    }
    return [dict create f0 $found pick $pick]
}

# Pick the code whose f0 lies nearest the target
#
# A tie goes to the lower code, which is the order the search steps in.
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

# Check the session's own pick against this procedure's
proc trim::check {log {full 1}} {
    set result [parse $log $full]
    set expected [pick [dict get $result f0]]
    if {$expected != [dict get $result pick]} {
        error "trim: ngspice picked code [dict get $result pick], the procedure picks $expected"
    }
    return $result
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
