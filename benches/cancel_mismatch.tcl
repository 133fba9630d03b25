# cancellation over mismatch samples at each corner named, with the codes that the solver
# picks on the corner's nominal circuit and no trim: tclsh benches/cancel_mismatch.tcl OUT SAMPLES CORNER...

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

# figures that signoff sim prints for the bench, as name=value pairs on the bench's line. a
# missed row still prints its figures, so only a run without them counts as failed
proc figures {text} {
    set values [dict create]
    foreach {all name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+)} $text] {
        dict set values $name $value
    }
    return $values
}

proc simulate {folder environment corner} {
    global signoff env
    set saved [array get env]
    array set env $environment
    set status [catch {exec $signoff sim signoff/canceller.toml cancel --corner $corner --out $folder 2>@1} text]
    array unset env
    array set env $saved
    set handle [open $folder.log w]
    puts $handle $text
    close $handle
    list $status [figures $text]
}

set rows {}
foreach corner $corners {
    lassign [simulate [file join $out ${corner}_nominal] {} $corner] status nominal
    if {![dict exists $nominal code_att] || ![dict exists $nominal cancel_center_db]} {
        lappend rows [list $corner nominal failed "" "" ""]
        continue
    }
    set codes {}
    foreach name {att cc cb quad fine shift dn} {
        lappend codes $name [dict get $nominal code_$name]
    }
    lappend rows [list $corner nominal ok [dict get $nominal cancel_center_db] [dict get $nominal cancel_band_db] $codes]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lassign [simulate [file join $out ${corner}_seed$seed] [list CANCEL_CODES $codes HARNESS_SEED $seed] $corner] status sample
        if {![dict exists $sample cancel_center_db]} {
            lappend rows [list $corner seed$seed failed "" "" $codes]
        } else {
            lappend rows [list $corner seed$seed ok [dict get $sample cancel_center_db] [dict get $sample cancel_band_db] $codes]
        }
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
