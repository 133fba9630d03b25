package require Tcl 8.6
set cancel_plot_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $cancel_plot_root benches plot.tcl]

# usage: tclsh doc/cancel_plot.tcl OUT_DIR RUN_NAME SPECTRUM_DIR CORNER=FOLDER ...
# each folder is one corner's cancel run, whose model/cancellation.csv holds the model's
# cancellation over frequency and whose log holds the transistors' at the three tones.
# SPECTRUM_DIR holds CORNER.csv from benches/spectrum.tcl for the corners that have one

namespace eval cancel_plot {}

proc cancel_plot::csv {path columns} {
    if {![file readable $path]} {
        error "cancel_plot: no table $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "cancel_plot: $path does not start with [join $columns ,]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "cancel_plot: $path has the line '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "cancel_plot: $path has the line '$line'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "cancel_plot: $path has no rows"
    }
    return $rows
}

proc cancel_plot::tones {folder} {
    set path [file join $folder command.log]
    if {![file readable $path]} {
        error "cancel_plot: no log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach mhz {775 780 785} {
        if {![regexp -line "^cancel_${mhz}_db = (\\S+)$" $text -> value]} {
            error "cancel_plot: $path has no cancel_${mhz}_db"
        }
        lappend values [expr {$mhz * 1e6}] $value
    }
    return $values
}

# a panel of values against frequency, one marker per corner, with its series named at the right
proc cancel_plot::draw {output title quantity low high ticks series extra} {
    set width 640
    set left 70
    set top 70
    set span 260
    set plot_width 460
    set height [expr {$top + $span + 50}]
    set svg [plot::begin $width $height $title]
    lappend svg {*}[plot::legend [lsort -unique [lmap {key values} $series {lindex $key 0}]] [expr {$left + 12}] 46]
    set grid [lmap mhz {775 780 785} {plot::x_of $mhz 770 790 $left $plot_width}]
    lappend svg {*}[plot::panel $left $top $plot_width $span $low $high $ticks $quantity $grid]
    set labels {}
    foreach {key points} $series {
        lassign $key corner label
        foreach {frequency value} $points {
            lappend svg [plot::corner_marker $corner [plot::x_of [expr {$frequency / 1e6}] 770 790 $left $plot_width] \
                [plot::y_of $value $low $high $top $span]]
        }
        if {$label ne ""} {
            lappend labels [list [plot::y_of [lindex $points end] $low $high $top $span] $label]
        }
    }

    # names at the right, moved apart where their curves end close together
    set previous -1e9
    foreach entry [lsort -real -index 0 $labels] {
        lassign $entry y label
        set y [expr {max($y, $previous + 14)}]
        lappend svg [plot::text [expr {$left + $plot_width + 6}] [expr {$y + 4}] $label]
        set previous $y
    }
    lappend svg {*}$extra
    foreach mhz {770 775 780 785 790} {
        lappend svg [plot::text [plot::x_of $mhz 770 790 $left $plot_width] [expr {$top + $span + 16}] $mhz middle]
    }
    lappend svg [plot::text [expr {$left + $plot_width}] [expr {$height - 6}] "frequency (MHz)" end]
    plot::write $svg $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh doc/cancel_plot.tcl OUT_DIR RUN_NAME SPECTRUM_DIR CORNER=FOLDER ..."
        exit 2
    }
    lassign $argv output run_name spectra
    set runs [plot::runs cancel_plot [lrange $argv 3 end]]
    plot::require_magick cancel_plot
    file mkdir $output

    # the model's cancellation over frequency, and the transistors' at the three tones as T
    set series {}
    set extra {}
    dict for {corner folder} $runs {
        set points {}
        foreach row [cancel_plot::csv [file join $folder model cancellation.csv] {frequency_hz isolation_db model_db cancellation_db}] {
            lappend points [lindex $row 0] [lindex $row 3]
        }
        lappend series [list $corner ""] $points
        foreach {frequency value} [cancel_plot::tones $folder] {
            lappend extra [plot::text [plot::x_of [expr {$frequency / 1e6}] 770 790 70 460] \
                [expr {[plot::y_of $value 0 50 70 260] + 4}] T middle]
        }
    }
    lappend extra [plot::text 70 [expr {70 + 260 + 44}] "T: transistors at the final codes"]
    cancel_plot::draw [file join $output cancellation.png] "cancellation of the leakage ($run_name)" \
        "cancellation (dB)" 0 50 {0 10 20 30 40 50} $series $extra

    # rx spectrum of a 10 MHz tx signal at +20 dBm, with and without the canceller
    # the duplexer is the same network at every corner, so its leakage is drawn once
    set series {}
    foreach corner [dict keys $runs] {
        set path [file join $spectra $corner.csv]
        if {![file exists $path]} continue
        set rows [cancel_plot::csv $path {frequency_hz without_dbm with_dbm}]
        if {[llength $series] == 0} {
            lappend series [list $corner "without"] [concat {*}[lmap row $rows {lrange $row 0 1}]]
        }
        lappend series [list $corner "$corner with"] [concat {*}[lmap row $rows {list [lindex $row 0] [lindex $row 2]}]]
    }
    if {[llength $series] == 0} {
        error "cancel_plot: no spectrum in $spectra"
    }
    cancel_plot::draw [file join $output spectrum.png] "rx spectrum, 10 MHz tx signal ($run_name)" \
        "power of each 0.2 MHz tone at the rx port (dBm)" -80 -20 {-80 -70 -60 -50 -40 -30 -20} $series {}
}
