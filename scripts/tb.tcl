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
        # Without --schematic signoff simulates the drawn core, extracted from build/layout.
        if {![file exists build/layout/fcore.gds]} {
            puts stderr "tb: build/layout/fcore.gds is missing; run make layout first"
            exit 1
        }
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
