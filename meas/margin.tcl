# usage: tclsh meas/margin.tcl PAIRS NAME
source [file join [file dirname [info script]] measure.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh meas/margin.tcl PAIRS NAME"
    exit 2
}
lassign $argv pairs name

lassign [measure::smallest [measure::pairs $pairs]] device margin
puts "smallest margin at $device"
measure::say $name $margin
