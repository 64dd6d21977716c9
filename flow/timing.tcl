# Prints the lines that flow::timing_figures reads.
define_corners slow fast
read_liberty -corner slow $env(FLOW_SLOW_LIB)
read_liberty -corner fast $env(FLOW_FAST_LIB)
read_db $env(FLOW_ODB)

# PARASITICS
# Slow with the maximum RC rules, fast with the minimum ones
foreach corner {slow fast} rules [list $env(FLOW_SLOW_RULES) $env(FLOW_FAST_RULES)] {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $env(FLOW_SPEF)_$corner.spef
}
foreach corner {slow fast} {
    read_spef -corner $corner $env(FLOW_SPEF)_$corner.spef
}

read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]

# DERATE
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -early $kind 0.95
    set_timing_derate -late $kind 1.05
}

# UNCONSTRAINED PATHS
set findings $env(FLOW_SPEF)_check_setup.txt
check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock -loops > $findings
set handle [open $findings]
set text [read $handle]
close $handle
puts -nonewline $text
puts "SETUPWARNINGS [regexp -all -line {^Warning} $text]"

# SLACK
proc worst {corner bound} {
    set ends [find_timing_paths -path_delay $bound -scenes $corner -group_path_count 1 -sort_by_slack]
    if {[llength $ends] == 0} {
        error "no $bound path at corner $corner"
    }
    return [get_property [lindex $ends 0] slack]
}

foreach corner {slow fast} {
    puts "SLACK $corner setup [worst $corner max]"
    puts "SLACK $corner hold [worst $corner min]"
}

# TH INPUTS
# Each th bit must start a constrained path for setup and for hold at both corners.
foreach corner {slow fast} {
    foreach bound {max min} {
        set timed 0
        for {set k 0} {$k < 63} {incr k} {
            set ends [find_timing_paths -from [get_ports "th\[$k\]"] -path_delay $bound -scenes $corner]
            if {[llength $ends] > 0} {
                incr timed
            }
        }
        puts "THPATHS $corner $bound $timed"
    }
}

foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 3
    report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 3
}
