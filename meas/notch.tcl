# usage: tclsh meas/notch.tcl RECORD COLUMN NAME
source [file join [file dirname [info script]] measure.tcl]

if {$argc != 3} {
    puts stderr "usage: tclsh meas/notch.tcl RECORD COLUMN NAME"
    exit 2
}
lassign $argv record column name

set columns [measure::table $record]
measure::say $name [measure::notch_depth [measure::column $columns frequency] [measure::column $columns $column]]
