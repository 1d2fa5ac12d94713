#!/usr/bin/env tclsh
# Wake flag testbench runner

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vdd 1.2
    variable netlist build/logic/flow/results/ihp-sg13g2/wake_flag/base/6_final.v

    # Wall-clock watchdog on each ngspice run, in seconds
    #
    # ngspice-45 hands control to Icarus with two threads, and one run in CI hung with both in
    # futex wait. A deadlock has no count to limit, so a run still going after 300 s is killed
    # and fails the testbench. A run takes about 0.25 s here and the whole testbench 2 s, so the
    # watchdog only guards CI and limits no figure. The grace is how long a run may take to stop
    # after SIGTERM before SIGKILL follows.
    variable watchdog 300
    variable watchdog_grace 10

    # Expected flag levels in each run, times in us
    #
    # The tone runs from 0.5 to 12 us. clr_n is low until 3 us, for 0.2 us from 7 us and for
    # 2 us from 12 us. The quiet run has no input and the first clear alone.
    variable checks {
        tone  held_clear      2.5  low
        tone  released        3.5  high
        tone  before_clear    6.9  high
        tone  cleared         7.1  low
        tone  returned        8.3  high
        tone  tone_end       11.9  high
        tone  after_tone     13.0  low
        tone  released_quiet 14.5  low
        tone  stays_low      16.0  low
        tone  end            18.0  low
        quiet held_clear      2.5  low
        quiet released        4.0  low
        quiet middle          8.0  low
        quiet late           12.0  low
        quiet end            18.0  low
    }
}

proc logic::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "logic: $name is not set"
    }
    return $::env($name)
}

proc logic::read_file {path} {
    if {![file exists $path]} {
        error "logic: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc logic::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Copy the kit's cell models without their timing checks
#
# Icarus stops on the models' specify blocks. Without them the delayed copies of the inputs
# that the timing checks drive would float, so every cell reads its own inputs instead.
proc logic::kit_models {path} {
    set folder [file join [need PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set text [read_file [file join $folder sg13g2_stdcell.v]]
    append text \n [read_file [file join $folder sg13g2_udp.v]]
    set removed [regsub -all {\mspecify\M.*?\mendspecify\M} $text {} text]
    if {$removed == 0} {
        error "logic: the kit's cell models hold no specify blocks"
    }
    regsub -all {\mdelayed_(\w+)} $text {\1} text
    write_file $path $text
}

# Read the count of unknown flags one reset run printed
proc logic::reset_count {log} {
    set counts [regexp -all -inline -line {^reset_unknowns = (\d+)\s*$} $log]
    if {[llength $counts] != 2} {
        error "logic: the reset test printed [expr {[llength $counts] / 2}] counts, expected one"
    }
    if {![regexp -line {^reset checks = (\d+)\s*$} $log -> checks] || $checks == 0} {
        error "logic: the reset test made no checks"
    }
    return [lindex $counts 1]
}

proc logic::run {command log} {
    if {[catch {exec -ignorestderr {*}$command > $log 2>@1} message]} {
        catch {exec tail -n 20 $log} tail
        error "logic: [lindex $command 0] failed ($message)\n$tail"
    }
    return [read_file $log]
}

# Run one ngspice command in a folder under the watchdog
#
# timeout puts the run in a process group of its own and signals the whole group. It exits
# with 124 after SIGTERM, and SIGKILL after the grace takes timeout down with the run.
proc logic::watched {folder command log what} {
    variable watchdog
    variable watchdog_grace
    set log [file normalize $log]
    set here [pwd]
    set start [clock milliseconds]
    cd $folder
    try {
        set failed [catch {
            exec -ignorestderr timeout -k $watchdog_grace $watchdog {*}$command > $log 2>@1
        } message options]
    } finally {
        cd $here
    }
    if {!$failed} {
        return
    }
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
    set code [dict get $options -errorcode]
    catch {exec tail -n 20 $log} tail

    # Tell the watchdog apart from an ordinary failure
    set timed_out [expr {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124}]
    if {[lindex $code 0] eq "CHILDKILLED" && [lindex $code 2] eq "SIGKILL" &&
        $elapsed >= $watchdog} {
        set timed_out 1
    }
    if {$timed_out} {
        error "logic: [lindex $command 0] did not finish $what in $watchdog s and was killed\
            by the watchdog (d_cosim hand-over deadlock)\n$tail"
    }
    error "logic: [lindex $command 0] failed in $what ($message)\n$tail"
}

# Run the reset test on one netlist with cmp at each level
proc logic::reset_test {dir label sources} {
    variable root
    set image [file join $dir reset_$label.vvp]
    run [list iverilog -g2012 -s wake_flag_reset_tb -o $image \
        [file join $root tests logic wake_flag_reset_tb.sv] {*}$sources] \
        [file join $dir reset_$label.compile.log]
    set total 0
    foreach level {0 1 x z} {
        set log [run [list vvp -n $image +cmp=$level] [file join $dir reset_${label}_$level.log]]
        if {[regexp -nocase -line {^.*error.*$} $log line]} {
            error "logic: the reset test reported '$line'"
        }
        set count [reset_count $log]
        puts stderr "logic: reset test, $label, cmp $level: $count unknown"
        incr total $count
    }
    return $total
}

# Write the control lines that read the flag at each check of one run
proc logic::measures {run} {
    variable checks
    set lines {}
    foreach {name_run name time level} $checks {
        if {$name_run ne $run} {
            continue
        }
        lappend lines "let level_$name = -1" \
            "meas tran level_$name find v(wake) at=${time}u" \
            "echo \"level $name $time \$&level_$name\""
    }
    return [join $lines \n]
}

# Judge the flag levels of one run and return the failed checks
proc logic::judge {log run} {
    variable checks
    variable vdd
    set values [dict create]
    foreach line [split $log \n] {
        if {![regexp {^level\s} $line]} {
            continue
        }
        if {![regexp {^level (\w+) (\S+) (\S+)\s*$} $line -> name time value] ||
            ![string is double -strict $value]} {
            error "logic: unreadable level line '$line'"
        }
        if {[dict exists $values $name]} {
            error "logic: level $name printed twice"
        }
        if {$value < -0.1 * $vdd} {
            error "logic: the measure of $name at $time us failed"
        }
        dict set values $name $value
    }
    set failed {}
    set count 0
    foreach {name_run name time level} $checks {
        if {$name_run ne $run} {
            continue
        }
        incr count
        if {![dict exists $values $name]} {
            error "logic: $run printed no level for $name"
        }
        set value [dict get $values $name]
        switch -- $level {
            high {set pass [expr {$value >= 0.8 * $vdd}]}
            low {set pass [expr {$value <= 0.2 * $vdd}]}
            default {error "logic: unknown level '$level' for $name"}
        }
        if {!$pass} {
            lappend failed [list $run $name $time $level $value]
        }
    }
    if {$count == 0} {
        error "logic: no checks for run $run"
    }
    if {[dict size $values] != $count} {
        error "logic: $run printed [dict size $values] levels for $count checks"
    }
    return $failed
}

# Simulate one run of the deck around the model
proc logic::simulate {dir run amplitude image model} {
    variable root

    # Check the logic's image first, because d_cosim can hang on one it can't load
    if {![file isfile $image]} {
        error "logic: the logic's image $image is missing"
    }
    # Name the image from the run's folder, because ngspice lowercases the netlist, sim_args
    # included, and a checkout path with capitals then names no file.
    if {[file dirname [file normalize $image]] ne [file normalize $dir]} {
        error "logic: the logic's image $image is not in $dir"
    }
    set template [read_file [file join $root benches logic.sp]]
    set text [string map [list @MODEL [file join $root $model] @IMAGE [file join .. [file tail $image]] \
        @AMPLITUDE $amplitude @CHECKS [measures $run]] $template]
    set folder [file join $dir $run]
    file mkdir $folder
    write_file [file join $folder .spiceinit] \
        "set num_threads=1\nosdi [file join $dir devrez.osdi]"
    write_file [file join $folder run.sp] $text
    puts stderr "logic: ngspice, $run run"
    set start [clock milliseconds]
    watched $folder {ngspice -b run.sp} [file join $folder run.log] "the $run run"
    puts stderr [format "logic: ngspice took %.1f s in the %s run" \
        [expr {([clock milliseconds] - $start) / 1000.0}] $run]
    set log [read_file [file join $folder run.log]]

    # Accept Icarus running up to a step ahead of ngspice
    # Icarus can't go back in time, so when ngspice rejects a step after an input edge the
    # logic has seen the edge under a nanosecond early. The shim reports it as an error.
    set reversals 0
    foreach line [split $log \n] {
        if {[regexp {time reversal .* in Icarus Shim VPI} $line]} {
            incr reversals
        } elseif {[regexp -nocase {error|cannot|unable|unknown model} $line]} {
            error "logic: the $run run reported '$line'"
        }
    }
    if {$reversals > 0} {
        puts stderr "logic: $run run, Icarus ahead of ngspice after $reversals rejected steps"
    }
    return $log
}

proc logic::main {dir} {
    variable root
    variable netlist
    file mkdir $dir
    set kit [file join $dir kit_cells.v]
    kit_models $kit

    # Run the reset test on the RTL and on the flow's netlist
    set unknowns [reset_test $dir rtl [list [file join $root rtl wake_flag.sv] $kit]]
    set gates [file join $root $netlist]
    if {![file exists $gates]} {
        error "logic: $netlist is missing, run make logic first"
    }
    incr unknowns [reset_test $dir gates [list $gates $kit]]

    # Build the logic and the model
    set image [file join $dir wake_flag.vvp]
    run [list iverilog -g2012 -s wake_flag -o $image [file join $root rtl wake_flag.sv] $kit] \
        [file join $dir wake_flag.compile.log]
    run [list openvaf [file join $root model devrez.va] -o [file join $dir devrez.osdi]] \
        [file join $dir openvaf.log]

    # Run the tone and the quiet case around the model
    set failed {}
    foreach {run amplitude} {tone 25m quiet 0} {
        set log [simulate $dir $run $amplitude $image model/rxmodel.sp]
        lappend failed {*}[judge $log $run]
    }
    foreach failure $failed {
        lassign $failure run name time level value
        puts stderr "logic: $run $name at $time us: wake is $value V, expected $level"
    }
    puts "failures = [llength $failed]"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: logic.tcl ?DIR?"
        exit 2
    }
    set dir [expr {[llength $argv] == 1 ? [lindex $argv 0] : [logic::need SIGNOFF_DIR]}]
    if {[catch {logic::main [file normalize $dir]} message]} {
        puts stderr $message
        exit 1
    }
}
