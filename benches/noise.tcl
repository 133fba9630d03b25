source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $harness_root solver codes.tcl]

# noise of the canceller at the rx port near the clock, an estimate from .noise.
#
# ngspice has no periodic noise analysis, so the switch array is replaced by its time-averaged
# equivalent: a bank connected for a quarter of each period to a switch node of resistance R
# sees, for baseband signals and white noise, a resistor 4R at the same temperature. The
# banks, gm cells, bias and common mode stay transistors with the switches held open, and
# the four equivalent resistors are set so that each bank sees the conductance that the
# corner's cancel run measured from its pole. The rx switch set turns the bank voltages into
# a staircase on rx_sw whose fundamental is sqrt(2)/pi times the complex bank voltage, and the
# kit's rx_coupler carries that into the 50 ohm rx load.

namespace eval noise {
    variable offsets {1e6 5e6}
    variable start_ohm 250.0
    variable kt_dbm -174.0
}

proc noise::read_text {path} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# "name = value" lines, as ngspice's print line and the benches' logs write them. names of
# the kit's resistor noise parts hold spaces, and a name printed twice keeps its last value

proc noise::read_values {path} {
    set values [dict create]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S.*?)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "noise: $path: unparsed line '$line'"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "noise: $path holds no values"
    }
    return $values
}

proc noise::value {values name where} {
    if {![dict exists $values $name]} {
        error "noise: $where has no $name"
    }
    return [dict get $values $name]
}

# the final codes and the baseband conductance of a cancel run's log

proc noise::codes {log} {
    set codes [dict create]
    foreach line [split [read_text $log] \n] {
        if {[regexp {^code_([a-z]+) = ([0-9]+)$} $line -> name value]} {
            dict set codes $name $value
        }
    }
    foreach name {att cc cb quad fine shift dn} {
        if {![dict exists $codes $name]} {
            error "noise: $log has no code_$name"
        }
    }
    return $codes
}

proc noise::log_value {log name} {
    set found ""
    foreach line [split [read_text $log] \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            set found $value
        }
    }
    if {![string is double -strict $found] || $found <= 0.0} {
        error "noise: $log has no positive $name"
    }
    return $found
}

# conductance that each bank sees at the codes, in S: the pole's conductance at the reference
# codes scaled by the solver's law for att and shift, shared by four banks

proc noise::bank_conductance {constants codes baseband_ms} {
    set reference [dict get $constants reference]
    set ratio [expr {[solver::conductance $constants [dict get $codes att] [dict get $codes shift]] \
        / [solver::conductance $constants [dict get $reference att] [dict get $reference shift]]}]
    expr {$baseband_ms * 1e-3 * $ratio / 4.0}
}

# the total of each noise source in V2/Hz. ngspice prints a source's parts (thermal, flicker,
# and the like) beside its total under the total's name and a suffix, so a name that extends
# another by "_" is a part

proc noise::sources {values} {
    set names [lsearch -all -inline -glob [dict keys $values] onoise_*]
    set names [lsearch -all -inline -not -exact $names onoise_spectrum]
    set totals [dict create]
    foreach name $names {
        set part 0
        foreach other $names {
            if {$other ne $name && [string match "${other}_*" $name]} {
                set part 1
                break
            }
        }
        if {!$part} {
            # an osdi device is n.PATH.DEVICE, where DEVICE is the model's own inner instance
            set source [regsub {^onoise_} $name ""]
            if {[regexp {^n\.(.+)\.[^.]+$} $source -> path]} {
                set source $path
            }
            dict set totals $source [expr {pow([dict get $values $name], 2)}]
        }
    }
    if {[dict size $totals] == 0} {
        error "noise: no noise source in the values"
    }
    return $totals
}

# noise at the rx port from the i and q differential bank noise at one offset, averaged over
# the two sidebands, in V2/Hz across the 50 ohm load, with the sources ranked by their share

proc noise::at_port {in_phase quadrature coupler} {
    set pi [expr {acos(-1.0)}]
    set spectrum [expr {pow([value $in_phase onoise_spectrum "the i noise"], 2) \
        + pow([value $quadrature onoise_spectrum "the q noise"], 2)}]
    if {$spectrum <= 0.0 || $coupler <= 0.0} {
        error "noise: no noise or no coupling to the rx port"
    }
    set port [expr {$spectrum / (2.0 * $pi * $pi) * $coupler * $coupler}]
    set shares [dict create]
    foreach values [list $in_phase $quadrature] {
        dict for {source density} [sources $values] {
            dict set shares $source [expr {[expr {[dict exists $shares $source] ? [dict get $shares $source] : 0.0}] + $density / $spectrum}]
        }
    }
    set ranked [lsort -stride 2 -index 1 -real -decreasing $shares]
    dict create port_v2 $port ranked $ranked
}

# shares summed over the devices of one name in every instance of a cell (the sinks xka of
# both gm cells, say), the four equivalent resistors as one, ranked

proc noise::groups {ranked} {
    set groups [dict create]
    foreach {source share} $ranked {
        set name [lindex [split $source .] end]
        if {[regexp {^req[1-4]$} $name]} {
            set name switch_nodes
        }
        dict set groups $name [expr {([dict exists $groups $name] ? [dict get $groups $name] : 0.0) + $share}]
    }
    lsort -stride 2 -index 1 -real -decreasing $groups
}

proc noise::dbm_per_hz {port_v2} {
    expr {10.0 * log10($port_v2 / 50.0 / 1e-3)}
}

# the deck: banks, gm cells, bias and common mode on transistors, the switches held open and
# replaced by four resistors to vcm, and a separate rx_coupler with its 50 ohm load

proc noise::deck {codes target} {
    variable offsets
    variable start_ohm
    lassign [harness::open_deck noise "canceller noise on the time-averaged switch array"] handle deck
    set folder [file dirname $deck]
    puts $handle "ven en 0 {vdd}"
    puts $handle [harness::code_sources $codes]
    puts $handle "xbias pbias vdd 0 bias_gm"
    puts $handle "xvcm vcm vdd 0 vcm_gen"
    puts $handle "xgm_iq bb1 bb3 bb4 bb2 vcm pbias cm_iq cm_iq shift0 shift1 shift2 shift_dn en vdd 0 gm_cell"
    puts $handle "xgm_qi bb2 bb4 bb1 bb3 vcm pbias cm_qi cm_qi shift0 shift1 shift2 shift_dn en vdd 0 gm_cell"
    # every driver input high holds every switch open
    puts $handle "xcore vcm vcm bb1 bb2 bb3 bb4 [lrepeat 8 vdd] cb0 cb1 cb2 cb3 cb4 vdd 0 npath_core"
    foreach bank {1 2 3 4} {
        puts $handle "req$bank bb$bank vcm $start_ohm"
    }
    puts $handle "iinj bb3 bb1 dc 0 ac 1"
    puts $handle "xvcm_rx vcm_rx vdd 0 vcm_gen"
    puts $handle "vrx rx_in vcm_rx dc 0 ac 1"
    puts $handle "xcoupler rx_in rx_out vcm_rx cc0 cc1 cc2 vdd 0 rx_coupler"
    puts $handle "rrx rx_out 0 50"
    puts $handle ".control"
    puts $handle "set width=1000"

    # bank conductance of the gm cells alone, then the equivalent resistors that make it up to
    # the target. the q pair answers an i current through the gm cells, so the conductance is
    # the real part of the complex admittance
    puts $handle "ac lin 1 10k 10k"
    puts $handle "let own = 2*real(1/(v(bb1)-v(bb3)+j(v(bb2)-v(bb4)))) - 1/$start_ohm"
    puts $handle "let fit = 1/([format %.6e $target] - own)"
    foreach bank {1 2 3 4} {
        puts $handle "alter req$bank = \$&fit"
    }
    puts $handle "ac lin 1 10k 10k"
    puts $handle "let check = 2*real(1/(v(bb1)-v(bb3)+j(v(bb2)-v(bb4))))"
    puts $handle "ac lin 1 780e6 780e6"
    puts $handle "let coupler = mag(v(rx_out)/(v(rx_in)-v(vcm_rx)))"
    foreach offset $offsets {
        set label [expr {round($offset / 1e6)}]mhz
        foreach pair {{i bb1 bb3} {q bb2 bb4}} {
            lassign $pair name plus minus
            puts $handle "noise v($plus,$minus) iinj lin 1 $offset $offset 1"
            puts $handle "print line all > [file join $folder ${name}_$label.txt]"
        }
    }
    puts $handle "setplot const"
    puts $handle "let own = ac1.own"
    puts $handle "let fit = ac1.fit"
    puts $handle "let check = ac2.check"
    puts $handle "let coupler = ac3.coupler"
    puts $handle "print line own fit check coupler > [file join $folder table.txt]"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    return $deck
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(NOISE_RUN)] || $env(NOISE_RUN) eq ""} {
        error "noise: NOISE_RUN is not set; make noise names the corner's cancel run folder"
    }
    set run $env(NOISE_RUN)
    set log [file join $run command.log]
    set codes [noise::codes $log]
    set constants [solver::read_constants [file join $run constants.tcl]]
    set target [noise::bank_conductance $constants $codes [noise::log_value $log baseband_ms]]

    set deck [noise::deck $codes $target]
    harness::run_all [list $deck]

    set folder [file dirname $deck]
    set table [noise::read_values [file join $folder table.txt]]
    set own [noise::value $table own table.txt]
    set check [noise::value $table check table.txt]
    if {$own >= $target} {
        error "noise: the gm cells alone load each bank with [format %.3g $own] S, more than the [format %.3g $target] S measured"
    }
    if {abs($check - $target) > 0.01 * $target} {
        error "noise: the equivalent gives [format %.4g $check] S a bank, not the [format %.4g $target] S aimed at"
    }
    dict for {name value} $codes {
        harness::figure code_$name $value
    }
    harness::figure bank_target_ms [expr {$target * 1e3}]
    harness::figure bank_gm_ms [expr {$own * 1e3}]
    harness::figure equivalent_ohm [noise::value $table fit table.txt]
    harness::figure coupler_gain [noise::value $table coupler table.txt]
    foreach offset $noise::offsets {
        set label [expr {round($offset / 1e6)}]mhz
        set result [noise::at_port [noise::read_values [file join $folder i_$label.txt]] \
            [noise::read_values [file join $folder q_$label.txt]] [noise::value $table coupler table.txt]]
        set port [dict get $result port_v2]
        harness::figure rx_noise_nv_$label [expr {sqrt($port) * 1e9}]
        harness::figure rx_noise_dbm_hz_$label [noise::dbm_per_hz $port]
        harness::figure rx_noise_over_kt_db_$label [expr {[noise::dbm_per_hz $port] - $noise::kt_dbm}]
        set rank 1
        foreach {group share} [lrange [noise::groups [dict get $result ranked]] 0 11] {
            puts [format "source_%s_%d = %s %.1f %%" $label $rank $group [expr {$share * 100.0}]]
            incr rank
        }
    }
}
