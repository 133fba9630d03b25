source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] characterise.tcl]
source [file join $harness_root solver codes.tcl]
source [file join $harness_root tests cases solver_duplexer.tcl]

# the canceller is characterised at this corner and the setting solver picks the codes from
# the duplexer's sampled isolation, then picks again around a second look at its first
# choice with cb held there, because the model's laws in cb are its least accurate part (a
# move of nine cb codes at ss_cold left the half width 12 % and the gain 0.65 dB off). a
# trial may name its own codes in CANCEL_CODES, which skips all of that, and its own
# duplexer in CANCEL_DUPLEXER
set duplexer [file join $harness_root tests cases duplexer.spice]
if {[info exists env(CANCEL_DUPLEXER)] && $env(CANCEL_DUPLEXER) ne ""} {
    set duplexer [file normalize $env(CANCEL_DUPLEXER)]
}
if {![file readable $duplexer]} {
    error "cancel: no duplexer netlist at $duplexer"
}
if {[info exists env(CANCEL_CODES)] && $env(CANCEL_CODES) ne ""} {
    set codes $env(CANCEL_CODES)
} else {
    harness::run_all [characterise::decks]
    set constants [characterise::constants]
    set response [solver::read_response [duplexer_response [file join [harness::folder] duplexer] $duplexer]]
    set first [dict get [solver::choose $response [solver::read_constants $constants] 780e6] codes]
    dict for {name value} $first {
        harness::figure first_$name $value
    }
    harness::run_all [list [characterise::recentre_deck $first]]
    set constants [characterise::recentre [solver::read_constants $constants] $first]
    set choice [solver::choose $response [solver::read_constants $constants] 780e6 [list cb [dict get $first cb]]]
    set target [dict get $choice target]
    harness::figure isolation_db [solver::decibel [dict get $target gain]]
    harness::figure isolation_centre_mhz [expr {[dict get $target centre_hz] / 1e6}]
    harness::figure isolation_q [dict get $target q]
    harness::figure isolation_delay_ns [expr {[dict get $target delay_s] * 1e9}]
    harness::figure predicted_band_db [dict get $choice worst_db]
    harness::figure predicted_center_db [dict get $choice centre_db]
    set codes [dict get $choice codes]
}
dict for {name value} $codes {
    harness::figure code_$name $value
}

# the duplexer and the canceller each have their own 50 ohm source with the same emf, as behind
# a tx coupler with good isolation. a run that takes one path's drive away grounds that source
# resistor and leaves its load on the rx node
set tones {775e6 780e6 785e6}
set stimulus [lmap tone $tones {list $tone -10 0}]
set receiver "xduplexer dup_tx antenna rx_out duplexer\nrantenna antenna 0 50\nrrx rx_out 0 50\n.include \"$duplexer\""
set both "rdup_src tx_src dup_tx 50\nrcan_src tx_src tx_in 50"
set leakage_only "rdup_src tx_src dup_tx 50\nrcan_src 0 tx_in 50"
# the canceller's pole has a time constant near 15 ns and the duplexer's about 10 ns, so
# 70 ns of settling leaves under 1 % of either, and 100 ns windows part the tones 5 MHz apart.
# the clock-only run takes the same window as the others, because its feedthrough is not
# quite periodic at this level
set options [list length 170e-9 from 70e-9 load $receiver]

set decks [list \
    [harness::canceller_deck with $codes tones $stimulus drive $both {*}$options] \
    [harness::canceller_deck without $codes tones $stimulus drive $leakage_only {*}$options] \
    [harness::canceller_deck clock $codes drive $both {*}$options]]
harness::run_all $decks
lassign $decks first_deck without_deck clock_deck

# clock feedthrough taken away from every reading
set feedthrough [harness::phasors $clock_deck v(rx_out) $tones]
set first_out [lmap a [harness::phasors $first_deck v(rx_out) $tones] b $feedthrough {tonefit::sub $a $b}]
set leakage [lmap a [harness::phasors $without_deck v(rx_out) $tones] b $feedthrough {tonefit::sub $a $b}]
harness::figure leakage_780_dbm [expr {[tonefit::db [lindex $leakage 1]] + 10.0 * log10(1e3 / (2.0 * 50.0))}]

# residual against the leakage alone
set results {}
foreach tone $tones left $first_out alone_leak $leakage {
    set depth [expr {[tonefit::db $alone_leak] - [tonefit::db $left]}]
    harness::figure cancel_[expr {round($tone / 1e6)}]_db $depth
    dict set results $tone $depth
}
harness::figure cancel_band_db [lindex [tonefit::worst $results min] 1]
harness::figure cancel_center_db [dict get $results 780e6]
