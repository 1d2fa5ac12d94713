#!/usr/bin/env tclsh
# Devrez device headroom

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval headroom {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Kit MOS subcircuits, each holding one PSP device named N<cell>
    variable devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

    # In-band signal allowance by device name, mV, first match wins
    # A tone at the wake threshold is at most 17.4 mV peak at node 1, and the bias carries no signal.
    variable swings {xbias.* 0 * 20}

    # Margin under which an entry is flagged, mV
    variable floor 50

    # Points of the table: label, process, corner, supply and temperature
    # ss and ff take the corners whose passives match their process.
    variable points {
        {tt tt tt 1.2 27}
        {ss ss ss_cold 1.2 27}
        {ff ff ff_hot 1.2 27}
        {{tt 1.08 V -40 C} tt tt 1.08 -40}
        {{tt 1.32 V -40 C} tt tt 1.32 -40}
        {{tt 1.08 V 105 C} tt tt 1.08 105}
        {{tt 1.32 V 105 C} tt tt 1.32 105}
        {{ss 1.08 V -40 C} ss ss_cold 1.08 -40}
        {{ss 1.32 V -40 C} ss ss_cold 1.32 -40}
        {{ss 1.08 V 105 C} ss ss_cold 1.08 105}
        {{ss 1.32 V 105 C} ss ss_cold 1.32 105}
        {{ff 1.08 V -40 C} ff ff_hot 1.08 -40}
        {{ff 1.32 V -40 C} ff ff_hot 1.32 -40}
        {{ff 1.08 V 105 C} ff ff_hot 1.08 105}
        {{ff 1.32 V 105 C} ff ff_hot 1.32 105}
    }
}

proc headroom::slurp {path what} {
    if {![file isfile $path]} {
        error "headroom: no $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the device list of a deck
#
# The list is one block of `* @headroom NAME` lines, so that a redesign edits it in one place.
proc headroom::listed {text} {
    set names {}
    set last {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\*\s*@headroom} $line] || [regexp {^\*\s*@headroom-op\s*$} $line]} {
            continue
        }
        if {![regexp {^\*\s*@headroom\s+([A-Za-z0-9_.]+)\s*$} $line -> name]} {
            error "headroom: unreadable device line $number: '$line'"
        }
        set name [string tolower $name]
        if {$name in $names} {
            error "headroom: device $name listed twice"
        }
        if {$last ne "" && $number != $last + 1} {
            error "headroom: the device list is split at line $number, keep it in one block"
        }
        lappend names $name
        set last $number
    }
    if {[llength $names] == 0} {
        error "headroom: the deck lists no devices"
    }
    return $names
}

# Join continuation lines and drop comments and control blocks
proc headroom::statements {text} {
    set out {}
    set control 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.control\M} $line]} {
            set control 1
            continue
        }
        if {[regexp -nocase {^\.endc\M} $line]} {
            set control 0
            continue
        }
        if {$control || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $out] > 0} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# Collect the instances of every subcircuit, the top level under the empty name
#
# Included files are followed from the folder of the file that includes them, except those in
# skip (the kit's models). A subcircuit defined twice keeps its first definition, as in ngspice.
proc headroom::hierarchy {text folder {skip {}} {cells {}}} {
    if {$cells eq ""} {
        set cells [dict create {} [dict create]]
    }
    set current {}
    set ignored 0
    foreach statement [statements $text] {
        regsub -all {\s*=\s*} $statement = statement
        set words [split [regsub -all {\s+} [string tolower $statement] " "] " "]
        set head [lindex $words 0]
        if {$head eq ".include" || $head eq ".inc"} {
            set path [string trim [lindex $words 1] {"'}]
            if {[file pathtype $path] eq "relative"} {
                set path [file join $folder $path]
            }
            set path [file normalize $path]
            if {$path ni $skip} {
                lappend skip $path
                set cells [hierarchy [slurp $path "included file"] [file dirname $path] $skip $cells]
            }
        } elseif {$head eq ".subckt"} {
            set current [lindex $words 1]
            set ignored [dict exists $cells $current]
            if {!$ignored} {
                dict set cells $current [dict create]
            }
        } elseif {$head eq ".ends"} {
            set current {}
            set ignored 0
        } elseif {[string index $head 0] eq "x" && !$ignored} {
            set cell {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                set cell $word
            }
            dict set cells $current $head $cell
        }
    }
    return $cells
}

# Name the PSP device inside a listed transistor
proc headroom::device {cells name} {
    variable devices
    set name [string tolower $name]
    set cell {}
    set path {}
    foreach part [split $name .] {
        if {![dict exists $cells $cell $part]} {
            set where [expr {$path eq "" ? "the top level" : "[join $path .] ($cell)"}]
            error "headroom: $where has no instance $part"
        }
        set cell [dict get $cells $cell $part]
        lappend path $part
    }
    if {$cell ni $devices} {
        error "headroom: $name is a $cell, not a kit MOS device"
    }
    return "n.$name.n$cell"
}

# Write the control lines of the operating point and the device lines
#
# The operating point is reached by a DC sweep of the temperature from the trim point's 27 C at
# the point's supply, and the devices are read at its last step. A direct operating point on ss
# at -40 C found no solution by source stepping and needed ngspice's transient fallback. Each value
# is reset first, so a device that ngspice cannot read prints -1 and fails the check.
proc headroom::probes {cells names temp} {
    set start $::trim::trim_temp
    if {![string is double -strict $temp]} {
        error "headroom: temperature '$temp' is not a number"
    }
    set steps [expr {max(1, int(ceil(abs($temp - $start))))}]
    set step [expr {$temp == $start ? 1.0 : ($temp - $start) / $steps}]
    set points [expr {$temp == $start ? 1 : $steps + 1}]
    set lines [list "echo \"headroom_op\"" "option temp=$start" "dc temp $start $temp $step" \
        "let hrpoints = length(v(vdd))" "echo \"headroom_sweep \$&hrpoints of $points\""]
    foreach name $names {
        set inner [device $cells $name]
        foreach {vector parameter} {hrvds vds hrvdsat vdss hrid ids} {
            lappend lines "let $vector = -1" "let $vector = abs(@$inner\[$parameter\])"
        }
        lappend lines "echo \"headroom $name \$&hrvds \$&hrvdsat \$&hrid\""
    }
    lappend lines "option temp=$temp" "echo \"headroom_done\""
    return [join $lines \n]
}

# Read the device lines of one run
#
# A run that did not reach its end fails, and so does one whose temperature sweep stopped short or
# whose operating point failed or fell back to ngspice's transient solution. The f0 analysis may
# fall back, and the run then says so.
proc headroom::parse {log names} {
    set found [dict create]
    set trim {}
    set f0 {}
    set state before
    set swept 0
    set fallback 0
    set opfallback 0
    set opdone 0
    foreach line [split $log \n] {
        if {[regexp {^headroom_ac\s*$} $line]} {
            if {$state ne "before"} {
                error "headroom: the f0 analysis ran twice"
            }
            set state ac
            continue
        }
        if {[regexp {^headroom_op\s*$} $line]} {
            if {$state ne "ac"} {
                error "headroom: the operating point ran without the f0 analysis before it"
            }
            set state op
            continue
        }
        if {[regexp {^headroom_done\s*$} $line]} {
            if {$state ne "op"} {
                error "headroom: the run ended before its operating point"
            }
            set state done
            continue
        }
        set failure {transient op|source stepping failed|aborted|iteration limit|singular matrix}
        if {$state eq "ac" && [regexp -nocase $failure $line]} {
            set fallback 1
        }
        # A transient fallback that finishes gives the circuit's own steady state, so its
        # devices are kept and the point is marked; any other failure stops the table.
        if {$state eq "op" && [regexp -nocase {transient op failed|aborted|iteration limit|singular matrix|timestep too small} $line]} {
            error "headroom: the operating point did not converge ('[string trim $line]')"
        }
        if {$state eq "op" && [regexp -nocase {source stepping failed|transient op started} $line]} {
            set opfallback 1
        }
        if {$state eq "op" && [regexp -nocase {transient op finished successfully} $line]} {
            set opdone 1
        }
        if {[regexp {^headroom_sweep\s} $line]} {
            if {![regexp {^headroom_sweep\s+(\d+)\s+of\s+(\d+)\s*$} $line -> reached points] ||
                $state ne "op"} {
                error "headroom: unreadable sweep line '$line'"
            }
            if {$reached != $points} {
                error "headroom: the temperature sweep stopped after $reached of $points steps"
            }
            set swept 1
            continue
        }
        if {[regexp {^trim_pick\s+code=(\d+)\s*$} $line -> code]} {
            set trim $code
        } elseif {[regexp {^figure\s+f0_mhz\s*=\s*(\S+)\s*$} $line -> value]} {
            if {$state ne "ac"} {
                error "headroom: f0 printed outside its analysis"
            }
            set f0 $value
        } elseif {[regexp {^headroom\s} $line]} {
            if {$state ne "op"} {
                error "headroom: device line outside the operating point: '$line'"
            }
            if {![regexp {^headroom\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name vds vdsat id]} {
                error "headroom: unreadable device line '$line'"
            }
            foreach {what value} [list vds $vds vdsat $vdsat id $id] {
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    error "headroom: device $name has $what '$value', not a number"
                }
                if {$value < 0} {
                    error "headroom: device $name has $what $value, not a magnitude"
                }
            }
            if {[dict exists $found $name]} {
                error "headroom: device $name printed twice"
            }
            if {$name ni $names} {
                error "headroom: device $name is not in the deck's list"
            }
            dict set found $name [list $vds $vdsat $id]
        }
    }
    if {$state ne "done"} {
        error "headroom: the run did not finish"
    }
    if {!$swept} {
        error "headroom: the run has no temperature sweep"
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "headroom: device $name is missing"
        }
    }
    if {![string is integer -strict $trim]} {
        error "headroom: the run picked no trim code"
    }
    if {![string is double -strict $f0] || [regexp -nocase {nan|inf} $f0] || $f0 < 0} {
        error "headroom: the run printed no f0 ('$f0')"
    }
    if {$f0 == 0} {
        set f0 {}
    }
    if {$opfallback && !$opdone} {
        error "headroom: the operating point's transient fallback did not finish"
    }
    return [dict create devices $found trim $trim f0 $f0 fallback $fallback opfallback $opfallback]
}

proc headroom::swing {name} {
    variable swings
    foreach {pattern mv} $swings {
        if {[string match $pattern $name]} {
            return $mv
        }
    }
    error "headroom: no signal allowance for $name"
}

# Margin beyond saturation, less the signal allowance, mV
proc headroom::margin {vds vdsat swing} {
    return [expr {1000.0 * ($vds - $vdsat) - $swing}]
}

# The cell a device belongs to
proc headroom::kind {name} {
    set parts [split $name .]
    if {[llength $parts] < 2} {
        return top
    }
    return [join [lrange $parts 0 end-1] .]
}

# Print a margin rounded down to the mV, bold under the floor
#
# The printed values have six figures, so a margin is first rounded to the uV to keep a value
# such as 99.99999 mV at 100.
proc headroom::entry {mv} {
    variable floor
    set text [format %+.0f [expr {floor(round($mv * 1000.0) / 1000.0)}]]
    if {$text eq "-0"} {
        set text +0
    }
    if {$mv < $floor} {
        return "**$text**"
    }
    return $text
}

# Lay out a simple reStructuredText table, the first row the header
#
# A header cell may hold several lines. Its further lines leave the first column blank, which
# the format reads as a continuation of the same row.
proc headroom::simple_table {rows} {
    set widths {}
    foreach row $rows {
        set column 0
        foreach cell $row {
            set width 0
            foreach line [split $cell \n] {
                set width [expr {max($width, [string length $line])}]
            }
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }
    set border {}
    foreach width $widths {
        lappend border [string repeat = $width]
    }
    set border [join $border "  "]
    set out [list $border]
    set first 1
    foreach row $rows {
        set depth 1
        foreach cell $row {
            set depth [expr {max($depth, [llength [split $cell \n]])}]
        }
        for {set index 0} {$index < $depth} {incr index} {
            set line {}
            foreach cell $row width $widths {
                lappend line [format %-*s $width [lindex [split $cell \n] $index]]
            }
            lappend out [string trimright [join $line "  "]]
        }
        if {$first} {
            lappend out $border
            set first 0
        }
    }
    lappend out $border
    return [join $out \n]
}

# Write the document from the parsed runs, a dict of point label to run
proc headroom::document {points runs names revision command} {
    variable floor
    set out [list "Device headroom" "===============" ""]
    lappend out \
        "Each table below lists the devices of one cell. An entry is the device's Vds (Vsd for a" \
        "pmos) less its Vdsat and less the signal allowance of the cell, in mV rounded down. Both" \
        "voltages come from the PSP model's operating point at the trimmed code: the trim search" \
        "finds the code at 1.2 V and 27 C, and the point's supply and temperature are then applied." \
        "The operating point is reached by a DC sweep of the temperature from 27 C, because the" \
        "direct solution on ss at -40 C needs ngspice's transient fallback. Where the sweep's own" \
        "first point needs that fallback too, the points table says so. The ss points take the" \
        "slow ends of rppd and MIM, and the ff points the fast ends, as the sign-off corners do." \
        "Entries under $floor mV are in bold. A cascode that cannot keep $floor mV is judged by its" \
        "gain instead." \
        "" \
        "The figures come from the schematic of every cell, written by ``$command`` on commit" \
        "$revision. To change the devices, edit the list at the top of the headroom testbench and" \
        "run ``$command`` again." \
        ""

    # points
    lappend out "Points" "------" ""
    set rows [list {Process {Supply (V)} {Temperature (C)} {Trim code} {f0 (MHz)} {Operating point}}]
    set missing 0
    set fallbacks 0
    foreach point $points {
        lassign $point label process corner vdd temp
        set run [dict get $runs $label]
        set f0 [dict get $run f0]
        if {$f0 eq ""} {
            set f0 none
            set missing 1
        } else {
            set f0 [format %.2f $f0]
        }
        if {[dict get $run fallback]} {
            append f0 " (fallback)"
            set fallbacks 1
        }
        set op direct
        if {[dict exists $run opfallback] && [dict get $run opfallback]} {
            set op "transient fallback"
        }
        lappend rows [list $process $vdd $temp [dict get $run trim] $f0 $op]
    }
    lappend out [simple_table $rows] ""
    if {$fallbacks} {
        lappend out "The f0 of a point marked fallback comes from an AC analysis whose own operating" \
            "point needed ngspice's transient fallback. The device tables do not use it."
    }
    if {$missing} {
        lappend out "An f0 of none means that the AC analysis at the point found no operating point" \
            "or no band-pass crossing from 3 to 30 MHz."
    }
    if {$fallbacks || $missing} {
        lappend out ""
    }

    # one table a kind
    set kinds {}
    foreach name $names {
        set kind [kind $name]
        if {$kind ni $kinds} {
            lappend kinds $kind
        }
    }
    set header [list Device]
    foreach point $points {
        lassign $point label process corner vdd temp
        lappend header "$process\n$vdd V\n$temp C"
    }
    foreach kind $kinds {
        set members {}
        set allowances {}
        foreach name $names {
            if {[kind $name] eq $kind} {
                lappend members $name
                set mv [swing $name]
                if {$mv ni $allowances} {
                    lappend allowances $mv
                }
            }
        }
        lappend out $kind [string repeat - [string length $kind]] ""
        lappend out "Signal allowance [join $allowances { and }] mV." ""
        set rows [list $header]
        foreach name $members {
            set row [list [lindex [split $name .] end]]
            foreach point $points {
                lassign [dict get $runs [lindex $point 0] devices $name] vds vdsat
                lappend row [entry [margin $vds $vdsat [swing $name]]]
            }
            lappend rows $row
        }
        lappend out [simple_table $rows] ""
    }
    return [string trimright [join $out \n]]\n
}

# Folder that signoff gives a run at a corner with supply and temperature set
proc headroom::folder {corner vdd temp} {
    return "${corner}_temp_[expr {double($temp)}]_vdd_[expr {double($vdd)}]"
}

# Find each point's log in one of the output folders
proc headroom::locate {points folders} {
    set logs [dict create]
    foreach point $points {
        lassign $point label process corner vdd temp
        set found {}
        foreach folder $folders {
            set path [file join $folder spec headroom [headroom::folder $corner $vdd $temp] run.log]
            if {[file exists $path]} {
                lappend found $path
            }
        }
        if {[llength $found] == 0} {
            error "headroom: no log for point '$label' in [join $folders {, }]"
        }
        if {[llength $found] > 1} {
            error "headroom: point '$label' has logs in more than one folder"
        }
        dict set logs $label [lindex $found 0]
    }
    return $logs
}

# Read every point's log and write the document
proc headroom::table {points logs names revision command} {
    set runs [dict create]
    foreach point $points {
        set label [lindex $point 0]
        if {![dict exists $logs $label]} {
            error "headroom: no log for point '$label'"
        }
        set path [dict get $logs $label]
        puts stderr "headroom: reading $label from $path"
        if {[catch {parse [slurp $path log] $names} message]} {
            error "$message (point '$label', $path)"
        }
        dict set runs $label $message
    }
    return [document $points $runs $names $revision $command]
}

# Run the testbench at one corner
proc headroom::run {deck} {
    set dir [bench::need SIGNOFF_DIR]
    set corner [bench::need SIGNOFF_CORNER]
    set header [file normalize [bench::need SIGNOFF_HEADER]]
    set temp [bench::need SIGNOFF_TEMP]
    lassign [bench::compose $deck $header [bench::need SIGNOFF_NETLIST] $corner \
        [bench::need SIGNOFF_VDD] $temp] text searched source
    if {$searched ne "search"} {
        error "headroom: the deck has no trim search"
    }
    set names [listed $source]
    set figures [bench::declared $source]

    # Expand the operating point
    set cells [hierarchy $text [file dirname [file normalize $deck]] [list $header]]
    set marks [lsearch -all -regexp [split $text \n] {^\*\s*@headroom-op\s*$}]
    if {[llength $marks] != 1} {
        error "headroom: the deck needs exactly one '* @headroom-op' line, it has [llength $marks]"
    }
    set text [join [lreplace [split $text \n] $marks $marks [probes $cells $names $temp]] \n]

    set log [bench::simulate $dir headroom $corner $text]

    # Check the run and print the figures
    set values [bench::figures $log $figures]
    set result [trim::check $log]
    set run [parse $log $names]
    set least {}
    dict for {name reading} [dict get $run devices] {
        lassign $reading vds vdsat
        set mv [margin $vds $vdsat [swing $name]]
        if {$least eq "" || $mv < $least} {
            set least $mv
            set worst $name
        }
    }
    puts stderr "headroom: [llength $names] devices, least margin [format %.1f $least] mV at $worst"
    if {[dict get $run f0] eq ""} {
        puts stderr "headroom: the AC analysis found no f0 from 3 to 30 MHz"
        dict unset values f0_mhz
    }
    dict set values trim_code [dict get $result pick]
    dict set values least_margin_mv [format %.1f $least]
    dict for {figure value} $values {
        puts "$figure = $value"
    }
}

proc headroom::main {arguments} {
    variable root
    variable points
    if {[llength $arguments] == 0} {
        run [file join benches headroom.sp]
        return
    }
    if {[lindex $arguments 0] ne "table"} {
        error "usage: headroom.tcl ?table --out RST --revision REV --command TEXT ?--deck SP? FOLDER ...?"
    }
    set deck [file join $root benches headroom.sp]
    set out {}
    set revision {}
    set command {}
    set folders {}
    set rest [lrange $arguments 1 end]
    while {[llength $rest] > 0} {
        set rest [lassign $rest option]
        if {[string match --* $option]} {
            if {[llength $rest] == 0} {
                error "headroom: $option needs a value"
            }
            set rest [lassign $rest value]
            switch -- $option {
                --out {set out $value}
                --revision {set revision $value}
                --command {set command $value}
                --deck {set deck $value}
                default {error "headroom: unknown option '$option'"}
            }
        } else {
            lappend folders $option
        }
    }
    if {$out eq "" || $revision eq "" || $command eq "" || [llength $folders] == 0} {
        error "headroom: table needs --out, --revision, --command and at least one folder"
    }
    set names [listed [slurp $deck deck]]
    set text [table $points [locate $points $folders] $names $revision $command]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
    puts stderr "headroom: wrote $out, [llength $names] devices at [llength $points] points"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {headroom::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
