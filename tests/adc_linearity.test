package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas adc_linearity.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A rising ramp from below the first threshold to above the last, one sample
# every step, through a quantizer with the given thresholds.
proc quantize {thresholds start stop step} {
    set inputs {}
    set codes {}
    for {set x $start} {$x <= $stop} {set x [expr {$x + $step}]} {
        set code 0
        foreach level $thresholds {
            if {$x >= $level} {
                incr code
            }
        }
        lappend inputs $x
        lappend codes $code
    }
    list $inputs $codes
}

proc ideal {lsb} {
    set thresholds {}
    for {set k 1} {$k < 64} {incr k} {
        lappend thresholds [expr {($k - 32) * $lsb}]
    }
    return $thresholds
}

# KNOWN ANSWERS

test linearity-1 {an ideal quantizer has no DNL or INL and its own LSB} -body {
    lassign [quantize [ideal 6.25e-3] -0.25 0.25 0.1e-3] inputs codes
    set result [adc::linearity $inputs $codes 64]
    list [near [dict get $result lsb] 6.25e-3 0.01e-3] [near [dict get $result dnl_max] 0 0.02] \
        [near [dict get $result inl_max] 0 0.02] [dict get $result missing] [dict get $result backward]
} -result {1 1 1 0 0}

test linearity-2 {a code twice as wide gives a DNL of +1, and its neighbour -0.5} -body {
    set thresholds [ideal 6.25e-3]
    lset thresholds 20 [expr {[lindex $thresholds 20] + 6.25e-3}]
    lset thresholds 21 [expr {[lindex $thresholds 21] + 3.125e-3}]
    lassign [quantize $thresholds -0.25 0.25 0.05e-3] inputs codes
    set result [adc::linearity $inputs $codes 64]
    set dnl [dict get $result dnl]
    list [near [lindex $dnl 19] 1.0 0.03] [near [lindex $dnl 20] -0.5 0.03] \
        [near [dict get $result dnl_max] 1.0 0.03] [near [dict get $result inl_max] 1.0 0.03]
} -result {1 1 1 1}

test linearity-3 {twice the LSB is read as twice the LSB, not as DNL} -body {
    lassign [quantize [ideal 12.5e-3] -0.5 0.5 0.1e-3] inputs codes
    set result [adc::linearity $inputs $codes 64]
    list [near [dict get $result lsb] 12.5e-3 0.02e-3] [near [dict get $result dnl_max] 0 0.02]
} -result {1 1}

test linearity-4 {a missing code has a DNL of -1 and is counted} -body {
    set thresholds [ideal 6.25e-3]
    lset thresholds 40 [lindex $thresholds 41]
    lassign [quantize $thresholds -0.25 0.25 0.1e-3] inputs codes
    set result [adc::linearity $inputs $codes 64]
    list [near [lindex [dict get $result dnl] 40] -1.0 0.03] [dict get $result missing]
} -result {1 1}

test linearity-5 {the worst DNL is the largest in size, whichever sign comes first} -body {
    set wide [ideal 6.25e-3]
    lset wide 10 [expr {[lindex $wide 10] + 2.5e-3}]
    lset wide 30 [expr {[lindex $wide 30] - 4.5e-3}]
    lassign [quantize $wide -0.25 0.25 0.05e-3] inputs codes
    set first [dict get [adc::linearity $inputs $codes 64] dnl_max]
    set narrow [ideal 6.25e-3]
    lset narrow 10 [expr {[lindex $narrow 10] - 4.5e-3}]
    lset narrow 30 [expr {[lindex $narrow 30] + 2.5e-3}]
    lassign [quantize $narrow -0.25 0.25 0.05e-3] inputs codes
    set second [dict get [adc::linearity $inputs $codes 64] dnl_max]
    list [near $first 0.72 0.03] [near $second 0.72 0.03]
} -result {1 1}

test linearity-6 {a step back is counted and does not move the transition} -body {
    lassign [quantize [ideal 6.25e-3] -0.25 0.25 1e-3] inputs codes
    set at [lsearch $codes 30]
    lset codes [expr {$at + 2}] 29
    set result [adc::linearity $inputs $codes 64]
    list [dict get $result backward] [near [dict get $result dnl_max] 0 0.2]
} -result {1 1}

# BAD INPUT

test linearity-7 {a falling ramp fails} -body {
    adc::linearity {0.3 0.2 0.1 0.0} {3 2 1 0} 4
} -returnCodes error -match glob -result {*must rise*}

test linearity-8 {a ramp that misses the top code fails} -body {
    lassign [quantize [ideal 6.25e-3] -0.25 0.1 0.1e-3] inputs codes
    adc::linearity $inputs $codes 64
} -returnCodes error -match glob -result {*end at code 63*}

test linearity-9 {a code outside the range fails} -body {
    adc::linearity {0 1 2 3 4} {0 1 2 7 3} 4
} -returnCodes error -match glob -result {*not a code*}

test linearity-10 {a garbled record fails} -body {
    exec tclsh [file join $here .. meas adc_linearity.tcl] [file join $cases adc_ramp_garbled.txt]
} -returnCodes error -match glob -result {*where a number belongs*}

test linearity-11 {a missing record fails} -body {
    exec tclsh [file join $here .. meas adc_linearity.tcl] [file join $cases no_such_ramp.txt]
} -returnCodes error -match glob -result {*cannot read*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
