package require tcltest
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set failures {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        incr passed $good
        incr failed $bad
        if {$skipped > 0} {
            incr failed $skipped
            lappend failures "[file tail $file] skipped $skipped"
        }
        if {$bad > 0} {
            lappend failures [file tail $file]
        }
    } else {
        incr failed
        lappend failures "[file tail $file] did not finish"
    }
}
foreach failure $failures {
    puts "FAILED: $failure"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
