# Gyrator core layout

# Device sizes as in ip/gmcell.sp (units=6 lin=0.35u) and ip/gyrator.sp:
# kind, total width (um), length (um), fingers
set size {
    gm_in   {sg13_lv_nmos 12.6 0.35 6}
    gm_tail {sg13_lv_nmos 288 2 48}
    gm_cas  {sg13_lv_nmos 38.4 0.4 6}
    gm_load {sg13_lv_pmos 108 2 18}
    gm_tune {sg13_lv_pmos 36 2 6}
    gm_pbd  {sg13_lv_pmos 24 2 4}
    gm_pbr  {sg13_lv_nmos 1.05 0.35 1}
    gm_pbs  {sg13_lv_nmos 24 2 4}
    g6_in   {sg13_lv_nmos 9.6 0.4 4}
    g6_tail {sg13_lv_nmos 192 2 32}
    g6_cas  {sg13_lv_nmos 48 0.4 8}
    g6_load {sg13_lv_pmos 24 1 3}
    g6_tune {sg13_lv_pmos 16 1 2}
    g6_pbd  {sg13_lv_pmos 8 1 1}
    g6_pbr  {sg13_lv_nmos 1.2 0.4 1}
    g6_pbs  {sg13_lv_nmos 24 2 4}
}

# Metal5 buses of the top cell: height (um) and the cell spines each one joins.
# Node 4's buses lie on the gm cell's input tracks, 4 um or more above the others.
set buses {
    vss   -4.0 {g7 vss g6 vss g8 vss}
    vbn   -2.0 {g7 vbn g6 vbn g8 vbn}
    vcn    0.0 {g7 vcn g6 vcn g8 vcn}
    in3p   2.0 {g6 in3p}
    in3n   4.0 {g6 in3n}
    n3p    6.0 {g7 outp g6 n3p}
    cm3g   8.0 {g7 cmg}
    cm4g  10.0 {g6 cm4g}
    cm2g  12.0 {g8 cmg}
    n3n   14.0 {g7 outn g6 n3n}
    o2p   16.0 {g8 outp}
    o2n   18.0 {g8 outn}
    vdd   20.0 {g7 vdd g6 vdd g8 vdd}
    n4p   49.9 {g6 n4p g7 inp g8 inp}
    n4n   53.9 {g6 n4n g7 inn g8 inn}
}

# Origins of the cells in the top cell (um)
set origins {g6 31.5 g7 94.3 g8 177.0}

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

# One instance of a device split into parts: {kind w l nf outer gate inner cover}, where
# outer is the net of the first, third and further contact columns from the left
proc part {name parts outer gate inner {cover 100}} {
    lassign [dict get $::size $name] kind width length fingers
    if {$fingers % $parts != 0} {
        error "$name: $fingers fingers do not split into $parts parts"
    }
    set finger [format %.3f [expr {double($width) / $fingers}]]
    return [list $kind $finger $length [expr {$fingers / $parts}] $outer $gate $inner $cover]
}

# A one-finger dummy of a device, shorted to the rail under it
proc dummy {name} {
    lassign [dict get $::size $name] kind width length fingers
    set rail [expr {$kind eq "sg13_lv_pmos" ? "vdd" : "vss"}]
    set finger [format %.3f [expr {double($width) / $fingers}]]
    return [list $kind $finger $length 1 $rail $rail $rail 100]
}

# Draw one row of a cell: its tap strip (and N-well) at tap_y, the devices from x with
# their origins on y, and a Metal2 stripe from every contact column and gate to its
# net's Metal3 track. below and above give the row's tracks, {net y ...}. A column
# takes its net's track below the row where there is one, else the one above; a gate
# always takes the one above. Every track is recorded with the span of its stripes.
proc row {name well x y tap_y below above items} {
    set devices {}
    foreach item $items {
        lassign $item kind w l nf
        lappend devices [layout::device $kind $w $l $nf [lindex $item 7]]
    }
    set placed [layout::place $devices $x $y]
    set reach [dict create]
    set high -1e9
    foreach item $items entry $placed {
        lassign $item kind w l nf outer gate inner
        lassign $entry device origin_x
        set high [expr {max($high, $y + [lindex [dict get $device bbox] 3])}]

        # Columns, alternating outer and inner nets
        set drop_x {}
        set index 0
        foreach column [dict get $device columns] {
            lassign $column cx1 cy1 cx2 cy2
            set net [expr {$index % 2 == 0 ? $outer : $inner}]
            set middle [expr {$origin_x + ($cx1 + $cx2) / 2.0}]
            if {[dict exists $below $net]} {
                layout::drop $middle [expr {$y + $cy1}] [dict get $below $net]
                dict lappend reach [list below $net] $middle
                lappend drop_x $middle
            } else {
                layout::lift $middle [expr {$y + $cy2}] [dict get $above $net]
                dict lappend reach [list above $net] $middle
            }
            incr index
        }

        # Gate, over the first gate. A column that rises beside it would come within
        # M2.b of the gate's stripe at short L, so then the gate rises over the first
        # column that drops instead. A device whose columns all rise keeps its own
        # stripe, which only g6's diodes do, at L of 1 um.
        set middle [expr {$origin_x + [dict get $device gate_x]}]
        set drops [llength $drop_x]
        if {$drops > 0 && $drops < [llength [dict get $device columns]]} {
            set middle [lindex $drop_x 0]
        }
        lassign [dict get $device strap] gx1 gy1 gx2 gy2
        layout::lift_gate $middle [expr {$y + ($gy1 + $gy2) / 2.0}] [dict get $above $gate]
        dict lappend reach [list above $gate] $middle
    }
    lassign [dict get [lindex $placed end 0] bbox] bx1 by1 bx2 by2
    set right [expr {[lindex $placed end 1] + $bx2}]

    # Tap strip, a track of its rail
    if {$well eq "nwell"} {
        layout::paint_box nwell [expr {$x - 0.6}] [expr {$tap_y - 0.6}] \
            [expr {$right + 0.6}] [expr {$high + 0.3}]
        layout::tap ntap $x $tap_y $right [expr {$tap_y + 0.3}]
        lappend ::tracks [list vdd $tap_y $x $right]
    } else {
        layout::tap ptap $x $tap_y $right [expr {$tap_y + 0.3}]
        lappend ::tracks [list vss $tap_y $x $right]
    }

    dict for {key xs} $reach {
        lassign $key side net
        set xs [lsort -real $xs]
        set track_y [dict get [set $side] $net]
        lappend ::tracks [list $net $track_y [expr {[lindex $xs 0] - 0.1}] \
            [expr {[lindex $xs end] + 0.1}]]
    }
    puts "layout:   row $name from x $x to [layout::snap $right], tracks from\
        [layout::snap [lindex [lsort -real [dict values $below]] 0]] to\
        [layout::snap [expr {[lindex [lsort -real [dict values $above]] end] + 0.3}]]"
}

# Run every track of the cell to its net's Metal4 spine at x (spines, {net x ...}) and
# the spine over all its tracks. A port's spine runs on to its buses and carries its
# label at the top. A net without a spine keeps its one track.
proc spines {cell spines ports} {
    set heights [dict create]
    foreach track $::tracks {
        lassign $track net y x1 x2
        if {[dict exists $spines $net]} {
            set x [dict get $spines $net]
            set x1 [expr {min($x1, $x)}]
            set x2 [expr {max($x2, $x + 0.3)}]
            layout::via 3 $x [expr {$y + 0.05}] [expr {$x + 0.3}] [expr {$y + 0.25}]
            dict lappend heights $net $y [expr {$y + 0.3}]
        }

        # Keep a lone track above the minimum Metal3 area
        set x2 [expr {max($x2, $x1 + 0.8)}]
        layout::paint_box m3 [expr {$x1 - 0.05}] $y [expr {$x2 + 0.05}] [expr {$y + 0.3}]
    }
    foreach {net y taps} $::buses {
        foreach {instance port} $taps {
            if {[dict get $::cells $instance] eq $cell} {
                dict lappend heights $port $y [expr {$y + 0.3}]
            }
        }
    }
    dict for {net x} $spines {
        set sorted [lsort -real -unique [dict get $heights $net]]
        set low [lindex $sorted 0]

        # Keep a short spine above the minimum Metal4 area
        set high [expr {max([lindex $sorted end], $low + 0.6)}]
        layout::wire m4 $x $low $x $high
        if {$net in $ports} {
            layout::pin $net m4 $x [expr {$high - 0.3}] [expr {$x + 0.3}] $high
        }
    }
}

set cells {g6 g6 g7 gmcell g8 gmcell}

# gm cell for g7 and g8
# Input pair and cascodes common-centroid (ABBA, each device in two halves of three
# fingers) with a dummy at each end of the pair, loads crossed over two rows. The
# input pair stands at the left, next to its spines, and the tails fill three rows on
# the right under the spines of the other nets.
puts "layout: drawing gmcell"
load gmcell -silent
set tracks {}
set gm_tail [part gm_tail 6 tail vbn vss]
set gm_pair_a [part gm_in 2 dp inp tail]
set gm_pair_b [part gm_in 2 dn inn tail]
set gm_cas_a [part gm_cas 2 outn vcn dp]
set gm_cas_b [part gm_cas 2 outp vcn dn]
set gm_load_a [part gm_load 2 outn pb vdd]
set gm_load_b [part gm_load 2 outp pb vdd]

row tail_a ptap 10.42 7.075 0.0 {tail 3.0 vss 2.0} {vbn 10.85} \
    [list $gm_tail $gm_tail]
row tail_b ptap 10.42 19.725 12.65 {tail 15.65 vss 14.65} {vbn 23.5} \
    [list $gm_tail $gm_tail]
row tail_c ptap 0.0 33.375 25.3 {tail 29.3 vss 28.3 pbt 27.3} {vbn 37.15} \
    [list $gm_tail $gm_tail [part gm_pbs 1 pbt vbn vss]]

# The inputs' tracks keep 2.5 um to every neighbour, because they are node 4
row pair ptap 0.0 48.075 38.95 \
    {pb 45.95 pbt 44.95 vss 43.95 dp 42.95 tail 41.95 dn 40.95} \
    {inp 49.9 inn 52.4 vss 54.9} \
    [list [part gm_pbr 1 pb inp pbt] [part gm_pbr 1 pb inn pbt] [dummy gm_in] \
        $gm_pair_a $gm_pair_b $gm_pair_b $gm_pair_a [dummy gm_in]]
row cascode ptap 37.34 65.975 56.7 {outn 61.7 dp 60.7 outp 59.7 dn 58.7} {vcn 69.95} \
    [list $gm_cas_a $gm_cas_b $gm_cas_b $gm_cas_a]
row load_a nwell 4.42 79.955 71.75 {outn 75.75 vdd 74.75 outp 73.75} {pb 83.73} \
    [list $gm_load_a $gm_load_b]
row load_b nwell 4.42 93.735 85.53 {outp 89.53 vdd 88.53 outn 87.53} {pb 97.51} \
    [list $gm_load_b $gm_load_a]
row tune nwell 7.66 108.515 99.31 {outn 104.31 vdd 103.31 outp 102.31 pb 101.31} \
    {cmg 112.29 pb 113.29} \
    [list [part gm_tune 1 outn cmg vdd] [part gm_tune 1 outp cmg vdd] [part gm_pbd 1 pb pb vdd]]

# Node 4's spines stand 3 um apart on the left, the others 2 um apart on the right
set spine_x(gmcell) {
    inp -1.8 inn -4.8
    vss 51.2 vdd 53.2 outp 55.2 outn 57.2 vbn 59.2 vcn 61.2 cmg 63.2
    dn 65.2 dp 67.2 pb 69.2 pbt 71.2 tail 73.2
}
spines gmcell $spine_x(gmcell) {inp inn vss vdd outp outn vbn vcn cmg}

# g6
# Both input pairs common-centroid with dummies, their drains summed under one cascode
# pair. Node 4's drains get the inner, shorter contact columns and their tracks next
# to the devices, 2.5 um apart, and every other net of those rows rises above them.
puts "layout: drawing g6"
load g6 -silent
set tracks {}
set g6_ta [part g6_tail 2 g6ta vbn vss]
set g6_tb [part g6_tail 2 g6tb vbn vss]
set g6_a1 [part g6_in 2 g6dp in3p g6ta]
set g6_a2 [part g6_in 2 g6dn in3n g6ta]
set g6_b1 [part g6_in 2 g6dp n3n g6tb]
set g6_b2 [part g6_in 2 g6dn n3p g6tb]
set g6_cas_a [part g6_cas 2 g6dp vcn n4n 20]
set g6_cas_b [part g6_cas 2 g6dn vcn n4p 20]

# Loads and load bias by half cell: a on g6pa, b on g6pb
set g6_l1 [part g6_load 1 n4n g6pa vdd 20]
set g6_l2 [part g6_load 1 n4p g6pa vdd 20]
set g6_l3 [part g6_load 1 n4n g6pb vdd 20]
set g6_l4 [part g6_load 1 n4p g6pb vdd 20]
set g6_pda [part g6_pbd 1 g6pa g6pa vdd]
set g6_pdb [part g6_pbd 1 g6pb g6pb vdd]

row tail_a ptap 10.42 7.075 0.0 {g6ta 3.0 vss 2.0} {vbn 10.85} [list $g6_ta]
row tail_b ptap 10.42 19.725 12.65 {g6tb 15.65 vss 14.65} {vbn 23.5} [list $g6_tb]
row tail_c ptap 0.0 32.375 25.3 {g6tb 28.3 vss 27.3 g6ptb 26.3} {vbn 36.15} \
    [list $g6_tb [part g6_pbs 1 g6ptb vbn vss]]
row tail_d ptap 0.0 46.025 37.95 {g6ta 41.95 vss 40.95 g6pta 39.95} {vbn 49.8} \
    [list $g6_ta [part g6_pbs 1 g6pta vbn vss]]

# The half cells' tails share the lowest track, each over its own two devices
row pair ptap 16.28 61.875 51.6 \
    {vss 59.6 g6dp 58.6 g6ta 57.6 g6dn 56.6 g6tb 55.6 g6pb 54.6 g6pa 53.6 g6pta 52.6 \
        g6ptb 52.6} \
    {vss 63.85 in3p 64.85 in3n 65.85 n3n 66.85 n3p 67.85} \
    [list [dummy g6_in] $g6_a1 $g6_a2 $g6_a2 $g6_a1 [dummy g6_in] \
        [dummy g6_in] $g6_b1 $g6_b2 $g6_b2 $g6_b1 [dummy g6_in] \
        [part g6_pbr 1 g6pa in3p g6pta] [part g6_pbr 1 g6pa in3n g6pta] \
        [part g6_pbr 1 g6pb n3n g6ptb] [part g6_pbr 1 g6pb n3p g6ptb]]
# n4p's halves take the ends of the row. Its track then reaches one half further,
# which evens out the 3 um that n4n's spine stands further right.
row cascode ptap 33.32 78.225 69.65 {n4n 74.15 n4p 71.65} {vcn 82.0 g6dp 83.0 g6dn 84.0} \
    [list $g6_cas_b $g6_cas_a $g6_cas_a $g6_cas_b]

# Each load row holds one half cell's diode and its two loads, crossed between the rows
row load_a nwell 35.18 95.505 85.8 {n4n 90.3 n4p 87.8} {g6pa 100.28 vdd 101.28} \
    [list $g6_pda $g6_l1 $g6_l2]
row load_b nwell 35.18 112.785 103.08 {n4p 107.58 n4n 105.08} {g6pb 117.56 vdd 118.56} \
    [list $g6_pdb $g6_l4 $g6_l3]
row tune nwell 40.84 131.065 120.36 {n4n 125.86 n4p 123.36} {cm4g 135.84 vdd 136.84} \
    [list [part g6_tune 1 vdd cm4g n4n 20] [part g6_tune 1 vdd cm4g n4p 20]]

# Node 4's spines stand 3 um apart on the right, the others 2 um apart on the left.
# The half cells' tails keep short spines over their own devices.
set spine_x(g6) {
    n4p 50.3 n4n 53.3
    vss -1.8 vdd -3.8 in3p -5.8 in3n -7.8 n3p -9.8 n3n -11.8 vbn -13.8 vcn -15.8
    cm4g -17.8 g6dn -19.8 g6dp -21.8 g6pb -23.8 g6pa -25.8 g6ta -27.8 g6tb -29.8
    g6pta 44.0 g6ptb 47.0
}
spines g6 $spine_x(g6) {n4p n4n vss vdd in3p in3n n3p n3n vbn vcn cm4g}

# Top cell
# g6, then g7 and g8 side by side in one orientation, so the matched pair shares its
# surroundings. Node 4's buses run from g6's spines on its right to the input spines
# on the left of g8.
load gyrator -silent
foreach {instance x} $origins {
    set cell [dict get $cells $instance]
    box values [layout::snap $x]um 0um [layout::snap $x]um 0um
    getcell $cell child 0 0 parent [layout::snap $x]um 0um
}

# Run the buses across the cells, with Via4 onto each spine they meet
set bus_y [dict create]
foreach {net y taps} $buses {
    set xs {}
    foreach {instance port} $taps {
        set x [expr {[dict get $origins $instance] \
            + [dict get $spine_x([dict get $cells $instance]) $port]}]
        layout::via 4 $x [expr {$y + 0.05}] [expr {$x + 0.3}] [expr {$y + 0.25}]
        lappend xs $x
    }
    set xs [lsort -real $xs]
    dict set bus_y $net [list $y [expr {[lindex $xs 0] - 1.0}] [expr {[lindex $xs end] + 1.3}]]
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
