package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout merge_fingers.tcl]

proc case {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc merged {name} {
    lassign [merge_fingers::merge [case $name]] text before after
    return [list [split $text \n] $before $after]
}

proc card {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {return $line}
    }
    return ""
}

proc param {card key} {
    foreach word [lrange $card 6 end] {
        if {[regexp "^$key=(.*)\$" $word -> value]} {return [merge_fingers::number $value]}
    }
    return ""
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

# counts

test counts-1 {eight fingers become five instances} -body {
    lrange [merged merge_fingers_core.spice] 1 2
} -result {8 5}

test counts-2 {every other card is kept as written} -body {
    set lines [lindex [merged merge_fingers_core.spice] 0]
    list [card $lines X8] [card $lines X9] [card $lines C0] [card $lines C1] [lsearch -exact $lines {.ends core}]
} -result {{X8 bank node cap_cmim l=34.34u w=34.34u} {X9 bank node cap_cmim l=34.34u w=34.34u} {C0 out vss 1.5f} {C1 node bank 2.25f} 11}

# widths, fingers and junctions: m fingers of one width with their mean junctions

test inverter-1 {two nmos fingers, one on a continuation line} -body {
    set x0 [card [lindex [merged merge_fingers_core.spice] 0] X0]
    list [lrange $x0 0 5] [near [param $x0 w] 2e-6] [expr {[param $x0 ng] == 1}] [expr {[param $x0 m] == 2}] \
        [near [param $x0 ad] 0.5e-12] [near [param $x0 as] 0.8e-12] [near [param $x0 pd] 3e-6] [near [param $x0 ps] 4e-6]
} -result {{X0 out in vss vss sg13_lv_nmos} 1 1 1 1 1 1 1}

test switch-1 {a finger drawn the other way round adds its drain to the source side} -body {
    set x2 [card [lindex [merged merge_fingers_core.spice] 0] X2]
    list [lrange $x2 0 5] [near [param $x2 w] 5e-6] [expr {[param $x2 ng] == 1}] [expr {[param $x2 m] == 3}] \
        [near [param $x2 ad] 2e-12] [near [param $x2 as] [expr {7e-12 / 3.0}]] [near [param $x2 pd] 6.4e-6] [near [param $x2 ps] 6.8e-6]
} -result {{X2 node out bank vss sg13_lv_nmos} 1 1 1 1 1 1 1}

test switch-2 {merged cards are gone} -body {
    set lines [lindex [merged merge_fingers_core.spice] 0]
    list [card $lines X3] [card $lines X4] [card $lines X5]
} -result {{} {} {}}

# what must stay apart

test apart-1 {another gate or another length is another instance} -body {
    set lines [lindex [merged merge_fingers_core.spice] 0]
    list [expr {[param [card $lines X1] m] == 1}] [expr {[param [card $lines X6] m] == 1}] \
        [expr {[param [card $lines X7] m] == 1}] [near [param [card $lines X7] l] 0.26e-6]
} -result {1 1 1 1}

test apart-2 {pmos keeps its bulk and parameters} -body {
    set x1 [card [lindex [merged merge_fingers_core.spice] 0] X1]
    list [lrange $x1 0 5] [lindex $x1 end]
} -result {{X1 vdd in out vdd sg13_lv_pmos} pre_layout=0}

# bad input

test bad-1 {a width that is no number fails} -body {
    merge_fingers::merge [case merge_fingers_garbled.spice]
} -returnCodes error -match glob -result {not a number: twou}

test bad-2 {a finger with no length fails} -body {
    merge_fingers::merge [case merge_fingers_no_length.spice]
} -returnCodes error -match glob -result {no l in:*}

test bad-3 {a netlist with no .ends fails} -body {
    merge_fingers::merge [case merge_fingers_no_ends.spice]
} -returnCodes error -result {no .subckt ... .ends in the netlist}

test bad-4 {an empty netlist fails} -body {
    merge_fingers::merge ""
} -returnCodes error -result {no .subckt ... .ends in the netlist}

test bad-5 {a missing file fails with a non-zero exit} -body {
    set status [catch {exec tclsh [file join $root layout merge_fingers.tcl] \
        [file join $root tests cases no_such_netlist.spice] [file join [temporaryDirectory] merged.spice]} message]
    list $status [string match "*merge_fingers:*" $message]
} -result {1 1}

cleanupTests
