package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] solver_faults_[pid]]
file delete -force $scratch
file mkdir $scratch

set suites {solver_equations.test solver_codes.test}

# the solver, its cases and its two suites in a fresh folder

proc copy_project {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder tests]
    file copy [file join $::root solver] [file join $folder solver]
    file copy [file join $::root tests cases] [file join $folder tests cases]
    foreach suite $::suites {
        file copy [file join $::root tests $suite] [file join $folder tests $suite]
    }
    return $folder
}

proc apply_patch {folder patch} {
    if {[auto_execok patch] eq ""} {
        error "solver faults: patch is not on PATH"
    }
    if {![file readable $patch]} {
        error "solver faults: no patch $patch"
    }
    if {[catch {exec patch -p1 --batch --forward --no-backup-if-mismatch -d $folder -i $patch 2>@1} message]} {
        error "solver faults: [file tail $patch] does not apply: $message"
    }
}

# runs both suites in the copy; each must finish with its tcltest summary

proc run_suites {folder} {
    set total 0
    set failed 0
    set names {}
    foreach suite $::suites {
        catch {exec tclsh [file join $folder tests $suite] 2>@1} output
        if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> count good skipped bad]} {
            error "solver faults: $suite did not finish in $folder: [string range $output 0 400]"
        }
        incr total $count
        incr failed [expr {$bad + $skipped}]
        foreach {all name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
            lappend names $name
        }
    }
    dict create total $total failed $failed names $names
}

proc fault {name} {
    set folder [copy_project $name]
    apply_patch $folder [file join $::root tests faults $name.patch]
    set result [run_suites $folder]
    puts "$name: [dict get $result failed] of [dict get $result total] solver tests failed on the copy ([join [dict get $result names] {, }])"
    return $result
}

test faults-control {the unpatched copy passes every solver test} {
    set result [run_suites [copy_project control]]
    list [expr {[dict get $result total] > 0}] [dict get $result failed]
} {1 0}

test faults-double-q {a doubled Q fails the copy's Q checks} {
    set result [fault solver_double_q]
    list [expr {[dict get $result failed] > 0}] [expr {"channel-above-q" in [dict get $result names]}] \
         [expr {"channel-centred" in [dict get $result names]}]
} {1 1 1}

test faults-delay-sign {a flipped group-delay sign fails the copy's delay checks} {
    set result [fault solver_delay_sign]
    list [expr {[dict get $result failed] > 0}] [expr {"channel-above-delay" in [dict get $result names]}] \
         [expr {"channel-centred" in [dict get $result names]}]
} {1 1 1}

test faults-not-applied {a patch whose context does not match the solver is refused} -body {
    set handle [open [file join $root tests faults solver_double_q.patch] r]
    set text [read $handle]
    close $handle
    set stale [file join $scratch stale.patch]
    set handle [open $stale w]
    puts -nonewline $handle [string map {{set centre [expr} {set center [expr}} $text]
    close $handle
    apply_patch [copy_project stale] $stale
} -returnCodes error -match glob -result {*stale.patch does not apply*}

file delete -force $scratch
cleanupTests
