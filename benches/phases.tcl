source [file join [file dirname [info script]] harness.tcl]
source [file join $harness_root measure phasegap.tcl]

# rx set at fine 0, at fine 31, and at quad 3 with fine 31 across the wrap. a mismatch sample
# takes one of the three by its seed, to keep the sampled run to one channel; a run without
# a seed takes all three
set settings {a {0 0} b {31 0} c {31 3}}
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
if {$seed eq ""} {
    set channels $settings
} else {
    set name [lindex [dict keys $settings] [expr {$seed % 3}]]
    set channels [dict create $name [dict get $settings $name]]
}
set sets {tx rx}
set gates {}
dict for {name codes} $channels {
    foreach set $sets {
        foreach k {1 2 3 4} {
            lappend gates v(x$name.g$set$k)
        }
    }
}

lassign [harness::open_deck phases "phase gaps at the switch gates"] handle deck
set folder [file dirname $deck]
harness::clock_sources $handle
puts $handle "ven en_src 0 pwl(0 0 2n 0 2.03n {vdd})"
puts $handle "vhigh high 0 {vdd}"

dict for {name codes} $channels {
    lassign $codes fine quad
    harness::clock_channel $handle $name $fine $quad
}
puts $handle ".save [join $gates]"
puts $handle ".tran 10p 20n 12n"
puts $handle ".control"
puts $handle "set wr_vecnames"
puts $handle "set wr_singlescale"
puts $handle "run"
puts $handle "linearize [join $gates]"
puts $handle "wrdata [file join $folder table.txt] [join $gates]"
puts $handle ".endc"
puts $handle ".end"
close $handle
harness::run_all [list $deck]

set table [harness::table $deck]
set times [tonefit::column $table time]
set half [expr {[harness::setting SIGNOFF_VDD] / 2.0}]
set gaps {}
dict for {name codes} $channels {
    foreach set $sets {
        set waves [lmap k {1 2 3 4} {tonefit::column $table v(x$name.g$set$k)}]
        set gap [expr {1e12 * [phasegap::least_gap $times $waves $half]}]
        harness::figure gap_${set}_$name\_ps $gap
        dict set gaps ${set}_$name $gap
    }
}
lassign [tonefit::worst $gaps min] worst gap
puts "least gap: $worst"
harness::figure phase_gap_ps $gap
