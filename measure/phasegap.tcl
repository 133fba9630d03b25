package require Tcl 8.6
package provide phasegap 1.0

namespace eval phasegap {}

# times at which a waveform crosses a level, linearly interpolated

proc phasegap::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "phasegap: direction must be rise or fall, not $direction"
    }
    set found {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set up [expr {$previous_value < $level && $value >= $level}]
            set down [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# least gap from each phase falling to the next one rising, over a set
# of phases given in firing order; a negative gap is an overlap

proc phasegap::least_gap {times phases level} {
    if {[llength $phases] < 2} {
        error "phasegap: a set needs two phases or more"
    }
    set count [llength $phases]
    set least ""
    for {set k 0} {$k < $count} {incr k} {
        set this [lindex $phases $k]
        set next [lindex $phases [expr {($k + 1) % $count}]]
        set falls [crossings $times $this $level fall]
        set rises [crossings $times $next $level rise]
        if {[llength $falls] < 2 || [llength $rises] < 2} {
            error "phasegap: phase [expr {$k + 1}] or [expr {($k + 1) % $count + 1}] does not toggle"
        }
        # a fall within half a period of either end of the record may have lost its partner
        set period [expr {([lindex $falls end] - [lindex $falls 0]) / ([llength $falls] - 1)}]
        set first [expr {[lindex $times 0] + $period / 2.0}]
        set last [expr {[lindex $times end] - $period / 2.0}]
        foreach fall $falls {
            if {$fall < $first || $fall > $last} {
                continue
            }
            set nearest ""
            foreach rise $rises {
                if {$nearest eq "" || abs($rise - $fall) < abs($nearest - $fall)} {
                    set nearest $rise
                }
            }
            set gap [expr {$nearest - $fall}]
            if {$least eq "" || $gap < $least} {
                set least $gap
            }
        }
    }
    return $least
}
