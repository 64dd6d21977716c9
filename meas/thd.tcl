# usage: tclsh meas/thd.tcl SETUP RECORD COLUMN NAME
source [file join [file dirname [info script]] measure.tcl]

if {$argc != 4} {
    puts stderr "usage: tclsh meas/thd.tcl SETUP RECORD COLUMN NAME"
    exit 2
}
lassign $argv setup record column name

set window [measure::pairs $setup]
set columns [measure::table $record]
set samples [measure::resample [measure::column $columns time] [measure::column $columns $column] \
    [measure::need $window start] [measure::need $window step] [expr {int([measure::need $window count])}]]
measure::say $name [measure::thd $samples [expr {int([measure::need $window bin])}]]
