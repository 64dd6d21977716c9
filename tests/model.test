package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root meas measure.tcl]
source [file join $root meas model.tcl]
source [file join $root meas model_fit.tcl]
source [file join $root benches command.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Impulse record of a band-pass biquad with gain k at f0, for an input of amplitude volts
# held one step: the sampled impulse response times the step, the first sample halved.
proc biquad_impulse {f0 q k amplitude step count} {
    set w0 [expr {2 * acos(-1) * $f0}]
    set sigma [expr {$w0 / (2 * $q)}]
    set wd [expr {$w0 * sqrt(1 - 1 / (4.0 * $q * $q))}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$n * $step}]
        set h [expr {$k * $w0 / $q * exp(-$sigma * $t) * (cos($wd * $t) - $sigma / $wd * sin($wd * $t))}]
        lappend values [expr {($n == 0 ? 0.5 : 1.0) * $amplitude * $step * $h}]
    }
    dict create start 0.0 spacing $step values $values
}

proc gaussian {count sigma seed} {
    expr {srand($seed)}
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$sigma * sqrt(-2 * log(1 - rand())) * cos(2 * acos(-1) * rand())}]
    }
    return $values
}

proc sine {count bin amplitude {phase 0.4}} {
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$amplitude * sin(2 * acos(-1) * $bin * $n / $count + $phase)}]
    }
    return $values
}

# RECORDS

test record-1 {a record gives its spacing and values} -body {
    set record [model::record [file join $cases model_record_good.txt]]
    list [near [dict get $record spacing] 1e-10 1e-16] [llength [dict get $record values]] \
        [lindex [dict get $record values] 2]
} -result {1 4 -2.5e-5}

test record-2 {a value that is not a number is refused} -body {
    model::record [file join $cases model_record_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not 'time value'*}

test record-3 {a record without its header is refused} -body {
    model::record [file join $cases model_record_headless.txt]
} -returnCodes error -match glob -result {*does not start with the header*}

test record-4 {an uneven record is refused} -body {
    model::record [file join $cases model_record_uneven.txt]
} -returnCodes error -match glob -result {*not evenly spaced*}

test record-5 {a missing record is refused} -body {
    model::record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*cannot read*}

# BAND-PASS OF AN IMPULSE RESPONSE

test bandpass-1 {f0, Q and gain of a known biquad} -body {
    set result [model::bandpass [biquad_impulse 100e6 2.0 3e-3 1.0 1e-10 4000] 1.0]
    list [near [dict get $result f0] 100e6 0.1e6] [near [dict get $result q] 2.0 0.02] \
        [near [dict get $result gain] 3e-3 0.03e-3]
} -result {1 1 1}

test bandpass-2 {half the f0 and four times the Q are seen} -body {
    set result [model::bandpass [biquad_impulse 50e6 8.0 3e-3 1.0 1e-10 20000] 1.0]
    list [near [dict get $result f0] 50e6 0.05e6] [near [dict get $result q] 8.0 0.08]
} -result {1 1}

test bandpass-3 {the gain is per volt of the impulse} -body {
    set result [model::bandpass [biquad_impulse 100e6 2.0 3e-3 0.5 1e-10 4000] 0.5]
    near [dict get $result gain] 3e-3 0.03e-3
} -result 1

test bandpass-4 {a peak outside the search band is an error} -body {
    model::bandpass [biquad_impulse 2e9 2.0 3e-3 1.0 1e-10 4000] 1.0
} -returnCodes error -match glob -result {*peak lies on an end*}

# NOISE DENSITY

test noise-1 {white noise through a unit system gives sqrt(2 step) sigma} -body {
    set impulse [dict create start 0.0 spacing 1e-10 values [concat 2.0 [lrepeat 9 0.0]]]
    set noise [dict create start 0.0 spacing 1e-10 values [gaussian 20000 1e-3 7]]
    near [model::noise_density $noise $impulse 2.0] [expr {sqrt(2e-10) * 1e-3}] [expr {0.03 * sqrt(2e-10) * 1e-3}]
} -result 1

test noise-2 {twice the noise reads twice the density, also from a decimated record} -body {
    set impulse [dict create start 0.0 spacing 1e-10 values [concat 1.0 [lrepeat 9 0.0]]]
    set noise [dict create start 0.0 spacing 3e-10 values [gaussian 20000 2e-3 11]]
    near [model::noise_density $noise $impulse 1.0] [expr {sqrt(2e-10) * 2e-3}] [expr {0.03 * sqrt(2e-10) * 2e-3}]
} -result 1

test noise-3 {a noise record finer than the model's step is refused} -body {
    set impulse [dict create start 0.0 spacing 1e-10 values {1.0 0.0 0.0}]
    set noise [dict create start 0.0 spacing 1.5e-10 values {1.0 -1.0 0.5}]
    model::noise_density $noise $impulse 1.0
} -returnCodes error -match glob -result {*whole number of impulse steps*}

# QUANTISER

test quantise-1 {codes about mid, on both sides and at both ends} -body {
    model::quantise {0.001 -0.001 0.0069 -0.0069 0.19 1.0 -1.0}
} -result {32 31 33 30 62 63 0}

test quantise-2 {a value that is not a number is refused} -body {
    model::quantise {0.001 x}
} -returnCodes error -match glob -result {*'x' is not a number*}

# SPECTRUM

test fft-1 {a sine lands on its bin with half the record's length} -body {
    lassign [model::fft [sine 64 5 1.0]] re im
    list [near [expr {hypot([lindex $re 5], [lindex $im 5])}] 32 1e-9] \
        [near [expr {hypot([lindex $re 6], [lindex $im 6])}] 0 1e-9]
} -result {1 1}

test fft-2 {a length that is not a power of two is refused} -body {
    model::fft [lrepeat 48 0.0]
} -returnCodes error -match glob -result {*power of two*}

test spectrum-1 {a tone with a third harmonic 40 dB down} -body {
    set values [lmap a [sine 4096 1023 1.0] b [sine 4096 3069 0.01 1.1] {expr {$a + $b}}]
    set result [model::spectrum $values 1023]
    list [near [dict get $result sfdr_db] 40 0.01] [near [dict get $result sndr_db] 40 0.01] \
        [lindex [dict get $result spurs] 0 0]
} -result {1 1 1027}

test spectrum-2 {an ideal 6-bit quantiser near full scale gives about 6 bits} -body {
    set codes [model::quantise [sine 4096 1023 0.195]]
    set result [model::spectrum $codes 1023]
    list [expr {[dict get $result enob] > 5.6 && [dict get $result enob] < 6.2}] \
        [expr {[dict get $result sfdr_db] > [dict get $result sndr_db]}]
} -result {1 1}

test spectrum-3 {a tone off the record's bins is refused} -body {
    model::spectrum [sine 64 5 1.0] 40
} -returnCodes error -match glob -result {*outside 1 to 31*}

# PEAK

test peak-1 {a parabola's top between grid points} -body {
    set freqs {1.0 2.0 3.0 4.0 5.0}
    set mags [lmap f $freqs {expr {10 - ($f - 3.3) ** 2}}]
    near [model::peak $freqs $mags] 3.3 1e-9
} -result 1

test peak-2 {a peak on an end is an error} -body {
    model::peak {1.0 2.0 3.0} {3.0 2.0 1.0}
} -returnCodes error -match glob -result {*on an end*}

# EXTRACTED NETLIST

test netlist-1 {a subcircuit's lines with a continuation joined} -body {
    set lines [subckt_lines [slurp [file join $cases model_netlist.spice]] core]
    list [llength $lines] [string match {*ps=2.58  w=1 l=0.15} [lindex $lines 4]]
} -result {10 1}

test netlist-2 {a missing subcircuit is an error} -body {
    subckt_lines [slurp [file join $cases model_netlist.spice]] fcore
} -returnCodes error -match glob -result {*no complete subcircuit fcore*}

test netlist-3 {a node and its lead chain, and their capacitance to other nets} -body {
    set lines [subckt_lines [slurp [file join $cases model_netlist.spice]] core]
    set group [resistor_group $lines n2]
    # MIM 200 fF + 7.6 fF of perimeter, and 1 fF and 2 fF of wiring; n2 to mid is inside
    list [lsort $group] [near [node_capacitance $lines $group] 210.6e-15 1e-18] \
        [near [node_capacitance $lines n2] 6e-15 1e-18]
} -result {{mid n2 top} 1 1}

# LOOP FIT
# Ideal blocks, with the signs that the pinned core gives: conveyor 1 with a tiny Rx, each
# z gain 1, the capacitors alone on C2 and C3, vret held hard and gm_in at -2 mS. Then
# f0 = 1 / (2 pi sqrt(Rx2 Rx3 C2 C3)), Q = sqrt(Rx2 C2 / (Rx3 C3)) and every gain is 2 mS.
proc flat {freqs value} {
    fit::response $freqs [lrepeat [llength $freqs] $value]
}

proc ideal_blocks {c2 c3 {damping 1.0} {bp 1.0}} {
    set freqs {}
    for {set i 0} {$i <= 165} {incr i} {
        lappend freqs [expr {1e6 * 10 ** ($i / 50.0)}]
    }
    dict create \
        yx1 [flat $freqs {1.0 0.0}] yx2 [flat $freqs {1e-3 0.0}] yx3 [flat $freqs {1e-3 0.0}] \
        t1c2 [flat $freqs {1.0 0.0}] t1hp [flat $freqs {1.0 0.0}] t2c3 [flat $freqs {1.0 0.0}] \
        t2x1 [flat $freqs [list $damping 0.0]] t2bp [flat $freqs [list $bp 0.0]] \
        t3x1 [flat $freqs {1.0 0.0}] t3lp [flat $freqs {1.0 0.0}] \
        yx [flat $freqs {1e-9 0.0}] yret [flat $freqs {1e6 0.0}] gin [flat $freqs {-2e-3 0.0}] \
        y2 [fit::response $freqs [lmap f $freqs {list 0.0 [expr {2 * acos(-1) * $f * $c2}]}]] \
        y3 [fit::response $freqs [lmap f $freqs {list 0.0 [expr {2 * acos(-1) * $f * $c3}]}]]
}

test complex-1 {products, quotients and a solved system} -body {
    set product [fit::mul {1.0 2.0} {3.0 -1.0}]
    set quotient [fit::div $product {3.0 -1.0}]
    set solution [fit::solve {{{2.0 0.0} {1.0 0.0}} {{1.0 0.0} {3.0 0.0}}} {{3.0 0.0} {5.0 1.0}}]
    list $product [near [lindex $quotient 0] 1 1e-12] [near [lindex $quotient 1] 2 1e-12] \
        [near [lindex $solution 0 0] 0.8 1e-12] [near [lindex $solution 1 1] 0.4 1e-12]
} -result {{5.0 5.0} 1 1 1 1}

test complex-2 {a singular system is refused} -body {
    fit::solve {{{1.0 0.0} {2.0 0.0}} {{2.0 0.0} {4.0 0.0}}} {{1.0 0.0} {1.0 0.0}}
} -returnCodes error -match glob -result {*singular*}

test response-1 {values between grid points, linear in log frequency} -body {
    set response [fit::response {1e6 1e8} {{0.0 0.0} {2.0 -4.0}}]
    fit::at $response 1e7
} -result {1.0 -2.0}

test response-2 {frequencies that do not rise are refused} -body {
    fit::response {1e6 1e6} {{0.0 0.0} {1.0 0.0}}
} -returnCodes error -match glob -result {*must be positive and rise*}

test response-3 {a frequency outside the measured band is refused} -body {
    fit::at [fit::response {1e6 1e8} {{0.0 0.0} {1.0 0.0}}] 2e8
} -returnCodes error -match glob -result {*outside the measured*}

test closure-1 {ideal blocks give the textbook f0, Q and gains} -body {
    set result [fit::biquad [ideal_blocks 4e-12 1e-12]]
    set f0 [expr {1 / (2 * acos(-1) * 1e3 * 2e-12)}]
    list [near [dict get $result f0] $f0 [expr {1e-3 * $f0}]] [near [dict get $result q] 2.0 0.01] \
        [near [dict get $result gain_bp] 2e-3 0.01e-3] [near [dict get $result gain_lp] 2e-3 0.01e-3] \
        [near [dict get $result gain_hp] 2e-3 0.01e-3] [dict get $result stable]
} -result {1 1 1 1 1 1}

test closure-2 {a quarter of C3 doubles f0 and Q} -body {
    set result [fit::biquad [ideal_blocks 4e-12 0.25e-12]]
    set f0 [expr {1 / (2 * acos(-1) * 1e3 * 1e-12)}]
    list [near [dict get $result f0] $f0 [expr {1e-3 * $f0}]] [near [dict get $result q] 4.0 0.02]
} -result {1 1}

test closure-3 {an inverted band-pass copy turns the band-pass gain only} -body {
    set result [fit::biquad [ideal_blocks 4e-12 1e-12 1.0 -1.0]]
    list [near [dict get $result gain_bp] -2e-3 0.01e-3] [near [dict get $result gain_lp] 2e-3 0.01e-3]
} -result {1 1}

test closure-4 {negative damping keeps f0 and |Q|, is flagged, and keeps the gains' signs} -body {
    set result [fit::biquad [ideal_blocks 4e-12 1e-12 -1.0]]
    set f0 [expr {1 / (2 * acos(-1) * 1e3 * 2e-12)}]
    list [near [dict get $result f0] $f0 [expr {1e-3 * $f0}]] [near [dict get $result q] 2.0 0.01] \
        [dict get $result stable] [near [dict get $result gain_bp] 2e-3 0.01e-3]
} -result {1 1 0 1}

test closure-5 {a missing block is an error} -body {
    fit::biquad [dict remove [ideal_blocks 4e-12 1e-12] y3]
} -returnCodes error -match glob -result {*block response y3 is missing*}

# TABLE IN THE MODEL
# The model reads its table at time zero and stops on a missing or garbled one.

proc run_model {table} {
    set folder [makeDirectory model_runs]
    set image [file join $folder bench.vvp]
    exec iverilog -g2012 -DMODEL_TABLE="$table" -o $image \
        [file join $::root model metquad.sv] [file join $::root model metquad_bench.sv]
    set record [file join $folder impulse.txt]
    exec vvp -n $image +mode=impulse +code=8 +amplitude=1 +count=20000 +out=$record
    return $record
}

test table-1 {the model rings at the table's f0 and Q for the code} -body {
    set result [model::bandpass [model::record [run_model [file join $cases model_table_good.csv]]] 1.0]
    list [near [dict get $result f0] 110e6 0.05e6] [near [dict get $result q] 2.0 0.01] \
        [near [dict get $result gain] 2.5e-3 0.01e-3]
} -result {1 1 1}

test table-2 {a garbled row stops the model} -body {
    run_model [file join $cases model_table_garbled.csv]
} -returnCodes error -match glob -result {*garbled row*}

test table-3 {a table short of a code stops the model} -body {
    run_model [file join $cases model_table_short.csv]
} -returnCodes error -match glob -result {*15 of the 16 codes*}

test table-4 {a missing table stops the model} -body {
    run_model [file join $cases no_such_table.csv]
} -returnCodes error -match glob -result {*cannot open table*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
