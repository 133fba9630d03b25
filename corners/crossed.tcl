package require Tcl 8.6

lassign $argv out jobs only
if {$out eq "" || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: tclsh corners/crossed.tcl OUT JOBS ?BENCHES?"
    exit 2
}
set config corners/crossed.toml

# the phase_overlap row's 20 samples where fine_delay lost a phase, 6 elsewhere
set samples 6
set full_samples {ff_wcs_hot ss_hot_low}

set supply_temperature {ss_cold_high ss_hot_low ff_hot_low ff_cold_high}
set passives {ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot}
set skewed {sf_low sf_high fs_low fs_high}

# cheap benches first, the long whole-circuit ones last
set runs {}
foreach bench {startup cmfb fine_ref power} {
    foreach corner [concat $supply_temperature $passives] {
        lappend runs [list $bench $corner]
    }
}
foreach corner [concat $supply_temperature $passives $skewed] {
    lappend runs [list fine_duty $corner] [list phases $corner]
}
foreach corner [concat $supply_temperature $passives] {
    lappend runs [list attenuation $corner]
}
foreach corner $supply_temperature {
    lappend runs [list shift $corner]
}
foreach corner {ss_hot_low ff_hot_low} {
    lappend runs [list compression $corner]
}

if {$only ne ""} {
    set runs [lmap run $runs {expr {[lindex $run 0] in $only ? $run : [continue]}}]
}

file mkdir [file join $out logs]
set commit [string trim [exec git describe --always --dirty]]
set running 0
set records {}

proc start {bench corner} {
    global out config samples full_samples running
    set name $bench.$corner
    set log [file join $out logs $name.log]
    set command [list /usr/bin/time -f "%U %S %e" -o [file join $out logs $name.time] \
                     signoff sim -j 1 $config $bench --corner $corner --out [file join $out $bench $corner]]
    if {$bench eq "phases"} {
        lappend command --samples [expr {$corner in $full_samples ? 20 : $samples}]
    }
    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -timezone :UTC]
    set channel [open |[concat $command [list 2>@1]] r]
    set handle [open $log w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finished $channel $handle $bench $corner $started]
    incr running
    puts "started $bench at $corner"
}

proc finished {channel log bench corner started} {
    global out running records commit config
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set name $bench.$corner
    set times {? ? ?}
    catch {
        set handle [open [file join $out logs $name.time] r]
        set times [lindex [split [string trim [read $handle]] \n] end]
        close $handle
    }
    lassign $times user system wall
    set cpu [expr {[string is double -strict $user] ? [format %.1f [expr {$user + $system}]] : "?"}]
    lappend records [list $started $commit $config $corner $bench $status $cpu $wall]
    puts "finished $bench at $corner: exit $status, $cpu cpu-s"
    incr running -1
}

foreach run $runs {
    while {$running >= $jobs} {
        vwait running
    }
    start {*}$run
}
while {$running > 0} {
    vwait running
}

# one line a run, then the rows that signoff judged
set summary [open [file join $out summary.txt] w]
puts $summary [join {started commit config corner bench exit cpu_s wall_s} \t]
foreach record [lsort -index 0 $records] {
    puts $summary [join $record \t]
}
puts $summary ""
set failed 0
foreach run $runs {
    lassign $run bench corner
    set handle [open [file join $out logs $bench.$corner.log] r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[string match "$bench $corner*" $line]} {
            puts $summary $line
        } elseif {[regexp {^(row |SIGNOFF |Error|error)} $line]} {
            puts $summary "$bench $corner: $line"
        }
    }
}
foreach record $records {
    if {[lindex $record 5] ne "0"} {
        incr failed
    }
}
close $summary
puts "[llength $records] runs, $failed with a non-zero exit; see [file join $out summary.txt]"
