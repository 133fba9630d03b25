source [file join [file dirname [info script]] harness.tcl]

# the rx-set phase against the tx set, code = 32 quad + fine. codes run one after another in one
# transient, each held four periods and read from the last, because the delay at ss_cold reaches
# 1.6 ns and an earlier reading can still hold edges of the code before. the period before the
# last gives the drift figure. PHASE_SWEEP_CODES picks codes and PHASE_SWEEP_HOLD the periods held

set period 1282e-12
set omega [expr {2.0 * acos(-1.0) / $period}]
set hold [expr {[info exists env(PHASE_SWEEP_HOLD)] ? $env(PHASE_SWEEP_HOLD) : 4}]
set warm_up 20e-9
set guard 50e-12

if {[info exists env(PHASE_SWEEP_CODES)] && $env(PHASE_SWEEP_CODES) ne ""} {
    set codes $env(PHASE_SWEEP_CODES)
} else {
    set codes {}
    for {set code 0} {$code < 128} {incr code} {
        lappend codes $code
    }
}
foreach code $codes {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "phase_sweep: code '$code' is not in 0 to 127"
    }
}
if {![string is integer -strict $hold] || $hold < 2} {
    error "phase_sweep: PHASE_SWEEP_HOLD must be 2 periods or more"
}
set hold_time [expr {$hold * $period}]

# a mismatch sample keeps to one deck, so that every code sees the same draw
set decks_wanted [expr {[llength $codes] > 8 ? 2 : 1}]
set share [expr {([llength $codes] + $decks_wanted - 1) / $decks_wanted}]

set gates {}
foreach set {tx rx} {
    foreach k {1 2 3 4} {
        lappend gates v(xcore.g$set$k)
    }
}
set paths {v(ri) v(rq) v(di) v(dq)}
set saved [concat $gates $paths]

# end of each code's segment. the first code also covers the warm-up, and a change of quad gets
# three periods more, because the edges took two and a half periods to settle after one at ff_hot

proc segment_ends {slice} {
    set ends [list $::warm_up]
    foreach previous [lrange $slice 0 end-1] code [lrange $slice 1 end] {
        set extra [expr {($code >> 5) != ($previous >> 5) ? 3 * $::period : 0.0}]
        lappend ends [expr {[lindex $ends end] + $::hold_time + $extra}]
    }
    return $ends
}

proc code_levels {code} {
    set fine [expr {$code & 31}]
    set quad [expr {$code >> 5}]
    dict create quad0 [expr {$quad & 1}] quad1 [expr {($quad >> 1) & 1}] \
        fine0 [expr {$fine & 1}] fine1 [expr {($fine >> 1) & 1}] fine2 [expr {($fine >> 2) & 1}] \
        fine3 [expr {($fine >> 3) & 1}] fine4 [expr {($fine >> 4) & 1}]
}

# one 0/1 wave per code bit, with a 20 ps edge at each segment boundary

proc bit_wave {bit slice} {
    set ends [segment_ends $slice]
    set level [dict get [code_levels [lindex $slice 0]] $bit]
    set points [list 0 $level]
    for {set index 1} {$index < [llength $slice]} {incr index} {
        set next [dict get [code_levels [lindex $slice $index]] $bit]
        if {$next != $level} {
            set edge [lindex $ends [expr {$index - 1}]]
            lappend points [format %.6g $edge] $level [format %.6g [expr {$edge + 20e-12}]] $next
            set level $next
        }
    }
    return "pwl([join $points])"
}

set decks {}
set slices {}
for {set first 0} {$first < [llength $codes]} {incr first $share} {
    set slice [lrange $codes $first [expr {$first + $share - 1}]]
    set stop [lindex [segment_ends $slice] end]
    lassign [harness::open_deck phase_sweep_[llength $decks] "rx-set phase over codes [lindex $slice 0] to [lindex $slice end]"] handle deck
    set folder [file dirname $deck]
    harness::clock_sources $handle
    puts $handle "ven en_src 0 pwl(0 0 2n 0 2.03n {vdd})"
    puts $handle "rclk_p clk_p_src clk_p 50"
    puts $handle "rclk_n clk_n_src clk_n 50"
    puts $handle "ren en_src en 50"
    foreach bit {quad0 quad1 fine0 fine1 fine2 fine3 fine4} {
        puts $handle "v${bit}_level ${bit}_level 0 [bit_wave $bit $slice]"
        puts $handle "e$bit $bit 0 ${bit}_level 0 {vdd}"
    }

    # the clock path of the top into the core's final drivers, as in the phases bench
    puts $handle "xdivider clk_p clk_n en i q ib qb vdd 0 clk_div2"
    puts $handle "xquad i q ib qb quad0 quad1 ri rq vdd 0 quad_rotate"
    puts $handle "xfine ri rq fine0 fine1 fine2 fine3 fine4 di dq dib dqb vdd 0 fine_delay"
    puts $handle "xphase_tx i q ib qb en tx1_b tx2_b tx3_b tx4_b vdd 0 phase_and"
    puts $handle "xphase_rx di dq dib dqb en rx1_b rx2_b rx3_b rx4_b vdd 0 phase_and"
    puts $handle "xcore vcm vcm bb1 bb2 bb3 bb4 tx1_b tx2_b tx3_b tx4_b rx1_b rx2_b rx3_b rx4_b 0 0 0 0 0 vdd 0 npath_core"
    puts $handle "xvcm vcm vdd 0 vcm_gen"
    # the banks float while the switches are off unless something holds them, as the gm cells'
    # sense resistors do in the whole circuit
    foreach k {1 2 3 4} {
        puts $handle "rbank_$k bb$k vcm 20k"
    }
    puts $handle ".save [join $saved]"
    puts $handle ".tran 20p [format %.6g $stop] [format %.6g [expr {$warm_up - 2.5 * $period}]]"
    puts $handle ".control"
    puts $handle "set wr_vecnames"
    puts $handle "set wr_singlescale"
    puts $handle "run"
    puts $handle "wrdata [file join $folder table.txt] [join $saved]"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    lappend decks $deck
    lappend slices $slice
}
harness::run_all $decks

# fundamental at 780 MHz over one period from a start time, trapezoid rule on the
# simulator's own points with both ends interpolated

proc window_phasor {times values from} {
    set to [expr {$from + $::period}]
    set low 0
    set high [expr {[llength $times] - 1}]
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "phase_sweep: the record does not cover [format %.4g $from] to [format %.4g $to] s"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $from} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set points {}
    set t0 [lindex $times $low]
    set t1 [lindex $times [expr {$low + 1}]]
    set v0 [lindex $values $low]
    set v1 [lindex $values [expr {$low + 1}]]
    lappend points $from [expr {$v0 + ($v1 - $v0) * ($from - $t0) / ($t1 - $t0)}]
    for {set index [expr {$low + 1}]} {[lindex $times $index] < $to} {incr index} {
        lappend points [lindex $times $index] [lindex $values $index]
    }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    lappend points $to [expr {$v0 + ($v1 - $v0) * ($to - $t0) / ($t1 - $t0)}]
    set real 0.0
    set imaginary 0.0
    foreach {time value} [lrange $points 0 end-2] {next_time next_value} [lrange $points 2 end] {
        set step [expr {$next_time - $time}]
        set a [expr {$value * cos($::omega * $time) + $next_value * cos($::omega * $next_time)}]
        set b [expr {$value * sin($::omega * $time) + $next_value * sin($::omega * $next_time)}]
        set real [expr {$real + 0.5 * $step * $a}]
        set imaginary [expr {$imaginary - 0.5 * $step * $b}]
    }
    list $real $imaginary
}

# lag of a signal at 780 MHz in degrees, 0 to 360

proc lag_deg {phasor} {
    lassign $phasor real imaginary
    set degrees [expr {-atan2($imaginary, $real) * 180.0 / acos(-1.0)}]
    expr {fmod($degrees + 720.0, 360.0)}
}

# lag of a set of four phases, each turned back by its own quarter period; fails when the
# four do not follow each other by a quarter period

proc set_lag {table names from} {
    set times [tonefit::column $table time]
    set sum_real 0.0
    set sum_imaginary 0.0
    set total 0.0
    set turn 0.0
    foreach name $names {
        lassign [window_phasor $times [tonefit::column $table $name] $from] real imaginary
        set sum_real [expr {$sum_real + $real * cos($turn) - $imaginary * sin($turn)}]
        set sum_imaginary [expr {$sum_imaginary + $real * sin($turn) + $imaginary * cos($turn)}]
        set total [expr {$total + hypot($real, $imaginary)}]
        set turn [expr {$turn + acos(-1.0) / 2.0}]
    }
    if {hypot($sum_real, $sum_imaginary) < 0.9 * $total} {
        error "phase_sweep: the phases [join $names {, }] are not a quarter period apart near [format %.4g $from] s"
    }
    lag_deg [list $sum_real $sum_imaginary]
}

proc wrap_deg {degrees} {
    expr {fmod($degrees + 540.0, 360.0) - 180.0}
}

set rows [dict create]
set unsettled 0.0
foreach deck $decks slice $slices {
    set table [harness::table $deck]
    set times [tonefit::column $table time]
    foreach code $slice end [segment_ends $slice] {
        set last [expr {$end - $guard - $period}]
        set lags {}
        foreach from [list [expr {$last - $period}] $last] {
            set tx [set_lag $table [lrange $gates 0 3] $from]
            set rx [set_lag $table [lrange $gates 4 7] $from]
            lappend lags [expr {fmod($rx - $tx + 360.0, 360.0)}]
        }
        set drift [wrap_deg [expr {[lindex $lags 1] - [lindex $lags 0]}]]
        set unsettled [expr {max($unsettled, abs($drift))}]
        set delays {}
        foreach {in out} {v(ri) v(di) v(rq) v(dq)} {
            set lag [expr {[lag_deg [window_phasor $times [tonefit::column $table $out] $last]] - [lag_deg [window_phasor $times [tonefit::column $table $in] $last]]}]
            lappend delays [expr {fmod($lag + 360.0, 360.0) / 360.0 * $period * 1e12}]
        }
        dict set rows $code [list [lindex $lags 1] {*}$delays $drift]
    }
}

# table, in code order

set csv [file join [harness::folder] phase_sweep.csv]
set handle [open $csv w]
puts $handle "code,quad,fine,phase_deg,delay_i_ps,delay_q_ps,drift_deg"
puts "  code  quad  fine   phase_deg   delay_i_ps   delay_q_ps   drift_deg"
foreach code [lsort -integer [dict keys $rows]] {
    lassign [dict get $rows $code] phase delay_i delay_q drift
    set line [list $code [expr {$code >> 5}] [expr {$code & 31}] [format %.3f $phase] [format %.2f $delay_i] [format %.2f $delay_q] [format %.3f $drift]]
    puts $handle [join $line ,]
    puts [format "%6d%6d%6d%12s%13s%13s%12s" {*}$line]
}
close $handle

if {[llength $codes] <= 8} {
    foreach code [lsort -integer [dict keys $rows]] {
        lassign [dict get $rows $code] phase delay_i delay_q
        harness::figure phase_deg_c$code $phase
        harness::figure delay_i_ps_c$code $delay_i
        harness::figure delay_q_ps_c$code $delay_q
    }
}
harness::figure unsettled_deg $unsettled

# lsb and span of each quadrant, and the steps over the full code order with every wrap

if {[dict size $rows] == 128} {
    set lsb_least ""
    set lsb_most ""
    for {set quad 0} {$quad < 4} {incr quad} {
        set span 0.0
        for {set fine 1} {$fine < 32} {incr fine} {
            set code [expr {32 * $quad + $fine}]
            set span [expr {$span + [wrap_deg [expr {[lindex [dict get $rows $code] 0] - [lindex [dict get $rows [expr {$code - 1}]] 0]}]]}]
        }
        set lsb [expr {$span / 31.0}]
        if {$lsb_least eq "" || $lsb < $lsb_least} {
            set lsb_least $lsb
        }
        if {$lsb_most eq "" || $lsb > $lsb_most} {
            set lsb_most $lsb
        }
    }
    set largest ""
    set least ""
    for {set code 0} {$code < 128} {incr code} {
        set next [expr {($code + 1) % 128}]
        set step [wrap_deg [expr {[lindex [dict get $rows $next] 0] - [lindex [dict get $rows $code] 0]}]]
        if {$largest eq "" || $step > $largest} {
            set largest $step
            set largest_at $code
        }
        if {$least eq "" || $step < $least} {
            set least $step
        }
    }
    set sorted [lsort -real [lmap code [dict keys $rows] {lindex [dict get $rows $code] 0}]]
    set gap [expr {[lindex $sorted 0] + 360.0 - [lindex $sorted end]}]
    foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
        set gap [expr {max($gap, $high - $low)}]
    }
    puts "largest step: from code $largest_at to code [expr {($largest_at + 1) % 128}]"
    harness::figure lsb_least_deg $lsb_least
    harness::figure lsb_most_deg $lsb_most
    harness::figure largest_step_deg $largest
    harness::figure least_step_deg $least
    harness::figure largest_gap_deg $gap
}
