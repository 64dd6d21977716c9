# usage: tclsh scripts/datasheet.tcl ?-results DIR? ?-out FILE? ?-config TOML?
# Writes doc/datasheet.md from the runs recorded in results/ and simulates nothing.
source [file join [file dirname [info script]] recorded.tcl]

set results results
set out doc/datasheet.md
set config signoff/metquad.toml
while {[llength $argv]} {
    set argv [lassign $argv word value]
    switch -- $word {
        -results { set results $value }
        -out { set out $value }
        -config { set config $value }
        default {
            puts stderr "usage: tclsh scripts/datasheet.tcl ?-results DIR? ?-out FILE? ?-config TOML?"
            exit 2
        }
    }
}
set pictures [file dirname $out]

# Benches whose figures are not transistor figures of the run's netlist.
set sources {
    model "model against the transistors"
    logic "RTL in Icarus"
    flow "routed encoder"
}

# MARKDOWN

proc cell {text} {
    string map {| \\|} $text
}

proc table {header rows} {
    set lines [list "| [join [lmap word $header {cell $word}] { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap word $row {cell $word}] { | }] |"
    }
    return [join $lines \n]
}

proc listing {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc code {text} {
    return "`$text`"
}

# PORTS AND CONDITIONS

# Ports of a subcircuit, read from its SPICE file, so that the pin table cannot drift
# from the netlist.
proc subcircuit_ports {path name} {
    foreach line [split [recorded::slurp $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $line -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "$path holds no subcircuit $name"
}

proc module_ports {path} {
    set ports {}
    foreach {-> name} [regexp -all -inline {(?:input|output)\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)} [recorded::slurp $path]] {
        lappend ports $name
    }
    if {[llength $ports] == 0} {
        error "$path declares no port"
    }
    return $ports
}

proc check_pins {pins ports where} {
    foreach pin $pins {
        regsub {\[.*$} $pin {} base
        set present [expr {$base in $ports || "${base}0" in $ports || "${base}3" in $ports}]
        if {!$present} {
            error "the pin table names $pin, which is no port of $where ([join $ports { }])"
        }
    }
}

proc range_of {values unit} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low == $high} {
        return "$low $unit"
    }
    return "$low to $high $unit"
}

# RECORDED RUNS

proc load_runs {} {
    global results rows
    set path [file join $results runs.csv]
    if {![file exists $path]} {
        error "$path is missing: no signoff run is recorded (make record RUN=... VIEW=...)"
    }
    set runs [recorded::records [recorded::read_csv $path] $path {file view extracted schematic finished command commit}]
    if {[llength $runs] == 0} {
        error "$path lists no run"
    }
    set verdicts_path [file join $results verdicts.csv]
    set verdicts [recorded::records [recorded::read_csv $verdicts_path] $verdicts_path {file row status text}]
    set names [lmap row $rows {dict get $row name}]

    set loaded {}
    foreach run $runs {
        set file [dict get $run file]
        set path [file join $results $file]
        set table [recorded::read_csv $path]
        if {[llength [dict get $table comments]] == 0} {
            error "$path has no first line saying which run it comes from"
        }
        if {[dict get $run view] ni {extracted schematic}} {
            error "[file join $results runs.csv]: $file has the view '[dict get $run view]'"
        }
        dict set run figures [recorded::figures $table $path]
        set judged {}
        foreach verdict $verdicts {
            if {[dict get $verdict file] ne $file} {
                continue
            }
            if {[dict get $verdict status] ni {met missed {not measured}}} {
                error "$verdicts_path: $file row [dict get $verdict row] has the status '[dict get $verdict status]'"
            }
            dict set judged [dict get $verdict row] [list [dict get $verdict status] [dict get $verdict text]]
        }
        foreach entry [dict get $run figures] {
            set row [dict get $entry row]
            if {$row ni $names} {
                error "$path gives $row, which is no row of the configuration"
            }
            if {![dict exists $judged $row]} {
                error "$verdicts_path holds no verdict of $file on $row"
            }
        }
        dict set run verdicts $judged
        lappend loaded $run
    }
    return $loaded
}

proc bench_of {row} {
    lindex [split [dict get $row figure] .] 0
}

# Cells that a bench simulates: its own list for a command bench, or the .include files
# of its deck, followed down.
proc bench_cells {name} {
    global benches
    if {![dict exists $benches $name]} {
        return {}
    }
    set bench [dict get $benches $name]
    if {[dict exists $bench cell]} {
        return [dict get $bench cell]
    }
    if {![dict exists $bench deck]} {
        return {}
    }
    set found {}
    set queue [list [dict get $bench deck]]
    while {[llength $queue]} {
        set queue [lassign $queue path]
        foreach line [split [recorded::slurp $path] \n] {
            if {[regexp {^\s*\.include\s+(\S+)} $line -> included]} {
                set included [file normalize [file join [file dirname $path] $included]]
                set cell [file rootname [file tail $included]]
                if {$cell ni $found} {
                    lappend found $cell
                    lappend queue $included
                }
            }
        }
    }
    return $found
}

# What a row's figure comes from, when it is not the run's netlist.
proc row_source {row drawn} {
    global sources
    set bench [bench_of $row]
    if {[dict exists $sources $bench]} {
        return [dict get $sources $bench]
    }
    set cells [bench_cells $bench]
    if {[llength $cells] == 0 || [llength $drawn] == 0} {
        return ""
    }
    foreach cell $cells {
        if {$cell in $drawn} {
            return ""
        }
    }
    return "schematic"
}

proc statistic_text {statistic} {
    if {[regexp {^3sigma of (\d+) samples$} $statistic -> count]} {
        return "3 sigma of $count samples"
    }
    return $statistic
}

proc entry_text {entry row} {
    set values [lmap value [dict get $entry values] {recorded::figure $value $row}]
    return [join $values " to "]
}

proc describe_netlist {runs} {
    set extracted {}
    set schematic {}
    foreach run $runs {
        foreach cell [dict get $run extracted] {
            if {$cell ni $extracted} { lappend extracted $cell }
        }
        foreach cell [dict get $run schematic] {
            if {$cell ni $schematic && $cell ni $extracted} { lappend schematic $cell }
        }
    }
    set schematic [lsort $schematic]
    if {[llength $extracted]} {
        return "extracted core ([listing [lmap cell $extracted {code $cell}]] from the drawn layout, [listing [lmap cell $schematic {code $cell}]] on their schematics)"
    }
    return "schematic (every block on its schematic: [listing [lmap cell $schematic {code $cell}]])"
}

proc describe_runs {runs} {
    set parts {}
    set days {}
    foreach run $runs {
        lassign [dict get $run finished] day time zone
        lappend days $day
        lappend parts "[code [dict get $run command]] ($time $zone)"
    }
    set days [lsort -unique $days]
    set commits [lsort -unique [lmap run $runs {string range [dict get $run commit] 0 9}]]
    set word [expr {[llength $runs] > 1 ? "Runs" : "Run"}]
    return "$word [listing $parts], finished on [listing $days] and recorded at checkout [listing $commits]. Netlist: [describe_netlist $runs]."
}

# One table of a view: its rows, with a cell for every corner, and signoff's verdict.
proc view_table {view runs} {
    global rows corners drawn_cells
    set names [lmap corner $corners {dict get $corner name}]
    set chosen {}
    foreach run $runs {
        if {[dict get $run view] eq $view} {
            lappend chosen $run
        }
    }
    if {[llength $chosen] == 0} {
        return [list "" {}]
    }

    set at {}
    set judged {}
    set covered {}
    foreach run $chosen {
        foreach entry [dict get $run figures] {
            set key [list [dict get $entry row] [dict get $entry corner]]
            if {[dict exists $at $key]} {
                error "[dict get $entry row] at [dict get $entry corner] is recorded twice for the $view view"
            }
            if {[dict get $entry corner] ni $names} {
                error "[dict get $run file] gives [dict get $entry row] at [dict get $entry corner], which is no corner of the configuration"
            }
            dict set at $key $entry
            dict set covered [dict get $run file] [dict get $entry corner] 1
        }
        dict for {name verdict} [dict get $run verdicts] {
            dict lappend judged $name [list [dict get $run file] {*}$verdict]
        }
    }

    set header [list Row Spec]
    foreach name $names {
        lappend header [expr {$name eq [lindex $names 0] ? "$name (typical)" : $name}]
    }
    lappend header Met
    set lines {}
    set absent {}
    set unmeasured {}
    set shown {}
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $judged $name]} {
            lappend absent $name
            continue
        }
        set statuses {}
        set withheld {}
        foreach verdict [dict get $judged $name] {
            lassign $verdict file status text
            lappend statuses $status
            if {$status eq "not measured"} {
                set where [dict keys [dict get $covered $file]]
                lappend withheld {*}$where
                lappend unmeasured [list $name $text [expr {[llength $where] < [llength $names] ? $where : ""}]]
            }
        }
        set label [code $name]
        set notes {}
        set statistic ""
        set cells {}
        foreach corner $names {
            if {[dict exists $at [list $name $corner]]} {
                set entry [dict get $at [list $name $corner]]
                lappend cells [entry_text $entry $row]
                if {[dict get $entry statistic] ne ""} {
                    set statistic [dict get $entry statistic]
                }
            } elseif {$corner in [recorded::row_corners $row $corners] && $corner in $withheld} {
                lappend cells "no value"
            } else {
                lappend cells ""
            }
        }
        if {$statistic ne ""} { lappend notes [statistic_text $statistic] }
        set kind [recorded::row_kind $row]
        if {$kind ne "binding"} { lappend notes $kind }
        set source [row_source $row $drawn_cells]
        if {$source ne "" && ($source ne "schematic" || $view ne "schematic")} { lappend notes $source }
        if {[llength $notes]} { append label " ([join $notes {, }])" }

        if {"missed" in $statuses} {
            set met "**no**"
        } elseif {"not measured" in $statuses} {
            set met "**no value**"
        } else {
            set met yes
        }
        lappend lines [list $label [recorded::limit_text $row] {*}$cells $met]
        lappend shown $name
    }
    set text [table $header $lines]
    append text "\n\n[describe_runs $chosen]"
    if {[llength $absent]} {
        append text " Not run in this view: [listing [lmap name $absent {code $name}]]."
    }
    if {[llength $unmeasured]} {
        append text "\n\nRows without a value, with signoff's reason:\n"
        foreach pair $unmeasured {
            lassign $pair name reason where
            regsub {; see \S+$} $reason {} reason
            regsub { \(only: [^)]*\)} $reason {} reason
            if {$reason eq ""} {
                set reason "the bench printed no figure for it"
            }
            set label [code $name]
            if {$where ne ""} {
                append label " at [listing $where]"
            }
            append text "\n- $label: $reason"
        }
    }
    return [list $text $shown $at]
}

# Worst of a row over the given corners, as text.
proc worst_text {row at corners} {
    set pairs {}
    set name [dict get $row name]
    foreach corner $corners {
        foreach value [dict get [dict get $at [list $name $corner]] values] {
            lappend pairs [list $corner $value]
        }
    }
    lassign [recorded::worst $row $pairs] value corner
    return "[recorded::figure $value $row] at $corner"
}

proc comparison {extracted schematic} {
    global rows corners
    lassign $extracted -> shown_extracted at_extracted
    lassign $schematic -> shown_schematic at_schematic
    set names [lmap corner $corners {dict get $corner name}]
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $row min] && ![dict exists $row max]} {
            continue
        }
        set common {}
        foreach corner $names {
            if {[dict exists $at_extracted [list $name $corner]] && [dict exists $at_schematic [list $name $corner]]} {
                lappend common $corner
            }
        }
        if {[llength $common] == 0} {
            continue
        }
        set where [expr {[llength $common] == [llength $names] ? "all [llength $names]" : [join $common {, }]}]
        lappend lines [list [code $name] [recorded::limit_text $row] \
            [worst_text $row $at_extracted $common] [worst_text $row $at_schematic $common] $where]
    }
    if {[llength $lines] == 0} {
        return ""
    }
    return [table {Row Spec "Extracted core, worst" "Schematic, worst" Corners} $lines]
}

# OTHER RECORDED TABLES

proc provenance {path comments} {
    if {[llength $comments] == 0 || [string trim [lindex $comments 0]] eq ""} {
        error "$path has no first line saying which run it comes from"
    }
    set line [lindex $comments 0]
    if {![regexp -nocase {model|schematic|extract|layout|rtl|routed} $line]} {
        error "$path does not say whether its figures come from the model, the schematic or the extracted layout: '$line'"
    }
    return $line
}

proc shown_number {text} {
    if {[recorded::number $text] && [regexp {[.eE]} $text]} {
        return [format %.4g $text]
    }
    return $text
}

# A small table of any recorded file: CSV, 'name = value' lines, or columns under a
# header line. Its leading comment lines say where it comes from.
proc any_table {path} {
    set lines [split [string trimright [recorded::slurp $path] \n] \n]
    set comments {}
    while {[llength $lines] && [string index [lindex $lines 0] 0] eq "#"} {
        set lines [lassign $lines line]
        lappend comments [string trim [string range $line 1 end]]
    }
    set source [provenance $path $comments]
    set body [lsearch -all -inline -not -regexp $lines {^\s*$}]
    if {[llength $body] == 0} {
        error "$path holds no figure"
    }
    if {[string first , [lindex $body 0]] >= 0} {
        set table [recorded::read_csv $path]
        set header [dict get $table header]
        set rows [dict get $table rows]
    } elseif {[llength [lsearch -all -regexp $body {^\s*\w+\s*=\s*\S+\s*$}]] == [llength $body]} {
        set header {Figure Value}
        set rows [lmap line $body {regexp -inline -all {[^=\s]+} $line}]
    } else {
        set header [regexp -all -inline {\S+} [lindex $body 0]]
        set rows {}
        set number 0
        foreach line [lrange $body 1 end] {
            incr number
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != [llength $header]} {
                error "$path: cannot read '$line'"
            }
            lappend rows $fields
        }
    }
    set total [llength $rows]
    set rows [lmap fields [lrange $rows 0 39] {lmap field $fields {shown_number $field}}]
    set text [table $header $rows]
    if {$total > 40} {
        append text "\n\nThe first 40 of its $total lines are shown."
    }
    return [list $text $source]
}

proc row_named {name} {
    global rows
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row of the configuration is named $name"
}

# SECTIONS

proc section_description {} {
    return [join {
        "Metquad is a power-gated band-pass filter macro for the on-die supply-noise monitor of a server processor, built with the 1.8 V devices of SKY130. It senses a core supply through a MIM capacitor, turns it into a current in a degenerated PMOS transconductor (`gm_in`) and filters that current in a current-mode biquad of three current-controlled conveyors (CCCII) and two grounded capacitors. A 4-bit code sets the conveyors' bias and so the centre frequency f0, while Q is set by the capacitor ratio, sqrt(C2/C3) = 2 by design. The band-pass current drives a 6-bit flash ADC (`adc6`) through its 1 kOhm termination, and the encoder `enc6` turns the comparator outputs into a registered binary code. The `pd` pin gates every bias but the reference branch of the bias DAC, which keeps sinking the 10 uA at `iref`, and holds the capacitors in a known state."
        "Every figure below comes from a recorded run, and the line under each table or figure names that run and its netlist: the extracted core (the filter core `fcore` as drawn in Magic and extracted, the other blocks on their schematics), the schematic, or the real-number model."
    } \n\n]
}

proc section_pins {} {
    set filter {
        {vsense input "sensed core supply, AC-coupled through the input capacitor of gm_in" vdda}
        {code[3:0] input "tuning code; the DAC sets I02 = I03 = (code + 1) units and I01 = 2 I02" vdda}
        {iref input "reference current into the bias DAC" vdda}
        {pd input "power-down when high: every bias off but the reference branch, which keeps sinking the 10 uA at iref; capacitors held" vdda}
        {hp output "high-pass current, into 1 kOhm to the ADC's mid-supply" vdda}
        {bp output "band-pass current, into the ADC input" vdda}
        {lp output "low-pass current, into 1 kOhm to the ADC's mid-supply" vdda}
        {vdda supply "filter supply" vdda}
        {vssa ground "ground of the filter and the ADC" vdda}
    }
    set converter {
        {in input "band-pass current into the 1 kOhm termination to mid-supply" "ADC supply"}
        {clk input "sample clock, 250 MS/s" "ADC supply"}
        {pd input "power-down when high" "ADC supply"}
        {th[62:0] output "comparator outputs to the encoder" "ADC supply"}
        {vdda supply "ADC supply, its own pin at the filter's voltage" "ADC supply"}
        {vssa ground "ground" "ADC supply"}
    }
    set encoder {
        {clk input "the ADC clock" vccd}
        {rst_n input "reset, active low" vccd}
        {th[62:0] input "thermometer code; registered on the clock edge after the one that made it" vccd}
        {dout[5:0] output "binary code, registered" vccd}
    }
    check_pins [lmap pin $filter {lindex $pin 0}] [subcircuit_ports cells/metquad.spice metquad] "metquad in cells/metquad.spice"
    check_pins [lmap pin $converter {lindex $pin 0}] [subcircuit_ports cells/adc6.spice adc6] "adc6 in cells/adc6.spice"
    check_pins [lmap pin $encoder {lindex $pin 0}] [module_ports rtl/enc6.sv] "enc6 in rtl/enc6.sv"

    set rows {}
    foreach {block pins} [list metquad $filter adc6 $converter enc6 $encoder] {
        foreach pin $pins {
            lassign $pin name direction function domain
            lappend rows [list "[code $name]" $direction $function $domain]
        }
    }
    set lines {}
    lappend lines "The filter macro `metquad`, the flash ADC `adc6` and the encoder `enc6` are three blocks with their own pins. The filter runs on vdda, the ADC on its own supply pin at the same voltage, and the encoder on vccd, so the filter's power figures count the filter alone."
    lappend lines ""
    lappend lines "### Filter, `metquad`" "" [table {Pin Direction Function Domain} [lrange $rows 0 8]] ""
    lappend lines "### Flash ADC, `adc6`" "" [table {Pin Direction Function Domain} [lrange $rows 9 14]] ""
    lappend lines "### Encoder, `enc6`" "" [table {Pin Direction Function Domain} [lrange $rows 15 end]]
    return [join $lines \n]
}

proc section_conditions {} {
    global corners
    set supplies [lmap corner $corners {dict get $corner vdd}]
    set logic {}
    foreach corner $corners {
        if {![dict exists $corner params vccd]} {
            error "corner [dict get $corner name] sets no vccd"
        }
        lappend logic [dict get $corner params vccd]
    }
    set temperatures [lmap corner $corners {dict get $corner temp}]

    set reference ""
    foreach line [split [recorded::slurp benches/rig.spice] \n] {
        if {[regexp {^iref\s+\S+\s+iref\s+(\d+(?:\.\d+)?)u\s*$} $line -> microamps]} {
            set reference "$microamps uA"
        }
    }
    if {$reference eq ""} {
        error "benches/rig.spice holds no reference source 'iref ... iref NNu'"
    }

    set lines {}
    lappend lines [table {Condition Range} [list \
        [list "Filter supply vdda" [range_of $supplies V]] \
        [list "ADC supply" "equal to vdda, on its own pin"] \
        [list "Encoder supply vccd" [range_of $logic V]] \
        [list "Temperature" [range_of $temperatures C]] \
        [list "Reference current into iref" $reference] \
        [list "Tuning code" "0 to 15"]]]
    lappend lines ""
    lappend lines "Every figure is taken at one of five corners of process, supply and temperature. Resistors and capacitors take the kit's high or low corner where the table says so, and their typical values otherwise."
    lappend lines ""
    set rows {}
    foreach corner $corners {
        set passives {}
        foreach key {res cap} label {resistors capacitors} {
            if {[dict exists $corner $key]} {
                lappend passives "$label [dict get $corner $key]"
            }
        }
        lappend rows [list [dict get $corner name] [dict get $corner process] \
            "[dict get $corner vdd] V" "[dict get $corner params vccd] V" "[dict get $corner temp] C" \
            [expr {[llength $passives] ? [join $passives {, }] : "typical"}]]
    }
    lappend lines [table {Corner Process "vdda and ADC supply" vccd Temperature "Resistors and capacitors"} $rows]
    return [join $lines \n]
}

proc section_results {runs} {
    set lines {}
    lappend lines "Limits of binding and stretch rows are the specification's, and project rows carry the project's own. A blank cell is a corner at which the row is not specified or was not run. A sampled row gives the low and high ends of 3 sigma over its mismatch samples. Met is signoff's verdict on the recorded runs, and a row that signoff could not measure is marked as having no value. A row marked schematic simulates no drawn block, so its figures are schematic figures in both views."
    set extracted [view_table extracted $runs]
    set schematic [view_table schematic $runs]
    foreach view {extracted schematic} result [list $extracted $schematic] title {"Extracted core" "Schematic"} {
        lappend lines "" "### $title" ""
        if {[lindex $result 0] eq ""} {
            lappend lines "No run of the $view view is recorded."
        } else {
            lappend lines [lindex $result 0]
        }
    }
    if {[lindex $extracted 0] ne "" && [lindex $schematic 0] ne ""} {
        set compared [comparison $extracted $schematic]
        if {$compared ne ""} {
            lappend lines "" "### Schematic against extracted" ""
            lappend lines "Worst value of each row over the corners recorded in both views, from the runs named above. The core's schematic holds no wiring capacitance, so its f0 comes out higher than that of the extracted core." ""
            lappend lines $compared
        }
    }
    lappend lines "" "### Notes on rows" ""
    lappend lines "- `pd_current` counts vdda alone. The 10 uA into `iref` keeps flowing in power-down."
    lappend lines "- `loop_damping_codes` is missed. After a kick the low codes hold an oscillation that does not decay: code 0 at typical process (codes 0 and 1 at 1.71 V and 105 C), codes 0 to 4 at ff_1v89_105 (code 0 with high resistors and capacitors), codes 0 and 1 at ff, 1.71 V and 0 C, and codes 0 to 2 at ff, 1.89 V and 0 C. Code 0 at ss_1v71_105 loses under 4% of its swing in 5 us. These cases were seen on the extracted core with nominal devices, in transients of 1.2 us (5 us at ss_1v71_105) after the `ring` bench's own kick (development runs, 2026-12-25). On the schematic, codes 0 and 1 at ff_1v89_105 hold an oscillation the same way. The `ring` bench compares two windows two periods apart, so an oscillation that keeps its size can pass there as a slow decay with a large ring-down Q."
    global rows
    set described {}
    foreach row $rows {
        lappend described [list [code [dict get $row name]] [recorded::row_kind $row] \
            [expr {[dict exists $row about] ? [dict get $row about] : ""}]]
    }
    lappend lines "" "### Rows" "" [table {Row Kind Measures} $described]
    return [join $lines \n]
}

proc figure_caption {plot number} {
    global results
    set text "*Figure $number.* [dict get $plot caption]"
    if {[dict get $plot bench] ne ""} {
        set netlist [expr {[dict get $plot view] eq "extracted" ? "the extracted core" : "the schematic"}]
        append text " Bench [code [dict get $plot bench]] at [dict get $plot corner] on $netlist, nominal devices, run on [dict get $plot finished] by [code [dict get $plot command]]."
    } else {
        set parts {}
        foreach file [dict get $plot source] {
            set path [file join $results $file]
            lappend parts "[code $file] ([provenance $path [dict get [recorded::read_csv $path] comments]])"
        }
        append text " Plotted from the recorded [join $parts {, and from }]."
    }
    return $text
}

proc picture {plot number} {
    set alt [lindex [split [dict get $plot caption] .\;] 0]
    return "!\[$alt\]([dict get $plot png])\n\n[figure_caption $plot $number]\n"
}

proc load_plots {} {
    global results pictures
    set path [file join $results plots.csv]
    if {![file exists $path]} {
        return {}
    }
    set plots [recorded::records [recorded::read_csv $path] $path {png bench corner view finished command source caption}]
    foreach plot $plots {
        if {![file exists [file join $pictures [dict get $plot png]]]} {
            error "$path names [dict get $plot png], and [file join $pictures [dict get $plot png]] is missing"
        }
        # A plot of a recorded table takes its view from that table's own first line.
        if {[dict get $plot bench] eq ""} {
            if {[llength [dict get $plot source]] == 0} {
                error "$path: [dict get $plot png] names neither a bench nor a recorded table"
            }
            foreach file [dict get $plot source] {
                if {![file exists [file join $results $file]]} {
                    error "$path: [dict get $plot png] is plotted from [file join $results $file], which is missing"
                }
            }
        } elseif {[dict get $plot view] ni {extracted schematic}} {
            error "$path: [dict get $plot png] has the view '[dict get $plot view]'"
        }
    }
    return $plots
}

proc section_sweeps {plots} {
    global results figure_number
    set lines {}
    set files [lsort [glob -nocomplain -directory $results sweep_*.csv]]
    set files [lsearch -all -inline -not -glob $files *sweep_model_*]
    if {[llength $files] == 0} {
        return "No transistor code sweep is recorded."
    }
    foreach path $files {
        regexp {sweep_(.+)\.csv$} $path -> corner
        set table [recorded::read_csv $path]
        set source [provenance $path [dict get $table comments]]
        set rows {}
        foreach record [recorded::records $table $path {code f0_mhz q status}] {
            if {[dict get $record status] eq "measured"} {
                lappend rows [list [dict get $record code] [shown_number [dict get $record f0_mhz]] [shown_number [dict get $record q]]]
            } else {
                lappend rows [list [dict get $record code] [dict get $record status] ""]
            }
        }
        lappend lines "### f0 and Q against code at $corner" ""
        foreach plot $plots {
            if {[dict get $plot bench] eq "" && [file tail $path] in [dict get $plot source]} {
                lappend lines [picture $plot [incr figure_number]]
            }
        }
        lappend lines [table {Code "f0 (MHz)" Q} $rows] "" "Recorded in [code [file tail $path]]: $source." ""
    }
    return [string trimright [join $lines \n]]
}

proc section_figures {plots} {
    global figure_number pictures
    set lines {}
    foreach plot $plots {
        if {[dict get $plot bench] eq ""} {
            continue
        }
        lappend lines [picture $plot [incr figure_number]]
    }
    if {[llength $lines] == 0} {
        lappend lines "No waveform plot is recorded: `make plots` makes them." ""
    }
    set layout [file join $pictures fcore_layout.png]
    if {![file exists $layout]} {
        error "$layout is missing (make layout-png)"
    }
    lappend lines {![The drawn filter core fcore](fcore_layout.png)} "" \
        "*Figure [incr figure_number].* The filter core `fcore` as drawn: the three conveyors and the block of hold switches and leads side by side, above the array of MIM units of C2 and C3, C3's units at its centre. Drawn by `make layout` and pictured by `make layout-png` from the layout, not from a simulation."
    return [join $lines \n]
}

proc section_adc {} {
    global results
    set files [lsort [glob -nocomplain -directory $results adc_ramp_*.txt]]
    if {[llength $files] == 0} {
        return "No ADC ramp is recorded."
    }
    set names {
        lsb_mv {"LSB" mV}
        dnl_max_lsb {"Largest DNL" LSB}
        inl_max_lsb {"Largest INL" LSB}
        missing_codes {"Missing codes" ""}
        backward_steps {"Backward steps" ""}
    }
    set lines {}
    foreach path $files {
        regexp {adc_ramp_(.+)\.txt$} $path -> corner
        set text [split [string trimright [recorded::slurp $path] \n] \n]
        set comments {}
        foreach line $text {
            if {[string index $line 0] eq "#"} {
                lappend comments [string trim [string range $line 1 end]]
            }
        }
        set source [provenance $path $comments]
        set figures {}
        set notes {}
        foreach comment [lrange $comments 1 end] {
            if {[regexp {^\w+ = \S+(, \w+ = \S+)*$} $comment]} {
                foreach {-> name value} [regexp -all -inline {(\w+) = ([^,\s]+)} $comment] {
                    if {![recorded::number $value]} {
                        error "$path: $name is '$value'"
                    }
                    dict set figures $name $value
                }
            } else {
                lappend notes $comment
            }
        }
        if {[dict size $figures] == 0} {
            error "$path holds no line of figures"
        }
        # The last transition has no width, so its DNL is written as '-'.
        set body [lsearch -all -inline -not -regexp $text {^#|^\s*$}]
        foreach line [lrange $body 1 end] {
            foreach word [regexp -all -inline {\S+} $line] {
                if {![recorded::number $word] && $word ne "-"} {
                    error "$path: cannot read '$line'"
                }
            }
        }
        set rows {}
        dict for {name value} $figures {
            if {[dict exists $names $name]} {
                lassign [dict get $names $name] label unit
            } else {
                set label $name
                set unit ""
            }
            lappend rows [list $label [string trim "[shown_number $value] $unit"]]
        }
        lappend lines "### Static linearity at $corner" "" [table {Figure Value} $rows] ""
        lappend lines "Recorded in [code [file tail $path]]: $source. [join [lmap note $notes {string toupper $note 0 0}] {. }]." ""
    }
    return [string trimright [join $lines \n]]
}

proc section_crossings {} {
    global results
    set path [file join $results crossings.csv]
    if {![file exists $path]} {
        return "No run at the crossings is recorded."
    }
    set table [recorded::read_csv $path]
    set source [provenance $path [dict get $table comments]]
    set records [recorded::records $table $path {bench corner view status figures rows_met rows_missed rows_unjudged}]
    set corners [lsort -unique [lmap record $records {dict get $record corner}]]
    set failed {}
    set binding {}
    set others {}
    set plain_benches {}
    foreach record $records {
        set status [dict get $record status]
        set view [dict get $record view]
        if {$view ni {extracted schematic}} {
            error "$path: [dict get $record bench] at [dict get $record corner] has the view '$view'"
        }
        if {$view eq "schematic" && [dict get $record bench] ni $plain_benches} {
            lappend plain_benches [dict get $record bench]
        }
        if {$status ne "ran"} {
            lappend failed [list [dict get $record bench] [dict get $record corner] $view $status]
        }
        set missed [dict get $record rows_missed]
        if {$missed eq ""} {
            continue
        }
        foreach part [split [string map {"; " \x1f} $missed] \x1f] {
            if {![regexp {^(\w+)(?: \((project|stretch)\))? (\S+)(?: \(([^)]*)\))?} $part -> name kind value limit]} {
                error "$path: cannot read the missed row '$part'"
            }
            if {$kind eq ""} {
                set row [row_named $name]
                if {![recorded::number $value]} {
                    error "$path: $name at [dict get $record corner] is '$value'"
                }
                set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
                lappend binding [list [code $name] [dict get $record bench] [dict get $record corner] $view \
                    [string trim "[recorded::figure $value $row] $unit"] [recorded::limit_text $row]]
            } else {
                dict lappend others "[code $name] ($kind)" [dict get $record corner]
            }
        }
    }
    # signoff names the blocks it ran on their schematics, so a drawn block left out of
    # every such list was simulated from its layout.
    global drawn_cells
    set plain {}
    set said [expr {[regexp {in view extracted signoff says: (.*)$} $source -> said] ? $said : $source}]
    foreach {-> listed} [regexp -all -inline {Schematic of ([^;]+)} $said] {
        lappend plain {*}[regexp -all -inline {\w+} $listed]
    }
    set extracted [lmap cell $drawn_cells {expr {$cell in $plain ? [continue] : [code $cell]}}]
    set netlist [expr {[llength $extracted] ? "the extracted core ([listing $extracted] from its layout, the other blocks on their schematics)" : "the schematic"}]
    set lines {}
    set also ""
    if {[llength $plain_benches]} {
        set also " The [listing [lmap bench $plain_benches {code $bench}]] [expr {[llength $plain_benches] > 1 ? {benches} : {bench}}] also ran with every block on its schematic."
    }
    lappend lines "Each block's shortest bench also ran at [llength $corners] crossings of the specification's ranges that the corners do not name, on $netlist with nominal devices.$also Recorded in [code crossings.csv]: $source."
    lappend lines ""
    if {[llength $binding]} {
        lappend lines [table {Row Bench Crossing Netlist Value Spec} $binding] ""
    } else {
        lappend lines "No binding row is missed at the crossings." ""
    }
    if {[dict size $others]} {
        lappend lines "Project and stretch rows missed at the crossings:" ""
        dict for {name where} $others {
            lappend lines "- $name at [llength [lsort -unique $where]] of [llength $corners]"
        }
        lappend lines ""
    }
    if {[llength $failed]} {
        lappend lines "Runs that gave no figure:" ""
        foreach run $failed {
            lassign $run bench corner view status
            lappend lines "- [code $bench] at $corner ($view): $status"
        }
        lappend lines ""
    }
    return [string trimright [join $lines \n]]
}

proc section_model {} {
    global results corners
    set fitted [lsort [glob -nocomplain -directory $results model_*.csv]]
    set sweeps [lsort [glob -nocomplain -directory $results sweep_model_*.csv]]
    set spectra [lsort [glob -nocomplain -directory $results spectrum_model_*.csv]]
    if {[llength $fitted] + [llength $sweeps] + [llength $spectra] == 0} {
        return "The real-number model's figures are not recorded: results/ holds no fitted table (model_CORNER.csv), no model code sweep (sweep_model_CORNER.csv) and no long spectrum (spectrum_model_CORNER.csv). No figure in this datasheet comes from the model."
    }
    set names [lmap corner $corners {dict get $corner name}]
    set lines {}
    lappend lines "These figures come from simulations of the real-number SystemVerilog model, not from transistors. The model is fitted at each corner from block runs of the extracted core, and the row model_f0 above compares its band-pass f0 with the transistors at codes 0, 8 and 15." ""

    # CODE SWEEP, ONE COLUMN PAIR A CORNER
    if {[llength $sweeps]} {
        set header {Code}
        set columns {}
        set sources {}
        foreach corner $names {
            set path [file join $results sweep_model_$corner.csv]
            if {![file exists $path]} continue
            set table [recorded::read_csv $path]
            set records [recorded::records $table $path {code f0_mhz q gain_bp_ms noise_nv_rthz wake_ns status}]
            if {[llength $records] != 16} {
                error "$path holds [llength $records] codes, not 16"
            }
            lappend header "f0 (MHz), $corner" "Q, $corner"
            lappend columns $corner $records
            lappend sources "[code [file tail $path]]: [provenance $path [dict get $table comments]]"
        }
        set rows {}
        for {set code 0} {$code < 16} {incr code} {
            set row [list $code]
            foreach {corner records} $columns {
                set record [lindex $records $code]
                if {[dict get $record code] != $code} {
                    error "sweep_model_$corner.csv: row [expr {$code + 1}] is not code $code"
                }
                lappend row [recorded::figure [dict get $record f0_mhz]] [recorded::figure [dict get $record q]]
            }
            lappend rows $row
        }
        lappend lines "### f0 and Q against code" "" [table $header $rows] "" "Model figures, recorded in [lindex $sources 0], and in the files of the same name at the other corners." ""

        set rows {}
        foreach {corner records} $columns {
            set record [lindex $records 8]
            lappend rows [list $corner [recorded::figure [dict get $record gain_bp_ms]] \
                [recorded::figure [dict get $record noise_nv_rthz]] [recorded::figure [dict get $record wake_ns]]]
        }
        lappend lines "### Code 8" "" [table {Corner {BP gain at f0 (mS)} {Input noise (nV/rtHz)} {Wake-up (ns)}} $rows] "" \
            "Model figures from the same sweeps. The model's wake-up holds the input path's release delay from its block run and adds the biquad's own settling, so it differs from the transistor figure of the row wakeup_code8." ""
    }

    # LONG SPECTRUM
    if {[llength $spectra]} {
        set rows {}
        set sources {}
        foreach corner $names {
            set path [file join $results spectrum_model_$corner.csv]
            if {![file exists $path]} continue
            set table [recorded::read_csv $path]
            set values {}
            foreach record [recorded::records $table $path {figure value unit}] {
                dict set values [dict get $record figure] [dict get $record value]
            }
            foreach name {tone sndr sfdr enob} {
                if {![dict exists $values $name]} {
                    error "$path has no $name"
                }
            }
            lappend rows [list $corner [dict get $values tone] [dict get $values sndr] [dict get $values sfdr] [dict get $values enob]]
            lappend sources "[code [file tail $path]]: [provenance $path [dict get $table comments]]"
        }
        lappend lines "### Band-pass output through the 6-bit quantiser, code 8" "" \
            [table {Corner {Tone (MHz)} {SNDR (dB)} {SFDR (dB)} {ENOB (bits)}} $rows] "" "Model figures, recorded in [lindex $sources 0], and in the files of the same name at the other corners." ""
    }

    # FITTED TABLES
    if {[llength $fitted]} {
        lappend lines "### Fitted tables" "" "The fitted parameters of each code (f0, Q, output gains, input noise, wake-up, DAC current, Rx, z gains and lag of each conveyor, node capacitances) are in [listing [lmap path $fitted {code [file tail $path]}]]." ""
    }
    return [string trimright [join $lines \n]]
}

proc section_others {known} {
    global results
    set lines {}
    foreach path [lsort [glob -nocomplain -directory $results *]] {
        set name [file tail $path]
        if {$name in $known} {
            continue
        }
        lassign [any_table $path] text source
        lappend lines "### [file tail $path]" "" $text "" "Recorded in [code $name]: $source." ""
    }
    return [string trimright [join $lines \n]]
}

# DATASHEET

if {[catch {
    set configuration [recorded::config $config]
    set corners [dict get $configuration corners]
    set rows [dict get $configuration rows]
    set drawn_cells [dict get $configuration drawn]
    set benches [dict get $configuration benches]
    set runs [load_runs]
    set plots [load_plots]
    set figure_number 0

    set known {runs.csv verdicts.csv plots.csv crossings.csv}
    foreach run $runs {
        lappend known [dict get $run file]
    }
    foreach pattern {sweep_*.csv adc_ramp_*.txt model_*.csv spectrum_model_*.csv} {
        foreach path [glob -nocomplain -directory $results $pattern] {
            lappend known [file tail $path]
        }
    }

    set parts {}
    lappend parts "<!-- written by scripts/datasheet.tcl (make datasheet) from results/ and $config; edit the script, not this file -->"
    lappend parts "# Metquad datasheet" [section_description]
    lappend parts "## Pins" [section_pins]
    lappend parts "## Operating conditions" [section_conditions]
    lappend parts "## Results" [section_results $runs]
    lappend parts "## Code sweep" [section_sweeps $plots]
    lappend parts "## Waveforms and layout" [section_figures $plots]
    lappend parts "## Flash ADC" [section_adc]
    lappend parts "## Crossings" [section_crossings]
    lappend parts "## Model" [section_model]
    set others [section_others $known]
    if {$others ne ""} {
        lappend parts "## Other recorded tables" $others
    }
    set text "[join $parts \n\n]\n"
} message]} {
    puts stderr "datasheet: $message"
    exit 1
}

recorded::spit $out $text
puts "$out written from [llength $runs] recorded runs and [llength $plots] plots"
