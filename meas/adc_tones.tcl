# usage (through signoff, as a command bench): tclsh meas/adc_tones.tcl
set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "adc_tones: $name is not set; run this through signoff"
        exit 2
    }
}
source [file join [file dirname [info script]] measure.tcl]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# adc6 comes from its own file, less its .include lines, and adc_comp from signoff's netlist
set cell [join [lsearch -all -inline -not -regexp [split [slurp cells/adc6.spice] \n] {^\s*\.include}] \n]
set ports {}
for {set k 0} {$k < 63} {incr k} { lappend ports th$k }

# OPERATING POINT
# The filter is a current source with 100 kOhm and 20 fF. Two operating points move the input
# until the buffer sits on the middle tap, so that the middle comparator is at its threshold
# when the AC sweep runs.
set deck [open [file join $::env(SIGNOFF_DIR) adc_tones.sp] w]
puts $deck "ADC transfer from the termination voltage to the middle comparator, AC
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
$cell
vdda vdda 0 {vdd}
vclk clk 0 0
vpd pd 0 0
iin 0 in dc 0 ac 1u
rsource in 0 100k
csource in 0 20f
xadc in clk pd $ports vdda 0 adc6
.options num_threads=1
.control
op
let error = v(xadc.buf) - v(xadc.tap35)
let current = -error/1e3
set first = \$&current
alter iin dc = \$first
op
let error = v(xadc.buf) - v(xadc.tap35)
let current = \$first - error/1e3
alter iin dc = \$&current
op
let residual_mv = 1e3*(v(xadc.buf) - v(xadc.tap35))
echo \"residual_mv \$&residual_mv\" > adc_tones.txt

* TRANSFER
* The middle comparator sees buf less its tap, which the ADC sets against the termination
* voltage in less mid. Its gain is given against the gain at 1 MHz.
ac dec 40 1meg 400meg
let transfer = mag((v(xadc.buf) - v(xadc.tap35))/(v(in) - v(xadc.mid)))
let relative = transfer/transfer\[0\]

* The node budget leaves out the termination resistance and the 20 fF of the source model.
let node_ff = 1e15*(imag(1e-6/v(in)) - imag((v(in) - v(xadc.mid))/1e3/v(in)))/(2*pi*frequency) - 20
foreach f 25e6 50e6 100e6 180e6
  meas ac gain find relative at=\$f
  meas ac node find node_ff at=\$f
  echo \"gain_\$f \$&gain\" >> adc_tones.txt
  echo \"node_\$f \$&node\" >> adc_tones.txt
end
.endc
.end"
close $deck

cd $::env(SIGNOFF_DIR)
if {[catch {exec ngspice -b adc_tones.sp >& adc_tones.log}]} {
    puts stderr "adc_tones: ngspice failed; see [file join $::env(SIGNOFF_DIR) adc_tones.log]"
    exit 1
}
if {[regexp -line {^.*[Ee]rror.*$} [slurp adc_tones.log] line]} {
    puts stderr "adc_tones: ngspice reported '$line'; see adc_tones.log"
    exit 1
}
cd $root

if {[catch {
    set values [measure::pairs [file join $::env(SIGNOFF_DIR) adc_tones.txt]]
    set residual [measure::need $values residual_mv]
    if {abs($residual) > 1.0} {
        error "the middle comparator is $residual mV off its threshold"
    }
    set gains {}
    foreach f {25e6 50e6 100e6 180e6} {
        lappend gains [measure::need $values gain_$f]
    }

    # Below 100 MHz mid's own reactance, seen through the termination, swamps the node figure.
    set nodes [list [measure::need $values node_100e6] [measure::need $values node_180e6]]
    measure::say tone_gain_min [tcl::mathfunc::min {*}$gains]
    measure::say tone_gain_max [tcl::mathfunc::max {*}$gains]
    measure::say input_node_ff [tcl::mathfunc::max {*}$nodes]
} message]} {
    puts stderr "adc_tones: $message"
    exit 1
}
