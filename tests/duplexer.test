package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure spicerun.tcl]

# the same ac deck on either duplexer, its include pointed at the case

proc duplexer_figures {case} {
    set cases [file join $::root tests cases]
    set handle [open [file join $cases duplexer_ac.sp] r]
    set text [read $handle]
    close $handle
    if {![regsub -line {^\.include duplexer\.spice$} $text ".include \"[file join $cases $case.spice]\"" text]} {
        error "duplexer test: the ac deck includes no duplexer"
    }
    set folder [file join $::root build tests $case]
    file mkdir $folder
    set deck [file join $folder duplexer_ac.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set values [spicerun::values [spicerun::run $deck $folder]]
    set figures [dict create]
    foreach name {isolation_db s21_isolation_db coil_q} {
        dict set figures $name [spicerun::value $values $name]
    }
    dict set figures delay_ns [expr {[spicerun::value $values delay_peak_ns] * 1e9}]
    puts [format "%s: peak isolation %.2f dB (short-circuit rx port), %.2f dB (S21 into 50 ohm), peak group delay %.2f ns, coil Q %.1f" \
              $case [dict get $figures isolation_db] [dict get $figures s21_isolation_db] [dict get $figures delay_ns] [dict get $figures coil_q]]
    return $figures
}

set duplexer [duplexer_figures duplexer]
set harsher [duplexer_figures duplexer_shunt_port]

test duplexer-isolation {the strongest tx-band short-circuit leakage is 30 dB down} {
    expr {abs([dict get $duplexer isolation_db] - 30.0) <= 1.0}
} 1

test duplexer-delay {the peak tx-band group delay of the short-circuit leakage is about 11 ns} {
    expr {abs([dict get $duplexer delay_ns] - 11.0) <= 1.0}
} 1

test duplexer-coil {the coils have a quality factor of 40} {
    expr {abs([dict get $duplexer coil_q] - 40.0) <= 0.5}
} 1

# the harsher case keeps 30 dB between 50 ohm ports but leaks 12 dB more into a short
test harsher-isolation {the shunt-port duplexer leaks 18.3 dB into a short and 30 dB into 50 ohm} {
    list [expr {abs([dict get $harsher isolation_db] - 18.3) <= 0.3}] \
         [expr {abs([dict get $harsher s21_isolation_db] - 30.0) <= 1.0}]
} {1 1}

cleanupTests
