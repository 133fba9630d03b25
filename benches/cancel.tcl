source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] characterise.tcl]
source [file join $harness_root solver codes.tcl]
source [file join $harness_root tests cases solver_duplexer.tcl]
source [file join $harness_root benches model.tcl]

# each stage's decks run side by side, three at once, because at tt this bench takes far
# longer than any other of the sign-off run and sets its end. signoff counts it as one core
set harness::jobs 3

# the canceller is characterised at this corner and the setting solver picks the codes from
# the duplexer's sampled isolation. it then picks again, with cb and cc held, around the
# canceller's transfer at its first choice read in place with the duplexer on the rx port.
# into a short that transfer reads about 4 degrees and 0.3 dB away from what the canceller
# gives in place, and codes set from the short left 19.7 dB at tt where 30 was predicted.
# a trial may name its own codes in CANCEL_CODES, which skips all of that, and its own
# duplexer in CANCEL_DUPLEXER
set duplexer [file join $harness_root tests cases duplexer.spice]
if {[info exists env(CANCEL_DUPLEXER)] && $env(CANCEL_DUPLEXER) ne ""} {
    set duplexer [file normalize $env(CANCEL_DUPLEXER)]
}
if {![file readable $duplexer]} {
    error "cancel: no duplexer netlist at $duplexer"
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

# every run of the bench integrates with trap at a largest step of 5 ps. the duplexer's
# phase in transient errs as the square of the step: alone, gear at the 20 ps of the
# other benches read it 10 degrees late at 780 mhz, and trap at 5 ps 0.16 degrees. two
# rows check the step, the duplexer alone against its ac response and the final readings
# against a second set at half the step
set integration {method trap tmax 5e-12}

proc place_decks {label codes integration {leakage_codes ""}} {
    global stimulus both leakage_only options
    if {$leakage_codes eq ""} {
        set leakage_codes $codes
    }
    list [harness::canceller_deck ${label}with $codes tones $stimulus drive $both {*}$options {*}$integration] \
         [harness::canceller_deck ${label}without $leakage_codes tones $stimulus drive $leakage_only {*}$options {*}$integration] \
         [harness::canceller_deck ${label}clock $codes drive $both {*}$options {*}$integration]
}

# the duplexer alone between its 50 ohm ports, in transient over the runs' window at their
# integration, and in ac at the tones
proc duplexer_decks {} {
    global duplexer stimulus options integration tones
    set ports "rdup_src tx_src dup_tx 50\nxduplexer dup_tx antenna rx_out duplexer\nrantenna antenna 0 50\nrrx rx_out 0 50\n.include \"$duplexer\""
    set vectors {v(rx_out) v(tx_src)}

    lassign [harness::open_deck duplexer_tran "duplexer alone in transient"] handle transient
    puts $handle ".option klu"
    harness::integration $handle [dict get $integration method]
    puts $handle [harness::tone_source $stimulus ""]
    puts $handle $ports
    puts $handle ".save [join $vectors]"
    puts $handle [harness::transient 20e-12 [dict get $options length] [dict get $options from] [dict get $integration tmax]]
    harness::tran_table $handle [file dirname $transient] $vectors
    close $handle

    lassign [harness::open_deck duplexer_ac "duplexer alone in ac"] handle ac
    puts $handle "vtx tx_src 0 dc 0 ac 1"
    puts $handle $ports
    set first [lindex $tones 0]
    set last [lindex $tones end]
    harness::ac_table $handle [file dirname $ac] "lin [llength $tones] $first $last" {{rx v(rx_out)}}
    close $handle
    list $transient $ac
}

# the duplexer's transient transfer against its ac transfer at each tone, and the worst
proc duplexer_step {decks} {
    global tones
    lassign $decks transient ac
    set outputs [harness::phasors $transient v(rx_out) $tones]
    set emfs [harness::phasors $transient v(tx_src) $tones]
    set table [harness::table $ac]
    set frequencies [tonefit::column $table frequency]
    set angles [dict create]
    set magnitudes [dict create]
    foreach tone $tones output $outputs emf $emfs {
        set row -1
        for {set index 0} {$index < [llength $frequencies]} {incr index} {
            if {abs([lindex $frequencies $index] - $tone) < 1.0} {
                set row $index
            }
        }
        if {$row < 0} {
            error "cancel: the duplexer's ac table has no row at $tone Hz"
        }
        set reference [list [lindex [tonefit::column $table rx_re] $row] [lindex [tonefit::column $table rx_im] $row]]
        lassign [tonefit::departure [tonefit::div $output $emf] $reference] db deg
        set mhz [expr {round($tone / 1e6)}]
        harness::figure duplexer_step_${mhz}_db $db
        harness::figure duplexer_step_${mhz}_deg $deg
        dict set magnitudes $mhz [expr {abs($db)}]
        dict set angles $mhz [expr {abs($deg)}]
    }
    harness::figure duplexer_step_db [lindex [tonefit::worst $magnitudes max] 1]
    harness::figure duplexer_step_deg [lindex [tonefit::worst $angles max] 1]
}

# every reading is made four ways from the same runs: over the whole window, with 770 and
# 790 MHz added to the fit, and over the window less 20 ns at its start or at its end. a
# 100 ns window parts tones 5 MHz apart, but not orthogonally, so content left out of the fit
# (the canceller's own settling near 780 MHz, products at 770 and 790 MHz) moves a residual
# of 40 to 110 uV by several dB. each figure is the worst of the four, printed with its spread.
# the extra tones are fitted without their own images, which keeps the fit's cost down
set from [dict get $options from]
set to [dict get $options length]
set readings [dict create \
    whole [list {} $from $to] \
    products [list {770e6 790e6} $from $to] \
    late_start [list {} [expr {$from + 20e-9}] $to] \
    early_end [list {} $from [expr {$to - 20e-9}]]]

proc rx_phasors {deck tones readings} {
    set table [harness::table $deck]
    set fits [tonefit::fit_each [tonefit::column $table time] [tonefit::column $table v(rx_out)] \
        [dict map {name reading} $readings {
            lassign $reading extra start stop
            list [concat [harness::fit_frequencies $tones] $extra] $start $stop
        }]]
    dict map {name fit} $fits {lmap tone $tones {tonefit::phasor $fit $tone}}
}

# rx-port phasors with the clock feedthrough taken away, the residual and the leakage alone,
# for each reading
proc place_readings {decks} {
    global tones readings
    lassign [lmap deck $decks {rx_phasors $deck $tones $readings}] with without clock
    set result [dict create]
    foreach name [dict keys $with] {
        set feedthrough [dict get $clock $name]
        set residual [lmap a [dict get $with $name] b $feedthrough {tonefit::sub $a $b}]
        set leakage [lmap a [dict get $without $name] b $feedthrough {tonefit::sub $a $b}]
        dict set result $name [dict create residual $residual leakage $leakage]
    }
    return $result
}

# the model's comparison: both paths driven and the leakage alone, at the final codes, with
# five tones 5 MHz apart over a 200 ns window, where they are orthogonal. the difference of the
# two runs holds no clock feedthrough. the leakage sheds it at 780 MHz alone, from the final
# clock-only run fitted on the clock's harmonics over its window of whole clock cycles: fitted
# there with the tones, 5 MHz apart over 100 ns, the switching harmonics above the fit's 6 GHz
# moved it from 68 to 186 uV at tt
set agreement_tones {770e6 775e6 780e6 785e6 790e6}
set agreement_window {70e-9 270e-9}
proc agreement_decks {codes} {
    global agreement_tones agreement_window both leakage_only receiver integration
    set stimulus [lmap tone $agreement_tones {list $tone -10 0}]
    lassign $agreement_window from to
    set options [list length $to from $from load $receiver {*}$integration]
    list [harness::canceller_deck agree_with $codes tones $stimulus drive $both {*}$options] \
         [harness::canceller_deck agree_without $codes tones $stimulus drive $leakage_only {*}$options]
}

# the canceller's transfer in place at the five tones under each reading of the agreement
# runs: the whole window and the window less 20 ns at its start or at its end
proc agreement_transfers {decks clock response} {
    global agreement_tones agreement_window
    lassign $agreement_window from to
    set windows [dict create whole [list {} $from $to] late_start [list {} [expr {$from + 20e-9}] $to] \
        early_end [list {} $from [expr {$to - 20e-9}]]]
    lassign [lmap deck $decks {rx_phasors $deck $agreement_tones $windows}] with without
    set feed [lindex [harness::phasors $clock v(rx_out) {780e6}] 0]
    set feedthrough [lmap tone $agreement_tones {expr {$tone == 780e6 ? $feed : {0.0 0.0}}}]
    dict map {name phasors} $with {
        lmap tone $agreement_tones residual $phasors alone [dict get $without $name] feed $feedthrough {
            set isolation [lrange [solver::sample_at $response $tone] 1 2]
            tonefit::mul $isolation [tonefit::div [tonefit::sub $residual $alone] [tonefit::sub $alone $feed]]
        }
    }
}

# the canceller's transfer in place at one tone under one reading: its share of the rx
# voltage over the leakage, times the duplexer's short-circuit isolation there
proc in_place {values index isolation} {
    set left [lindex [dict get $values residual] $index]
    set alone [lindex [dict get $values leakage] $index]
    tonefit::mul $isolation [tonefit::div [tonefit::sub $left $alone] $alone]
}

# cancellation at each tone under each reading, printed with the worst and its spread
proc cancellation {reading label} {
    global tones
    set depths [dict create]
    foreach tone $tones index {0 1 2} {
        set mhz [expr {round($tone / 1e6)}]
        dict for {name values} $reading {
            set left [lindex [dict get $values residual] $index]
            set alone [lindex [dict get $values leakage] $index]
            set depth [expr {[tonefit::db $alone] - [tonefit::db $left]}]
            harness::figure ${label}_${mhz}_${name}_db $depth
            dict set depths $tone $name $depth
        }
        lassign [tonefit::spread [dict get $depths $tone] min] pick value spread
        harness::figure ${label}_${mhz}_db $value
        harness::figure ${label}_${mhz}_spread_db $spread
    }
    return $depths
}

set duplexer_alone [duplexer_decks]
if {[info exists env(CANCEL_CODES)] && $env(CANCEL_CODES) ne ""} {
    set codes $env(CANCEL_CODES)
    set decks [place_decks "" $codes $integration]
    harness::run_all [concat $decks $duplexer_alone]
} else {
    harness::run_all [concat [characterise::decks $integration] $duplexer_alone [list [characterise::gm_deck]]]
    set constants [solver::read_constants [characterise::constants]]
    set response [solver::read_response [duplexer_response [file join [harness::folder] duplexer] $duplexer]]
    set first [dict get [solver::choose $response $constants 780e6] codes]
    dict for {name value} $first {
        harness::figure first_$name $value
    }

    # the core run of the model's blocks takes its clock edges from the clock-path run, and runs
    # beside the look
    set look [place_decks look_ $first $integration]
    harness::run_all [concat $look [list [characterise::core_deck $integration]]]
    set block [characterise::block_constants]
    # the solver takes the transfers of the whole window, and the spread of each is printed
    set reading [place_readings $look]
    cancellation $reading look_cancel
    set transfers {}
    foreach tone $tones index {0 1 2} {
        set mhz [expr {round($tone / 1e6)}]
        set isolation [lrange [solver::sample_at $response $tone] 1 2]
        set transfer_of [dict map {name values} $reading {in_place $values $index $isolation}]
        set magnitudes [dict map {name transfer} $transfer_of {tonefit::db $transfer}]
        set angles [dict map {name transfer} $transfer_of {
            expr {[tonefit::angle [tonefit::div $transfer [dict get $transfer_of whole]]] * 180.0 / acos(-1.0)}
        }]
        harness::figure in_place_${mhz}_spread_db [lindex [tonefit::spread $magnitudes min] 2]
        harness::figure in_place_${mhz}_spread_deg [lindex [tonefit::spread $angles min] 2]
        lappend transfers [dict get $transfer_of whole]
    }
    set fit [characterise::fit_transfers $tones $transfers in_place]
    set constants [solver::read_constants [characterise::recentre $constants $first $fit]]

    # the final choice is made on the three tones, each with its own factor over the fitted
    # pole, with cb and cc held, so that the leakage run of the look serves the final codes
    set model [solver::canceller $constants $first]
    set trim [lmap tone $tones transfer $transfers {
        set factor [tonefit::div $transfer [solver::transfer $model $tone]]
        harness::figure in_place_factor_[expr {round($tone / 1e6)}]_db [tonefit::db $factor]
        harness::figure in_place_factor_[expr {round($tone / 1e6)}]_deg [expr {[tonefit::angle $factor] * 180.0 / acos(-1.0)}]
        list $tone {*}$factor
    }]
    set choice [solver::choose $response $constants 780e6 [dict filter $first key cb cc] $trim]
    set target [dict get $choice target]
    harness::figure isolation_db [solver::decibel [dict get $target gain]]
    harness::figure isolation_centre_mhz [expr {[dict get $target centre_hz] / 1e6}]
    harness::figure isolation_q [dict get $target q]
    harness::figure isolation_delay_ns [expr {[dict get $target delay_s] * 1e9}]
    harness::figure predicted_band_db [dict get $choice worst_db]
    harness::figure predicted_center_db [dict get $choice centre_db]
    set codes [dict get $choice codes]

    # the leakage run keeps the first codes: with cb and cc unchanged, the undriven
    # canceller's load on the rx port moved the leakage by under 0.04 dB and 0.3 degrees
    # between first and final codes in trial runs at tt and ss_cold. the clock feedthrough
    # moved by 2 dB, so it is run again
    if {$codes eq [solver::ordered $first]} {
        set decks $look
    } else {
        lassign [place_decks "" $codes $integration] with without clock
        harness::run_all [list $with $clock]
        set decks [list $with [lindex $look 1] $clock]
    }
}
dict for {name value} $codes {
    harness::figure code_$name $value
}
duplexer_step $duplexer_alone
set reading [place_readings $decks]
set leakage [dict get $reading whole leakage]
harness::figure leakage_780_dbm [expr {[tonefit::db [lindex $leakage 1]] + 10.0 * log10(1e3 / (2.0 * 50.0))}]

# residual against the leakage alone. the band figure under each reading is its worst tone
set depths [cancellation $reading cancel]
set band [dict create]
foreach name [dict keys $readings] {
    dict set band $name [lindex [tonefit::worst [dict map {tone cases} $depths {dict get $cases $name}] min] 1]
}
lassign [tonefit::spread $band min] pick value spread
harness::figure cancel_band_db $value
harness::figure cancel_band_spread_db $spread
lassign [tonefit::spread [dict get $depths 780e6] min] pick value spread
harness::figure cancel_center_db $value
harness::figure cancel_center_spread_db $spread

# the final readings again at half the largest step, with the leakage at the look's codes as
# above, each tone under each reading. the row takes the residual's move over the leakage,
# referred to a reading at the specification's 20 dB, because a null's own reading moves
# without bound as its residual shrinks. the largest move of a reading itself is printed
# with its depth. it is made on the solver's codes at the typical corner alone: trials that
# name their codes and the other corners skip it, because its three runs cost about as much
# as the rest of the bench
proc by_case {depths} {
    set cases [dict create]
    dict for {tone readings} $depths {
        dict for {name depth} $readings {
            dict set cases [expr {round($tone / 1e6)}]_$name $depth
        }
    }
    return $cases
}
proc ratios {reading} {
    global tones
    set cases [dict create]
    dict for {name values} $reading {
        foreach tone $tones residual [dict get $values residual] leakage [dict get $values leakage] {
            dict set cases [expr {round($tone / 1e6)}]_$name [tonefit::div $residual $leakage]
        }
    }
    return $cases
}
set typical [expr {[info exists first] && [harness::setting SIGNOFF_CORNER] eq "tt"}]
if {$typical} {
    set half [dict replace $integration tmax [expr {[dict get $integration tmax] / 2.0}]]
    set halved [place_decks half_ $codes $half $first]
    set agreement [agreement_decks $codes]
    harness::run_all [concat $halved $agreement]
    set halved_reading [place_readings $halved]
    set half_depths [cancellation $halved_reading half_cancel]
    lassign [tonefit::largest_change [by_case $depths] [by_case $half_depths]] case move
    harness::figure step_halving_reading_db $move
    harness::figure step_halving_reading_depth_db [dict get [by_case $depths] $case]
    harness::figure step_halving_db [lindex [tonefit::referred_move [ratios $reading] [ratios $halved_reading] 20.0] 1]
}

# the model, from the block runs' constants under each reading of the core run, with its
# own codes from the setting solver. its cancellation is read over a 1 MHz grid from 770 to
# 790 MHz, with the edges of the 15 MHz band added, against the duplexer's sampled isolation.
# at tt the model at the transistors' final codes is held against the agreement runs at their
# five tones under the same reading, in magnitude and as a complex error, and so is the
# solver's pole that set those codes. each figure is the worst of the three, printed with its
# spread
if {[info exists block]} {
    set folder [file join [harness::folder] model]
    set grid {}
    for {set step -10} {$step <= 10} {incr step} {
        lappend grid [expr {780e6 + $step * 1e6}]
    }
    set grid [lsort -real [concat $grid {772.5e6 787.5e6}]]
    set isolations [lmap frequency $grid {lrange [solver::sample_at $response $frequency] 1 2}]
    if {$typical} {
        set agreed [agreement_transfers $agreement [lindex $decks 2] $response]
        dict for {name transfers} $agreed {
            foreach tone $agreement_tones transfer $transfers {
                harness::figure agreement_[expr {round($tone / 1e6)}]_${name}_db [tonefit::db $transfer]
                harness::figure agreement_[expr {round($tone / 1e6)}]_${name}_deg [expr {[tonefit::angle $transfer] * 180.0 / acos(-1.0)}]
            }
        }
    }

    set cases [dict create]
    dict for {name path} $block {
        set model_constants [solver::read_constants $path]
        set model_choice [solver::choose $response $model_constants 780e6]
        set model_codes [dict get $model_choice codes]
        dict for {code value} $model_codes {
            harness::figure model_code_${code}_$name $value
        }
        harness::figure model_predicted_band_${name}_db [dict get $model_choice worst_db]
        set predicted [model::transfers $model_constants $model_codes $grid $folder ${name}_model]
        set depths [model::cancellation $predicted $isolations]
        set band {}
        set wide {}
        foreach frequency $grid depth $depths {
            if {abs($frequency - 780e6) <= 5e6 + 1.0} {
                lappend band $depth
            }
            if {abs($frequency - 780e6) <= 7.5e6 + 1.0} {
                lappend wide $depth
            }
        }
        dict set cases $name cancel_model_db [tcl::mathfunc::min {*}$band]
        dict set cases $name cancel_model_wide_db [tcl::mathfunc::min {*}$wide]
        dict set cases $name model_cancel_center_db [lindex $depths [lsearch -exact -real $grid 780e6]]
        if {$name eq "whole"} {
            set handle [open [file join $folder cancellation.csv] w]
            puts $handle "frequency_hz,isolation_db,model_db,cancellation_db"
            foreach frequency $grid isolation $isolations transfer $predicted depth $depths {
                puts $handle [format "%.0f,%.4f,%.4f,%.4f" $frequency [tonefit::db $isolation] [tonefit::db $transfer] $depth]
            }
            close $handle
        }
        if {!$typical} {
            continue
        }

        # against the transistors in place at their final codes
        set final [model::transfers $model_constants $codes $agreement_tones $folder ${name}_final]
        set errors {}
        set magnitudes {}
        foreach tone $agreement_tones model_transfer $final transistors [dict get $agreed $name] {
            set mhz [expr {round($tone / 1e6)}]
            lassign [tonefit::departure $model_transfer $transistors] db deg
            harness::figure model_error_${mhz}_${name}_db $db
            harness::figure model_error_${mhz}_${name}_deg $deg
            lappend errors [model::complex_error $model_transfer $transistors]
            lappend magnitudes [expr {abs($db)}]
        }
        dict set cases $name model_complex_error [tcl::mathfunc::max {*}$errors]
        dict set cases $name model_error_db [tcl::mathfunc::max {*}$magnitudes]

        # the setting solver's pole, fitted in place at the first codes, at the same tones
        set solver_pole [solver::canceller $constants $codes]
        dict set cases $name model_error_in_place [tcl::mathfunc::max {*}[lmap tone $agreement_tones transistors [dict get $agreed $name] {
            model::complex_error [solver::transfer $solver_pole $tone] $transistors
        }]]
    }

    set read {cancel_model_db min cancel_model_wide_db min model_cancel_center_db min}
    if {$typical} {
        lappend read model_error_db max model_complex_error max model_error_in_place max
    }
    foreach {figure sense} $read {
        set values [dict map {name figures} $cases {dict get $figures $figure}]
        dict for {name value} $values {
            harness::figure [regsub {_db$} $figure ""]_${name}[expr {[string match *_db $figure] ? "_db" : ""}] $value
        }
        lassign [tonefit::spread $values $sense] pick value spread
        harness::figure $figure $value
        harness::figure [regsub {_db$} $figure ""]_spread[expr {[string match *_db $figure] ? "_db" : ""}] $spread
    }
}
