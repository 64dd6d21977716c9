# Command bench: the encoder alone through the stock OpenROAD flow on sky130hd, timed at the
# slow and fast libraries on the routed design.
set root [pwd]
source [file join $root flow metrics.tcl]
set started [clock milliseconds]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder [file join [file normalize $::env(SIGNOFF_DIR)] flow]
} else {
    set folder [file join $root build flow]
}
set work [file join $folder orfs]
file delete -force $work
file mkdir $work

# TOOLS
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name is not set to a folder"
    }
}
set libraries [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rules [file join $::env(PDK_ROOT) sky130A libs.tech openlane]

# CONSTRAINTS
set source results/comparator_delay.csv
if {[catch {
    set delays [flow::comparator_delays $source [flow::corner_names signoff/metquad.limits.toml]]
} message]} {
    fail $message
}
set handle [open [file join $work enc6.sdc] w]
puts -nonewline $handle [flow::sdc $delays $source]
close $handle
puts "th_input_max_ns = [dict get $delays max]"
puts "th_input_min_ns = [dict get $delays min]"

# RTL
# The co-simulation shell in the same file must not reach the flow, so module enc6 is copied
# out alone.
if {[catch {flow::module_text [flow::read_text rtl/enc6.sv] enc6} text]} {
    fail "rtl/enc6.sv: $text"
}
set handle [open [file join $work enc6.sv] w]
puts $handle "`timescale 1ns / 1ps\n"
puts -nonewline $handle $text
close $handle

# STOCK FLOW
# One thread, so that the flow leaves the other cores to the benches beside it.
set log [file join $folder orfs.log]
if {[catch {
    exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=1 finish >& $log
}]} {
    fail "the stock flow stopped; see $log"
}
set results [file join $work results sky130hd enc6 base]
set logs [file join $work logs sky130hd enc6 base]
set odb [file join $results 6_final.odb]
if {![file exists $odb]} {
    fail "no $odb"
}

# SYNTHESISED MODULES
set netlist [flow::read_text [file join $results 1_2_yosys.v]]
set modules [flow::module_names $netlist]
if {$modules ne "enc6"} {
    fail "the netlist holds [join $modules {, }] instead of module enc6 alone"
}

# ROUTING
if {[catch {flow::route_violations [file join $logs 5_2_route.json]} violations]} {
    fail $violations
}

# TIMING
set timing [file join $folder timing.log]
set env(FLOW_ODB) $odb
set env(FLOW_SDC) [file join $work enc6.sdc]
set env(FLOW_SLOW_LIB) [file join $libraries sky130_fd_sc_hd__ss_100C_1v60.lib]
set env(FLOW_FAST_LIB) [file join $libraries sky130_fd_sc_hd__ff_n40C_1v95.lib]
set env(FLOW_SLOW_RULES) [file join $rules rules.openrcx.sky130A.max.calibre]
set env(FLOW_FAST_RULES) [file join $rules rules.openrcx.sky130A.min.calibre]
set env(FLOW_SPEF) [file join $folder enc6]
cd $folder
if {[catch {
    exec openroad -no_init -no_splash -threads 1 -exit [file join $root flow timing.tcl] >& $timing
}]} {
    fail "the timing run stopped; see $timing"
}
cd $root
if {[catch {flow::timing_figures [flow::read_text $timing] {slow fast} 63} figures]} {
    fail "$figures; see $timing"
}

# FIGURES
puts "setup_slack_ns = [dict get $figures setup]"
puts "hold_slack_ns = [dict get $figures hold]"
puts "route_violations = $violations"
puts "run_minutes = [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]]"
puts "worst setup at the [dict get $figures setup_corner] library, worst hold at the [dict get $figures hold_corner] library"
