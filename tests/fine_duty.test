package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] benches fine_duty.tcl]

# a 1282 ps square wave with 30 ps edges, high for a given fraction, from a given start
proc square {high {start 100e-12} {periods 6}} {
    set period 1282e-12
    set edge 30e-12
    set width [expr {$high * $period}]
    set times {}
    set values {}
    set count [expr {int($periods * $period / 1e-12)}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * 1e-12}]
        set phase [expr {fmod($time - $start + 10 * $period, $period)}]
        if {$phase < $edge} {
            set value [expr {1.2 * $phase / $edge}]
        } elseif {$phase < $width} {
            set value 1.2
        } elseif {$phase < $width + $edge} {
            set value [expr {1.2 * (1.0 - ($phase - $width) / $edge)}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    list $times $values
}

proc near {a b} {
    expr {abs($a - $b) < 0.002}
}

test duty-known {a wave high for 56 % of its period reads 0.56} {
    lassign [square 0.56] times values
    near [duty::fraction $times $values 0.6] 0.56
} 1

test duty-inverted {the complement of that wave reads 0.44, so rises and falls are not swapped} {
    lassign [square 0.56] times values
    set inverted [lmap value $values {expr {1.2 - $value}}]
    near [duty::fraction $times $inverted 0.6] 0.44
} 1

test duty-start {a record that begins high gives the same duty} {
    lassign [square 0.3 -200e-12] times values
    near [duty::fraction $times $values 0.6] 0.3
} 1

test duty-error-order {the larger distance from 50 % is taken, in either order and on either side} {
    lmap pair {{0.56 0.47} {0.47 0.56} {0.44 0.53}} {
        expr {abs([duty::error_pct $pair] - 6.0) < 1e-9}
    }
} {1 1 1}

test duty-stuck {a wave that never toggles fails} -body {
    lassign [square 0.5] times values
    duty::fraction $times [lrepeat [llength $times] 1.2] 0.6
} -returnCodes error -match glob -result {*does not rise*}

test duty-garbled {a value that is no number fails} -body {
    lassign [square 0.5] times values
    lset values 40 abc
    duty::fraction $times $values 0.6
} -returnCodes error -match glob -result {*no number*}

test duty-lengths {times and values of different lengths fail} -body {
    lassign [square 0.5] times values
    duty::fraction $times [lrange $values 1 end] 0.6
} -returnCodes error -match glob -result {*times against*}

test duty-error-empty {no duties fail} -body {
    duty::error_pct {}
} -returnCodes error -match glob -result {*no duties*}

cleanupTests
