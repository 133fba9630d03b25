package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] measure tonefit.tcl]

set pi [expr {acos(-1.0)}]

proc samples {parts {step 5e-12} {count 20000} {start 0.0}} {
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {$start + $i * $step}]
        set value 0.0
        foreach {amplitude frequency phase} $parts {
            set value [expr {$value + $amplitude * cos(2.0 * $::pi * $frequency * $time + $phase)}]
        }
        lappend times $time
        lappend values $value
    }
    list $times $values
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc write_file {name text} {
    set path [makeFile {} $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# two tones 5 MHz apart over 100 ns with clock content
set clocked {0.3 775e6 0.4   0.1 785e6 -1.0   0.2 780e6 0.0   0.08 1.56e9 0.7   0.03 2.34e9 0.1}
lassign [samples $clocked] times values
set frequencies [tonefit::with_harmonics {775e6 785e6} 780e6 3e9]
set fitted [tonefit::fit $times $values $frequencies]

test fit-amplitude {each tone keeps its own amplitude, not half or twice} {
    list [near [tonefit::magnitude [tonefit::phasor $fitted 775e6]] 0.3 1e-6] \
         [near [tonefit::magnitude [tonefit::phasor $fitted 785e6]] 0.1 1e-6]
} {1 1}

test fit-phase-sign {a leading phase comes back positive} {
    list [near [tonefit::angle [tonefit::phasor $fitted 775e6]] 0.4 1e-6] \
         [near [tonefit::angle [tonefit::phasor $fitted 785e6]] -1.0 1e-6]
} {1 1}

test fit-clock {the clock harmonics are fitted apart from the tones} {
    list [near [tonefit::magnitude [tonefit::phasor $fitted 780e6]] 0.2 1e-6] \
         [near [tonefit::magnitude [tonefit::phasor $fitted 1560000000.0]] 0.08 1e-6]
} {1 1}

test fit-short-window {a tone 10 MHz off the clock is read over 30 ns with the clock fitted too} {
    lassign [samples {0.003 790e6 0.5   0.002 780e6 -0.3   0.001 1.56e9 0.2} 10e-12 3000 40e-9] times values
    set result [tonefit::fit $times $values [tonefit::with_harmonics {790e6} 780e6 3e9]]
    set tone [tonefit::phasor $result 790e6]
    list [near [tonefit::magnitude $tone] 0.003 1e-9] [near [tonefit::angle $tone] 0.5 1e-6]
} {1 1}

test fit-window {only the window is fitted} {
    lassign [samples {1.0 775e6 0.0} 5e-12 40000] times values
    set values [lmap time $times value $values {expr {$time < 100e-9 ? 5.0 : $value}}]
    set result [tonefit::fit $times $values {775e6 785e6} 100e-9 200e-9]
    near [tonefit::magnitude [tonefit::phasor $result 775e6]] 1.0 1e-6
} 1

test fit-clock-subtracted {a tone on the clock is read after the clock-only fit is taken away} {
    lassign [samples {0.2 780e6 0.3   0.05 780e6 1.2}] times both
    lassign [samples {0.2 780e6 0.3}] times clock
    set tone [tonefit::sub [tonefit::phasor [tonefit::fit $times $both {780e6}] 780e6] \
                           [tonefit::phasor [tonefit::fit $times $clock {780e6}] 780e6]]
    list [near [tonefit::magnitude $tone] 0.05 1e-9] [near [tonefit::angle $tone] 1.2 1e-9]
} {1 1}

test fit-too-short {a window too short to part the tones fails} -body {
    lassign [samples {1.0 775e6 0.0} 5e-12 4] times values
    tonefit::fit $times $values {775e6 785e6}
} -returnCodes error -match glob -result {*too few*}

test fit-singular {frequencies that the window cannot part fail} -body {
    lassign [samples {1.0 775e6 0.0} 5e-12 200] times values
    tonefit::fit $times $values {775e6 775.0001e6}
} -returnCodes error -match glob -result {*singular*}

test fit-bad-frequency {a frequency that is no positive number fails} -body {
    tonefit::fit {0 1 2} {0 1 2} {abc}
} -returnCodes error -match glob -result {*not positive*}

# group delay and centre

proc pole {frequency centre halfwidth {delay 0.0}} {
    set h [tonefit::div {1.0 0.0} [list 1.0 [expr {($frequency - $centre) / $halfwidth}]]]
    set turn [expr {-2.0 * $::pi * $frequency * $delay}]
    tonefit::mul $h [list [expr {cos($turn)}] [expr {sin($turn)}]]
}

test delay-pure {a pure 10 ns delay reads +10 ns in either order} {
    set h1 [pole 775e6 780e6 1e15 10e-9]
    set h2 [pole 785e6 780e6 1e15 10e-9]
    list [near [tonefit::delay 775e6 $h1 785e6 $h2] 10e-9 1e-15] \
         [near [tonefit::delay 785e6 $h2 775e6 $h1] 10e-9 1e-15]
} {1 1}

test delay-pole {a single pole of half width b has 1/(2 pi b) of delay at its centre} {
    set b 10e6
    set h1 [pole 779.9e6 780e6 $b]
    set h2 [pole 780.1e6 780e6 $b]
    near [tonefit::delay 779.9e6 $h1 780.1e6 $h2] [expr {1.0 / (2.0 * $::pi * $b)}] 1e-12
} 1

test delay-wrap {a phase step across the branch cut is unwrapped} {
    set h1 [pole 775e6 780e6 1e15 99e-9]
    set h2 [pole 785e6 780e6 1e15 99e-9]
    near [tonefit::delay 775e6 $h1 785e6 $h2] -1e-9 1e-15
} 1

test centre-offset {an off-centre pole is found from two tones in either order} {
    set h1 [tonefit::mul {0.3 -0.2} [pole 770e6 786e6 4e6]]
    set h2 [tonefit::mul {0.3 -0.2} [pole 790e6 786e6 4e6]]
    set one [tonefit::centre 770e6 $h1 790e6 $h2]
    set other [tonefit::centre 790e6 $h2 770e6 $h1]
    list [near [dict get $one centre] 786e6 1] [near [dict get $one halfwidth] 4e6 1] \
         [near [dict get $other centre] 786e6 1] [near [dict get $other halfwidth] 4e6 1]
} {1 1 1 1}

test centre-below {a centre below the tones comes out below} {
    set h1 [pole 770e6 768e6 5e6]
    set h2 [pole 790e6 768e6 5e6]
    near [dict get [tonefit::centre 770e6 $h1 790e6 $h2] centre] 768e6 1
} 1

# ring-down of one complex pole

proc ringing {tau rotation offset ripple} {
    set times {}
    set real {}
    set imaginary {}
    for {set i 0} {$i < 6000} {incr i} {
        set time [expr {$i * 10e-12}]
        set envelope [expr {exp(-$time / $tau) * 0.01}]
        set turn [expr {2.0 * $::pi * $rotation * $time}]
        set wiggle [expr {$ripple * cos(2.0 * $::pi * 780e6 * $time)}]
        lappend times $time
        lappend real [expr {[lindex $offset 0] + $envelope * cos($turn) + $wiggle}]
        lappend imaginary [expr {[lindex $offset 1] + $envelope * sin($turn) - $wiggle}]
    }
    list $times $real $imaginary
}

test decay-known {a 20 ns pole decays 21.7 dB in 50 ns, whatever its static offset and ripple} {
    lassign [ringing 20e-9 10e6 {0.002 -0.003} 0.004] times real imaginary
    set decay [tonefit::decay_db $times $real $imaginary 1e-9 50e-9 1.282e-9]
    expr {abs($decay - 20.0 * 50.0 / 20.0 / log(10.0)) < 0.3}
} 1

test decay-growing {a growing response reads negative} {
    lassign [ringing -40e-9 10e6 {0.0 0.0} 0.0] times real imaginary
    expr {[tonefit::decay_db $times $real $imaginary 1e-9 50e-9 1.282e-9] < 0}
} 1

test decay-window {a span beyond the samples fails} -body {
    lassign [ringing 20e-9 10e6 {0.0 0.0} 0.0] times real imaginary
    tonefit::decay_db $times $real $imaginary 30e-9 50e-9 1.282e-9
} -returnCodes error -match glob -result {*samples in the period*}

test pole-known {a 20 ns pole turning at 10 MHz is found whatever its static offset and ripple} {
    lassign [ringing 20e-9 10e6 {0.002 -0.003} 0.004] times real imaginary
    set pole [tonefit::pole $times $real $imaginary 1e-9 40e-9 [expr {1.0 / 780e6}]]
    list [expr {abs([dict get $pole rotation] - 10e6) < 0.02e6}] \
         [expr {abs([dict get $pole halfwidth] - 1.0 / (2.0 * $pi * 20e-9)) < 0.01e6}]
} {1 1}

test pole-down {a pole turning the other way reads a negative rotation} {
    lassign [ringing 20e-9 -9e6 {0.0 0.0} 0.004] times real imaginary
    set pole [tonefit::pole $times $real $imaginary 1e-9 40e-9 [expr {1.0 / 780e6}]]
    expr {abs([dict get $pole rotation] + 9e6) < 0.02e6}
} 1

test pole-short {a span of fewer than four periods fails} -body {
    lassign [ringing 20e-9 10e6 {0.0 0.0} 0.0] times real imaginary
    tonefit::pole $times $real $imaginary 1e-9 4e-9 [expr {1.0 / 780e6}]
} -returnCodes error -match glob -result {*at least 4 periods*}

test pole-beyond {a span beyond the samples fails} -body {
    lassign [ringing 20e-9 10e6 {0.0 0.0} 0.0] times real imaginary
    tonefit::pole $times $real $imaginary 30e-9 40e-9 [expr {1.0 / 780e6}]
} -returnCodes error -match glob -result {*end before the span*}

test pole-still {a state that does not move fails} -body {
    lassign [ringing 20e-9 10e6 {0.0 0.0} 0.0] times real imaginary
    set flat [lmap value $real {expr {0.0}}]
    tonefit::pole $times $flat $flat 1e-9 40e-9 [expr {1.0 / 780e6}]
} -returnCodes error -match glob -result {*does not move*}

# picking the worst

test worst-min {the least value is picked in either order} {
    list [tonefit::worst {a 1.5 b 2.5} min] [tonefit::worst {b 2.5 a 1.5} min]
} {{a 1.5} {a 1.5}}

test worst-max {the greatest value is picked in either order} {
    list [tonefit::worst {a 1.5 b 2.5} max] [tonefit::worst {b 2.5 a 1.5} max]
} {{b 2.5} {b 2.5}}

test worst-garbled {a case with no number fails} -body {
    tonefit::worst {a 1.5 b nan?} min
} -returnCodes error -match glob -result {*no number*}

test worst-empty {no case fails} -body {
    tonefit::worst {} min
} -returnCodes error -match glob -result {*no case*}

# one record fitted several ways

set settling {2.7e-3 775e6 0.2   90e-6 780e6 1.0   60e-6 785e6 -0.4   20e-6 790e6 0.9   0.02 1.56e9 0.0}
lassign [samples $settling 20e-12 10001 70e-9] times values
set ways [dict create \
    whole [list [tonefit::with_harmonics {775e6 780e6 785e6} 780e6 2e9] 70e-9 170e-9] \
    products [list [tonefit::with_harmonics {770e6 775e6 780e6 785e6 790e6} 780e6 2e9] 70e-9 170e-9] \
    late_start [list [tonefit::with_harmonics {770e6 775e6 780e6 785e6 790e6} 780e6 2e9] 90e-9 170e-9] \
    whole_cycles [list [tonefit::with_harmonics {775e6 780e6 785e6} 780e6 2e9] 70e-9 [expr {270e-9 - 10e-12}]] \
    out_of_order [list {1.56e9 790e6 775e6 785e6 770e6 780e6} 70e-9 170e-9]]
set each [tonefit::fit_each $times $values $ways]

test fit-each-known {a reading that fits every tone present reads each tone exactly, over either window} {
    lmap name {products late_start} {
        near [tonefit::magnitude [tonefit::phasor [dict get $each $name] 785e6]] 60e-6 1e-10
    }
} {1 1}

test fit-each-left-out {a 790 MHz product left out of a 100 ns fit moves the 785 MHz reading, a window of whole cycles does not} {
    set whole [tonefit::magnitude [tonefit::phasor [dict get $each whole] 785e6]]
    set cycles [tonefit::magnitude [tonefit::phasor [dict get $each whole_cycles] 785e6]]
    list [expr {abs($whole - 60e-6) > 2e-6}] [near $cycles 60e-6 0.2e-6]
} {1 1}

test fit-each-same {each reading equals a fit of its own frequencies over its own window} {
    lmap name {whole products late_start whole_cycles out_of_order} {
        lassign [dict get $ways $name] frequencies from to
        set alone [tonefit::fit $times $values $frequencies $from $to]
        set shared [dict get $each $name]
        set worst 0.0
        foreach frequency $frequencies {
            set error [tonefit::magnitude [tonefit::sub [tonefit::phasor $alone $frequency] [tonefit::phasor $shared $frequency]]]
            set worst [expr {max($worst, $error)}]
        }
        list [expr {$worst < 1e-12}] [expr {[dict get $alone samples] == [dict get $shared samples]}]
    }
} {{1 1} {1 1} {1 1} {1 1} {1 1}}

test fit-each-names {every reading comes back under its own name} {
    lsort [dict keys $each]
} {late_start out_of_order products whole whole_cycles}

test fit-each-edge {a window edge that is no number fails} -body {
    tonefit::fit_each $times $values [dict create whole [list {775e6} 70e-9 abc]]
} -returnCodes error -match glob -result {*no number*}

test fit-each-reversed {a window that ends before it starts fails} -body {
    tonefit::fit_each $times $values [dict create whole [list {775e6} 170e-9 70e-9]]
} -returnCodes error -match glob -result {*not after its start*}

test fit-each-short {a reading with a field missing fails} -body {
    tonefit::fit_each $times $values [dict create whole [list {775e6} 70e-9]]
} -returnCodes error -match glob -result {*frequencies, start and end*}

test fit-each-twice {a frequency listed twice in one reading fails} -body {
    tonefit::fit_each $times $values [dict create whole [list {775e6 775e6} 70e-9 170e-9]]
} -returnCodes error -match glob -result {*listed twice*}

test fit-each-outside {a window that holds too few samples fails} -body {
    tonefit::fit_each $times $values [dict create whole [list {775e6 785e6} 300e-9 400e-9]]
} -returnCodes error -match glob -result {*too few*}

test fit-each-empty {no reading fails} -body {
    tonefit::fit_each $times $values {}
} -returnCodes error -match glob -result {*no reading*}

# spread of a figure read several ways

test spread-min {the least value and the spread to the greatest, in either order} {
    list [tonefit::spread {whole 30.5 products 27.5 late 31.0} min] \
         [tonefit::spread {late 31.0 products 27.5 whole 30.5} min]
} {{products 27.5 3.5} {products 27.5 3.5}}

test spread-max {the greatest value and the spread to the least, in either order} {
    list [tonefit::spread {a 1.0 b 4.0} max] [tonefit::spread {b 4.0 a 1.0} max]
} {{b 4.0 3.0} {b 4.0 3.0}}

test spread-one {one reading has no spread} {
    tonefit::spread {whole 22.7} min
} {whole 22.7 0.0}

test spread-garbled {a reading with no number fails} -body {
    tonefit::spread {whole 22.7 products {}} min
} -returnCodes error -match glob -result {*no number*}

test spread-empty {no reading fails} -body {
    tonefit::spread {} min
} -returnCodes error -match glob -result {*no case*}

test spread-sense {a sense other than min or max fails} -body {
    tonefit::spread {a 1.0} least
} -returnCodes error -match glob -result {*min or max*}

# whole cycles

test departure-known {a phasor 1.1 times and 5 degrees ahead of its reference reads +0.828 dB and +5 degrees} {
    set reference [list [expr {0.3 * cos(-1.2)}] [expr {0.3 * sin(-1.2)}]]
    set value [list [expr {0.33 * cos(-1.2 + 5.0 * $pi / 180.0)}] [expr {0.33 * sin(-1.2 + 5.0 * $pi / 180.0)}]]
    lassign [tonefit::departure $value $reference] db deg
    list [near $db 0.8279 1e-4] [near $deg 5.0 1e-9]
} {1 1}

test departure-order {the reference against the phasor reads the opposite sign} {
    set reference [list [expr {0.3 * cos(-1.2)}] [expr {0.3 * sin(-1.2)}]]
    set value [list [expr {0.33 * cos(-1.2 + 5.0 * $pi / 180.0)}] [expr {0.33 * sin(-1.2 + 5.0 * $pi / 180.0)}]]
    lassign [tonefit::departure $reference $value] db deg
    list [near $db -0.8279 1e-4] [near $deg -5.0 1e-9]
} {1 1}

test departure-zero {a zero reference fails} -body {
    tonefit::departure {0.1 0.2} {0.0 0.0}
} -returnCodes error -match glob -result {*zero phasor*}

test largest-change-picks {the case that moved most is picked, whichever way it moved} {
    lassign [tonefit::largest_change {a 20.0 b 25.0 c 30.0} {a 20.1 b 24.2 c 30.5}] down down_move
    lassign [tonefit::largest_change {a 20.1 b 24.2 c 30.5} {a 20.0 b 25.0 c 30.0}] up up_move
    list $down [near $down_move 0.8 1e-9] $up [near $up_move 0.8 1e-9]
} {b 1 b 1}

test largest-change-order {the largest move is found in either order of the cases} {
    list [lindex [tonefit::largest_change {a 20.0 b 25.0} {a 21.0 b 25.5}] 0] \
         [lindex [tonefit::largest_change {b 25.0 a 20.0} {b 25.5 a 21.0}] 0]
} {a a}

test largest-change-missing {a case read only once fails} -body {
    tonefit::largest_change {a 20.0 b 25.0} {a 20.1}
} -returnCodes error -match glob -result {*hold the cases*}

test largest-change-garbled {a case that is no number fails} -body {
    tonefit::largest_change {a 20.0 b 25.0} {a 20.1 b 2x}
} -returnCodes error -match glob -result {*no number*}

test referred-move-known {a residual that moves by a thousandth of the leakage moves a 20 dB reading by 0.0864 dB} {
    lassign [tonefit::referred_move {a {0.01 0.0} b {0.02 0.01}} {a {0.01 0.001} b {0.02 0.0105}} 20] name move
    list $name [near $move 0.08643 1e-4]
} {a 1}

test referred-move-order {the largest move is found whichever reading comes first} {
    list [lindex [tonefit::referred_move {a {0.01 0.0} b {0.02 0.01}} {a {0.01 0.001} b {0.02 0.0105}} 20] 0] \
         [lindex [tonefit::referred_move {a {0.01 0.001} b {0.02 0.0105}} {a {0.01 0.0} b {0.02 0.01}} 20] 0] \
         [lindex [tonefit::referred_move {a {0.01 0.0} b {0.02 0.01}} {a {0.0105 0.0} b {0.02 0.012}} 20] 0]
} {a a b}

test referred-move-depth {the same move referred to 26 dB reads about twice as far as at 20 dB} {
    set at_20 [lindex [tonefit::referred_move {a {0.01 0.0}} {a {0.01 0.001}} 20] 1]
    set at_26 [lindex [tonefit::referred_move {a {0.01 0.0}} {a {0.01 0.001}} 26] 1]
    near [expr {$at_26 / $at_20}] 1.986 0.01
} 1

test referred-move-missing {a case read only once fails} -body {
    tonefit::referred_move {a {0.01 0.0} b {0.02 0.01}} {a {0.01 0.001}} 20
} -returnCodes error -match glob -result {*hold the cases*}

test referred-move-garbled {a case that is no phasor fails} -body {
    tonefit::referred_move {a {0.01 0.0}} {a {0.01}} 20
} -returnCodes error -match glob -result {*no phasor*}

test referred-move-depth-garbled {a depth that is no positive number fails} -body {
    tonefit::referred_move {a {0.01 0.0}} {a {0.01 0.001}} x
} -returnCodes error -match glob -result {*no positive number*}

test whole-cycles-tones {tones 5 MHz apart about a 780 MHz clock repeat together every 200 ns} {
    list [near [tonefit::whole_cycles {775e6 780e6 785e6 1560e6}] 200e-9 1e-18] \
         [near [tonefit::whole_cycles {1560e6 785e6 775e6}] 200e-9 1e-18]
} {1 1}

test whole-cycles-pair {tones 10 MHz apart repeat every 100 ns, one tone every period} {
    list [near [tonefit::whole_cycles {770e6 780e6}] 100e-9 1e-18] \
         [near [tonefit::whole_cycles {780e6}] [expr {1.0 / 780e6}] 1e-21]
} {1 1}

test whole-cycles-fraction {a frequency off the hertz grid fails} -body {
    tonefit::whole_cycles {775e6 780.0000005e6}
} -returnCodes error -match glob -result {*whole number of Hz*}

test whole-cycles-garbled {a frequency that is no positive number fails} -body {
    tonefit::whole_cycles {775e6 abc}
} -returnCodes error -match glob -result {*not positive*}

test whole-cycles-empty {no frequency fails} -body {
    tonefit::whole_cycles {}
} -returnCodes error -match glob -result {*no frequency*}

# image rejection

test mirror-sides {the mirror of a tone about the clock lies on its other side} {
    list [tonefit::mirror 775e6 780e6] [tonefit::mirror 785e6 780e6]
} {785000000.0 775000000.0}

test mirror-garbled {a tone that is no positive number fails} -body {
    tonefit::mirror {} 780e6
} -returnCodes error -match glob -result {*positive tone*}

test rejection-known {an image a sixtieth of the direct output, at any phase, is 35.56 dB down} {
    set direct {0.0 2.665e-3}
    set image [list [expr {-2.665e-3 / 60.0 * cos(1.1)}] [expr {2.665e-3 / 60.0 * sin(1.1)}]]
    list [near [tonefit::rejection $direct $image] [expr {20.0 * log10(60.0)}] 1e-9] \
         [near [tonefit::rejection $image $direct] [expr {-20.0 * log10(60.0)}] 1e-9]
} {1 1}

test rejection-fitted {the image of a fitted pair over whole cycles is read to 0.01 dB} {
    lassign [samples {2.665e-3 775e6 0.3   45e-6 785e6 -2.0   0.01 780e6 0.0   0.004 1.56e9 1.0} 20e-12 10000 70e-9] times values
    set window [tonefit::whole_cycles {775e6 785e6 780e6}]
    set result [tonefit::fit $times $values [tonefit::with_harmonics {775e6 785e6} 780e6 3e9] 70e-9 [expr {70e-9 + $window}]]
    near [tonefit::rejection [tonefit::phasor $result 775e6] [tonefit::phasor $result 785e6]] \
         [expr {20.0 * log10(2.665e-3 / 45e-6)}] 0.01
} 1

test rejection-zero {an image of nothing fails} -body {
    tonefit::rejection {1e-3 0.0} {0.0 0.0}
} -returnCodes error -match glob -result {*zero magnitude*}

test rejection-garbled {a phasor with a field missing fails} -body {
    tonefit::rejection {1e-3 0.0} {4.5e-5}
} -returnCodes error -match glob -result {*no phasor*}

# tables

test table-read {a wrdata table is read by vector name} {
    set path [write_file good.txt " time v(out) v(in)\n 0.0 1.0 2.0\n 1e-12 1.5 -2.5e-3\n 2e-12 2.0 3.0\n"]
    set table [tonefit::read_table $path]
    list [tonefit::column $table V(OUT)] [tonefit::column $table time]
} {{1.0 1.5 2.0} {0.0 1e-12 2e-12}}

test table-missing {a missing table fails} -body {
    tonefit::read_table /nonexistent/table.txt
} -returnCodes error -match glob -result {*no table*}

test table-garbled {a field that is no number fails} -body {
    tonefit::read_table [write_file garbled.txt " time v(out)\n 0.0 1.0\n 1e-12 1.#IND\n 2e-12 1.0\n"]
} -returnCodes error -match glob -result {*no number*}

test table-ragged {a short row fails} -body {
    tonefit::read_table [write_file ragged.txt " time v(out)\n 0.0 1.0\n 1e-12\n 2e-12 1.0\n"]
} -returnCodes error -match glob -result {*fields*}

test table-empty {a table with a header alone fails} -body {
    tonefit::read_table [write_file empty.txt " time v(out)\n"]
} -returnCodes error -match glob -result {*fewer than two rows*}

test table-vector {a vector that the table lacks fails} -body {
    tonefit::column [tonefit::read_table [write_file good.txt " time v(out)\n 0 1\n 1 2\n"]] v(rx)
} -returnCodes error -match glob -result {*no vector*}

cleanupTests
