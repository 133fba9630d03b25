source [file join [file dirname [info script]] harness.tcl]

# 780 MHz sits on the clock, so each setting also runs with the clock alone. with the tone
# on the clock grid a 30 ns window parts it from every harmonic. the shortest delay settles
# in a few ns. both runs take the same window, because the feedthrough at this level is not
# quite periodic and the difference of two windows would read as signal
set tone 780e6
set settings {
    min {att 0 cc 7 cb 0}
    max {att 31 cc 0 cb 0}
}
set decks {}
dict for {name codes} $settings {
    lappend decks [harness::canceller_deck $name $codes tones [list [list $tone -20 0]] length 40e-9 from 10e-9]
    lappend decks [harness::canceller_deck ${name}_clock $codes length 40e-9 from 10e-9]
}
harness::run_all $decks

dict for {name codes} $settings {
    set gain [lindex [harness::transfer [file join [harness::folder] $name run.sp] [list $tone] \
                          [file join [harness::folder] ${name}_clock run.sp]] 0]
    harness::figure atten_${name}_db [expr {-[tonefit::db $gain]}]
}
