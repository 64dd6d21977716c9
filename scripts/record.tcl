# usage: tclsh scripts/record.tcl RUN VIEW ?-command TEXT? ?-name FILE? ?-config TOML? ?-results DIR?
# Copies RUN/spec/values.csv of a finished signoff run into results/ and notes the run
# in results/runs.csv and its verdicts in results/verdicts.csv.
source [file join [file dirname [info script]] recorded.tcl]

set config signoff/metquad.toml
set results results
set command ""
set name ""
set words {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        -command { set argv [lassign $argv command] }
        -name { set argv [lassign $argv name] }
        -config { set argv [lassign $argv config] }
        -results { set argv [lassign $argv results] }
        default { lappend words $word }
    }
}
if {[llength $words] != 2} {
    puts stderr "usage: tclsh scripts/record.tcl RUN VIEW ?-command TEXT? ?-name FILE? ?-config TOML? ?-results DIR?"
    exit 2
}
lassign $words run view
# make tb names the views sch and ext
switch -- $view {
    sch { set view schematic }
    ext { set view extracted }
}

proc fail {message} {
    puts stderr "record: $message"
    exit 1
}

# RUN AND VIEW
set source [file join $run spec values.csv]
if {[catch {
    set rows [dict get [recorded::config $config] rows]
    set cells [recorded::check_view $run $view]
    set bytes [recorded::slurp $source binary]
    set figures [recorded::figures [recorded::read_csv $source] $source]
} message]} {
    fail $message
}
if {[llength $figures] == 0} {
    fail "$source holds no figure"
}
set measured [lsort -unique [lmap entry $figures {dict get $entry row}]]
set corners [lsort -unique [lmap entry $figures {dict get $entry corner}]]
set finished [clock format [file mtime $source] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

# VERDICTS AND COMMAND
# signoff run leaves report.json, signoff sim only table.md, and neither says which
# command made it, so a sim run needs -command.
set report [file join $run report.json]
if {[catch {
    if {[file exists $report]} {
        set text [recorded::slurp $report]
        set verdicts [recorded::report_verdicts $text $measured]
        if {$command eq ""} {
            package require json
            set runname [dict get [json::json2dict $text] name]
            if {![file exists signoff/$runname.toml]} {
                error "$report names the configuration $runname, and signoff/$runname.toml is missing; give -command"
            }
            set command "signoff run signoff/$runname.toml"
        }
    } else {
        set verdicts [recorded::table_verdicts [recorded::slurp [file join $run spec table.md]] $rows]
        if {$command eq ""} {
            error "$run holds no report.json, so it was made by signoff sim; give the command that made it with -command"
        }
    }
} message]} {
    fail $message
}
foreach row $measured {
    if {![dict exists $verdicts $row]} {
        fail "$run gives a figure for $row but no verdict"
    }
}

# FILE NAME
if {$name eq ""} {
    if {[file exists $report]} {
        set name signoff_$view.csv
    } elseif {[llength $corners] == 1} {
        set name sim_${view}_[lindex $corners 0].csv
    } else {
        set name sim_${view}_[file tail [file normalize $run]].csv
    }
}
if {![regexp {^[\w.+-]+\.csv$} $name] || $name in {runs.csv verdicts.csv plots.csv}} {
    fail "'$name' cannot be the name of a recorded run"
}
if {[catch {recorded::commit .} commit]} {
    fail $commit
}

# RESULTS
# The copy keeps signoff's lines unchanged below one line of provenance. signoff's
# netlist column says schematic whenever any block of a bench is on its schematic, so
# the view is taken from the run's netlists instead.
set extracted [dict get $cells extracted]
set schematic [dict get $cells schematic]
set described [expr {[llength $extracted] ? "[join $extracted {, }] extracted from its layout" : "every block on its schematic"}]
set header "# recorded by scripts/record.tcl (make record) from $source, written by '$command' at $finished; view $view ($described); the lines below are that file unchanged, and its netlist column is signoff's"

# Lines of an earlier record of the same file are replaced.
proc merged {path title columns added} {
    global name
    set lines [list "# $title" [recorded::csv_join $columns]]
    if {[file exists $path]} {
        foreach record [recorded::records [recorded::read_csv $path] $path $columns] {
            if {[dict get $record file] ne $name} {
                lappend lines [recorded::csv_join [lmap column $columns {dict get $record $column}]]
            }
        }
    }
    foreach fields $added {
        lappend lines [recorded::csv_join $fields]
    }
    return "[join $lines \n]\n"
}

set added {}
dict for {row verdict} $verdicts {
    lappend added [list $name $row {*}$verdict]
}
if {[catch {
    set runs [merged $results/runs.csv "written by scripts/record.tcl (make record); one line a recorded signoff run" \
        {file view extracted schematic finished command commit} \
        [list [list $name $view $extracted $schematic $finished $command $commit]]]
    set judged [merged $results/verdicts.csv "written by scripts/record.tcl (make record); signoff's verdict on each row of each recorded run" \
        {file row status text} $added]
} message]} {
    fail $message
}
# signoff ends its lines with CR LF, and the line above them ends the same way.
set ending [expr {[regexp {^[^\n]*\r\n} $bytes] ? "\r\n" : "\n"}]
recorded::spit $results/$name "$header$ending$bytes" binary
recorded::spit $results/runs.csv $runs
recorded::spit $results/verdicts.csv $judged
puts "$results/$name: [llength $figures] figures of [llength $measured] rows at [join $corners {, }], view $view"
