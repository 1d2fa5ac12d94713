#!/usr/bin/env tclsh
# Datasheet plots

namespace eval plot {
    variable units {
        ghz GHz mhz MHz khz kHz hz Hz
        v V mv mV uv µV
        ma mA ua µA na nA
        s s ms ms us µs ns ns
        c °C k K db dB pct % deg °
        pf pF ff fF
    }
    variable width 800
    variable height 480
    variable limit_bytes 61440
}

# Read a CSV of named columns
#
# Every field is a number, except in the columns listed in text, which hold plain names such
# as a corner. A blank line is skipped, anything else that does not parse fails.
proc plot::read_csv {path {text {}}} {
    if {![file isfile $path]} {
        error "plot: no CSV file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    # Check the header
    set header [string trim [lindex $lines 0]]
    if {$header eq ""} {
        error "plot: $path has no header line"
    }
    set columns [split $header ,]
    foreach name $columns {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "plot: $path has an unusable column name '$name'"
        }
    }
    if {[llength [lsort -unique $columns]] != [llength $columns]} {
        error "plot: $path names a column twice"
    }

    # Read the rows
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "plot: $path line $number has [llength $fields] fields, the header [llength $columns]"
        }
        foreach name $columns field $fields {
            if {$name in $text} {
                if {![regexp {^[A-Za-z0-9_.+-]+$} $field]} {
                    error "plot: $path line $number has an unusable $name '$field'"
                }
            } elseif {![string is double -strict $field]} {
                error "plot: $path line $number has $name '$field', not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "plot: $path has no rows"
    }
    return [dict create columns $columns rows $rows]
}

# Axis label from a column name that ends in its unit
proc plot::label {name} {
    variable units
    set words [split $name _]
    set suffix [string tolower [lindex $words end]]
    if {[llength $words] < 2 || ![dict exists $units $suffix]} {
        error "plot: column $name names no unit, give its label"
    }
    set text [string totitle [join [lrange $words 0 end-1] " "] 0 0]
    return "$text ([dict get $units $suffix])"
}

proc plot::unit {name} {
    variable units
    set suffix [string tolower [lindex [split $name _] end]]
    if {[string match *_* $name] && [dict exists $units $suffix]} {
        return [dict get $units $suffix]
    }
    return ""
}

# Gather several CSVs of equal columns into one, with a series column in front
proc plot::gather {out series sources} {
    if {[llength $sources] == 0 || [llength $sources] % 2} {
        error "plot: gather takes NAME FILE pairs"
    }
    set columns {}
    set lines {}
    foreach {name path} $sources {
        if {![regexp {^[A-Za-z0-9_.+-]+$} $name]} {
            error "plot: unusable series name '$name'"
        }
        set table [read_csv $path]
        if {$columns eq ""} {
            set columns [dict get $table columns]
        } elseif {[dict get $table columns] ne $columns} {
            error "plot: $path has columns '[join [dict get $table columns] ,]', not '[join $columns ,]'"
        }
        if {$series in $columns} {
            error "plot: $path already has a column $series"
        }
        foreach row [dict get $table rows] {
            lappend lines [join [linsert $row 0 $name] ,]
        }
        puts stderr "plot: $name, [llength [dict get $table rows]] rows from $path"
    }
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts $handle [join [linsert $columns 0 $series] ,]
    puts $handle [join $lines \n]
    close $handle
    return $out
}

# Quote a string for gnuplot
proc plot::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Tics at 1, 2 and 5 of every decade that the data spans, and at 3 over less than two decades
proc plot::decades {rows index} {
    set values [lmap row $rows {lindex $row $index}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set steps [expr {$high / $low < 100 ? {1 2 3 5} : {1 2 5}}]
    set tics {}
    for {set power [expr {int(floor(log10($low)))}]} {10.0 ** $power <= $high} {incr power} {
        foreach step $steps {
            set tic [expr {$step * 10.0 ** $power}]
            if {$tic >= $low * 0.98 && $tic <= $high * 1.02} {
                lappend tics [format %g $tic]
            }
        }
    }
    return $tics
}

# Write the gnuplot script of one plot
#
# options is a dict of x, y (a list of columns), series, title, source, run, out, and optional
# xlabel, ylabel, logx and logy.
proc plot::script {table options} {
    variable width
    variable height
    set columns [dict get $table columns]
    set rows [dict get $table rows]
    set x [dict get $options x]
    set ys [dict get $options y]
    set series [dict get $options series]
    foreach key {title source run out} {
        if {[string trim [dict get $options $key]] eq ""} {
            error "plot: no $key given"
        }
    }
    if {[llength $ys] == 0} {
        error "plot: no y column given"
    }
    if {$series ne "" && [llength $ys] != 1} {
        error "plot: a series column takes exactly one y column"
    }
    foreach name [concat [list $x] $ys [expr {$series eq "" ? {} : [list $series]}]] {
        if {$name ni $columns} {
            error "plot: no column $name, the CSV has [join $columns ,]"
        }
    }
    set xindex [lsearch -exact $columns $x]
    set logx [expr {[dict exists $options logx] && [dict get $options logx]}]
    if {$logx} {
        foreach row $rows {
            if {[lindex $row $xindex] <= 0} {
                error "plot: $x is [lindex $row $xindex], which a log axis cannot show"
            }
        }
    }

    set logy [expr {[dict exists $options logy] && [dict get $options logy]}]
    if {$logy} {
        foreach y $ys {
            set yindex [lsearch -exact $columns $y]
            foreach row $rows {
                if {[lindex $row $yindex] <= 0} {
                    error "plot: $y is [lindex $row $yindex], which a log axis cannot show"
                }
            }
        }
    }

    # Split the rows into curves
    set curves {}
    if {$series eq ""} {
        foreach y $ys {
            set yindex [lsearch -exact $columns $y]
            set points {}
            foreach row $rows {
                lappend points "[lindex $row $xindex] [lindex $row $yindex]"
            }
            set name [expr {[llength $ys] > 1 ? [string map {_ " "} $y] : ""}]
            lappend curves $name $points
        }
    } else {
        set yindex [lsearch -exact $columns [lindex $ys 0]]
        set sindex [lsearch -exact $columns $series]
        set unit [unit $series]
        set order {}
        set grouped [dict create]
        foreach row $rows {
            set key [lindex $row $sindex]
            if {![dict exists $grouped $key]} {
                lappend order $key
            }
            dict lappend grouped $key "[lindex $row $xindex] [lindex $row $yindex]"
        }
        foreach key $order {
            set name [expr {$unit eq "" ? $key : "$key $unit"}]
            lappend curves $name [dict get $grouped $key]
        }
    }

    # Labels and caption
    set xlabel [expr {[dict exists $options xlabel] ? [dict get $options xlabel] : [label $x]}]
    if {[dict exists $options ylabel]} {
        set ylabel [dict get $options ylabel]
    } elseif {[llength $ys] == 1} {
        set ylabel [label [lindex $ys 0]]
    } else {
        error "plot: several y columns need a y label"
    }
    set caption "Source: [dict get $options source]. Run: [dict get $options run]."

    set lines [list "set encoding utf8" \
        "set terminal pngcairo size $width,$height font 'sans,10' noenhanced" \
        "set output [quote [dict get $options out]]" \
        "set title [quote [dict get $options title]]" \
        "set xlabel [quote $xlabel]" "set ylabel [quote $ylabel]" \
        "set label 1 [quote $caption] at screen 0.01,0.025 left font 'sans,8'" \
        "set bmargin 5" "set grid" "set key top right" "set autoscale xfix" \
        "set offsets 0, 0, graph 0.05, graph 0.05"]
    if {$logx} {
        set tics [decades $rows $xindex]
        lappend lines "set logscale x" "set xtics ([join $tics {, }])"

        # Widen the range a little, so that gnuplot keeps a tic that falls on its end
        set values [lmap row $rows {lindex $row $xindex}]
        lappend lines "set xrange \[[expr {[tcl::mathfunc::min {*}$values] / 1.001}]:[expr {[tcl::mathfunc::max {*}$values] * 1.001}]\]"
    }

    if {$logy} {
        lappend lines "set logscale y" "set offsets 0, 0, 0, 0"
    }

    # Curves as inline data blocks
    set plots {}
    set index 0
    foreach {name points} $curves {
        incr index
        lappend lines "\$curve$index << EOD" {*}[lsort -real -index 0 $points] "EOD"
        set key [expr {$name eq "" ? "notitle" : "title [quote $name]"}]
        set style [expr {[llength $points] > 40 ? "lines" : "linespoints pointsize 0.8"}]
        lappend plots "\$curve$index using 1:2 with $style linewidth 1.5 $key"
    }
    lappend lines "plot [join $plots {, }]" "unset output"
    return [join $lines \n]
}

# Draw one plot and check the picture
proc plot::draw {options} {
    variable limit_bytes
    set text {}
    if {[dict get $options series] ne ""} {
        lappend text [dict get $options series]
    }
    set table [read_csv [dict get $options csv] $text]
    set out [dict get $options out]
    file mkdir [file dirname $out]
    file delete $out
    set commands [script $table $options]
    if {[auto_execok gnuplot] eq ""} {
        error "plot: gnuplot is not on PATH"
    }

    # Any gnuplot warning fails too, because it means points were dropped
    if {[catch {exec gnuplot << $commands} message]} {
        error "plot: gnuplot failed: $message"
    }
    if {![file isfile $out] || [file size $out] == 0} {
        error "plot: gnuplot wrote no $out"
    }
    if {[file size $out] > $limit_bytes} {
        error "plot: $out is [file size $out] bytes, over $limit_bytes"
    }
    puts stderr "plot: wrote $out, [file size $out] bytes, [llength [dict get $table rows]] rows"
    return $out
}

# Read the command line of one plot
proc plot::options {arguments} {
    set options [dict create series "" logx 0 logy 0]
    set flags {--csv csv --x x --y y --series series --title title --source source --run run
        --out out --xlabel xlabel --ylabel ylabel}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        if {$flag eq "--logx"} {
            dict set options logx 1
        } elseif {$flag eq "--logy"} {
            dict set options logy 1
        } elseif {[dict exists $flags $flag]} {
            if {[llength $arguments] == 0} {
                error "plot: $flag needs a value"
            }
            set arguments [lassign $arguments value]
            if {$flag eq "--y"} {
                set value [split $value ,]
            }
            dict set options [dict get $flags $flag] $value
        } else {
            error "plot: unknown option '$flag'"
        }
    }
    foreach key {csv x y title source run out} {
        if {![dict exists $options $key]} {
            error "plot: --$key is missing"
        }
    }
    return $options
}

proc plot::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        plot {
            draw [options $arguments]
        }
        gather {
            if {[lindex $arguments 0] ne "--out" || [lindex $arguments 2] ne "--series"} {
                error "plot: gather --out FILE --series NAME NAME=FILE ..."
            }
            set sources {}
            foreach pair [lrange $arguments 4 end] {
                if {![regexp {^([^=]+)=(.+)$} $pair -> name path]} {
                    error "plot: '$pair' is not NAME=FILE"
                }
                lappend sources $name $path
            }
            gather [lindex $arguments 1] [lindex $arguments 3] $sources
        }
        default {
            error "usage: plot.tcl plot --csv FILE --x COLUMN --y COLUMN\[,COLUMN\] \[--series COLUMN\]\
                --title TEXT --source TEXT --run TEXT --out PNG \[--xlabel TEXT\] \[--ylabel TEXT\] \[--logx\] \[--logy\]\n\
                \      plot.tcl gather --out FILE --series NAME NAME=FILE ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plot::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
