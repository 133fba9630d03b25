package require Tcl 8.6

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design canceller_ctrl
    variable platform ihp-sg13g2
    variable corners {slow fast}
    variable derate 0.05
}

# reading the results

proc flow::number {text name} {
    set lines [regexp -all -inline -line "^$name\\s.*\$" $text]
    if {[llength $lines] != 1} {
        error "flow: expected one '$name' line, found [llength $lines]"
    }
    # an untimed design reads as an infinite slack
    if {![regexp "^$name\\s+(\\S+)\\s*\$" [lindex $lines 0] -> value]
        || ![string is double -strict $value] || abs($value) > 1e6} {
        error "flow: cannot read '[lindex $lines 0]'"
    }
    return $value
}

proc flow::worst {values} {
    if {[llength $values] == 0} {
        error "flow: no values to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value < $worst} {
            set worst $value
        }
    }
    return $worst
}

proc flow::read_file {path} {
    if {![file readable $path]} {
        error "flow: [file tail $path] is missing ($path)"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# a corner's Liberty files as the flow prints them

proc flow::library_files {text corner} {
    set name [string toupper $corner]_LIB_FILES
    set lines [regexp -all -inline -line "^$name:.*\$" $text]
    if {[llength $lines] != 1} {
        error "flow: expected one '$name' line, found [llength $lines]"
    }
    set files [lrange [string range [lindex $lines 0] [string length $name:] end] 0 end]
    if {[llength $files] == 0} {
        error "flow: $name is empty"
    }
    foreach path $files {
        if {![file readable $path] || [file extension $path] ne ".lib"} {
            error "flow: $name names '$path', which is no readable Liberty file"
        }
    }
    return $files
}

# violations left by the last iteration of the detailed router

proc flow::route_violations {log} {
    set text [read_file $log]
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (.*)$} $text]
    if {[llength $counts] == 0 || ![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $text]} {
        error "flow: no finished detailed route in [file tail $log]"
    }
    set count [lindex $counts end]
    if {![regexp {^(\d+)\.$} $count -> value]} {
        error "flow: cannot read the violation count '$count' in [file tail $log]"
    }
    return $value
}

# running the stock flow

proc flow::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "flow: $name is not installed"
    }
    return [lindex $path 0]
}

proc flow::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc flow::setup {folder} {
    variable root
    variable design
    variable platform
    variable derate

    write_file [file join $folder $design.sdc] [string map [list @DERATE@ $derate] {current_design canceller_ctrl

set clk_period 20.0

create_clock -name sclk -period $clk_period [get_ports sclk]

# cs_n is the shadow's clock. it moves only while sclk is low, so its edges are placed on
# falling edges of sclk, and a period of two sclk cycles makes room for both of them
create_clock -name cs_n -period [expr {2 * $clk_period}] \
    -waveform [list [expr {$clk_period / 2}] [expr {1.5 * $clk_period}]] [get_ports cs_n]

# port timing
set_input_delay -clock sclk -clock_fall 2.0 [get_ports {sdi cs_n rst_n}]
set_output_delay -clock cs_n 2.0 [all_outputs]

set_timing_derate -early [expr {1 - @DERATE@}]
set_timing_derate -late [expr {1 + @DERATE@}]
}]

    # tracks on the cells' grid and a lighter layer adjustment, because the platform's own
    # tracks miss the grid and route three times slower
    write_file [file join $folder tracks.tcl] {foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
}

    write_file [file join $folder fastroute.tcl] {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

    write_file [file join $folder config.mk] "export DESIGN_NAME = $design
export PLATFORM = $platform
export VERILOG_FILES = [file join $root rtl $design.sv]
export SDC_FILE = [file join $folder $design.sdc]
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 20000

export CORNERS = slow fast
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.70
export HOLD_SLACK_MARGIN = 0.1

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = [file join $folder tracks.tcl]
export FASTROUTE_TCL = [file join $folder fastroute.tcl]
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
"
}

# one openroad session for each corner on the final database

proc flow::corner_timing {folder results corner libraries} {
    variable derate
    set script [file join $folder timing_$corner.tcl]
    write_file $script [string map [list @LIBS@ $libraries @RESULTS@ $results @DERATE@ $derate] {
foreach library {@LIBS@} {
    read_liberty $library
}
read_db @RESULTS@/6_final.odb
read_sdc @RESULTS@/6_final.sdc
read_spef @RESULTS@/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early [expr {1 - @DERATE@}]
set_timing_derate -late [expr {1 + @DERATE@}]

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "setup_slack [format %.4f [worst_slack -max]]"
puts "hold_slack [format %.4f [worst_slack -min]]"
}]
    set log [file join $folder timing_$corner.log]
    exec [tool openroad] -no_init -no_splash -exit $script >$log 2>@1
    return [read_file $log]
}

proc flow::main {} {
    variable root
    variable design
    variable platform
    variable corners

    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "flow: FLOW_HOME does not name the OpenROAD flow scripts"
    }
    set flow_home [file normalize $::env(FLOW_HOME)]
    set openroad [tool openroad]
    set yosys [tool yosys]
    set make [tool make]

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build flow]
    }
    set cores 1
    if {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne ""} {
        set cores $::env(NUM_CORES)
    }
    file mkdir $folder
    cd $folder
    setup $folder

    # runs are never resumed, so every figure comes from these sources
    foreach part {logs objects reports results} {
        file delete -force [file join $folder $part]
    }
    set status [catch {
        exec $make -f [file join $flow_home Makefile] \
            FLOW_HOME=$flow_home DESIGN_CONFIG=[file join $folder config.mk] WORK_HOME=$folder \
            print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1
    } printed]
    if {$status} {
        error "flow: the flow does not name its Liberty files ($printed)"
    }
    set status [catch {
        exec $make -f [file join $flow_home Makefile] \
            FLOW_HOME=$flow_home DESIGN_CONFIG=[file join $folder config.mk] WORK_HOME=$folder \
            OPENROAD_EXE=$openroad YOSYS_EXE=$yosys NUM_CORES=$cores finish >flow.log 2>@1
    } message]
    if {$status} {
        error "flow: the stock flow failed ($message), see [file join $folder flow.log]"
    }

    set results [file join $folder results $platform $design base]
    set logs [file join $folder logs $platform $design base]
    set violations [route_violations [file join $logs 5_2_route.log]]

    set setups {}
    set holds {}
    foreach corner $corners {
        set libraries [library_files $printed $corner]
        set text [corner_timing $folder $results $corner $libraries]
        set setup [number $text setup_slack]
        set hold [number $text hold_slack]
        puts stderr "$corner: setup slack $setup ns, hold slack $hold ns"
        lappend setups $setup
        lappend holds $hold
    }

    puts "route_violations = $violations"
    puts "setup_slack_ns = [worst $setups]"
    puts "hold_slack_ns = [worst $holds]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr $message
        exit 1
    }
}
