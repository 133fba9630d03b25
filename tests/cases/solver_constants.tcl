# constants of a synthetic canceller for the solver tests, loosely shaped on the tt codes of
# the cancel bench. no characterisation run made them.

proc synthetic_constants {} {
    set att_gain {}
    set att_conductance {}
    for {set att 0} {$att < 32} {incr att} {
        lappend att_gain [format %.6f [expr {1.0 / (1.0 + 0.1 * $att)}]]
        lappend att_conductance [format %.6f [expr {1.0 + 0.012 * $att}]]
    }
    set cc_gain {}
    for {set cc 0} {$cc < 8} {incr cc} {
        lappend cc_gain [format %.6f [expr {1.0 + 0.6 * $cc}]]
    }
    set fine_phase {}
    for {set fine 0} {$fine < 32} {incr fine} {
        lappend fine_phase [format %.4f [expr {0.0 - 3.5 * $fine - 0.01 * $fine * $fine}]]
    }
    dict create \
        clock_hz 780e6 \
        reference {att 3 cc 1 cb 30 quad 3 fine 10 shift 2 dn 0} \
        gain 0.0153 \
        phase_deg -75.0 \
        centre_hz 782.8e6 \
        halfwidth_hz 14.1e6 \
        c0_units 2.82 \
        att_gain $att_gain \
        cc_gain $cc_gain \
        att_conductance $att_conductance \
        zero_offset_hz 0.2e6 \
        shift_hz 1.3e6 \
        shift_conductance 0.05 \
        quad_step_deg -90.0 \
        fine_phase_deg $fine_phase
}

proc write_constants {path {constants ""}} {
    if {$constants eq ""} {
        set constants [synthetic_constants]
    }
    set handle [open $path w]
    puts $handle "# synthetic canceller constants, written by tests/cases/solver_constants.tcl"
    dict for {key value} $constants {
        puts $handle [list $key $value]
    }
    close $handle
    return $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh solver_constants.tcl PATH"
        exit 1
    }
    puts [write_constants [lindex $argv 0]]
}
