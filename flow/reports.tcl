# Flow report readers

namespace eval flowreport {}

proc flowreport::read_text {path} {
    if {![file exists $path]} {
        error "flow: report $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the slack of every check at every corner
proc flowreport::slacks {text corners} {
    set checks {setup hold recovery removal}
    set table [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^slack\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> corner check value]} {
            error "flow: unreadable slack line '$line'"
        }
        if {$check ni $checks} {
            error "flow: unknown check '$check' in '$line'"
        }
        if {![string is double -strict $value]} {
            error "flow: $check at $corner has no slack ('$value')"
        }
        if {[dict exists $table $corner $check]} {
            error "flow: $check at $corner is reported twice"
        }
        dict set table $corner $check $value
    }
    foreach corner $corners {
        foreach check $checks {
            if {![dict exists $table $corner $check]} {
                error "flow: no $check slack at $corner"
            }
        }
    }
    return $table
}

# Pick the least slack of one corner
proc flowreport::worst {table corner} {
    set least {}
    dict for {check value} [dict get $table $corner] {
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}

# Count the detailed router's violations
#
# The report lists each violation and is empty for a clean route, so the count is checked
# against the router's last summary in the route log.
proc flowreport::drc_count {report log} {
    set count 0
    foreach line [split $report \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        } elseif {[string trim $line] ne "" && ![regexp {^\s*(srcs:|bbox\s*=|comment:)} $line]} {
            error "flow: unreadable DRC line '$line'"
        }
    }
    set summaries [regexp -all -inline {Number of violations = (\d+)\.} $log]
    if {[llength $summaries] == 0} {
        error "flow: the route log gives no violation count"
    }
    set last [lindex $summaries end]
    if {$last != $count} {
        error "flow: the route log gives $last violations and the DRC report $count"
    }
    return $count
}

# Count the nets that break the antenna rule after the last repair
proc flowreport::antenna_count {report log} {
    set counts [regexp -all -inline {Found (\d+) net violations\.} $log]
    if {[llength $counts] == 0} {
        error "flow: the route log gives no antenna count"
    }
    set count [lindex $counts end]
    if {$count == 0 && [string trim $report] ne ""} {
        error "flow: the antenna report lists nets but the route log gives none"
    }
    return $count
}
