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
set receiver "xduplexer dup_tx antenna rx_out duplexer\nrantenna antenna 0 50\nrrx rx_out 0 50\n.include \"$duplexer\""
set both "rdup_src tx_src dup_tx 50\nrcan_src tx_src tx_in 50"
set leakage_only "rdup_src tx_src dup_tx 50\nrcan_src 0 tx_in 50"

# the cancel rows read the band's three tones; the runs carry five, 5 MHz apart, at -10 dBm
# each. the canceller folds a tone at f onto 1560 MHz - f, its image about the clock, and its
# third-order products fall on the same 5 MHz grid. with 775, 780 and 785 MHz in one run the
# image of 775 MHz would land on 785 MHz and the reverse, and products on every tone, where no
# window parts them. so both paths are driven in two runs, a and b, in neither of which a
# tone lies on another's image or on a product of two or three of them. the leakage alone
# takes all five: the undriven canceller leaves 0.4 to 2.4 uV on the rx node at a tone's image
# against 2.6 to 2.9 mV at the tone (one tone at a time, trial runs at ss_cold)
set tones {775e6 780e6 785e6}
set run_tones {770e6 775e6 780e6 785e6 790e6}
set driven [dict create a {775e6 780e6 790e6} b {770e6 785e6}]

# the canceller's pole has a time constant near 15 ns and the duplexer's about 10 ns, so 70 ns
# of settling leaves under 1 % of either. the window of 200 ns after it holds whole cycles of
# every tone, image, product and clock harmonic, all on the 5 MHz grid, so a fit there parts
# them exactly
set settle 70e-9
set length 270e-9
set options [list length $length from $settle load $receiver]

# every run of the bench integrates with trap at a largest step of 5 ps. the duplexer's
# phase in transient errs as the square of the step: alone, gear at the 20 ps of the
# other benches read it 10 degrees late at 780 mhz, and trap at 5 ps 0.16 degrees. two
# rows check the step, the duplexer alone against its ac response and the final readings
# against a second set at half the step
set integration {method trap tmax 5e-12}

# a set of codes is read from three runs: both paths driven with the tones of a, the same
# with those of b, and the leakage alone with all five, by default at the same codes
proc driven_decks {label codes integration} {
    global driven both options
    set decks [dict create]
    dict for {name set} $driven {
        dict set decks with_$name [harness::canceller_deck ${label}with_$name $codes \
            tones [lmap tone $set {list $tone -10 0}] drive $both {*}$options {*}$integration]
    }
    return $decks
}

proc place_decks {label codes integration {leakage_codes ""}} {
    global run_tones leakage_only options
    if {$leakage_codes eq ""} {
        set leakage_codes $codes
    }
    set decks [driven_decks $label $codes $integration]
    dict set decks without [harness::canceller_deck ${label}without $leakage_codes \
        tones [lmap tone $run_tones {list $tone -10 0}] drive $leakage_only {*}$options {*}$integration]
    return $decks
}

# the duplexer alone between its 50 ohm ports, in transient over the runs' window at their
# integration, and in ac at the tones
proc duplexer_decks {} {
    global duplexer run_tones options integration tones
    set ports "rdup_src tx_src dup_tx 50\nxduplexer dup_tx antenna rx_out duplexer\nrantenna antenna 0 50\nrrx rx_out 0 50\n.include \"$duplexer\""
    set vectors {v(rx_out) v(tx_src)}

    lassign [harness::open_deck duplexer_tran "duplexer alone in transient"] handle transient
    puts $handle ".option klu"
    harness::integration $handle [dict get $integration method]
    puts $handle [harness::tone_source [lmap tone $run_tones {list $tone -10 0}] ""]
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

# every reading is made three ways from the same runs: over the whole window, and over the
# window less 20 ns at its start or at its end. each figure is the worst of the three, printed
# with its spread. the shortened windows hold no whole cycles of the 5 MHz grid, so each fit
# also takes the run's own images and third-order products near the clock
set readings [dict create \
    whole [list $settle $length] \
    late_start [list [expr {$settle + 20e-9}] $length] \
    early_end [list $settle [expr {$length - 20e-9}]]]

# the images about the clock of a run's tones, but for a tone's own at the clock, and their
# third-order products of two or three tones
proc products {set} {
    set clock $harness::clock
    set found {}
    foreach f $set {
        if {abs($f - $clock) >= 1e3} {
            lappend found [expr {2.0 * $clock - $f}]
        }
        foreach g $set {
            if {$g == $f} continue
            lappend found [expr {2.0 * $f - $g}]
            foreach h $set {
                if {$h == $f || $h == $g} continue
                lappend found [expr {$f + $g - $h}]
            }
        }
    }
    lsort -real -unique $found
}

# those within 50 MHz of the clock, less the tones and the clock itself
proc near_products {set} {
    set clock $harness::clock
    set near {}
    foreach frequency [products $set] {
        if {abs($frequency - $clock) > 50e6 || abs($frequency - $clock) < 1e3} continue
        if {[lsearch -exact -real $set $frequency] >= 0} continue
        lappend near $frequency
    }
    return $near
}

# the driven runs must keep every tone clear of the others' images and products
dict for {name set} $driven {
    foreach frequency [products $set] {
        foreach tone $set {
            if {abs($frequency - $tone) < 1e3} {
                error "cancel: in driven run $name an image or product of its tones lands on [expr {$tone / 1e6}] MHz"
            }
        }
    }
}

# rx-port phasors at a run's tones and at the clock, under each reading
proc rx_phasors {deck set readings} {
    set table [harness::table $deck]
    set frequencies [concat [harness::fit_frequencies $set] [near_products $set]]
    set fits [tonefit::fit_each [tonefit::column $table time] [tonefit::column $table v(rx_out)] \
        [dict map {name reading} $readings {list $frequencies {*}$reading}]]
    dict map {name fit} $fits {
        set phasors [dict create]
        foreach frequency [lsort -real -unique [concat $set $harness::clock]] {
            dict set phasors $frequency [tonefit::phasor $fit $frequency]
        }
        set phasors
    }
}

# the residual and the leakage at the five tones under each reading. the clock feeds through
# at 780 MHz alone, read from run b, which has no tone there, at the codes of the run that it
# is taken from: the leakage's from run b at the leakage's codes (feed), which is run b itself
# when the codes are the same
proc place_readings {decks {feed ""}} {
    global driven run_tones readings
    if {$feed eq ""} {
        set feed [dict get $decks with_b]
    }
    set fitted [dict create]
    dict for {name set} $driven {
        dict set fitted $name [rx_phasors [dict get $decks with_$name] $set $readings]
    }
    set alone [rx_phasors [dict get $decks without] $run_tones $readings]
    if {$feed eq [dict get $decks with_b]} {
        set leakage_feed [dict get $fitted b]
    } else {
        set leakage_feed [rx_phasors $feed [dict get $driven b] $readings]
    }
    set clock $harness::clock
    set result [dict create]
    foreach name [dict keys $readings] {
        set residual {}
        set leakage {}
        foreach tone $run_tones {
            dict for {run set} $driven {
                if {[lsearch -exact -real $set $tone] >= 0} {
                    set with [dict get $fitted $run $name $tone]
                }
            }
            set without [dict get $alone $name $tone]
            if {$tone == $clock} {
                set with [tonefit::sub $with [dict get $fitted b $name $clock]]
                set without [tonefit::sub $without [dict get $leakage_feed $name $clock]]
            }
            lappend residual $with
            lappend leakage $without
        }
        dict set result $name [dict create residual $residual leakage $leakage]
    }
    return $result
}

# the canceller's transfer in place at one tone under one reading: its share of the rx
# voltage over the leakage, times the duplexer's short-circuit isolation there
proc in_place {values tone isolation} {
    global run_tones
    set index [lsearch -exact -real $run_tones $tone]
    set left [lindex [dict get $values residual] $index]
    set alone [lindex [dict get $values leakage] $index]
    tonefit::mul $isolation [tonefit::div [tonefit::sub $left $alone] $alone]
}

# the transfer in place at the five tones under each reading
proc in_place_transfers {reading response} {
    global run_tones
    dict map {name values} $reading {
        lmap tone $run_tones {in_place $values $tone [lrange [solver::sample_at $response $tone] 1 2]}
    }
}

# cancellation at each of the band's tones under each reading, printed with the worst and its
# spread
proc cancellation {reading label} {
    global tones run_tones
    set depths [dict create]
    foreach tone $tones {
        set index [lsearch -exact -real $run_tones $tone]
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
set typical 0
if {[info exists env(CANCEL_CODES)] && $env(CANCEL_CODES) ne ""} {
    set codes $env(CANCEL_CODES)
    set decks [place_decks "" $codes $integration]
    harness::run_all [concat [dict values $decks] $duplexer_alone]
    set leakage_feed ""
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
    harness::run_all [concat [dict values $look] [list [characterise::core_deck $integration]]]
    set block [characterise::block_constants]
    # the solver takes the transfers of the whole window at the band's tones, and the spread
    # of each is printed
    set reading [place_readings $look]
    cancellation $reading look_cancel
    set look_transfers [in_place_transfers $reading $response]
    set transfers {}
    foreach tone $tones {
        set mhz [expr {round($tone / 1e6)}]
        set index [lsearch -exact -real $run_tones $tone]
        set transfer_of [dict map {name values} $look_transfers {lindex $values $index}]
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
    # between first and final codes in trial runs at tt and ss_cold. the clock feedthrough at
    # the leakage's codes comes from the look's run b. at tt the final runs are made again at
    # half the largest step beside them, the leakage at the look's codes as above
    set typical [expr {[harness::setting SIGNOFF_CORNER] eq "tt"}]
    set half [dict replace $integration tmax [expr {[dict get $integration tmax] / 2.0}]]
    if {$codes eq [solver::ordered $first]} {
        set decks $look
        set leakage_feed ""
        set extra {}
    } else {
        set final [driven_decks "" $codes $integration]
        set decks [dict merge $look $final]
        set leakage_feed [dict get $look with_b]
        set extra [dict values $final]
    }
    if {$typical} {
        set halved [place_decks half_ $codes $half $first]
        set extra [concat [dict values $halved] $extra]
    }
    harness::run_all $extra
}
dict for {name value} $codes {
    harness::figure code_$name $value
}
duplexer_step $duplexer_alone
set reading [place_readings $decks $leakage_feed]
set leakage [dict get $reading whole leakage]
harness::figure leakage_780_dbm [expr {[tonefit::db [lindex $leakage [lsearch -exact -real $run_tones 780e6]]] + 10.0 * log10(1e3 / (2.0 * 50.0))}]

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
    global tones run_tones
    set cases [dict create]
    dict for {name values} $reading {
        foreach tone $tones {
            set index [lsearch -exact -real $run_tones $tone]
            dict set cases [expr {round($tone / 1e6)}]_$name \
                [tonefit::div [lindex [dict get $values residual] $index] [lindex [dict get $values leakage] $index]]
        }
    }
    return $cases
}
if {$typical} {
    # the halved leakage sheds the feedthrough read at the first codes in the look, at the
    # bench's step, for no halved run has a tone-free 780 MHz at those codes
    set halved_reading [place_readings $halved [dict get $look with_b]]
    set half_depths [cancellation $halved_reading half_cancel]
    lassign [tonefit::largest_change [by_case $depths] [by_case $half_depths]] case move
    harness::figure step_halving_reading_db $move
    harness::figure step_halving_reading_depth_db [dict get [by_case $depths] $case]
    harness::figure step_halving_db [lindex [tonefit::referred_move [ratios $reading] [ratios $halved_reading] 20.0] 1]
}

# the model, from the block runs' constants under each reading of the core run, with its
# own codes from the setting solver. its cancellation is read over a 1 MHz grid from 770 to
# 790 MHz, with the edges of the 15 MHz band added, against the duplexer's sampled isolation.
# at tt the model at the transistors' final codes is held against the transistors in place at
# those codes, at the final runs' five tones under the same reading, in magnitude and as a
# complex error, and so is the solver's pole that set those codes. each figure is the worst
# of the three, printed with its spread
if {[info exists block]} {
    set folder [file join [harness::folder] model]
    set grid {}
    for {set step -10} {$step <= 10} {incr step} {
        lappend grid [expr {780e6 + $step * 1e6}]
    }
    set grid [lsort -real [concat $grid {772.5e6 787.5e6}]]
    set isolations [lmap frequency $grid {lrange [solver::sample_at $response $frequency] 1 2}]
    if {$typical} {
        set agreed [in_place_transfers $reading $response]
        dict for {name transfers} $agreed {
            foreach tone $run_tones transfer $transfers {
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
        set final [model::transfers $model_constants $codes $run_tones $folder ${name}_final]
        set errors {}
        set magnitudes {}
        foreach tone $run_tones model_transfer $final transistors [dict get $agreed $name] {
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
        dict set cases $name model_error_in_place [tcl::mathfunc::max {*}[lmap tone $run_tones transistors [dict get $agreed $name] {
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
