source [file join [file dirname [info script]] harness.tcl]

# each code gets a short burst at the clock and then decays freely. the baseband state
# z = (bb1 - bb3) + j (bb2 - bb4) turns at the pole's offset from the clock and shrinks at
# its half width, so one run of about 60 ns gives the centre and the ring-down of a code.
# the burst is 0 dBm because the simulator's own error at reltol 1e-3, about 0.05 mV on z,
# moved the rotation fitted after a -10 dBm burst by up to 0.1 MHz from one start to another
set burst {{780e6 0 0}}
set stop 10e-9
set length [expr {$stop + 52e-9}]
# a run that gives a centre alone ends 3 ns after the decay that the centre is read over
set centre_length [expr {$stop + 35e-9}]
set period [expr {1.0 / $harness::clock}]
set baseband {v(xdut.bb1) v(xdut.bb2) v(xdut.bb3) v(xdut.bb4)}
set save [list v(tx_src) {*}$baseband]
set runs {
    zero {shift 0 dn 0}
    up {shift 7 dn 0}
    down {shift 7 dn 1}
    zero_dn {shift 0 dn 1}
}

# the drift reference is 1.2 V and 27 C on this corner's process, which at tt is this corner itself
set nominal [expr {[harness::setting SIGNOFF_VDD] == 1.2 && [harness::setting SIGNOFF_TEMP] == 27}]
set decks {}
dict for {name codes} $runs {
    set run_length [expr {$name in {up down} ? $length : $centre_length}]
    lappend decks [harness::canceller_deck $name [dict merge {att 0 cc 7 cb 31} $codes] \
                       tones $burst stop $stop length $run_length from 0 save $save]
}
if {!$nominal} {
    foreach name {zero up down} {
        lappend decks [harness::canceller_deck nominal_$name [dict merge {att 0 cc 7 cb 31} [dict get $runs $name]] \
                           tones $burst stop $stop length $centre_length from 0 save $save vdd 1.2 temp 27]
    }
}
harness::run_all $decks

proc state {name} {
    set table [harness::table [file join [harness::folder] $name run.sp]]
    set times [tonefit::column $table time]
    lassign [lmap vector $::baseband {tonefit::column $table $vector}] bb1 bb2 bb3 bb4
    set real [lmap a $bb1 c $bb3 {expr {$a - $c}}]
    set imaginary [lmap b $bb2 d $bb4 {expr {$b - $d}}]
    list $times $real $imaginary
}

# with this phase order a centre above the clock turns the state clockwise, as a two-tone
# fit of the same codes at tt agrees
proc centre {name} {
    lassign [state $name] times real imaginary
    set pole [tonefit::pole $times $real $imaginary [expr {$::stop + 2e-9}] 30e-9 $::period]
    dict set pole centre [expr {$harness::clock - [dict get $pole rotation]}]
    return $pole
}

# decay of the baseband state in the 50 ns after the burst stops
proc ringdown {name} {
    lassign [state $name] times real imaginary
    tonefit::decay_db $times $real $imaginary [expr {$::stop + 1e-9}] 50e-9 $::period
}

foreach name {zero up down zero_dn} {
    set pole [centre $name]
    set centres($name) [dict get $pole centre]
    harness::figure halfwidth_${name}_mhz [expr {[dict get $pole halfwidth] / 1e6}]
}
set up [expr {($centres(up) - $centres(zero)) / 1e6}]
set down [expr {($centres(zero) - $centres(down)) / 1e6}]
harness::figure zero_centre_mhz [expr {($centres(zero) - $harness::clock) / 1e6}]
harness::figure zero_dn_offset_mhz [expr {abs($centres(zero_dn) - $centres(zero)) / 1e6}]
harness::figure shift_up_mhz $up
harness::figure shift_down_mhz $down

if {$nominal} {
    set reference_up $up
    set reference_down $down
} else {
    foreach name {zero up down} {
        set reference($name) [dict get [centre nominal_$name] centre]
    }
    set reference_up [expr {($reference(up) - $reference(zero)) / 1e6}]
    set reference_down [expr {($reference(zero) - $reference(down)) / 1e6}]
    harness::figure nominal_shift_up_mhz $reference_up
    harness::figure nominal_shift_down_mhz $reference_down
}
harness::figure drift_up_pct [expr {100.0 * ($up - $reference_up) / $reference_up}]
harness::figure drift_down_pct [expr {100.0 * ($down - $reference_down) / $reference_down}]

set decays [dict create up [ringdown up] down [ringdown down]]
dict for {name decay} $decays {
    harness::figure ringdown_${name}_db $decay
}
harness::figure ringdown_db [lindex [tonefit::worst $decays min] 1]
