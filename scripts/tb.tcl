# usage: tclsh scripts/tb.tcl CORNER VIEW SAMPLES BENCH ...
# VIEW is sch or ext; SAMPLES is empty for the rows' own count.
lassign $argv corner view samples
set benches [lrange $argv 3 end]
if {$corner eq "" || [llength $benches] == 0} {
    puts stderr "usage: tclsh scripts/tb.tcl CORNER VIEW SAMPLES BENCH ..."
    exit 2
}

set command [list signoff sim signoff/metquad.toml {*}$benches --corner $corner --out build/tb/$corner-$view]
switch -- $view {
    sch {
        lappend command --schematic
    }
    ext {
        puts stderr "tb: no block is drawn yet, so there is no extracted netlist to simulate"
        exit 1
    }
    default {
        puts stderr "tb: VIEW is sch or ext, not '$view'"
        exit 2
    }
}
if {$samples ne ""} {
    lappend command --samples $samples
}
puts [join $command]
exit [catch {exec {*}$command >@ stdout 2>@ stderr}]
