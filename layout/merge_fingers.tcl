#!/usr/bin/env tclsh
# usage: tclsh layout/merge_fingers.tcl EXTRACTED.spice MERGED.spice
#
# the fingers of one device become one card with m, the count of fingers, and the mean of
# their junction areas and perimeters, which simulates as the fingers apart do: the junction
# charge is linear in area and perimeter. one card with ng fingers and the summed junctions
# does not: the kit's multi-finger model gives a 24-finger switch about 1 fF less drain
# capacitance a finger than 24 single fingers (ac run of one switch at 100 mhz), and the
# channel cancelled 4 to 8 dB more on it than on the extraction itself

namespace eval merge_fingers {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
}

proc merge_fingers::number {text} {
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

proc merge_fingers::format_value {value unit} {
    set scale [dict get {u 1e-6 p 1e-12} $unit]
    return [format %.9g [expr {$value / $scale}]]$unit
}

# continuation lines joined to their card
proc merge_fingers::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# a mos card as a dict, or "" for any other card
proc merge_fingers::parse_mos {card} {
    variable mos_models
    set words [regexp -all -inline {\S+} $card]
    if {![string match -nocase x* [lindex $words 0]]} {return ""}
    set model [lindex $words 5]
    if {[lsearch -exact $mos_models $model] < 0} {return ""}
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "unparsed parameter '$word' in: $card"
        }
        dict set params [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {error "no $key in: $card"}
    }
    foreach key {w l ad as pd ps m ng} {
        if {[dict exists $params $key]} {
            dict set params $key [number [dict get $params $key]]
        }
    }
    return [dict create name [lindex $words 0] drain [lindex $words 1] gate [lindex $words 2] \
        source [lindex $words 3] bulk [lindex $words 4] model $model params $params]
}

proc merge_fingers::merge {text} {
    set cards [cards $text]
    if {[lsearch -regexp $cards {^\.subckt\s}] < 0 || [lsearch -regexp $cards {^\.ends\M}] < 0} {
        error "no .subckt ... .ends in the netlist"
    }

    # group fingers by model, terminals, length and finger width
    set order {}
    set before 0
    set unmerged 0
    foreach card $cards {
        set device [parse_mos $card]
        if {$device eq ""} {
            lappend order [list card $card]
            continue
        }
        incr before
        set params [dict get $device params]
        if {[dict exists $params m] && [dict get $params m] != 1} {
            lappend order [list card $card]
            incr unmerged
            continue
        }
        set ends [lsort [list [dict get $device drain] [dict get $device source]]]
        set others [dict remove $params w l ad as pd ps ng m]
        set key [list [dict get $device model] [dict get $device gate] [dict get $device bulk] $ends \
            [dict get $params l] [format %.6g [dict get $params w]] [dict_or $params ng 1] [lsort -stride 2 $others]]
        if {![info exists groups($key)]} {
            lappend order [list group $key]
            set groups($key) {}
        }
        lappend groups($key) $device
    }

    set lines {}
    foreach entry $order {
        lassign $entry kind value
        if {$kind eq "card"} {
            lappend lines $value
        } else {
            lappend lines [merged_card $groups($value)]
        }
    }
    return [list [join $lines \n] $before [expr {[array size groups] + $unmerged}]]
}

proc merge_fingers::dict_or {values key default} {
    if {[dict exists $values $key]} {return [dict get $values $key]}
    return $default
}

# one card for a group, m fingers of the first one's width with their mean junctions; a finger
# drawn the other way round adds its drain to the source side
proc merge_fingers::merged_card {devices} {
    set first [lindex $devices 0]
    set drain [dict get $first drain]
    set count [llength $devices]
    array set junction {ad 0.0 as 0.0 pd 0.0 ps 0.0}
    foreach device $devices {
        set params [dict get $device params]
        set flipped [expr {[dict get $device drain] ne $drain}]
        foreach {own other} {ad as as ad pd ps ps pd} {
            set target [expr {$flipped ? $other : $own}]
            set junction($target) [expr {$junction($target) + [dict_or $params $own 0.0]}]
        }
    }
    set params [dict get $first params]
    set card [list [dict get $first name] $drain [dict get $first gate] [dict get $first source] \
        [dict get $first bulk] [dict get $first model] \
        w=[format_value [dict get $params w] u] l=[format_value [dict get $params l] u] \
        ng=[expr {int([dict_or $params ng 1])}] m=$count \
        ad=[format_value [expr {$junction(ad) / $count}] p] as=[format_value [expr {$junction(as) / $count}] p] \
        pd=[format_value [expr {$junction(pd) / $count}] u] ps=[format_value [expr {$junction(ps) / $count}] u]]
    dict for {key value} [dict remove $params w l ad as pd ps ng m] {
        lappend card $key=$value
    }
    return [join $card " "]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh [info script] EXTRACTED.spice MERGED.spice"
        exit 2
    }
    lassign $argv input output
    if {[catch {
        set handle [open $input]
        set text [read $handle]
        close $handle
        lassign [merge_fingers::merge $text] merged before after
    } message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
    set handle [open $output w]
    puts $handle "* merged by layout/merge_fingers.tcl from $input"
    puts -nonewline $handle $merged
    close $handle
    puts "merge_fingers: $before mos fingers became $after instances"
}
