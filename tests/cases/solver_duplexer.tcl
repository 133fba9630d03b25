set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root solver equations.tcl]
source [file join $root measure spicerun.tcl]

# writes FOLDER/duplexer_response.txt, the short-circuit isolation of a duplexer netlist from
# an ngspice ac sweep, in the solver's response format

proc duplexer_response {folder {netlist ""}} {
    if {$netlist eq ""} {
        set netlist [file join $::root tests cases duplexer.spice]
    }
    set netlist [file normalize $netlist]
    if {![file readable $netlist]} {
        error "solver_duplexer: no duplexer netlist $netlist"
    }
    # ngspice takes the quotes of a wrdata path literally, so the path goes bare
    set folder [file normalize $folder]
    if {[regexp {\s} $folder]} {
        error "solver_duplexer: the folder $folder has white space, which wrdata cannot take"
    }
    file mkdir $folder
    set table [file join $folder duplexer_ac.txt]
    file delete $table

    # the rx port is shorted, as cancellation makes it, and the source emf is 1 V
    set deck [file join $folder duplexer_ac.sp]
    set handle [open $deck w]
    puts $handle "duplexer short-circuit isolation for the setting solver"
    puts $handle ".include \"$netlist\""
    puts $handle "vs s 0 dc 0 ac 1"
    puts $handle "rs s tx 50"
    puts $handle "xdup tx ant rx duplexer"
    puts $handle "rant ant 0 50"
    puts $handle "vshort rx 0 dc 0"
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "ac lin 401 760e6 800e6"
    puts $handle "let leak = 50*i(vshort)"
    puts $handle "set wr_singlescale"
    puts $handle "option numdgt=12"
    puts $handle "wrdata $table leak"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    spicerun::run $deck $folder

    if {![file exists $table]} {
        error "solver_duplexer: ngspice wrote no table $table"
    }
    set handle [open $table r]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set frequencies {}
    set values {}
    foreach row $rows {
        set fields [solver::number_fields $row]
        if {[llength $fields] != 3} {
            error "solver_duplexer: $table has the row '$row', not frequency, real and imaginary"
        }
        lappend frequencies [lindex $fields 0]
        lappend values [lrange $fields 1 2]
    }
    if {[llength $frequencies] != 401} {
        error "solver_duplexer: $table holds [llength $frequencies] samples, not 401"
    }
    set header "frequency_hz real imaginary: short-circuit rx current times 50 ohm per volt of source emf of [file tail $netlist] (tests/cases/solver_duplexer.tcl)"
    solver::write_response [file join $folder duplexer_response.txt] $header $frequencies $values
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh solver_duplexer.tcl FOLDER ?NETLIST?"
        exit 1
    }
    if {[catch {duplexer_response {*}$argv} path]} {
        puts stderr $path
        exit 1
    }
    puts $path
}
