# Device rows and wiring on Magic

namespace eval layout {
    variable grid 0.005
    variable devices {}
    variable tracks {}

    # Wiring sizes (um), all under the wide-metal width of 0.39 um
    variable track_width 0.3
    variable track_pitch 1.0
    variable stripe_width 0.2
    variable device_gap 0.6
    variable spine_pitch 2.0

    # Nets kept clear of their neighbours, and the pitch around them
    variable quiet {}
    variable quiet_pitch 2.5
    variable quiet_spine_pitch 3.0
    variable quiet_cover 20
}

proc layout::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc layout::paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# The kit's via procedures read the box in internal units
proc layout::via {level x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    units internal
    sg13g2::via${level}_draw
    units microns
}

# Read the rectangles of a saved Magic cell, in um, by layer
proc layout::read_mag {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 1.0
    set layer ""
    set shapes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            # Magic's lambda is 0.01 um in this technology
            set scale [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $shapes
}

proc layout::extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Generate one multi-finger MOS cell from the kit and learn its contacts
proc layout::device {kind w l nf {cover 100}} {
    variable devices
    set key [list $kind $w $l $nf $cover]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    puts "layout: generating $kind w=$w l=$l nf=$nf"

    # Leave out the generator's Via1 along the source and drain columns, because a
    # Metal2 pad the length of a column only adds capacitance. wire_row puts one Via1
    # at the foot of each column instead, where the drop to the tracks starts.
    box values 0 0 0 0
    magic::gencell sg13g2::$kind generated w $w l $l nf $nf m 1 guard 0 \
        topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0 diffcov $cover
    set cell [instance list celldef generated]
    select cell generated
    delete
    writeall force $cell
    set shapes [read_mag $cell.mag]

    # Sort the source and drain contact columns from left to right
    set contact_layer [expr {[string match *pmos $kind] ? "pdiffc" : "ndiffc"}]
    set columns [lsort -real -index 0 [dict get $shapes $contact_layer]]

    # Find the gate strap on Metal1 above the channel, and the first gate contact
    set top_of_contacts [lindex [extent $columns] 3]
    set strap {}
    foreach rect [dict get $shapes metal1] {
        if {[lindex $rect 1] > $top_of_contacts} {
            lappend strap $rect
        }
    }
    lassign [lindex [lsort -real -index 0 [dict get $shapes polycont]] 0] px1 py1 px2 py2
    set all {}
    dict for {layer rects} $shapes {
        if {$layer ni {checkpaint labels properties}} {
            lappend all {*}$rects
        }
    }
    set result [dict create cell $cell kind $kind columns $columns \
        strap [extent $strap] \
        gate_x [expr {($px1 + $px2) / 2.0}] bbox [extent $all]]
    dict set devices $key $result
    return $result
}

# Pitch from one track or spine to the next
proc layout::pitch {net other normal wide} {
    variable quiet
    if {$net in $quiet || $other in $quiet} {
        return $wide
    }
    return $normal
}

# Put the quiet nets first, so they take the places next to the devices
proc layout::quiet_first {nets} {
    variable quiet
    set first {}
    set rest {}
    foreach net $nets {
        if {$net in $quiet} {
            lappend first $net
        } else {
            lappend rest $net
        }
    }
    return [concat $first $rest]
}

# A device with a quiet drain sends its source up, so the two never run side by side
proc layout::rises {drain source} {
    variable quiet
    return [expr {$drain in $quiet && $source ni $quiet}]
}

# Drain and source nets of a row that drop to tracks below it, nearest the devices first
proc layout::below_nets {items} {
    set nets {}
    foreach item $items {
        lassign $item kind w l nf drain gate source
        set down [list $drain]
        if {![rises $drain $source]} {
            lappend down $source
        }
        foreach net $down {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return [quiet_first $nets]
}

# Distance from the first track of a list to the last
proc layout::track_span {nets} {
    variable track_pitch
    variable quiet_pitch
    set span 0.0
    foreach net [lrange $nets 0 end-1] other [lrange $nets 1 end] {
        set span [expr {$span + [pitch $net $other $track_pitch $quiet_pitch]}]
    }
    return $span
}

# The generated cell of a row item; a quiet drain gets short contact columns
proc layout::item_device {item} {
    variable quiet
    variable quiet_cover
    lassign $item kind w l nf drain
    set cover [expr {$drain in $quiet ? $quiet_cover : 100}]
    return [device $kind $w $l $nf $cover]
}

proc layout::row_width {items} {
    variable device_gap
    set width [expr {-$device_gap}]
    foreach item $items {
        lassign [dict get [item_device $item] bbox] bx1 by1 bx2 by2
        set width [expr {$width + $bx2 - $bx1 + $device_gap}]
    }
    return $width
}

# Place a row of devices; each item is {kind w l nf drain gate source}
# Contacts alternate drain, source, drain from the left of each device.
proc layout::row {name items x y} {
    variable device_gap
    set placed {}
    set cursor $x
    set low 1e9; set high -1e9
    foreach item $items {
        lassign $item kind w l nf drain gate source
        set device [item_device $item]
        lassign [dict get $device bbox] bx1 by1 bx2 by2
        set origin_x [expr {$cursor - $bx1}]
        box values [snap $origin_x]um [snap $y]um [snap $origin_x]um [snap $y]um
        getcell [dict get $device cell] child 0 0 parent [snap $origin_x]um [snap $y]um
        lappend placed [list $device $origin_x $drain $gate $source]
        set cursor [expr {$cursor + $bx2 - $bx1 + $device_gap}]
        set low [expr {min($low, $y + $by1)}]
        set high [expr {max($high, $y + $by2)}]
    }
    return [dict create name $name placed $placed y $y low $low high $high \
        right [expr {$cursor - $device_gap}] left $x]
}

# Give every net of a row its own Metal3 track, drains and sources below, gates above
proc layout::wire_row {row} {
    variable track_width
    variable track_pitch
    variable quiet_pitch
    variable stripe_width
    variable tracks
    set y [dict get $row y]
    set items {}
    set gates {}
    set sources {}
    foreach entry [dict get $row placed] {
        lassign $entry device origin_x drain gate source
        lappend items [list {} {} {} {} $drain $gate $source]
        if {$gate ni $gates} { lappend gates $gate }
        if {[rises $drain $source] && $source ni $sources} { lappend sources $source }
    }
    set below [below_nets $items]

    # Place the tracks; those above hold the gates first, then the rising sources
    set track_y [dict create]
    set level [expr {[dict get $row low] - 0.5 - $track_width}]
    set previous {}
    foreach net $below {
        if {$previous ne {}} {
            set level [expr {$level - [pitch $previous $net $track_pitch $quiet_pitch]}]
        }
        dict set track_y [list down $net] $level
        set previous $net
    }
    set bottom $level
    set above {}
    foreach net [quiet_first $gates] {
        lappend above [list gate $net]
    }
    foreach net $sources {
        lappend above [list up $net]
    }
    set level [expr {[dict get $row high] + 0.5}]
    set previous {}
    foreach key $above {
        set net [lindex $key 1]
        if {$previous ne {}} {
            set level [expr {$level + [pitch $previous $net $track_pitch $quiet_pitch]}]
        }
        dict set track_y $key $level
        set previous $net
    }
    set top [expr {$level + $track_width}]

    # Join every contact column to its net's track, from a Via1 at its foot down to
    # the tracks below or from one at its head up to those above
    set reach [dict create]
    foreach entry [dict get $row placed] {
        lassign $entry device origin_x drain gate source

        # Give a quiet drain the inner columns, which have less diffusion and metal
        # than the outer ones
        set outer $drain
        set inner $source
        set columns [dict get $device columns]
        if {[rises $drain $source] && [llength $columns] % 2 == 1} {
            set outer $source
            set inner $drain
        }
        set index 0
        foreach column $columns {
            lassign $column cx1 cy1 cx2 cy2
            set net [expr {$index % 2 == 0 ? $outer : $inner}]
            set middle [expr {$origin_x + ($cx1 + $cx2) / 2.0}]
            set sx1 [expr {$middle - $stripe_width / 2.0}]
            set sx2 [expr {$middle + $stripe_width / 2.0}]
            if {$net eq $source && [rises $drain $source]} {
                set key [list up $net]
                set ty [dict get $track_y $key]
                set head [expr {$y + $cy2}]
                via 1 $sx1 [expr {$head - 0.2}] $sx2 $head
                paint_box m2 $sx1 [expr {$head - 0.2}] $sx2 [expr {$ty + 0.25}]
            } else {
                set key [list down $net]
                set ty [dict get $track_y $key]
                set foot [expr {$y + $cy1}]
                via 1 $sx1 $foot $sx2 [expr {$foot + 0.2}]
                paint_box m2 $sx1 [expr {$ty + 0.05}] $sx2 [expr {$foot + 0.2}]
            }
            via 2 $sx1 [expr {$ty + 0.05}] $sx2 [expr {$ty + 0.25}]
            dict lappend reach $key $sx1 $sx2
            incr index
        }

    # Lift the gate strap to its track over the first gate
        lassign [dict get $device strap] gx1 gy1 gx2 gy2
        set middle [expr {$origin_x + [dict get $device gate_x]}]

        # A rising source column beside the first gate comes within M2.b of the gate's
        # stripe at short L, so such a gate is lifted over the first drain column instead
        if {[rises $drain $source]} {
            set drain_column [lindex $columns [expr {$outer eq $drain ? 0 : 1}]]
            set middle [expr {$origin_x + ([lindex $drain_column 0] + [lindex $drain_column 2]) / 2.0}]
        }
        set sx1 [expr {$middle - $stripe_width / 2.0}]
        set sx2 [expr {$middle + $stripe_width / 2.0}]
        set gy [expr {$y + ($gy1 + $gy2) / 2.0}]
        via 1 $sx1 [expr {$gy - 0.1}] $sx2 [expr {$gy + 0.1}]
        set ty [dict get $track_y [list gate $gate]]
        paint_box m2 $sx1 [expr {$gy - 0.1}] $sx2 [expr {$ty + 0.25}]
        via 2 $sx1 [expr {$ty + 0.05}] $sx2 [expr {$ty + 0.25}]
        dict lappend reach [list gate $gate] $sx1 $sx2
    }

    # Record the tracks; their length is set once the spines are known
    dict for {key ty} $track_y {
        lappend tracks [list [lindex $key 1] $ty {*}[minmax [dict get $reach $key]]]
    }
    return [list $bottom $top]
}

proc layout::minmax {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# Paint the tracks, and join the tracks of each net by a Metal4 spine at its own
# column, ports first in the order given. Spines stand right of right_x, except that
# with split "quiet_left" the quiet nets stand left of left_x and with "quiet_right"
# the other nets do. A spine runs from its lowest to its highest track, and on to the
# heights in reach where the level above meets it; a port gets a spine even with a
# single track.
proc layout::wire_nets {left_x right_x ports reach {split none}} {
    variable quiet
    variable tracks
    variable track_width
    variable spine_pitch
    variable quiet_spine_pitch
    set count [dict create]
    set span [dict create]
    foreach track $tracks {
        lassign $track net ty
        dict incr count $net
        dict lappend span $net $ty [expr {$ty + $track_width}]
    }
    foreach net $ports {
        if {![dict exists $count $net]} {
            error "port $net has no track"
        }
    }
    set spine_column [dict create]
    set left_side {}
    set internal [lsort [dict keys $count]]
    set right [expr {$right_x - $spine_pitch}]
    set left [expr {$left_x - $track_width + $spine_pitch}]
    set previous [dict create right {} left {}]
    foreach net [concat $ports $internal] {
        if {[dict exists $spine_column $net]} {
            continue
        }
        if {[dict get $count $net] < 2 && $net ni $ports} {
            continue
        }
        set side right
        if {($split eq "quiet_left" && $net in $quiet)
                || ($split eq "quiet_right" && $net ni $quiet)} {
            set side left
        }
        set before [dict get $previous $side]
        set step [pitch $before $net $spine_pitch $quiet_spine_pitch]
        if {$before eq {}} {
            set step $spine_pitch
        }
        if {$side eq "right"} {
            set right [expr {$right + $step}]
            dict set spine_column $net $right
        } else {
            set left [expr {$left - $step}]
            dict set spine_column $net $left
            lappend left_side $net
        }
        dict set previous $side $net
    }
    foreach track $tracks {
        lassign $track net ty tx1 tx2
        if {[dict exists $spine_column $net]} {
            set sx [dict get $spine_column $net]
            if {$net in $left_side} {
                set tx1 $sx
            } else {
                set tx2 [expr {$sx + $track_width}]
            }
            via 3 $sx [expr {$ty + 0.05}] [expr {$sx + 0.3}] [expr {$ty + 0.25}]
        }

        # Keep a lone track above the minimum Metal3 area
        set tx2 [expr {max($tx2, $tx1 + 0.8)}]
        paint_box m3 [expr {$tx1 - 0.05}] $ty [expr {$tx2 + 0.05}] [expr {$ty + $track_width}]
    }
    dict for {net column} $spine_column {
        set heights [dict get $span $net]
        if {[dict exists $reach $net]} {
            foreach y [dict get $reach $net] {
                lappend heights $y [expr {$y + $track_width}]
            }
        }
        lassign [minmax $heights] low high

        # Keep a short spine above the minimum Metal4 area
        set high [expr {max($high, $low + 0.6)}]
        paint_box m4 $column $low [expr {$column + 0.3}] $high
        if {$net in $ports} {
            pin $net m4 $column [expr {$high - 0.3}] [expr {$column + 0.3}] $high
        }
    }
    set left [expr {min($left, $left_x) - $spine_pitch + $track_width}]
    set right [expr {max($right + $spine_pitch, $right_x)}]
    set spans [dict create]
    dict for {net heights} $span {
        dict set spans $net [minmax $heights]
    }
    return [dict create columns $spine_column right $right left $left spans $spans]
}

proc layout::reset {} {
    variable tracks {}
}

# Label a port on metal in the edit cell
proc layout::pin {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

# Draw a substrate or well tap strip with Metal3 over it, as one more track of its net
proc layout::tap {kind net x1 y1 x2 y2} {
    variable tracks
    variable track_width
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    if {$kind eq "ptap"} {
        sg13g2::subconn_draw
    } else {
        paint nsc
        pushbox
        box grow c 0.07um
        paint nsd
        popbox
        box grow e 0.05um
        box grow w 0.05um
        paint m1
    }

    # Stack Via1 and Via2 every 2 um along the strip
    set middle [expr {($y1 + $y2) / 2.0}]
    paint_box m2 $x1 [expr {$middle - 0.15}] $x2 [expr {$middle + 0.15}]
    for {set x [expr {$x1 + 0.2}]} {$x + 0.4 <= $x2} {set x [expr {$x + 2.0}]} {
        via 1 $x [expr {$middle - 0.1}] [expr {$x + 0.2}] [expr {$middle + 0.1}]
        via 2 $x [expr {$middle - 0.1}] [expr {$x + 0.2}] [expr {$middle + 0.1}]
    }
    set ty [expr {$middle - $track_width / 2.0}]
    lappend tracks [list $net $ty $x1 $x2]
}

# Stack rows upwards from y; each row is {name well items ?align?}, well being "ptap"
# for NMOS rows on the substrate or "nwell" for PMOS rows. A tap strip runs under every
# row, below its Metal3 tracks, so no device is more than one row from a tie.
proc layout::stack {rows x y} {
    variable track_pitch

    # Align every row to the right, next to the spines, to keep the tracks short,
    # unless the row asks for the left
    set width 0.0
    foreach spec $rows {
        set width [expr {max($width, [row_width [lindex $spec 2]])}]
    }

    set cursor $y
    foreach spec $rows {
        lassign $spec name well items align
        set low 0.0
        foreach item $items {
            set low [expr {min($low, [lindex [dict get [item_device $item] bbox] 1])}]
        }

        # Place the row above its tap strip and tracks
        set depth [expr {[track_span [below_nets $items]] + $track_pitch}]
        set row_x [expr {$align eq "left" ? $x : $x + $width - [row_width $items]}]
        set row_y [expr {$cursor + 1.3 + $depth + 0.5 - $low}]
        set row [row $name $items $row_x $row_y]
        lassign [wire_row $row] bottom top
        set row_right [dict get $row right]
        if {$well eq "nwell"} {
            paint_box nwell [expr {$row_x - 0.6}] [expr {$cursor - 0.6}] \
                [expr {$row_right + 0.6}] [expr {[dict get $row high] + 0.3}]
            tap ntap vdd $row_x $cursor $row_right [expr {$cursor + 0.3}]
        } else {
            tap ptap vss $row_x $cursor $row_right [expr {$cursor + 0.3}]
        }
        set cursor [expr {$top + 1.5}]
    }
    return [list $x $y [expr {$x + $width}] $cursor]
}
