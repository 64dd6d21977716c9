# Command bench: the system deck runs twice, AC then transient, because an Icarus
# co-simulation can start only once in an ngspice process.
set root [pwd]
source [file join [file dirname [info script]] command.tcl]
need_signoff system
set folder $::env(SIGNOFF_DIR)

# NETLIST
set circuit [without_includes [slurp benches/system.sp]]
set circuit [lrange [split $circuit \n] 1 end]
set circuit [join [lsearch -all -inline -not -exact $circuit .end] \n]
set circuit [string map [list {$ROOT} $root] $circuit]
set netlist [join [list \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include $::env(SIGNOFF_NETLIST)" \
    [without_includes [slurp cells/metquad.spice]] \
    [without_includes [slurp cells/adc6.spice]] \
    [slurp benches/rig.spice] \
    $circuit] \n]

# F0 AT CODE 8
spit [file join $folder system_ac.sp] "Metquad system, AC run for f0
$netlist
.control
ac dec 50 1meg 2g
let bp = mag(v(bp) - v(xadc.mid))
let slope = deriv(bp)
let level = 0.98*vecmax(bp)
meas ac flank when bp=\$&level rise=1
let below = flank/1.25
meas ac f0 when slope=0 fall=1 from=\$&below
echo \"f0 \$&f0\" > f0.txt
.endc
.end
"
cd $folder
run_ngspice system system_ac.sp system_ac.log
if {![regexp {f0 (\S+)} [slurp f0.txt] -> f0] || ![string is double -strict $f0] || $f0 <= 0} {
    puts stderr "system: no f0 from the AC run; see system_ac.log"
    exit 1
}
puts "f0_used_mhz = [expr {$f0 / 1e6}]"

# COHERENT TONES
# 128 samples at 250 MS/s. Each tone takes the odd bin nearest its target.
set period 4e-9
set count 128
set resolution [expr {1.0 / ($period * $count)}]
proc odd_bin {f resolution} {
    set bin [expr {int(round($f / $resolution))}]
    if {$bin % 2 == 0} {
        set bin [expr {$f / $resolution > $bin ? $bin + 1 : $bin - 1}]
    }
    return $bin
}
set high_bin [odd_bin $f0 $resolution]
set low_bin [odd_bin [expr {$f0 / 4}] $resolution]
set high_hz [expr {$high_bin * $resolution}]
set low_hz [expr {$low_bin * $resolution}]

# SAMPLING INSTANTS
# Rising clock edges fall at 1.05 ns + n period and dout changes just after each. Codes are
# read mid-way between updates, from 103.05 ns, once the filter has settled.
set start 103.05e-9
set stop [expr {$start + ($count - 1) * $period + 1e-9}]
spit system.setup "start $start\nperiod $period\ncount $count\nhigh_bin $high_bin\nlow_bin $low_bin\nthreshold [expr {$::env(SIGNOFF_VCCD) / 2.0}]\n"

# TRANSIENT
spit system_tran.sp "Metquad system, two tones through the filter, the ADC and the encoder
$netlist
.param high_hz=$high_hz low_hz=$low_hz
.control
set wr_singlescale
set wr_vecnames
save d0 d1 d2 d3 d4 d5 i(vadc)
tran 0.5n $stop 100n 0.5n
meas tran adc_current avg i(vadc) from=100n to=$stop
let i_adc_ma = -adc_current*1e3
print i_adc_ma
wrdata system.txt d0 d1 d2 d3 d4 d5
.endc
.end
"
set log [run_ngspice system system_tran.sp system_tran.log]
if {[regexp -line {^i_adc_ma = (\S+)} $log -> current]} {
    puts "i_adc_ma = $current"
}
cd $root
if {[catch {exec tclsh meas/select.tcl [file join $folder system.setup] [file join $folder system.txt]} result]} {
    puts stderr "system: $result"
    exit 1
}
puts $result
