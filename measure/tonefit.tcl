package require Tcl 8.6
package provide tonefit 1.0

namespace eval tonefit {
    variable pi [expr {acos(-1.0)}]
}

# tables written by ngspice wrdata with wr_vecnames and wr_singlescale set

proc tonefit::read_table {path} {
    if {![file exists $path]} {
        error "tonefit: no table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] < 3} {
        error "tonefit: $path holds fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "tonefit: $path has no header of vector names"
    }
    set columns [lrepeat [llength $names] {}]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "tonefit: $path line [expr {$row + 1}] has [llength $fields] fields, not [llength $names]"
        }
        set index 0
        foreach field $fields {
            if {![regexp $number $field]} {
                error "tonefit: $path line [expr {$row + 1}] has the field '$field', which is no number"
            }
            lset columns $index end+1 $field
            incr index
        }
        incr row
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table [string tolower $name] $column
    }
    return $table
}

proc tonefit::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "tonefit: the table has no vector $name (it has [join [dict keys $table] {, }])"
    }
    return [dict get $table $key]
}

# least-squares fit of dc plus a cosine and a sine at each frequency;
# returns the dc value and one phasor {re im} per frequency, so that
# v(t) = dc + sum re*cos(wt) - im*sin(wt)

proc tonefit::fit {times values frequencies {from ""} {to ""}} {
    variable pi
    if {[llength $times] != [llength $values]} {
        error "tonefit: [llength $times] times against [llength $values] values"
    }
    if {[llength $frequencies] == 0} {
        error "tonefit: no frequency to fit"
    }
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "tonefit: frequency '$frequency' is not positive"
        }
    }
    if {[llength [lsort -unique -real $frequencies]] != [llength $frequencies]} {
        error "tonefit: a frequency is listed twice"
    }
    set size [expr {1 + 2 * [llength $frequencies]}]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    set omegas [lmap frequency $frequencies {expr {2.0 * $pi * $frequency}}]
    set used 0
    foreach time $times value $values {
        if {$from ne "" && $time < $from} continue
        if {$to ne "" && $time > $to} continue
        set basis [list 1.0]
        foreach omega $omegas {
            lappend basis [expr {cos($omega * $time)}] [expr {-sin($omega * $time)}]
        }
        for {set i 0} {$i < $size} {incr i} {
            set bi [lindex $basis $i]
            lset right $i [expr {[lindex $right $i] + $bi * $value}]
            for {set j $i} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $bi * [lindex $basis $j]}]
            }
        }
        incr used
    }
    if {$used < 2 * $size} {
        error "tonefit: $used samples in the window, too few for $size unknowns"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            lset normal $i $j [lindex $normal $j $i]
        }
    }
    set solution [solve $normal $right]
    set phasors {}
    for {set index 1} {$index < $size} {incr index 2} {
        lappend phasors [list [lindex $solution $index] [lindex $solution [expr {$index + 1}]]]
    }
    dict create dc [lindex $solution 0] samples $used frequencies $frequencies phasors $phasors
}

proc tonefit::phasor {result frequency} {
    foreach listed [dict get $result frequencies] phasor [dict get $result phasors] {
        if {abs($listed - $frequency) <= 1e-9 * abs($frequency)} {
            return $phasor
        }
    }
    error "tonefit: $frequency Hz was not fitted"
}

# gaussian elimination with partial pivoting

proc tonefit::solve {matrix right} {
    set size [llength $right]
    set scale 0.0
    foreach row $matrix {
        foreach element $row {
            set scale [expr {max($scale, abs($element))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            error "tonefit: the fit is singular; the window is too short to part the frequencies"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            if {$factor == 0.0} continue
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# clock harmonics below a ceiling, less any frequency already listed

proc tonefit::with_harmonics {tones clock ceiling} {
    set frequencies $tones
    for {set n 1} {$n * $clock <= $ceiling} {incr n} {
        set harmonic [expr {$n * $clock}]
        set near 0
        foreach tone $tones {
            if {abs($tone - $harmonic) < 1e-6 * $harmonic} {
                set near 1
            }
        }
        if {!$near} {
            lappend frequencies $harmonic
        }
    }
    return $frequencies
}

# complex arithmetic on {re im}

proc tonefit::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc tonefit::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc tonefit::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc tonefit::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "tonefit: division by a zero phasor"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc tonefit::magnitude {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc tonefit::angle {a} {
    lassign $a re im
    expr {atan2($im, $re)}
}

proc tonefit::db {a} {
    set size [magnitude $a]
    if {$size <= 0.0} {
        error "tonefit: zero magnitude has no decibel value"
    }
    expr {20.0 * log10($size)}
}

# group delay from two transfer phasors, phase wrapped to one turn

proc tonefit::delay {f1 h1 f2 h2} {
    variable pi
    if {$f2 == $f1} {
        error "tonefit: group delay needs two frequencies"
    }
    set step [expr {[angle $h2] - [angle $h1]}]
    set step [expr {$step - 2.0 * $pi * round($step / (2.0 * $pi))}]
    expr {-$step / (2.0 * $pi * ($f2 - $f1))}
}

# one complex pole, h = a / (1 + j (f - fc) / b): 1/h is a straight line in f,
# so two points give the centre fc and the half bandwidth b

proc tonefit::centre {f1 h1 f2 h2} {
    if {$f2 == $f1} {
        error "tonefit: a centre needs two frequencies"
    }
    set g1 [div {1.0 0.0} $h1]
    set g2 [div {1.0 0.0} $h2]
    set slope [div [sub $g2 $g1] [list [expr {double($f2 - $f1)}] 0.0]]
    set offset [sub $g1 [mul $slope [list $f1 0.0]]]
    lassign [div $offset $slope] re im
    dict create centre [expr {-$re}] halfwidth [expr {-$im}]
}

# worst of several figures, with the name of the case it came from

proc tonefit::worst {cases sense} {
    if {$sense ni {min max}} {
        error "tonefit: worst takes min or max, not $sense"
    }
    if {[dict size $cases] == 0} {
        error "tonefit: no case to pick the worst from"
    }
    set pick ""
    dict for {name value} $cases {
        if {![string is double -strict $value]} {
            error "tonefit: case $name has the value '$value', which is no number"
        }
        if {$pick eq "" || ($sense eq "min" && $value < $best) || ($sense eq "max" && $value > $best)} {
            set pick $name
            set best $value
        }
    }
    list $pick $best
}

# decay of one complex pole over a span, free of any static offset: the
# period-averaged state at the start, middle and end of the span gives
# r = (x3 - x2) / (x2 - x1) = exp(s span / 2), and the decay is -40 log10 |r|

proc tonefit::decay_db {times real imaginary start span period} {
    set points {}
    foreach offset [list 0.0 [expr {$span / 2.0}] $span] {
        set from [expr {$start + $offset}]
        set sum_real 0.0
        set sum_imaginary 0.0
        set count 0
        foreach time $times x $real y $imaginary {
            if {$time >= $from && $time < $from + $period} {
                set sum_real [expr {$sum_real + $x}]
                set sum_imaginary [expr {$sum_imaginary + $y}]
                incr count
            }
        }
        if {$count < 4} {
            error "tonefit: only $count samples in the period at [format %.4g $from] s"
        }
        lappend points [list [expr {$sum_real / $count}] [expr {$sum_imaginary / $count}]]
    }
    lassign $points first middle last
    set ratio [div [sub $last $middle] [sub $middle $first]]
    expr {-40.0 * log10([magnitude $ratio])}
}

# one complex pole from the free decay of the baseband state. the state is averaged over
# each clock period at 32 evenly spaced instants, which takes out the ripple; successive
# differences take out any static offset, and their ratio r = exp(s T) by least squares
# gives s. the rotation s_im / 2 pi is the centre's offset from the clock and -s_re / 2 pi
# the half width

proc tonefit::pole {times real imaginary start span period} {
    set count [expr {int(floor($span / $period))}]
    if {$count < 4} {
        error "tonefit: a pole needs at least 4 periods, the span holds $count"
    }
    if {[lindex $times 0] > $start || [lindex $times end] < $start + $count * $period} {
        error "tonefit: the samples end before the span at [format %.4g [expr {$start + $span}]] s"
    }
    set instants 32
    set states {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set sum_x 0.0
        set sum_y 0.0
        for {set m 0} {$m < $instants} {incr m} {
            set time [expr {$start + ($k + double($m) / $instants) * $period}]
            while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} {
                incr index
            }
            set t0 [lindex $times $index]
            set t1 [lindex $times [expr {$index + 1}]]
            set weight [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
            set x0 [lindex $real $index]
            set y0 [lindex $imaginary $index]
            set sum_x [expr {$sum_x + $x0 + $weight * ([lindex $real [expr {$index + 1}]] - $x0)}]
            set sum_y [expr {$sum_y + $y0 + $weight * ([lindex $imaginary [expr {$index + 1}]] - $y0)}]
        }
        lappend states [list [expr {$sum_x / $instants}] [expr {$sum_y / $instants}]]
    }
    set steps {}
    for {set k 1} {$k < $count} {incr k} {
        lappend steps [sub [lindex $states $k] [lindex $states [expr {$k - 1}]]]
    }

    # r = sum d(k+1) conj d(k) / sum |d(k)|^2
    set num_re 0.0
    set num_im 0.0
    set power 0.0
    for {set k 0} {$k < [llength $steps] - 1} {incr k} {
        lassign [lindex $steps $k] a b
        lassign [lindex $steps [expr {$k + 1}]] c d
        set num_re [expr {$num_re + $c * $a + $d * $b}]
        set num_im [expr {$num_im + $d * $a - $c * $b}]
        set power [expr {$power + $a * $a + $b * $b}]
    }
    if {$power <= 0.0} {
        error "tonefit: the state does not move over the span"
    }
    variable pi
    set rate [expr {log(hypot($num_re, $num_im) / $power) / $period}]
    set rotation [expr {atan2($num_im, $num_re) / $period / (2.0 * $pi)}]
    dict create rotation $rotation halfwidth [expr {-$rate / (2.0 * $pi)}]
}

# worst of one figure read several ways, and its spread over them

proc tonefit::spread {cases sense} {
    lassign [worst $cases $sense] pick value
    lassign [worst $cases [expr {$sense eq "min" ? "max" : "min"}]] far other
    list $pick $value [expr {abs($other - $value)}]
}

# a phasor against its reference, as the ratio's magnitude in dB and angle in degrees

proc tonefit::departure {value reference} {
    variable pi
    set ratio [div $value $reference]
    list [db $ratio] [expr {[angle $ratio] * 180.0 / $pi}]
}

# the largest move of any figure between two readings of the same cases, with its case

proc tonefit::largest_change {before after} {
    if {[lsort [dict keys $before]] ne [lsort [dict keys $after]]} {
        error "tonefit: the readings hold the cases [lsort [dict keys $before]] and [lsort [dict keys $after]]"
    }
    set moves [dict create]
    dict for {name value} $before {
        set other [dict get $after $name]
        foreach number [list $value $other] {
            if {![string is double -strict $number]} {
                error "tonefit: case $name has the value '$number', which is no number"
            }
        }
        dict set moves $name [expr {abs($other - $value)}]
    }
    worst $moves max
}

# the largest move between two readings of the same cases, each case a residual over its
# leakage, as the move in dB of a reading at depth_db. a deep null's own reading moves
# without bound as its residual shrinks, so every move is referred to one depth

proc tonefit::referred_move {before after depth_db} {
    if {[lsort [dict keys $before]] ne [lsort [dict keys $after]]} {
        error "tonefit: the readings hold the cases [lsort [dict keys $before]] and [lsort [dict keys $after]]"
    }
    if {![string is double -strict $depth_db] || $depth_db <= 0.0} {
        error "tonefit: a depth of '$depth_db' dB is no positive number"
    }
    set moves [dict create]
    dict for {name ratio} $before {
        set other [dict get $after $name]
        foreach phasor [list $ratio $other] {
            if {[llength $phasor] != 2 || ![string is double -strict [lindex $phasor 0]] || ![string is double -strict [lindex $phasor 1]]} {
                error "tonefit: case $name has '$phasor', which is no phasor"
            }
        }
        set shift [magnitude [sub $other $ratio]]
        dict set moves $name [expr {20.0 * log10(1.0 + $shift * pow(10.0, $depth_db / 20.0))}]
    }
    worst $moves max
}

# the shortest window that holds whole cycles of every frequency, from their greatest common
# divisor in whole Hz

proc tonefit::whole_cycles {frequencies} {
    if {[llength $frequencies] == 0} {
        error "tonefit: no frequency to take whole cycles of"
    }
    set divisor 0
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "tonefit: frequency '$frequency' is not positive"
        }
        set hertz [expr {round($frequency)}]
        if {abs($frequency - $hertz) > 1e-6} {
            error "tonefit: frequency $frequency is not a whole number of Hz"
        }
        set a $divisor
        set b $hertz
        while {$b != 0} {
            lassign [list $b [expr {$a % $b}]] a b
        }
        set divisor $a
    }
    expr {1.0 / $divisor}
}

# image rejection: the direct output at the tone over the output at its mirror about the
# clock, in dB

proc tonefit::rejection {direct image} {
    foreach phasor [list $direct $image] {
        if {[llength $phasor] != 2 || ![string is double -strict [lindex $phasor 0]] || ![string is double -strict [lindex $phasor 1]]} {
            error "tonefit: '$phasor' is no phasor"
        }
    }
    expr {[db $direct] - [db $image]}
}

proc tonefit::mirror {tone clock} {
    if {![string is double -strict $tone] || ![string is double -strict $clock] || $tone <= 0 || $clock <= 0} {
        error "tonefit: a mirror needs a positive tone and clock, not '$tone' and '$clock'"
    }
    set image [expr {2.0 * $clock - $tone}]
    if {$image <= 0} {
        error "tonefit: the mirror of $tone about $clock is not positive"
    }
    return $image
}

# one record fitted several ways: readings holds, for each name, the frequencies to fit and
# the window's start and end. the samples are taken once, over every frequency of any
# reading, and summed apart for each set of windows that holds them, so each reading costs
# one solve rather than one pass over the record; the answer is that of fit

proc tonefit::fit_each {times values readings} {
    variable pi
    if {[llength $times] != [llength $values]} {
        error "tonefit: [llength $times] times against [llength $values] values"
    }
    if {[catch {dict size $readings}] || [dict size $readings] == 0} {
        error "tonefit: no reading to fit"
    }
    set union {}
    dict for {name reading} $readings {
        if {[llength $reading] != 3} {
            error "tonefit: reading $name must be frequencies, start and end, not '$reading'"
        }
        lassign $reading frequencies from to
        foreach edge [list $from $to] {
            if {![string is double -strict $edge]} {
                error "tonefit: reading $name has the window edge '$edge', which is no number"
            }
        }
        if {$to <= $from} {
            error "tonefit: reading $name ends at $to, not after its start at $from"
        }
        if {[llength $frequencies] == 0} {
            error "tonefit: reading $name has no frequency to fit"
        }
        foreach frequency $frequencies {
            if {![string is double -strict $frequency] || $frequency <= 0} {
                error "tonefit: frequency '$frequency' is not positive"
            }
        }
        if {[llength [lsort -unique -real $frequencies]] != [llength $frequencies]} {
            error "tonefit: a frequency is listed twice in reading $name"
        }
        lappend union {*}$frequencies
    }
    set union [lsort -unique -real $union]
    set omegas [lmap frequency $union {expr {2.0 * $pi * $frequency}}]
    set size [expr {1 + 2 * [llength $union]}]
    set names [dict keys $readings]
    set windows [lmap name $names {lrange [dict get $readings $name] 1 2}]

    # sums over the samples of each set of windows
    array set normal {}
    array set right {}
    array set count {}
    foreach time $times value $values {
        set pattern [lmap window $windows {
            expr {$time >= [lindex $window 0] && $time <= [lindex $window 1]}
        }]
        if {1 ni $pattern} continue
        if {![info exists count($pattern)]} {
            set normal($pattern) [lrepeat $size [lrepeat $size 0.0]]
            set right($pattern) [lrepeat $size 0.0]
            set count($pattern) 0
        }
        set basis [list 1.0]
        foreach omega $omegas {
            lappend basis [expr {cos($omega * $time)}] [expr {-sin($omega * $time)}]
        }
        for {set i 0} {$i < $size} {incr i} {
            set bi [lindex $basis $i]
            lset right($pattern) $i [expr {[lindex $right($pattern) $i] + $bi * $value}]
            for {set j $i} {$j < $size} {incr j} {
                lset normal($pattern) $i $j [expr {[lindex $normal($pattern) $i $j] + $bi * [lindex $basis $j]}]
            }
        }
        incr count($pattern)
    }

    # each reading from the sets that its window takes, on its own frequencies
    set results [dict create]
    foreach name $names position [lsearch -all $names *] {
        set frequencies [lindex [dict get $readings $name] 0]
        set columns [list 0]
        foreach frequency $frequencies {
            set k [lsearch -exact -real $union $frequency]
            lappend columns [expr {2 * $k + 1}] [expr {2 * $k + 2}]
        }
        set width [llength $columns]
        set matrix [lrepeat $width [lrepeat $width 0.0]]
        set vector [lrepeat $width 0.0]
        set used 0
        foreach pattern [array names count] {
            if {![lindex $pattern $position]} continue
            incr used $count($pattern)
            for {set i 0} {$i < $width} {incr i} {
                set row [lindex $columns $i]
                lset vector $i [expr {[lindex $vector $i] + [lindex $right($pattern) $row]}]
                for {set j $i} {$j < $width} {incr j} {
                    # the sums hold the upper triangle alone, and columns need not be in order
                    set column [lindex $columns $j]
                    set element [lindex $normal($pattern) [expr {min($row, $column)}] [expr {max($row, $column)}]]
                    lset matrix $i $j [expr {[lindex $matrix $i $j] + $element}]
                }
            }
        }
        if {$used < 2 * $width} {
            error "tonefit: $used samples in the window of reading $name, too few for $width unknowns"
        }
        for {set i 0} {$i < $width} {incr i} {
            for {set j 0} {$j < $i} {incr j} {
                lset matrix $i $j [lindex $matrix $j $i]
            }
        }
        set solution [solve $matrix $vector]
        set phasors {}
        for {set index 1} {$index < $width} {incr index 2} {
            lappend phasors [list [lindex $solution $index] [lindex $solution [expr {$index + 1}]]]
        }
        dict set results $name [dict create dc [lindex $solution 0] samples $used frequencies $frequencies phasors $phasors]
    }
    return $results
}
