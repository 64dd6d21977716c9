# usage: tclsh meas/adc_linearity.tcl RECORD [TABLE]
source [file join [file dirname [info script]] measure.tcl]

namespace eval adc {}

# Transition levels, DNL and INL of an ADC from a rising ramp, given the input
# and the output code at each sample. Transition k is placed halfway between
# the last sample below code k and the first sample at or above it, taken on
# the first crossing, so a code that never appears has zero width. The LSB is
# the mean step between the first and the last transition (endpoint fit).
proc adc::linearity {inputs codes levels} {
    set count [llength $inputs]
    if {$count < 4 || $count != [llength $codes]} {
        error "adc: a ramp needs four or more input and code pairs"
    }
    if {$levels < 3} {
        error "adc: $levels levels leave no step to measure"
    }
    set previous ""
    foreach input $inputs code $codes {
        if {$previous ne "" && $input <= $previous} {
            error "adc: the ramp must rise (at $input after $previous)"
        }
        if {$code != round($code) || $code < 0 || $code >= $levels} {
            error "adc: '$code' is not a code from 0 to [expr {$levels - 1}]"
        }
        set previous $input
    }
    if {[lindex $codes 0] != 0 || [lindex $codes end] != $levels - 1} {
        error "adc: the ramp must start at code 0 and end at code [expr {$levels - 1}]"
    }

    # Transitions 1 .. levels-1, with backward steps counted on the way
    set transitions {}
    set backward 0
    set reached 0
    set last 0
    for {set n 1} {$n < $count} {incr n} {
        set code [expr {int([lindex $codes $n])}]
        if {$code < $last} {
            incr backward
        }
        set last $code
        while {$reached < $code} {
            incr reached
            lappend transitions [expr {([lindex $inputs [expr {$n - 1}]] + [lindex $inputs $n]) / 2.0}]
        }
    }

    set first [lindex $transitions 0]
    set final [lindex $transitions end]
    set lsb [expr {($final - $first) / ($levels - 2)}]
    if {$lsb <= 0} {
        error "adc: the first and last transitions coincide"
    }
    set dnl {}
    set inl {}
    for {set k 0} {$k < $levels - 1} {incr k} {
        lappend inl [expr {([lindex $transitions $k] - $first) / $lsb - $k}]
        if {$k < $levels - 2} {
            lappend dnl [expr {([lindex $transitions [expr {$k + 1}]] - [lindex $transitions $k]) / $lsb - 1.0}]
        }
    }
    set missing 0
    foreach value $dnl {
        if {$value <= -1.0 + 1e-9} {
            incr missing
        }
    }
    set worst_dnl [tcl::mathfunc::max {*}[lmap value $dnl {expr {abs($value)}}]]
    set worst_inl [tcl::mathfunc::max {*}[lmap value $inl {expr {abs($value)}}]]
    return [dict create lsb $lsb transitions $transitions dnl $dnl inl $inl \
        dnl_max $worst_dnl inl_max $worst_inl missing $missing backward $backward]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 1 || $argc > 2} {
        puts stderr "usage: tclsh meas/adc_linearity.tcl RECORD \[TABLE\]"
        exit 2
    }
    set columns [measure::table [lindex $argv 0]]
    set codes [lmap value [measure::column $columns v(code)] {expr {round($value)}}]
    set spans [measure::column $columns span]

    # A code is read 1.5 clock periods after the edge that sampled its input, and the record
    # holds one sample a period, so each code is paired with the input 1.5 samples earlier.
    set inputs {}
    for {set n 2} {$n < [llength $spans]} {incr n} {
        lappend inputs [expr {([lindex $spans [expr {$n - 1}]] + [lindex $spans [expr {$n - 2}]]) / 2.0}]
    }
    set result [adc::linearity $inputs [lrange $codes 2 end] 64]
    measure::say lsb_mv [expr {1e3 * [dict get $result lsb]}]
    measure::say dnl_max_lsb [dict get $result dnl_max]
    measure::say inl_max_lsb [dict get $result inl_max]
    measure::say missing_codes [dict get $result missing]
    measure::say backward_steps [dict get $result backward]
    if {$argc == 2} {
        set table [open [lindex $argv 1] w]
        puts $table "code transition_mv dnl_lsb inl_lsb"
        set k 1
        foreach level [dict get $result transitions] inl [dict get $result inl] dnl [concat [dict get $result dnl] {{}}] {
            puts $table [format "%d %.3f %s %.3f" $k [expr {1e3 * $level}] \
                [expr {$dnl eq "" ? "-" : [format %.3f $dnl]}] $inl]
            incr k
        }
        close $table
    }
}
