source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] cancel_codes.tcl]

# a trial may name its own codes in CANCEL_CODES and its own duplexer in CANCEL_DUPLEXER, and
# CANCEL_ALONE=1 characterises the canceller alone against the duplexer leakage instead of cancelling
set corner [harness::setting SIGNOFF_CORNER]
if {[info exists env(CANCEL_CODES)] && $env(CANCEL_CODES) ne ""} {
    set codes $env(CANCEL_CODES)
} elseif {[dict exists $cancel_codes $corner]} {
    set codes [dict get $cancel_codes $corner]
} else {
    error "cancel: no codes are chosen for corner $corner yet"
}
set duplexer [file join $harness_root tests cases duplexer.spice]
if {[info exists env(CANCEL_DUPLEXER)] && $env(CANCEL_DUPLEXER) ne ""} {
    set duplexer [file normalize $env(CANCEL_DUPLEXER)]
}
if {![file readable $duplexer]} {
    error "cancel: no duplexer netlist at $duplexer"
}
set alone [expr {[info exists env(CANCEL_ALONE)] && $env(CANCEL_ALONE) eq "1"}]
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
set canceller_only "rdup_src 0 dup_tx 50\nrcan_src tx_src tx_in 50"
set options [list length 220e-9 from 120e-9 load $receiver]

set first [expr {$alone ? "alone" : "with"}]
set decks [list \
    [harness::canceller_deck $first $codes tones $stimulus drive [expr {$alone ? $canceller_only : $both}] {*}$options] \
    [harness::canceller_deck without $codes tones $stimulus drive $leakage_only {*}$options] \
    [harness::canceller_deck clock $codes drive $both {*}$options]]
harness::run_all $decks
lassign $decks first_deck without_deck clock_deck

# clock feedthrough taken away from every reading
set feedthrough [harness::phasors $clock_deck v(rx_out) $tones]
set sources [harness::phasors $first_deck v(tx_src) $tones]
set first_out [lmap a [harness::phasors $first_deck v(rx_out) $tones] b $feedthrough {tonefit::sub $a $b}]
set leakage [lmap a [harness::phasors $without_deck v(rx_out) $tones] b $feedthrough {tonefit::sub $a $b}]
harness::figure leakage_780_dbm [expr {[tonefit::db [lindex $leakage 1]] + 10.0 * log10(1e3 / (2.0 * 50.0))}]

if {$alone} {
    foreach name {leakage canceller} outputs [list $leakage $first_out] {
        set gains [lmap output $outputs source $sources {tonefit::mul {2.0 0.0} [tonefit::div $output $source]}]
        foreach tone $tones gain $gains {
            set label [expr {round($tone / 1e6)}]
            harness::figure ${name}_${label}_db [tonefit::db $gain]
            harness::figure ${name}_${label}_deg [expr {[tonefit::angle $gain] * 180.0 / acos(-1.0)}]
        }
        lassign $gains low middle high
        set pole [tonefit::centre 775e6 $low 785e6 $high]
        harness::figure ${name}_centre_mhz [expr {[dict get $pole centre] / 1e6}]
        harness::figure ${name}_halfwidth_mhz [expr {[dict get $pole halfwidth] / 1e6}]
        harness::figure ${name}_delay_ns [expr {1e9 * [tonefit::delay 775e6 $low 785e6 $high]}]
    }
    foreach tone $tones left $leakage added $first_out {
        harness::figure predicted_[expr {round($tone / 1e6)}]_db [expr {[tonefit::db $left] - [tonefit::db [tonefit::add $left $added]]}]
    }
    exit 0
}

# residual against the leakage alone
set results {}
foreach tone $tones left $first_out alone_leak $leakage {
    set depth [expr {[tonefit::db $alone_leak] - [tonefit::db $left]}]
    harness::figure cancel_[expr {round($tone / 1e6)}]_db $depth
    dict set results $tone $depth
}
harness::figure cancel_band_db [lindex [tonefit::worst $results min] 1]
harness::figure cancel_center_db [dict get $results 780e6]
