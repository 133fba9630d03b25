package require Tcl 8.6

# svg drawn as text and turned into png by ImageMagick. its own svg renderer draws in black
# only and skips polylines, so curves are markers, and corners differ by marker

namespace eval plot {
    variable markers {tt circle ss_cold square ff_hot cross}
}

proc plot::require_magick {caller} {
    if {[auto_execok magick] eq ""} {
        error "$caller: ImageMagick's magick is not on PATH"
    }
}

# CORNER=FOLDER arguments as a dict, in the order given

proc plot::runs {caller arguments} {
    set runs [dict create]
    foreach run $arguments {
        if {![regexp {^([^=]+)=(.+)$} $run -> corner folder]} {
            error "$caller: '$run' is not CORNER=FOLDER"
        }
        dict set runs $corner $folder
    }
    if {[dict size $runs] == 0} {
        error "$caller: no CORNER=FOLDER given"
    }
    return $runs
}

proc plot::escape {text} {
    string map {& &amp; < &lt; > &gt;} $text
}

proc plot::y_of {value low high top span} {
    expr {$top + $span - (min(max($value, $low), $high) - $low) * $span / double($high - $low)}
}

proc plot::x_of {value low high left width} {
    expr {$left + ($value - $low) * $width / double($high - $low)}
}

proc plot::marker {shape x y} {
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

proc plot::corner_marker {corner x y} {
    variable markers
    if {![dict exists $markers $corner]} {
        error "plot: no marker for corner $corner"
    }
    marker [dict get $markers $corner] $x $y
}

proc plot::text {x y text {anchor ""}} {
    set attribute [expr {$anchor eq "" ? "" : " text-anchor=\"$anchor\""}]
    return "<text x=\"$x\" y=\"$y\"$attribute>[escape $text]</text>"
}

proc plot::line {x1 y1 x2 y2} {
    format {<line x1="%s" y1="%s" x2="%s" y2="%s" stroke="black"/>} $x1 $y1 $x2 $y2
}

proc plot::begin {width height title} {
    set svg {}
    lappend svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"DejaVu Sans\" font-size=\"12\">"
    lappend svg "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend svg [text [expr {$width / 2}] 24 $title middle]
    return $svg
}

# a panel's frame, vertical grid lines at the x positions given, its y ticks at the left and
# its label above

proc plot::panel {left top width span low high ticks label {grid {}}} {
    set svg {}
    # the renderer leaves out the stroke of a rect, so the frame is four lines
    set right [expr {$left + $width}]
    set bottom [expr {$top + $span}]
    foreach {x1 y1 x2 y2} [list $left $top $right $top $right $top $right $bottom \
        $right $bottom $left $bottom $left $bottom $left $top] {
        lappend svg [line $x1 $y1 $x2 $y2]
    }
    foreach x $grid {
        lappend svg [line $x $top $x [expr {$top + $span}]]
    }
    foreach tick $ticks {
        set y [y_of $tick $low $high $top $span]
        lappend svg [text [expr {$left - 6}] [expr {$y + 4}] $tick end]
    }
    lappend svg [text [expr {$left + 6}] [expr {$top - 5}] $label]
    return $svg
}

# one marker and name per corner, in a row from x

proc plot::legend {corners x y} {
    set svg {}
    foreach corner $corners {
        lappend svg [corner_marker $corner [expr {$x + 4}] [expr {$y - 4}]]
        lappend svg [text [expr {$x + 12}] $y $corner]
        incr x 90
    }
    return $svg
}

# the svg beside the png while it is converted, then removed. -strip leaves out the dates, so
# the same drawing gives the same file

proc plot::write {svg output} {
    lappend svg "</svg>"
    set vector [file rootname $output].svg
    set handle [open $vector w]
    puts $handle [join $svg \n]
    close $handle
    exec magick $vector -strip $output
    file delete $vector
    puts "wrote $output"
}
