package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] measure tonefit.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] solver codes.tcl]

# the real-number model (model/canceller.sv) run in Icarus from the setting solver's
# constants, and read at a set of tones

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable amplitude 0.1
}

# the constants in the model's plain format: a key and its numbers on each line, the
# reference codes in the solver's order
proc model::write_constants {constants path} {
    set handle [open $path w]
    puts $handle "# model constants from the setting solver's dict, written by benches/model.tcl"
    dict for {key value} $constants {
        if {$key eq "reference"} {
            set value [dict values [solver::ordered $value]]
        }
        puts $handle "$key $value"
    }
    close $handle
    return $path
}

proc model::compile {folder} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "model: $tool is not on PATH"
        }
    }
    file mkdir $folder
    set image [file join $folder model_tones.vvp]
    exec iverilog -g2012 -o $image [file join $root model canceller.sv] [file join $root benches model_tones.sv] 2>@1
    return $image
}

# transfer rx/tx of the model at each frequency, in the order given. the run settles for
# eight time constants of the pole and reads a window of whole cycles of every tone and of
# the clock
proc model::transfers {constants codes frequencies folder name} {
    variable amplitude
    solver::check_codes $codes "model: codes of $name"
    set pole [solver::canceller $constants $codes]
    set settle [expr {8.0 / (2.0 * acos(-1.0) * [dict get $pole halfwidth_hz])}]
    set window [tonefit::whole_cycles [concat $frequencies [dict get $constants clock_hz]]]
    while {$window < 150e-9} {
        set window [expr {2.0 * $window}]
    }

    set image [file join $folder model_tones.vvp]
    if {![file exists $image]} {
        compile $folder
    }
    set constants_path [write_constants $constants [file join $folder ${name}_constants.txt]]
    set tones [file join $folder ${name}_tones.txt]
    set handle [open $tones w]
    foreach frequency $frequencies {
        puts $handle "$frequency $amplitude"
    }
    close $handle
    set result [file join $folder ${name}_transfer.txt]
    file delete $result
    set arguments [list +constants=$constants_path +tones=$tones +out=$result +settle=$settle +window=$window]
    dict for {code value} $codes {
        lappend arguments +$code=$value
    }
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "model: vvp failed for $name: $output"
    }
    read_transfers $result $frequencies
}

proc model::read_transfers {path frequencies} {
    if {![file exists $path]} {
        error "model: no transfer file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set found [dict create]
    foreach line $lines {
        if {[string index $line 0] eq "#"} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]] \
                || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
            error "model: $path has the line '$line', not frequency, real and imaginary"
        }
        dict set found [expr {round([lindex $line 0])}] [lrange $line 1 2]
    }
    lmap frequency $frequencies {
        set key [expr {round($frequency)}]
        if {![dict exists $found $key]} {
            error "model: $path has no tone at $frequency Hz"
        }
        dict get $found $key
    }
}

# cancellation -20 log|1 + T/H| at each frequency, and the worst over a band
proc model::cancellation {model_transfers isolations} {
    lmap transfer $model_transfers isolation $isolations {
        expr {-[tonefit::db [tonefit::add {1.0 0.0} [tonefit::div $transfer $isolation]]]}
    }
}

# |a - b| / |b| for pairs of phasors, and the magnitude error in dB
proc model::complex_error {model transistors} {
    tonefit::magnitude [tonefit::div [tonefit::sub $model $transistors] $transistors]
}

proc model::magnitude_error_db {model transistors} {
    expr {abs([tonefit::db $model] - [tonefit::db $transistors])}
}
