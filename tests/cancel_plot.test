package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc cancel_plot.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cancel_plot_[pid]]
file delete -force $scratch
file mkdir $scratch

proc table {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test cancel-plot-csv {a table is read row by row} {
    cancel_plot::csv [table good.csv "frequency_hz,with_dbm\n775e6,-50.5\n780e6,-60\n"] {frequency_hz with_dbm}
} {{775e6 -50.5} {780e6 -60}}

test cancel-plot-missing {a missing table fails} -body {
    cancel_plot::csv [file join $scratch none.csv] {frequency_hz with_dbm}
} -returnCodes error -match glob -result {*no table*}

test cancel-plot-header {a table with other columns fails} -body {
    cancel_plot::csv [table other.csv "frequency_hz,without_dbm\n775e6,-50\n"] {frequency_hz with_dbm}
} -returnCodes error -match glob -result {*does not start with*}

test cancel-plot-garbled {a word in a row fails} -body {
    cancel_plot::csv [table garbled.csv "frequency_hz,with_dbm\n775e6,low\n"] {frequency_hz with_dbm}
} -returnCodes error -match glob -result {*has the line*}

test cancel-plot-empty {a table of a header alone fails} -body {
    cancel_plot::csv [table empty.csv "frequency_hz,with_dbm\n"] {frequency_hz with_dbm}
} -returnCodes error -match glob -result {*no rows*}

test cancel-plot-tones {the transistors' three tones are read from a log, and one missing fails} -body {
    file mkdir [file join $scratch run]
    table [file join run command.log] "cancel_775_db = 25.1\ncancel_780_db = 24.1\ncancel_785_db = 25.8\n"
    set found [cancel_plot::tones [file join $scratch run]]
    table [file join run command.log] "cancel_775_db = 25.1\ncancel_785_db = 25.8\n"
    list $found [catch {cancel_plot::tones [file join $scratch run]} message] $message
} -match glob -result {{775000000.0 25.1 780000000.0 24.1 785000000.0 25.8} 1 {*no cancel_780_db}}

file delete -force $scratch
cleanupTests
