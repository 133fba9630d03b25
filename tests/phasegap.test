package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] measure phasegap.tcl]

# four 25% phases of a 1282 ps period with trapezoid edges and a set gap
proc phases {gap {edge 30e-12} {skew {0 0 0 0}}} {
    set period 1282e-12
    set width [expr {$period / 4.0 - $gap}]
    set times {}
    for {set i 0} {$i <= 5000} {incr i} {
        lappend times [expr {$i * 1e-12}]
    }
    set waves {}
    foreach k {0 1 2 3} {
        set start [expr {$k * $period / 4.0 + $gap / 2.0 + [lindex $skew $k]}]
        set wave {}
        foreach time $times {
            set phase [expr {fmod($time - $start + 10 * $period, $period)}]
            if {$phase < $edge} {
                set value [expr {$phase / $edge}]
            } elseif {$phase < $width} {
                set value 1.0
            } elseif {$phase < $width + $edge} {
                set value [expr {1.0 - ($phase - $width) / $edge}]
            } else {
                set value 0.0
            }
            lappend wave $value
        }
        lappend waves $wave
    }
    list $times $waves
}

proc near {a b} {
    expr {abs($a - $b) < 0.5e-12}
}

test gap-known {a 25 ps gap reads 25 ps} {
    lassign [phases 25e-12] times waves
    near [phasegap::least_gap $times $waves 0.5] 25e-12
} 1

test gap-overlap {an overlap reads negative} {
    lassign [phases -10e-12] times waves
    near [phasegap::least_gap $times $waves 0.5] -10e-12
} 1

test gap-worst {the least gap of the set is found, wherever it lies} {
    lassign [phases 25e-12 30e-12 {0 0 -8e-12 0}] times waves
    set one [phasegap::least_gap $times $waves 0.5]
    lassign [phases 25e-12 30e-12 {0 -8e-12 0 0}] times waves
    set other [phasegap::least_gap $times $waves 0.5]
    list [near $one 17e-12] [near $other 17e-12]
} {1 1}

test gap-record-ends {a fall whose partner lies past the end of the record is left out} {
    lassign [phases 25e-12] times waves
    set cut 4180
    set times [lrange $times 0 $cut]
    set waves [lmap wave $waves {lrange $wave 0 $cut}]
    near [phasegap::least_gap $times $waves 0.5] 25e-12
} 1

test gap-order {phases out of firing order give another answer} {
    lassign [phases 25e-12] times waves
    set swapped [list [lindex $waves 1] [lindex $waves 0] [lindex $waves 2] [lindex $waves 3]]
    expr {[phasegap::least_gap $times $swapped 0.5] < 0}
} 1

test crossing-edges {rising and falling crossings are told apart} {
    set times {0 1 2 3 4}
    set values {0 1 1 0 0}
    list [phasegap::crossings $times $values 0.5 rise] [phasegap::crossings $times $values 0.5 fall]
} {0.5 2.5}

test gap-stuck {a phase that does not toggle fails} -body {
    lassign [phases 25e-12] times waves
    lset waves 2 [lrepeat [llength $times] 0.0]
    phasegap::least_gap $times $waves 0.5
} -returnCodes error -match glob -result {*does not toggle*}

test crossing-direction {a direction other than rise or fall fails} -body {
    phasegap::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*direction*}

cleanupTests
