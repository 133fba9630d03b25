package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] plot.tcl]

# usage: tclsh benches/phase_plot.tcl OUT.png TITLE CORNER=FOLDER ...
# each folder is the --out of one phase_sweep run, and holds its phase_sweep.csv somewhere below

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh benches/phase_plot.tcl OUT.png TITLE CORNER=FOLDER ..."
    exit 2
}
lassign $argv output title
set runs [plot::runs phase_plot [lrange $argv 2 end]]
plot::require_magick phase_plot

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
dict for {corner folder} $runs {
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

# phase of every corner in one panel, and the steps of each corner in a strip of its own

set width 640
set left 70
set right 20
set plot_width [expr {$width - $left - $right}]
set panels [list [list 50 220 0 400 {0 90 180 270 360} "phase from code 0 (deg)" 0 ""]]
set top 300
dict for {corner curve} $curves {
    lappend panels [list $top 70 -2 8 {0 4 8} "step (deg)" 1 $corner]
    incr top 85
}
set height [expr {$top + 30}]

proc x_of {code} {
    plot::x_of $code 0 128 $::left $::plot_width
}

set svg [plot::begin $width $height $title]
foreach panel $panels {
    lassign $panel top span low high ticks label column only
    set grid [lmap code {32 64 96} {x_of $code}]
    lappend svg {*}[plot::panel $left $top $plot_width $span $low $high $ticks \
        $label[expr {$only eq "" ? "" : ", $only"}] $grid]
    dict for {corner curve} $curves {
        if {$only ne "" && $corner ne $only} {
            continue
        }
        set code 0
        foreach value [lindex $curve $column] {
            lappend svg [plot::corner_marker $corner [x_of $code] [plot::y_of $value $low $high $top $span]]
            incr code
        }
    }
}
foreach code {0 32 64 96 128} {
    lappend svg [plot::text [x_of $code] [expr {$height - 16}] $code middle]
}
lappend svg [plot::text [expr {$left + $plot_width}] [expr {$height - 2}] "code (32 quad + fine)" end]
lappend svg {*}[plot::legend [dict keys $curves] [expr {$left + 12}] 70]
plot::write $svg $output
