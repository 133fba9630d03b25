# cancellation over mismatch samples at each corner named, with the codes that the solver
# picks on the corner's nominal circuit and no trim: tclsh benches/cancel_mismatch.tcl OUT SAMPLES CORNER...
# MISMATCH_JOBS runs that many signoff sims at once

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh benches/cancel_mismatch.tcl OUT SAMPLES CORNER..."
    exit 1
}
set corners [lassign $argv out samples]
if {![string is integer -strict $samples] || $samples < 1} {
    puts stderr "cancel_mismatch: SAMPLES must be a whole number from 1, not '$samples'"
    exit 1
}
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
file mkdir $out

# figures from the bench's own log in the run's folder, because signoff sim shortens its
# list of figures on the terminal. a run that printed none counts as failed
proc figures {folder corner} {
    set values [dict create]
    set path [file join $folder spec cancel $corner command.log]
    if {![file readable $path]} {
        return $values
    }
    set handle [open $path r]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = ([-+0-9.eE]+)$} [read $handle]] {
        dict set values $name $value
    }
    close $handle
    return $values
}

# signoff sim runs in the background, as many at once as jobs, each with its own folder and
# environment. each one runs its ngspice decks one after another on one thread
proc simulate_all {runs jobs} {
    global signoff
    set pending $runs
    set ::running 0
    set ::results [dict create]
    while {[llength $pending] > 0 || $::running > 0} {
        while {[llength $pending] > 0 && $::running < $jobs} {
            set pending [lassign $pending run]
            lassign $run key folder environment corner
            # the settings go to the child through env(1): after an array unset of env, Tcl
            # stopped passing changes of env to children, and every sample ran with the first
            set settings [lmap {name value} $environment {string cat $name = $value}]
            set channel [open [list | env {*}$settings $signoff sim signoff/canceller.toml cancel --corner $corner --out $folder 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list finished $channel $key $folder $corner]
            dict set ::results $key ""
            incr ::running
        }
        vwait ::running
    }
    return $::results
}

proc finished {channel key folder corner} {
    dict append ::results $key [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set handle [open $folder.log w]
    puts $handle [dict get $::results $key]
    close $handle
    dict set ::results $key [figures $folder $corner]
    incr ::running -1
}

set jobs [expr {[info exists env(MISMATCH_JOBS)] ? $env(MISMATCH_JOBS) : 1}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "cancel_mismatch: MISMATCH_JOBS must be a whole number from 1, not '$jobs'"
    exit 1
}

# nominal circuits first, for each corner's codes. with MISMATCH_REUSE=1 a nominal run left
# in OUT by an earlier run is read again instead, which is only right on the same sources
set reuse [expr {[info exists env(MISMATCH_REUSE)] && $env(MISMATCH_REUSE) eq "1"}]
set nominals [dict create]
set runs {}
foreach corner $corners {
    set folder [file join $out ${corner}_nominal]
    set earlier [figures $folder $corner]
    if {$reuse && [dict exists $earlier cancel_center_db]} {
        dict set nominals $corner $earlier
        puts "$corner: nominal codes read from $folder"
    } else {
        lappend runs [list $corner [file join $out ${corner}_nominal] {} $corner]
    }
}
set nominals [dict merge $nominals [simulate_all $runs $jobs]]

set rows {}
set runs {}
foreach corner $corners {
    set nominal [dict get $nominals $corner]
    if {![dict exists $nominal code_att] || ![dict exists $nominal cancel_center_db]} {
        lappend rows [list $corner nominal failed "" "" ""]
        continue
    }
    set codes {}
    foreach name {att cc cb quad fine shift dn} {
        lappend codes $name [dict get $nominal code_$name]
    }
    dict set codes_of $corner $codes
    lappend rows [list $corner nominal ok [dict get $nominal cancel_center_db] [dict get $nominal cancel_band_db] $codes]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend runs [list $corner/$seed [file join $out ${corner}_seed$seed] [list CANCEL_CODES $codes HARNESS_SEED $seed] $corner]
    }
}
set samples_out [simulate_all $runs $jobs]
foreach run $runs {
    lassign $run key
    lassign [split $key /] corner seed
    set sample [dict get $samples_out $key]
    set codes [dict get $codes_of $corner]
    if {![dict exists $sample cancel_center_db]} {
        lappend rows [list $corner seed$seed failed "" "" $codes]
    } else {
        lappend rows [list $corner seed$seed ok [dict get $sample cancel_center_db] [dict get $sample cancel_band_db] $codes]
    }
}

set handle [open [file join $out summary.txt] w]
foreach row $rows {
    lassign $row corner run state center band codes
    set line [format "%-8s %-8s %-7s %8s %8s  %s" $corner $run $state $center $band $codes]
    puts $line
    puts $handle $line
}
close $handle
