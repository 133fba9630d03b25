source [file join [file dirname [info script]] harness.tcl]

# the canceller in place at the corner's final codes, which the caller takes from a cancel run
# and names in CANCEL_CODES (make image). the duplexer's source is grounded through its 50 ohm,
# so the rx node carries the canceller's own output with the duplexer and the 50 ohm load on it
if {![info exists env(CANCEL_CODES)] || [string trim $env(CANCEL_CODES)] eq ""} {
    error "image: CANCEL_CODES is not set; make image takes it from a cancel run"
}
set codes [string trim $env(CANCEL_CODES)]
if {[catch {dict size $codes}]} {
    error "image: CANCEL_CODES '$codes' is not a list of names and values"
}
foreach name {att cc cb quad fine shift dn} {
    if {![dict exists $codes $name] || ![string is integer -strict [dict get $codes $name]]} {
        error "image: CANCEL_CODES '$codes' has no whole number for $name"
    }
}
foreach name [dict keys $codes] {
    if {$name ni {att cc cb quad fine shift dn}} {
        error "image: CANCEL_CODES names $name, which is no code"
    }
}

set duplexer [file join $harness_root tests cases duplexer.spice]
if {[info exists env(CANCEL_DUPLEXER)] && $env(CANCEL_DUPLEXER) ne ""} {
    set duplexer [file normalize $env(CANCEL_DUPLEXER)]
}
if {![file readable $duplexer]} {
    error "image: no duplexer netlist at $duplexer"
}
set receiver "xduplexer dup_tx antenna rx_out duplexer\nrantenna antenna 0 50\nrrx rx_out 0 50\n.include \"$duplexer\""
set canceller_only "rdup_src 0 dup_tx 50\nrcan_src tx_src tx_in 50"

# one tone at a time at the cancel bench's level. the tone, its mirror and the clock
# harmonics all complete whole cycles in the window, so the fit parts them exactly, and the
# 70 ns before it are the cancel bench's settling
set tones {775e6 785e6}
set settle 70e-9
set window [tonefit::whole_cycles [concat $tones $harness::clock]]
set decks [lmap tone $tones {
    harness::canceller_deck image_[expr {round($tone / 1e6)}] $codes tones [list [list $tone -10 0]] \
        drive $canceller_only load $receiver length [expr {$settle + $window}] from $settle
}]
harness::run_all $decks

dict for {name value} $codes {
    harness::figure code_$name $value
}
harness::figure window_ns [expr {$window * 1e9}]
set rejections [dict create]
foreach tone $tones deck $decks {
    set image [tonefit::mirror $tone $harness::clock]
    # the last sample of the window is left out, so that the window holds exactly whole cycles
    lassign [harness::phasors $deck v(rx_out) [list $tone $image] $settle [expr {$settle + $window - 10e-12}]] direct mirrored
    set mhz [expr {round($tone / 1e6)}]
    harness::figure direct_${mhz}_uv [expr {[tonefit::magnitude $direct] * 1e6}]
    harness::figure image_${mhz}_uv [expr {[tonefit::magnitude $mirrored] * 1e6}]
    harness::figure image_rejection_${mhz}_db [tonefit::rejection $direct $mirrored]
    dict set rejections $tone [tonefit::rejection $direct $mirrored]
}
harness::figure image_rejection_db [lindex [tonefit::worst $rejections min] 1]
