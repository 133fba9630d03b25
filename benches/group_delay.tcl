source [file join [file dirname [info script]] harness.tcl]

# long setting at minimum attenuation, short at maximum: the worst case of each
set tones {775e6 785e6}
set stimulus [lmap tone $tones {list $tone -20 0}]

# the short setting passes 42 dB less, so its tones are 20 dB stronger to stay clear of the
# simulator's own noise, and the shunt legs keep the switch nodes far from compression
set strong [lmap tone $tones {list $tone 0 0}]
# 100 ns windows part 775 and 785 MHz from the clock. the long setting's pole has a time
# constant near 15 ns and settles for 60 ns, the short one's under 2 ns
set long [harness::canceller_deck long {att 0 cc 7 cb 31} tones $stimulus length 160e-9 from 60e-9]
set short [harness::canceller_deck short {att 31 cc 0 cb 0} tones $strong length 110e-9 from 10e-9]
harness::run_all [list $long $short]

foreach name {long short} deck [list $long $short] {
    lassign [harness::transfer $deck $tones] low high
    harness::figure delay_${name}_ns [expr {1e9 * [tonefit::delay 775e6 $low 785e6 $high]}]
}
