package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas measure.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Magnitude of a band-pass biquad (gain 1 at f0) on a logarithmic grid.
proc biquad_bandpass {f0 q start stop points} {
    set freqs {}
    set mags {}
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {$start * ($stop / $start) ** (double($i) / ($points - 1))}]
        set x [expr {$f / $f0}]
        lappend freqs $f
        lappend mags [expr {($x / $q) / hypot(1.0 - $x * $x, $x / $q)}]
    }
    list $freqs $mags
}

proc sine_record {count cycles amplitudes {phase 0.3}} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        set h 1
        foreach amplitude $amplitudes {
            set value [expr {$value + $amplitude * sin(2 * acos(-1) * $h * $cycles * $n / $count + $h * $phase)}]
            incr h
        }
        lappend samples $value
    }
    return $samples
}

# BAND-PASS

test bandpass-1 {f0 and Q of a known biquad} -body {
    lassign [biquad_bandpass 100e6 2.0 1e6 1e9 241] freqs mags
    set result [measure::bandpass $freqs $mags]
    list [near [dict get $result f0] 100e6 0.2e6] [near [dict get $result q] 2.0 0.01] \
        [near [dict get $result peak] 1.0 0.002]
} -result {1 1 1}

test bandpass-2 {a factor of 2 in Q or f0 is seen} -body {
    lassign [biquad_bandpass 50e6 4.0 1e6 1e9 241] freqs mags
    set result [measure::bandpass $freqs $mags]
    list [near [dict get $result f0] 50e6 0.1e6] [near [dict get $result q] 4.0 0.02]
} -result {1 1}

test bandpass-3 {edges come out in order around f0} -body {
    lassign [biquad_bandpass 100e6 2.0 1e6 1e9 241] freqs mags
    set result [measure::bandpass $freqs $mags]
    # For Q = 2 the edges are f0 (sqrt(17) -+ 1)/4.
    list [near [dict get $result low] [expr {100e6 * (sqrt(17) - 1) / 4}] 0.3e6] \
        [near [dict get $result high] [expr {100e6 * (sqrt(17) + 1) / 4}] 0.3e6]
} -result {1 1}

test bandpass-4 {the benches' 50 points a decade give Q within 1 percent} -body {
    lassign [biquad_bandpass 175e6 2.0 10e6 10e9 151] freqs mags
    set result [measure::bandpass $freqs $mags]
    list [near [dict get $result f0] 175e6 1e6] [near [dict get $result q] 2.0 0.02]
} -result {1 1}

test bandpass-5 {a peak on the end of the sweep fails} -body {
    lassign [biquad_bandpass 2e9 2.0 1e6 1e9 61] freqs mags
    measure::bandpass $freqs $mags
} -returnCodes error -match glob -result {*peak lies on an end*}

test bandpass-6 {an edge outside the sweep fails} -body {
    lassign [biquad_bandpass 100e6 2.0 80e6 1e9 61] freqs mags
    measure::bandpass $freqs $mags
} -returnCodes error -match glob -result {*edge lies outside*}

test bandpass-7 {falling frequencies fail} -body {
    measure::bandpass {5 4 3 2 1} {1 2 3 2 1}
} -returnCodes error -match glob -result {*must rise*}

# NOTCH

test notch-1 {depth of LP plus HP with a finite zero} -body {
    set freqs {}
    set mags {}
    for {set i 0} {$i < 201} {incr i} {
        set x [expr {10 ** (-1 + 2.0 * $i / 200)}]
        lappend freqs [expr {$x * 1e8}]
        # Zero pulled off the axis by 0.01, so the depth is finite and known.
        lappend mags [expr {hypot(1.0 - $x * $x, 0.01 * $x) / hypot(1.0 - $x * $x, $x / 2.0)}]
    }
    set depth [measure::notch_depth $freqs $mags]
    list [expr {$depth > 30}] [near $depth [expr {20 * log10(0.5 / 0.01)}] 0.5]
} -result {1 1}

test notch-3 {a roll-off past the notch is not the notch} -body {
    measure::notch_depth {1 2 3 4 5 6 7} {2.0 1.0 0.2 1.0 0.5 0.1 0.01}
} -result [expr {20 * log10(2.0 / 0.2)}]

test notch-4 {the deeper of two notches counts, in both orders} -body {
    list [measure::notch_depth {1 2 3 4 5} {1.0 0.1 1.0 0.01 1.0}] \
        [measure::notch_depth {1 2 3 4 5} {1.0 0.01 1.0 0.1 1.0}]
} -result {40.0 40.0}

test notch-2 {a notch on the end of the sweep fails} -body {
    measure::notch_depth {1 2 3 4} {4 3 2 1}
} -returnCodes error -match glob -result {*end of the sweep*}

# SPECTRA

test tone-1 {amplitude of a tone on its bin} -body {
    near [measure::tone [sine_record 256 11 {0.05}] 11] 0.05 1e-9
} -result 1

test tone-2 {a tone above half the rate folds to its alias} -body {
    # 245 cycles in 256 samples land on bin 11.
    near [measure::tone [sine_record 256 245 {0.05}] 11] 0.05 1e-9
} -result 1

test thd-1 {one percent of third harmonic is -40 dB} -body {
    near [measure::thd [sine_record 512 13 {1.0 0.0 0.01}] 13] -40.0 0.01
} -result 1

test thd-2 {a harmonic twice as large reads 6 dB higher} -body {
    near [measure::thd [sine_record 512 13 {1.0 0.0 0.02}] 13] [expr {-40.0 + 20 * log10(2)}] 0.01
} -result 1

test thd-3 {second and third add in power} -body {
    near [measure::thd [sine_record 512 13 {0.5 0.005 0.005}] 13] [expr {10 * log10(2 * 0.01 ** 2)}] 0.01
} -result 1

test thd-4 {a clean tone gives a large negative figure} -body {
    expr {[measure::thd [sine_record 512 13 {1.0}] 13] < -150}
} -result 1

test thd-5 {no fundamental fails} -body {
    measure::thd [sine_record 512 13 {0.0 0.1}] 13
} -returnCodes error -match glob -result {*fundamental*zero*}

test resample-1 {uneven steps are interpolated} -body {
    set samples [measure::resample {0 1 3 4} {0 10 30 40} 0.5 1.0 3]
    expr {$samples eq {5.0 15.0 25.0}}
} -result 1

test resample-2 {a window beyond the record fails} -body {
    measure::resample {0 1 2} {0 1 2} 0 1.0 4
} -returnCodes error -match glob -result {*record covers*}

test coherent-1 {the bin is odd and nearest} -body {
    list [measure::coherent_bin 100e6 1e-9 256] [measure::coherent_bin 101.6e6 1e-9 256] \
        [measure::coherent_bin 99.0e6 1e-9 256]
} -result {25 27 25}

# WORST CASES

test smallest-1 {smallest of unequal values, first order} -body {
    measure::smallest {m1 0.12 m2 0.05 m3 0.30}
} -result {m2 0.05}

test smallest-2 {smallest of unequal values, other order} -body {
    measure::smallest {m3 0.30 m2 0.05 m1 0.12}
} -result {m2 0.05}

test smallest-3 {negative margins win} -body {
    measure::smallest {m1 -0.01 m2 0.05}
} -result {m1 -0.01}

test smallest-4 {an empty set fails} -body {
    measure::smallest {}
} -returnCodes error -match glob -result {*nothing*}

test largest-1 {largest of unequal values, first order} -body {
    measure::largest {c0 1.8 c8 2.9 c15 1.1}
} -result {c8 2.9}

test largest-2 {largest of unequal values, other order} -body {
    measure::largest {c15 1.1 c8 2.9 c0 1.8}
} -result {c8 2.9}

test largest-3 {a case without a number wins} -body {
    measure::largest {c0 1.8 c3 {} c8 2.9}
} -result {c3 {}}

test largest-4 {a garbled value fails} -body {
    measure::largest {c0 1.8 c8 abc}
} -returnCodes error -match glob -result {*not a number*}

test largest-5 {an empty set fails} -body {
    measure::largest {}
} -returnCodes error -match glob -result {*nothing*}

# TABLES

test table-1 {a wrdata file is read by column name} -body {
    set columns [measure::table [file join $cases wrdata_good.txt]]
    list [dict keys $columns] [lindex [dict get $columns bp] 1]
} -result {{frequency bp} 0.5}

test table-2 {a missing file fails} -body {
    measure::table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test table-3 {an empty file fails} -body {
    measure::table [file join $cases wrdata_empty.txt]
} -returnCodes error -match glob -result {*no data*}

test table-4 {a garbled number fails} -body {
    measure::table [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*where a number belongs*}

test table-5 {a short line fails} -body {
    measure::table [file join $cases wrdata_short.txt]
} -returnCodes error -match glob -result {*fields*}

test table-6 {a file with no header fails} -body {
    measure::table [file join $cases wrdata_headless.txt]
} -returnCodes error -match glob -result {*header*}

test table-7 {a missing column fails by name} -body {
    measure::column [measure::table [file join $cases wrdata_good.txt]] lp
} -returnCodes error -match glob -result {*no column 'lp'*}

test say-1 {nan is never printed as a figure} -body {
    measure::say f0_mhz nan
} -returnCodes error -match glob -result {*came out as*}

# PAIRS AND RING-DOWN

test pairs-1 {name and value lines are read} -body {
    measure::pairs [file join $cases pairs_good.txt]
} -result {xm3 0.12 xm7 0.05}

test pairs-2 {a line without a number fails} -body {
    measure::pairs [file join $cases pairs_garbled.txt]
} -returnCodes error -match glob -result {*not 'name number'*}

proc ring {f0 q stop points} {
    set times {}
    set values {}
    for {set i 0} {$i < $points} {incr i} {
        set t [expr {$stop * $i / ($points - 1.0)}]
        lappend times $t
        lappend values [expr {exp(-acos(-1) * $f0 * $t / $q) * sin(2 * acos(-1) * $f0 * $t)}]
    }
    list $times $values
}

test ring-1 {Q of a ring-down} -body {
    lassign [ring 100e6 3.0 100e-9 4001] times values
    near [measure::ring_q $times $values 100e6 10e-9 50e-9 10e-9] 3.0 0.1
} -result 1

test ring-2 {a growing ring fails} -body {
    lassign [ring 100e6 -3.0 100e-9 4001] times values
    measure::ring_q $times $values 100e6 10e-9 50e-9 10e-9
} -returnCodes error -match glob -result {*does not decay*}

# COMMAND LINES

set scripts [file join $here .. meas]
set scratch [makeDirectory scratch]

proc write_columns {path names rows} {
    set stream [open $path w]
    puts $stream " [join $names {  }]"
    foreach row $rows {
        puts $stream " [join [lmap value $row {format %.9e $value}] {  }]"
    }
    close $stream
}

test ac-cli-1 {f0 and Q per code from sweep files} -body {
    foreach {code f0} {0 20e6 8 110e6} {
        lassign [biquad_bandpass $f0 2.0 1e6 1e10 201] freqs mags
        write_columns [file join $scratch ac_code$code.txt] {frequency bp} [lmap f $freqs m $mags {list $f $m}]
    }
    set text [exec tclsh [file join $scripts ac.tcl] $scratch 0 8]
    regexp {f0_code0_mhz = (\S+)} $text -> low
    regexp {f0_code8_mhz = (\S+)} $text -> high
    regexp {q_code8 = (\S+)} $text -> q
    list [near $low 20.0 0.1] [near $high 110.0 0.4] [near $q 2.0 0.02]
} -result {1 1 1}

test ac-cli-2 {a damped kick lets Q through} -body {
    lassign [biquad_bandpass 175e6 2.5 1e6 1e10 201] freqs mags
    write_columns [file join $scratch ac_code15.txt] {frequency bp} [lmap f $freqs m $mags {list $f $m}]
    lassign [ring 175e6 2.5 60e-9 3001] times values
    write_columns [file join $scratch kick_code15.txt] {time bp} [lmap t $times v $values {list $t $v}]
    set stream [open [file join $scratch kick_code15.setup] w]
    puts $stream "early 5e-9\nlate 20e-9\nwidth 6e-9"
    close $stream
    set text [exec tclsh [file join $scripts ac.tcl] $scratch 15 --kick 15]
    list [regexp {q_code15 = 2\.[45]} $text] [regexp {q_ring_code15 = 2\.[3-7]} $text]
} -result {1 1}

test ac-cli-3 {an undamped kick withholds Q} -body {
    lassign [ring 175e6 -4.0 60e-9 3001] times values
    write_columns [file join $scratch kick_code15.txt] {time bp} [lmap t $times v $values {list $t $v}]
    set text [exec tclsh [file join $scripts ac.tcl] $scratch 15 --kick 15]
    list [regexp {q_code15 =} $text] [regexp {withheld} $text]
} -result {0 1}

test ac-cli-5 {a code with no peak loses its figures, the others stay} -body {
    lassign [biquad_bandpass 110e6 2.0 1e6 1e10 201] freqs mags
    write_columns [file join $scratch ac_code8.txt] {frequency bp} [lmap f $freqs m $mags {list $f $m}]
    write_columns [file join $scratch ac_code0.txt] {frequency bp} [lmap f $freqs {list $f [expr {1e6 / $f}]}]
    set text [exec tclsh [file join $scripts ac.tcl] $scratch 0 8]
    list [regexp {f0_code0_mhz =} $text] [regexp {code 0: .*withheld} $text] [regexp {q_code8 = 2\.0} $text]
} -result {0 1 1}

test ac-cli-4 {a missing sweep file fails the script} -body {
    exec tclsh [file join $scripts ac.tcl] $scratch 3
} -returnCodes error -match glob -result {*cannot read*}

test thd-cli-1 {THD from an unevenly stepped record} -body {
    set times {}
    set values {}
    set t 0.0
    set step 0.1e-9
    while {$t < 300e-9} {
        lappend times $t
        set phase [expr {2 * acos(-1) * 50e6 * $t}]
        lappend values [expr {0.9 + 0.05 * sin($phase) + 0.0005 * sin(3 * $phase)}]
        set t [expr {$t + $step * (1 + 0.5 * sin($t * 1e9))}]
    }
    write_columns [file join $scratch thd.txt] {time v(bp)} [lmap t $times v $values {list $t $v}]
    set stream [open [file join $scratch thd.setup] w]
    puts $stream "start 40e-9\nstep [expr {200e-9 / 256}]\ncount 256\nbin 10"
    close $stream
    set text [exec tclsh [file join $scripts thd.tcl] [file join $scratch thd.setup] [file join $scratch thd.txt] v(bp) thd_db]
    regexp {thd_db = (-\S+)} $text -> value
    near $value -40.0 0.2
} -result 1

test thd-cli-2 {a garbled record fails} -body {
    exec tclsh [file join $scripts thd.tcl] [file join $scratch thd.setup] [file join $cases wrdata_garbled.txt] bp thd_db
} -returnCodes error -match glob -result {*where a number belongs*}

test select-cli-1 {tone ratio from ADC output bits} -body {
    set times {}
    set rows {}
    set period 4e-9
    for {set n 0} {$n < 256} {incr n} {
        set value [expr {32 + 8.0 * sin(2 * acos(-1) * 59 * $n / 128.0) + 2.0 * sin(2 * acos(-1) * 15 * $n / 128.0 + 0.4)}]
        set code [expr {max(0, min(63, int(floor($value + 0.5))))}]
        set row [list [expr {$n * $period}]]
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend row [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]
        }
        lappend rows $row
        # Hold each code for the whole period, as the register does.
        lset row 0 [expr {($n + 1) * $period - 1e-12}]
        lappend rows $row
    }
    write_columns [file join $scratch codes.txt] {time d0 d1 d2 d3 d4 d5} $rows
    set stream [open [file join $scratch select.setup] w]
    puts $stream "start [expr {0.5 * $period}]\nperiod $period\ncount 128\nhigh_bin 59\nlow_bin 15\nthreshold 0.9"
    close $stream
    set text [exec tclsh [file join $scripts select.tcl] [file join $scratch select.setup] [file join $scratch codes.txt]]
    regexp {selectivity_db = (\S+)} $text -> value
    near $value [expr {20 * log10(4.0)}] 0.6
} -result 1

test margin-cli-1 {smallest margin, both orders} -body {
    set results {}
    foreach text {"xm3 0.12\nxm7 0.05\n" "xm7 0.05\nxm3 0.12\n"} {
        set stream [open [file join $scratch margins.txt] w]
        puts -nonewline $stream $text
        close $stream
        lappend results [exec tclsh [file join $scripts margin.tcl] [file join $scratch margins.txt] vds_margin]
    }
    set results
} -result {{smallest margin at xm7
vds_margin = 0.05} {smallest margin at xm7
vds_margin = 0.05}}

proc write_kick {code f0 q} {
    global scratch
    lassign [ring $f0 $q [expr {8.0 / $f0}] 3201] times values
    set rows {}
    foreach t $times v $values {
        lappend rows [list $t $v]
    }
    write_columns [file join $scratch kick_code$code.txt] {time bp} $rows
    set stream [open [file join $scratch kick_code$code.setup] w]
    puts $stream "f0 $f0\nearly [expr {1.0 / $f0}]\nlate [expr {3.0 / $f0}]\nwidth [expr {1.2 / $f0}]"
    close $stream
}

test ring-cli-1 {the largest ring-down Q over codes, both orders} -body {
    set results {}
    foreach qs {{1.5 2.5} {2.5 1.5}} {
        write_kick 0 20e6 [lindex $qs 0]
        write_kick 1 40e6 [lindex $qs 1]
        set text [exec tclsh [file join $scripts ring.tcl] $scratch 0 1]
        regexp {q_ring_worst = (\S+)} $text -> value
        lappend results [near $value 2.5 0.1]
    }
    set results
} -result {1 1}

test ring-cli-2 {a code that does not decay withholds the largest} -body {
    write_kick 0 20e6 2.0
    write_kick 1 40e6 -4.0
    set text [exec tclsh [file join $scripts ring.tcl] $scratch 0 1]
    list [regexp {q_ring_worst =} $text] [regexp {withheld: the ringing at code 1} $text]
} -result {0 1}

test ring-cli-3 {a missing record fails} -body {
    exec tclsh [file join $scripts ring.tcl] $scratch 0 5
} -returnCodes error -match glob -result {*cannot read*}

test notch-cli-1 {an empty record fails} -body {
    exec tclsh [file join $scripts notch.tcl] [file join $cases wrdata_empty.txt] notch depth_db
} -returnCodes error -match glob -result {*no data*}

# WAKE-UP

proc wake_record {f0 release delay tau {overshoot 0.0} {stop 800e-9}} {
    set times {}
    set values {}
    set step [expr {0.02 / $f0}]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        set x [expr {$t - $release - $delay}]
        if {$overshoot > 0} {
            set envelope [expr {$x <= 0 ? 0.0 : 1.0 + $overshoot * exp(-$x / $tau) * sin(acos(-1) * $x / $tau)}]
        } else {
            set envelope [expr {$x <= 0 ? 0.0 : 1.0 - exp(-$x / $tau)}]
        }
        lappend times $t
        lappend values [expr {0.05 * $envelope * sin(2 * acos(-1) * $f0 * $t)}]
    }
    list $times $values
}

test wake-1 {time to within 1 dB of settled} -body {
    lassign [wake_record 100e6 100e-9 50e-9 30e-9] times values
    set time [measure::wake $times $values 100e6 100e-9]
    # 50 ns of delay plus 2.216 tau, read one period late at most
    list [expr {$time > 115e-9}] [expr {$time < 130e-9}]
} -result {1 1}

test wake-2 {a time constant twice as long reads about 66 ns later} -body {
    lassign [wake_record 100e6 100e-9 50e-9 60e-9] times values
    set time [measure::wake $times $values 100e6 100e-9]
    list [expr {$time > 180e-9}] [expr {$time < 197e-9}]
} -result {1 1}

test wake-3 {an overshoot above 1 dB counts} -body {
    lassign [wake_record 100e6 100e-9 20e-9 20e-9 1.0] times values
    expr {[measure::wake $times $values 100e6 100e-9] > 55e-9}
} -result 1

test wake-4 {a record that has not settled fails} -body {
    lassign [wake_record 100e6 100e-9 50e-9 300e-9 0.0 400e-9] times values
    measure::wake $times $values 100e6 100e-9
} -returnCodes error -match glob -result {*still moving*}

test wake-5 {no signal fails} -body {
    lassign [wake_record 100e6 100e-9 50e-9 30e-9] times values
    measure::wake $times [lmap value $values {expr {0.0}}] 100e6 100e-9
} -returnCodes error -match glob -result {*no signal*}

test wake-cli-1 {the slower case is reported} -body {
    foreach {case tau} {ramp 30e-9 settled 60e-9} {
        lassign [wake_record 100e6 100e-9 50e-9 $tau] times values
        write_columns [file join $scratch wake_$case.txt] {time bp} [lmap t $times v $values {list $t $v}]
        set stream [open [file join $scratch wake_$case.setup] w]
        puts $stream "release 100e-9\nf0 100e6"
        close $stream
    }
    set first [exec tclsh [file join $scripts wake.tcl] $scratch ramp settled]
    set second [exec tclsh [file join $scripts wake.tcl] $scratch settled ramp]
    regexp {t_wake_code8_ns = (\S+)} $first -> one
    regexp {t_wake_code8_ns = (\S+)} $second -> two
    list [expr {$one == $two}] [expr {$one > 180 && $one < 197}]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
