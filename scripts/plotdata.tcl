source [file join [file dirname [info script]] recorded.tcl]
source [file join [file dirname [info script]] .. meas measure.tcl]

namespace eval plotdata {
    namespace export *
}

# Figures printed as 'name = value' in a post script's log.
proc plotdata::printed {path names} {
    set text [recorded::slurp $path]
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![recorded::number $value]} {
            error "$path prints no figure '$name'"
        }
        dict set figures $name $value
    }
    return $figures
}

# The summary that signoff sim prints for one bench at one corner must be a list of
# figures. Anything else is the reason a run failed.
proc plotdata::bench_ran {output bench corner} {
    set found 0
    foreach line [split $output \n] {
        if {![regexp "^$bench $corner: (.*)\$" $line -> summary]} {
            continue
        }
        if {![regexp {^\w+=[^,\s]+(, \w+=[^,\s]+)*$} $summary]} {
            error "bench $bench at $corner failed: $summary"
        }
        incr found
    }
    if {$found == 0} {
        error "signoff sim printed no result of bench $bench at $corner"
    }
    return $found
}

# Spectrum of a record of whole periods, as {bin dB} against the tone on bin k, for bins
# 1 to count/2. Bins below floor are lifted to it, since a plot on a log scale needs a
# finite value.
proc plotdata::spectrum {samples k {floor -140.0}} {
    set count [llength $samples]
    set fundamental [measure::tone $samples $k]
    if {$fundamental <= 0} {
        error "the tone on bin $k is zero"
    }
    set lines {}
    for {set bin 1} {2 * $bin <= $count} {incr bin} {
        set amplitude [measure::tone $samples $bin]
        set db [expr {$amplitude > 0 ? 20.0 * log10($amplitude / $fundamental) : $floor}]
        lappend lines [list $bin [expr {max($db, $floor)}]]
    }
    return $lines
}

# Code, f0 in MHz and Q of a recorded sweep, from the columns that its header names.
proc plotdata::sweep {path} {
    set table [recorded::read_csv $path]
    set header [dict get $table header]
    set scale 1.0
    if {"f0_mhz" in $header} {
        set f0 f0_mhz
    } elseif {"f0_hz" in $header} {
        set f0 f0_hz
        set scale 1e-6
    } else {
        error "$path has no column f0_mhz or f0_hz (it has: [join $header {, }])"
    }
    set q [lsearch -inline -regexp $header {^q($|_)}]
    if {"code" ni $header || $q eq ""} {
        error "$path has no column code or q (it has: [join $header {, }])"
    }
    set points {}
    foreach record [recorded::records $table $path [list code $f0 $q]] {
        set code [dict get $record code]
        set frequency [dict get $record $f0]
        set quality [dict get $record $q]
        if {![string is integer -strict $code]} {
            error "$path: '$code' is not a code"
        }
        if {$frequency eq "" && $quality eq ""} {
            continue
        }
        if {![recorded::number $frequency] || ![recorded::number $quality]} {
            error "$path: code $code has f0 '$frequency' and Q '$quality'"
        }
        lappend points [list $code [expr {$frequency * $scale}] $quality]
    }
    if {[llength $points] == 0} {
        error "$path holds no measured code"
    }
    return $points
}
