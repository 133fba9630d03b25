source [file join [file dirname [info script]] harness.tcl]

# each case: codes, tone, run length and window start. full shift is judged at cb 8, where
# the bank settles in 40 ns and the full code moves the centre by about 27 MHz; the sinks
# carry the same current at every cb and the baseband swing at the centre does not depend on
# the bank, so this is the swing and current of the longest delay at a fifth of the run time.
# a tone off the clock needs only 30 to 40 ns of window, because every clock harmonic is
# fitted with it
set cases {
    short_zero {{att 0 cc 7 cb 0 shift 0} 790e6 70e-9 40e-9}
    full_up {{att 0 cc 7 cb 8 shift 7} 805e6 80e-9 40e-9}
    full_down {{att 0 cc 7 cb 8 shift 7 dn 1} 755e6 80e-9 40e-9}
    short_max_atten {{att 31 cc 0 cb 0 shift 0} 790e6 70e-9 40e-9}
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
    if {$name ne "short_max_atten"} {
        dict set drops $name $drop
    }
}

# the row holds the worst drop at minimum attenuation over delay and shift
lassign [tonefit::worst $drops max] worst drop
puts "worst case: $worst"
harness::figure compression_db $drop
