#!/usr/bin/env tclsh
# Results tables from a sign-off run

package require json

namespace eval results {
    variable corners {tt ss_cold ss_hot ff_hot}
}

proc results::slurp {path what} {
    if {![file isfile $path]} {
        error "results: no $what file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the rows of one or more configuration files
#
# Only the [[spec]] tables are read, and of those the keys that the tables print. Any other
# line inside a [[spec]] must still be a key and a value.
proc results::read_rows {paths} {
    set rows [dict create]
    foreach path $paths {
        set current {}
        set inside 0
        set number 0
        foreach line [split [slurp $path configuration] \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[string index $line 0] eq "\["} {
                if {$inside} {
                    set rows [keep_row $rows $current $path]
                }
                set inside [expr {$line eq {[[spec]]}}]
                set current [dict create]
                continue
            }
            if {!$inside} {
                continue
            }
            if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
                error "results: $path line $number is not a key and a value: '$line'"
            }
            if {[regexp {^"(.*)"$} $value -> text]} {
                set value $text
            }
            dict set current $key $value
        }
        if {$inside} {
            set rows [keep_row $rows $current $path]
        }
    }
    if {[dict size $rows] == 0} {
        error "results: no rows in [join $paths {, }]"
    }
    return $rows
}

proc results::keep_row {rows row path} {
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            error "results: a row of $path has no $key"
        }
    }
    foreach key {min max} {
        if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
            error "results: row [dict get $row name] has $key '[dict get $row $key]', not a number"
        }
    }
    dict set rows [dict get $row name] $row
    return $rows
}

# Read the values of a run's spec/values.csv
#
# A place is a corner, a corner with a sample ("tt sample 3") or a corner at a supply and
# temperature point ("tt temp=-40 vdd=1.08").
proc results::read_values {path} {
    set lines [split [string trim [slurp $path values]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "results: $path has no values header"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5} {
            error "results: $path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "results: $path line $number has value '$value', not a number"
        }
        lappend values [list $row [place $where] $value $netlist]
    }
    if {[llength $values] == 0} {
        error "results: $path holds no values"
    }
    return $values
}

proc results::place {where} {
    if {[regexp {^(\w+)$} $where -> corner]} {
        return [list $corner corner {}]
    }
    if {[regexp {^(\w+) sample (\d+)$} $where -> corner sample]} {
        return [list $corner sample $sample]
    }
    if {[regexp {^(\w+) temp=(\S+) vdd=(\S+)$} $where -> corner temp vdd] &&
        [string is double -strict $temp] && [string is double -strict $vdd]} {
        return [list $corner point [list [expr {double($temp)}] [expr {double($vdd)}]]]
    }
    error "results: unreadable place '$where'"
}

# Read each row's verdict from a run's report.json
proc results::read_status {path} {
    set report [json::json2dict [slurp $path report]]
    if {![dict exists $report checks spec items]} {
        error "results: $path has no spec check"
    }
    set status [dict create]
    foreach item [dict get $report checks spec items] {
        dict set status [dict get $item name] [dict get $item status]
    }
    return $status
}

# Print a number with three significant figures, four from 100 up
proc results::number {value} {
    set digits [expr {abs($value) >= 100 ? 4 : 3}]
    set text [format "%.${digits}g" $value]
    regsub {e([+-])0*(\d)} $text {e\1\2} text
    regsub {e\+} $text {e} text
    return $text
}

# One cell: a value, or the least and greatest of several
proc results::cell {numbers} {
    if {[llength $numbers] == 0} {
        return ""
    }
    set sorted [lsort -real $numbers]
    set low [number [lindex $sorted 0]]
    set high [number [lindex $sorted end]]
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

proc results::limit {row} {
    set parts {}
    if {[dict exists $row min] && [dict exists $row max]} {
        set parts "[dict get $row min] to [dict get $row max]"
    } elseif {[dict exists $row min]} {
        set parts "at least [dict get $row min]"
    } elseif {[dict exists $row max]} {
        set parts "at most [dict get $row max]"
    } else {
        set parts reported
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true" &&
        ([dict exists $row min] || [dict exists $row max])} {
        set parts "stretch, $parts"
    }
    if {[dict exists $row unit]} {
        append parts " [dict get $row unit]"
    }
    return $parts
}

proc results::verdict {status name} {
    if {![dict exists $status $name]} {
        error "results: the report has no verdict for row $name"
    }
    switch -- [dict get $status $name] {
        pass {return met}
        fail {return missed}
        error {return "no value"}
        default {return [dict get $status $name]}
    }
}

# The corner table: one line a row, one column a corner
proc results::corner_table {rows values status names} {
    variable corners
    set lines [list "| Row | Limit | [join $corners { | }] | Status |" \
        "|---|---|[string repeat ---| [llength $corners]]---|"]
    foreach name $names {
        if {![dict exists $rows $name]} {
            error "results: no row named $name"
        }
        set cells {}
        set found 0
        foreach corner $corners {
            set numbers {}
            foreach value $values {
                lassign $value row where number
                if {$row eq $name && [lindex $where 0] eq $corner} {
                    lappend numbers $number
                }
            }
            incr found [llength $numbers]
            lappend cells [cell $numbers]
        }
        set row [dict get $rows $name]
        if {![dict exists $status $name] && [dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            set verdict "stretch, gates nothing"
        } else {
            set verdict [verdict $status $name]
        }
        if {$found == 0 && $verdict ne "no value"} {
            error "results: the run has no value for row $name"
        }
        lappend lines "| $name | [limit [dict get $rows $name]] | [join $cells { | }] | $verdict |"
    }
    return [join $lines \n]
}

# The point table: one line a corner and supply and temperature point, one column a row
proc results::point_table {rows values names} {
    set points {}
    set table [dict create]
    foreach value $values {
        lassign $value row where number
        lassign $where corner kind point
        if {$kind ne "point" || $row ni $names} {
            continue
        }
        set key [list $corner {*}$point]
        if {$key ni $points} {
            lappend points $key
        }
        if {[dict exists $table $key $row]} {
            error "results: row $row has two values at $corner $point"
        }
        dict set table $key $row $number
    }
    if {[llength $points] == 0} {
        error "results: the run has no supply and temperature points for [join $names {, }]"
    }
    set header "| Corner | Temperature (C) | Supply (V) |"
    set rule "|---|---|---|"
    foreach name $names {
        if {![dict exists $rows $name]} {
            error "results: no row named $name"
        }
        append header " $name ([limit [dict get $rows $name]]) |"
        append rule "---|"
    }
    set lines [list $header $rule]
    foreach key [lsort -command results::point_order $points] {
        lassign $key corner temp vdd
        set line "| $corner | [number $temp] | [number $vdd] |"
        foreach name $names {
            set text ""
            if {[dict exists $table $key $name]} {
                set text [number [dict get $table $key $name]]
            }
            append line " $text |"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc results::point_order {a b} {
    variable corners
    set order [expr {[lsearch $corners [lindex $a 0]] - [lsearch $corners [lindex $b 0]]}]
    foreach index {1 2} {
        if {$order == 0} {
            set order [expr {[lindex $a $index] < [lindex $b $index] ? -1 :
                [lindex $a $index] > [lindex $b $index] ? 1 : 0}]
        }
    }
    return $order
}

# The same table as a reStructuredText list-table
proc results::rst {markdown} {
    set lines [split [string trim $markdown] \n]
    if {[llength $lines] < 3 || ![regexp {^\|(-+\|)+$} [lindex $lines 1]]} {
        error "results: not a table with a header and a rule"
    }
    set out [list ".. list-table::" "   :header-rows: 1" ""]
    foreach line [lreplace $lines 1 1] {
        if {![regexp {^\|(.*)\|$} $line -> inner]} {
            error "results: unreadable table line '$line'"
        }
        set first 1
        foreach cell [split $inner |] {
            set cell [string trim $cell]
            lappend out [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $out \n]
}

proc results::main {arguments} {
    set limits {}
    set values {}
    set report {}
    set names {}
    set mode [lindex $arguments 0]
    set format markdown
    if {$mode ni {corners points}} {
        error "usage: results.tcl corners|points --limits TOML ... --values CSV --report JSON --rows NAME,... ?--format markdown|rst?"
    }
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            --format {set format $value}
            --limits {lappend limits $value}
            --values {set values $value}
            --report {set report $value}
            --rows {set names [split $value ,]}
            default {error "results: unknown option '$option'"}
        }
    }
    if {[llength $limits] == 0 || $values eq "" || [llength $names] == 0} {
        error "results: --limits, --values and --rows are needed"
    }
    set rows [read_rows $limits]
    set table [read_values $values]
    if {$format ni {markdown rst}} {
        error "results: unknown format '$format'"
    }
    if {$mode eq "corners"} {
        if {$report eq ""} {
            error "results: the corner table needs --report"
        }
        set text [corner_table $rows $table [read_status $report] $names]
    } else {
        set text [point_table $rows $table $names]
    }
    if {$format eq "rst"} {
        set text [rst $text]
    }
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {results::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
