package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure spicerun.tcl]

set folder [file join $root build tests duplexer]
set values [spicerun::values [spicerun::run [file join $root tests cases duplexer_ac.sp] $folder]]
set isolation [spicerun::value $values isolation_db]
set delay [expr {[spicerun::value $values delay_peak_ns] * 1e9}]
set quality [spicerun::value $values coil_q]
puts [format "duplexer: peak isolation %.2f dB, peak group delay %.2f ns, coil Q %.1f" $isolation $delay $quality]

test duplexer-isolation {the strongest tx-band leakage is 30 dB down} {
    expr {abs($isolation - 30.0) <= 1.0}
} 1

test duplexer-delay {the peak tx-band group delay is about 11 ns} {
    expr {abs($delay - 11.0) <= 1.0}
} 1

test duplexer-coil {the coils have a quality factor of 40} {
    expr {abs($quality - 40.0) <= 0.5}
} 1

cleanupTests
