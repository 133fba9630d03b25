# prints the model constants of the synthetic canceller for the logic testbench:
#   tclsh tests/cases/model_constants.tcl > tests/cases/model_constants_tt.txt
set cases [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $cases]] benches model.tcl]
source [file join $cases solver_constants.tcl]

set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_constants_[pid].txt]
model::write_constants [synthetic_constants] $path
set handle [open $path r]
puts -nonewline [string map {"written by benches/model.tcl" "written by benches/model.tcl from the synthetic canceller of tests/cases/solver_constants.tcl, shaped on the tt codes; no characterisation run made them"} [read $handle]]
close $handle
file delete $path
