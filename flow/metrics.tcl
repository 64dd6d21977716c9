namespace eval flow {}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# CORNERS OF THE LOCKED LIMITS
proc flow::corner_names {path} {
    set names {}
    set inside 0
    foreach line [split [flow::read_text $path] \n] {
        if {[regexp {^\s*\[\[corner\]\]} $line]} {
            set inside 1
        } elseif {[regexp {^\s*\[} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
            set inside 0
        }
    }
    if {[llength $names] == 0} {
        error "no corner in $path"
    }
    return $names
}

# COMPARATOR DELAYS
# th is held to the slowest one-LSB delay for setup and the fastest full-scale delay for hold.
# Every corner of the limits must have a row, so that neither end is missed.
proc flow::comparator_delays {path corners} {
    set header {}
    set rows {}
    foreach line [split [flow::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [lmap field [split $line ,] {string trim $field}]
        if {$header eq ""} {
            set header $fields
            foreach column {corner delay_lsb_ns delay_full_ns} {
                if {[lsearch -exact $header $column] < 0} {
                    error "$path: no column $column in '$line'"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path: '$line' does not match the header"
        }
        set row {}
        foreach column $header field $fields {
            dict set row $column $field
        }
        foreach column {delay_lsb_ns delay_full_ns} {
            set value [dict get $row $column]
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: $column '$value' of [dict get $row corner] is not a positive number"
            }
        }
        if {[dict exists $rows [dict get $row corner]]} {
            error "$path: corner [dict get $row corner] appears twice"
        }
        dict set rows [dict get $row corner] $row
    }
    if {$header eq ""} {
        error "$path: empty"
    }
    set missing [lmap corner $corners {
        if {[dict exists $rows $corner]} continue
        set corner
    }]
    if {[llength $missing]} {
        error "$path: no row for [join $missing {, }]"
    }
    set result {}
    dict for {corner row} $rows {
        set slow [dict get $row delay_lsb_ns]
        set fast [dict get $row delay_full_ns]
        if {![dict exists $result max] || $slow > [dict get $result max]} {
            dict set result max $slow
            dict set result max_corner $corner
        }
        if {![dict exists $result min] || $fast < [dict get $result min]} {
            dict set result min $fast
            dict set result min_corner $corner
        }
    }
    return $result
}

# RTL OF ONE MODULE
proc flow::module_text {text name} {
    set starts [regexp -all -indices -inline -line -- "^\\s*module\\s+$name\\M" $text]
    if {[llength $starts] != 1} {
        error "found [llength $starts] definitions of module $name"
    }
    set start [lindex $starts 0 0]
    if {![regexp -indices -line -start $start -- {^\s*endmodule\M} $text end]} {
        error "module $name has no endmodule"
    }
    return [string range $text $start [lindex $end 1]]\n
}

proc flow::module_names {text} {
    set names {}
    foreach {match name} [regexp -all -inline -line {^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)} $text] {
        lappend names $name
    }
    return $names
}

# CONSTRAINTS
# dout feeds registers of the chip, and rst_n comes from a reset synchroniser on the same clock,
# so each is given a quarter period outside the encoder.
proc flow::sdc {delays source} {
    set period 4.0
    set template {# Written by benches/flow.tcl from SOURCE: th input delay -max SLOW ns (one-LSB step, SLOWCORNER) and -min FAST ns (full-scale step, FASTCORNER).
current_design enc6
create_clock -name clk -period PERIOD [get_ports clk]

set_input_delay -clock clk -max SLOW [get_ports {th[*]}]
set_input_delay -clock clk -min FAST [get_ports {th[*]}]
set_input_delay -clock clk -max OUTPUT [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_output_delay -clock clk -max OUTPUT [get_ports {dout[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {th[*] rst_n}]
set_load 0.01 [get_ports {dout[*]}]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
}
    string map [list SOURCE $source PERIOD $period OUTPUT [expr {$period / 4}] \
        SLOWCORNER [dict get $delays max_corner] FASTCORNER [dict get $delays min_corner] \
        SLOW [dict get $delays max] FAST [dict get $delays min]] $template
}

# TIMING REPORT
# flow/timing.tcl prints "SLACK corner setup|hold value", "THPATHS corner max|min count" and
# "SETUPWARNINGS count" for the findings of check_setup.
proc flow::timing_figures {text corners levels} {
    set slacks {}
    set counts {}
    set warnings {}
    foreach line [split $text \n] {
        if {[regexp {^SETUPWARNINGS\s} $line]} {
            if {![regexp {^SETUPWARNINGS (\d+)$} $line -> warnings]} {
                error "unreadable timing line '$line'"
            }
            continue
        }
        if {[regexp {^SLACK\s} $line]} {
            # A finite number: OpenSTA prints INF where it found no path.
            if {![regexp {^SLACK (\S+) (setup|hold) (-?\d+(\.\d*)?([eE][-+]?\d+)?)$} $line -> corner check value]} {
                error "unreadable timing line '$line'"
            }
            dict set slacks $corner $check $value
        } elseif {[regexp {^THPATHS\s} $line]} {
            if {![regexp {^THPATHS (\S+) (max|min) (\d+)$} $line -> corner bound count]} {
                error "unreadable timing line '$line'"
            }
            dict set counts $corner $bound $count
        }
    }
    set result {}
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "no $check slack at corner $corner"
            }
            set value [dict get $slacks $corner $check]
            if {![dict exists $result $check] || $value < [dict get $result $check]} {
                dict set result $check $value
                dict set result ${check}_corner $corner
            }
        }
        foreach bound {max min} {
            if {![dict exists $counts $corner $bound]} {
                error "no count of timed th inputs at corner $corner ($bound)"
            }
            if {[dict get $counts $corner $bound] != $levels} {
                error "[expr {$levels - [dict get $counts $corner $bound]}] of $levels th inputs\
have no constrained $bound path at corner $corner"
            }
        }
    }
    if {$warnings eq ""} {
        error "no count of check_setup findings"
    }
    if {$warnings > 0} {
        error "check_setup found $warnings unconstrained or unclocked items"
    }
    return $result
}

# ROUTING
proc flow::route_violations {path} {
    set text [flow::read_text $path]
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*(-?\d+)} $text]
    if {[llength $found] != 2} {
        error "$path: no single detailedroute__route__drc_errors"
    }
    set count [lindex $found 1]
    if {$count < 0} {
        error "$path: negative violation count $count"
    }
    return $count
}
