package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow metrics.tcl]
set cases [file join $here cases]
set corners {tt_1v80_27 ss_1v71_0 ss_1v71_105 fs_1v71_0 ff_1v89_105}

# Writes rows of the comparator table in the given order into a temporary file
proc delay_table {rows} {
    set path [makeFile "" delays.csv]
    set handle [open $path w]
    puts $handle "corner,delay_lsb_ns,delay_full_ns"
    foreach row $rows {
        puts $handle [join $row ,]
    }
    close $handle
    return $path
}

# COMPARATOR DELAYS

test delays-1 {setup takes the largest one-LSB delay, hold the smallest full-scale delay} -body {
    set result [flow::comparator_delays [file join $cases flow_delay_good.csv] $corners]
    list [dict get $result max] [dict get $result max_corner] [dict get $result min] [dict get $result min_corner]
} -result {0.42 ss_1v71_0 0.12 ff_1v89_105}

test delays-2 {the columns are not swapped: a full-scale delay above every one-LSB delay is not the maximum} -body {
    set path [delay_table {{tt_1v80_27 0.30 0.50} {ss_1v71_0 0.40 0.20} {ss_1v71_105 0.35 0.21}
        {fs_1v71_0 0.33 0.22} {ff_1v89_105 0.25 0.15}}]
    set result [flow::comparator_delays $path $corners]
    list [dict get $result max] [dict get $result min]
} -result {0.40 0.15}

test delays-3 {the same rows in the opposite order give the same ends} -body {
    set rows {{tt_1v80_27 0.31 0.19} {ss_1v71_0 0.42 0.25} {ss_1v71_105 0.40 0.23}
        {fs_1v71_0 0.36 0.21} {ff_1v89_105 0.27 0.12}}
    set forward [flow::comparator_delays [delay_table $rows] $corners]
    set backward [flow::comparator_delays [delay_table [lreverse $rows]] $corners]
    list [dict get $forward max] [dict get $backward max] [dict get $forward min] [dict get $backward min]
} -result {0.42 0.42 0.12 0.12}

test delays-4 {a corner without a row fails} -body {
    flow::comparator_delays [file join $cases flow_delay_short.csv] $corners
} -returnCodes error -match glob -result {*no row for fs_1v71_0}

test delays-5 {a value with a unit in it fails} -body {
    flow::comparator_delays [file join $cases flow_delay_garbled.csv] $corners
} -returnCodes error -match glob -result {*delay_lsb_ns '0.42 ns'*}

test delays-6 {a missing table fails} -body {
    flow::comparator_delays [file join $cases no_such_table.csv] $corners
} -returnCodes error -match glob -result {cannot read*}

test delays-7 {a table without the full-scale column fails} -body {
    set path [makeFile "corner,delay_lsb_ns\ntt_1v80_27,0.3\n" narrow.csv]
    flow::comparator_delays $path {tt_1v80_27}
} -returnCodes error -match glob -result {*no column delay_full_ns*}

test delays-8 {a negative delay fails} -body {
    flow::comparator_delays [delay_table {{tt_1v80_27 -0.3 0.1}}] {tt_1v80_27}
} -returnCodes error -match glob -result {*not a positive number}

# CORNERS

test corners-1 {corner names come from the corner tables alone, in order} -body {
    flow::corner_names [file join $cases flow_corners.toml]
} -result {tt_1v80_27 ss_1v71_0}

# RTL

set rtl {`timescale 1ns / 1ps
module enc6 (input logic clk);
endmodule

module enc6_cosim (input logic clk);
  enc6 encoder (.clk(clk));
endmodule
}

test module-1 {module enc6 is copied without its shell} -body {
    set text [flow::module_text $rtl enc6]
    list [regexp {^module enc6 \(} $text] [regexp {enc6_cosim|timescale} $text] [flow::module_names $text]
} -result {1 0 enc6}

test module-2 {the shell alone is found by its own name} -body {
    flow::module_names [flow::module_text $rtl enc6_cosim]
} -result {enc6_cosim}

test module-3 {a module that is not there fails} -body {
    flow::module_text $rtl enc7
} -returnCodes error -result {found 0 definitions of module enc7}

test module-4 {the names of a netlist's modules} -body {
    flow::module_names "module enc6(clk, th);\nendmodule\nmodule  helper_1 (a);\nendmodule\n"
} -result {enc6 helper_1}

# CONSTRAINTS

test sdc-1 {th takes the slow delay as -max and the fast one as -min, dout a quarter period} -body {
    set text [flow::sdc {max 0.42 max_corner ss_1v71_0 min 0.12 min_corner ff_1v89_105} table.csv]
    list [regexp {create_clock -name clk -period 4.0 } $text] \
        [regexp {set_input_delay -clock clk -max 0.42 \[get_ports \{th\[\*\]\}\]} $text] \
        [regexp {set_input_delay -clock clk -min 0.12 \[get_ports \{th\[\*\]\}\]} $text] \
        [regexp {set_output_delay -clock clk -max 1.0 } $text] \
        [regexp {set_timing_derate -late -cell_delay 1.05} $text]
} -result {1 1 1 1 1}

# TIMING

set timing {SLACK slow setup -0.027530
SLACK slow hold 0.386192
SLACK fast setup 2.450005
SLACK fast hold 0.181178
THPATHS slow max 63
THPATHS slow min 63
THPATHS fast max 63
THPATHS fast min 63
SETUPWARNINGS 0
}

test timing-1 {the worst slack of each check over both libraries, with its sign} -body {
    set result [flow::timing_figures $timing {slow fast} 63]
    list [dict get $result setup] [dict get $result setup_corner] [dict get $result hold] [dict get $result hold_corner]
} -result {-0.027530 slow 0.181178 fast}

test timing-2 {the worst is found whichever library comes first} -body {
    set lines [split [string trim $timing] \n]
    set result [flow::timing_figures [join [lreverse $lines] \n] {fast slow} 63]
    list [dict get $result setup] [dict get $result hold]
} -result {-0.027530 0.181178}

test timing-3 {a missing slack fails} -body {
    flow::timing_figures [string map {"SLACK fast hold 0.181178" ""} $timing] {slow fast} 63
} -returnCodes error -result {no hold slack at corner fast}

test timing-4 {a garbled slack fails} -body {
    flow::timing_figures [string map {"hold 0.386192" "hold INF"} $timing] {slow fast} 63
} -returnCodes error -result {unreadable timing line 'SLACK slow hold INF'}

test timing-5 {a th input without a constrained path fails} -body {
    flow::timing_figures [string map {"fast min 63" "fast min 62"} $timing] {slow fast} 63
} -returnCodes error -result {1 of 63 th inputs have no constrained min path at corner fast}

test timing-6 {a finding of check_setup fails} -body {
    flow::timing_figures [string map {"SETUPWARNINGS 0" "SETUPWARNINGS 2"} $timing] {slow fast} 63
} -returnCodes error -result {check_setup found 2 unconstrained or unclocked items}

test timing-7 {a run that did not count the findings of check_setup fails} -body {
    flow::timing_figures [string map {"SETUPWARNINGS 0" ""} $timing] {slow fast} 63
} -returnCodes error -result {no count of check_setup findings}

# ROUTING

test route-1 {the violation count of detailed routing} -body {
    flow::route_violations [file join $cases flow_route.json]
} -result 3

test route-2 {metrics without the count fail} -body {
    flow::route_violations [file join $cases flow_route_missing.json]
} -returnCodes error -match glob -result {*no single detailedroute__route__drc_errors}

test route-3 {missing metrics fail} -body {
    flow::route_violations [file join $cases no_such_metrics.json]
} -returnCodes error -match glob -result {cannot read*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
