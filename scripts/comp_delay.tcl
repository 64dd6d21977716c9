# usage: tclsh scripts/comp_delay.tcl
# Runs the comparator bench at the five corners, nominal devices, and writes
# results/comparator_delay.csv for the encoder's input delays.
set corners {tt_1v80_27 ss_1v71_0 ss_1v71_105 fs_1v71_0 ff_1v89_105}
set out build/comp_delay

if {[catch {
    exec signoff sim signoff/metquad.toml adc_comp --corner [join $corners ,] --samples 0 \
        --out $out -j 5 >@ stdout 2>@ stderr
} message]} {
    puts stderr "comp_delay: signoff sim failed: $message"
    exit 1
}

# FIGURES
set rows {}
foreach corner $corners {
    set log [file join $out spec adc_comp $corner run.log]
    if {![file readable $log]} {
        puts stderr "comp_delay: no log at $log"
        exit 1
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach name {delay_lsb_ns delay_fastest_ns} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value($name)]
                || ![string is double -strict $value($name)]} {
            puts stderr "comp_delay: no $name in $log"
            exit 1
        }
    }
    lappend rows "$corner,$value(delay_lsb_ns),$value(delay_fastest_ns)"
}

file mkdir results
set stream [open results/comparator_delay.csv w]
puts $stream "# written by scripts/comp_delay.tcl (make comp-delay) from signoff sim runs of the adc_comp bench on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], schematic, nominal devices; delay_lsb_ns is the slower of a one-LSB step up and down, delay_full_ns the fastest of the one-LSB and full-scale steps, both from the clock's rising edge to q at half supply"
puts $stream "corner,delay_lsb_ns,delay_full_ns"
puts $stream [join $rows \n]
close $stream
puts "comp_delay: results/comparator_delay.csv"
