# usage: tclsh meas/select.tcl SETUP RECORD
source [file join [file dirname [info script]] measure.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh meas/select.tcl SETUP RECORD"
    exit 2
}
lassign $argv setup record

set window [measure::pairs $setup]
set columns [measure::table $record]
set times [measure::column $columns time]
set start [measure::need $window start]
set period [measure::need $window period]
set count [expr {int([measure::need $window count])}]
set threshold [measure::need $window threshold]

# ADC codes, read once a clock period from the output bits
set codes {}
set bits {}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend bits [measure::resample $times [measure::column $columns d$bit] $start $period $count]
}
for {set n 0} {$n < $count} {incr n} {
    set code 0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {[lindex $bits $bit $n] > $threshold} {
            incr code [expr {1 << $bit}]
        }
    }
    lappend codes $code
}

set high [measure::tone $codes [expr {int([measure::need $window high_bin])}]]
set low [measure::tone $codes [expr {int([measure::need $window low_bin])}]]
if {$low <= 0 || $high <= 0} {
    error "measure: a tone is missing from the ADC codes (f0 $high LSB, low tone $low LSB)"
}
measure::say tone_f0_lsb $high
measure::say tone_low_lsb $low
measure::say codes_seen [llength [lsort -unique $codes]]
measure::say selectivity_db [expr {20.0 * log10($high / $low)}]
