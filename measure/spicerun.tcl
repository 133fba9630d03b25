package require Tcl 8.6
package provide spicerun 1.0

namespace eval spicerun {}

# runs ngspice in batch mode in its own folder; any error or failed measure is fatal

proc spicerun::run {deck folder} {
    file mkdir $folder
    set log [file join $folder [file rootname [file tail $deck]].log]
    if {[auto_execok ngspice] eq ""} {
        error "spicerun: ngspice is not on PATH"
    }
    set status [catch {exec ngspice -b $deck >& $log} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "spicerun: ngspice failed on $deck: $message (log $log)"
    }
    foreach pattern {{(?m)^Error[: ].*$} {(?m)^.*measure.*failed.*$} {(?m)^.*Timestep too small.*$} {(?m)^.*fatal.*$}} {
        if {[regexp -nocase $pattern $text line]} {
            error "spicerun: $deck: $line (log $log)"
        }
    }
    return $text
}

# name = value lines, as .meas and print leave them

proc spicerun::values {text} {
    set values [dict create]
    foreach {all name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $text] {
        if {[string is double -strict $value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc spicerun::value {values name} {
    if {![dict exists $values $name]} {
        error "spicerun: the run printed no $name"
    }
    dict get $values $name
}
