package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
set cases [file join $root tests cases]

proc write_file {name text} {
    set path [makeFile {} $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc case_text {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# route violations

test route-last {the count of the last iteration, not the first} {
    flow::route_violations [file join $cases flow_route.log]
} 2

test route-unfinished {a route that never completed fails} -body {
    set text [case_text flow_route.log]
    set path [write_file unfinished.log [string range $text 0 [string first {[INFO DRT-0198]} $text]-1]]
    flow::route_violations $path
} -returnCodes error -match glob -result {*no finished detailed route*}

test route-garbled {an unreadable count fails} -body {
    set path [write_file garbled.log [string map {{violations = 2.} {violations = two.}} [case_text flow_route.log]]]
    flow::route_violations $path
} -returnCodes error -match glob -result {*cannot read the violation count*}

test route-missing {a missing log fails} -body {
    flow::route_violations [file join $cases no_such_route.log]
} -returnCodes error -match glob -result {*missing*}

test route-empty {an empty log fails} -body {
    flow::route_violations [write_file empty.log {}]
} -returnCodes error -match glob -result {*no finished detailed route*}

# slack lines of a timing session

test slack-known {both slacks of a session log, with their signs} {
    set text [case_text flow_timing.log]
    list [flow::number $text setup_slack] [flow::number $text hold_slack]
} {6.8638 -0.0125}

test slack-missing {a session without its hold line fails} -body {
    flow::number "setup_slack 6.8638\n" hold_slack
} -returnCodes error -match glob -result {*found 0*}

test slack-twice {two lines of one name fail} -body {
    flow::number "setup_slack 6.8638\nsetup_slack 5.0\n" setup_slack
} -returnCodes error -match glob -result {*found 2*}

test slack-unconstrained {an infinite slack from untimed paths fails} -body {
    flow::number "setup_slack 1e+30\n" setup_slack
} -returnCodes error -match glob -result {*cannot read*}

test slack-garbled {a word in place of the number fails} -body {
    flow::number "hold_slack INF\n" hold_slack
} -returnCodes error -match glob -result {*cannot read*}

# worst of the corners

test worst-orders {the smaller slack in either order} {
    list [flow::worst {0.4493 0.1867}] [flow::worst {0.1867 0.4493}] \
         [flow::worst {-0.25 3.0}] [flow::worst {3.0 -0.25}]
} {0.1867 0.1867 -0.25 -0.25}

test worst-empty {no corner timed fails} -body {
    flow::worst {}
} -returnCodes error -match glob -result {*no values*}

# corner Liberty as the flow prints it

test libraries-known {each corner's own file} {
    set slow [makeFile {} slow.lib]
    set fast [makeFile {} fast.lib]
    set text "SLOW_LIB_FILES: $slow \nFAST_LIB_FILES: $fast \n"
    list [expr {[flow::library_files $text slow] eq $slow}] [expr {[flow::library_files $text fast] eq $fast}]
} {1 1}

test libraries-empty {an empty list fails} -body {
    flow::library_files "SLOW_LIB_FILES: \n" slow
} -returnCodes error -match glob -result {*is empty*}

test libraries-absent {a file that is not there fails} -body {
    flow::library_files "FAST_LIB_FILES: /nokit/lib/fast.lib\n" fast
} -returnCodes error -match glob -result {*no readable Liberty*}

test libraries-missing {no line for the corner fails} -body {
    flow::library_files "SLOW_LIB_FILES: x.lib\n" fast
} -returnCodes error -match glob -result {*found 0*}

cleanupTests
