# usage: tclsh scripts/sweep.tcl FIRST..LAST CORNER [VIEW]
# Runs the sweep bench once a code and writes results/sweep_CORNER.csv. With VIEW model it
# simulates the real-number model from results/model_CORNER.csv instead and writes
# results/sweep_model_CORNER.csv.
if {$argc < 2 || $argc > 3 || ![regexp {^(\d+)\.\.(\d+)$} [lindex $argv 0] -> first last]} {
    puts stderr "usage: tclsh scripts/sweep.tcl FIRST..LAST CORNER \[VIEW\]"
    exit 2
}
set corner [lindex $argv 1]
set codes {}
for {set code $first} {$code <= $last} {incr code} {
    lappend codes $code
}

# MODEL MODE
# Each code is measured on the model's own simulations (Verilator): f0, Q and the band-pass
# gain from an impulse, the input noise from a noise run against the impulse's energy, and
# the wake-up from pd falling under a 20 mV tone at the measured f0.
proc sweep_model {codes corner} {
    source [file join [pwd] meas measure.tcl]
    source [file join [pwd] meas model.tcl]
    set table results/model_$corner.csv
    if {![file readable $table]} {
        puts stderr "sweep: $table is missing; run make model CORNER=$corner first"
        return 1
    }
    set out build/model/sweep_$corner
    if {[catch {model::build verilator $table $out} bench]} {
        puts stderr "sweep: $bench"
        return 1
    }
    set step 1e-10
    set rows {}
    set missed 0
    foreach code $codes {
        if {[catch {
            set impulse [model::simulate $bench [file join $out impulse_code$code.txt] \
                [list mode impulse code $code amplitude 1 count 65536]]
            set response [model::bandpass $impulse 1.0]
            set f0 [dict get $response f0]
            set q [dict get $response q]

            # The noise record spans 1000 over the noise bandwidth (about 1.6% of scatter in
            # the density), decimated to 65536 samples, after ten decay times.
            set decay [expr {$q / (acos(-1) * $f0)}]
            set steps [expr {min(1000.0 / (acos(-1) / 2 * $f0 / $q), 2.0 ** 23 * $step) / $step}]
            set every [expr {max(1, int(ceil($steps / 65536)))}]
            set noise [model::simulate $bench [file join $out noise_code$code.txt] \
                [list mode noise code $code count [expr {int($steps / $every)}] every $every \
                    settle [expr {int(10 * $decay / $step)}]]]
            set density [model::noise_density $noise $impulse 1.0]

            # pd falls at 0.1 us; the record runs 2 us and twelve decay times past it
            set every [expr {max(1, int(1.0 / (64 * $f0 * $step)))}]
            set span [expr {min(2e-6 + 12 * $decay, 2.0 ** 24 * $step)}]
            set wake [model::simulate $bench [file join $out wake_code$code.txt] \
                [list mode wake code $code amplitude 0.02 frequency $f0 release 1000 \
                    every $every count [expr {int($span / $step / $every)}]]]
            set times {}
            set start [dict get $wake start]
            set spacing [dict get $wake spacing]
            for {set n 0} {$n < [llength [dict get $wake values]]} {incr n} {
                lappend times [expr {$start + $n * $spacing}]
            }
            set settle [measure::wake $times [dict get $wake values] $f0 [expr {1000 * $step}]]
        } message]} {
            lappend rows "$code,,,,,,failed: [string map {, ;} $message]"
            incr missed
            continue
        }
        lappend rows [format "%d,%.6g,%.4g,%.4g,%.4g,%.4g,measured" $code [expr {$f0 / 1e6}] $q \
            [expr {1e3 * [dict get $response gain]}] [expr {1e9 * $density}] [expr {1e9 * $settle}]]
        puts [lindex $rows end]
    }
    file mkdir results
    set handle [open results/sweep_model_$corner.csv w]
    puts $handle "# written by scripts/sweep.tcl (make sweep VIEW=model CORNER=$corner) on [clock format [clock seconds] -format %Y-%m-%d] from Verilator runs of the real-number model with the fitted table $table; model figures, not transistor figures"
    puts $handle "code,f0_mhz,q,gain_bp_ms,noise_nv_rthz,wake_ns,status"
    puts $handle [join $rows \n]
    close $handle
    puts "results/sweep_model_$corner.csv: [llength $codes] codes, $missed failed"
    return [expr {$missed > 0}]
}

if {[lindex $argv 2] eq "model"} {
    exit [sweep_model $codes $corner]
}

# TRANSISTOR MODE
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
