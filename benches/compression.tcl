source [file join [file dirname [info script]] harness.tcl]

# each case: codes, tone, run length and window start. every tone sits 20 MHz from the
# clock and every window is 50 ns, so the tone, the clock harmonics and all their products
# fall on a 20 MHz grid that the window parts exactly. full shift is judged at cb 8, where
# the bank settles in about 20 ns and the full code moves the centre by about 27 MHz; the
# sinks carry the same current at every cb and the baseband swing at the centre does not
# depend on the bank, so this is the swing and current of the longest delay at a fraction of
# the run time
set cases {
    short_zero {{att 0 cc 7 cb 0 shift 0} 800e6 60e-9 10e-9}
    full_up {{att 0 cc 7 cb 8 shift 7} 800e6 70e-9 20e-9}
    full_down {{att 0 cc 7 cb 8 shift 7 dn 1} 760e6 70e-9 20e-9}
}
set decks {}
dict for {name case} $cases {
    lassign $case codes tone length from
    foreach level {-20 6} {
        lappend decks [harness::canceller_deck ${name}_$level $codes tones [list [list $tone $level 0]] length $length from $from]
    }
}
harness::run_all $decks

set drops {}
dict for {name case} $cases {
    lassign $case codes tone
    set gains {}
    foreach level {-20 6} {
        lappend gains [tonefit::db [lindex [harness::transfer [file join [harness::folder] ${name}_$level run.sp] [list $tone]] 0]]
    }
    set drop [expr {[lindex $gains 0] - [lindex $gains 1]}]
    harness::figure drop_${name}_db $drop
    dict set drops $name $drop
}

# the row holds the worst drop at minimum attenuation over delay and shift
lassign [tonefit::worst $drops max] worst drop
puts "worst case: $worst"
harness::figure compression_db $drop
