package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# the image bench checks its codes before it writes or runs any deck
proc image_bench {codes} {
    set environment [list env -u SIGNOFF_DIR]
    if {$codes ne "unset"} {
        lappend environment CANCEL_CODES=$codes
    } else {
        lappend environment -u CANCEL_CODES
    }
    exec {*}$environment tclsh [file join $::root benches image.tcl] 2>@1
}

test image-no-codes {a run without codes fails} -body {
    image_bench unset
} -returnCodes error -match glob -result {*CANCEL_CODES is not set*}

test image-odd-list {codes that are no list of names and values fail} -body {
    image_bench "att 2 cc 1 cb 25 quad 1 fine 14 shift 3 dn"
} -returnCodes error -match glob -result {*not a list of names and values*}

test image-missing-code {codes without fine fail} -body {
    image_bench "att 2 cc 1 cb 25 quad 1 shift 3 dn 0"
} -returnCodes error -match glob -result {*no whole number for fine*}

test image-garbled-code {a code that is no whole number fails} -body {
    image_bench "att 2 cc 1 cb 2.5 quad 1 fine 14 shift 3 dn 0"
} -returnCodes error -match glob -result {*no whole number for cb*}

test image-unknown-code {a name that is no code fails} -body {
    image_bench "att 2 cc 1 cb 25 quad 1 fine 14 shift 3 dn 0 gain 4"
} -returnCodes error -match glob -result {*names gain, which is no code*}

test image-outside-signoff {good codes outside signoff fail for want of its settings} -body {
    image_bench "att 2 cc 1 cb 25 quad 1 fine 14 shift 3 dn 0"
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

cleanupTests
