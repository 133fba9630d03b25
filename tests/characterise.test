package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches characterise.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# a clock-path table of the base channel: each phase low for a given time at a given start in
# each period, with linear edges of the given 0 to 100 % times, on a 10 ps step
proc clock_table {folder phases} {
    set period [expr {1.0 / 780e6}]
    set vdd 1.2
    file mkdir [file join $folder clock_path]
    set names {}
    foreach {name start low fall rise} $phases {
        lappend names v(${name}_b_base)
    }
    set handle [open [file join $folder clock_path table.txt] w]
    puts $handle "time [join $names]"
    for {set i 0} {$i <= 2000} {incr i} {
        set time [expr {10e-9 + $i * 10e-12}]
        set row [list [format %.6e $time]]
        foreach {name start low fall rise} $phases {
            set t [expr {$time - $period * floor($time / $period)}]
            set value $vdd
            foreach base [list [expr {$start - $period}] $start] {
                set x [expr {$t - $base}]
                if {$x >= -$fall / 2.0 && $x < $fall / 2.0} {
                    set value [expr {$vdd * (0.5 - $x / $fall)}]
                } elseif {$x >= $fall / 2.0 && $x < $low - $rise / 2.0} {
                    set value 0.0
                } elseif {$x >= $low - $rise / 2.0 && $x < $low + $rise / 2.0} {
                    set value [expr {$vdd * (0.5 + ($x - $low) / $rise)}]
                }
            }
            lappend row [format %.6e $value]
        }
        puts $handle [join $row]
    }
    close $handle
}

test line_fit_whole_numbers {a line through whole-number abscissas} -body {
    lassign [characterise::line_fit {0 1 2 3 4 5 6 7} [lmap x {0 1 2 3 4 5 6 7} {list [expr {1.5 + 0.25 * $x}] 0.0}]] intercept slope
    list [near [lindex $intercept 0] 1.5 1e-12] [near [lindex $slope 0] 0.25 1e-12]
} -result {1 1}

test pole_of_one_pole {the pole through three tones of a one-pole transfer} -body {
    set peak {0.01 -0.02}
    set tones {775e6 780e6 785e6}
    set transfers [lmap f $tones {tonefit::div $peak [list 1.0 [expr {($f - 781.5e6) / 12e6}]]}]
    set pole [characterise::pole_of $tones $transfers]
    list [near [dict get $pole centre] 781.5e6 1.0] [near [dict get $pole halfwidth] 12e6 1.0] \
        [near [tonefit::magnitude [tonefit::sub [dict get $pole peak] $peak]] 0.0 1e-12]
} -result {1 1 1}

test pulse_sources_keep_timing {each phase comes back as a pulse with its own start, width and edges} -setup {
    set folder [makeDirectory pulses]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.2
    set phases {}
    foreach set {tx rx} offset {0.0 40e-12} {
        foreach k {1 2 3 4} {
            lappend phases $set$k [expr {100e-12 + $offset + ($k - 1) * 320.5e-12}] 290e-12 80e-12 60e-12
        }
    }
    clock_table $folder $phases
} -body {
    set lines [split [characterise::pulse_sources] \n]
    set found {}
    foreach line $lines {
        regexp {^v(\w+) \S+ 0 pulse\(\{vdd\} 0 (\S+) (\S+) (\S+) (\S+) (\S+)\)$} $line -> name start fall rise width period
        set middle [expr {$start + $fall / 2.0}]
        set low [expr {$width + ($fall + $rise) / 2.0}]
        lappend found $name [expr {round($middle * 1e13)}] [expr {round($low * 1e13)}] \
            [expr {round($fall * 1e13)}] [expr {round($rise * 1e13)}]
    }
    set found
} -cleanup {
    removeDirectory pulses
} -result {tx1 1000 2900 800 600 tx2 4205 2900 800 600 tx3 7410 2900 800 600 tx4 10615 2900 800 600 rx1 1400 2900 800 600 rx2 4605 2900 800 600 rx3 7810 2900 800 600 rx4 11015 2900 800 600}

test pulse_sources_short_record {a phase with too few low times in the record is an error} -setup {
    set folder [makeDirectory flat]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.2
    set phases {}
    foreach set {tx rx} {
        foreach k {1 2 3 4} {
            lappend phases $set$k 100e-12 290e-12 80e-12 60e-12
        }
    }
    clock_table $folder $phases
    set handle [open [file join $folder clock_path table.txt] r]
    set text [read $handle]
    close $handle
    set lines [lrange [split [string trim $text] \n] 0 150]
    set handle [open [file join $folder clock_path table.txt] w]
    puts $handle [join $lines \n]
    close $handle
} -body {
    characterise::pulse_sources
} -cleanup {
    removeDirectory flat
} -returnCodes error -match glob -result {*whole low times*}

cleanupTests
