package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root solver codes.tcl]
source [file join $cases solver_channel.tcl]
source [file join $cases solver_constants.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] solver_codes_[pid]]
file delete -force $scratch
file mkdir $scratch

set constants_path [write_constants [file join $scratch constants.txt]]
set constants [solver::read_constants $constants_path]

# isolation that the canceller itself cancels exactly at a set of codes
proc canceller_response {path codes} {
    set model [solver::canceller $::constants $codes]
    set frequencies {}
    set values {}
    for {set index 0} {$index <= 400} {incr index} {
        set frequency [expr {760e6 + $index * 100e3}]
        lassign [solver::transfer $model $frequency] real imaginary
        lappend frequencies $frequency
        lappend values [list [expr {-$real}] [expr {-$imaginary}]]
    }
    solver::write_response $path "frequency_hz real imaginary: the synthetic canceller at $codes, negated (tests/solver_codes.test)" $frequencies $values
}

proc relative {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}

proc choose_channel {name gain centre q phase} {
    set path [channel_response [file join $::scratch $name.txt] $gain $centre $q $phase 740e6 820e6]
    solver::choose [solver::read_response $path] $::constants 780e6
}

# a result, or a dict holding the error, so that a failed solve fails its tests alone
proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [dict create error $result]
    }
    return $result
}

# round trips
set exact {att 6 cc 2 cb 22 quad 1 fine 9 shift 3 dn 1}
set exact_path [canceller_response [file join $scratch exact.txt] $exact]
set exact_pick [outcome {solver::choose [solver::read_response $exact_path] $constants 780e6}]

test round-trip-codes {the canceller's own isolation gives its codes back} {
    dict get $exact_pick codes
} $exact

test round-trip-residual {and a residual below -100 dB over 780 +-5 MHz} {
    expr {[dict get $exact_pick worst_db] > 100.0}
} 1

set extreme {att 31 cc 0 cb 4 quad 2 fine 0 shift 7 dn 0}
test round-trip-extreme {codes at the ends of their ranges come back too} {
    set path [canceller_response [file join $scratch extreme.txt] $extreme]
    dict get [solver::choose [solver::read_response $path] $constants 780e6] codes
} $extreme

test hold-cb {a held cb stays, and the other codes still come back} {
    set pick [solver::choose [solver::read_response $exact_path] $constants 780e6 {cb 22}]
    dict get $pick codes
} $exact

test hold-cb-moved {a cb held away from the best keeps that cb} {
    set pick [solver::choose [solver::read_response $exact_path] $constants 780e6 {cb 20}]
    dict get $pick codes cb
} 20

# trim on three tones, as the cancel bench gives it after its look in place
proc trim_by {degrees} {
    set radians [expr {$degrees * acos(-1.0) / 180.0}]
    lmap tone {775e6 780e6 785e6} {list $tone [expr {cos($radians)}] [expr {sin($radians)}]}
}

test trim-unity {unit factors on the three tones give the codes back} {
    dict get [solver::choose [solver::read_response $exact_path] $constants 780e6 {cc 2 cb 22} [trim_by 0.0]] codes
} $exact

test trim-fine-step {a factor of one fine step moves fine by one code the other way and nothing else} {
    set fine_phase [dict get $constants fine_phase_deg]
    set step [expr {[lindex $fine_phase 10] - [lindex $fine_phase 9]}]
    set pick [solver::choose [solver::read_response $exact_path] $constants 780e6 {cc 2 cb 22} [trim_by [expr {-$step}]]]
    dict get $pick codes
} [dict replace $exact fine 10]

test trim-garbled {a trim entry that is not frequency, real and imaginary is refused} -body {
    solver::choose [solver::read_response $exact_path] $constants 780e6 {} {{780e6 1.0}}
} -returnCodes error -match glob -result {*trim entry*}

test trim-outside {a trim frequency outside the response is refused} -body {
    solver::choose [solver::read_response $exact_path] $constants 780e6 {} {{700e6 1.0 0.0}}
} -returnCodes error -match glob -result {*needs two samples*}

test hold-unknown {only att, cc and cb can be held} -body {
    solver::choose [solver::read_response $exact_path] $constants 780e6 {fine 3}
} -returnCodes error -match glob -result {*only att, cc and cb*}

set channel_pick [outcome {choose_channel channel 0.016 781.5e6 28 40}]
set window [outcome {solver::window [solver::read_response [file join $scratch channel.txt]] 780e6 5e6}]

test channel-cancelled {a second-order channel near the tt codes is cancelled by 25 dB or more over 780 +-5 MHz} {
    expr {[dict get $channel_pick worst_db] >= 25.0}
} 1

test channel-residual {the printed cancellation is the model's worst |H + T| / |H| over the window} {
    set worst 0.0
    set model [dict get $channel_pick model]
    set theta [expr {[dict get $model phase_deg] * acos(-1.0) / 180.0}]
    foreach {frequency real imaginary size} $window {
        set x [expr {($frequency - [dict get $model centre_hz]) / [dict get $model halfwidth_hz]}]
        set tr [expr {[dict get $model gain] * (cos($theta) + $x * sin($theta)) / (1.0 + $x * $x)}]
        set ti [expr {[dict get $model gain] * (sin($theta) - $x * cos($theta)) / (1.0 + $x * $x)}]
        set worst [expr {max($worst, hypot($real + $tr, $imaginary + $ti) / $size)}]
    }
    expr {abs(-20.0 * log10($worst) - [dict get $channel_pick worst_db]) < 1e-6}
} 1

test channel-local-minimum {no single code one step away lowers the residual} {
    set codes [dict get $channel_pick codes]
    set best [solver::residual $window [solver::canceller $constants $codes]]
    set better {}
    dict for {name count} $solver::ranges {
        foreach step {-1 1} {
            set value [expr {[dict get $codes $name] + $step}]
            if {$value < 0 || $value >= $count} continue
            set trial [dict replace $codes $name $value]
            if {[solver::residual $window [solver::canceller $constants $trial]] < $best} {
                lappend better $trial
            }
        }
    }
    set better
} {}

test channel-model-codes {the model at the chosen codes follows the constants' laws} {
    set codes [dict get $channel_pick codes]
    set model [dict get $channel_pick model]
    set scale [expr {(2.82 + 30) / (2.82 + [dict get $codes cb])}]
    set sign [expr {[dict get $codes dn] ? -1 : 1}]
    set loading [expr {1.0 + 0.012 * [dict get $codes att] + 0.05 * ([dict get $codes shift] - 2)}]
    set gain [expr {0.0153 * (1.0 + 0.012 * [dict get $codes att]) / $loading \
        * (1.0 + 0.3) / (1.0 + 0.1 * [dict get $codes att]) * (1.0 + 0.6 * [dict get $codes cc]) / 1.6}]
    set halfwidth [expr {14.1e6 * $loading / 1.036 * $scale}]
    set centre [expr {780e6 + (0.2e6 + $sign * [dict get $codes shift] * 1.3e6) * $scale}]
    list [expr {[relative [dict get $model gain] $gain] < 1e-5}] \
         [expr {[relative [dict get $model halfwidth_hz] $halfwidth] < 1e-5}] \
         [expr {abs([dict get $model centre_hz] - $centre) < 1.0}]
} {1 1 1}

test shift-loading {each shift code loads the baseband, whatever its direction} {
    set low [solver::canceller $constants {att 3 cc 1 cb 30 quad 3 fine 10 shift 0 dn 0}]
    set high [solver::canceller $constants {att 3 cc 1 cb 30 quad 3 fine 10 shift 4 dn 1}]
    list [format %.4f [expr {[dict get $high halfwidth_hz] / [dict get $low halfwidth_hz]}]] \
         [format %.4f [expr {[dict get $high gain] / [dict get $low gain]}]]
} [list [format %.4f [expr {(1.036 + 0.1) / (1.036 - 0.1)}]] [format %.4f [expr {(1.036 - 0.1) / (1.036 + 0.1)}]]]

# targets out of reach
test reach-delay {40 ns of delay, past cb 31, is an error that names the delay and its range} -body {
    choose_channel long 0.016 780e6 98 40
} -returnCodes error -match glob -result {solver: delay out of reach: the channel needs 39.99 ns * att and cb reach 0.62 to 13.39 ns}

test reach-delay-code {the error code names the parameter} {
    catch {choose_channel long 0.016 780e6 98 40}
    lrange $::errorCode 0 2
} {SOLVER REACH delay}

test reach-gain {a gain past the strongest att and cc is an error with its range} -body {
    choose_channel strong 0.2 780e6 28 40
} -returnCodes error -match glob -result {solver: gain out of reach: the channel needs -13.98 dB; att and cc reach -51.82 to -22.87 dB}

test reach-gain-weak {a gain below the weakest att and cc is an error too} -body {
    choose_channel weak 0.0005 780e6 28 40
} -returnCodes error -match glob -result {solver: gain out of reach:*}

test reach-centre {a centre past the shift range is an error with the range at its cb} -body {
    choose_channel high 0.016 800e6 28 40
} -returnCodes error -match glob -result {solver: centre out of reach: the channel is centred at 800.000 MHz; shift reaches * MHz at cb *}

test reach-phase {a phase in a hole between quadrants, with 2.5 deg fine steps, is an error} -body {
    set narrow [synthetic_constants]
    set steps {}
    for {set fine 0} {$fine < 32} {incr fine} {
        lappend steps [expr {-2.5 * $fine}]
    }
    dict set narrow fine_phase_deg $steps
    set narrow_constants [solver::read_constants [write_constants [file join $scratch narrow.txt] $narrow]]
    set hole [expr {0.5 * ([solver::angle $narrow_constants 2 31] + [solver::angle $narrow_constants 3 0])}]
    set response [channel_response [file join $scratch hole.txt] 0.016 781.5e6 28 [expr {-$hole}] 740e6 820e6]
    solver::choose [solver::read_response $response] $narrow_constants 780e6
} -returnCodes error -match glob -result {solver: phase out of reach:*quad 0:*}

test window-short {a response that does not cover 780 +-5 MHz is refused} -body {
    solver::choose [solver::read_response [file join $cases solver_valid.txt]] $constants 780e6
} -returnCodes error -match glob -result {*covers only*}

# constants files
proc broken {name key value} {
    set constants [synthetic_constants]
    if {$value eq "-"} {
        dict unset constants $key
    } else {
        dict set constants $key $value
    }
    solver::read_constants [write_constants [file join $::scratch $name.txt] $constants]
}

test constants-missing {a missing constants file fails} -body {
    solver::read_constants [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {*no constants file*}

test constants-not-dict {a constants file that is no dict fails} -body {
    set path [file join $scratch odd.txt]
    set handle [open $path w]
    puts $handle "clock_hz 780e6 gain"
    close $handle
    solver::read_constants $path
} -returnCodes error -match glob -result {*not a Tcl dict*}

test constants-no-key {a constants file without a key fails and names it} -body {
    broken no_key shift_hz -
} -returnCodes error -match glob -result {*has no shift_hz}

test constants-unknown-key {an unknown key fails} -body {
    broken unknown shift_mhz 1.3
} -returnCodes error -match glob -result {*unknown key 'shift_mhz'}

test constants-short-table {a table of the wrong length fails} -body {
    broken short att_gain {1.0 0.9 0.8}
} -returnCodes error -match glob -result {*att_gain must hold 32 numbers}

test constants-reference {a reference code out of range fails} -body {
    broken reference reference {att 3 cc 8 cb 30 quad 3 fine 10 shift 2 dn 0}
} -returnCodes error -match glob -result {*cc = 8 is outside 0 to 7}

test constants-centre {a reference centre that disagrees with the shift law fails} -body {
    broken centre centre_hz 784e6
} -returnCodes error -match glob -result {*centre_hz*disagrees*}

# command line
test command-codes {the command prints the codes and the target as name = value lines} {
    set output [exec tclsh [file join $root solver codes.tcl] $exact_path $constants_path 780e6]
    set values [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $name $value
    }
    list [dict filter $values key att cc cb quad fine shift dn] [expr {[dict get $values cancel_worst_db] > 100.0}] \
        [dict exists $values q] [dict exists $values delay_ns]
} [list $exact 1 1 1]

test command-reach {an out-of-reach target stops the command with the error} -body {
    set path [channel_response [file join $scratch long.txt] 0.016 780e6 98 40 740e6 820e6]
    exec tclsh [file join $root solver codes.tcl] $path $constants_path 780e6
} -returnCodes error -match glob -result {solver: delay out of reach:*}

test command-frequency {a frequency that is no number stops the command} -body {
    exec tclsh [file join $root solver codes.tcl] $exact_path $constants_path 780MHz
} -returnCodes error -match glob -result {*not a positive number*}

file delete -force $scratch
cleanupTests
