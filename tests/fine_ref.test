package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# device lines by instance name, with the trailing comment dropped and subcircuit
# lines left out

proc devices {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach line [split $text \n] {
        regsub {\$.*$} $line {} line
        set line [string trim $line]
        if {[regexp {^x\S+} $line]} {
            dict set result [lindex $line 0] $line
        }
    }
    return $result
}

# model name and parameters, after the nodes of each kind of device

proc sizing {line} {
    foreach {model nodes} {sg13_lv_nmos 4 sg13_lv_pmos 4 rppd 3 cap_cmim 2} {
        set index [lsearch -exact $line $model]
        if {$index == $nodes + 1} {
            return [lrange $line $index end]
        }
    }
    error "fine_ref test: no known device in '$line'"
}

set cell [devices [file join $root circuits fine_delay.spice]]
set bench [devices [file join $root benches fine_ref.sp]]

test fine-ref-copy {the bench carries every reference, bias-split and starve device of the cell} {
    set missing {}
    dict for {name line} $cell {
        if {[regexp {^x(ref_|bias_|[iq][0-9]_starve_)} $name] && ![dict exists $bench $name]} {
            lappend missing $name
        }
    }
    set missing
} {}

test fine-ref-sizes {each copied device has the size and model it has in the cell} {
    set differ {}
    dict for {name line} $bench {
        if {[dict exists $cell $name] && [sizing $line] ne [sizing [dict get $cell $name]]} {
            lappend differ $name
        }
    }
    set differ
} {}

test fine-ref-nodes {only the opened gate and the starve drains are wired apart from the cell} {
    set moved {}
    dict for {name line} $bench {
        if {[dict exists $cell $name]} {
            set cell_line [dict get $cell $name]
            set count [expr {[lsearch -exact $line [lindex [sizing $line] 0]] - 1}]
            if {[lrange $line 1 $count] ne [lrange $cell_line 1 $count]} {
                lappend moved $name
            }
        }
    }
    lsort $moved
} [lsort {xref_in_x xi1_starve_p xi1_starve_n xi2_starve_p xi2_starve_n xi3_starve_p xi3_starve_n xi4_starve_p xi4_starve_n xq1_starve_p xq1_starve_n xq2_starve_p xq2_starve_n xq3_starve_p xq3_starve_n xq4_starve_p xq4_starve_n}]

cleanupTests
