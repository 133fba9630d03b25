source [file join [file dirname [info script]] harness.tcl]

# long setting at minimum attenuation, short at maximum: the worst case of each
set tones {775e6 785e6}
set stimulus [lmap tone $tones {list $tone -20 0}]
set long [harness::canceller_deck long {att 0 cc 7 cb 31} tones $stimulus length 220e-9 from 120e-9]
set short [harness::canceller_deck short {att 31 cc 0 cb 0} tones $stimulus]
harness::run_all [list $long $short]

foreach name {long short} deck [list $long $short] {
    lassign [harness::transfer $deck $tones] low high
    harness::figure delay_${name}_ns [expr {1e9 * [tonefit::delay 775e6 $low 785e6 $high]}]
}
