package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout area.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# device areas

test cells-1 {a finger pair, a resistor and two cmim units, wire estimate left out} -body {
    set leaf [dict get [area::cells [area::read_text [case area/leaf.spice]]] leaf]
    list [near [dict get $leaf mos] [expr {1.36 * 1.4}]] [near [dict get $leaf resistor] 5.0] \
        [near [dict get $leaf capacitor] [expr {2 * 11.2 * 11.2}]] [dict get $leaf devices]
} -result {1 1 1 3}

test cells-2 {fingers change the footprint, not only the width} -body {
    set one [dict get [area::cells ".subckt a x\nxm x x x x sg13_lv_nmos w=4u l=0.13u ng=1\n.ends a"] a]
    set four [dict get [area::cells ".subckt a x\nxm x x x x sg13_lv_nmos w=4u l=0.13u ng=4\n.ends a"] a]
    list [near [dict get $one mos] [expr {4.36 * 0.89}]] [near [dict get $four mos] [expr {1.36 * 2.42}]]
} -result {1 1}

# the whole table

test table-1 {drawn core from its box, the rest from device area times the factor} -body {
    set rows [area::table [case area] {100 50}]
    lassign [lindex $rows 0] cell count device mm2 source
    set first [list $cell $count [near $mm2 0.005] $source]
    lassign [lindex $rows 1] cell count device mm2 source
    set second [list $cell $count [near $device [expr {2 * 257.784}]] [near $mm2 [expr {2.0 * 2 * 257.784 / 1e6}]] $source]
    lassign [lindex $rows end] cell count device mm2
    list $first $second $cell [near $mm2 [expr {0.005 + 2.0 * 2 * 257.784 / 1e6}]]
} -result {{npath_core 1 1 drawn} {leaf 2 1 1 estimate} total 1}

test box-1 {the box file read as width and height} -body {
    area::core_box [case area_box.txt]
} -result {100 50}

# inputs that must fail

test missing-1 {a missing box file fails} -body {
    area::core_box [case area_no_such_box.txt]
} -returnCodes error -match glob -result {area: cannot read *}

test missing-2 {a circuits folder without the top fails} -body {
    area::table [case area_empty] {100 50}
} -returnCodes error -match glob -result {area: cannot read *canceller.spice}

test garbled-1 {a box file with words in it fails} -body {
    area::core_box [case area_box_garbled.txt]
} -returnCodes error -match glob -result {*does not hold a width and a height}

test garbled-2 {an unknown device model is never counted as nothing} -body {
    area::cells [area::read_text [case area_garbled.spice]]
} -returnCodes error -match glob -result {area: unknown device model 'npn13g2'*}

test garbled-3 {a transistor without a length fails} -body {
    area::cells [area::read_text [case area_no_length.spice]]
} -returnCodes error -match glob -result {area: no l in:*}

test garbled-4 {a cell the top uses but no file defines fails} -body {
    area::table [case area] {100 50} missing_core
} -returnCodes error -match glob -result {area: the top has no missing_core}

cleanupTests
