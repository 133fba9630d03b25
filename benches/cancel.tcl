source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] cancel_codes.tcl]

set corner [harness::setting SIGNOFF_CORNER]
if {![dict exists $cancel_codes $corner]} {
    error "cancel: no codes are chosen for corner $corner yet"
}
set codes [dict get $cancel_codes $corner]

# one tx source through a -6 dB star splitter into the duplexer and the canceller
set tones {775e6 780e6 785e6}
set stimulus [lmap tone $tones {list $tone -10 0}]
set splitter "rsource tx_src split_in 50\nrstar0 split_in star 16.667\nrstar1 star dup_tx 16.667"
set receiver "xduplexer dup_tx antenna rx_out duplexer\nrantenna antenna 0 50\nrrx rx_out 0 50\n.include \"[file join $harness_root tests cases duplexer.spice]\""
set with "$splitter\nrstar2 star tx_in 16.667"
set without "$splitter\nrstar2 star can_tx 16.667\nrdummy can_tx 0 50\nrcan tx_in 0 50"
set options [list length 220e-9 from 120e-9 load $receiver]

set decks [list \
    [harness::canceller_deck with $codes tones $stimulus drive $with {*}$options] \
    [harness::canceller_deck without $codes tones $stimulus drive $without {*}$options] \
    [harness::canceller_deck clock $codes drive $with {*}$options]]
harness::run_all $decks
lassign $decks with without clock

# residual against the leakage alone, clock feedthrough taken from both
set feedthrough [harness::phasors $clock v(rx_out) $tones]
set residual [lmap a [harness::phasors $with v(rx_out) $tones] b $feedthrough {tonefit::sub $a $b}]
set leakage [lmap a [harness::phasors $without v(rx_out) $tones] b $feedthrough {tonefit::sub $a $b}]
set results {}
foreach tone $tones left $residual alone $leakage {
    set depth [expr {[tonefit::db $alone] - [tonefit::db $left]}]
    harness::figure cancel_[expr {round($tone / 1e6)}]_db $depth
    dict set results $tone $depth
}
harness::figure leakage_780_dbm [expr {[tonefit::db [lindex $leakage 1]] + 10.0 * log10(1e3 / (2.0 * 50.0))}]
harness::figure cancel_band_db [lindex [tonefit::worst $results min] 1]
harness::figure cancel_center_db [dict get $results 780e6]
