package require Tcl 8.6
set tuning_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $tuning_root benches plot.tcl]
source [file join $tuning_root solver codes.tcl]

# usage: tclsh doc/tuning_plot.tcl OUT_DIR RUN_NAME CORNER=FOLDER ...
# each folder is one corner's cancel run and holds the constants.tcl that its characterisation
# wrote; the curves are the setting solver's model of those constants

namespace eval tuning {
    variable pi [expr {acos(-1.0)}]
}

# attenuation as transducer gain into 50 ohm: the model's gain is the short-circuit current
# times 50 ohm, and the coupler is a high-impedance source, so the 50 ohm load sees half of it

proc tuning::attenuation {constants att cc} {
    expr {-20.0 * log10(2.0 * [solver::gain $constants $att $cc 0])}
}

proc tuning::delay_ns {constants att cb} {
    variable pi
    expr {1e9 / (2.0 * $pi * [solver::halfwidth $constants $att $cb 0])}
}

proc tuning::offset_mhz {constants shift dn {cb 31}} {
    set codes [dict create att 0 cc 0 cb $cb quad 0 fine 0 shift $shift dn $dn]
    expr {([solver::centre $constants $codes] - [dict get $constants clock_hz]) / 1e6}
}

# each figure as {file quantity x_label codes y_low y_high y_ticks series}, with series as
# {label {values...}} per corner

proc tuning::figures {constants_by_corner} {
    set figures {}
    foreach {name quantity x_label codes low high ticks} {
        attenuation "attenuation at the centre, no shift (dB)" "att code" 32 10 50 {10 20 30 40 50}
        delay "group delay at the centre, no shift (ns)" "cb code" 32 0 20 {0 5 10 15 20}
        shift "centre less the clock at cb 31 (MHz)" "shift code" 8 -15 15 {-15 -10 -5 0 5 10 15}
    } {
        set series [dict create]
        dict for {corner constants} $constants_by_corner {
            switch -- $name {
                attenuation {
                    foreach cc {0 7} {
                        dict set series $corner "cc $cc" [lmap att [range 32] {attenuation $constants $att $cc}]
                    }
                }
                delay {
                    foreach att {0 31} {
                        dict set series $corner "att $att" [lmap cb [range 32] {delay_ns $constants $att $cb}]
                    }
                }
                shift {
                    foreach dn {0 1} {
                        dict set series $corner "shift_dn $dn" [lmap shift [range 8] {offset_mhz $constants $shift $dn}]
                    }
                }
            }
        }
        lappend figures [list $name $quantity $x_label $codes $low $high $ticks $series]
    }
    return $figures
}

proc tuning::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

proc tuning::draw {figure output run_name} {
    lassign $figure name quantity x_label codes low high ticks series
    set width 640
    set left 70
    set right 90
    set top 70
    set span 240
    set plot_width [expr {$width - $left - $right}]
    set height [expr {$top + $span + 50}]
    set step [expr {$plot_width / double($codes)}]
    set svg [plot::begin $width $height "[lindex [split $quantity (] 0]($run_name)"]
    lappend svg {*}[plot::legend [dict keys $series] [expr {$left + 12}] 46]
    set grid [lmap code [range $codes] {
        if {$codes > 8 && $code % 8 != 0 || $code == 0} continue
        expr {$left + $code * $step}
    }]
    lappend svg {*}[plot::panel $left $top $plot_width $span $low $high $ticks $quantity $grid]
    set labelled {}
    dict for {corner curves} $series {
        dict for {label values} $curves {
            set code 0
            foreach value $values {
                set x [expr {$left + ($code + 0.5) * $step}]
                lappend svg [plot::corner_marker $corner $x [plot::y_of $value $low $high $top $span]]
                incr code
            }
            # each series named once, at its last code, beside the panel
            if {$label ni $labelled} {
                set y [plot::y_of [lindex $values end] $low $high $top $span]
                lappend svg [plot::text [expr {$left + $plot_width + 6}] [expr {$y + 4}] $label]
                lappend labelled $label
            }
        }
    }
    set every [expr {$codes > 8 ? 8 : 1}]
    for {set code 0} {$code < $codes} {incr code $every} {
        lappend svg [plot::text [expr {$left + ($code + 0.5) * $step}] [expr {$top + $span + 16}] $code middle]
    }
    lappend svg [plot::text [expr {$left + $plot_width}] [expr {$height - 6}] $x_label end]
    plot::write $svg [file join $output tuning_$name.png]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh doc/tuning_plot.tcl OUT_DIR RUN_NAME CORNER=FOLDER ..."
        exit 2
    }
    lassign $argv output run_name
    set runs [plot::runs tuning_plot [lrange $argv 2 end]]
    plot::require_magick tuning_plot
    set constants [dict create]
    dict for {corner folder} $runs {
        dict set constants $corner [solver::read_constants [file join $folder constants.tcl]]
    }
    file mkdir $output
    foreach figure [tuning::figures $constants] {
        tuning::draw $figure $output $run_name
    }
}
