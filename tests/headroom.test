# Device headroom tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches headroom.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc read_case {name} {
    return [headroom::slurp [case $name] case]
}

proc names {} {
    return [headroom::listed [read_case headroom_deck.sp]]
}

set two_points {
    {tt tt tt 1.2 27}
    {{ss 1.08 V 105 C} ss ss_cold 1.08 105}
}

# the line of a device in the document's table
proc table_line {text device} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $device} {
            return [lrange $line 1 end]
        }
    }
    error "no line for $device"
}

# the device list
test list-known {one block of devices, in their order} -body {
    names
} -result {xbq.xg2.xin1 xbq.xg2.xload1 xbias.xm1f}

test list-split {a device list in two blocks fails} -body {
    headroom::listed "* title\n* @headroom xa.xb\n\n* @headroom xa.xc\n"
} -returnCodes error -match glob -result {*split at line 4*}

test list-twice {a device listed twice fails} -body {
    headroom::listed "* @headroom xa.xb\n* @headroom XA.XB\n"
} -returnCodes error -result {headroom: device xa.xb listed twice}

test list-unreadable {a device line with two names fails} -body {
    headroom::listed "* @headroom xa.xb xa.xc\n"
} -returnCodes error -match glob -result {*unreadable device line 1*}

test list-empty {a deck with no devices fails} -body {
    headroom::listed "* title\n.control\n* @headroom-op\n.endc\n"
} -returnCodes error -result {headroom: the deck lists no devices}

# the PSP device inside each listed transistor
proc cells {} {
    return [headroom::hierarchy ".include headroom_cells.sp\nxtop vdd 0 a b pair\n" [file join $::here cases]]
}

test device-nmos {an nmos two levels down, through an include} -body {
    headroom::device [cells] xtop.xa.xin
} -result n.xtop.xa.xin.nsg13_lv_nmos

test device-pmos {a pmos whose parameters continue on the next line} -body {
    headroom::device [cells] XTOP.XA.XLOAD
} -result n.xtop.xa.xload.nsg13_lv_pmos

test device-not-mos {a resistor fails} -body {
    headroom::device [cells] xtop.xa.xres
} -returnCodes error -result {headroom: xtop.xa.xres is a rppd, not a kit MOS device}

test device-missing {an instance the netlist does not hold fails, naming the level} -body {
    headroom::device [cells] xtop.xb.xin
} -returnCodes error -result {headroom: xtop (pair) has no instance xb}

test device-commented {instances in comments and control blocks are not read} -body {
    list [catch {headroom::device [cells] xtop.xa.xold}] [catch {headroom::device [cells] xnot}]
} -result {1 1}

test device-first-definition {a subcircuit defined twice keeps its first definition} -body {
    set text ".include headroom_cells.sp\n.subckt cell a b\nxin a b r1 rppd\n.ends\nxtop vdd 0 a b pair\n"
    headroom::device [headroom::hierarchy $text [file join $::here cases]] xtop.xa.xin
} -result n.xtop.xa.xin.nsg13_lv_nmos

# the control lines
test probes-cold {a sweep of 67 steps down to -40 C, then the corner's temperature} -body {
    set lines [split [headroom::probes [cells] xtop.xa.xload -40.0] \n]
    list [lrange $lines 1 2] [lindex $lines 4] [lindex $lines 6] [lrange $lines end-1 end]
} -result {{{option temp=27} {dc temp 27 -40.0 -1.0}} {echo "headroom_sweep $&hrpoints of 68"} {let hrvds = abs(@n.xtop.xa.xload.nsg13_lv_pmos[vds])} {{option temp=-40.0} {echo "headroom_done"}}}

test probes-trim-point {at 27 C the sweep has one step} -body {
    lrange [split [headroom::probes [cells] xtop.xa.xin 27] \n] 2 4
} -result {{dc temp 27 27 1.0} {let hrpoints = length(v(vdd))} {echo "headroom_sweep $&hrpoints of 1"}}

# margins
test margin-known {0.300 V against 0.180 V with 20 mV of swing is +100 mV} -body {
    format %.1f [headroom::margin 0.300 0.180 20]
} -result 100.0

test entry-rounding {rounded down to the mV, a value a hair under 100 mV kept at 100} -body {
    list [headroom::entry 99.9999999] [headroom::entry 49.6] [headroom::entry -0.4] [headroom::entry 0.4]
} -result {+100 **+49** **-1** **+0**}

test swing-by-cell {the bias takes no allowance, the filter 20 mV} -body {
    list [headroom::swing xbias.xm1f] [headroom::swing xbq.xg2.xin1] [headroom::swing xbq.xcm2.xtp]
} -result {0 20 20}

test parse-known {devices, trim code and f0 read back} -body {
    set run [headroom::parse [read_case headroom_known.log] [names]]
    list [dict get $run trim] [dict get $run f0] [dict get $run devices xbq.xg2.xload1]
} -result {8 9.86778 {0.4326 0.2767 5.16E-05}}

test document-known {an nmos, a pmos given as magnitudes and a bias device} -body {
    set runs [dict create tt [headroom::parse [read_case headroom_known.log] [names]]]
    set text [headroom::document {{tt tt tt 1.2 27}} $runs [names] abc1234 "make headroom"]
    list [table_line $text xin1] [table_line $text xload1] [table_line $text xm1f]
} -result {+100 +135 +130}

# flags
test flags-under {under 50 mV is flagged, over is not} -body {
    set logs [dict create tt [case headroom_known.log] {ss 1.08 V 105 C} [case headroom_flags.log]]
    set text [headroom::table $two_points $logs [names] abc1234 "make headroom"]
    list [table_line $text xin1] [table_line $text xload1] [table_line $text xm1f]
} -result {{+100 **+49**} {+135 +51} {+130 +60}}

test flags-swapped {the flags follow the devices, whichever is under and in either order} -body {
    set logs [dict create tt [case headroom_flags_swapped.log] {ss 1.08 V 105 C} [case headroom_flags.log]]
    set text [headroom::table $two_points $logs [names] abc1234 "make headroom"]
    list [table_line $text xin1] [table_line $text xload1] [table_line $text xm1f]
} -result {{+51 **+49**} {**+49** +51} {**+49** +60}}

test document-header {the run, the points and one table a cell} -body {
    set logs [dict create tt [case headroom_known.log] {ss 1.08 V 105 C} [case headroom_flags.log]]
    set text [headroom::table $two_points $logs [names] abc1234 "make headroom"]
    list [regexp {``make headroom`` on commit\s+abc1234} $text] [regexp -line {^ss\s+1.08\s+105\s+14\s+none\s+direct$} $text] \
        [regexp -all -line {^(xbq\.xg2|xbias)$} $text] [regexp -line {^Signal allowance 0 mV\.$} $text]
} -result {1 1 2 1}

test f0-fallback {an f0 whose AC analysis fell back to a transient is marked, its devices kept} -body {
    set logs [dict create tt [case headroom_known.log] {ss 1.08 V 105 C} [case headroom_ac_fallback.log]]
    set text [headroom::table $two_points $logs [names] abc1234 "make headroom"]
    list [regexp -line {^ss\s+1.08\s+105\s+14\s+10.56 \(fallback\)\s+direct$} $text] \
        [regexp -line {^tt\s+1.2\s+27\s+8\s+9.87\s+direct$} $text] [table_line $text xin1]
} -result {1 1 {+100 +100}}

# missing, garbled and unfinished runs
test missing-log {a point whose log is missing fails, naming the point} -body {
    set logs [dict create tt [case headroom_known.log] {ss 1.08 V 105 C} [case headroom_nothing.log]]
    headroom::table $two_points $logs [names] abc1234 "make headroom"
} -returnCodes error -match glob -result {headroom: no log *headroom_nothing.log (point 'ss 1.08 V 105 C', *}

test missing-point {a point with no log at all fails} -body {
    headroom::table $two_points [dict create tt [case headroom_known.log]] [names] abc1234 "make headroom"
} -returnCodes error -result {headroom: no log for point 'ss 1.08 V 105 C'}

test missing-device {a listed device missing from a log fails} -body {
    headroom::parse [read_case headroom_missing_device.log] [names]
} -returnCodes error -result {headroom: device xbq.xg2.xload1 is missing}

test garbled-value {a value that is not a number fails} -body {
    headroom::parse [read_case headroom_garbled.log] [names]
} -returnCodes error -result {headroom: device xbq.xg2.xin1 has vdsat '0.18O', not a number}

test unread-value {a device that ngspice could not read prints -1 and fails} -body {
    headroom::parse [string map {"0.4326 0.2767" "-1 -1"} [read_case headroom_known.log]] [names]
} -returnCodes error -result {headroom: device xbq.xg2.xload1 has vds -1, not a magnitude}

test unfinished-run {a log that stops before its end fails} -body {
    headroom::parse [read_case headroom_unfinished.log] [names]
} -returnCodes error -result {headroom: the run did not finish}

test transient-op {an operating point from a finished transient fallback is kept and marked} -body {
    dict get [headroom::parse [read_case headroom_transient.log] [names]] opfallback
} -result 1

test transient-op-failed {an operating point whose transient fallback fails stops the table} -body {
    headroom::parse [string map {{Transient op finished successfully} {Error: Transient op failed, timestep too small}} [read_case headroom_transient.log]] [names]
} -returnCodes error -match glob -result {headroom: the operating point did not converge (*Transient op failed, timestep too small')}

test direct-op {an operating point found directly is not marked} -body {
    dict get [headroom::parse [read_case headroom_known.log] [names]] opfallback
} -result 0

test short-sweep {a temperature sweep that stops short fails} -body {
    headroom::parse [read_case headroom_sweep_short.log] [names]
} -returnCodes error -result {headroom: the temperature sweep stopped after 40 of 68 steps}

test unlisted-device {a device the deck does not list, a log of another deck, fails} -body {
    headroom::parse [read_case headroom_known.log] {xbq.xg2.xin1 xbias.xm1f}
} -returnCodes error -result {headroom: device xbq.xg2.xload1 is not in the deck's list}

test no-f0-analysis {a log without the f0 analysis fails} -body {
    headroom::parse [string map {headroom_ac other} [read_case headroom_known.log]] [names]
} -returnCodes error -result {headroom: f0 printed outside its analysis}

test no-trim {a log without a trim pick fails} -body {
    headroom::parse [string map {trim_pick other} [read_case headroom_known.log]] [names]
} -returnCodes error -result {headroom: the run picked no trim code}

test garbled-f0 {an f0 that is not a number fails} -body {
    headroom::parse [string map {9.86778 fast} [read_case headroom_known.log]] [names]
} -returnCodes error -result {headroom: the run printed no f0 ('fast')}

# finding the logs that signoff leaves
test locate-folders {each point in its signoff folder, across two output folders} -setup {
    set base [makeDirectory headroom_runs]
    foreach {out folder} {nominal tt_temp_27.0_vdd_1.2 ends ss_cold_temp_105.0_vdd_1.08} {
        file mkdir [file join $base $out spec headroom $folder]
        close [open [file join $base $out spec headroom $folder run.log] w]
    }
} -body {
    set logs [headroom::locate $two_points [list [file join $base nominal] [file join $base ends]]]
    list [file tail [file dirname [dict get $logs tt]]] [file tail [file dirname [dict get $logs {ss 1.08 V 105 C}]]]
} -cleanup {
    removeDirectory headroom_runs
} -result {tt_temp_27.0_vdd_1.2 ss_cold_temp_105.0_vdd_1.08}

test locate-missing {a point with no folder fails} -setup {
    set base [makeDirectory headroom_empty]
} -body {
    headroom::locate $two_points [list $base]
} -cleanup {
    removeDirectory headroom_empty
} -returnCodes error -match glob -result {headroom: no log for point 'tt' in *}

test folder-names {signoff's folder names for a point} -body {
    list [headroom::folder tt 1.2 27] [headroom::folder ss_cold 1.08 -40] [headroom::folder ff_hot 1.32 105]
} -result {tt_temp_27.0_vdd_1.2 ss_cold_temp_-40.0_vdd_1.08 ff_hot_temp_105.0_vdd_1.32}

test points-fifteen {typical, each process at 1.2 V and 27 C and the twelve ends} -body {
    set labels {}
    foreach point $headroom::points {
        lappend labels [headroom::folder {*}[lrange $point 2 end]]
    }
    list [llength [lsort -unique $labels]] [lrange $labels 0 2]
} -result {15 {tt_temp_27.0_vdd_1.2 ss_cold_temp_27.0_vdd_1.2 ff_hot_temp_27.0_vdd_1.2}}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "headroom: $passed passed, $failed failed"
exit [expr {$failed > 0}]
