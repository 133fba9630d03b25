source [file join [file dirname [info script]] harness.tcl]
source [file join $harness_root measure phasegap.tcl]

# rx set at fine 0, at fine 31, and at quad 3 with fine 31 across the wrap. a mismatch sample
# takes one of the three by its seed, to keep the sampled run to one channel; a run without
# a seed takes all three
set settings {a {0 0} b {31 0} c {31 3}}
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
if {$seed eq ""} {
    set channels $settings
} else {
    set name [lindex [dict keys $settings] [expr {$seed % 3}]]
    set channels [dict create $name [dict get $settings $name]]
}
set sets {tx rx}
set folder [file join [harness::folder] phases]
file mkdir $folder
set deck [file join $folder run.sp]
set gates {}
dict for {name codes} $channels {
    foreach set $sets {
        foreach k {1 2 3 4} {
            lappend gates v(x$name.g$set$k)
        }
    }
}

set handle [open $deck w]
puts $handle "phase gaps at the switch gates"
puts $handle [harness::header]
puts $handle ".include \"[harness::setting SIGNOFF_NETLIST]\""
puts $handle "vdd vdd 0 {vdd}"
puts $handle "vclk_p clk_p_src 0 pulse(0 {vdd} 0 30p 30p 290.5p 641p)"
puts $handle "vclk_n clk_n_src 0 pulse({vdd} 0 0 30p 30p 290.5p 641p)"
puts $handle "ven en_src 0 pwl(0 0 2n 0 2.03n {vdd})"
puts $handle "vhigh high 0 {vdd}"

# each channel is the clock path of the top driving its own switch array,
# whose switch nodes sit at the common mode as in the whole circuit
dict for {name codes} $channels {
    lassign $codes fine quad
    set fine_bits [lmap bit {0 1 2 3 4} {expr {($fine >> $bit) & 1 ? "high" : "0"}}]
    set quad_bits [lmap bit {0 1} {expr {($quad >> $bit) & 1 ? "high" : "0"}}]
    puts $handle "rclk_p_$name clk_p_src clk_p_$name 50"
    puts $handle "rclk_n_$name clk_n_src clk_n_$name 50"
    puts $handle "ren_$name en_src en_$name 50"
    puts $handle "x${name}_divider clk_p_$name clk_n_$name en_$name i_$name q_$name ib_$name qb_$name vdd 0 clk_div2"
    puts $handle "x${name}_quad i_$name q_$name ib_$name qb_$name [join $quad_bits] ri_$name rq_$name vdd 0 quad_rotate"
    puts $handle "x${name}_fine ri_$name rq_$name [join $fine_bits] di_$name dq_$name dib_$name dqb_$name vdd 0 fine_delay"
    puts $handle "x${name}_phase_tx i_$name q_$name ib_$name qb_$name en_$name [join [lmap k {1 2 3 4} {string cat tx${k}_b_$name}]] vdd 0 phase_and"
    puts $handle "x${name}_phase_rx di_$name dq_$name dib_$name dqb_$name en_$name [join [lmap k {1 2 3 4} {string cat rx${k}_b_$name}]] vdd 0 phase_and"
    puts $handle "x$name vcm_$name vcm_$name bb1_$name bb2_$name bb3_$name bb4_$name [join [lmap k {1 2 3 4} {string cat tx${k}_b_$name}]]"
    puts $handle "+ [join [lmap k {1 2 3 4} {string cat rx${k}_b_$name}]] 0 0 0 0 0 vdd 0 npath_core"
    puts $handle "x${name}_vcm vcm_$name vdd 0 vcm_gen"
    # the gm cells' sense resistors hold the banks at the common mode in the whole circuit;
    # without them the banks float while the switches are off and the operating point fails
    foreach k {1 2 3 4} {
        puts $handle "rbank_${name}_$k bb${k}_$name vcm_$name 20k"
    }
}
puts $handle ".save [join $gates]"
puts $handle ".tran 10p 20n 12n"
puts $handle ".control"
puts $handle "set wr_vecnames"
puts $handle "set wr_singlescale"
puts $handle "run"
puts $handle "linearize [join $gates]"
puts $handle "wrdata [file join $folder table.txt] [join $gates]"
puts $handle ".endc"
puts $handle ".end"
close $handle
harness::run_all [list $deck]

set table [harness::table $deck]
set times [tonefit::column $table time]
set half [expr {[harness::setting SIGNOFF_VDD] / 2.0}]
set gaps {}
dict for {name codes} $channels {
    foreach set $sets {
        set waves [lmap k {1 2 3 4} {tonefit::column $table v(x$name.g$set$k)}]
        set gap [expr {1e12 * [phasegap::least_gap $times $waves $half]}]
        harness::figure gap_${set}_$name\_ps $gap
        dict set gaps ${set}_$name $gap
    }
}
lassign [tonefit::worst $gaps min] worst gap
puts "least gap: $worst"
harness::figure phase_gap_ps $gap
