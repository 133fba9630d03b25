# the rx-port spectrum of a tx signal 10 MHz wide, with and without the canceller, from a
# long record of the model at its own codes and constants from a cancel run:
#   tclsh benches/spectrum.tcl OUT CORNER=FOLDER ...
# FOLDER is a cancel run's folder (spec/cancel/CORNER), which holds the model's constants from
# the block runs, the duplexer's sampled isolation and the model's codes in its log
source [file join [file dirname [file normalize [info script]]] model.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh benches/spectrum.tcl OUT CORNER=FOLDER ..."
    exit 1
}
set runs [lassign $argv out]
file mkdir $out

# 51 tones 0.2 MHz apart, each a 51st of +20 dBm, over a 5 us record of whole cycles
set total_dbm 20.0
set tones {}
for {set index -25} {$index <= 25} {incr index} {
    lappend tones [expr {780e6 + $index * 0.2e6}]
}
set tone_dbm [expr {$total_dbm - 10.0 * log10([llength $tones])}]

proc codes_of {folder} {
    set path [file join $folder command.log]
    if {![file readable $path]} {
        error "spectrum: no log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set codes [dict create]
    foreach {all name value} [regexp -all -inline -line {^model_code_(\w+)_whole = (\d+)$} $text] {
        dict set codes $name $value
    }
    solver::check_codes $codes "spectrum: codes in $path"
    return $codes
}

proc power_sum_dbm {levels} {
    set sum 0.0
    foreach level $levels {
        set sum [expr {$sum + pow(10.0, $level / 10.0)}]
    }
    expr {10.0 * log10($sum)}
}

foreach run $runs {
    if {![regexp {^([^=]+)=(.+)$} $run -> corner folder]} {
        error "spectrum: '$run' is not CORNER=FOLDER"
    }
    set constants [solver::read_constants [file join $folder block_whole.tcl]]
    set response [solver::read_response [file join $folder duplexer duplexer_response.txt]]
    set codes [codes_of $folder]
    set started [clock seconds]
    set transfers [model::transfers $constants $codes $tones [file join $out $corner] record]
    set without {}
    set with {}
    set handle [open [file join $out $corner.csv] w]
    puts $handle "frequency_hz,without_dbm,with_dbm"
    foreach tone $tones transfer $transfers {
        set isolation [lrange [solver::sample_at $response $tone] 1 2]
        set leak [expr {$tone_dbm + [tonefit::db $isolation]}]
        set left [expr {$tone_dbm + [tonefit::db [tonefit::add $isolation $transfer]]}]
        lappend without $leak
        lappend with $left
        puts $handle [format "%.0f,%.3f,%.3f" $tone $leak $left]
    }
    close $handle
    set depths [lmap leak $without left $with {expr {$leak - $left}}]
    puts [format "%s: codes %s; rx leakage %.2f dBm, with the canceller %.2f dBm, %.2f dB less; worst tone %.2f dB, best %.2f dB; model run %d s" \
        $corner [dict values $codes] [power_sum_dbm $without] [power_sum_dbm $with] \
        [expr {[power_sum_dbm $without] - [power_sum_dbm $with]}] \
        [tcl::mathfunc::min {*}$depths] [tcl::mathfunc::max {*}$depths] [expr {[clock seconds] - $started}]]
}
