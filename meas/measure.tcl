namespace eval measure {
    namespace export *
}

# TABLES

# Columns of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames, as a dict from column name to a list of numbers.
proc measure::table {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[llength $lines] < 2} {
        error "measure: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path has no header line of vector names"
        }
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "measure: $path line $number has [llength $words] fields, not [llength $names]"
        }
        foreach name $names word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "measure: $path line $number has '$word' where a number belongs"
            }
            dict lappend columns $name [expr {double($word)}]
        }
    }
    return $columns
}

proc measure::column {columns name} {
    if {![dict exists $columns $name]} {
        error "measure: no column '$name' (there are: [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# BAND-PASS RESPONSE

# Centre frequency, Q and peak of a band-pass magnitude response. The peak is
# refined by a parabola through three points in log frequency and dB, and the
# -3 dB edges by linear interpolation in log frequency. A response whose peak
# lies on an end of the sweep, or whose edges fall outside it, is an error.
proc measure::bandpass {freqs mags} {
    set count [llength $freqs]
    if {$count < 5 || $count != [llength $mags]} {
        error "measure: a band-pass response needs 5 or more frequency and magnitude pairs"
    }
    set logs {}
    set dbs {}
    set previous -1
    foreach f $freqs m $mags {
        if {$f <= $previous || $m <= 0} {
            error "measure: frequencies must rise and magnitudes be positive (at $f Hz: $m)"
        }
        set previous $f
        lappend logs [expr {log10($f)}]
        lappend dbs [expr {20.0 * log10($m)}]
    }

    set top 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $dbs $i] > [lindex $dbs $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == $count - 1} {
        error "measure: the peak lies on an end of the sweep, so f0 is outside it"
    }

    lassign [lrange $logs [expr {$top - 1}] [expr {$top + 1}]] x0 x1 x2
    lassign [lrange $dbs [expr {$top - 1}] [expr {$top + 1}]] y0 y1 y2
    set curvature [expr {($y2 - $y1) / ($x2 - $x1) - ($y1 - $y0) / ($x1 - $x0)}]
    if {$curvature < 0} {
        set a [expr {$curvature / ($x2 - $x0)}]
        set b [expr {($y1 - $y0) / ($x1 - $x0) - $a * ($x0 + $x1)}]
        set xpeak [expr {-$b / (2.0 * $a)}]
        set ypeak [expr {$y1 + $a * ($xpeak - $x1) ** 2 + ($b + 2 * $a * $x1) * ($xpeak - $x1)}]
    } else {
        set xpeak $x1
        set ypeak $y1
    }
    set level [expr {$ypeak - 20.0 * log10(sqrt(2.0))}]

    set low {}
    for {set i $top} {$i > 0} {incr i -1} {
        if {[lindex $dbs [expr {$i - 1}]] <= $level} {
            set low [crossing [lrange $logs [expr {$i - 1}] $i] [lrange $dbs [expr {$i - 1}] $i] $level]
            break
        }
    }
    set high {}
    for {set i $top} {$i < $count - 1} {incr i} {
        if {[lindex $dbs [expr {$i + 1}]] <= $level} {
            set high [crossing [lrange $logs $i [expr {$i + 1}]] [lrange $dbs $i [expr {$i + 1}]] $level]
            break
        }
    }
    if {$low eq "" || $high eq ""} {
        error "measure: a -3 dB edge lies outside the sweep"
    }
    set f0 [expr {10 ** $xpeak}]
    set flow [expr {10 ** $low}]
    set fhigh [expr {10 ** $high}]
    # Geometric centre of the edges, as the peak of a coarse sweep is less exact.
    set centre [expr {sqrt($flow * $fhigh)}]
    return [dict create f0 $centre peak_hz $f0 q [expr {$centre / ($fhigh - $flow)}] \
        peak [expr {10 ** ($ypeak / 20.0)}] low $flow high $fhigh]
}

proc measure::crossing {xs ys level} {
    lassign $xs x0 x1
    lassign $ys y0 y1
    if {$y1 == $y0} {
        return $x0
    }
    return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
}

# Depth of a notch: the deepest point against the larger of the two ends.
proc measure::notch_depth {freqs mags} {
    if {[llength $freqs] < 3 || [llength $freqs] != [llength $mags]} {
        error "measure: a notch response needs 3 or more frequency and magnitude pairs"
    }
    if {[tcl::mathfunc::min {*}$mags] <= 0} {
        error "measure: a notch magnitude is not positive"
    }

    # deepest point that is lower than both neighbours, so a roll-off at
    # either end of the sweep is not taken for the notch
    set least {}
    for {set i 1} {$i < [llength $mags] - 1} {incr i} {
        set here [lindex $mags $i]
        if {$here < [lindex $mags [expr {$i - 1}]] && $here <= [lindex $mags [expr {$i + 1}]]} {
            if {$least eq "" || $here < $least} {
                set least $here
            }
        }
    }
    if {$least eq ""} {
        error "measure: no notch inside the sweep, no point lies below both neighbours short of an end of the sweep"
    }
    set ends [tcl::mathfunc::max [lindex $mags 0] [lindex $mags end]]
    return [expr {20.0 * log10($ends / $least)}]
}

# SPECTRA

# Samples of a transient record at a fixed step, by linear interpolation,
# starting at t0. ngspice's time steps vary, so a DFT needs this first.
proc measure::resample {times values t0 step count} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: a transient record needs two or more time and value pairs"
    }
    set last [expr {$t0 + ($count - 1) * $step}]
    if {$t0 < [lindex $times 0] || $last > [lindex $times end] * (1 + 1e-9)} {
        error "measure: the record covers [lindex $times 0] to [lindex $times end] s, not $t0 to $last s"
    }
    set samples {}
    set i 0
    set end [expr {[llength $times] - 1}]
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$t0 + $n * $step}]
        while {$i < $end - 1 && [lindex $times [expr {$i + 1}]] < $t} {
            incr i
        }
        set ta [lindex $times $i]
        set tb [lindex $times [expr {$i + 1}]]
        set va [lindex $values $i]
        set vb [lindex $values [expr {$i + 1}]]
        lappend samples [expr {$tb == $ta ? $vb : $va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
    }
    return $samples
}

# Peak amplitude of bin k of a record of whole periods (no window).
proc measure::tone {samples k} {
    set count [llength $samples]
    if {$count < 4} {
        error "measure: a spectrum needs four or more samples"
    }
    set k [fold $k $count]
    set re 0.0
    set im 0.0
    set n 0
    set step [expr {2.0 * acos(-1) * $k / $count}]
    foreach value $samples {
        set re [expr {$re + $value * cos($step * $n)}]
        set im [expr {$im - $value * sin($step * $n)}]
        incr n
    }
    set scale [expr {($k == 0 || 2 * $k == $count) ? 1.0 : 2.0}]
    return [expr {$scale * hypot($re, $im) / $count}]
}

# The bin where tone k lands once sampled: folded into 0 .. count/2.
proc measure::fold {k count} {
    set k [expr {$k % $count}]
    if {$k > $count / 2} {
        set k [expr {$count - $k}]
    }
    return $k
}

# Harmonic distortion in dB against the fundamental on bin k, over the
# harmonics 2 .. last. Harmonics that fold onto the fundamental or DC are
# left out, as they can't be told apart from it.
proc measure::thd {samples k {last 7}} {
    set count [llength $samples]
    set fundamental [tone $samples $k]
    set largest [tcl::mathfunc::max {*}[lmap value $samples {expr {abs($value)}}]]
    if {$fundamental <= 1e-6 * $largest || $fundamental == 0} {
        error "measure: the fundamental on bin $k is zero"
    }
    set power 0.0
    set home [fold $k $count]
    for {set h 2} {$h <= $last} {incr h} {
        set bin [fold [expr {$h * $k}] $count]
        if {$bin == $home || $bin == 0} {
            continue
        }
        set power [expr {$power + [tone $samples [expr {$h * $k}]] ** 2}]
    }
    if {$power <= 0} {
        return -400.0
    }
    return [expr {10.0 * log10($power / $fundamental ** 2)}]
}

# Nearest bin to frequency f in a record of count samples at step seconds,
# odd so that it shares no factor with a power-of-two count.
proc measure::coherent_bin {f step count} {
    if {$f <= 0 || $step <= 0 || $count < 4} {
        error "measure: a coherent bin needs a positive frequency, step and count"
    }
    set k [expr {int(round($f * $step * $count))}]
    if {$k % 2 == 0} {
        set k [expr {$f * $step * $count >= $k ? $k + 1 : $k - 1}]
    }
    return [expr {max($k, 1)}]
}

# WORST CASES

# Name and value of the smallest entry of a dict of numbers.
proc measure::smallest {values} {
    if {[dict size $values] == 0} {
        error "measure: nothing to choose the smallest from"
    }
    set best {}
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            error "measure: $name is '$value', not a number"
        }
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# Key and value of the largest entry of a dict of numbers. An empty value stands for a
# case that gave no number, and wins, so that the worst case is never hidden.
proc measure::largest {values} {
    if {[dict size $values] == 0} {
        error "measure: nothing to choose the largest from"
    }
    set best {}
    dict for {name value} $values {
        if {$value eq ""} {
            return [list $name {}]
        }
        if {![string is double -strict $value]} {
            error "measure: $name is '$value', not a number"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# OUTPUT

proc measure::say {name value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "measure: $name came out as '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}

# Lines of 'name value' written by a deck's echo, as a dict.
proc measure::pairs {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]
                || [string match -nocase *n* [lindex $words 1]]} {
            error "measure: $path line $number is not 'name number': $line"
        }
        dict set values [lindex $words 0] [expr {double([lindex $words 1])}]
    }
    if {[dict size $values] == 0} {
        error "measure: $path holds no data"
    }
    return $values
}

proc measure::need {values name} {
    if {![dict exists $values $name]} {
        error "measure: no value '$name' (there are: [dict keys $values])"
    }
    return [dict get $values $name]
}

# RING-DOWN

# Peak-to-peak amplitude of a record in the window t0 .. t1.
proc measure::swing {times values t0 t1} {
    set least {}
    set most {}
    foreach t $times value $values {
        if {$t < $t0 || $t > $t1} {
            continue
        }
        if {$least eq "" || $value < $least} {
            set least $value
        }
        if {$most eq "" || $value > $most} {
            set most $value
        }
    }
    if {$least eq ""} {
        error "measure: no samples between $t0 and $t1 s"
    }
    return [expr {$most - $least}]
}

# Q of a ringing second-order response from the swing in two windows of the
# same width: the envelope falls as exp(-pi f0 t/Q). A swing that does not
# fall means the loop is not damped, which is an error.
proc measure::ring_q {times values f0 t0 t1 width} {
    set early [swing $times $values $t0 [expr {$t0 + $width}]]
    set late [swing $times $values $t1 [expr {$t1 + $width}]]
    if {$early <= 0 || $late >= $early} {
        error "measure: the ringing does not decay (swing $early, then $late)"
    }
    return [expr {acos(-1) * $f0 * ($t1 - $t0) / log($early / $late)}]
}

# WAKE-UP

# Time from release until the swing over each following period stays within
# 1 dB of the settled swing, which is taken from the last three periods. The
# record must end settled: its last three periods agree within 0.5 dB.
proc measure::wake {times values f0 release} {
    set period [expr {1.0 / $f0}]
    set step [expr {$period / 32}]
    set stop [lindex $times end]
    set count [expr {int(($stop - $release) / $step)}]
    if {$count < 32 * 6} {
        error "measure: the record holds less than six periods after the release"
    }
    set samples [resample $times $values $release $step $count]

    set swings {}
    for {set first 0} {$first + 32 <= $count} {incr first 4} {
        set window [lrange $samples $first [expr {$first + 31}]]
        lappend swings [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]
    }
    set tail [lrange $swings end-23 end]
    set settled [expr {[tcl::mathfunc::max {*}$tail]}]
    set least [tcl::mathfunc::min {*}$tail]
    if {$settled <= 0} {
        error "measure: no signal after the release"
    }
    if {20 * log10($settled / $least) > 0.5} {
        error "measure: the swing is still moving at the end of the record"
    }
    set settled [expr {($settled + $least) / 2}]

    set low [expr {$settled * 10 ** (-1 / 20.0)}]
    set high [expr {$settled * 10 ** (1 / 20.0)}]
    set last -1
    set index 0
    foreach swing $swings {
        if {$swing < $low || $swing > $high} {
            set last $index
        }
        incr index
    }
    # The first window that stays inside ends one period after it starts.
    return [expr {($last + 1) * 4 * $step + $period}]
}
