package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches model.tcl]
source [file join $cases solver_constants.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_[pid]]
file delete -force $scratch
file mkdir $scratch

set constants [solver::read_constants [write_constants [file join $scratch constants.tcl]]]
set codes {att 3 cc 1 cb 30 quad 3 fine 10 shift 2 dn 0}
set tones {770e6 775e6 780e6 785e6 790e6}

# largest complex error of the model against the closed form over the tones, over what the
# model's own fold of each tone's negative frequency through the far skirt of the pole
# leaves, about the half width over twice the clock
proc error_over_fold {constants codes name} {
    set model [model::transfers $constants $codes $::tones $::scratch $name]
    set pole [solver::canceller $constants $codes]
    set worst 0.0
    foreach tone $::tones value $model {
        set worst [expr {max($worst, [model::complex_error $value [solver::transfer $pole $tone]])}]
    }
    expr {$worst / ([dict get $pole halfwidth_hz] / (2.0 * [dict get $constants clock_hz]))}
}

test model-closed-form {the model gives the one-pole transfer at the reference codes} {
    expr {[error_over_fold $constants $codes reference] < 1.5}
} 1

test model-codes {the model follows att, cc, cb, quad, fine and a downward shift} {
    expr {[error_over_fold $constants {att 12 cc 5 cb 8 quad 1 fine 27 shift 6 dn 1} moved] < 1.5}
} 1

test model-double-gain {a model with twice the gain misses the closed form} {
    set doubled [dict replace $constants gain [expr {2.0 * [dict get $constants gain]}]]
    set model [model::transfers $doubled $codes {780e6} $scratch doubled]
    set pole [solver::canceller $constants $codes]
    expr {[model::complex_error [lindex $model 0] [solver::transfer $pole 780e6]] > 0.9}
} 1

test model-shift-direction {an upward shift lifts 785 MHz over 775 MHz and a downward one the other way} {
    set result {}
    foreach dn {0 1} {
        lassign [model::transfers $constants [dict merge $codes {shift 7 cb 10} [list dn $dn]] {775e6 785e6} $scratch shift$dn] low high
        lappend result [expr {[tonefit::magnitude $high] > [tonefit::magnitude $low]}]
    }
    set result
} {1 0}

test model-phase-sign {one quad step turns the model's output by the quad step, not against it} {
    set first [lindex [model::transfers $constants $codes {780e6} $scratch quad3] 0]
    set second [lindex [model::transfers $constants [dict replace $codes quad 0] {780e6} $scratch quad0] 0]
    set turn [expr {[tonefit::angle [tonefit::div $second $first]] * 180.0 / acos(-1.0)}]
    expr {abs($turn + 90.0) < 2.0}
} 1

test model-disabled {with en low the model has no gain} -body {
    set handle [open [file join $scratch check.sv] w]
    puts $handle "module check; real tx = 0.0, rx, rx_time, step_s, gain, phase_deg, centre_hz, halfwidth_hz; logic sample;"
    puts $handle "canceller #(.CONSTANTS(\"[file join $scratch model_constants.txt]\")) dut (.tx(tx), .att(5'd3), .cc(3'd1), .cb(5'd30), .quad(2'd3), .fine(5'd10),"
    puts $handle "  .shift(3'd2), .shift_dn(1'b0), .en(1'b0), .sample(sample), .step_s(step_s), .rx(rx), .rx_time(rx_time),"
    puts $handle "  .gain(gain), .phase_deg(phase_deg), .centre_hz(centre_hz), .halfwidth_hz(halfwidth_hz));"
    puts $handle "initial begin #1000; \$display(\"gain %g\", gain); \$finish; end endmodule"
    close $handle
    model::write_constants $constants [file join $scratch model_constants.txt]
    exec iverilog -g2012 -o [file join $scratch check.vvp] [file join $root model canceller.sv] [file join $scratch check.sv]
    regexp -inline {gain \S+} [exec vvp -n [file join $scratch check.vvp]]
} -result {{gain 0}}

test model-missing-key {a constants file without a key stops the model} -body {
    set path [file join $scratch short.txt]
    model::write_constants [dict remove $constants shift_hz] $path
    set result [file join $scratch short_transfer.txt]
    set tones_path [file join $scratch short_tones.txt]
    set handle [open $tones_path w]
    puts $handle "780e6 0.1"
    close $handle
    exec vvp -n [file join $scratch model_tones.vvp] +constants=$path +tones=$tones_path +out=$result \
        +settle=1e-8 +window=1e-8 +att=3 +cc=1 +cb=30 +quad=3 +fine=10 +shift=2 +dn=0
} -returnCodes error -match glob -result {*has no shift_hz*}

test model-garbled-constants {a word where a number belongs stops the model} -body {
    set path [file join $scratch garbled.txt]
    model::write_constants [dict replace $constants gain fast] $path
    exec vvp -n [file join $scratch model_tones.vvp] +constants=$path +tones=[file join $scratch short_tones.txt] \
        +out=[file join $scratch garbled_transfer.txt] +settle=1e-8 +window=1e-8 +att=3 +cc=1 +cb=30 +quad=3 +fine=10 +shift=2 +dn=0
} -returnCodes error -match glob -result {*gain*}

test model-missing-transfer {a run that wrote no transfer file fails} -body {
    model::read_transfers [file join $scratch nothing.txt] {780e6}
} -returnCodes error -match glob -result {*no transfer file*}

test model-garbled-transfer {a garbled transfer line fails} -body {
    set path [file join $scratch bad_transfer.txt]
    set handle [open $path w]
    puts $handle "7.8e8 0.1 zero"
    close $handle
    model::read_transfers $path {780e6}
} -returnCodes error -match glob -result {*not frequency, real and imaginary*}

test model-missing-tone {a transfer file without a tone asked for fails} -body {
    set path [file join $scratch few_transfer.txt]
    set handle [open $path w]
    puts $handle "7.8e8 0.1 0.2"
    close $handle
    model::read_transfers $path {775e6 780e6}
} -returnCodes error -match glob -result {*no tone at 775e6 Hz*}

test model-cancellation {a canceller 10 % short of the isolation cancels 20 dB, and one 10 % over too} {
    set isolation {0.01 -0.02}
    lmap factor {-0.9 -1.1} {
        format %.3f [lindex [model::cancellation [list [tonefit::mul $isolation [list $factor 0.0]]] [list $isolation]] 0]
    }
} {20.000 20.000}

test model-complex-error {complex error is relative to the transistors, in both orders} {
    list [format %.3f [model::complex_error {1.1 0.0} {1.0 0.0}]] [format %.3f [model::complex_error {1.0 0.0} {1.1 0.0}]] \
        [format %.3f [model::magnitude_error_db {2.0 0.0} {0.0 1.0}]] [format %.3f [model::magnitude_error_db {0.0 1.0} {2.0 0.0}]]
} {0.100 0.091 6.021 6.021}

test model-constants-case {the logic bench's constants file is the generator's output} {
    set expected [exec tclsh [file join $cases model_constants.tcl]]
    set handle [open [file join $cases model_constants_tt.txt] r]
    set text [read $handle]
    close $handle
    expr {[string trim $text] eq [string trim $expected]}
} 1

file delete -force $scratch
cleanupTests
