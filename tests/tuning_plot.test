package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc tuning_plot.tcl]
source [file join $root tests cases solver_constants.tcl]

set constants [solver::read_constants [write_constants [makeFile {} tuning_constants.tcl]]]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-4 * abs($expected)}
}

# curves of the setting model

test attenuation-1 {transducer gain into 50 ohm, the shift slices off} -body {
    near [tuning::attenuation $constants 3 1] 29.4043
} -result 1

test delay-1 {one over 2 pi times the half width, at the reference bank} -body {
    near [tuning::delay_ns $constants 3 30] 12.4936
} -result 1

test shift-1 {centre less the clock, up and down, scaled to the bank} -body {
    list [near [tuning::offset_mhz $constants 0 0 30] 0.2] [near [tuning::offset_mhz $constants 7 1 30] -8.9] \
        [near [tuning::offset_mhz $constants 7 0 30] 9.3]
} -result {1 1 1}

test figures-1 {three figures, two series a corner, every code} -body {
    set figures [tuning::figures [dict create tt $constants ss_cold $constants]]
    lmap figure $figures {
        lassign $figure name quantity x_label codes low high ticks series
        list $name [dict keys $series] [dict keys [dict get $series ss_cold]] [llength [lindex [dict values [dict get $series tt]] 0]]
    }
} -result {{attenuation {tt ss_cold} {{cc 0} {cc 7}} 32} {delay {tt ss_cold} {{att 0} {att 31}} 32} {shift {tt ss_cold} {{shift_dn 0} {shift_dn 1}} 8}}

# inputs that must fail

test missing-1 {a run folder without constants fails} -body {
    solver::read_constants [file join [temporaryDirectory] no_run constants.tcl]
} -returnCodes error -match glob -result {solver: no constants file *}

test garbled-1 {an argument that is not CORNER=FOLDER fails} -body {
    plot::runs tuning_plot {tt=build/x ss_cold}
} -returnCodes error -result {tuning_plot: 'ss_cold' is not CORNER=FOLDER}

test garbled-2 {a corner with no marker fails} -body {
    plot::corner_marker ss_hot_low 0 0
} -returnCodes error -result {plot: no marker for corner ss_hot_low}

cleanupTests
