source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] solver equations.tcl]

# the isolation that an ideal second-order channel A·exp(-jφ)/(1 - jQ(f0/f - f/f0)) cancels,
# so its negative, sampled from 'from' to 'to' in equal steps

proc channel_isolation {gain centre q phase_deg frequency} {
    set phase [expr {$phase_deg * $::solver::pi / 180.0}]
    set k [expr {$q * ($centre / $frequency - $frequency / $centre)}]
    set real [expr {$gain * cos(-$phase)}]
    set imaginary [expr {$gain * sin(-$phase)}]
    set norm [expr {1.0 + $k * $k}]
    list [expr {-($real - $imaginary * $k) / $norm}] [expr {-($imaginary + $real * $k) / $norm}]
}

proc channel_response {path gain centre q phase_deg {from 760e6} {to 800e6} {step 100e3}} {
    set frequencies {}
    set values {}
    set count [expr {round(($to - $from) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$from + $index * $step}]
        lappend frequencies $frequency
        lappend values [channel_isolation $gain $centre $q $phase_deg $frequency]
    }
    set header "frequency_hz real imaginary: isolation cancelled by a channel of gain $gain, centre $centre Hz, Q $q, phase $phase_deg deg (tests/cases/solver_channel.tcl)"
    solver::write_response $path $header $frequencies $values
}

# group delay of that channel at one frequency, -d(angle)/dω

proc channel_delay {centre q frequency} {
    set k [expr {$q * ($centre / $frequency - $frequency / $centre)}]
    set omega [expr {2.0 * $::solver::pi * $frequency}]
    set ratio [expr {$frequency / $centre}]
    expr {$q * (1.0 + $ratio * $ratio) / ($omega * $ratio * (1.0 + $k * $k))}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh solver_channel.tcl PATH GAIN CENTRE_HZ Q PHASE_DEG ?FROM_HZ TO_HZ STEP_HZ?"
        exit 1
    }
    puts [channel_response {*}$argv]
}
