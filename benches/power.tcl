source [file join [file dirname [info script]] harness.tcl]

# clocks running, full shift, longest delay and fine code: the heaviest clock and gm load
set deck [harness::canceller_deck power {att 0 cc 7 cb 31 fine 31 shift 7} length 30e-9 from 10e-9 save {i(vdd)}]
harness::run_all [list $deck]

set table [harness::table $deck]
set current [tonefit::column $table i(vdd)]
set sum 0.0
foreach sample $current {
    set sum [expr {$sum + $sample}]
}
set average [expr {-$sum / [llength $current]}]
harness::figure supply_ma [expr {1e3 * $average}]
harness::figure power_mw [expr {1e3 * $average * [harness::setting SIGNOFF_VDD]}]
