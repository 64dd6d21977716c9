# usage: tclsh scripts/crossings.tcl ?-jobs 1|2? ?-out DIR? ?CONFIG?
package require csv

set config scripts/crossings.toml
set folder build/crossings
set jobs 2
set record results/crossings.csv
set benches {ac dac vret pd wakeup noise}
set optional {adc_comp}
# The noise row binds the schematic as well as the extracted core.
set schematic_benches {noise}

while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        -jobs { set argv [lassign $argv jobs] }
        -out { set argv [lassign $argv folder] }
        default { set config $word }
    }
}
if {$jobs ni {1 2}} {
    puts stderr "crossings: -jobs is 1 or 2"
    exit 2
}

# CONFIGURATION
source [file join [file dirname [info script]] recorded.tcl]

set corners {}
set defined {}
set rows {}
foreach table [recorded::toml_tables $config] {
    lassign $table kind file entry
    switch -- $kind {
        corner {
            if {![string match *.limits.toml $file]} {
                lappend corners [dict get $entry name]
            }
        }
        bench {
            lappend defined [dict get $entry name]
        }
        spec {
            dict set entry locked [string match *.limits.toml $file]
            dict set entry local [expr {[file normalize $file] eq [file normalize $config]}]
            lappend rows $entry
        }
    }
}
if {[llength $corners] == 0} {
    puts stderr "crossings: $config adds no corner to the locked ones"
    exit 2
}

# RUNS
set queue {}
set skipped {}
foreach corner $corners {
    foreach bench [concat $benches $optional] {
        if {$bench in $defined} {
            lappend queue [list $bench $corner extracted]
            if {$bench in $schematic_benches} {
                lappend queue [list $bench $corner schematic]
            }
        } elseif {$bench in $optional} {
            lappend skipped [list $bench $corner extracted "not run: $config has no $bench bench"]
        } else {
            lappend skipped [list $bench $corner extracted "failed: $config has no $bench bench"]
        }
    }
}
foreach bench $optional {
    if {$bench ni $defined} {
        puts "crossings: $bench is not a bench of $config, so it is not run"
    }
}

file mkdir $folder
set running 0
set results {}

# View extracted is the configuration as it stands, with fcore from its layout; view
# schematic adds --schematic.
proc run_name {bench corner view} {
    return [expr {$view eq "schematic" ? "$bench-$corner-schematic" : "$bench-$corner"}]
}

proc launch {bench corner view} {
    global config folder running pipes
    set out [file join $folder [run_name $bench $corner $view]]
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $out]
    if {$view eq "schematic"} {
        lappend command --schematic
    }
    puts [join $command]
    set pipe [open "|$command 2>@1" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe]
    dict set pipes $pipe [dict create bench $bench corner $corner view $view text ""]
    incr running
}

proc collect {pipe} {
    global pipes running results folder done
    dict with pipes $pipe {
        append text [read $pipe]
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe}]
    set run [dict get $pipes $pipe]
    dict unset pipes $pipe
    dict set run failed $failed
    set log [open [file join $folder [run_name [dict get $run bench] [dict get $run corner] [dict get $run view]].log] w]
    puts -nonewline $log [dict get $run text]
    close $log
    lappend results $run
    incr running -1
    set done 1
}

set pipes {}
while {[llength $queue] || $running} {
    while {[llength $queue] && $running < $jobs} {
        set queue [lassign $queue next]
        launch {*}$next
    }
    vwait done
}

# VERDICTS
# Only signoff judges a row. Rows with samples get no verdict at --samples 0, so
# their nominal figure is recorded in a column of its own, unjudged.
proc bounds {row} {
    set words {}
    if {[dict exists $row min]} { lappend words "at least [dict get $row min]" }
    if {[dict exists $row max]} { lappend words "at most [dict get $row max]" }
    return [join $words ", "]
}

proc verdict {row figures judged} {
    set name [dict get $row name]
    set figure [lindex [split [dict get $row figure] .] 1]
    set label $name
    if {![dict get $row locked]} { append label " (project)" }
    if {[dict exists $row stretch] && [dict get $row stretch]} { append label " (stretch)" }
    if {![dict exists $figures $figure]} {
        return [list missing "$label: no $figure printed"]
    }
    set number [dict get $figures $figure]
    if {[dict exists $judged $name]} {
        set status [dict get $judged $name]
        if {[string match met* $status]} {
            return [list met "$label $number"]
        }
        return [list missed "$label $number ([bounds $row]), $status"]
    }
    return [list unjudged "$label $number"]
}

set lines {}
set views {}
set failures 0
set misses 0
foreach run $results {
    set bench [dict get $run bench]
    set corner [dict get $run corner]
    set view [dict get $run view]
    set figures {}
    set judged {}
    set message "no output"
    foreach line [split [dict get $run text] \n] {
        if {[regexp "^$bench $corner: (.*)\$" $line -> list]} {
            if {[regexp {^\w+=[^,\s]+(, \w+=[^,\s]+)*$} $list]} {
                foreach {-> name number} [regexp -all -inline {(\w+)=([^,\s]+)} $list] {
                    dict set figures $name $number
                }
            } else {
                set message $list
            }
        } elseif {[regexp {^row (\w+), ([^:]+):} $line -> name status]} {
            dict set judged $name $status
        } elseif {$view eq "extracted" && [regexp {^Not a sign-off\. ([^;]+);} $line -> said]} {
            if {$said ni $views} { lappend views $said }
        }
    }
    # signoff sim also exits non-zero when a row is missed
    set status ran
    if {[dict size $figures] == 0} {
        set status "failed: $message"
    } elseif {[dict get $run failed] && ![regexp {missed|not measured} [dict values $judged]]} {
        set status "failed: signoff exited non-zero, see [file join $folder [run_name $bench $corner $view].log]"
    }
    if {$status ne "ran"} {
        incr failures
    }
    set met {}
    set missed {}
    set unjudged {}
    foreach row $rows {
        if {![string match $bench.* [dict get $row figure]]} {
            continue
        }
        # signoff sim judges every row at the corner it is given. The rows of the
        # crossing configuration itself name their crossings, so they are kept to them.
        if {[dict get $row local] && [dict exists $row corners] && $corner ni [dict get $row corners]} {
            continue
        }
        lassign [verdict $row $figures $judged] kind text
        switch -- $kind {
            met { lappend met $text }
            missed { lappend missed $text; incr misses }
            missing { lappend missed $text; incr failures }
            unjudged { lappend unjudged $text }
        }
    }
    set printed {}
    dict for {name number} $figures {
        lappend printed "$name=$number"
    }
    lappend lines [list $bench $corner $view $status [join $printed " "] [join $met "; "] [join $missed "; "] [join $unjudged "; "]]
}
foreach skip $skipped {
    lassign $skip bench corner view status
    if {[string match failed* $status]} {
        incr failures
    }
    lappend lines [list $bench $corner $view $status "" "" "" ""]
}

# RECORD
set order [concat $benches $optional]
set lines [lsort -command {apply {{a b} {
    global order corners
    set difference [expr {[lsearch $corners [lindex $a 1]] - [lsearch $corners [lindex $b 1]]}]
    if {$difference} { return $difference }
    set difference [expr {[lsearch $order [lindex $a 0]] - [lsearch $order [lindex $b 0]]}]
    if {$difference} { return $difference }
    string compare [lindex $a 2] [lindex $b 2]
}}} $lines]

if {[llength $views] == 0} { set views unknown }
file mkdir [file dirname $record]
set stream [open $record w]
puts $stream "# generated by scripts/crossings.tcl on [clock format [clock seconds] -format %Y-%m-%d] from signoff sim $config BENCH --corner NAME --samples 0, nominal devices, with --schematic in view schematic; in view extracted signoff says: [join $views {; }]"
puts $stream [csv::join {bench corner view status figures rows_met rows_missed rows_unjudged}]
foreach line $lines {
    puts $stream [csv::join $line]
}
close $stream

puts "crossings: [llength $lines] runs in $record, $failures failed runs or missing figures, $misses rows missed"
exit [expr {$failures > 0}]
