package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise.tcl]

proc case {name} {
    file join $::root tests cases $name
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

# noise sources and their totals

test values-1 {names with spaces are kept, a repeated name keeps its last value} -body {
    set values [noise::read_values [case noise_i.txt]]
    list [dict get $values {onoise_n.xgm_iq.xr0.nr1_body thermal noise}] [dict get $values onoise_n.xgm_iq.xka.nsg13_lv_nmos_flicker]
} -result {1.6000000000e-09 1.0000000000e-09}

test sources-1 {parts are dropped, osdi names lose their inner device, densities are squared} -body {
    set sources [noise::sources [noise::read_values [case noise_i.txt]]]
    list [lsort [dict keys $sources]] [near [dict get $sources xgm_iq.xka] 1.44e-18] [near [dict get $sources xgm_iq.xr0] 2.56e-18]
} -result {{req1 xgm_iq.xka xgm_iq.xr0} 1 1}

# the rx port

test port-1 {i and q noise over 2 pi squared through the coupler, sources ranked by share} -body {
    set result [noise::at_port [noise::read_values [case noise_i.txt]] [noise::read_values [case noise_q.txt]] 0.2]
    set ranked [dict get $result ranked]
    list [near [dict get $result port_v2] 1.0132118364e-20] [dict keys $ranked] \
        [near [dict get $ranked xgm_iq.xr0] 0.512] [near [dict get $ranked req1] 0.2]
} -result {1 {xgm_iq.xr0 xgm_iq.xka req1 xgm_qi.xka} 1 1}

test port-2 {the outputs swapped give the same figure} -body {
    set forward [noise::at_port [noise::read_values [case noise_i.txt]] [noise::read_values [case noise_q.txt]] 0.2]
    set backward [noise::at_port [noise::read_values [case noise_q.txt]] [noise::read_values [case noise_i.txt]] 0.2]
    near [dict get $forward port_v2] [dict get $backward port_v2]
} -result 1

test port-3 {power into 50 ohm in dBm per Hz} -body {
    format %.3f [noise::dbm_per_hz 1.0132118364e-20]
} -result -186.933

test groups-1 {devices of one name summed over cells, equivalent resistors as one} -body {
    set groups [noise::groups {xgm_iq.xka 0.3 req1 0.1 xgm_qi.xka 0.2 req2 0.15 xgm_iq.xr0 0.25}]
    list [dict keys $groups] [near [dict get $groups xka] 0.5] [near [dict get $groups switch_nodes] 0.25]
} -result {{xka switch_nodes xr0} 1 1}

# the cancel run

test codes-1 {final codes from the log} -body {
    noise::codes [case noise_cancel.log]
} -result {att 2 cc 1 cb 25 quad 2 fine 22 shift 2 dn 0}

test codes-2 {the last baseband conductance of the log} -body {
    noise::log_value [case noise_cancel.log] baseband_ms
} -result 19.0

test bank-1 {conductance scaled by the solver's law at att and shift, over four banks} -body {
    set constants {reference {att 0 shift 0} att_conductance {1.0 1.5 2.0} shift_conductance 0.1}
    near [noise::bank_conductance $constants {att 2 shift 3} 20.0] 11.5e-3
} -result 1

# inputs that must fail

test missing-1 {a missing noise file fails} -body {
    noise::read_values [case noise_none.txt]
} -returnCodes error -match glob -result {noise: cannot read *}

test missing-2 {an empty noise file fails} -body {
    noise::read_values [case noise_empty.txt]
} -returnCodes error -match glob -result {*holds no values}

test missing-3 {a log without every code fails} -body {
    noise::codes [case noise_cancel_no_dn.log]
} -returnCodes error -match glob -result {*has no code_dn}

test missing-4 {a log without the conductance fails} -body {
    noise::log_value [case noise_cancel_no_dn.log] shift_ms
} -returnCodes error -match glob -result {*has no positive shift_ms}

test missing-5 {noise without its spectrum fails} -body {
    noise::at_port [dict create onoise_req1 1e-9] [noise::read_values [case noise_q.txt]] 0.2
} -returnCodes error -match glob -result {*has no onoise_spectrum}

test garbled-1 {a value that is not a number fails} -body {
    noise::read_values [case noise_garbled.txt]
} -returnCodes error -match glob -result {*unparsed line 'onoise_req1 = nan-ish'}

cleanupTests
