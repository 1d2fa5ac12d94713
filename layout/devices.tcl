# Devices, vias and taps on Magic

namespace eval layout {
    variable grid 0.005
    variable devices {}

    # Space between devices in a row (um)
    variable device_gap 0.6
}

proc layout::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc layout::paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Draw one wire from a point to a point, its lower or left edge on the points
proc layout::wire {layer x1 y1 x2 y2 {width 0.3}} {
    if {$y1 == $y2} {
        paint_box $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] [expr {$y1 + $width}]
    } elseif {$x1 == $x2} {
        paint_box $layer $x1 [expr {min($y1, $y2)}] [expr {$x1 + $width}] [expr {max($y1, $y2)}]
    } else {
        error "wire from $x1 $y1 to $x2 $y2 is neither horizontal nor vertical"
    }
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
    # Metal2 pad the length of a column only adds capacitance. The wiring puts one
    # Via1 at the end of each column instead.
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

# Place generated devices from x rightwards, their origins on the line y, and return
# each one's cell data with its origin
proc layout::place {devices x y} {
    variable device_gap
    set placed {}
    set cursor $x
    foreach device $devices {
        lassign [dict get $device bbox] bx1 by1 bx2 by2
        set origin_x [expr {$cursor - $bx1}]
        box values [snap $origin_x]um [snap $y]um [snap $origin_x]um [snap $y]um
        getcell [dict get $device cell] child 0 0 parent [snap $origin_x]um [snap $y]um
        lappend placed [list $device $origin_x]
        set cursor [expr {$cursor + $bx2 - $bx1 + $device_gap}]
    }
    return $placed
}

# Join a contact column or the gate strap to a Metal3 track at y, through a Metal2
# stripe 0.2 um wide centred on x: from the column's foot down, from its head up, or
# from the strap up
proc layout::drop {x foot y} {
    via 1 [expr {$x - 0.1}] $foot [expr {$x + 0.1}] [expr {$foot + 0.2}]
    paint_box m2 [expr {$x - 0.1}] [expr {$y + 0.05}] [expr {$x + 0.1}] [expr {$foot + 0.2}]
    via 2 [expr {$x - 0.1}] [expr {$y + 0.05}] [expr {$x + 0.1}] [expr {$y + 0.25}]
}

proc layout::lift {x head y} {
    via 1 [expr {$x - 0.1}] [expr {$head - 0.2}] [expr {$x + 0.1}] $head
    paint_box m2 [expr {$x - 0.1}] [expr {$head - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.25}]
    via 2 [expr {$x - 0.1}] [expr {$y + 0.05}] [expr {$x + 0.1}] [expr {$y + 0.25}]
}

proc layout::lift_gate {x strap_y y} {
    via 1 [expr {$x - 0.1}] [expr {$strap_y - 0.1}] [expr {$x + 0.1}] [expr {$strap_y + 0.1}]
    paint_box m2 [expr {$x - 0.1}] [expr {$strap_y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.25}]
    via 2 [expr {$x - 0.1}] [expr {$y + 0.05}] [expr {$x + 0.1}] [expr {$y + 0.25}]
}

# Label a port on metal in the edit cell
proc layout::pin {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

# Draw a substrate or well tap strip, with Via1 and Via2 every 2 um up to a Metal2
# strip along its middle
proc layout::tap {kind x1 y1 x2 y2} {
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
    set middle [expr {($y1 + $y2) / 2.0}]
    paint_box m2 $x1 [expr {$middle - 0.15}] $x2 [expr {$middle + 0.15}]
    for {set x [expr {$x1 + 0.2}]} {$x + 0.4 <= $x2} {set x [expr {$x + 2.0}]} {
        via 1 $x [expr {$middle - 0.1}] [expr {$x + 0.2}] [expr {$middle + 0.1}]
        via 2 $x [expr {$middle - 0.1}] [expr {$x + 0.2}] [expr {$middle + 0.1}]
    }
}
