package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts plotdata.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A tone on bin k with a second harmonic 40 dB below it and a third 60 dB below, in
# antiphase, over 512 samples.
proc record {k} {
    set samples {}
    set step [expr {2.0 * acos(-1) / 512}]
    for {set n 0} {$n < 512} {incr n} {
        lappend samples [expr {sin($step * $k * $n) + 0.01 * sin(2 * $step * $k * $n) - 0.001 * cos(3 * $step * $k * $n)}]
    }
    return $samples
}

# SPECTRUM

test spectrum-1 {the tone reads 0 dB and its harmonics -40 and -60 dB} -body {
    set lines [plotdata::spectrum [record 31] 31]
    list [llength $lines] [near [lindex $lines 30 1] 0 0.01] [near [lindex $lines 61 1] -40 0.01] \
        [near [lindex $lines 92 1] -60 0.01] [lindex $lines 40 1]
} -result {256 1 1 1 -140.0}

test spectrum-2 {a record with nothing on the tone's bin is an error} -body {
    plotdata::spectrum [lrepeat 512 0.0] 31
} -returnCodes error -result {the tone on bin 31 is zero}

# BENCH OUTPUT

test bench-1 {a summary of figures is a run that worked} -body {
    plotdata::bench_ran "ac tt_1v80_27: flank=1.998e+08, f0=2.1828e+08, q_code8=2.156\nrow loop_damping, met" ac tt_1v80_27
} -result 1

test bench-2 {any other summary is the reason the run failed} -body {
    plotdata::bench_ran "thd tt_1v80_27: ngspice stopped: timestep too small; see run.log" thd tt_1v80_27
} -returnCodes error -result {bench thd at tt_1v80_27 failed: ngspice stopped: timestep too small; see run.log}

test bench-3 {no summary of the bench is an error} -body {
    plotdata::bench_ran "ac tt_1v80_27: f0=1e8" wakeup tt_1v80_27
} -returnCodes error -result {signoff sim printed no result of bench wakeup at tt_1v80_27}

test printed-1 {figures come from their own lines of the post log} -body {
    plotdata::printed $cases/datasheet_post.log {t_wake_settled_ns t_wake_ramp_ns}
} -result {t_wake_settled_ns 140.081 t_wake_ramp_ns 139.221}

test printed-2 {a figure that the log lacks is an error} -body {
    plotdata::printed $cases/datasheet_post.log {thd_bp_code8_db}
} -returnCodes error -match glob -result {*prints no figure 'thd_bp_code8_db'}

# SWEEPS

test sweep-1 {measured codes in MHz; a failed code is left out} -body {
    plotdata::sweep $cases/datasheet_sweep.csv
} -result {{0 31.5 12} {2 60.25 4.5}}

test sweep-2 {f0 in Hz is turned into MHz and a named Q column is taken} -body {
    set points [plotdata::sweep $cases/datasheet_sweep_model.csv]
    list [near [lindex $points 1 1] 210 1e-9] [lindex $points 1 2]
} -result {1 1.3}

test sweep-3 {a sweep without f0 is an error} -body {
    plotdata::sweep $cases/datasheet_sweep_nof0.csv
} -returnCodes error -match glob -result {*has no column f0_mhz or f0_hz*}

test sweep-4 {a word where f0 belongs is an error} -body {
    plotdata::sweep $cases/datasheet_sweep_garbled.csv
} -returnCodes error -match glob -result {*code 0 has f0 'fast' and Q '12'}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
