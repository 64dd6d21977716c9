namespace eval recorded {
    namespace export *
}

# FILES

proc recorded::slurp {path {translation auto}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    fconfigure $handle -translation $translation
    set text [read $handle]
    close $handle
    return $text
}

# The text goes to a temporary file first, so that a failed run leaves the old file whole.
proc recorded::spit {path text {translation auto}} {
    file mkdir [file dirname $path]
    set temporary $path.new
    set handle [open $temporary w]
    fconfigure $handle -translation $translation
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}

# CSV

# One line of comma-separated fields; a field may be quoted, with "" for a quote.
proc recorded::csv_split {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$char eq "\""} {
            error "a quote inside an unquoted field"
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "a quoted field is not closed"
    }
    lappend fields $field
    return $fields
}

proc recorded::csv_join {fields} {
    set words {}
    foreach field $fields {
        if {[regexp {[,"]|^\s|\s$} $field]} {
            set field "\"[string map {\" \"\"} $field]\""
        }
        lappend words $field
    }
    return [join $words ,]
}

# Leading comment lines, the header and the rows of a CSV file, as a dict. Every row
# has as many fields as the header, and blank lines are allowed only at the end.
proc recorded::read_csv {path} {
    set lines [split [string trimright [slurp $path] \n] \n]
    set comments {}
    while {[llength $lines] && [string index [lindex $lines 0] 0] eq "#"} {
        set lines [lassign $lines line]
        lappend comments [string trim [string range $line 1 end]]
    }
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        error "$path has no header line"
    }
    set header [csv_split [string trimright [lindex $lines 0] \r]]
    set rows {}
    set number [expr {[llength $comments] + 1}]
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[catch {csv_split $line} fields]} {
            error "$path line $number: $fields"
        }
        if {[llength $fields] != [llength $header]} {
            error "$path line $number has [llength $fields] fields, not [llength $header]"
        }
        lappend rows $fields
    }
    return [dict create comments $comments header $header rows $rows]
}

# The rows of a table as dicts keyed by the header, after checking that the header
# holds every wanted column.
proc recorded::records {table path wanted} {
    set header [dict get $table header]
    foreach name $wanted {
        if {$name ni $header} {
            error "$path has no column '$name' (it has: [join $header {, }])"
        }
    }
    set records {}
    foreach fields [dict get $table rows] {
        set record {}
        foreach name $header field $fields {
            dict set record $name $field
        }
        lappend records $record
    }
    return $records
}

proc recorded::number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# SIGN-OFF VALUES

# Figures of a values.csv as written by signoff: one entry for each row and corner, with
# one value, or the low and high ends of the statistic for a sampled row.
proc recorded::figures {table path} {
    set header [dict get $table header]
    if {$header ne {row where value unit netlist}} {
        error "$path: the header is '[join $header ,]', not 'row,where,value,unit,netlist'"
    }
    set entries {}
    set open {}
    set number [expr {[llength [dict get $table comments]] + 1}]
    foreach fields [dict get $table rows] {
        incr number
        lassign $fields row where value unit
        if {![regexp {^\w+$} $row]} {
            error "$path line $number: '$row' is not a row name"
        }
        if {![regexp {^([\w.+-]+)(?:, (.+))?$} $where -> corner statistic]} {
            error "$path line $number: '$where' names no corner"
        }
        if {![number $value]} {
            error "$path line $number: '$value' is not a number"
        }
        set key [list $row $corner]
        if {$open ne ""} {
            if {[dict get $open key] ne $key || [dict get $open statistic] ne $statistic} {
                error "$path line $number: the statistic of [join [dict get $open key] { at }] has one end only"
            }
            dict lappend open values [expr {double($value)}]
            lappend entries [dict remove $open key]
            set open {}
            continue
        }
        foreach entry $entries {
            if {[dict get $entry row] eq $row && [dict get $entry corner] eq $corner} {
                error "$path line $number: $row at $corner is given twice"
            }
        }
        set entry [dict create row $row corner $corner statistic $statistic \
            values [list [expr {double($value)}]] unit $unit]
        if {$statistic eq ""} {
            lappend entries $entry
        } else {
            set open [dict merge $entry [dict create key $key]]
        }
    }
    if {$open ne ""} {
        error "$path: the statistic of [join [dict get $open key] { at }] has one end only"
    }
    return $entries
}

# CONFIGURATION

# A value of the TOML subset that the configurations use: strings, numbers, booleans,
# arrays of those, and inline tables of them.
proc recorded::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(?:#.*)?$} $text -> string]} {
        return [subst -nocommands -novariables $string]
    }
    regsub {\s*#[^"\]\}]*$} $text {} text
    if {[regexp {^\[(.*)\]$} $text -> inside]} {
        set items {}
        foreach item [toml_items $inside] {
            lappend items [toml_value $item]
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> inside]} {
        set table {}
        foreach item [toml_items $inside] {
            if {![regexp {^\s*(\w+)\s*=\s*(.+)$} $item -> key value]} {
                error "cannot read '$item' in an inline table"
            }
            dict set table $key [toml_value $value]
        }
        return $table
    }
    if {$text in {true false} || [number $text]} {
        return $text
    }
    error "cannot read the value '$text'"
}

# Items of an array or inline table, split at the commas outside strings and brackets.
proc recorded::toml_items {text} {
    set items {}
    set item ""
    set depth 0
    set quoted 0
    foreach char [split $text ""] {
        if {$quoted} {
            if {$char eq "\""} { set quoted 0 }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char in {[ \{}} {
            incr depth
        } elseif {$char in {] \}}} {
            incr depth -1
        } elseif {$char eq "," && $depth == 0} {
            lappend items $item
            set item ""
            continue
        }
        append item $char
    }
    if {[string trim $item] ne ""} {
        lappend items $item
    }
    return [lmap item $items {string trim $item}]
}

proc recorded::toml_depth {text} {
    regsub -all {"(?:[^"\\]|\\.)*"} $text {} text
    regsub {#.*$} $text {} text
    expr {[regexp -all {[\[\{]} $text] - [regexp -all {[\]\}]} $text]}
}

# Tables of a configuration as {kind path entry}, in order, with each included file's
# tables placed before those of the file that includes it.
proc recorded::toml_tables {path} {
    set found {}
    set kind top
    set entry {}
    set statement ""
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$statement eq "" && ($line eq "" || [string index $line 0] eq "#")} {
            continue
        }
        append statement " " $line
        if {[toml_depth $statement] > 0} {
            continue
        }
        set line [string trim $statement]
        set statement ""
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[(\w+)\]$} $line -> name]} {
            lappend found [list $kind $path $entry]
            set kind $name
            set entry {}
        } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
            if {[catch {toml_value $text} value]} {
                error "$path line $number: $value"
            }
            dict set entry $key $value
        } else {
            error "$path line $number: cannot read '$line'"
        }
    }
    if {$statement ne ""} {
        error "$path ends inside an array"
    }
    lappend found [list $kind $path $entry]

    set all {}
    foreach table $found {
        lassign $table kind file entry
        if {$kind eq "top" && [dict exists $entry include]} {
            foreach included [dict get $entry include] {
                lappend all {*}[toml_tables $included]
            }
        }
        lappend all $table
    }
    return $all
}

# Corners, rows and drawn cells of a configuration. A row is locked when it comes
# from a .limits.toml file.
proc recorded::config {path} {
    set corners {}
    set rows {}
    set drawn {}
    set benches {}
    foreach table [toml_tables $path] {
        lassign $table kind file entry
        switch -- $kind {
            corner {
                foreach key {name process vdd temp} {
                    if {![dict exists $entry $key]} {
                        error "$file: a corner has no $key"
                    }
                }
                lappend corners $entry
            }
            spec {
                foreach key {name figure} {
                    if {![dict exists $entry $key]} {
                        error "$file: a row has no $key"
                    }
                }
                dict set entry locked [string match *.limits.toml $file]
                lappend rows $entry
            }
            cell {
                if {[dict exists $entry layout]} {
                    lappend drawn [dict get $entry name]
                }
            }
            bench {
                lappend benches [dict get $entry name] $entry
            }
        }
    }
    if {[llength $corners] == 0 || [llength $rows] == 0} {
        error "$path holds no corner or no row"
    }
    return [dict create corners $corners rows $rows drawn $drawn benches $benches]
}

proc recorded::row_kind {row} {
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        return stretch
    }
    if {![dict get $row locked]} {
        return project
    }
    return binding
}

# Corners at which a row is run: its own, or every corner, or the first alone for a
# sampled row without corners.
proc recorded::row_corners {row corners} {
    if {[dict exists $row corners]} {
        return [dict get $row corners]
    }
    set names [lmap corner $corners {dict get $corner name}]
    if {[dict exists $row samples]} {
        return [lrange $names 0 0]
    }
    return $names
}

# LIMITS AND WORST CASES

proc recorded::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set low [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set high [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$low ne "" && $high ne ""} {
        set text "$low to $high"
    } elseif {$low ne ""} {
        set text "at least $low"
    } elseif {$high ne ""} {
        set text "at most $high"
    } else {
        return "no limit"
    }
    if {$unit ne "" && $unit ne "count"} {
        append text " $unit"
    }
    return $text
}

# Distance of a value inside the row's limits; negative outside them.
proc recorded::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {[llength $margins] == 0} {
        error "row [dict get $row name] has no limit"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The value and corner with the least margin among {corner value} pairs.
proc recorded::worst {row pairs} {
    if {[llength $pairs] == 0} {
        error "no value to choose the worst from for row [dict get $row name]"
    }
    set best {}
    foreach pair $pairs {
        lassign $pair corner value
        if {![number $value]} {
            error "row [dict get $row name] at $corner: '$value' is not a number"
        }
        set left [margin $row $value]
        if {$best eq "" || $left < [lindex $best 2]} {
            set best [list $value $corner $left]
        }
    }
    return [lrange $best 0 1]
}

# A figure to three significant digits, or more where three would round it onto the
# other side of a limit.
proc recorded::figure {value {row {}}} {
    for {set digits 3} {$digits <= 7} {incr digits} {
        set magnitude [expr {abs($value)}]
        if {$magnitude >= 10 ** $digits} {
            set text [format %.0f $value]
        } elseif {$magnitude != 0 && $magnitude < 1e-3} {
            set text [format %.[expr {$digits - 1}]e $value]
        } else {
            regsub {\.$} [format %#.${digits}g $value] {} text
        }
        if {$row eq "" || ([dict exists $row min] == 0 && [dict exists $row max] == 0)} {
            return $text
        }
        if {([margin $row $text] < 0) == ([margin $row $value] < 0)} {
            return $text
        }
    }
    return $text
}

# RUNS

# Blocks of a signoff run folder by how they were simulated: netlists/CELL.schematic.spice
# is a schematic, any other netlists/CELL.spice comes from a layout.
proc recorded::netlists {folder} {
    set path [file join $folder netlists]
    if {![file isdirectory $path]} {
        error "$folder has no netlists folder, so its view is unknown"
    }
    set extracted {}
    set schematic {}
    foreach file [lsort [glob -nocomplain -directory $path -tails *.spice]] {
        if {[regexp {^(\w+)\.schematic\.spice$} $file -> cell]} {
            lappend schematic $cell
        } elseif {[regexp {^(\w+)\.spice$} $file -> cell]} {
            lappend extracted $cell
        }
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        error "$path holds no netlist"
    }
    return [dict create extracted $extracted schematic $schematic]
}

# The view of a run folder, checked against the view that the caller names.
proc recorded::check_view {folder view} {
    set cells [netlists $folder]
    set extracted [dict get $cells extracted]
    switch -- $view {
        extracted {
            if {[llength $extracted] == 0} {
                error "$folder simulated every block on its schematic, so it is no extracted run"
            }
        }
        schematic {
            if {[llength $extracted]} {
                error "$folder simulated [join $extracted {, }] from a layout, so it is no schematic run"
            }
        }
        default {
            error "the view is extracted or schematic, not '$view'"
        }
    }
    return $cells
}

# Verdicts of the rows of a signoff run, from its report.json, as a dict from row name
# to {status text}. A failed row with no figure is 'not measured'.
proc recorded::report_verdicts {text measured} {
    package require json
    if {[catch {json::json2dict $text} report]} {
        error "report.json is not JSON: $report"
    }
    if {![dict exists $report checks spec items]} {
        error "report.json has no spec check"
    }
    set verdicts {}
    foreach item [dict get $report checks spec items] {
        set name [dict get $item name]
        set text [dict get $item text]
        switch -- [dict get $item status] {
            pass { set status met }
            fail { set status [expr {$name in $measured ? "missed" : "not measured"}] }
            default { error "report.json: row $name has status '[dict get $item status]'" }
        }
        dict set verdicts $name [list $status $text]
    }
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\w+), (met|missed|not measured)[^:]*: (.*)$} $note -> name status text]} {
            dict set verdicts $name [list $status $text]
        }
    }
    return $verdicts
}

# Verdicts of the rows of a signoff sim run, from its table.md, which names a row by its
# description. Rows that share a description come in the order of the configuration.
proc recorded::table_verdicts {text rows} {
    set lines [lsearch -all -inline -regexp [split $text \n] {^\|}]
    if {[llength $lines] < 2 || ![string match "| Row | Limit | Worst |*| Status |" [lindex $lines 0]]} {
        error "table.md does not start with signoff's header"
    }
    set taken {}
    set verdicts {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "table.md: cannot read '$line'"
        }
        lassign $cells about limit worst unit where least greatest status
        set name ""
        foreach row $rows {
            set text [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
            if {$text eq $about && [dict get $row name] ni $taken} {
                set name [dict get $row name]
                break
            }
        }
        if {$name eq ""} {
            error "table.md: no row of the configuration is described as '$about'"
        }
        lappend taken $name
        if {[regexp {^(met|missed|not measured)\M} $status -> word]} {
            set status $word
        } else {
            error "table.md: row $name has status '$status'"
        }
        set said [expr {$worst eq "" ? "" : [join [concat $worst $unit "($limit) at $where"]]}]
        dict set verdicts $name [list $status $said]
    }
    return $verdicts
}

# The commit that the checkout's HEAD names, read from .git without running git.
proc recorded::commit {root} {
    set git [file join $root .git]
    set head [string trim [slurp [file join $git HEAD]]]
    if {[regexp {^[0-9a-f]{40}$} $head]} {
        return $head
    }
    if {![regexp {^ref: (\S+)$} $head -> ref]} {
        error "$git/HEAD holds neither a commit nor a ref"
    }
    if {[file readable [file join $git $ref]]} {
        return [string trim [slurp [file join $git $ref]]]
    }
    if {[file readable [file join $git packed-refs]]} {
        foreach line [split [slurp [file join $git packed-refs]] \n] {
            if {[regexp "^(\[0-9a-f\]{40}) [string map {/ \\/} $ref]\$" $line -> hash]} {
                return $hash
            }
        }
    }
    error "$git names $ref, which no ref file holds"
}
