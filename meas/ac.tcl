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

# A file that is missing or garbled stops the script. A response with no
# band-pass peak in it is a result: that code's figures are withheld, so its
# rows fail, and the other codes are still reported.
foreach code $codes {
    set columns [measure::table [file join $folder ac[label $code].txt]]
    set freqs [measure::column $columns frequency]
    set mags [measure::column $columns bp]
    if {[catch {measure::bandpass $freqs $mags} response]} {
        puts "code $code: $response; f0 and Q withheld"
        continue
    }
    set f0($code) [dict get $response f0]
    set q($code) [dict get $response q]
}

# The kick shows the loop is damped. Without a ring-down, Q from the AC
# sweep means nothing, so it is withheld and its row fails.
if {$kick ne ""} {
    if {[lsearch -exact $codes $kick] < 0} {
        error "measure: the kick at code $kick needs that code's AC sweep"
    }
    set columns [measure::table [file join $folder kick_code$kick.txt]]
    set window [measure::pairs [file join $folder kick_code$kick.setup]]
    set times [measure::column $columns time]
    set values [measure::column $columns bp]
    set early [measure::need $window early]
    set late [measure::need $window late]
    set width [measure::need $window width]
    if {![info exists f0($kick)]} {
        puts "code $kick kick: no f0 from the sweep, so no ring-down Q"
    } elseif {[catch {measure::ring_q $times $values $f0($kick) $early $late $width} ring]} {
        puts "code $kick kick: $ring; q_code$kick withheld"
        unset q($kick)
    } else {
        measure::say q_ring_code$kick $ring
    }
}

foreach code $codes {
    if {![info exists f0($code)]} {
        continue
    }
    measure::say f0[label $code]_mhz [expr {$f0($code) / 1e6}]
    if {[info exists q($code)]} {
        measure::say q[label $code] $q($code)
    }
}
