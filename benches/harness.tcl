package require Tcl 8.6
set harness_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $harness_root measure tonefit.tcl]
source [file join $harness_root measure spicerun.tcl]

namespace eval harness {
    variable root $::harness_root
    variable clock 780e6
    variable defaults {att 0 cc 7 cb 0 quad 0 fine 0 shift 0 dn 0 en 1}
    variable widths {att 5 cc 3 cb 5 quad 2 fine 5 shift 3}
    variable jobs 1
    variable cpu 0.0
}

proc harness::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "harness: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc harness::folder {} {
    setting SIGNOFF_DIR
}

# the corner header, optionally moved to another supply and temperature

proc harness::header {{vdd ""} {temp ""}} {
    set path [setting SIGNOFF_HEADER]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {$vdd ne ""} {
        if {![regsub -line {^\.param vdd=.*$} $text ".param vdd=$vdd" text]} {
            error "harness: the header sets no vdd"
        }
    }
    if {$temp ne ""} {
        if {![regsub -line {^\.temp .*$} $text ".temp $temp" text]} {
            error "harness: the header sets no temperature"
        }
    }

    # a mismatch sample for runs outside sign-off, which draws no samples for a command bench
    # whose rows have none: the kit's mismatch sections and the seed given
    if {[info exists ::env(HARNESS_SEED)] && $::env(HARNESS_SEED) ne ""} {
        set seed $::env(HARNESS_SEED)
        if {![string is integer -strict $seed] || $seed < 1} {
            error "harness: HARNESS_SEED must be a whole number from 1, not '$seed'"
        }
        set count [regsub -all -line {^(\.lib \S+/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib \S+?)(_mismatch)?$} $text {\1_mismatch} text]
        if {$count != 5} {
            error "harness: the header has $count of the five model sections that take mismatch"
        }
        if {![regsub -line {^\.option seed=\d+} $text ".option seed=$seed" text]} {
            error "harness: the header sets no seed"
        }
    }
    return $text
}

# the supply hold of the operating-point transient. HARNESS_HOLD moves it for trials of a
# reading's dependence on the start, outside sign-off

proc harness::hold {} {
    if {![info exists ::env(HARNESS_HOLD)] || $::env(HARNESS_HOLD) eq ""} {
        return 1u
    }
    set hold $::env(HARNESS_HOLD)
    if {![regexp {^[0-9]+(\.[0-9]+)?u$} $hold]} {
        error "harness: HARNESS_HOLD must be a time in us such as 3u, not '$hold'"
    }
    return $hold
}

# one dc source per code bit, lsb first

proc harness::code_sources {settings} {
    variable widths
    set lines {}
    dict for {name width} $widths {
        set value [dict get $settings $name]
        if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $width)} {
            error "harness: code $name = $value does not fit $width bits"
        }
        for {set bit 0} {$bit < $width} {incr bit} {
            set level [expr {($value >> $bit) & 1 ? "{vdd}" : "0"}]
            lappend lines "v$name$bit $name$bit 0 $level"
        }
    }
    lappend lines "vshift_dn shift_dn 0 [expr {[dict get $settings dn] ? {{vdd}} : 0}]"
    join $lines \n
}

# tones as {frequency dbm phase_deg}; power is into a matched 50 ohm load

proc harness::tone_source {tones stop} {
    if {[llength $tones] == 0} {
        return "vtx tx_src 0 0"
    }
    set terms {}
    foreach tone $tones {
        lassign $tone frequency dbm phase
        set peak [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
        lappend terms [format "%.6g*sin(2*pi*%.10g*time+%.6g)" $peak $frequency [expr {$phase * acos(-1.0) / 180.0}]]
    }
    set sum [join $terms +]
    if {$stop ne ""} {
        set sum "($sum)*(time<$stop ? 1 : 0)"
    }
    return "btx tx_src 0 v=$sum"
}

# a whole-canceller deck: clocks and tx through 50 ohm, rx into 50 ohm

proc harness::canceller_deck {name settings args} {
    variable defaults
    variable root
    set options [dict merge {tones {} stop "" length 130e-9 from 30e-9 save {v(rx_out) v(tx_src)} vdd "" temp "" step 20e-12 tmax "" method "" drive "rtx tx_src tx_in 50" load "rrx rx_out 0 50"} $args]
    set settings [dict merge $defaults $settings]
    set folder [file join [folder] $name]
    file mkdir $folder
    set deck [file join $folder run.sp]
    set handle [open $deck w]
    puts $handle "canceller run $name"
    puts $handle [header [dict get $options vdd] [dict get $options temp]]
    # klu only where the operating point comes from optran below: under klu, gmin stepping
    # stopped on a singular matrix in clk_div2 in clock-path decks at ss_cold
    puts $handle ".option klu"
    integration $handle [dict get $options method]
    puts $handle ".include \"[setting SIGNOFF_NETLIST]\""
    puts $handle ".include \"[file join $root circuits canceller.spice]\""
    puts $handle "vdd vdd 0 {vdd}"
    clock_sources $handle
    puts $handle "rclk_p clk_p_src clk_p 50"
    puts $handle "rclk_n clk_n_src clk_n 50"
    # en is static through a run, as in use, so a run starts from the enabled operating
    # point. enabling a running channel lifts the baseband common mode by 0.2 V for about
    # 60 ns, which every run would otherwise spend settling
    if {[dict get $settings en]} {
        puts $handle "ven en_src 0 {vdd}"
    } else {
        puts $handle "ven en_src 0 0"
    }
    puts $handle "ren en_src en 50"
    puts $handle [code_sources $settings]
    puts $handle [tone_source [dict get $options tones] [dict get $options stop]]
    puts $handle [dict get $options drive]
    puts $handle [dict get $options load]
    puts $handle "xdut tx_in rx_out clk_p clk_n en att0 att1 att2 att3 att4 cc0 cc1 cc2 cb0 cb1 cb2 cb3 cb4"
    puts $handle "+ quad0 quad1 fine0 fine1 fine2 fine3 fine4 shift0 shift1 shift2 shift_dn vdd 0 canceller"
    # the divider's reset state as a nodeset, kept from before the ramped start below, which
    # may not use it
    set level [expr {[dict get $options vdd] ne "" ? [dict get $options vdd] : [setting SIGNOFF_VDD]}]
    puts $handle [divider_nodeset xdut.xdivider $level]
    puts $handle ".save [join [dict get $options save]]"
    puts $handle [transient [dict get $options step] [dict get $options length] [dict get $options from] [dict get $options tmax]]
    # the operating point comes from a transient with the supplies ramped over 100 ns and
    # held to 1 us. newton and gmin stepping failed at ss_cold with en high, and where they
    # converged they left the divider at mid-rail. a hold of 300 ns left the rx delay line
    # in another state at ss_cold, which the clocked run kept
    tran_table $handle $folder [dict get $options save] "optran 0 0 0 1n [hold] 100n"
    close $handle
    return $deck
}

# a bench's own integration method, after the corner header's, which it overrides
proc harness::integration {handle method} {
    if {$method ne ""} {
        puts $handle ".option method=$method"
    }
}

# the transient line, with the largest step where one is given; the output step stays
# as given, so the tables keep their size
proc harness::transient {step length from {tmax ""}} {
    string trim ".tran $step $length $from $tmax"
}

# a deck in its own folder under the run's, opened with its title, the corner, the cells and
# the supply; the caller writes the rest and closes it

proc harness::open_deck {name title} {
    set folder [file join [folder] $name]
    file mkdir $folder
    set deck [file join $folder run.sp]
    set handle [open $deck w]
    puts $handle $title
    puts $handle [header]
    puts $handle ".include \"[setting SIGNOFF_NETLIST]\""
    puts $handle "vdd vdd 0 {vdd}"
    list $handle $deck
}

# the differential bench clock, 1.56 GHz with 30 ps edges
proc harness::clock_sources {handle} {
    puts $handle "vclk_p clk_p_src 0 pulse(0 {vdd} 0 30p 30p 290.5p 641p)"
    puts $handle "vclk_n clk_n_src 0 pulse({vdd} 0 0 30p 30p 290.5p 641p)"
}

# an ac sweep whose vectors, each {name expression}, go to FOLDER/table.txt as real and
# imaginary columns; the deck ends here
proc harness::ac_table {handle folder sweep vectors} {
    set names {}
    puts $handle ".control"
    puts $handle "ac $sweep"
    foreach pair $vectors {
        lassign $pair name vector
        puts $handle "let ${name}_re = real($vector)"
        puts $handle "let ${name}_im = imag($vector)"
        lappend names ${name}_re ${name}_im
    }
    puts $handle "set wr_vecnames"
    puts $handle "set wr_singlescale"
    puts $handle "wrdata [file join $folder table.txt] [join $names]"
    puts $handle ".endc"
    puts $handle ".end"
}

# the control block of a transient whose vectors go to FOLDER/table.txt on the output step,
# after any commands given; the deck ends here
proc harness::tran_table {handle folder vectors {before ""}} {
    puts $handle ".control"
    if {$before ne ""} {
        puts $handle $before
    }
    puts $handle "set wr_vecnames"
    puts $handle "set wr_singlescale"
    puts $handle "run"
    puts $handle "linearize [join $vectors]"
    puts $handle "wrdata [file join $folder table.txt] [join $vectors]"
    puts $handle ".endc"
    puts $handle ".end"
}

# one vector of such a table at the middle of three frequencies, which must be the one given
proc harness::ac_phasor {table name frequency} {
    if {abs([lindex [tonefit::column $table frequency] 1] - $frequency) > 1.0} {
        error "harness: the ac table's middle row is not at $frequency Hz"
    }
    list [lindex [tonefit::column $table ${name}_re] 1] [lindex [tonefit::column $table ${name}_im] 1]
}

# one channel of the clock path of the top, driving its own switch array, whose switch
# nodes sit at the common mode as in the whole circuit. the gm cells' sense resistors hold
# the banks at the common mode in the whole circuit; without them the banks float while the
# switches are off and the operating point fails

proc harness::clock_channel {handle name fine quad} {
    set fine_bits [lmap bit {0 1 2 3 4} {expr {($fine >> $bit) & 1 ? "high" : "0"}}]
    set quad_bits [lmap bit {0 1} {expr {($quad >> $bit) & 1 ? "high" : "0"}}]
    puts $handle "rclk_p_$name clk_p_src clk_p_$name 50"
    puts $handle "rclk_n_$name clk_n_src clk_n_$name 50"
    puts $handle "ren_$name en_src en_$name 50"
    puts $handle "x${name}_divider clk_p_$name clk_n_$name en_$name i_$name q_$name ib_$name qb_$name vdd 0 clk_div2"
    puts $handle "x${name}_quad i_$name q_$name ib_$name qb_$name [join $quad_bits] ri_$name rq_$name vdd 0 quad_rotate"
    puts $handle "x${name}_fine ri_$name rq_$name [join $fine_bits] di_$name dq_$name dib_$name dqb_$name vdd 0 fine_delay"
    puts $handle "x${name}_phase_tx i_$name q_$name ib_$name qb_$name en_$name [join [lmap k {1 2 3 4} {string cat tx${k}_b_$name}]] vdd 0 phase_and"
    puts $handle "x${name}_phase_rx di_$name dq_$name dib_$name dqb_$name en_$name [join [lmap k {1 2 3 4} {string cat rx${k}_b_$name}]] vdd 0 phase_and"
    puts $handle "x$name vcm_$name vcm_$name bb1_$name bb2_$name bb3_$name bb4_$name [join [lmap k {1 2 3 4} {string cat tx${k}_b_$name}]]"
    puts $handle "+ [join [lmap k {1 2 3 4} {string cat rx${k}_b_$name}]] 0 0 0 0 0 vdd 0 npath_core"
    puts $handle "x${name}_vcm vcm_$name vdd 0 vcm_gen"
    foreach k {1 2 3 4} {
        puts $handle "rbank_${name}_$k bb${k}_$name vcm_$name 20k"
    }
}

proc harness::divider_nodeset {instance level} {
    format ".nodeset v(%s.x)=%s v(%s.x_b)=0 v(%s.y)=0 v(%s.y_b)=%s" $instance $level $instance $instance $instance $level
}

# runs decks on one thread each, as many at once as jobs. signoff hands each bench one
# core, and two ngspice processes on one core cost a third more cpu per simulated ns

proc harness::run_all {decks} {
    variable status [dict create]
    launch $decks

    # under klu the operating-point transient of some decks stops at its first time point
    # (the att 31 decks at ff_wcs_hot), which the sparse solver passes. such a deck runs
    # once more without klu, and its cpu counts both runs
    variable cpu
    set again {}
    foreach deck $decks {
        if {[regexp -line {Timestep too small; initial timepoint} [read_text [file rootname $deck].log]] && [regsub -line {^\.option klu$} [read_text $deck] {* .option klu, dropped after a failed start under klu} text]} {
            set cpu [expr {$cpu + [cpu_of $deck]}]
            set handle [open $deck w]
            puts -nonewline $handle $text
            close $handle
            file rename -force [file rootname $deck].log [file rootname $deck].klu.log
            puts "harness: [file tail [file dirname $deck]] ran again without klu"
            lappend again $deck
        }
    }
    if {[llength $again] > 0} {
        launch $again
    }

    set failures {}
    foreach deck $decks {
        set text [read_text [file rootname $deck].log]
        if {[dict get $status $deck] ne ""} {
            lappend failures "$deck: ngspice exited with [dict get $status $deck]"
        } elseif {[regexp -line {^(Error|ERROR|Fatal|FATAL)\b.*$|^.*Timestep too small.*$|^.*simulation\(s\) aborted.*$} $text line]} {
            lappend failures "$deck: $line"
        } elseif {![file exists [file join [file dirname $deck] table.txt]]} {
            lappend failures "$deck: wrote no table"
        }
    }
    if {[llength $failures] > 0} {
        error "harness: [join $failures {; }]"
    }

    # cpu seconds of the runs, for the record
    foreach deck $decks {
        set cpu [expr {$cpu + [cpu_of $deck]}]
    }
    figure cpu_s $cpu
}

proc harness::launch {decks} {
    variable jobs
    variable running
    set pending $decks
    set running 0
    while {[llength $pending] > 0 || $running > 0} {
        while {[llength $pending] > 0 && $running < $jobs} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set channel [open [list | /usr/bin/time -f %U -o [file rootname $deck].cpu ngspice -b -o [file rootname $deck].log $deck 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list harness::finished $channel $deck]
            incr running
        }
        vwait harness::running
    }
}

proc harness::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# time's last line, after its note of a non-zero exit
proc harness::cpu_of {deck} {
    set seconds [lindex [split [string trim [read_text [file rootname $deck].cpu]] \n] end]
    if {![string is double -strict $seconds]} {
        error "harness: no cpu time for $deck"
    }
    return $seconds
}

proc harness::finished {channel deck} {
    variable running
    variable status
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict set status $deck $message
    } else {
        dict set status $deck ""
    }
    incr running -1
}

proc harness::table {deck} {
    tonefit::read_table [file join [file dirname $deck] table.txt]
}

# frequencies to fit: the tones, the clock harmonics and the n-path images of each tone

proc harness::fit_frequencies {tones {ceiling 6e9}} {
    variable clock
    set frequencies [tonefit::with_harmonics $tones $clock $ceiling]
    foreach tone $tones {
        set offset [expr {$tone - $clock}]
        foreach harmonic {3 5 7} sign {-1 1 -1} {
            set image [expr {abs($harmonic * $clock + $sign * $offset)}]
            if {$image < $ceiling && abs($image - $tone) > 1e6} {
                set known 0
                foreach listed $frequencies {
                    if {abs($listed - $image) < 1e3} {
                        set known 1
                    }
                }
                if {!$known} {
                    lappend frequencies $image
                }
            }
        }
    }
    return $frequencies
}

# phasors of a vector at the tones, over the run's window

proc harness::phasors {deck vector tones {from ""} {to ""}} {
    set table [table $deck]
    set times [tonefit::column $table time]
    set values [tonefit::column $table $vector]
    set result [tonefit::fit $times $values [fit_frequencies $tones] $from $to]
    lmap tone $tones {tonefit::phasor $result $tone}
}

# transducer gain 2 v(rx_out) / emf for each tone, less a clock-only run where given

proc harness::transfer {deck tones {clock_only ""}} {
    set outputs [phasors $deck v(rx_out) $tones]
    if {$clock_only ne ""} {
        set outputs [lmap output $outputs feed [phasors $clock_only v(rx_out) $tones] {tonefit::sub $output $feed}]
    }
    set sources [phasors $deck v(tx_src) $tones]
    lmap output $outputs source $sources {
        tonefit::mul {2.0 0.0} [tonefit::div $output $source]
    }
}

proc harness::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
