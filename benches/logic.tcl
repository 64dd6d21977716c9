# Command bench: the encoder's self-checking testbench on the real-number model, and its reset
# test on the RTL and on a gate netlist from Yosys.
set root [pwd]
source [file join $root benches logic figures.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder [file join [file normalize $::env(SIGNOFF_DIR)] logic]
} else {
    set folder [file join $root build logic run]
}
file delete -force $folder
file mkdir $folder

foreach tool {iverilog vvp yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

# Compiles or runs one step, its output into a log of the folder
proc step {name args} {
    global folder
    set log [file join $folder $name.log]
    if {[catch {exec {*}$args >& $log}]} {
        fail "$name failed; see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# MODEL
set models [lsort [glob -nocomplain -directory model *.sv]]
if {[lsearch -exact $models model/metquad.sv] < 0} {
    fail "no model/metquad.sv"
}
set table [file join $root results model_tt_1v80_27.csv]
if {![file readable $table]} {
    fail "no fitted table $table"
}

# SELF-CHECKING TESTBENCH
step check_compile iverilog -g2012 -o [file join $folder enc6_check.vvp] -s enc6_check \
    -DMODEL_TABLE="$table" benches/logic/enc6_check.sv rtl/enc6.sv {*}$models
set text [step check_run vvp -n [file join $folder enc6_check.vvp]]
if {[catch {
    logic::finished $text enc6_check
    set failures [logic::figure $text failures]
    set checked [logic::figure $text cycles_checked]
} message]} {
    fail "$message; see [file join $folder check_run.log]"
}
if {$checked == 0} {
    fail "enc6_check compared no cycle"
}
foreach line [lrange [regexp -all -inline -line {^mismatch .*$} $text] 0 4] {
    puts stderr $line
}

# RESET TEST
# The RTL reads an unknown select as false, so an all-x th still gives a known code there. The
# gate netlist carries the unknown through, and only it shows a register without reset.
step gates_synth yosys -q -l [file join $folder yosys.log] -p "read_verilog -sv rtl/enc6.sv;\
    synth -top enc6 -flatten; write_verilog -noattr [file join $folder enc6_gates.v]"
set unknown 0
foreach view {rtl gates} source [list rtl/enc6.sv [file join $folder enc6_gates.v]] {
    step reset_compile_$view iverilog -g2012 -o [file join $folder enc6_reset_$view.vvp] \
        -s enc6_reset benches/logic/enc6_reset.sv $source
    set text [step reset_run_$view vvp -n [file join $folder enc6_reset_$view.vvp]]
    if {[catch {
        logic::finished $text enc6_reset
        set count($view) [logic::figure $text reset_unknown]
        set asserted($view) [logic::figure $text reset_cycles]
    } message]} {
        fail "$message; see [file join $folder reset_run_$view.log]"
    }
    if {$asserted($view) == 0} {
        fail "enc6_reset on the $view view never asserted reset"
    }
    incr unknown $count($view)
}

# FIGURES
puts "cycles_checked = $checked"
puts "reset_unknown_rtl = $count(rtl)"
puts "reset_unknown_gates = $count(gates)"
puts "failures = $failures"
puts "reset_unknown = $unknown"
