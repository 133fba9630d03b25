#!/usr/bin/env tclsh
# usage: tclsh layout/area.tcl CORE_BOX.txt [CIRCUITS_DIR]
# CORE_BOX.txt holds the drawn core's width and height in um, as layout/core_box.py prints them

namespace eval area {
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    variable mos_models {sg13_lv_nmos sg13_lv_pmos}
    variable resistor_models {rppd rhigh}

    # footprint rules (um). a finger takes its gate length plus 0.38 um of contacted diffusion,
    # the pitch of the kit's generator at 0.13 um, with one more diffusion column at the end and
    # 0.18 um of poly end cap above and below. a resistor gets a 0.5 um contact head at each
    # end, and a cmim its 0.6 um metal5 enclosure on every side
    variable diffusion 0.38
    variable end_cap 0.18
    variable head 0.5
    variable enclosure 0.6

    # the drawn core's box is 1.8 times its device area counted this way; the blocks not drawn
    # hold more small devices and wiring, so they get 2
    variable factor 2.0
}

proc area::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc area::read_text {path} {
    if {![file readable $path]} {
        error "area: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# cards with continuations joined, inline comments and comment lines dropped

proc area::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "area: continuation before any card: $line"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

proc area::parameters {words card} {
    set params {}
    foreach word $words {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "area: unparsed parameter '$word' in: $card"
        }
        dict set params [string tolower $key] $value
    }
    return $params
}

proc area::size {params key card} {
    if {![dict exists $params $key]} {
        error "area: no $key in: $card"
    }
    set value [expr {[number [dict get $params $key]] * 1e6}]
    if {$value <= 0.0} {
        error "area: $key is not positive in: $card"
    }
    return $value
}

# device areas of every subcircuit in um2, by kind: mos, resistor, capacitor. plain c cards
# are wire estimates and count nothing

proc area::cells {text} {
    variable mos_models
    variable resistor_models
    variable diffusion
    variable end_cap
    variable head
    variable enclosure
    set cells [dict create]
    set current ""
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set cells $current {mos 0.0 resistor 0.0 capacitor 0.0 devices 0}
            continue
        }
        if {$first eq ".ends"} {
            set current ""
            continue
        }
        if {$current eq ""} {
            error "area: card outside a subcircuit: $card"
        }
        switch -glob -- $first {
            c* {
                continue
            }
            x* {}
            default {
                error "area: unknown card in $current: $card"
            }
        }
        set model ""
        set index 0
        foreach word $words {
            if {[string first = $word] >= 0} break
            set model $word
            incr index
        }
        set params [parameters [lrange $words $index end] $card]
        set count 1.0
        if {[dict exists $params m]} {
            set count [number [dict get $params m]]
        }
        set w [size $params w $card]
        set l [size $params l $card]
        if {$model in $mos_models} {
            set kind mos
            set fingers 1
            if {[dict exists $params ng]} {
                set fingers [expr {int([number [dict get $params ng]])}]
            }
            if {$fingers < 1} {
                error "area: ng is not a whole number from 1 in: $card"
            }
            set value [expr {($w / $fingers + 2.0 * $end_cap) * ($fingers * ($l + $diffusion) + $diffusion)}]
        } elseif {$model in $resistor_models} {
            set kind resistor
            set value [expr {$w * ($l + 2.0 * $head)}]
        } elseif {$model eq "cap_cmim"} {
            set kind capacitor
            set value [expr {($w + 2.0 * $enclosure) * ($l + 2.0 * $enclosure)}]
        } else {
            error "area: unknown device model '$model' in $current: $card"
        }
        dict with cells $current {
            set $kind [expr {[set $kind] + $count * $value}]
            incr devices
        }
    }
    if {$current ne ""} {
        error "area: subcircuit $current has no .ends"
    }
    if {[dict size $cells] == 0} {
        error "area: no subcircuit found"
    }
    return $cells
}

# instances of each cell in the top, which holds x cards only

proc area::instances {text top} {
    set counts [dict create]
    set found 0
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set found [expr {[lindex $words 1] eq $top}]
            continue
        }
        if {$first eq ".ends" || !$found} continue
        if {![string match x* $first]} {
            error "area: $top holds a card that is no instance: $card"
        }
        dict incr counts [lindex $words end]
    }
    if {[dict size $counts] == 0} {
        error "area: no instances of $top"
    }
    return $counts
}

proc area::core_box {path} {
    set words [regexp -all -inline {\S+} [read_text $path]]
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
        error "area: $path does not hold a width and a height"
    }
    lassign $words width height
    if {$width <= 0.0 || $height <= 0.0} {
        error "area: $path gives a box of $width by $height um"
    }
    return $words
}

# rows of {cell instances device_um2 area_mm2 source}, the drawn core first, then the total

proc area::table {circuits box {drawn npath_core}} {
    variable factor
    set cells [dict create]
    set top [file join $circuits canceller.spice]
    foreach path [lsort [glob -nocomplain -directory $circuits *.spice]] {
        if {$path eq $top} continue
        set cells [dict merge $cells [cells [read_text $path]]]
    }
    set counts [instances [read_text $top] canceller]
    lassign $box width height
    set rows {}
    set total 0.0
    dict for {cell count} $counts {
        if {![dict exists $cells $cell]} {
            error "area: canceller uses $cell, which no file in $circuits defines"
        }
        set one [dict get $cells $cell]
        set device [expr {$count * ([dict get $one mos] + [dict get $one resistor] + [dict get $one capacitor])}]
        if {$cell eq $drawn} {
            set mm2 [expr {$width * $height / 1e6}]
            set row [list $cell $count $device $mm2 drawn]
            set rows [linsert $rows 0 $row]
        } else {
            set mm2 [expr {$factor * $device / 1e6}]
            lappend rows [list $cell $count $device $mm2 estimate]
        }
        set total [expr {$total + $mm2}]
    }
    if {![dict exists $counts $drawn]} {
        error "area: the top has no $drawn"
    }
    lappend rows [list total "" "" $total ""]
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh [info script] CORE_BOX.txt \[CIRCUITS_DIR\]"
        exit 2
    }
    set circuits [file join [file dirname [file dirname [file normalize [info script]]]] circuits]
    if {[llength $argv] == 2} {
        set circuits [lindex $argv 1]
    }
    if {[catch {
        set box [area::core_box [lindex $argv 0]]
        set rows [area::table $circuits $box]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "drawn core box: %.1f x %.1f um" {*}$box]
    puts [format "%-12s %9s %12s %9s  %s" cell instances device_um2 area_mm2 source]
    foreach row $rows {
        lassign $row cell count device mm2 source
        set device [expr {$device eq "" ? "" : [format %.0f $device]}]
        puts [format "%-12s %9s %12s %9.4f  %s" $cell $count $device $mm2 $source]
    }
    puts "estimate: device area times $area::factor for every block but the drawn core"
}
