package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] benches logic.tcl]

set log {FAIL at 1061 ns: write 1 (1ffffff), rising edge 0: codes 1ffffff, expected 000001f
102 writes, 26382 checks
bench_failures = 19648
logic_tb.sv:239: $finish called at 54523000 (1ps)
}

test figure-known {the count of the closing line} {
    logic::figure $log bench_failures
} 19648

test figure-other-name {the other count is not taken for it} -body {
    logic::figure $log reset_unknowns
} -returnCodes error -match glob -result {*found 0*}

test figure-inside-line {a count quoted inside another line is not the closing line} -body {
    logic::figure "note: bench_failures = 0 expected\n" bench_failures
} -returnCodes error -match glob -result {*found 0*}

test figure-twice {two closing lines fail} -body {
    logic::figure "reset_unknowns = 0\nreset_unknowns = 3\n" reset_unknowns
} -returnCodes error -match glob -result {*found 2*}

test figure-garbled {a count that is not a whole number fails} -body {
    logic::figure "reset_unknowns = x\n" reset_unknowns
} -returnCodes error -match glob -result {*cannot read*}

test figure-negative {a negative count fails} -body {
    logic::figure "bench_failures = -1\n" bench_failures
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
