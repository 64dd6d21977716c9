# usage: tclsh meas/ac.tcl DIR CODE ... [--kick CODE]
# A code of - reads ac.txt and prints f0_mhz and q.
source [file join [file dirname [info script]] measure.tcl]

set codes {}
set kick {}
for {set i 0} {$i < $argc} {incr i} {
    set word [lindex $argv $i]
    if {$word eq "--kick"} {
        set kick [lindex $argv [incr i]]
    } elseif {$i == 0} {
        set folder $word
    } else {
        lappend codes $word
    }
}
if {![info exists folder] || [llength $codes] == 0} {
    puts stderr "usage: tclsh meas/ac.tcl DIR CODE ... \[--kick CODE\]"
    exit 2
}

proc label {code} {
    expr {$code eq "-" ? "" : "_code$code"}
}

foreach code $codes {
    set columns [measure::table [file join $folder ac[label $code].txt]]
    set response [measure::bandpass [measure::column $columns frequency] [measure::column $columns bp]]
    set f0($code) [dict get $response f0]
    set q($code) [dict get $response q]
}

# The kick shows the loop is damped. Without a ring-down, Q from the AC
# sweep means nothing, so it is withheld and its row fails.
if {$kick ne ""} {
    if {![info exists f0($kick)]} {
        error "measure: the kick at code $kick needs that code's AC sweep"
    }
    set columns [measure::table [file join $folder kick_code$kick.txt]]
    set window [measure::pairs [file join $folder kick_code$kick.setup]]
    if {[catch {
        measure::ring_q [measure::column $columns time] [measure::column $columns bp] $f0($kick) \
            [measure::need $window early] [measure::need $window late] [measure::need $window width]
    } ring]} {
        puts "code $kick kick: $ring; q_code$kick withheld"
        unset q($kick)
    } else {
        measure::say q_ring_code$kick $ring
    }
}

foreach code $codes {
    measure::say f0[label $code]_mhz [expr {$f0($code) / 1e6}]
    if {[info exists q($code)]} {
        measure::say q[label $code] $q($code)
    }
}
