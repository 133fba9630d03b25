source [file join [file dirname [info script]] harness.tcl]
source [file join $harness_root benches model.tcl]

# the model's pole at full shift up and cb 31, its rotation Gm/C from block runs of the gm
# cells and the bank, against the pole of one whole-circuit burst at the same codes. the
# half width comes from the burst itself, because this bench makes no run of the switch
# array at these codes.
# a wrong sign of either gm cell's output stops the state turning, which shows here where
# the codes of a cancellation hide it
set codes {att 0 cc 7 cb 31 quad 0 fine 0 shift 7 dn 0}
set tones {770e6 775e6 780e6 785e6 790e6}
set stop 10e-9
set period [expr {1.0 / $harness::clock}]
set baseband {v(xdut.bb1) v(xdut.bb2) v(xdut.bb3) v(xdut.bb4)}

# gm cells at shift 7 and 0 on one bias with their outputs held at the common mode, two
# more with their input or output pair driven apart for its admittance (a single side
# would also drive the common-mode loop), and the bank at cb 31 with every switch off
proc blocks_deck {} {
    lassign [harness::open_deck blocks "gm cells and bank at 10 MHz"] handle deck
    puts $handle "vhigh high 0 {vdd}"
    puts $handle "xvcm vcm_level vdd 0 vcm_gen"
    puts $handle "evcm vcm 0 vcm_level 0 1"
    puts $handle "xbias pbias vdd 0 bias_gm"
    foreach {name shift} {full 7 zero 0 input 7 output 7} {
        set bits [lmap bit {0 1 2} {expr {($shift >> $bit) & 1 ? "high" : "0"}}]
        puts $handle "xgm_$name inp_$name inn_$name outp_$name outn_$name vcm pbias cm_$name cm_$name [join $bits] 0 high vdd 0 gm_cell"
        set drive [dict create inp 0 inn 0 outp 0 outn 0]
        switch $name {
            input {set drive [dict merge $drive {inp "dc 0 ac 0.5" inn "dc 0 ac -0.5"}]}
            output {set drive [dict merge $drive {outp "dc 0 ac 0.5" outn "dc 0 ac -0.5"}]}
            default {set drive [dict merge $drive {inp "dc 0 ac 0.5" inn "dc 0 ac -0.5"}]}
        }
        dict for {port value} $drive {
            puts $handle "v${port}_$name ${port}_$name vcm $value"
        }
    }
    puts $handle "xcore txsw rxsw bb1 bb2 bb3 bb4 high high high high high high high high high high high high high vdd 0 npath_core"
    puts $handle "vtx txsw vcm 0"
    puts $handle "vrx rxsw vcm 0"
    foreach k {1 3 4} {
        puts $handle "vbb$k bb$k vcm 0"
    }
    puts $handle "vbb2 bb2 vcm dc 0 ac 1"
    harness::ac_table $handle [file dirname $deck] "lin 3 9e6 11e6" {
        {full_p i(voutp_full)} {full_n i(voutn_full)} {zero_p i(voutp_zero)} {zero_n i(voutn_zero)}
        {input i(vinp_input)} {output i(voutp_output)} {bank i(vbb2)}
    }
    close $handle
    return $deck
}

set burst [harness::canceller_deck burst $codes tones {{780e6 0 0}} stop $stop length [expr {$stop + 37e-9}] \
    from 0 save [list v(tx_src) {*}$baseband]]
set blocks [blocks_deck]
harness::run_all [list $blocks $burst]

# blocks at 10 MHz, the middle row of three
set table [harness::table $blocks]
proc phasor {table name} {
    harness::ac_phasor $table $name 10e6
}
set omega [expr {2.0 * acos(-1.0) * 10e6}]

# differential output current per volt of differential input
set transconductance [dict create]
foreach name {full zero} {
    dict set transconductance $name [tonefit::magnitude [tonefit::sub [phasor $table ${name}_n] [phasor $table ${name}_p]]]
}
set gm [expr {[dict get $transconductance full] - [dict get $transconductance zero]}]
set bank [expr {abs([lindex [phasor $table bank] 1]) / $omega}]
set cell [expr {2.0 * (abs([lindex [phasor $table input] 1]) + abs([lindex [phasor $table output] 1])) / $omega}]
harness::figure gm_full_ms [expr {[dict get $transconductance full] * 1e3}]
harness::figure gm_zero_ms [expr {[dict get $transconductance zero] * 1e3}]
harness::figure bank_pf [expr {$bank * 1e12}]
harness::figure cell_pf [expr {$cell * 1e12}]

# each baseband node holds its bank, one cell's input and the other's output. the binary
# slices turn the state at their Gm over that capacitance; at code 0 the re-centring slice
# and the switch nodes' pull cancel by design, so the model's zero-code centre is the clock
set rotation [expr {$gm / (2.0 * acos(-1.0) * ($bank + $cell))}]
harness::figure model_centre_mhz [expr {$rotation / 1e6}]

# the burst's pole over the 30 ns from 2 ns after the burst, over that span 3 ns later and
# over it 5 ns shorter, each with the model at the same half width
set table [harness::table $burst]
set times [tonefit::column $table time]
lassign [lmap vector $baseband {tonefit::column $table $vector}] bb1 bb2 bb3 bb4
set real [lmap a $bb1 c $bb3 {expr {$a - $c}}]
set imaginary [lmap b $bb2 d $bb4 {expr {$b - $d}}]
set folder [file join [harness::folder] model]
set errors [dict create]
foreach {name start span} [list whole 12e-9 30e-9 late_start 15e-9 30e-9 short 12e-9 25e-9] {
    set pole [tonefit::pole $times $real $imaginary $start $span $period]
    set centre [expr {$harness::clock - [dict get $pole rotation]}]
    set halfwidth [dict get $pole halfwidth]
    if {$halfwidth <= 0.0} {
        error "model_pole: the burst's state grows over the $name span"
    }
    harness::figure transistor_centre_${name}_mhz [expr {($centre - $harness::clock) / 1e6}]
    harness::figure transistor_halfwidth_${name}_mhz [expr {$halfwidth / 1e6}]

    # the model at unit gain and zero phase, its pole as the block runs put it
    set constants [dict create clock_hz $harness::clock reference $codes gain 1.0 phase_deg 0.0 \
        centre_hz [expr {$harness::clock + $rotation}] halfwidth_hz $halfwidth c0_units 1.0 \
        att_gain [lrepeat 32 1.0] cc_gain [lrepeat 8 1.0] att_conductance [lrepeat 32 1.0] \
        zero_offset_hz 0.0 shift_hz [expr {$rotation / 7.0}] shift_conductance 0.0 \
        quad_step_deg -90.0 fine_phase_deg [lrepeat 32 0.0]]
    set predicted [model::transfers $constants $codes $tones $folder $name]
    set worst 0.0
    foreach tone $tones transfer $predicted {
        set x [expr {($tone - $centre) / $halfwidth}]
        set error [expr {abs([tonefit::db $transfer] + 10.0 * log10(1.0 + $x * $x))}]
        harness::figure error_[expr {round($tone / 1e6)}]_${name}_db $error
        set worst [expr {max($worst, $error)}]
    }
    dict set errors $name $worst
}
lassign [tonefit::spread $errors max] pick value spread
harness::figure error_db $value
harness::figure error_spread_db $spread
