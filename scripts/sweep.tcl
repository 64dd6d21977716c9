# usage: tclsh scripts/sweep.tcl FIRST..LAST CORNER
# Runs the sweep bench once a code and writes results/sweep_CORNER.csv.
if {$argc != 2 || ![regexp {^(\d+)\.\.(\d+)$} [lindex $argv 0] -> first last]} {
    puts stderr "usage: tclsh scripts/sweep.tcl FIRST..LAST CORNER"
    exit 2
}
set corner [lindex $argv 1]
set codes {}
for {set code $first} {$code <= $last} {incr code} {
    lappend codes $code
}
set out build/sweep/$corner

# signoff sim exits non-zero when a run fails; the failed codes are recorded.
catch {
    exec signoff sim signoff/metquad.toml sweep --corner $corner --at code=[join $codes ,] \
        --out $out >@ stdout 2>@ stderr
}

file mkdir results
set stream [open results/sweep_$corner.csv w]
puts $stream "# written by scripts/sweep.tcl (make sweep) from signoff sim runs of the sweep bench at $corner on [clock format [clock seconds] -format %Y-%m-%d], the filter core drawn and extracted, the other blocks on their schematics, nominal devices"
puts $stream "code,f0_mhz,q,status"
set missed 0
foreach code $codes {
    # signoff names a run folder after the value as it parsed it, 8 or 8.0
    set log [file join $out spec sweep ${corner}_code_$code.0 post.log]
    if {![file exists $log]} {
        set log [file join $out spec sweep ${corner}_code_$code post.log]
    }
    set f0 ""
    set q ""
    if {[file readable $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
        regexp -line {^f0_mhz = (\S+)$} $text -> f0
        regexp -line {^q = (\S+)$} $text -> q
    }
    if {$f0 eq "" || $q eq ""} {
        puts $stream "$code,,,failed: no f0 or Q in $log"
        incr missed
    } else {
        puts $stream "$code,$f0,$q,measured"
    }
}
close $stream
puts "results/sweep_$corner.csv: [llength $codes] codes, $missed failed"
exit [expr {$missed > 0}]
