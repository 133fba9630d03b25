package require Tcl 8.6
set duty_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $duty_root measure phasegap.tcl]

namespace eval duty {}

# fraction of each whole period, rise to rise, that a waveform spends above a level,
# averaged over every whole period of the record

proc duty::fraction {times values level} {
    if {[llength $times] != [llength $values]} {
        error "duty: [llength $times] times against [llength $values] values"
    }
    foreach value [concat $times $values] {
        if {![string is double -strict $value]} {
            error "duty: '$value' is no number"
        }
    }
    set rises [phasegap::crossings $times $values $level rise]
    set falls [phasegap::crossings $times $values $level fall]
    if {[llength $rises] < 2} {
        error "duty: the waveform does not rise through $level twice"
    }
    set high 0.0
    set periods 0
    # crossings of one level alternate, so exactly one fall lies between two rises
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set fall [lsearch -inline -real -sorted -bisect $falls $stop]
        set high [expr {$high + ($fall - $start) / ($stop - $start)}]
        incr periods
    }
    expr {$high / $periods}
}

# the larger distance from 50 %, in percent, of a list of duties

proc duty::error_pct {duties} {
    if {[llength $duties] == 0} {
        error "duty: no duties"
    }
    set worst ""
    foreach duty $duties {
        if {![string is double -strict $duty] || $duty < 0 || $duty > 1} {
            error "duty: '$duty' is no fraction"
        }
        set distance [expr {abs(100.0 * $duty - 50.0)}]
        if {$worst eq "" || $distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

# the tests source this file for the procs above and stop here
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

source [file join $duty_root benches harness.tcl]

# the clock path of the top at fine 31, quad 0, where the ramps run longest
set outputs {v(di_a) v(dq_a)}
lassign [harness::open_deck fine_duty "fine_delay output duty at full code"] handle deck
set folder [file dirname $deck]
harness::clock_sources $handle
puts $handle "ven en_src 0 pwl(0 0 2n 0 2.03n {vdd})"
puts $handle "vhigh high 0 {vdd}"
harness::clock_channel $handle a 31 0
puts $handle ".save [join $outputs]"
puts $handle ".tran 10p 20n 12n"
puts $handle ".control"
puts $handle "set wr_vecnames"
puts $handle "set wr_singlescale"
puts $handle "run"
puts $handle "linearize [join $outputs]"
puts $handle "wrdata [file join $folder table.txt] [join $outputs]"
puts $handle ".endc"
puts $handle ".end"
close $handle
harness::run_all [list $deck]

set table [harness::table $deck]
set times [tonefit::column $table time]
set half [expr {[harness::setting SIGNOFF_VDD] / 2.0}]
set duties {}
foreach name {di dq} {
    set duty [duty::fraction $times [tonefit::column $table v(${name}_a)] $half]
    harness::figure ${name}_duty_pct [expr {100.0 * $duty}]
    lappend duties $duty
}
harness::figure duty_error_pct [duty::error_pct $duties]
