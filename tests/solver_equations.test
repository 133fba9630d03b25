package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $cases solver_channel.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] solver_equations_[pid]]
file delete -force $scratch
file mkdir $scratch

proc solve {name gain centre q phase frequency} {
    set path [channel_response [file join $::scratch $name.txt] $gain $centre $q $phase]
    solver::channel [solver::read_response $path] $frequency
}

proc relative {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}

proc angle_miss {value expected} {
    set miss [expr {$value - $expected}]
    expr {abs($miss - 360.0 * round($miss / 360.0))}
}

# a result, or a dict holding the error, so that a failed solve fails its tests alone
proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [dict create error $result]
    }
    return $result
}

# channels with the centre above and below 780 mhz, and at it
set above [outcome {solve above 0.02 783e6 35 60 780e6}]
set below [outcome {solve below 0.013 776.5e6 42 60 780e6}]
set centred [outcome {solve centred 0.03 780e6 28 -150 780e6}]

test channel-above-gain {a channel 3 MHz above the frequency gives its gain back within 1%} {
    expr {[relative [dict get $above gain] 0.02] < 0.01}
} 1

test channel-above-centre {its centre within 1% of its half bandwidth} {
    expr {abs([dict get $above centre_hz] - 783e6) < 0.01 * 783e6 / (2 * 35)}
} 1

test channel-above-q {its Q within 1%} {
    expr {[relative [dict get $above q] 35] < 0.01}
} 1

test channel-above-phase {its phase of 60 deg within 1 deg, not 120 deg} {
    expr {[angle_miss [dict get $above phase_deg] 60.0] < 1.0}
} 1

test channel-above-delay {its group delay at 780 MHz, positive, within 1%} {
    expr {[relative [dict get $above delay_s] [channel_delay 783e6 35 780e6]] < 0.01}
} 1

test channel-below {a channel 3.5 MHz below gives gain, centre, Q, phase and delay back} {
    list [expr {[relative [dict get $below gain] 0.013] < 0.01}] \
         [expr {abs([dict get $below centre_hz] - 776.5e6) < 0.01 * 776.5e6 / (2 * 42)}] \
         [expr {[relative [dict get $below q] 42] < 0.01}] \
         [expr {[angle_miss [dict get $below phase_deg] 60.0] < 1.0}] \
         [expr {[relative [dict get $below delay_s] [channel_delay 776.5e6 42 780e6]] < 0.01}]
} {1 1 1 1 1}

test channel-centred {a channel solved at its own centre gives gain, centre, Q, phase and delay back} {
    list [expr {[relative [dict get $centred gain] 0.03] < 0.01}] \
         [expr {abs([dict get $centred centre_hz] - 780e6) < 0.01 * 780e6 / (2 * 28)}] \
         [expr {[relative [dict get $centred q] 28] < 0.01}] \
         [expr {[angle_miss [dict get $centred phase_deg] -150.0] < 1.0}] \
         [expr {[relative [dict get $centred delay_s] [expr {28 / (acos(-1.0) * 780e6)}]] < 0.01}]
} {1 1 1 1 1}

test channel-between-samples {a frequency between samples is solved as well as one on a sample} {
    set between [solve between 0.02 783e6 35 60 780.03e6]
    list [expr {[relative [dict get $between q] 35] < 0.01}] \
         [expr {[relative [dict get $between delay_s] [channel_delay 783e6 35 780.03e6]] < 0.01}]
} {1 1}

test response-delays {the response's own delay peaks at the channel's centre} {
    set response [solver::read_response [file join $scratch above.txt]]
    set peak 0.0
    foreach {frequency delay} [solver::delays $response 775e6 790e6] {
        if {$delay > $peak} {
            set peak $delay
            set where $frequency
        }
    }
    list [expr {abs($where - 783e6) <= 100e3}] [expr {[relative $peak [channel_delay 783e6 35 783e6]] < 0.01}]
} {1 1}

# response files
test response-valid {a well-formed file of eight samples is read in order} {
    set response [solver::read_response [file join $cases solver_valid.txt]]
    list [llength [dict get $response frequencies]] [lindex [dict get $response frequencies] 0]
} {8 7.796000e+08}

test response-missing {a missing file fails} -body {
    solver::read_response [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {*no response file*}

test response-empty {an empty file fails} -body {
    solver::read_response [file join $cases solver_empty.txt]
} -returnCodes error -match glob -result {*is empty*}

test response-header-only {a header without samples fails} -body {
    solver::read_response [file join $cases solver_header_only.txt]
} -returnCodes error -match glob -result {*no samples*}

test response-no-header {a file that starts with a sample fails} -body {
    solver::read_response [file join $cases solver_no_header.txt]
} -returnCodes error -match glob -result {*no header line*}

test response-garbled {a garbled row fails and is named by its line} -body {
    solver::read_response [file join $cases solver_garbled.txt]
} -returnCodes error -match glob -result {*line 5 is not three numbers*}

test response-unordered {a frequency that falls back fails} -body {
    solver::read_response [file join $cases solver_unordered.txt]
} -returnCodes error -match glob -result {*line 6*strictly increase*}

test response-repeated {a repeated frequency fails} -body {
    solver::read_response [file join $cases solver_repeated.txt]
} -returnCodes error -match glob -result {*line 6*strictly increase*}

test response-edge {a frequency without two samples on each side fails} -body {
    solver::channel [solver::read_response [file join $cases solver_valid.txt]] 779.65e6
} -returnCodes error -match glob -result {*needs two samples on each side*}

test response-coarse {a response sampled too coarsely to unwrap its phase fails} -body {
    set path [channel_response [file join $scratch coarse.txt] 0.02 780e6 80 60 740e6 820e6 10e6]
    solver::channel [solver::read_response $path] 780e6
} -returnCodes error -match glob -result {*too coarsely*}

file delete -force $scratch
cleanupTests
