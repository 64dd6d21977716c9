# usage: tclsh scripts/plots.tcl ?-corner NAME? ?-reuse?
# Runs the ac, thd and wakeup benches once on nominal devices, plots them and the recorded
# code sweep into doc/*.png, and names each plot's run in results/plots.csv.
source [file join [file dirname [info script]] plotdata.tcl]

set corner tt_1v80_27
set reuse 0
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        -corner { set argv [lassign $argv corner] }
        -reuse { set reuse 1 }
        default {
            puts stderr "usage: tclsh scripts/plots.tcl ?-corner NAME? ?-reuse?"
            exit 2
        }
    }
}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed (apt-get install gnuplot-nox)"
}
if {![file exists build/layout/fcore.gds]} {
    fail "build/layout/fcore.gds is missing; run make layout first"
}

# BENCH RUNS
# --samples 0 leaves out the sampled rows f0_code15 and q_code8, so the ac bench runs
# once on nominal devices for its other rows and leaves the nominal curves.
set folder build/plots
set run $folder/run
set benches {ac thd wakeup}
set command [list signoff sim signoff/metquad.toml {*}$benches --corner $corner --samples 0 --out $run -j 2]
set log $folder/signoff.log
if {!$reuse} {
    file mkdir $folder
    puts [join $command]
    # signoff sim exits non-zero when a row is missed, so each bench's result is read instead.
    catch {exec {*}$command > $log 2>@1}
}
if {[catch {
    set output [recorded::slurp $log]
    foreach bench $benches {
        plotdata::bench_ran $output $bench $corner
    }
    set cells [recorded::netlists $run]
    set finished [clock format [file mtime $run/spec/values.csv] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
} message]} {
    fail "$message; see $log"
}
set extracted [dict get $cells extracted]
set view [expr {[llength $extracted] ? "extracted" : "schematic"}]
set netlist [expr {[llength $extracted] ? "extracted core" : "schematic"}]

proc gnuplot {script variables} {
    set settings {}
    dict for {name value} $variables {
        if {[string is double -strict $value]} {
            lappend settings "$name=$value"
        } else {
            lappend settings "$name=\"[string map {\\ \\\\ \" \\\"} $value]\""
        }
    }
    # A warning such as a data file without valid points still leaves a picture, so any
    # output at all fails the plot.
    if {[catch {exec gnuplot -e [join $settings {; }] scripts/plots/$script.gp 2>@1} message] || $message ne ""} {
        fail "gnuplot on $script.gp: $message"
    }
}

proc spit_points {path points} {
    recorded::spit $path "[join [lmap point $points {join $point { }}] \n]\n"
}

set plots {}
proc record_plot {png bench source caption} {
    global plots corner view finished command
    if {$bench eq ""} {
        lappend plots [list $png "" $corner "" [clock format [clock seconds] -format "%Y-%m-%d" -gmt 1] "" $source $caption]
    } else {
        lappend plots [list $png $bench $corner $view $finished [join $command] $source $caption]
    }
    if {[file size doc/$png] > 60000} {
        fail "doc/$png is [file size doc/$png] bytes, over the 60 kB a datasheet plot may take"
    }
}

# BAND-PASS RESPONSE
set here $run/spec/ac/$corner
set variables [dict create output doc/bandpass_$corner.png \
    heading "Band-pass response at codes 0, 8 and 15, $corner, $netlist"]
set index 0
if {[catch {
    foreach code {0 8 15} {
        set path $here/ac_code$code.txt
        set columns [measure::table $path]
        set response [measure::bandpass [measure::column $columns frequency] [measure::column $columns bp]]
        incr index
        dict set variables file$index $path
        dict set variables label$index [format "code %d: f0 %.1f MHz, Q %.2f" $code \
            [expr {[dict get $response f0] / 1e6}] [dict get $response q]]
    }
} message]} {
    fail $message
}
gnuplot bandpass $variables
record_plot bandpass_$corner.png ac $here "Band-pass response at codes 0, 8 and 15."

# F0 AND Q AGAINST CODE
# From the recorded transistor sweep, and the model's where one is recorded.
set sweep results/sweep_$corner.csv
if {[file exists $sweep]} {
    set sources [list [file tail $sweep]]
    set variables [dict create output doc/sweep_$corner.png transistors $folder/sweep_transistors.dat model ""]
    if {[catch {
        spit_points $folder/sweep_transistors.dat [plotdata::sweep $sweep]
        set model results/sweep_model_$corner.csv
        if {[file exists $model]} {
            spit_points $folder/sweep_model.dat [plotdata::sweep $model]
            dict set variables model $folder/sweep_model.dat
            lappend sources [file tail $model]
        }
    } message]} {
        fail $message
    }
    set first [lindex [dict get [recorded::read_csv $sweep] comments] 0]
    set netlists [expr {[regexp -nocase extracted $first] ? "extracted core" : "schematic"}]
    if {[llength $sources] > 1} {
        append netlists " and model"
    }
    dict set variables heading "f0 and Q against code, $corner, $netlists, nominal devices"
    gnuplot sweep $variables
    record_plot sweep_$corner.png "" $sources "f0 and Q against code."
} else {
    puts "plots: $sweep is not recorded, so f0 and Q against code are not plotted"
}

# THD SPECTRUM
set here $run/spec/thd/$corner
if {[catch {
    set window [measure::pairs $here/thd.setup]
    set count [expr {int([measure::need $window count])}]
    set bin [expr {int([measure::need $window bin])}]
    set step [measure::need $window step]
    set columns [measure::table $here/thd.txt]
    set samples [measure::resample [measure::column $columns time] [measure::column $columns bp] \
        [measure::need $window start] $step $count]
    set thd [measure::thd $samples $bin]
    set printed [dict get [plotdata::printed $here/post.log thd_bp_code8_db] thd_bp_code8_db]
    if {abs($thd - $printed) > 0.01} {
        error "THD of $thd dBc from the record, but the bench printed $printed dBc"
    }
    set resolution [expr {1.0 / ($count * $step)}]
    set lines {}
    foreach point [plotdata::spectrum $samples $bin] {
        lassign $point index db
        set label ""
        if {$index % $bin == 0 && $index / $bin <= 7} {
            set label [expr {$index == $bin ? "f0" : "H[expr {$index / $bin}]"}]
        }
        lappend lines [list [format %.4g [expr {$index * $resolution / 1e6}]] [format %.2f $db] \"$label\"]
    }
    spit_points $folder/spectrum.dat $lines
} message]} {
    fail $message
}
gnuplot spectrum [dict create output doc/thd_spectrum_$corner.png spectrum $folder/spectrum.dat floor -120 \
    nyquist [expr {$count / 2 * $resolution / 1e6}] \
    heading [format "bp spectrum at code 8, 20 mV at f0, %s, %s: THD %.1f dBc" $corner $netlist $thd]]
record_plot thd_spectrum_$corner.png thd $here \
    "Spectrum of the band-pass output at code 8 for a 20 mV peak tone at f0, over 31 periods ($count samples, no window)."

# WAKE-UP
set here $run/spec/wakeup/$corner
if {[catch {
    set times [plotdata::printed $here/post.log {t_wake_ramp_ns t_wake_settled_ns}]
    set variables [dict create output doc/wakeup_$corner.png \
        heading "Wake-up at code 8, $corner, $netlist" \
        ramp $here/wake_ramp.txt settled $here/wake_settled.txt \
        ramp_ns [dict get $times t_wake_ramp_ns] settled_ns [dict get $times t_wake_settled_ns]]
    foreach case {ramp settled} {
        measure::table $here/wake_$case.txt
        dict set variables ${case}_release [measure::need [measure::pairs $here/wake_$case.setup] release]
    }
} message]} {
    fail $message
}
gnuplot wakeup $variables
record_plot wakeup_$corner.png wakeup $here \
    "Band-pass output after pd falls at code 8, with a 20 mV tone at f0 on vsense; the red line marks where the swing stays within 1 dB of its settled value."

# RECORD
# Plots of other corners keep their lines.
set columns {png bench corner view finished command source caption}
set lines [list "# written by scripts/plots.tcl (make plots); one line a plot in doc/ and the run it shows" \
    [recorded::csv_join $columns]]
set path results/plots.csv
set made [lmap plot $plots {lindex $plot 0}]
if {[file exists $path]} {
    if {[catch {recorded::records [recorded::read_csv $path] $path $columns} kept]} {
        fail $kept
    }
    foreach record $kept {
        if {[dict get $record png] ni $made} {
            lappend lines [recorded::csv_join [lmap column $columns {dict get $record $column}]]
        }
    }
}
foreach plot $plots {
    lappend lines [recorded::csv_join $plot]
}
recorded::spit $path "[join $lines \n]\n"
puts "results/plots.csv: [llength $plots] plots of the $view view at $corner"
