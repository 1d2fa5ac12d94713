# Gyrator core layout

# Device sizes as in ip/gmcell.sp (units=4 strong=1 lin=0.35u) and ip/gyrator.sp:
# kind, total width (um), length (um), fingers
set size {
    gm_in   {sg13_lv_nmos 8.4 0.35 4}
    gm_tail {sg13_lv_nmos 288 2 48}
    gm_cas  {sg13_lv_nmos 25.6 0.4 4}
    gm_load {sg13_lv_pmos 108 2 18}
    gm_tune {sg13_lv_pmos 36 2 6}
    gm_pbd  {sg13_lv_pmos 24 2 4}
    gm_pbr  {sg13_lv_nmos 0.7 0.35 1}
    gm_pbs  {sg13_lv_nmos 24 2 4}
    g6_in   {sg13_lv_nmos 9.6 0.4 4}
    g6_tail {sg13_lv_nmos 192 2 32}
    g6_cas  {sg13_lv_nmos 24 0.4 4}
    g6_load {sg13_lv_pmos 48 1 6}
    g6_tune {sg13_lv_pmos 16 1 2}
    g6_pbd  {sg13_lv_pmos 8 1 1}
    g6_pbr  {sg13_lv_nmos 0.6 0.4 1}
    g6_pbs  {sg13_lv_nmos 24 2 4}
}

# C3, one side: a square of the kit's MIM cells (Magic's generator stops at 30 um),
# two by two of 28.85 um for the 57.7 um square
set c3_unit 28.85
set c3_array 2

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout devices.tcl]
# Start from an empty folder, because load would read cells saved by an earlier run
set output [file join $root build layout]
file delete -force $output
file mkdir $output
cd $output
units microns

# One instance of a device split into parts: {kind w l nf drain gate source}
proc part {name parts drain gate source} {
    lassign [dict get $::size $name] kind width length fingers
    if {$fingers % $parts != 0} {
        error "$name: $fingers fingers do not split into $parts parts"
    }
    set finger [format %.3f [expr {double($width) / $fingers}]]
    return [list $kind $finger $length [expr {$fingers / $parts}] $drain $gate $source]
}

# A one-finger dummy of a device, shorted to the rail under it
proc dummy {name} {
    lassign [dict get $::size $name] kind width length fingers
    set rail [expr {$kind eq "sg13_lv_pmos" ? "vdd" : "vss"}]
    set finger [format %.3f [expr {double($width) / $fingers}]]
    return [list $kind $finger $length 1 $rail $rail $rail]
}

# Node 4 sets the resonance with its capacitance, so its tracks, spines and buses keep
# a wide pitch to every neighbour, and its tracks take the places next to the devices
set layout::quiet {n4p n4n inp inn}

# Connections of the top-level nets to the cells' ports, one Metal5 bus each. The
# others stack from the bottom up below the input pairs of g7 and g8, and node 4's
# buses run at the height of the pairs' input tracks.
set nets {
    vss   {g7 vss g6 vss g8 vss}
    vbn   {g7 vbn g6 vbn g8 vbn}
    vcn   {g7 vcn g6 vcn g8 vcn}
    in3p  {g6 in3p}
    in3n  {g6 in3n}
    n3p   {g7 outp g6 n3p}
    cm3g  {g7 cmg}
    cm4g  {g6 cm4g}
    cm2g  {g8 cmg}
    n3n   {g7 outn g6 n3n}
    o2p   {g8 outp}
    o2n   {g8 outn}
    vdd   {g7 vdd g6 vdd g8 vdd}
    n4p   {g6 n4p g7 inp g8 inp}
    n4n   {g6 n4n g7 inn g8 inn}
}
set bus_base -4.0
set bus_pitch 2.0
set quiet_bus_pitch 4.0

# Record the height where each cell's port spines must meet a bus
set reach [dict create gmcell {} g6 {}]
set bus_y [dict create]
proc add_bus {net y} {
    dict set ::bus_y $net $y
    foreach {instance port} [dict get $::nets $net] {
        set cell [expr {$instance eq "g6" ? "g6" : "gmcell"}]
        set heights {}
        if {[dict exists $::reach $cell $port]} {
            set heights [dict get $::reach $cell $port]
        }
        dict set ::reach $cell $port [linsert $heights end $y]
    }
}

# Stack the buses of all but node 4
set y $bus_base
dict for {net taps} $nets {
    if {$net ni $layout::quiet} {
        add_bus $net $y
        set top_bus $y
        set y [expr {$y + $bus_pitch}]
    }
}

# Draw a cell of rows with its spines beside them, and return its extent, spines and
# the height span of each net's tracks
proc draw_cell {name rows ports split} {
    puts "layout: drawing $name"
    load $name -silent
    layout::reset
    lassign [layout::stack $rows 0 0] x1 y1 x2 y2
    set wiring [layout::wire_nets [expr {$x1 - 1.5}] [expr {$x2 + 1.5}] $ports \
        [dict get $::reach $name] $split]
    set extent [list [dict get $wiring left] [expr {$y1 - 1.0}] [dict get $wiring right] $y2]
    return [dict create extent $extent spines [dict get $wiring columns] \
        tracks [dict get $wiring spans]]
}

# gm cell for g7 and g8
# Input pair and cascodes common-centroid (ABBA), loads crossed over two rows. The
# input pair stands at the left, next to its spines.
set gm_pair_a [part gm_in 2 dp inp tail]
set gm_pair_b [part gm_in 2 dn inn tail]
set gm_cas_a [part gm_cas 2 outn vcn dp]
set gm_cas_b [part gm_cas 2 outp vcn dn]
set gm_load_a [part gm_load 2 outn pb vdd]
set gm_load_b [part gm_load 2 outp pb vdd]
set gm_tail [part gm_tail 6 tail vbn vss]
set gmcell [draw_cell gmcell [list \
    [list tail_a ptap [list $gm_tail $gm_tail]] \
    [list tail_b ptap [list $gm_tail $gm_tail]] \
    [list tail_c ptap [list $gm_tail $gm_tail [part gm_pbs 1 pbt vbn vss]]] \
    [list pair ptap [list [part gm_pbr 1 pb inp pbt] [part gm_pbr 1 pb inn pbt] \
        [dummy gm_in] $gm_pair_a $gm_pair_b $gm_pair_b $gm_pair_a [dummy gm_in]] left] \
    [list cascode ptap [list $gm_cas_a $gm_cas_b $gm_cas_b $gm_cas_a]] \
    [list load_a nwell [list $gm_load_a $gm_load_b]] \
    [list load_b nwell [list $gm_load_b $gm_load_a]] \
    [list tune nwell [list [part gm_tune 1 outn cmg vdd] [part gm_tune 1 outp cmg vdd] \
        [part gm_pbd 1 pb pb vdd]]] \
] {inp inn vss vdd outp outn vbn vcn cmg} quiet_left]

# Lay node 4's buses on the gm cell's input tracks, or above them where a bus would
# come too close to its neighbour, and extend the input spines to meet them
load gmcell -silent
set y [expr {$top_bus + $quiet_bus_pitch}]
foreach {net port} {n4p inp n4n inn} {
    lassign [dict get $gmcell tracks $port] low high
    set y [expr {max($y, $low)}]
    add_bus $net $y
    set spine_x [dict get $gmcell spines $port]
    layout::paint_box m4 $spine_x $low [expr {$spine_x + 0.3}] [expr {max($y + 0.3, $low + 0.6)}]
    set y [expr {$y + $quiet_bus_pitch}]
}

# g6
# Both input pairs common-centroid with dummies; their drains sum under one cascode pair.
set g6_a1 [part g6_in 2 g6dp in3p g6ta]
set g6_a2 [part g6_in 2 g6dn in3n g6ta]
set g6_b1 [part g6_in 2 g6dp n3n g6tb]
set g6_b2 [part g6_in 2 g6dn n3p g6tb]
set g6_cas_a [part g6_cas 2 n4n vcn g6dp]
set g6_cas_b [part g6_cas 2 n4p vcn g6dn]
set g6_load_a [part g6_load 2 n4n g6pb vdd]
set g6_load_b [part g6_load 2 n4p g6pb vdd]
set g6_ta [part g6_tail 2 g6ta vbn vss]
set g6_tb [part g6_tail 2 g6tb vbn vss]
set g6 [draw_cell g6 [list \
    [list tail_a ptap [list $g6_ta]] \
    [list tail_b ptap [list $g6_tb]] \
    [list tail_c ptap [list $g6_tb]] \
    [list tail_d ptap [list $g6_ta [part g6_pbs 1 g6pt vbn vss]]] \
    [list pair ptap [list [dummy g6_in] $g6_a1 $g6_a2 $g6_a2 $g6_a1 [dummy g6_in] \
        [dummy g6_in] $g6_b1 $g6_b2 $g6_b2 $g6_b1 [dummy g6_in] \
        [part g6_pbr 1 g6pb in3p g6pt] [part g6_pbr 1 g6pb in3n g6pt] \
        [part g6_pbr 1 g6pb n3n g6pt] [part g6_pbr 1 g6pb n3p g6pt]]] \
    [list cascode ptap [list $g6_cas_a $g6_cas_b $g6_cas_b $g6_cas_a]] \
    [list load_a nwell [list $g6_load_a $g6_load_b]] \
    [list load_b nwell [list $g6_load_b $g6_load_a]] \
    [list tune nwell [list [part g6_pbd 1 g6pb g6pb vdd] [part g6_tune 1 n4n cm4g vdd] \
        [part g6_tune 1 n4p cm4g vdd]]] \
] {n4p n4n vss vdd in3p in3n n3p n3n vbn vcn cm4g} quiet_right]

# Top cell
load gyrator -silent
set gap 1.0

# Place g6, then g7 and g8 next to each other in one orientation, so the matched pair
# shares its surroundings. g6 has node 4's spines on its right and the gm cell its
# input spines on its left, so node 4's buses end at g8's left edge.
set placed {}
set x 0.0
foreach {instance cell} {g6 g6 g7 gmcell g8 gmcell} {
    set info [set $cell]
    lassign [dict get $info extent] cx1 cy1 cx2 cy2
    set origin_x [expr {$x - $cx1}]
    box values [layout::snap $origin_x]um 0um [layout::snap $origin_x]um 0um
    getcell $cell child 0 0 parent [layout::snap $origin_x]um 0um
    dict set placed $instance [dict create x $origin_x info $info]
    set x [expr {$x + $cx2 - $cx1 + $gap}]
}
set width [expr {$x - $gap}]

# Run the buses across the cells, with Via4 onto each spine they meet
set high 1e9
dict for {instance entry} $placed {
    set high [expr {min($high, [lindex [dict get $entry info extent] 3])}]
}
dict for {net taps} $nets {
    set y [dict get $bus_y $net]
    if {$y + 0.3 > $high} {
        error "bus $net at $y um lies above the lowest cell top, $high um"
    }
    set xs {}
    foreach {instance spine} $taps {
        set entry [dict get $placed $instance]
        set sx [expr {[dict get $entry x] + [dict get [dict get $entry info] spines $spine]}]
        layout::via 4 $sx [expr {$y + 0.05}] [expr {$sx + 0.3}] [expr {$y + 0.25}]
        lappend xs $sx
    }
    lassign [layout::minmax $xs] bx1 bx2
    dict set bus_y $net [list $y [expr {$bx1 - 1.0}] [expr {$bx2 + 1.3}]]
}

# C3
# Each side is a square array of the kit's MIM cells under g6 and g7, the two arrays
# side by side in one orientation. The generator joins the cells of a column; every
# column's top plate rises in TopMetal1 to its node's bus, and its bottom plate in
# Metal5 to the vss bus.
set cap_top -6.0
set cap_x 0.0
foreach net {n3p n3n} {
    box values [layout::snap $cap_x]um 0um [layout::snap $cap_x]um 0um
    magic::gencell sg13g2::cap_cmim c3_$net w $c3_unit l $c3_unit nx $c3_array ny $c3_array
    set cell [instance list celldef c3_$net]
    select cell c3_$net
    delete
    writeall force $cell
    set shapes [layout::read_mag $cell.mag]
    lassign [layout::extent [dict get $shapes metal5]] mx1 my1 mx2 my2
    set origin_x [expr {$cap_x - $mx1}]
    set origin_y [expr {$cap_top - $my2}]
    box values [layout::snap $origin_x]um [layout::snap $origin_y]um [layout::snap $origin_x]um [layout::snap $origin_y]um
    getcell $cell child 0 0 parent [layout::snap $origin_x]um [layout::snap $origin_y]um
    lassign [dict get $bus_y $net] by bx1 bx2
    lassign [dict get $bus_y vss] vy vx1 vx2

    # Lift each column's top tab to the bus. The strap keeps the tab's width of
    # 1.64 um, since any step beside the plate is a TM1.b notch.
    set tab_top [lindex [layout::extent [dict get $shapes metal6]] 3]
    foreach rect [dict get $shapes metal6] {
        lassign $rect tx1 ty1 tx2 ty2
        if {$ty2 < $tab_top} {
            continue
        }
        set strap_x [expr {$origin_x + ($tx1 + $tx2) / 2.0}]
        layout::paint_box m6 [expr {$strap_x - 0.82}] [expr {$origin_y + $ty2 - 0.2}] \
            [expr {$strap_x + 0.82}] [expr {$by + 1.2}]
        layout::paint_box m5 [expr {$strap_x - 0.5}] [expr {$by - 0.35}] [expr {$strap_x + 0.5}] [expr {$by + 0.65}]
        box values [layout::snap [expr {$strap_x - 0.4}]]um [layout::snap [expr {$by - 0.25}]]um \
            [layout::snap [expr {$strap_x + 0.4}]]um [layout::snap [expr {$by + 0.55}]]um
        units internal
        sg13g2::via5_draw
        units microns
        set bx1 [expr {min($bx1, $strap_x - 1.0)}]
        set bx2 [expr {max($bx2, $strap_x + 1.0)}]
    }
    dict set bus_y $net [list $by $bx1 $bx2]

    # Tie each column's upper bottom plate to the vss bus along its left edge
    set edges {}
    foreach rect [dict get $shapes metal5] {
        lassign $rect px1 py1 px2 py2
        if {$px2 - $px1 > 0.5 * $c3_unit && $py2 > $my2 - 1.0 && $px1 ni $edges} {
            lappend edges $px1
        }
    }
    foreach edge $edges {
        set plate_x [expr {$origin_x + $edge}]
        layout::paint_box m5 $plate_x [expr {$cap_top - 5.0}] [expr {$plate_x + 0.5}] [expr {$vy + 0.3}]
        set vx1 [expr {min($vx1, $plate_x)}]
        set vx2 [expr {max($vx2, $plate_x + 0.5)}]
    }
    dict set bus_y vss [list $vy $vx1 $vx2]

    set cap_x [expr {$cap_x + $mx2 - $mx1 + 3.0}]
}

# Paint the buses and label every port on them
dict for {net entry} $bus_y {
    lassign $entry by bx1 bx2
    layout::paint_box m5 $bx1 $by $bx2 [expr {$by + 0.3}]
    layout::pin $net m5 $bx1 $by [expr {$bx1 + 0.5}] [expr {$by + 0.3}]
}

# Check in Magic and write the layout
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "layout: Magic DRC finds $errors errors"
foreach {why boxes} [drc listall why] {
    puts "layout:   $why ([llength $boxes]) at [lindex $boxes 0]"
}
gds write gyrator.gds
puts "layout: wrote [file join $output gyrator.gds]"
quit -noprompt
