package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $root scripts recorded.tcl]
set cases [file join $here cases]
set scratch [file join $root build datasheet test]
file delete -force $scratch
file mkdir $scratch

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# CSV

test csv-1 {quoted fields keep their commas and doubled quotes} -body {
    recorded::csv_split {a,"b, c","say ""hi""",,d}
} -result {a {b, c} {say "hi"} {} d}

test csv-2 {a joined line splits back into the same fields} -body {
    set fields [list plain "with, comma" {with "quote"} " padded" ""]
    expr {[recorded::csv_split [recorded::csv_join $fields]] eq $fields}
} -result 1

test csv-3 {an open quote is an error} -body {
    recorded::csv_split {a,"b,c}
} -returnCodes error -result {a quoted field is not closed}

test csv-4 {a stray quote in a plain field is an error} -body {
    recorded::csv_split {a,b"c}
} -returnCodes error -result {a quote inside an unquoted field}

test csv-5 {a row short of fields names its line} -body {
    write $scratch/short.csv "# from a test\nrow,where,value\na,b,c\nd,e\n"
    recorded::read_csv $scratch/short.csv
} -returnCodes error -match glob -result {*short.csv line 4 has 2 fields, not 3}

test csv-6 {a missing file is an error} -body {
    recorded::read_csv $scratch/absent.csv
} -returnCodes error -match glob -result {cannot read *absent.csv}

test csv-7 {comments come apart from the header, and CR LF endings are read} -body {
    write $scratch/crlf.csv "# first\r\n# second\r\nx,y\r\n1,2\r\n"
    set table [recorded::read_csv $scratch/crlf.csv]
    list [dict get $table comments] [dict get $table header] [dict get $table rows]
} -result {{first second} {x y} {{1 2}}}

# SIGN-OFF VALUES

test figures-1 {a sampled row gives one entry with both ends, a plain row one value} -body {
    set path $cases/datasheet_results/signoff_extracted.csv
    set entries [recorded::figures [recorded::read_csv $path] $path]
    list [llength $entries] [lindex $entries 0] [dict get [lindex $entries 2] values]
} -result {4 {row f0_code15 corner tt_1v80_27 statistic {3sigma of 16 samples} values {180.5 239.25} unit MHz} -34.4}

test figures-2 {a statistic with one end only is an error} -body {
    write $scratch/one_end.csv "row,where,value,unit,netlist\nq_code8,\"tt_1v80_27, 3sigma of 16 samples\",1.6,,schematic\nnoise_code8,tt_1v80_27,12,nV/rtHz,schematic\n"
    recorded::figures [recorded::read_csv $scratch/one_end.csv] $scratch/one_end.csv
} -returnCodes error -match glob -result {*the statistic of q_code8 at tt_1v80_27 has one end only}

test figures-3 {a value that is no number is an error} -body {
    write $scratch/word.csv "row,where,value,unit,netlist\nnoise_code8,tt_1v80_27,nan,nV/rtHz,schematic\n"
    recorded::figures [recorded::read_csv $scratch/word.csv] $scratch/word.csv
} -returnCodes error -match glob -result {*line 2: 'nan' is not a number}

test figures-4 {a row given twice at one corner is an error} -body {
    write $scratch/twice.csv "row,where,value,unit,netlist\nthd_code8,tt_1v80_27,-31,dBc,schematic\nthd_code8,tt_1v80_27,-30,dBc,schematic\n"
    recorded::figures [recorded::read_csv $scratch/twice.csv] $scratch/twice.csv
} -returnCodes error -match glob -result {*thd_code8 at tt_1v80_27 is given twice}

test figures-5 {another header is an error} -body {
    write $scratch/header.csv "row,value\nthd_code8,-31\n"
    recorded::figures [recorded::read_csv $scratch/header.csv] $scratch/header.csv
} -returnCodes error -match glob -result {*not 'row,where,value,unit,netlist'}

# CONFIGURATION

test config-1 {included corners and rows come first, with arrays, inline tables and escapes} -body {
    set config [recorded::config $cases/datasheet_config.toml]
    set rows [dict get $config rows]
    list [lmap corner [dict get $config corners] {dict get $corner name}] \
        [dict get [lindex [dict get $config corners] 1] params vccd] \
        [lmap row $rows {dict get $row name}] [lmap row $rows {dict get $row locked}] \
        [dict get [lindex $rows 0] corners] [dict get [lindex $rows 1] about] \
        [dict get $config drawn] [lmap row $rows {recorded::row_kind $row}]
} -result {{tt_1v80_27 ff_1v89_105} 1.89 {q_code8 f0_code0 vret_shift} {1 1 0} {tt_1v80_27 ff_1v89_105} {band-pass centre frequency at code 0, with a "quoted" word} fcore {binding stretch project}}

test config-2 {a line that is no TOML is an error} -body {
    write $scratch/bad.toml "\[\[corner\]\]\nname = tt\n"
    recorded::config $scratch/bad.toml
} -returnCodes error -match glob -result {*bad.toml line 2: cannot read the value 'tt'}

test config-3 {the project's configuration reads with five corners} -body {
    set config [recorded::config signoff/metquad.toml]
    list [llength [dict get $config corners]] [dict get $config drawn] \
        [expr {[llength [dict get $config rows]] > 20}]
} -result {5 fcore 1}

# LIMITS AND WORST CASES

set low [dict create name f0_code15 min 100 unit MHz locked 1]
set high [dict create name thd_code8 max -40 unit dBc locked 1]
set window [dict create name q_code8 min 1.6 max 2.4 unit "" locked 1]

test limits-1 {limits read as the specification words them} -body {
    list [recorded::limit_text $low] [recorded::limit_text $high] [recorded::limit_text $window] \
        [recorded::limit_text [dict create name failures max 0 unit count]]
} -result {{at least 100 MHz} {at most -40 dBc} {1.6 to 2.4} {at most 0}}

test worst-1 {the lowest value is worst under a minimum, in either order} -body {
    list [recorded::worst $low {{tt 180} {fs 103}}] [recorded::worst $low {{fs 103} {tt 180}}]
} -result {{103 fs} {103 fs}}

test worst-2 {the highest value is worst under a maximum, in either order} -body {
    list [recorded::worst $high {{tt -31.3} {fs -22.1}}] [recorded::worst $high {{fs -22.1} {tt -31.3}}]
} -result {{-22.1 fs} {-22.1 fs}}

test worst-3 {in a window the value furthest outside is worst, on either side} -body {
    list [recorded::worst $window {{ss 1.08} {ff 12.4}}] [recorded::worst $window {{ff 2.3} {ss 1.5}}] \
        [recorded::worst $window {{ss 1.5} {ff 2.3}}]
} -result {{12.4 ff} {1.5 ss} {1.5 ss}}

test worst-4 {no value, or a word, is an error} -body {
    list [catch {recorded::worst $low {}}] [catch {recorded::worst $low {{tt high}}}]
} -result {1 1}

test figure-1 {three significant digits, and no exponent between 1e-3 and 1e5} -body {
    list [recorded::figure 103.0445] [recorded::figure -142.657] [recorded::figure 1378.4] \
        [recorded::figure 0.0941757] [recorded::figure 8.17206e-05]
} -result {103 -143 1378 0.0942 8.17e-05}

test figure-2 {more digits where three would round a value onto the other side of its limit} -body {
    list [recorded::figure 5.004 [dict create name i max 5]] [recorded::figure 99.96 $low] \
        [recorded::figure 100.04 $low]
} -result {5.004 99.96 100}

# VERDICTS

test verdicts-1 {report.json gives met, missed, not measured and the stretch notes} -body {
    set text [recorded::slurp $cases/datasheet_report.json]
    set verdicts [recorded::report_verdicts $text {f0_code15 thd_code8 f0_code0}]
    lmap name {f0_code15 thd_code8 loop_damping_codes f0_code0} {lindex [dict get $verdicts $name] 0}
} -result {met missed {not measured} missed}

test verdicts-2 {report.json that is not JSON is an error} -body {
    recorded::report_verdicts "\{\"checks\": " {}
} -returnCodes error -match glob -result {report.json is not JSON*}

test verdicts-3 {table.md rows sharing a description take the configuration's order} -body {
    set rows [dict get [recorded::config signoff/metquad.toml] rows]
    set verdicts [recorded::table_verdicts [recorded::slurp $cases/datasheet_run/spec/table.md] $rows]
    list [dict keys $verdicts] [lindex [dict get $verdicts selectivity] 0] \
        [lindex [dict get $verdicts f0_code0] 0] [lindex [dict get $verdicts q_code8] 1]
} -result {{q_code8 noise_code8 selectivity_typical selectivity f0_code0} missed missed {2.62 (at least 1.6, at most 2.4) at tt_1v80_27, 3sigma of 16 samples}}

test verdicts-4 {a table.md row of no known row is an error} -body {
    set rows [dict get [recorded::config signoff/metquad.toml] rows]
    recorded::table_verdicts "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n| something else | at most 1 | 2 | | tt | 2 | 2 | missed |\n" $rows
} -returnCodes error -match glob -result {*no row of the configuration is described as 'something else'}

# RUN FOLDERS

test view-1 {a run with a netlist from a layout is extracted, not schematic} -body {
    list [dict get [recorded::check_view $cases/datasheet_run extracted] extracted] \
        [catch {recorded::check_view $cases/datasheet_run schematic} message] [string match *fcore* $message]
} -result {fcore 1 1}

test view-2 {a folder without netlists has no view} -body {
    recorded::check_view $scratch extracted
} -returnCodes error -match glob -result {*has no netlists folder*}

# RECORDING

proc record {args} {
    global root
    exec tclsh [file join $root scripts record.tcl] {*}$args 2>@1
}

test record-1 {a sim run is copied unchanged below one line, and named in runs.csv and verdicts.csv} -body {
    set results $scratch/record
    file delete -force $results
    record $cases/datasheet_run extracted -command "make tb CORNER=tt_1v80_27 VIEW=ext" -results $results
    set copy [recorded::slurp $results/sim_extracted_tt_1v80_27.csv]
    set runs [recorded::records [recorded::read_csv $results/runs.csv] runs.csv {file view extracted command}]
    set verdicts [recorded::read_csv $results/verdicts.csv]
    list [string match "# recorded by scripts/record.tcl*" $copy] \
        [expr {[string range $copy [expr {[string first \n $copy] + 1}] end] eq [recorded::slurp $cases/datasheet_run/spec/values.csv]}] \
        [lmap key {file view extracted command} {dict get [lindex $runs 0] $key}] [llength [dict get $verdicts rows]]
} -result {1 1 {sim_extracted_tt_1v80_27.csv extracted fcore {make tb CORNER=tt_1v80_27 VIEW=ext}} 5}

test record-2 {recording the same run again replaces its lines} -body {
    set results $scratch/record
    record $cases/datasheet_run extracted -command "make tb CORNER=tt_1v80_27 VIEW=ext" -results $results
    list [llength [dict get [recorded::read_csv $results/runs.csv] rows]] [llength [dict get [recorded::read_csv $results/verdicts.csv] rows]]
} -result {1 5}

test record-3 {a sim run without its command is refused} -body {
    record $cases/datasheet_run extracted -results $scratch/record
} -returnCodes error -match glob -result {*give the command that made it*}

test record-4 {a view that the netlists contradict is refused} -body {
    record $cases/datasheet_run schematic -command "make tb" -results $scratch/record
} -returnCodes error -match glob -result {*simulated fcore from a layout, so it is no schematic run*}

# DATASHEET

proc datasheet {results} {
    global root scratch
    set out $scratch/doc
    file mkdir $out
    write $out/fcore_layout.png ""
    exec tclsh [file join $root scripts datasheet.tcl] -results $results -out $out/datasheet.md 2>@1
    recorded::slurp $out/datasheet.md
}

proc results_copy {name} {
    global cases scratch
    set copy $scratch/$name
    file delete -force $copy
    file copy $cases/datasheet_results $copy
    return $copy
}

test datasheet-1 {a missed row is marked, a met one is not, and the run is named under its table} -body {
    set text [datasheet [results_copy plain]]
    list [regexp {\| `thd_code8` \| at most -40 dBc \| -31.3 \|[^\n]*\| -34.4 \| \*\*no\*\* \|} $text] \
        [regexp {\| `f0_code15` \(3 sigma of 16 samples\) \| at least 100 MHz \| 180 to 239 \|[^\n]*\| yes \|} $text] \
        [regexp {\| `model_f0` \(model against the transistors\) [^\n]*\*\*no value\*\*} $text] \
        [string match "*Run `signoff run signoff/metquad.toml` (06:51 UTC), finished on 2026-12-25*Netlist: extracted core*" $text] \
        [string match "*| `thd_code8` | at most -40 dBc | -31.3 at tt_1v80_27 | -32.1 at tt_1v80_27 | tt_1v80_27 |*" $text]
} -result {1 1 1 1 1}

test datasheet-2 {without model files the datasheet says so} -body {
    string match "*The real-number model's figures are not recorded*" [datasheet [results_copy plain]]
} -result 1

proc model_sweep {path f0_at_8} {
    set lines [list "# written by a test of the model sweep; model figures" \
        "code,f0_mhz,q,gain_bp_ms,noise_nv_rthz,wake_ns,status"]
    for {set code 0} {$code < 16} {incr code} {
        set f0 [expr {$code == 8 ? $f0_at_8 : 30 + 12 * $code}]
        lappend lines "$code,$f0,2.0,3.0,12.5,150,measured"
    }
    write $path "[join $lines \n]\n"
}

test datasheet-3 {recorded model tables are shown as model figures} -body {
    set results [results_copy model]
    write $results/model_tt_1v80_27.csv "# fitted model parameters from a test run of the model bench
code,f0_hz,q
0,3.1e7,2.0
8,1.45e8,2.1
"
    model_sweep $results/sweep_model_tt_1v80_27.csv 147
    write $results/spectrum_model_tt_1v80_27.csv "# a test spectrum of the model; model figures
figure,value,unit,where
tone,144.8,MHz,bin 9491
sndr,28.6,dB,
sfdr,40.1,dB,
enob,4.46,bits,
"
    set text [datasheet $results]
    list [string match "*## Model*| 8 | 147 | 2.00 |*| tt_1v80_27 | 144.8 | 28.6 | 40.1 | 4.46 |*### Fitted tables*`model_tt_1v80_27.csv`*" $text] \
        [string match "*figures are not recorded*" $text]
} -result {1 0}

test datasheet-3b {a model sweep that lacks a code fails} -body {
    set results [results_copy model_short]
    model_sweep $results/sweep_model_tt_1v80_27.csv 144.5
    set lines [split [recorded::slurp $results/sweep_model_tt_1v80_27.csv] \n]
    write $results/sweep_model_tt_1v80_27.csv [join [lreplace $lines 5 5] \n]
    datasheet $results
} -returnCodes error -match glob -result {*holds 15 codes, not 16*}

test datasheet-3c {a model spectrum without its SNDR fails} -body {
    set results [results_copy model_garbled]
    write $results/spectrum_model_tt_1v80_27.csv "# a test spectrum of the model; model figures
figure,value,unit,where
tone,144.8,MHz,bin 9491
"
    datasheet $results
} -returnCodes error -match glob -result {*has no sndr*}

test datasheet-4 {a run whose file is missing fails} -body {
    set results [results_copy missing]
    file delete $results/sim_schematic_tt_1v80_27.csv
    datasheet $results
} -returnCodes error -match glob -result {*cannot read *sim_schematic_tt_1v80_27.csv*}

test datasheet-5 {a garbled value fails} -body {
    set results [results_copy garbled]
    write $results/sim_schematic_tt_1v80_27.csv "# test
row,where,value,unit,netlist
thd_code8,tt_1v80_27,low,dBc,schematic
"
    datasheet $results
} -returnCodes error -match glob -result {*'low' is not a number*}

test datasheet-6 {a figure without a verdict fails} -body {
    set results [results_copy unjudged]
    write $results/verdicts.csv "# test
file,row,status,text
"
    datasheet $results
} -returnCodes error -match glob -result {*holds no verdict of signoff_extracted.csv on f0_code15*}

test datasheet-7 {no recorded run fails} -body {
    set results [results_copy empty]
    file delete $results/runs.csv
    datasheet $results
} -returnCodes error -match glob -result {*no signoff run is recorded*}

test datasheet-8 {a recorded table that names no netlist fails} -body {
    set results [results_copy nameless]
    write $results/extra.csv "# from somewhere
a,b
1,2
"
    datasheet $results
} -returnCodes error -match glob -result {*does not say whether its figures come from the model, the schematic or the extracted layout*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
