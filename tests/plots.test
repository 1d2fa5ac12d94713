# Datasheet plot script tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root doc plots plot.tcl]

set scratch [file join $root build tests plots]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::here cases $name]
}

# Width and height from a PNG's header
proc png_size {path} {
    set handle [open $path rb]
    set head [read $handle 24]
    close $handle
    if {[string range $head 1 3] ne "PNG"} {
        error "$path is not a PNG"
    }
    binary scan [string range $head 16 23] II width height
    return [list $width $height]
}

proc known_options {out args} {
    return [dict merge [dict create csv [case plot_known.csv] x freq_mhz y gain_db series "" \
        title "Known response" source "test case" run "plots.test" out $out] $args]
}

# reading a CSV
test read-known {header and rows of a known CSV} -body {
    set table [plot::read_csv [case plot_known.csv]]
    list [dict get $table columns] [llength [dict get $table rows]] [lindex [dict get $table rows] 4]
} -result {{freq_mhz gain_db} 8 {10 0.3}}

test read-missing {a missing file fails} -body {
    plot::read_csv [case plot_none.csv]
} -returnCodes error -match glob -result {*no CSV file*}

test read-garbled-field {a field that is no number fails} -body {
    plot::read_csv [case plot_garbled.csv]
} -returnCodes error -match glob -result {*line 4 has gain_db 'nan?', not a number*}

test read-short-row {a row with a field missing fails} -body {
    plot::read_csv [case plot_short_row.csv]
} -returnCodes error -match glob -result {*line 3 has 1 fields, the header 2*}

test read-empty {a header alone fails} -setup {
    set path [file join $scratch header_only.csv]
    set handle [open $path w]
    puts $handle "freq_mhz,gain_db"
    close $handle
} -body {
    plot::read_csv $path
} -returnCodes error -match glob -result {*has no rows*}

# labels and tics
test label-known {a column's unit becomes the label's} -body {
    list [plot::label freq_mhz] [plot::label delay_us] [plot::label temp_c] [plot::label gain_db]
} -result {{Freq (MHz)} {Delay (µs)} {Temp (°C)} {Gain (dB)}}

test label-no-unit {a column without a unit needs a label} -body {
    plot::label corner
} -returnCodes error -match glob -result {*names no unit*}

test decades-known {1, 2 and 5 of each decade within the data} -body {
    plot::decades {{1 0} {1000 0} {10 0}} 0
} -result {1 2 5 10 20 50 100 200 500 1000}

test decades-narrow {3 is added over less than two decades} -body {
    plot::decades {{2.5 0} {40 0}} 0
} -result {3 5 10 20 30}

# drawing
test draw-known {a known CSV makes a small PNG of the set size} -body {
    set out [file join $scratch known.png]
    plot::draw [known_options $out logx 1]
    list [png_size $out] [expr {[file size $out] < 61440}]
} -result {{800 480} 1}

test draw-caption {the caption names the source and the run} -body {
    set table [plot::read_csv [case plot_known.csv]]
    set text [plot::script $table [known_options x.png source "extracted gyrator core"]]
    regexp {Source: extracted gyrator core\. Run: plots\.test\.} $text
} -result 1

test draw-series {a series column gives one curve each} -body {
    set gathered [plot::gather [file join $scratch corners.csv] corner \
        [list tt [case plot_corner_a.csv] ss_cold [case plot_corner_b.csv]]]
    set table [plot::read_csv $gathered corner]
    set text [plot::script $table [known_options x.png csv $gathered series corner]]
    list [regexp -all {\$curve\d+ using 1:2} $text] [regexp {title "tt".*title "ss_cold"} $text]
} -result {2 1}

test draw-missing {a missing CSV fails and leaves no PNG} -body {
    set out [file join $scratch missing.png]
    catch {plot::draw [known_options $out csv [case plot_none.csv]]} message
    list [file exists $out] $message
} -match glob -result {0 *no CSV file*}

test draw-garbled {a garbled row fails} -body {
    plot::draw [known_options [file join $scratch garbled.png] csv [case plot_garbled.csv]]
} -returnCodes error -match glob -result {*not a number*}

test draw-no-column {a column the CSV lacks fails} -body {
    plot::draw [known_options [file join $scratch column.png] y threshold_mv]
} -returnCodes error -match glob -result {*no column threshold_mv*}

test draw-no-source {a plot without its source fails} -body {
    plot::draw [known_options [file join $scratch source.png] source ""]
} -returnCodes error -match glob -result {*no source given*}

test draw-log-zero {a log axis over zero fails} -body {
    plot::draw [known_options [file join $scratch log.png] x gain_db y freq_mhz logx 1]
} -returnCodes error -match glob -result {*log axis*}

test draw-logy-zero {a log y axis over a value at or under zero fails} -body {
    plot::draw [known_options [file join $scratch logy.png] y gain_db logy 1]
} -returnCodes error -match glob -result {*gain_db is * log axis*}

test draw-logy-lines {a log y axis sets gnuplot's y scale and no other} -body {
    set table [plot::read_csv [case plot_known.csv]]
    set text [plot::script $table [known_options x.png x gain_db y freq_mhz logy 1]]
    list [regexp {set logscale y} $text] [regexp {set logscale x} $text]
} -result {1 0}

test options-missing {a command line without --run fails} -body {
    plot::options {--csv a.csv --x freq_mhz --y gain_db --title T --source S --out a.png}
} -returnCodes error -match glob -result {*--run is missing*}

# gathering
test gather-known {two corners in one file, corner first} -body {
    set out [plot::gather [file join $scratch gather.csv] corner \
        [list tt [case plot_corner_a.csv] ss_cold [case plot_corner_b.csv]]]
    set table [plot::read_csv $out corner]
    list [dict get $table columns] [llength [dict get $table rows]] [lindex [dict get $table rows] 3]
} -result {{corner freq_mhz gain_db} 6 {ss_cold 1 -24.0}}

test gather-other-columns {files with other columns fail} -body {
    plot::gather [file join $scratch other.csv] corner \
        [list tt [case plot_corner_a.csv] ff_hot [case plot_other_columns.csv]]
} -returnCodes error -match glob -result {*has columns 'freq_mhz,phase_deg'*}

test gather-missing {a missing corner fails} -body {
    plot::gather [file join $scratch gap.csv] corner \
        [list tt [case plot_corner_a.csv] ff_hot [case plot_none.csv]]
} -returnCodes error -match glob -result {*no CSV file*}

# the model's sweep targets
foreach {target picture} {selectivity-plot selectivity.png wake-delay-plot wake_delay.png trip-plot trip.png} {
    test make-$target "make $target draws typed model sweeps" -body {
        exec make -s -C $root $target MODEL_DIR=tests/cases/plot_model \
            FIGURE_DIR=build/tests/plots 2>@1
        png_size [file join $scratch $picture]
    } -result {800 480}
}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "plots: $passed passed, $failed failed"
exit [expr {$failed > 0}]
