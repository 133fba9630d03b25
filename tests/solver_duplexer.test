package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases solver_channel.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] solver_duplexer_[pid]]
file delete -force $scratch

# the duplexer's short-circuit isolation from its own ngspice run, solved at 780 mhz
set status [catch {
    set path [exec tclsh [file join $root tests cases solver_duplexer.tcl] $scratch 2>@1]
    set response [solver::read_response $path]
    set channel [solver::channel $response 780e6]
    set peak 0.0
    foreach {frequency delay} [solver::delays $response 770e6 790e6] {
        if {$delay > $peak} {
            set peak $delay
            set peak_at $frequency
        }
    }
} message]
if {$status} {
    puts "solver duplexer: $message"
} else {
    puts [format "duplexer at 780 MHz: A %.2f dB per volt of emf (%.2f dB per incident wave), centre %.3f MHz, Q %.2f, phase %.1f deg, group delay %.2f ns; peak group delay %.2f ns at %.1f MHz" \
        [expr {20.0 * log10([dict get $channel gain])}] [expr {20.0 * log10(2.0 * [dict get $channel gain])}] \
        [expr {[dict get $channel centre_hz] / 1e6}] [dict get $channel q] [dict get $channel phase_deg] \
        [expr {[dict get $channel delay_s] * 1e9}] [expr {$peak * 1e9}] [expr {$peak_at / 1e6}]]
}

test duplexer-solved {the ac run wrote a response that the solver reads and solves at 780 MHz} {
    set status
} 0

test duplexer-gain {the channel's gain is about 30 dB down on the incident wave} {
    expr {abs(20.0 * log10(2.0 * [dict get $channel gain]) + 30.0) <= 1.0}
} 1

test duplexer-delay {the peak group delay of the isolation in the tx band is about 11 ns} {
    expr {abs($peak * 1e9 - 11.0) <= 1.0}
} 1

test duplexer-channel {the solved channel cancels the isolation by 25 dB or more over 780 +-5 MHz} {
    set worst 0.0
    foreach frequency [dict get $response frequencies] value [dict get $response values] {
        if {abs($frequency - 780e6) > 5e6} continue
        lassign $value real imaginary
        lassign [channel_isolation [dict get $channel gain] [dict get $channel centre_hz] [dict get $channel q] \
                     [dict get $channel phase_deg] $frequency] model_real model_imaginary
        set worst [expr {max($worst, hypot($real - $model_real, $imaginary - $model_imaginary) / hypot($real, $imaginary))}]
    }
    puts [format "duplexer: the solved ideal channel cancels it by %.1f dB at the worst sample of 775 to 785 MHz" [expr {-20.0 * log10($worst)}]]
    expr {$worst <= pow(10.0, -25.0 / 20.0)}
} 1

file delete -force $scratch
cleanupTests
