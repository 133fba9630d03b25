package require Tcl 8.6

# usage: tclsh benches/phase_plot.tcl OUT.png TITLE CORNER=FOLDER ...
# each folder is the --out of one phase_sweep run, and holds its phase_sweep.csv somewhere below

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh benches/phase_plot.tcl OUT.png TITLE CORNER=FOLDER ..."
    exit 2
}
lassign $argv output title
set runs [lrange $argv 2 end]
if {[auto_execok magick] eq ""} {
    error "phase_plot: ImageMagick's magick is not on PATH"
}

proc find_csv {folder} {
    set found [glob -nocomplain -directory $folder phase_sweep.csv]
    foreach child [glob -nocomplain -type d -directory $folder *] {
        lappend found {*}[find_csv $child]
    }
    return $found
}

proc wrap_deg {degrees} {
    expr {fmod($degrees + 540.0, 360.0) - 180.0}
}

# phase of every code, unwrapped along the code order from code 0, and the step to the next code

set curves [dict create]
foreach run $runs {
    if {![regexp {^([^=]+)=(.+)$} $run -> corner folder]} {
        error "phase_plot: '$run' is not CORNER=FOLDER"
    }
    set files [find_csv $folder]
    if {[llength $files] != 1} {
        error "phase_plot: [llength $files] phase_sweep.csv files under $folder, not one"
    }
    set handle [open [lindex $files 0] r]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set phases [dict create]
    foreach line $lines {
        lassign [split $line ,] code quad fine phase
        dict set phases $code $phase
    }
    if {[dict size $phases] != 128} {
        error "phase_plot: $corner has [dict size $phases] codes, not 128"
    }
    set unwrapped {0.0}
    set steps {}
    for {set code 0} {$code < 128} {incr code} {
        set step [wrap_deg [expr {[dict get $phases [expr {($code + 1) % 128}]] - [dict get $phases $code]}]]
        lappend steps $step
        if {$code < 127} {
            lappend unwrapped [expr {[lindex $unwrapped end] + $step}]
        }
    }
    dict set curves $corner [list $unwrapped $steps]
}

# phase of every corner in one panel, and the steps of each corner in a strip of its own.
# ImageMagick's own svg renderer draws in black only and skips polylines, so the corners
# differ by marker

set width 640
set left 70
set right 20
set plot_width [expr {$width - $left - $right}]
set markers {tt circle ss_cold square ff_hot cross}
set panels [list [list 50 220 0 400 {0 90 180 270 360} "phase from code 0 (deg)" 0 ""]]
set top 300
dict for {corner curve} $curves {
    lappend panels [list $top 70 -2 8 {0 4 8} "step (deg)" 1 $corner]
    incr top 85
}
set height [expr {$top + 30}]

proc x_of {code} {
    expr {$::left + $code * $::plot_width / 128.0}
}

proc y_of {value low high top span} {
    expr {$top + $span - (min(max($value, $low), $high) - $low) * $span / double($high - $low)}
}

proc marker {shape x y} {
    switch -- $shape {
        circle {
            return [format {<circle cx="%.1f" cy="%.1f" r="1.8" fill="black"/>} $x $y]
        }
        square {
            return [format {<rect x="%.1f" y="%.1f" width="3" height="3" fill="black"/>} [expr {$x - 1.5}] [expr {$y - 1.5}]]
        }
        default {
            return [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="black"/><line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="black"/>} \
                [expr {$x - 2}] [expr {$y - 2}] [expr {$x + 2}] [expr {$y + 2}] [expr {$x - 2}] [expr {$y + 2}] [expr {$x + 2}] [expr {$y - 2}]]
        }
    }
}

set svg {}
lappend svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"DejaVu Sans\" font-size=\"12\">"
lappend svg "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
lappend svg "<text x=\"[expr {$width / 2}]\" y=\"24\" text-anchor=\"middle\">[string map {& &amp; < &lt;} $title]</text>"
foreach panel $panels {
    lassign $panel top span low high ticks label column only
    set bottom [expr {$top + $span}]
    lappend svg "<rect x=\"$left\" y=\"$top\" width=\"$plot_width\" height=\"$span\" fill=\"none\" stroke=\"black\"/>"
    foreach code {32 64 96} {
        lappend svg "<line x1=\"[x_of $code]\" y1=\"$top\" x2=\"[x_of $code]\" y2=\"$bottom\" stroke=\"black\"/>"
    }
    foreach tick $ticks {
        set y [y_of $tick $low $high $top $span]
        lappend svg "<text x=\"[expr {$left - 6}]\" y=\"[expr {$y + 4}]\" text-anchor=\"end\">$tick</text>"
    }
    lappend svg "<text x=\"[expr {$left + 6}]\" y=\"[expr {$top - 5}]\">$label[expr {$only eq "" ? "" : ", $only"}]</text>"
    dict for {corner curve} $curves {
        if {$only ne "" && $corner ne $only} {
            continue
        }
        set code 0
        foreach value [lindex $curve $column] {
            lappend svg [marker [dict get $markers $corner] [x_of $code] [y_of $value $low $high $top $span]]
            incr code
        }
    }
}
foreach code {0 32 64 96 128} {
    lappend svg "<text x=\"[x_of $code]\" y=\"[expr {$height - 16}]\" text-anchor=\"middle\">$code</text>"
}
lappend svg "<text x=\"[expr {$left + $plot_width}]\" y=\"[expr {$height - 2}]\" text-anchor=\"end\">code (32 quad + fine)</text>"
set x [expr {$left + 12}]
dict for {corner curve} $curves {
    lappend svg [marker [dict get $markers $corner] [expr {$x + 4}] 66]
    lappend svg "<text x=\"[expr {$x + 12}]\" y=\"70\">$corner</text>"
    incr x 90
}
lappend svg "</svg>"

set vector [file rootname $output].svg
set handle [open $vector w]
puts $handle [join $svg \n]
close $handle
exec magick $vector $output
puts "wrote $output"
