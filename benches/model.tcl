# Command bench: fits the real-number model at this corner from block runs of the netlist
# that is judged, runs it in Icarus and Verilator, and compares its band-pass f0 with an AC
# run of the transistors.
set root [pwd]
source [file join $root benches command.tcl]
source [file join $root meas measure.tcl]
source [file join $root meas model.tcl]
source [file join $root meas model_fit.tcl]
need_signoff model
set folder $::env(SIGNOFF_DIR)
set netlist [slurp $::env(SIGNOFF_NETLIST)]
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set compared {0 8 15}
set low_hz 1e6
set sweep "ac dec 50 1meg 2g"

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# The code sources of the bench rig are altered in place, because a reset reloads the
# whole netlist.
proc set_code {code} {
    lmap bit {3 2 1 0} {
        format "alter vcode%d dc = %g" $bit [expr {($code >> $bit) & 1 ? $::env(SIGNOFF_VDD) : 0}]
    }
}

proc run {deck} {
    set started [clock milliseconds]
    cd $::folder
    run_ngspice model $deck.sp $deck.log
    cd $::root
    puts [format "time: %s run %.1f s" $deck [expr {([clock milliseconds] - $started) / 1000.0}]]
}

proc deck {name title lines} {
    spit [file join $::folder $name.sp] [join [list $title \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" {*}$lines .end] \n]
}

# OPEN CORE
# fcore again, with the C2 and C3 nodes as ports and the x port of each conveyor on a port
# of its own, so that a deck can pin the nodes and put an ammeter in each x return. The
# x-stage devices are found by their nets, as the extracted netlist numbers them.
set core [subckt_lines $netlist fcore]
set returns {1 xin 2 vret 3 vret}
set body {}
foreach line [lrange $core 1 end-1] {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[regexp {^x} [lindex $words 0]] && [llength $words] >= 6} {
        lassign $words name drain gate source bulk model
        set channel [lsort [list $drain $source]]
        dict for {conveyor x} $returns {
            if {$model eq "sky130_fd_pr__nfet_01v8_lvt" && $channel eq [lsort [list pdg$conveyor $x]]
                    || $model eq "sky130_fd_pr__pfet_01v8_lvt" && $channel eq [lsort [list ndg$conveyor $x]]} {
                set line [join [lreplace $words 1 4 {*}[lmap net [list $drain $gate $source $bulk] {
                    expr {$net eq $x ? "xport$conveyor" : $net}
                }]]]
                incr split($conveyor)
            }
        }
    }
    lappend body $line
}
foreach conveyor {1 2 3} {
    if {![info exists split($conveyor)]} {
        fail "no x-stage device of conveyor $conveyor in the extracted core"
    }
}
set ports [lrange [regexp -all -inline {\S+} [lindex $core 0]] 2 end]
set open [list ".subckt fcore_open $ports n2 n3 xport1 xport2 xport3" {*}$body ".ends fcore_open"]

# the macro around it, with the core's inner nets brought out
set top {}
foreach line [split [without_includes [slurp cells/metquad.spice]] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        .subckt {
            set line "[join [lreplace $words 1 1 metquad_open]] xin vret n2 n3 xport1 xport2 xport3"
            incr found(subckt)
        }
        .ends {
            set line ".ends metquad_open"
        }
        xcore {
            set line "[join [lrange $words 0 end-1]] n2 n3 xport1 xport2 xport3 fcore_open"
            incr found(xcore)
        }
    }
    lappend top $line
}
foreach key {subckt xcore} {
    if {![info exists found($key)]} {
        fail "cells/metquad.spice has no $key line to open"
    }
}

# BLOCK RUNS OF THE CORE
# Each pin is a 1 F capacitor to a source that is quiet in DC, so the loop keeps its
# operating point while AC sees the pinned node held. x1, C2 and C3 are driven in turn at
# every code. vret and the sense input are driven once, at code 8, because nothing on vret
# and nothing in gm_in follows the code.
set probes {vpin1 vpin2 vpin3 vpin4 vx1 vx2 vx3 vouthp voutbp voutlp}
set columns {}
set lets {}
foreach probe $probes {
    lappend lets "let ${probe}_re = real(i($probe))" "let ${probe}_im = imag(i($probe))"
    lappend columns ${probe}_re ${probe}_im
}
set control {}
foreach code $codes {
    lappend control {*}[set_code $code]
    foreach drive [expr {$code == 8 ? {vpin1 vpin2 vpin3 vpin4 vsense} : {vpin1 vpin2 vpin3}}] {
        lappend control "alter $drive ac = 1" $sweep {*}$lets \
            "wrdata open_code${code}_$drive.txt [join $columns]" "alter $drive ac = 0" "destroy all"
    }
}
deck open "Metquad core with pinned nodes" [list {*}$open {*}$top [slurp benches/rig.spice] {
vsense sense_drive 0 dc 0.9 ac 0
rsense sense_drive vsense 50
vpd pd 0 0
xdut vsense code3 code2 code1 code0 iref pd hp bp lp vdda 0 xin vret n2 n3 xport1 xport2 xport3 metquad_open

* AMMETERS
vx1 xport1 xin 0
vx2 xport2 vret 0
vx3 xport3 vret 0
vouthp hp hpload 0
voutbp bp bpload 0
voutlp lp lpload 0
xloadhp hpload mid 0 adc_load
xloadbp bpload mid 0 adc_load
xloadlp lpload mid 0 adc_load

* PINS
cpin1 xin pin1 1
vpin1 pin1 0 dc 0 ac 0
cpin2 n2 pin2 1
vpin2 pin2 0 dc 0 ac 0
cpin3 n3 pin3 1
vpin3 pin3 0 dc 0 ac 0
cpin4 vret pin4 1
vpin4 pin4 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames} "save [join [lmap probe $probes {format i(%s) $probe}]]" {*}$control .endc]
run open

# FIT
# Each block of a code is a response over frequency from the pinned runs:
#   yx1        x1 driven: conveyor 1's x current per volt, 1/Rx1 at low frequency
#   t1c2 t1hp  x1 driven: current into the C2 pin and into hp per x current, its z gains
#   yx         x1 driven: pin current less that x current, the other outputs on x1
#   yx2        C2 driven: conveyor 2's x current per volt on C2, 1/Rx2 at low frequency
#   t2c3 t2x1 t2bp  C2 driven: current into the C3 pin, the x1 pin and bp per x current
#   y2         C2 driven: pin current per volt, C2 with its lead and the y port on it
#   yx3 t3x1 t3lp y3  the same for conveyor 3 with C3 driven
#   yret       vret driven: pin current less the x returns of conveyors 2 and 3
#   gin        sense input driven: current into the x1 pin per volt
# The loop is closed on the blocks at every frequency, so that each conveyor's lag and
# droop and each lead act where they do. The biquad takes the peak and the -3 dB band of
# the closed loop's band-pass current. Rx, the z gains, the lags at f0 and the node
# capacitances (imaginary part of the node admittance over omega at 1 MHz) go into the
# table and the log as the fitted parameters.
proc complexes {columns probe} {
    lmap re [measure::column $columns ${probe}_re] im [measure::column $columns ${probe}_im] {list $re $im}
}
proc drive {code drive} {
    set columns [measure::table [file join $::folder open_code${code}_$drive.txt]]
    set freqs [measure::column $columns frequency]
    set result {}
    foreach probe $::probes {
        dict set result $probe [fit::response $freqs [complexes $columns $probe]]
    }
    return $result
}
proc at_low {response} {
    fit::at $response $::low_hz
}
proc degrees {radians} {
    expr {180.0 / acos(-1) * $radians}
}
# Lag of a transfer at f against its value at the low frequency, in degrees.
proc lag {response f} {
    degrees [expr {[fit::phase [at_low $response]] - [fit::phase [fit::at $response $f]]}]
}

if {[catch {
    set return_drive [drive 8 vpin4]
    set yret [fit::plus [fit::plus [fit::minus [dict get $return_drive vpin4]] \
        [dict get $return_drive vx2]] [dict get $return_drive vx3]]
    set gin [dict get [drive 8 vsense] vpin1]
    foreach code $codes {
        set one [drive $code vpin1]
        set two [drive $code vpin2]
        set three [drive $code vpin3]
        set blocks($code) [dict create gin $gin yret $yret \
            yx1 [fit::minus [dict get $one vx1]] \
            t1c2 [fit::ratio [dict get $one vpin2] [dict get $one vx1]] \
            t1hp [fit::ratio [dict get $one vouthp] [dict get $one vx1]] \
            yx [fit::plus [fit::minus [dict get $one vpin1]] [dict get $one vx1]] \
            yx2 [dict get $two vx2] \
            t2c3 [fit::ratio [dict get $two vpin3] [dict get $two vx2]] \
            t2x1 [fit::ratio [dict get $two vpin1] [dict get $two vx2]] \
            t2bp [fit::ratio [dict get $two voutbp] [dict get $two vx2]] \
            y2 [fit::minus [dict get $two vpin2]] \
            yx3 [dict get $three vx3] \
            t3x1 [fit::ratio [dict get $three vpin1] [dict get $three vx3]] \
            t3lp [fit::ratio [dict get $three voutlp] [dict get $three vx3]] \
            y3 [fit::minus [dict get $three vpin3]]]
        set biquad($code) [fit::biquad $blocks($code)]
    }
} message]} {
    fail "fit: $message"
}

# BLOCK RUNS OF THE INPUT PATH
# The DAC, pd_ctrl and gm_in alone, the DAC into the bias diodes of the drawn core and
# gm_in into an ammeter on vret, where x1 sits. The DAC current is read at every code.
# Wake-up is the time from pd falling until gm_in's current at f0 stays within 1 dB,
# taken at codes 0, 8 and 15 from the settled power-down state. The run is 1.1 us long
# because gm_in's gate bias still creeps 0.5 us after the release at fs_1v71_0.
set diodes [lsearch -all -inline -regexp [lrange $core 1 end-1] \
    {^[Xx]\S*\s+(vdda\s+(i0[123])\s+\2|(i0[123])\s+\3\s+vdda)\s+vdda\s+sky130_fd_pr__pfet}]
if {[llength $diodes] == 0} {
    fail "no bias diode of the conveyors in the extracted core"
}
set control {}
foreach code $codes {
    lappend control {*}[set_code $code] op "echo \"$code \$&i(vdac1) \$&i(vdac2) \$&i(vdac3)\" >> dac.txt"
}
lappend control "alterparam asleep = 1" reset
foreach code $compared {
    set f0 [dict get $biquad($code) f0]
    set step [expr {1.0 / (20 * $f0)}]
    lappend control {*}[set_code $code] "alter @vsense\[sin\] = \[ 0.9 0.02 $f0 \]" \
        "tran $step 1.2u 0 $step" "let igm = i(vgm)" "wrdata wake_code$code.txt igm" "destroy all"
}
deck input "Metquad bias DAC and input transconductor" [list \
    ".subckt core_bias i01 i02 i03 vdda" {*}$diodes ".ends core_bias" [slurp benches/rig.spice] {
vsense sense_drive 0 dc 0.9 sin(0.9 0.02 100meg)
rsense sense_drive vsense 50
.param asleep=0
vpd pd_drive 0 pwl(0 {asleep*vdd} 0.1u {asleep*vdd} 0.101u 0)
rpd pd_drive pd 1k
xbias iref code3 code2 code1 code0 fast pd i01dac i02dac i03dac igm vdda 0 bias_dac
xpower pd vcm vret fast vdda 0 pd_ctrl
xinput vsense xin igm fast pd vdda 0 gm_in
xload i01 i02 i03 vdda core_bias
vdac1 i01dac i01 0
vdac2 i02dac i02 0
vdac3 i03dac i03 0
vgm xin vret 0

.control
set wr_singlescale
set wr_vecnames
save i(vgm) i(vdac1) i(vdac2) i(vdac3)
echo "code i01 i02 i03" > dac.txt} {*}$control .endc]
run input

# WHOLE FILTER ON TRANSISTORS
# Input-referred noise at the fitted f0 of every code, and the band-pass AC at codes 0,
# 8 and 15: a coarse sweep, then 241 points over +-6% about its largest point, which
# brackets the peak however sharp it is.
set control {}
foreach code $codes {
    set f0 [dict get $biquad($code) f0]
    lappend control {*}[set_code $code] "noise v(bp,mid) vsense lin 1 $f0 $f0" \
        "echo \"$code \$&inoise_spectrum\" >> noise.txt"
    if {$code in $compared} {
        lappend control $sweep "let bpmag = mag(i(voutbp))" "wrdata ac_code${code}_coarse.txt bpmag" \
            "let best = 0" "let index = 0" "while index < length(bpmag)" \
            "  if bpmag\[index\] > bpmag\[best\]" "    let best = index" "  end" \
            "  let index = index + 1" "end" \
            "let fine_low = real(frequency\[best\]) / 1.06" "let fine_high = real(frequency\[best\]) * 1.06" \
            "set fine_low = \"\$&fine_low\"" "set fine_high = \"\$&fine_high\"" \
            "ac lin 241 \$fine_low \$fine_high" "let bpmag = mag(i(voutbp))" "wrdata ac_code${code}_fine.txt bpmag"
    }
    lappend control "destroy all"
}
deck macro "Metquad whole filter, noise at f0 and band-pass AC" [list \
    [without_includes [slurp cells/metquad.spice]] [slurp benches/rig.spice] {
vsense sense_drive 0 dc 0.9 ac 1
rsense sense_drive vsense 50
vpd pd 0 0
xdut vsense code3 code2 code1 code0 iref pd hp bp lp vdda 0 metquad
voutbp bp bpload 0
xloadhp hp mid 0 adc_load
xloadbp bpload mid 0 adc_load
xloadlp lp mid 0 adc_load

.control
set wr_singlescale
set wr_vecnames
echo "code vn" > noise.txt} {*}$control .endc]
run macro

# TABLE
if {[catch {
    set dac [measure::table [file join $folder dac.txt]]
    set noise [measure::table [file join $folder noise.txt]]
    foreach code [measure::column $dac code] i02 [measure::column $dac i02] {
        set current([expr {int($code)}]) [expr {-$i02}]
    }
    foreach code [measure::column $noise code] vn [measure::column $noise vn] {
        set density([expr {int($code)}]) $vn
    }
    foreach code $compared {
        set columns [measure::table [file join $folder wake_code$code.txt]]
        set wake($code) [measure::wake [measure::column $columns time] [measure::column $columns igm] \
            [dict get $biquad($code) f0] 0.101e-6]
    }
} message]} {
    fail $message
}
foreach code $codes {
    if {![info exists current($code)] || ![info exists density($code)]} {
        fail "no DAC current or noise for code $code"
    }
    # wake-up between the codes where it was taken, linear in code
    set below [lindex [lsort -integer -decreasing [lmap c $compared {expr {$c <= $code ? $c : [continue]}}]] 0]
    set above [lindex [lsort -integer [lmap c $compared {expr {$c >= $code ? $c : [continue]}}]] 0]
    set wake($code) [expr {$above == $below ? $wake($below)
        : $wake($below) + ($wake($above) - $wake($below)) * ($code - $below) / double($above - $below)}]
}

set table [file join $folder model_table.csv]
set lines [list "# Metquad real-number model, parameters fitted at $::env(SIGNOFF_CORNER) by benches/model.tcl from block runs of the extracted netlist" \
    "code,f0_hz,q,gain_lp_s,gain_bp_s,gain_hp_s,noise_v_rthz,wake_s,i02_ua,rx1_ohm,rx2_ohm,rx3_ohm,z1_c2,z2_c3,z3_x1,lag1_deg,lag2_deg,lag3_deg,c2_ff,c3_ff,damped"]
puts "fit: code, f0 MHz, Q, BP gain mS, noise nV/rtHz, wake-up ns, I02 uA, Rx1 Rx2 Rx3 Ohm, z gains 1-C2 2-C3 3-x1, lags at f0 deg, C2 C3 fF"
foreach code $codes {
    set parts $blocks($code)
    set f0 [dict get $biquad($code) f0]
    set w [expr {2 * acos(-1) * $low_hz}]
    set rx1 [expr {1.0 / [lindex [at_low [dict get $parts yx1]] 0]}]
    set rx2 [expr {1.0 / [lindex [at_low [dict get $parts yx2]] 0]}]
    set rx3 [expr {1.0 / [lindex [at_low [dict get $parts yx3]] 0]}]
    set z1 [lindex [at_low [dict get $parts t1c2]] 0]
    set z2 [lindex [at_low [dict get $parts t2c3]] 0]
    set z3 [lindex [at_low [dict get $parts t3x1]] 0]
    # conveyor 1 from its x current, conveyors 2 and 3 from their y voltage
    set lag1 [lag [dict get $parts t1c2] $f0]
    set lag2 [expr {[lag [dict get $parts yx2] $f0] + [lag [dict get $parts t2c3] $f0]}]
    set lag3 [expr {[lag [dict get $parts yx3] $f0] + [lag [dict get $parts t3x1] $f0]}]
    set c2 [expr {1e15 * [lindex [at_low [dict get $parts y2]] 1] / $w}]
    set c3 [expr {1e15 * [lindex [at_low [dict get $parts y3]] 1] / $w}]
    set row [list $code [format %.6g $f0] [format %.6g [dict get $biquad($code) q]] \
        {*}[lmap key {gain_lp gain_bp gain_hp} {format %.6g [dict get $biquad($code) $key]}] \
        [format %.6g $density($code)] [format %.6g $wake($code)] [format %.4g [expr {1e6 * $current($code)}]] \
        {*}[lmap value [list $rx1 $rx2 $rx3 $z1 $z2 $z3 $lag1 $lag2 $lag3 $c2 $c3] {format %.4g $value}] \
        [dict get $biquad($code) stable]]
    lappend lines [join $row ,]
    puts [format "fit: %2d %8.3f %7.3f %6.3f %6.2f %6.1f %6.2f  %5.0f %5.0f %5.0f  %5.3f %5.3f %5.3f  %5.1f %5.1f %5.1f  %5.0f %4.0f" \
        $code [expr {$f0 / 1e6}] [dict get $biquad($code) q] [expr {1e3 * [dict get $biquad($code) gain_bp]}] \
        [expr {1e9 * $density($code)}] [expr {1e9 * $wake($code)}] [expr {1e6 * $current($code)}] \
        $rx1 $rx2 $rx3 $z1 $z2 $z3 $lag1 $lag2 $lag3 $c2 $c3]
}
spit $table "[join $lines \n]\n"
set undamped [lmap code $codes {expr {[dict get $biquad($code) stable] ? [continue] : $code}}]
if {[llength $undamped]} {
    puts "fit: the loop has negative damping at codes [join $undamped {, }], so the transistors oscillate there; the model holds them as damped biquads of the same f0 and |Q|"
}
set c2_netlist [node_capacitance $core [resistor_group $core n2]]
set c3_netlist [node_capacitance $core [resistor_group $core n3]]
puts [format "fit: the netlist holds %.0f fF on C2 and %.0f fF on C3 in MIM (typical) and wiring" \
    [expr {1e15 * $c2_netlist}] [expr {1e15 * $c3_netlist}]]

# MODEL IN ICARUS AND VERILATOR
# An impulse of 1 V for one step at codes 0, 8 and 15, noise off, in each simulator; its
# band-pass f0 against the peak of the transistors' fine AC sweep.
set sims [file join $folder sims]
set started [clock milliseconds]
if {[catch {
    set runners [dict create icarus [model::build icarus $table $sims] verilator [model::build verilator $table $sims]]
} message]} {
    fail $message
}
puts [format "time: builds %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
foreach code $compared {
    if {[catch {
        set columns [measure::table [file join $folder ac_code${code}_fine.txt]]
        set measured($code) [model::peak [measure::column $columns frequency] [measure::column $columns bpmag]]
    } message]} {
        fail "transistor AC at code $code: $message"
    }
    measure::say f0_code${code}_transistor_mhz [expr {$measured($code) / 1e6}]
    if {![catch {
        set columns [measure::table [file join $folder ac_code${code}_coarse.txt]]
        measure::bandpass [measure::column $columns frequency] [measure::column $columns bpmag]
    } response]} {
        measure::say q_code${code}_transistor [dict get $response q]
    }
    dict for {sim command} $runners {
        set started [clock milliseconds]
        if {[catch {
            set record [model::simulate $command [file join $sims impulse_${sim}_code$code.txt] \
                [list mode impulse code $code amplitude 1 count 65536]]
            model::bandpass $record 1.0
        } response]} {
            fail "$sim at code $code: $response"
        }
        set f0 [dict get $response f0]
        measure::say f0_code${code}_${sim}_mhz [expr {$f0 / 1e6}]
        measure::say q_code${code}_$sim [dict get $response q]
        dict set errors ${sim}_code$code [expr {100.0 * abs($f0 / $measured($code) - 1)}]
        puts [format "time: %s code %d %.1f s" $sim $code [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
}
lassign [measure::largest $errors] where error
puts "worst f0 error: $where"
measure::say f0_error_pct $error
