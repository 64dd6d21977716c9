# usage: tclsh meas/ring.tcl DIR FIRST LAST
# Reads kick_codeN.txt and kick_codeN.setup for each code and prints the ring-down Q
# of each and the largest. A code that does not decay withholds the largest.
source [file join [file dirname [info script]] measure.tcl]

if {$argc != 3} {
    puts stderr "usage: tclsh meas/ring.tcl DIR FIRST LAST"
    exit 2
}
lassign $argv folder first last

set results {}
for {set code $first} {$code <= $last} {incr code} {
    set window [measure::pairs [file join $folder kick_code$code.setup]]
    set columns [measure::table [file join $folder kick_code$code.txt]]
    set times [measure::column $columns time]
    set values [measure::column $columns bp]
    set f0 [measure::need $window f0]
    set early [measure::need $window early]
    if {[catch {measure::ring_q $times $values $f0 $early [measure::need $window late] [measure::need $window width]} q]} {
        puts "code $code: $q"
        dict set results $code {}
    } else {
        measure::say q_ring_code$code $q
        dict set results $code $q
    }
}

lassign [measure::largest $results] code q
if {$q eq ""} {
    puts "q_ring_worst withheld: the ringing at code $code does not decay"
    exit 0
}
puts "largest ring-down Q at code $code"
measure::say q_ring_worst $q
