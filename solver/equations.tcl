package require Tcl 8.6

namespace eval solver {
    variable pi [expr {acos(-1.0)}]
}

# response file: one header line of free text, then one row a sample of frequency (Hz) and
# the real and imaginary parts of the isolation, the short-circuit current at the rx port
# times 50 ohm per volt of the 50 ohm source emf

proc solver::read_response {path} {
    if {![file exists $path]} {
        error "solver: no response file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trimright $text] \n]
    if {[string trim $text] eq ""} {
        error "solver: the response file $path is empty"
    }
    if {[llength [number_fields [lindex $lines 0]]] == 3} {
        error "solver: the response file $path has no header line (its first line is a sample)"
    }

    set frequencies {}
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [number_fields $line]
        if {[llength $fields] != 3} {
            error "solver: $path line $number is not three numbers (frequency, real, imaginary): '[string trim $line]'"
        }
        lassign $fields frequency real imaginary
        if {$frequency <= 0.0} {
            error "solver: $path line $number has a frequency of $frequency Hz"
        }
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            error "solver: $path line $number: $frequency Hz does not follow [lindex $frequencies end] Hz; frequencies must strictly increase"
        }
        if {$real == 0.0 && $imaginary == 0.0} {
            error "solver: $path line $number is zero, which has no phase"
        }
        lappend frequencies $frequency
        lappend values [list $real $imaginary]
    }
    if {[llength $frequencies] == 0} {
        error "solver: the response file $path holds a header and no samples"
    }

    # phase unwrapped along the file
    set phases {}
    set previous ""
    foreach value $values {
        lassign $value real imaginary
        set phase [expr {atan2($imaginary, $real)}]
        if {$previous ne ""} {
            set phase [expr {$phase - 2.0 * $::solver::pi * round(($phase - $previous) / (2.0 * $::solver::pi))}]
        }
        lappend phases $phase
        set previous $phase
    }
    dict create path $path frequencies $frequencies values $values phases $phases
}

# a plain decimal number, so no Inf, NaN or hexadecimal

proc solver::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# fields of a line when each is a number, else an empty list

proc solver::number_fields {line} {
    set fields [regexp -all -inline {\S+} $line]
    foreach field $fields {
        if {![is_number $field]} {
            return {}
        }
    }
    return $fields
}

proc solver::write_response {path header frequencies values} {
    set handle [open $path w]
    puts $handle $header
    foreach frequency $frequencies value $values {
        lassign $value real imaginary
        puts $handle [format "%.12e %.15e %.15e" $frequency $real $imaginary]
    }
    close $handle
    return $path
}

# magnitude, unwrapped phase and their slopes per Hz at one frequency, from the cubic through
# the two samples on each side

proc solver::local {response frequency} {
    set frequencies [dict get $response frequencies]
    set count [llength $frequencies]
    set below -1
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $frequencies $index] <= $frequency} {
            set below $index
        }
    }
    if {$below < 1 || $below + 2 >= $count} {
        error "solver: $frequency Hz needs two samples on each side in [dict get $response path] ([lindex $frequencies 0] to [lindex $frequencies end] Hz, $count samples)"
    }
    set window [list [expr {$below - 1}] $below [expr {$below + 1}] [expr {$below + 2}]]

    set offsets {}
    set magnitudes {}
    set phases {}
    foreach index $window {
        lappend offsets [expr {[lindex $frequencies $index] - $frequency}]
        lassign [lindex [dict get $response values] $index] real imaginary
        lappend magnitudes [expr {hypot($real, $imaginary)}]
        lappend phases [lindex [dict get $response phases] $index]
    }

    # a step near half a turn cannot be unwrapped with confidence
    foreach first [lrange $phases 0 end-1] second [lrange $phases 1 end] {
        if {abs($second - $first) > $::solver::pi / 4.0} {
            error "solver: [dict get $response path] is sampled too coarsely near $frequency Hz; the phase moves [format %.0f [expr {abs($second - $first) * 180.0 / $::solver::pi}]] degrees between samples"
        }
    }

    lassign [lagrange $offsets $magnitudes] magnitude magnitude_slope
    lassign [lagrange $offsets $phases] phase phase_slope
    dict create magnitude $magnitude phase $phase magnitude_slope $magnitude_slope phase_slope $phase_slope
}

# value and first derivative at zero of the polynomial through the points

proc solver::lagrange {abscissas ordinates} {
    set value 0.0
    set slope 0.0
    set count [llength $abscissas]
    for {set k 0} {$k < $count} {incr k} {
        set xk [lindex $abscissas $k]
        set denominator 1.0
        set basis 1.0
        for {set m 0} {$m < $count} {incr m} {
            if {$m == $k} continue
            set denominator [expr {$denominator * ($xk - [lindex $abscissas $m])}]
            set basis [expr {$basis * (-[lindex $abscissas $m])}]
        }
        set derivative 0.0
        for {set j 0} {$j < $count} {incr j} {
            if {$j == $k} continue
            set product 1.0
            for {set m 0} {$m < $count} {incr m} {
                if {$m == $k || $m == $j} continue
                set product [expr {$product * (-[lindex $abscissas $m])}]
            }
            set derivative [expr {$derivative + $product}]
        }
        set yk [lindex $ordinates $k]
        set value [expr {$value + $yk * $basis / $denominator}]
        set slope [expr {$slope + $yk * $derivative / $denominator}]
    }
    list $value $slope
}

# the ideal channel A·exp(-jφ)/(1 - jK) that matches -H in magnitude, phase and both slopes.
# the solution of "Integrated Wideband Self-Interference Cancellation in the RF Domain for
# FDD and Full-Duplex Wireless" (section III-B and appendix) is rederived from its equation
# (8), because the copy of its equation (14) is damaged and the sign of φ in its equation (9)
# does not follow from (8)

proc solver::channel {response frequency} {
    variable pi
    set local [local $response $frequency]
    set omega [expr {2.0 * $pi * $frequency}]
    set magnitude [dict get $local magnitude]
    set angle [dict get $local phase]
    set magnitude_slope [expr {[dict get $local magnitude_slope] / (2.0 * $pi)}]
    set phase_slope [expr {[dict get $local phase_slope] / (2.0 * $pi)}]
    if {$phase_slope >= 0.0} {
        error "solver: [dict get $response path] has no positive group delay at $frequency Hz, so no bandpass channel matches it"
    }

    set k [expr {-$magnitude_slope / ($magnitude * $phase_slope)}]
    set p [expr {-$k / ($omega * $phase_slope * (1.0 + $k * $k))}]
    if {abs($p) >= 1.0} {
        error "solver: [dict get $response path] at $frequency Hz gives P = $p, which places no centre"
    }
    set centre [expr {$omega * sqrt((1.0 + $p) / (1.0 - $p))}]
    set q [expr {-0.5 * $omega * (1.0 + $k * $k) * (1.0 + $p) * ($omega / $centre) * $phase_slope}]
    set gain [expr {$magnitude * sqrt(1.0 + $k * $k)}]
    set phase [expr {atan($k) - $angle - $pi}]
    set phase [expr {$phase - 2.0 * $pi * floor(($phase + $pi) / (2.0 * $pi))}]
    set delay [expr {-$phase_slope}]

    dict create frequency_hz $frequency gain $gain centre_hz [expr {$centre / (2.0 * $pi)}] q $q \
        phase_deg [expr {$phase * 180.0 / $pi}] delay_s $delay k $k p $p
}

# group delay of the response itself at each sample inside a band that has two
# neighbours on each side

proc solver::delays {response from to} {
    set frequencies [dict get $response frequencies]
    set result {}
    for {set index 1} {$index + 2 < [llength $frequencies]} {incr index} {
        set frequency [lindex $frequencies $index]
        if {$frequency < $from || $frequency > $to} continue
        set local [local $response $frequency]
        lappend result $frequency [expr {-[dict get $local phase_slope] / (2.0 * $::solver::pi)}]
    }
    if {[llength $result] == 0} {
        error "solver: [dict get $response path] has no sample with two neighbours on each side between $from and $to Hz"
    }
    return $result
}
