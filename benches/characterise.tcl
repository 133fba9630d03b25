source [file join [file dirname [info script]] harness.tcl]
source [file join $harness_root measure phasegap.tcl]

# the canceller's constants at this corner, in the form that the setting solver reads. every
# gain is the short-circuit current at the rx port times 50 ohm per volt of source emf, as the
# duplexer's isolation is

namespace eval characterise {
    variable reference {att 3 cc 1 cb 30 quad 3 fine 10 shift 2 dn 0}
    variable tones {770e6 775e6 785e6 790e6}
    variable decay 30e-9
    variable window {70e-9 270e-9}
}

proc characterise::bits {name value width} {
    lmap bit [lrange {0 1 2 3 4} 0 [expr {$width - 1}]] {expr {($value >> $bit) & 1 ? "high" : "0"}}
}

# attenuator thevenin sources at every att code, one conducting switch, the bank at cb 0 and
# 31, and the coupler's short-circuit admittance at every cc code, all at 780 MHz

proc characterise::blocks_deck {} {
    lassign [harness::open_deck blocks "attenuator, switch, bank and coupler at 780 MHz"] handle deck
    set folder [file dirname $deck]
    set vectors {}
    puts $handle "vhigh high 0 {vdd}"
    # the common mode comes from the block's own divider, buffered so that the 75 instances
    # below neither load it nor talk to each other through it
    puts $handle "xvcm vcm_level vdd 0 vcm_gen"
    puts $handle "evcm vcm 0 vcm_level 0 1"
    for {set att 0} {$att < 32} {incr att} {
        set bits [bits att $att 5]
        puts $handle "vso$att so$att 0 dc 0 ac 1"
        puts $handle "rso$att so$att ino$att 50"
        puts $handle "xo$att ino$att open$att vcm [join $bits] high vdd 0 rtx_atten"
        puts $handle "vss$att ss$att 0 dc 0 ac 1"
        puts $handle "rss$att ss$att ins$att 50"
        puts $handle "xs$att ins$att short$att vcm [join $bits] high vdd 0 rtx_atten"
        puts $handle "vsc$att short$att vcm 0"
        lappend vectors [list open_$att v(open$att)] [list short_$att i(vsc$att)]
    }

    # tx1 conducts into a bank held at the common mode, every other switch is off
    foreach {name code} {on 0 full 31 empty 0} {
        set cb [bits cb $code 5]
        if {$name eq "on"} {
            set phases {0 high high high high high high high}
        } else {
            set phases {high high high high high high high high}
        }
        puts $handle "xcore_$name txsw_$name rxsw_$name bb1_$name bb2_$name bb3_$name bb4_$name [join $phases] [join $cb] vdd 0 npath_core"
        puts $handle "vrx_$name rxsw_$name vcm 0"
        foreach k {1 3 4} {
            puts $handle "vbb${k}_$name bb${k}_$name vcm 0"
        }
        if {$name eq "on"} {
            puts $handle "iron_$name vcm txsw_$name dc 0 ac 1"
            puts $handle "vbb2_$name bb2_$name vcm 0"
            lappend vectors [list ron v(txsw_$name)]
        } else {
            puts $handle "vtx_$name txsw_$name vcm 0"
            puts $handle "vbb2_$name bb2_$name vcm dc 0 ac 1"
            lappend vectors [list bank_$name i(vbb2_$name)]
        }
    }

    # the coupler from a stiff source at rx_sw into a short at the rx port
    for {set cc 0} {$cc < 8} {incr cc} {
        puts $handle "vcs$cc cs$cc vcm dc 0 ac 1"
        puts $handle "xcc$cc cs$cc ccout$cc vcm [join [bits cc $cc 3]] vdd 0 rx_coupler"
        puts $handle "vccshort$cc ccout$cc 0 0"
        lappend vectors [list coupler_$cc i(vccshort$cc)]
    }

    # three points about 780 MHz, because a table of one row reads as empty
    harness::ac_table $handle $folder "lin 3 779e6 781e6" $vectors
    close $handle
    return $deck
}

# rx-set timing against the tx set on the clock path with the core's gate loads, for the
# reference code, for fine 31 and for the next quad code

proc characterise::clock_deck {integration} {
    variable reference
    set quad [dict get $reference quad]
    set channels [dict create base [list 0 $quad] fine [list 31 $quad] quad [list 0 [expr {($quad + 1) % 4}]]]
    lassign [harness::open_deck clock_path "rx-set timing at three codes"] handle deck
    set folder [file dirname $deck]
    set saved {}
    puts $handle "vhigh high 0 {vdd}"
    harness::integration $handle [dict get $integration method]
    harness::clock_sources $handle
    puts $handle "ven en_src 0 {vdd}"
    dict for {name codes} $channels {
        lassign $codes fine quad
        harness::clock_channel $handle $name $fine $quad
        puts $handle [harness::divider_nodeset x${name}_divider [harness::setting SIGNOFF_VDD]]
        if {$name eq "base"} {
            foreach k {1 2 3 4} {
                lappend saved v(tx${k}_b_$name) v(rx${k}_b_$name)
            }
        } else {
            lappend saved v(tx1_b_$name) v(rx1_b_$name)
        }
    }
    puts $handle ".save [join $saved]"
    puts $handle [harness::transient 10p 20n 10n [dict get $integration tmax]]
    harness::tran_table $handle $folder $saved
    close $handle
    return $deck
}

# the canceller alone into a short at the rx port: four tones about the clock, then the free
# decay of the baseband state; and a short burst and decay at shift 0 for the zero-code centre

proc characterise::transfer_decks {integration} {
    variable reference
    variable tones
    variable decay
    variable window
    set save {i(vshort) v(tx_src) v(xdut.bb1) v(xdut.bb2) v(xdut.bb3) v(xdut.bb4)}
    set short "vshort rx_out 0 0"
    set stimulus [lmap tone $tones {list $tone -16 0}]

    # the reference tones are read over 200 ns, whole cycles of their 5 MHz spacing: over
    # 100 ns the fit parts them so poorly that 80 ns of the same run read 4 dB off at 775 MHz.
    # each run ends 3 ns after the decay that centre_from_decay reads, 2 ns after the stop
    set stop [lindex $window 1]
    set reference_length [format %.4g [expr {$stop + 2e-9 + $decay + 3e-9}]]
    set zero_length [format %.4g [expr {10e-9 + 2e-9 + $decay + 3e-9}]]
    list [harness::canceller_deck reference $reference tones $stimulus stop $stop length $reference_length from 0 save $save load $short {*}$integration] \
         [harness::canceller_deck zero [dict merge $reference {shift 0 dn 0}] tones {{780e6 -10 0}} stop 10e-9 length $zero_length from 0 save $save load $short {*}$integration]
}

# the model's own block runs: the gm cells at 10 MHz, and the switch array and bank at the
# reference codes, fed from the attenuator and its 50 ohm source, loaded by both gm cells,
# read through the coupler into a short and clocked by pulses with the edges and widths of
# the clock path's base channel

proc characterise::gm_deck {} {
    lassign [harness::open_deck gm_cells "gm cells at 10 MHz"] handle deck
    puts $handle "vhigh high 0 {vdd}"
    puts $handle "xvcm vcm_level vdd 0 vcm_gen"
    puts $handle "evcm vcm 0 vcm_level 0 1"
    puts $handle "xbias pbias vdd 0 bias_gm"
    set cases {}
    for {set code 0} {$code < 8} {incr code} {
        lappend cases up$code $code gain
    }
    lappend cases input0 0 input input7 7 input output0 0 output output7 7 output
    set vectors {}
    foreach {name code kind} $cases {
        puts $handle "xgm_$name inp_$name inn_$name outp_$name outn_$name vcm pbias cm_$name cm_$name [join [bits shift $code 3]] 0 high vdd 0 gm_cell"
        # a pair driven apart, so that the common-mode loop stays still
        set drive [dict create inp 0 inn 0 outp 0 outn 0]
        if {$kind eq "output"} {
            dict set drive outp "dc 0 ac 0.5"
            dict set drive outn "dc 0 ac -0.5"
        } else {
            dict set drive inp "dc 0 ac 0.5"
            dict set drive inn "dc 0 ac -0.5"
        }
        dict for {port value} $drive {
            puts $handle "v${port}_$name ${port}_$name vcm $value"
        }
        switch $kind {
            gain {lappend vectors [list ${name}_p i(voutp_$name)] [list ${name}_n i(voutn_$name)]}
            input {lappend vectors [list $name i(vinp_$name)]}
            output {lappend vectors [list $name i(voutp_$name)]}
        }
    }
    harness::ac_table $handle [file dirname $deck] "lin 3 9e6 11e6" $vectors
    close $handle
    return $deck
}

# each phase of the base channel as a pulse: its mean low time at half the supply over the
# last eight periods, and the 20 to 80 % times of its last whole fall and rise
proc characterise::pulse_sources {} {
    set table [harness::table [file join [harness::folder] clock_path run.sp]]
    set times [tonefit::column $table time]
    set vdd [harness::setting SIGNOFF_VDD]
    set period [expr {1.0 / $harness::clock}]
    set lines {}
    foreach set {tx rx} {
        foreach k {1 2 3 4} {
            set values [tonefit::column $table v(${set}${k}_b_base)]
            set falls [lrange [phasegap::crossings $times $values [expr {$vdd / 2.0}] fall] end-8 end-1]
            set rises [phasegap::crossings $times $values [expr {$vdd / 2.0}] rise]
            set low 0.0
            set count 0
            foreach fall $falls {
                foreach rise $rises {
                    if {$rise > $fall && $rise < $fall + $period} {
                        set low [expr {$low + $rise - $fall}]
                        incr count
                    }
                }
            }
            if {$count < 4} {
                error "characterise: phase $set$k of the base channel has $count whole low times in the window"
            }
            set low [expr {$low / $count}]
            set f80 [lindex [phasegap::crossings $times $values [expr {0.8 * $vdd}] fall] end-1]
            set f20 [lindex [lmap t [phasegap::crossings $times $values [expr {0.2 * $vdd}] fall] {if {$t > $f80} {set t} else continue}] 0]
            set r20 [lindex [phasegap::crossings $times $values [expr {0.2 * $vdd}] rise] end-1]
            set r80 [lindex [lmap t [phasegap::crossings $times $values [expr {0.8 * $vdd}] rise] {if {$t > $r20} {set t} else continue}] 0]
            set fall_time [expr {($f20 - $f80) / 0.6}]
            set rise_time [expr {($r80 - $r20) / 0.6}]
            set start [expr {[lindex $falls end] - $fall_time / 2.0}]
            set start [expr {$start - $period * floor($start / $period)}]
            set width [expr {$low - ($fall_time + $rise_time) / 2.0}]
            lappend lines [format "v%s%d %s%d_b 0 pulse({vdd} 0 %.5g %.4g %.4g %.5g %.7g)" $set $k $set $k $start $fall_time $rise_time $width $period]
        }
    }
    join $lines \n
}

proc characterise::core_deck {integration} {
    variable reference
    variable tones
    variable window
    lassign [harness::open_deck core "switch array and bank at the reference codes"] handle deck
    puts $handle ".option klu"
    harness::integration $handle [dict get $integration method]
    puts $handle "vhigh high 0 {vdd}"
    puts $handle "xvcm vcm vdd 0 vcm_gen"
    puts $handle [pulse_sources]
    puts $handle [harness::tone_source [lmap tone $tones {list $tone -16 0}] ""]
    puts $handle "rsource tx_src tx_in 50"
    puts $handle "xatten tx_in tx_sw vcm [join [bits att [dict get $reference att] 5]] high vdd 0 rtx_atten"
    puts $handle "xcore tx_sw rx_sw bb1 bb2 bb3 bb4 tx1_b tx2_b tx3_b tx4_b rx1_b rx2_b rx3_b rx4_b [join [bits cb [dict get $reference cb] 5]] vdd 0 npath_core"
    puts $handle "xcoupler rx_sw rx_out vcm [join [bits cc [dict get $reference cc] 3]] vdd 0 rx_coupler"
    puts $handle "vshort rx_out 0 0"
    # the gm cells' admittance at 10 MHz left the pole 1.0 MHz narrower than with the cells on
    # the bank, because the banks' clock-rate steps reach them too
    set shift [join [bits shift [dict get $reference shift] 3]]
    puts $handle "xbias pbias vdd 0 bias_gm"
    puts $handle "xgm_iq bb1 bb3 bb4 bb2 vcm pbias cm_iq cm_iq $shift 0 high vdd 0 gm_cell"
    puts $handle "xgm_qi bb2 bb4 bb1 bb3 vcm pbias cm_qi cm_qi $shift 0 high vdd 0 gm_cell"
    set saved {v(tx_src) i(vshort)}
    puts $handle ".save [join $saved]"
    lassign $window from to
    puts $handle [harness::transient 20e-12 $to $from [dict get $integration tmax]]
    harness::tran_table $handle [file dirname $deck] $saved "optran 0 0 0 1n [harness::hold] 100n"
    close $handle
    return $deck
}

proc characterise::decks {integration} {
    concat [list [blocks_deck] [clock_deck $integration]] [transfer_decks $integration]
}

proc characterise::complex {table name} {
    harness::ac_phasor $table $name 780e6
}

proc characterise::centre_from_decay {name stop} {
    set table [harness::table [file join [harness::folder] $name run.sp]]
    set times [tonefit::column $table time]
    lassign [lmap k {1 2 3 4} {tonefit::column $table v(xdut.bb$k)}] bb1 bb2 bb3 bb4
    set real [lmap a $bb1 c $bb3 {expr {$a - $c}}]
    set imaginary [lmap b $bb2 d $bb4 {expr {$b - $d}}]
    variable decay
    set pole [tonefit::pole $times $real $imaginary [expr {$stop + 2e-9}] $decay [expr {1.0 / $harness::clock}]]
    dict set pole centre [expr {$harness::clock - [dict get $pole rotation]}]
}

# rx edge against tx edge, as a fraction of the period, over the settled periods

proc characterise::lag {table name} {
    set times [tonefit::column $table time]
    set half [expr {[harness::setting SIGNOFF_VDD] / 2.0}]
    set period [expr {1.0 / $harness::clock}]
    set tx [phasegap::crossings $times [tonefit::column $table v(tx1_b_$name)] $half fall]
    set rx [phasegap::crossings $times [tonefit::column $table v(rx1_b_$name)] $half fall]
    if {[llength $tx] < 4 || [llength $rx] < 4} {
        error "characterise: channel $name toggles [llength $tx] and [llength $rx] times in the window"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach edge $rx {
        set nearest [lindex $tx 0]
        foreach candidate $tx {
            if {abs($candidate - $edge) < abs($nearest - $edge)} {
                set nearest $candidate
            }
        }
        set angle [expr {2.0 * acos(-1.0) * ($edge - $nearest) / $period}]
        set sum_x [expr {$sum_x + cos($angle)}]
        set sum_y [expr {$sum_y + sin($angle)}]
    }
    expr {atan2($sum_y, $sum_x) * 180.0 / acos(-1.0)}
}

proc characterise::wrap {degrees} {
    expr {$degrees - 360.0 * floor(($degrees + 180.0) / 360.0)}
}

# the blocks run: the switch's on-resistance, the bank unit and C_0 in units, the attenuator's
# Thevenin source and conductance (with the switch) at every att code, and the coupler's gain
# at every cc code
proc characterise::block_tables {} {
    set omega [expr {2.0 * acos(-1.0) * $harness::clock}]
    set blocks [harness::table [file join [harness::folder] blocks run.sp]]
    set ron [lindex [complex $blocks ron] 0]
    # series resistance of the bit switches taken out: C = 1 / (omega |Im Z|)
    set full [expr {1.0 / ($omega * abs([lindex [tonefit::div {1.0 0.0} [complex $blocks bank_full]] 1]))}]
    set empty [expr {1.0 / ($omega * abs([lindex [tonefit::div {1.0 0.0} [complex $blocks bank_empty]] 1]))}]
    set unit [expr {($full - $empty) / 31.0}]
    set sources {}
    set conductances {}
    for {set att 0} {$att < 32} {incr att} {
        set open [complex $blocks open_$att]
        set short [complex $blocks short_$att]
        set impedance [tonefit::add [tonefit::div $open $short] [list $ron 0.0]]
        lappend sources [tonefit::magnitude $open]
        lappend conductances [expr {1.0 / [tonefit::magnitude $impedance]}]
    }
    set couplers [lmap cc {0 1 2 3 4 5 6 7} {tonefit::magnitude [complex $blocks coupler_$cc]}]
    dict create ron $ron unit $unit c0_units [expr {$empty / $unit}] sources $sources \
        conductances $conductances couplers $couplers
}

# the constants from the runs, written to FOLDER/constants.tcl; the figures go to the log

proc characterise::constants {} {
    variable reference
    variable window
    set folder [harness::folder]
    set pi [expr {acos(-1.0)}]

    # blocks
    set tables [block_tables]
    dict with tables {}
    harness::figure switch_ron_ohm $ron
    harness::figure cb_unit_pf [expr {$unit * 1e12}]
    harness::figure c0_units $c0_units

    # transfer at the reference codes
    set fit [pole_fit reference {*}$window reference]
    set peak [dict get $fit peak]
    set centre [dict get $fit centre]
    set halfwidth [dict get $fit halfwidth]

    # the pole itself, and the baseband conductance that it implies
    set decay [centre_from_decay reference [lindex $window 1]]
    set zero [centre_from_decay zero 10e-9]
    harness::figure reference_pole_mhz [expr {([dict get $decay centre] - $harness::clock) / 1e6}]
    harness::figure reference_pole_halfwidth_mhz [expr {[dict get $decay halfwidth] / 1e6}]
    harness::figure zero_pole_mhz [expr {([dict get $zero centre] - $harness::clock) / 1e6}]
    set bank [expr {($c0_units + [dict get $reference cb]) * $unit}]
    set total [expr {2.0 * $pi * 4.0 * [dict get $decay halfwidth] * $bank}]
    set other [expr {$total - [lindex $conductances [dict get $reference att]]}]
    harness::figure baseband_ms [expr {$total * 1e3}]
    harness::figure other_ms [expr {$other * 1e3}]
    if {$other <= 0.0} {
        error "characterise: the pole's half width implies [format %.2f [expr {$total * 1e3}]] mS, less than the attenuator's own"
    }
    set att_conductance [lmap conductance $conductances {
        expr {($conductance + $other) / ([lindex $conductances 0] + $other)}
    }]
    set currents [lmap source $sources conductance $conductances {
        expr {$source * $conductance / ($conductance + $other)}
    }]
    set att_gain [lmap current $currents {expr {$current / [lindex $currents 0]}}]
    set cc_gain [lmap coupler $couplers {expr {$coupler / [lindex $couplers 0]}}]

    # shift: the pole's move from shift 0, and the offset of the tone fit from the pole
    set shift [dict get $reference shift]
    if {$shift == 0} {
        error "characterise: the reference codes need a shift code above 0"
    }
    set sign [expr {[dict get $reference dn] ? -1.0 : 1.0}]
    set shift_hz [expr {$sign * ([dict get $decay centre] - [dict get $zero centre]) / $shift}]
    set zero_offset [expr {[dict get $zero centre] - $harness::clock + $centre - [dict get $decay centre]}]

    # the gm cells' load on the baseband per shift code, from the half widths of the two
    # decays, in the units of att_conductance
    set shift_conductance [expr {[lindex $att_conductance [dict get $reference att]] \
        * (1.0 - [dict get $zero halfwidth] / [dict get $decay halfwidth]) / $shift}]
    harness::figure zero_pole_halfwidth_mhz [expr {[dict get $zero halfwidth] / 1e6}]
    harness::figure shift_conductance $shift_conductance
    if {$shift_conductance < 0.0} {
        error "characterise: the pole's half width at shift $shift is narrower than at shift 0"
    }

    # phase: a later rx edge delays the read-out, so the angle of T falls with the lag
    set clock [harness::table [file join $folder clock_path run.sp]]
    set base [lag $clock base]
    set fine_step [expr {-[wrap [expr {[lag $clock fine] - $base}]] / 31.0}]
    set quad_step [expr {-[wrap [expr {[lag $clock quad] - $base}]]}]
    harness::figure fine_lsb_deg [expr {-$fine_step}]
    harness::figure quad_step_deg $quad_step
    set fine_phase {}
    for {set code 0} {$code < 32} {incr code} {
        lappend fine_phase [expr {$code * $fine_step}]
    }

    set constants [dict create clock_hz $harness::clock reference $reference \
        gain [tonefit::magnitude $peak] phase_deg [expr {[tonefit::angle $peak] * 180.0 / $pi}] \
        centre_hz $centre halfwidth_hz $halfwidth c0_units $c0_units \
        att_gain $att_gain cc_gain $cc_gain att_conductance $att_conductance \
        zero_offset_hz $zero_offset shift_hz $shift_hz shift_conductance $shift_conductance \
        quad_step_deg $quad_step fine_phase_deg $fine_phase]
    write $constants constants.tcl
}

# the model's constants from the block runs alone, under each reading of the core run: the
# whole window and the window less 20 ns at its start or at its end. the core run gives the
# pole at the reference codes, and the gm cells the shift and the conductance per code.
# att, cc, quad and fine follow the attenuator, coupler and clock-path runs as in the
# characterisation
proc characterise::block_constants {} {
    variable reference
    variable tones
    variable window
    set folder [harness::folder]
    set pi [expr {acos(-1.0)}]
    set characterised [solver::read_constants [file join $folder constants.tcl]]

    # bank, attenuator and coupler as characterised
    set tables [block_tables]
    dict with tables {}

    # gm cells at 10 MHz: each baseband node holds one cell's input and another's output
    set gm_table [harness::table [file join $folder gm_cells run.sp]]
    set gm_omega [expr {2.0 * $pi * 10e6}]
    set gms [lmap code {0 1 2 3 4 5 6 7} {
        tonefit::magnitude [tonefit::sub [harness::ac_phasor $gm_table up${code}_n 10e6] [harness::ac_phasor $gm_table up${code}_p 10e6]]
    }]
    lassign [line_fit {0.0 1.0 2.0 3.0 4.0 5.0 6.0 7.0} [lmap gm $gms {list $gm 0.0}]] gm_zero gm_step
    set gm_zero [lindex $gm_zero 0]
    set gm_step [lindex $gm_step 0]
    foreach code {0 7} {
        set admittance [tonefit::mul {-2.0 0.0} [tonefit::add [harness::ac_phasor $gm_table input$code 10e6] [harness::ac_phasor $gm_table output$code 10e6]]]
        set cell_g($code) [lindex $admittance 0]
        set cell_c($code) [expr {[lindex $admittance 1] / $gm_omega}]
    }
    set shift [dict get $reference shift]
    set cell_capacitance [expr {$cell_c(0) + ($cell_c(7) - $cell_c(0)) * $shift / 7.0}]
    harness::figure block_gm_zero_ms [expr {$gm_zero * 1e3}]
    harness::figure block_gm_step_ms [expr {$gm_step * 1e3}]
    harness::figure block_cell_step_us [expr {($cell_g(7) - $cell_g(0)) / 7.0 * 1e6}]
    harness::figure block_cell_pf [expr {$cell_capacitance * 1e12}]

    lassign $window from to
    set readings [dict create whole [list $from $to] late_start [list [expr {$from + 20e-9}] $to] \
        early_end [list $from [expr {$to - 20e-9}]]]
    set core [file join $folder core run.sp]
    set bank [expr {($c0_units + [dict get $reference cb]) * $unit}]
    set result [dict create]
    dict for {name span} $readings {
        lassign $span start stop
        set currents [harness::phasors $core i(vshort) $tones $start $stop]
        set emfs [harness::phasors $core v(tx_src) $tones $start $stop]
        set transfers [lmap current $currents emf $emfs {tonefit::div [tonefit::mul {50.0 0.0} $current] $emf}]
        set pole [pole_of $tones $transfers]
        set peak [dict get $pole peak]
        set halfwidth [dict get $pole halfwidth]
        set node [expr {$bank + $cell_capacitance}]
        set shift_hz [expr {$gm_step / (2.0 * $pi * $node)}]
        set zero_offset [expr {[dict get $pole centre] - $harness::clock - $shift * $shift_hz}]

        # att and shift tables in units of the baseband conductance at att 0, four banks' worth
        set total [expr {2.0 * $pi * 4.0 * $halfwidth * $node}]
        set other [expr {$total - [lindex $conductances [dict get $reference att]]}]
        if {$other <= 0.0} {
            error "characterise: the block runs give a baseband conductance below the attenuator's own"
        }
        set att_conductance [lmap g $conductances {expr {($g + $other) / ([lindex $conductances 0] + $other)}}]
        set drives [lmap source $sources g $conductances {expr {$source * $g / ($g + $other)}}]
        set att_gain [lmap drive $drives {expr {$drive / [lindex $drives 0]}}]
        set shift_conductance [expr {4.0 * ($cell_g(7) - $cell_g(0)) / 7.0 / ([lindex $conductances 0] + $other)}]

        set constants [dict create clock_hz $harness::clock \
            reference [dict merge $reference [dict create fine 0 dn 0]] \
            gain [tonefit::magnitude $peak] phase_deg [expr {[tonefit::angle $peak] * 180.0 / $pi}] \
            centre_hz [dict get $pole centre] halfwidth_hz $halfwidth \
            c0_units [expr {$c0_units + $cell_capacitance / $unit}] \
            att_gain $att_gain cc_gain [dict get $characterised cc_gain] att_conductance $att_conductance \
            zero_offset_hz $zero_offset shift_hz $shift_hz shift_conductance $shift_conductance \
            quad_step_deg [dict get $characterised quad_step_deg] fine_phase_deg [dict get $characterised fine_phase_deg]]
        harness::figure block_${name}_gain_db [tonefit::db $peak]
        harness::figure block_${name}_phase_deg [dict get $constants phase_deg]
        harness::figure block_${name}_centre_mhz [expr {([dict get $constants centre_hz] - $harness::clock) / 1e6}]
        harness::figure block_${name}_halfwidth_mhz [expr {$halfwidth / 1e6}]
        harness::figure block_${name}_shift_mhz [expr {$shift_hz / 1e6}]
        dict set result $name [write $constants block_$name.tcl]
    }
    return $result
}

proc characterise::write {constants name} {
    set path [file join [harness::folder] $name]
    set handle [open $path w]
    puts $handle "# canceller constants at corner [harness::setting SIGNOFF_CORNER], written by the cancel bench"
    dict for {key value} $constants {
        puts $handle [list $key $value]
    }
    close $handle
    return $path
}

# one pole fitted to 1/T = a + b f over the run's window, with T the short-circuit current
# times 50 ohm per volt of emf

proc characterise::pole_fit {name from to label} {
    variable tones
    set deck [file join [harness::folder] $name run.sp]
    set currents [harness::phasors $deck i(vshort) $tones $from $to]
    set emfs [harness::phasors $deck v(tx_src) $tones $from $to]
    set transfers [lmap current $currents emf $emfs {tonefit::div [tonefit::mul {50.0 0.0} $current] $emf}]
    fit_transfers $tones $transfers $label
}

proc characterise::fit_transfers {tones transfers label} {
    set pole [pole_of $tones $transfers]
    dict with pole {}
    foreach tone $tones value $transfers {
        harness::figure ${label}_[expr {round($tone / 1e6)}]_db [tonefit::db $value]
    }
    harness::figure ${label}_gain_db [tonefit::db $peak]
    harness::figure ${label}_phase_deg [expr {[tonefit::angle $peak] * 180.0 / acos(-1.0)}]
    harness::figure ${label}_centre_mhz [expr {$centre / 1e6}]
    harness::figure ${label}_halfwidth_mhz [expr {$halfwidth / 1e6}]
    return $pole
}

proc characterise::pole_of {tones transfers} {
    set inverse [lmap value $transfers {tonefit::div {1.0 0.0} $value}]
    lassign [line_fit $tones $inverse] intercept slope
    lassign [tonefit::div $intercept $slope] re im
    set centre [expr {-$re}]
    set halfwidth [expr {-$im}]
    set peak [tonefit::div {0.0 1.0} [tonefit::mul [list $halfwidth 0.0] $slope]]
    dict create peak $peak centre $centre halfwidth $halfwidth
}

# a second look at the codes that the solver chose first, fitted by the caller from the
# canceller in place. the steps of the tables are accurate near the reference, but the
# transfer moves a little with cb and across quad codes, so the fit at the first choice
# becomes the new reference and the relative tables and the shift step carry over

proc characterise::recentre {constants codes fit} {
    write [recentred $constants $codes $fit] recentred.tcl
}

proc characterise::recentred {constants codes fit} {
    set c0 [dict get $constants c0_units]
    set scale [expr {($c0 + [dict get $constants reference cb]) / ($c0 + [dict get $codes cb])}]
    set shift_hz [expr {[dict get $constants shift_hz] * $scale}]
    set sign [expr {[dict get $codes dn] ? -1.0 : 1.0}]
    set centre [dict get $fit centre]
    dict set constants reference $codes
    dict set constants gain [tonefit::magnitude [dict get $fit peak]]
    dict set constants phase_deg [expr {[tonefit::angle [dict get $fit peak]] * 180.0 / acos(-1.0)}]
    dict set constants centre_hz $centre
    dict set constants halfwidth_hz [dict get $fit halfwidth]
    dict set constants shift_hz $shift_hz
    dict set constants zero_offset_hz [expr {$centre - $harness::clock - $sign * [dict get $codes shift] * $shift_hz}]
    return $constants
}

# complex least-squares line through (f, y)

proc characterise::line_fit {abscissas ordinates} {
    set count [llength $abscissas]
    set mean_f 0.0
    foreach f $abscissas {
        set mean_f [expr {$mean_f + double($f) / $count}]
    }
    set mean_y {0.0 0.0}
    foreach y $ordinates {
        set mean_y [tonefit::add $mean_y [tonefit::mul $y [list [expr {1.0 / $count}] 0.0]]]
    }
    set spread 0.0
    set covariance {0.0 0.0}
    foreach f $abscissas y $ordinates {
        set d [expr {$f - $mean_f}]
        set spread [expr {$spread + $d * $d}]
        set covariance [tonefit::add $covariance [tonefit::mul [tonefit::sub $y $mean_y] [list $d 0.0]]]
    }
    set slope [tonefit::mul $covariance [list [expr {1.0 / $spread}] 0.0]]
    set intercept [tonefit::sub $mean_y [tonefit::mul $slope [list $mean_f 0.0]]]
    list $intercept $slope
}
