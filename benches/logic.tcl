package require Tcl 8.6

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# the single count line that a testbench ends with

proc logic::figure {output name} {
    set lines [regexp -all -inline -line "^$name = .*\$" $output]
    if {[llength $lines] != 1} {
        error "logic: expected one '$name' line, found [llength $lines]"
    }
    if {![regexp "^$name = (\\d+)\$" [lindex $lines 0] -> value]} {
        error "logic: cannot read '[lindex $lines 0]'"
    }
    return $value
}

# compile and run one testbench, its whole output kept in NAME.log

proc logic::simulate {name sources plusargs} {
    if {[catch {exec iverilog -g2012 -o $name.vvp -s $name {*}$sources 2>@1} output]} {
        puts stderr $output
        error "logic: $name does not compile"
    }
    set status [catch {exec vvp -n $name.vvp {*}$plusargs 2>@1} output]
    set handle [open $name.log w]
    puts $handle $output
    close $handle
    if {$status} {
        puts stderr $output
        error "logic: $name did not finish"
    }
    return $output
}

proc logic::main {} {
    variable root

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    cd $folder

    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "logic: $tool is not installed"
        }
    }
    set controller [file join $root rtl canceller_ctrl.sv]
    set model [file join $root model canceller.sv]
    set constants [file join $root tests cases model_constants_tt.txt]
    foreach path [list $controller $model $constants] {
        if {![file readable $path]} {
            error "logic: [file tail $path] is missing ($path)"
        }
    }

    set bench [simulate logic_tb \
        [list $controller $model [file join $root benches logic_tb.sv]] \
        [list +constants=$constants]]
    set failures [figure $bench bench_failures]

    set reset [simulate logic_reset_tb \
        [list $controller [file join $root benches logic_reset_tb.sv]] {}]
    set unknowns [figure $reset reset_unknowns]

    foreach line [split $bench \n] {
        if {[string match FAIL* $line]} {
            puts stderr $line
        }
    }
    foreach line [split $reset \n] {
        if {[string match "*unknown output bits*" $line]} {
            puts stderr $line
        }
    }

    puts "bench_failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr $message
        exit 1
    }
}
