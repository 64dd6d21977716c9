package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic figures.tcl]

set log {mismatch at 56.0 ns: th 0111, dout 53, expected 32
cycles_checked = 11999
reset_unknown_rtl = 4
failures = 171
reset_unknown = 0
enc6_check finished
benches/logic/enc6_check.sv:221: $finish called at 48024000 (1ps)
}

# FIGURES

test figure-1 {a count is read from its own line} -body {
    list [logic::figure $log failures] [logic::figure $log cycles_checked]
} -result {171 11999}

test figure-2 {a longer name with the same start is not taken} -body {
    logic::figure $log reset_unknown
} -result 0

test figure-3 {a missing line fails} -body {
    logic::figure [string map {"failures = 171" ""} $log] failures
} -returnCodes error -result {no line failures}

test figure-4 {a value that is not a count fails} -body {
    logic::figure [string map {"failures = 171" "failures = -3"} $log] failures
} -returnCodes error -result {failures is '-3', not a count}

test figure-5 {a repeated line fails} -body {
    logic::figure "$log\nfailures = 0\n" failures
} -returnCodes error -result {more than one line failures}

# END OF A RUN

test finished-1 {a run that printed its last line passes} -body {
    logic::finished $log enc6_check
} -result {}

test finished-2 {a run cut short fails} -body {
    logic::finished [string map {"enc6_check finished" ""} $log] enc6_check
} -returnCodes error -result {enc6_check did not finish}

test finished-3 {a fatal message fails even before the last line} -body {
    logic::finished "FATAL: enc6_check.sv:180: code 12 never reached\n$log" enc6_check
} -returnCodes error -match glob -result {enc6_check: 'FATAL: *never reached'}

test finished-4 {another testbench's last line does not count} -body {
    logic::finished $log enc6_reset
} -returnCodes error -result {enc6_reset did not finish}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
