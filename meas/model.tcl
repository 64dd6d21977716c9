namespace eval model {
    namespace export *
}

# RECORDS

# A record that the model's testbench wrote: a header line "time bp", then one line a
# step or a sample, at a fixed spacing. Returns the spacing and the values.
proc model::record {path} {
    if {![file readable $path]} {
        error "model: cannot read $path"
    }
    set stream [open $path]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    if {[string trim [lindex $lines 0]] ne "time bp"} {
        error "model: $path does not start with the header 'time bp'"
    }
    if {[llength $lines] < 3} {
        error "model: $path holds fewer than two samples"
    }
    set times {}
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]
                || [string match -nocase *n* [lindex $line 1]]} {
            error "model: $path line $number is not 'time value': $line"
        }
        lappend times [lindex $line 0]
        lappend values [lindex $line 1]
    }
    set spacing [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    if {$spacing <= 0 || abs([lindex $times 1] - [lindex $times 0] - $spacing) > 1e-3 * $spacing} {
        error "model: $path is not evenly spaced in time"
    }
    dict create start [lindex $times 0] spacing $spacing values $values
}

# RESPONSE OF THE MODEL

# Magnitude of the transform of a record at frequency f, by Goertzel's recursion.
proc model::dtft {values spacing f} {
    set k [expr {2.0 * cos(2.0 * acos(-1) * $f * $spacing)}]
    set s1 0.0
    set s2 0.0
    foreach x $values {
        set s0 [expr {$x + $k * $s1 - $s2}]
        set s2 $s1
        set s1 $s0
    }
    expr {sqrt(max(0.0, $s1 * $s1 + $s2 * $s2 - $k * $s1 * $s2))}
}

# f0, Q and peak gain of a band-pass impulse response (an input of amplitude volts for one
# step). The largest of 64 points from low to high Hz brackets the peak, which a
# golden-section search then refines. The -3 dB edges are found by bisection.
proc model::bandpass {record amplitude {low 5e6} {high 1e9}} {
    set values [dict get $record values]
    set spacing [dict get $record spacing]
    if {$amplitude == 0} {
        error "model: an impulse of zero amplitude"
    }
    if {$high >= 0.5 / $spacing} {
        error "model: the search reaches the record's Nyquist frequency"
    }
    set count 64
    set freqs {}
    set gains {}
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {$low * ($high / $low) ** (double($i) / ($count - 1))}]
        lappend freqs $f
        lappend gains [dtft $values $spacing $f]
    }
    set top 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $gains $i] > [lindex $gains $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == $count - 1} {
        error "model: the band-pass peak lies on an end of $low to $high Hz"
    }
    set a [lindex $freqs [expr {$top - 1}]]
    set b [lindex $freqs [expr {$top + 1}]]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    while {$b / $a > 1 + 1e-7} {
        set left [expr {$b - $golden * ($b - $a)}]
        set right [expr {$a + $golden * ($b - $a)}]
        if {[dtft $values $spacing $left] > [dtft $values $spacing $right]} {
            set b $right
        } else {
            set a $left
        }
    }
    set f0 [expr {sqrt($a * $b)}]
    set peak [dtft $values $spacing $f0]
    set level [expr {$peak / sqrt(2.0)}]

    set edges {}
    foreach direction {-1 1} {
        set inner $f0
        set outer $f0
        while {[dtft $values $spacing $outer] >= $level} {
            set inner $outer
            set outer [expr {$outer * 1.05 ** $direction}]
            if {$outer < $low / 4 || $outer > $high} {
                error "model: a -3 dB edge lies beyond the search band"
            }
        }
        while {abs($outer / $inner - 1) > 1e-7} {
            set middle [expr {sqrt($inner * $outer)}]
            if {[dtft $values $spacing $middle] < $level} {
                set outer $middle
            } else {
                set inner $middle
            }
        }
        lappend edges [expr {sqrt($inner * $outer)}]
    }
    lassign $edges flow fhigh
    dict create f0 $f0 q [expr {$f0 / ($fhigh - $flow)}] gain [expr {$peak / abs($amplitude)}] \
        low $flow high $fhigh
}

# Input-referred noise density in V/rtHz of a model whose white input noise is drawn once a
# step: the variance of the noise record over the energy of the impulse response per volt,
# times the two-sided band of the step, 1/(2 step). The impulse record must hold every
# step; the noise record may hold every n-th.
proc model::noise_density {noise impulse amplitude} {
    set spacing [dict get $impulse spacing]
    set ratio [expr {[dict get $noise spacing] / $spacing}]
    if {$ratio < 1 - 1e-6 || abs($ratio - round($ratio)) > 1e-6 * $ratio} {
        error "model: the noise record's spacing is not a whole number of impulse steps"
    }
    set values [dict get $noise values]
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set variance 0.0
    foreach x $values {
        set variance [expr {$variance + ($x - $mean) ** 2}]
    }
    set variance [expr {$variance / $count}]
    set energy 0.0
    foreach y [dict get $impulse values] {
        set energy [expr {$energy + ($y / $amplitude) ** 2}]
    }
    if {$energy <= 0} {
        error "model: the impulse response is zero"
    }
    expr {sqrt(2.0 * $spacing * $variance / $energy)}
}

# QUANTISER AND SPECTRUM

# Codes of a flash quantiser whose thresholds lie at (k - (levels - 1)/2) lsb for k = 0 to
# levels - 1 about mid, so 63 thresholds give codes 0 to 63 with one threshold at mid.
proc model::quantise {values {lsb 6.25e-3} {levels 63}} {
    set centre [expr {($levels - 1) / 2}]
    lmap value $values {
        if {![string is double -strict $value]} {
            error "model: '$value' is not a number"
        }
        set code [expr {int(floor($value / $lsb)) + $centre + 1}]
        expr {min(max($code, 0), $levels)}
    }
}

# Radix-2 transform of a real record whose length is a power of two, as real and
# imaginary lists.
proc model::fft {values} {
    set count [llength $values]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {$count < 4 || (1 << $bits) != $count} {
        error "model: a transform needs a power of two of four or more samples, not $count"
    }
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($i >> $b) & 1)}]
        }
        lset re $reversed [expr {double([lindex $values $i])}]
    }
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * acos(-1) / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $re $other]
                set xi [lindex $im $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $start]
                set ui [lindex $im $start]
                lset re $start [expr {$ur + $tr}]
                lset im $start [expr {$ui + $ti}]
                lset re $other [expr {$ur - $tr}]
                lset im $other [expr {$ui - $ti}]
            }
        }
    }
    list $re $im
}

# SNDR, SFDR and ENOB of a coherent record with its tone on bin, and the strongest spurs
# as bin and dBc. DC is left out; the Nyquist bin counts half.
proc model::spectrum {values bin {spurs 5}} {
    set count [llength $values]
    if {$bin <= 0 || $bin >= $count / 2} {
        error "model: the tone's bin $bin lies outside 1 to [expr {$count / 2 - 1}]"
    }
    lassign [fft $values] re im
    set powers {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set power [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
        lappend powers [expr {$k == $count / 2 ? $power / 2 : $power}]
    }
    set signal [lindex $powers $bin]
    if {$signal <= 0} {
        error "model: no tone on bin $bin"
    }
    set rest 0.0
    set others {}
    for {set k 1} {$k <= $count / 2} {incr k} {
        if {$k == $bin} continue
        set rest [expr {$rest + [lindex $powers $k]}]
        lappend others [list $k [lindex $powers $k]]
    }
    if {$rest <= 0} {
        error "model: the record holds nothing but the tone"
    }
    set strongest [lrange [lsort -real -decreasing -index 1 $others] 0 [expr {$spurs - 1}]]
    set sndr [expr {10 * log10($signal / $rest)}]
    dict create sndr_db $sndr enob [expr {($sndr - 1.76) / 6.02}] \
        sfdr_db [expr {10 * log10($signal / [lindex $strongest 0 1])}] \
        spurs [lmap spur $strongest {
            list [lindex $spur 0] [expr {10 * log10([lindex $spur 1] / $signal)}]
        }]
}

# PEAK OF A SAMPLED MAGNITUDE

# Frequency of the largest magnitude, refined by a parabola through it and its two
# neighbours. A peak on an end of the sweep is an error.
proc model::peak {freqs mags} {
    set count [llength $freqs]
    if {$count < 3 || $count != [llength $mags]} {
        error "model: a peak needs three or more frequency and magnitude pairs"
    }
    set top 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $freqs $i] <= [lindex $freqs [expr {$i - 1}]]} {
            error "model: frequencies must rise"
        }
        if {[lindex $mags $i] > [lindex $mags $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == $count - 1} {
        error "model: the peak lies on an end of [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    lassign [lrange $freqs [expr {$top - 1}] [expr {$top + 1}]] x0 x1 x2
    lassign [lrange $mags [expr {$top - 1}] [expr {$top + 1}]] y0 y1 y2
    set slope01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set slope12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($slope12 - $slope01) / ($x2 - $x0)}]
    if {$curvature >= 0} {
        return $x1
    }
    expr {($x0 + $x1) / 2 - $slope01 / (2 * $curvature)}
}

# SIMULATION

# Builds the model's testbench for one table with Icarus or Verilator in a folder of its
# own, and returns the command that runs it. Must run from the project root.
proc model::build {simulator table folder} {
    set sources [list [file join [pwd] model metquad.sv] [file join [pwd] model metquad_bench.sv]]
    set define "\"[file normalize $table]\""
    file mkdir $folder
    set log [file join $folder $simulator.log]
    switch -- $simulator {
        icarus {
            set image [file join $folder bench.vvp]
            set build [list iverilog -g2012 -DMODEL_TABLE=$define -o $image {*}$sources]
            set command [list vvp -n $image]
        }
        verilator {
            set build [list verilator --binary --timing -j 1 +define+MODEL_TABLE=$define \
                --top-module metquad_bench --Mdir [file join $folder verilator] -o bench {*}$sources]
            set command [list [file join $folder verilator bench]]
        }
        default {
            error "model: no simulator '$simulator'"
        }
    }
    if {[catch {exec {*}$build >& $log}]} {
        error "model: the $simulator build failed; see $log"
    }
    return $command
}

# Runs the testbench with plusargs (name value ...) and reads the record it writes.
proc model::simulate {command record arguments} {
    set plusargs [list +out=$record]
    dict for {name value} $arguments {
        lappend plusargs +$name=$value
    }
    if {[catch {exec {*}$command {*}$plusargs >& $record.log}]} {
        error "model: the run for $record failed; see $record.log"
    }
    record $record
}
