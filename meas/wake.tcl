# usage: tclsh meas/wake.tcl DIR CASE ...
source [file join [file dirname [info script]] measure.tcl]

if {$argc < 2} {
    puts stderr "usage: tclsh meas/wake.tcl DIR CASE ..."
    exit 2
}
set folder [lindex $argv 0]

set slowest {}
foreach case [lrange $argv 1 end] {
    set setup [measure::pairs [file join $folder wake_$case.setup]]
    set columns [measure::table [file join $folder wake_$case.txt]]
    set time [measure::wake [measure::column $columns time] [measure::column $columns bp] \
        [measure::need $setup f0] [measure::need $setup release]]
    measure::say t_wake_${case}_ns [expr {$time * 1e9}]
    if {$slowest eq "" || $time > $slowest} {
        set slowest $time
    }
}
measure::say t_wake_code8_ns [expr {$slowest * 1e9}]
