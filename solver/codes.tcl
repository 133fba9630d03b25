package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] equations.tcl]

# the constants file is a tcl dict in plain text, one per corner, which the cancel bench
# writes from its characterisation runs. lines that start with # are dropped. gains are the
# short-circuit current at the rx port times 50 ohm per volt of the 50 ohm source emf, as in
# the response file, and angles are in degrees.
#
#   clock_hz         clock after the divider (780e6)
#   reference        codes of the characterisation runs (att cc cb quad fine shift dn)
#   gain             |T| at its centre at the reference codes, linear
#   phase_deg        angle of T at its centre at the reference codes
#   centre_hz        centre of T at the reference codes
#   halfwidth_hz     half the 3 dB bandwidth of T at the reference codes
#   c0_units         fixed bank capacitance in cb steps, so the bank is c0_units + cb steps
#   att_gain         32 gains relative to att 0
#   cc_gain          8 gains relative to cc 0
#   att_conductance  32 baseband conductances relative to att 0
#   zero_offset_hz   centre at shift 0 less clock_hz, at the reference cb
#   shift_hz         centre step per shift code at the reference cb, up with dn 0, down with dn 1
#   quad_step_deg    change of the angle of T per quad code, near +90 or -90
#   fine_phase_deg   32 angles of T relative to fine 0, at clock_hz
#
# the canceller is modelled as T(f) = g·exp(jθ)/(1 + j(f - fc)/b). g follows att_gain and
# cc_gain, θ follows quad and fine, and b follows att_conductance. b and the centre offset
# fc - clock_hz = zero_offset_hz ± shift·shift_hz scale as 1/(c0_units + cb). centre_hz must
# agree with that law at the reference codes within half a shift step.

namespace eval solver {
    variable ranges {att 32 cc 8 cb 32 quad 4 fine 32 shift 8 dn 2}
    variable span 5e6
}

proc solver::read_constants {path} {
    if {![file exists $path]} {
        error "solver: no constants file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set kept [lmap line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "#"} continue
        set line
    }]
    set constants [join $kept \n]
    if {[string trim $constants] eq ""} {
        error "solver: the constants file $path is empty"
    }
    if {[catch {dict size $constants}]} {
        error "solver: the constants file $path is not a Tcl dict"
    }

    set scalars {clock_hz gain phase_deg centre_hz halfwidth_hz c0_units zero_offset_hz shift_hz shift_conductance quad_step_deg}
    set tables {att_gain 32 cc_gain 8 att_conductance 32 fine_phase_deg 32}
    set known [concat reference $scalars [dict keys $tables]]
    foreach key [dict keys $constants] {
        if {$key ni $known} {
            error "solver: $path has the unknown key '$key'"
        }
    }
    foreach key $known {
        if {![dict exists $constants $key]} {
            error "solver: $path has no $key"
        }
    }
    foreach key $scalars {
        set value [dict get $constants $key]
        if {![is_number $value]} {
            error "solver: $path: $key is '$value', not a number"
        }
    }
    foreach key {clock_hz gain centre_hz halfwidth_hz c0_units shift_hz} {
        if {[dict get $constants $key] <= 0.0} {
            error "solver: $path: $key must be positive"
        }
    }
    if {[dict get $constants shift_conductance] < 0.0} {
        error "solver: $path: shift_conductance must not be negative"
    }
    set step [expr {abs([dict get $constants quad_step_deg])}]
    if {$step < 60.0 || $step > 120.0} {
        error "solver: $path: quad_step_deg is [dict get $constants quad_step_deg], not near a quarter turn"
    }
    dict for {key length} $tables {
        set table [dict get $constants $key]
        if {[catch {llength $table} size] || $size != $length} {
            error "solver: $path: $key must hold $length numbers"
        }
        foreach value $table {
            if {![is_number $value]} {
                error "solver: $path: $key holds '$value', not a number"
            }
            if {$key ne "fine_phase_deg" && $value <= 0.0} {
                error "solver: $path: $key holds $value, which is not positive"
            }
        }
    }
    set reference [dict get $constants reference]
    check_codes $reference "$path: reference"
    dict set constants reference [ordered $reference]

    set law [centre $constants [dict get $constants reference]]
    set measured [dict get $constants centre_hz]
    if {abs($law - $measured) > 0.5 * [dict get $constants shift_hz]} {
        error "solver: $path: centre_hz [format %.4g $measured] disagrees with zero_offset_hz and shift_hz, which put the reference centre at [format %.4g $law] Hz"
    }
    return $constants
}

proc solver::check_codes {codes where} {
    variable ranges
    if {[catch {dict size $codes}]} {
        error "solver: $where is not a dict of codes"
    }
    dict for {name count} $ranges {
        if {![dict exists $codes $name]} {
            error "solver: $where has no code $name"
        }
        set value [dict get $codes $name]
        if {![string is integer -strict $value] || $value < 0 || $value >= $count} {
            error "solver: $where: $name = $value is outside 0 to [expr {$count - 1}]"
        }
    }
}

# codes in the order of their ranges

proc solver::ordered {codes} {
    set result [dict create]
    foreach name [dict keys $::solver::ranges] {
        dict set result $name [dict get $codes $name]
    }
    return $result
}

# the canceller model at a set of codes

proc solver::scale {constants cb} {
    set c0 [dict get $constants c0_units]
    expr {($c0 + [dict get $constants reference cb]) / ($c0 + $cb)}
}

proc solver::centre {constants codes} {
    set sign [expr {[dict get $codes dn] ? -1.0 : 1.0}]
    expr {[dict get $constants clock_hz] + ([dict get $constants zero_offset_hz] \
        + $sign * [dict get $codes shift] * [dict get $constants shift_hz]) * [scale $constants [dict get $codes cb]]}
}

# baseband conductance at att and shift, in the units of att_conductance. the gm cells load
# the baseband more at each shift code, whatever its direction

proc solver::conductance {constants att shift} {
    expr {[lindex [dict get $constants att_conductance] $att] \
        + [dict get $constants shift_conductance] * ($shift - [dict get $constants reference shift])}
}

# the attenuator's current into the baseband over its conductance
proc solver::gain {constants att cc {shift ""}} {
    set reference [dict get $constants reference]
    if {$shift eq ""} {
        set shift [dict get $reference shift]
    }
    set ratio [expr {[lindex [dict get $constants att_conductance] $att] / [conductance $constants $att $shift]}]
    expr {[dict get $constants gain] * $ratio \
        * [lindex [dict get $constants att_gain] $att] / [lindex [dict get $constants att_gain] [dict get $reference att]] \
        * [lindex [dict get $constants cc_gain] $cc] / [lindex [dict get $constants cc_gain] [dict get $reference cc]]}
}

proc solver::halfwidth {constants att cb {shift ""}} {
    set reference [dict get $constants reference]
    if {$shift eq ""} {
        set shift [dict get $reference shift]
    }
    expr {[dict get $constants halfwidth_hz] * [conductance $constants $att $shift] \
        / [conductance $constants [dict get $reference att] [dict get $reference shift]] * [scale $constants $cb]}
}

proc solver::angle {constants quad fine} {
    set reference [dict get $constants reference]
    set fine_phase [dict get $constants fine_phase_deg]
    set degrees [expr {[dict get $constants phase_deg] + ($quad - [dict get $reference quad]) * [dict get $constants quad_step_deg] \
        + [lindex $fine_phase $fine] - [lindex $fine_phase [dict get $reference fine]]}]
    expr {$degrees - 360.0 * floor(($degrees + 180.0) / 360.0)}
}

proc solver::canceller {constants codes} {
    dict create gain [gain $constants [dict get $codes att] [dict get $codes cc] [dict get $codes shift]] \
        phase_deg [angle $constants [dict get $codes quad] [dict get $codes fine]] \
        centre_hz [centre $constants $codes] \
        halfwidth_hz [halfwidth $constants [dict get $codes att] [dict get $codes cb] [dict get $codes shift]]
}

proc solver::transfer {model frequency} {
    set theta [expr {[dict get $model phase_deg] * $::solver::pi / 180.0}]
    set x [expr {($frequency - [dict get $model centre_hz]) / [dict get $model halfwidth_hz]}]
    set real [expr {[dict get $model gain] * cos($theta)}]
    set imaginary [expr {[dict get $model gain] * sin($theta)}]
    set norm [expr {1.0 + $x * $x}]
    list [expr {($real + $imaginary * $x) / $norm}] [expr {($imaginary - $real * $x) / $norm}]
}

# worst |H + T| / |H| over the samples of the window, with T scaled at each sample by its
# factor where factors are given

proc solver::residual {window model {factors {}}} {
    set worst 0.0
    set index 0
    foreach {frequency real imaginary size} $window {
        lassign [transfer $model $frequency] tr ti
        if {[llength $factors] > 0} {
            lassign [lindex $factors $index] fr fi
            lassign [list [expr {$tr * $fr - $ti * $fi}] [expr {$tr * $fi + $ti * $fr}]] tr ti
        }
        incr index
        set ratio [expr {hypot($real + $tr, $imaginary + $ti) / $size}]
        if {$ratio > $worst} {
            set worst $ratio
        }
    }
    return $worst
}

proc solver::window {response frequency span} {
    set window {}
    foreach sample [dict get $response frequencies] value [dict get $response values] {
        if {abs($sample - $frequency) > $span} continue
        lassign $value real imaginary
        lappend window $sample $real $imaginary [expr {hypot($real, $imaginary)}]
    }
    if {[llength $window] < 4 * 5} {
        error "solver: [dict get $response path] has [expr {[llength $window] / 4}] samples within [expr {$span / 1e6}] MHz of $frequency Hz, fewer than 5"
    }
    set first [lindex $window 0]
    set last [lindex $window end-3]
    if {$first > $frequency - 0.9 * $span || $last < $frequency + 0.9 * $span} {
        error "solver: [dict get $response path] covers only $first to $last Hz of the [expr {$span / 1e6}] MHz on each side of $frequency Hz"
    }
    return $window
}

proc solver::reach {parameter message} {
    return -code error -errorcode [list SOLVER REACH $parameter] "solver: $parameter out of reach: $message"
}

# target channel, then codes: att, cc and cb for gain and halfwidth, shift and dn for the
# centre, quad and fine for the phase, and a descent on the residual over the window. hold
# keeps any of att, cc and cb at the value given. trim, a list of {frequency real imaginary},
# puts the descent on those frequencies alone, with the model's transfer at each one scaled
# by the complex factor given, where a measurement in place has shown how far the one-pole
# model misses there

proc solver::choose {response constants frequency {hold {}} {trim {}}} {
    variable span
    variable pi
    dict for {name value} $hold {
        if {$name ni {att cc cb}} {
            error "solver: only att, cc and cb can be held, not $name"
        }
        if {![string is integer -strict $value] || $value < 0 || $value >= [dict get $::solver::ranges $name]} {
            error "solver: $name cannot be held at $value"
        }
    }
    set target [channel $response $frequency]
    set factors {}
    if {[llength $trim] == 0} {
        set window [window $response $frequency $span]
    } else {
        set window {}
        foreach entry $trim {
            if {[llength $entry] != 3 || ![is_number [lindex $entry 0]] || ![is_number [lindex $entry 1]] || ![is_number [lindex $entry 2]]} {
                error "solver: a trim entry must be frequency, real and imaginary, not '$entry'"
            }
            lassign $entry at real imaginary
            lappend window {*}[sample_at $response $at]
            lappend factors [list $real $imaginary]
        }
    }
    set want_gain [dict get $target gain]
    set want_centre [dict get $target centre_hz]
    set want_halfwidth [expr {$want_centre / (2.0 * [dict get $target q])}]
    set want_phase [expr {-[dict get $target phase_deg]}]

    # gain and delay reach
    set gains {}
    for {set att 0} {$att < 32} {incr att} {
        for {set cc 0} {$cc < 8} {incr cc} {
            foreach shift {0 7} {
                lappend gains [gain $constants $att $cc $shift]
            }
        }
    }
    set gains [lsort -real $gains]
    set low [lindex $gains 0]
    set high [lindex $gains end]

    # a target up to 3% past the end code is taken, because that miss alone still leaves
    # 30 dB of cancellation
    if {$want_gain > $high * 1.03 || $want_gain < $low / 1.03} {
        reach gain [format "the channel needs %.2f dB; att and cc reach %.2f to %.2f dB" \
            [decibel $want_gain] [decibel $low] [decibel $high]]
    }
    set widths {}
    for {set att 0} {$att < 32} {incr att} {
        for {set cb 0} {$cb < 32} {incr cb} {
            foreach shift {0 7} {
                lappend widths [halfwidth $constants $att $cb $shift]
            }
        }
    }
    set widths [lsort -real $widths]
    set narrow [lindex $widths 0]
    set wide [lindex $widths end]
    if {$want_halfwidth < $narrow / 1.03 || $want_halfwidth > $wide * 1.03} {
        reach delay [format "the channel needs %.2f ns of peak group delay (Q %.1f); att and cb reach %.2f to %.2f ns" \
            [expr {1e9 / (2.0 * $pi * $want_halfwidth)}] [dict get $target q] \
            [expr {1e9 / (2.0 * $pi * $wide)}] [expr {1e9 / (2.0 * $pi * $narrow)}]]
    }

    # seeds from gain and halfwidth alone, with any held code kept, each cb at the shift
    # that puts the centre nearest the channel's
    set shifts {}
    for {set cb 0} {$cb < 32} {incr cb} {
        lappend shifts [dict get [nearest_centre $constants [dict create cb $cb] $want_centre] shift]
    }
    set scored {}
    for {set att 0} {$att < 32} {incr att} {
        if {[dict exists $hold att] && $att != [dict get $hold att]} continue
        for {set cc 0} {$cc < 8} {incr cc} {
            if {[dict exists $hold cc] && $cc != [dict get $hold cc]} continue
            for {set cb 0} {$cb < 32} {incr cb} {
                if {[dict exists $hold cb] && $cb != [dict get $hold cb]} continue
                set shift [lindex $shifts $cb]
                set miss [expr {abs(log([gain $constants $att $cc $shift] / $want_gain)) \
                    + abs(log([halfwidth $constants $att $cb $shift] / $want_halfwidth))}]
                lappend scored [list $miss $att $cc $cb]
            }
        }
    }
    set seeds [lrange [lsort -real -index 0 $scored] 0 5]

    # centre and phase reach at the best seed
    lassign [lindex $seeds 0] -> att cc cb
    set centres [lmap pair [centre_codes] {centre $constants [dict create cb $cb {*}$pair]}]
    set centres [lsort -real $centres]
    set half_step [expr {0.5 * [dict get $constants shift_hz] * [scale $constants $cb]}]
    if {$want_centre < [lindex $centres 0] - $half_step || $want_centre > [lindex $centres end] + $half_step} {
        reach centre [format "the channel is centred at %.3f MHz; shift reaches %.3f to %.3f MHz at cb %d" \
            [expr {$want_centre / 1e6}] [expr {[lindex $centres 0] / 1e6}] [expr {[lindex $centres end] / 1e6}] $cb]
    }
    set angles {}
    for {set quad 0} {$quad < 4} {incr quad} {
        for {set fine 0} {$fine < 32} {incr fine} {
            lappend angles [angle $constants $quad $fine]
        }
    }
    set angles [lsort -real $angles]
    set steps [lmap first [lrange [dict get $constants fine_phase_deg] 0 end-1] second [lrange [dict get $constants fine_phase_deg] 1 end] {
        expr {abs($second - $first)}
    }]
    set tolerance [expr {0.5 * [tcl::mathfunc::max {*}$steps] + 0.01}]
    set miss 360.0
    foreach reached $angles {
        set miss [expr {min($miss, abs([wrap [expr {$reached - $want_phase}]]))}]
    }
    if {$miss > $tolerance} {
        reach phase [format "T needs an angle of %.1f deg at its centre; the nearest of quad and fine is %.1f deg away, past half the largest fine step; reached arcs %s" \
            $want_phase $miss [arcs $constants]]
    }

    # descent on the residual from each seed
    set best ""
    foreach seed $seeds {
        lassign $seed -> att cc cb
        set codes [dict create att $att cc $cc cb $cb]
        set codes [dict merge $codes [nearest_centre $constants $codes $want_centre]]
        set codes [dict merge $codes [nearest_phase $constants $want_phase]]
        set codes [descend $window $constants $codes [dict keys $hold] $factors]
        set worst [residual $window [canceller $constants $codes] $factors]
        if {$best eq "" || $worst < [lindex $best 0]} {
            set best [list $worst $codes]
        }
    }
    lassign $best worst codes
    set codes [ordered $codes]

    set model [canceller $constants $codes]
    set factor {}
    foreach entry $trim {
        if {abs([lindex $entry 0] - $frequency) < 1.0} {
            set factor [list [lrange $entry 1 2]]
        }
    }
    set single [residual [sample_at $response $frequency] $model $factor]
    dict create codes $codes target $target model $model worst_db [expr {-20.0 * log10(max($worst, 1e-15))}] \
        centre_db [expr {-20.0 * log10(max($single, 1e-15))}]
}

proc solver::decibel {value} {
    expr {20.0 * log10($value)}
}

proc solver::wrap {degrees} {
    expr {$degrees - 360.0 * floor(($degrees + 180.0) / 360.0)}
}

# shift with its direction; shift 0 is taken with dn 0

proc solver::centre_codes {} {
    set pairs {}
    for {set shift 0} {$shift < 8} {incr shift} {
        lappend pairs [list shift $shift dn 0]
        if {$shift > 0} {
            lappend pairs [list shift $shift dn 1]
        }
    }
    return $pairs
}

proc solver::nearest_centre {constants codes want} {
    set best ""
    foreach pair [centre_codes] {
        set miss [expr {abs([centre $constants [dict merge $codes $pair]] - $want)}]
        if {$best eq "" || $miss < [lindex $best 0]} {
            set best [list $miss $pair]
        }
    }
    lindex $best 1
}

proc solver::nearest_phase {constants want} {
    set best ""
    for {set quad 0} {$quad < 4} {incr quad} {
        for {set fine 0} {$fine < 32} {incr fine} {
            set miss [expr {abs([wrap [expr {[angle $constants $quad $fine] - $want}]])}]
            if {$best eq "" || $miss < [lindex $best 0]} {
                set best [list $miss [list quad $quad fine $fine]]
            }
        }
    }
    lindex $best 1
}

# the arcs of phase that each quad code covers over the fine codes

proc solver::arcs {constants} {
    set fine_phase [dict get $constants fine_phase_deg]
    set low [tcl::mathfunc::min {*}$fine_phase]
    set high [tcl::mathfunc::max {*}$fine_phase]
    set text {}
    for {set quad 0} {$quad < 4} {incr quad} {
        set base [expr {[angle $constants $quad 0] - [lindex $fine_phase 0]}]
        lappend text [format "quad %d: %.1f to %.1f" $quad [wrap [expr {$base + $low}]] [wrap [expr {$base + $high}]]]
    }
    join $text ", "
}

# one code or code pair at a time, every value tried, until no move lowers the residual

proc solver::descend {window constants codes {held {}} {factors {}}} {
    set worst [residual $window [canceller $constants $codes] $factors]
    set moves {}
    foreach name {att cc cb} {
        if {$name in $held} continue
        set options {}
        for {set value 0} {$value < [dict get $::solver::ranges $name]} {incr value} {
            lappend options [list $name $value]
        }
        lappend moves $options
    }
    set options {}
    for {set quad 0} {$quad < 4} {incr quad} {
        for {set fine 0} {$fine < 32} {incr fine} {
            lappend options [list quad $quad fine $fine]
        }
    }
    lappend moves $options

    # shift moves the gain and the half width too, so each centre is tried with every att
    set atts [list [dict get $codes att]]
    if {"att" ni $held} {
        set atts {}
        for {set value 0} {$value < 32} {incr value} {
            lappend atts $value
        }
    }
    set options {}
    foreach pair [centre_codes] {
        foreach att $atts {
            lappend options [list {*}$pair att $att]
        }
    }
    lappend moves $options
    for {set sweep 0} {$sweep < 20} {incr sweep} {
        set moved 0
        foreach options $moves {
            foreach option $options {
                set trial [dict merge $codes $option]
                set value [residual $window [canceller $constants $trial] $factors]
                if {$value < $worst * (1.0 - 1e-9)} {
                    set worst $value
                    set codes $trial
                    set moved 1
                }
            }
        }
        if {!$moved} {
            return $codes
        }
    }
    error "solver: the code search did not settle in 20 sweeps"
}

# the response at the frequency itself, as a window of one sample

proc solver::sample_at {response frequency} {
    set local [local $response $frequency]
    set magnitude [dict get $local magnitude]
    set phase [dict get $local phase]
    list $frequency [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}] $magnitude
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh codes.tcl RESPONSE CONSTANTS FREQ_HZ"
        exit 1
    }
    lassign $argv response_path constants_path frequency
    if {![solver::is_number $frequency] || $frequency <= 0.0} {
        puts stderr "solver: the frequency '$frequency' is not a positive number of Hz"
        exit 1
    }
    if {[catch {
        set result [solver::choose [solver::read_response $response_path] [solver::read_constants $constants_path] $frequency]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {name value} [dict get $result codes] {
        puts "$name = $value"
    }
    set target [dict get $result target]
    puts [format "gain_db = %.3f" [solver::decibel [dict get $target gain]]]
    puts [format "centre_hz = %.6e" [dict get $target centre_hz]]
    puts [format "q = %.3f" [dict get $target q]]
    puts [format "phase_deg = %.2f" [dict get $target phase_deg]]
    puts [format "delay_ns = %.3f" [expr {[dict get $target delay_s] * 1e9}]]
    puts [format "cancel_worst_db = %.2f" [dict get $result worst_db]]
    puts [format "cancel_centre_db = %.2f" [dict get $result centre_db]]
}
