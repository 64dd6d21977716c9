# Command bench: the operating point of the conveyors in the drawn core. The extracted
# netlist numbers its devices, so each one is found by the nets it connects.
source [file join [file dirname [info script]] command.tcl]
need_signoff op
set folder $::env(SIGNOFF_DIR)

# DEVICES OF THE CORE
# Every MOSFET of fcore as name, drain, gate, source and model. A line continued with
# + belongs to the device above it.
set netlist [slurp $::env(SIGNOFF_NETLIST)]
regsub -all {\n\+} $netlist { } netlist
set inside 0
set devices {}
foreach line [split $netlist \n] {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[lindex $words 0] eq ".subckt"} {
        set inside [expr {[lindex $words 1] eq "fcore"}]
        continue
    }
    if {[lindex $words 0] eq ".ends"} {
        set inside 0
        continue
    }
    if {$inside && [regexp {^x} [lindex $words 0]]
            && [regexp {^sky130_fd_pr__([np]fet_01v8(_lvt)?)$} [lindex $words 5] -> model]} {
        lappend devices [list [lindex $words 0] [lindex $words 1] [lindex $words 2] [lindex $words 3] $model]
    }
}
if {[llength $devices] == 0} {
    puts stderr "op: no MOSFET of fcore in $::env(SIGNOFF_NETLIST)"
    exit 1
}

# CAPACITOR NODES
# Each node is the capacitor's net with every net behind the resistors of its lead. Its total is
# the MIM at 2.0 fF/um2 and 0.19 fF/um of perimeter (typical) plus the extracted wiring to other
# nets; the gate, drain and well charge of the devices on the node is not counted.
set core [subckt_lines $netlist fcore]
set total(c2) [node_capacitance $core [resistor_group $core n2]]
set total(c3) [node_capacitance $core [resistor_group $core n3]]
if {$total(c3) <= 0 || $total(c2) <= 0} {
    puts stderr "op: no capacitance found on the C2 or C3 node of fcore"
    exit 1
}

# x-stage devices of each conveyor: the NMOS that feeds the PMOS mirror input and the
# PMOS that feeds the NMOS mirror input, and the DAC-fed bias diodes
# Magic may give drain and source in either order, so a channel is a pair of nets.
proc pick {devices test} {
    lmap device $devices {
        lassign $device name drain gate source model
        set channel [lsort [list $drain $source]]
        if {![expr $test]} continue
        set device
    }
}
set groups {}
foreach conveyor {1 2 3} x {xin vret vret} {
    set up [lsort [list pdg$conveyor $x]]
    set down [lsort [list ndg$conveyor $x]]
    dict set groups x$conveyor [pick $devices "\$model eq {nfet_01v8_lvt} && \$channel eq {$up}
        || \$model eq {pfet_01v8_lvt} && \$channel eq {$down}"]
    dict set groups bias$conveyor [pick $devices "\$model eq {pfet_01v8_lvt} && \$gate eq {i0$conveyor} && \$channel eq {[lsort [list i0$conveyor vdda]]}"]
    foreach group [list x$conveyor bias$conveyor] {
        if {[llength [dict get $groups $group]] == 0} {
            puts stderr "op: no device for $group in the extracted core"
            exit 1
        }
    }
}

# DECK
proc probe {device what} {
    lassign $device name drain gate source model
    return "@m.xdut.xcore.$name.msky130_fd_pr__$model\[$what\]"
}
set lines {}
foreach code {0 8 15} {
    lappend lines "alterparam code = $code" reset op
    foreach group [dict keys $groups] {
        set terms [lmap device [dict get $groups $group] {format "abs(%s)" [probe $device id]}]
        lappend lines "let value = [join $terms +]" "echo \"GROUP $code $group \$&value\""
    }
    foreach device $devices {
        lappend lines "let id = abs([probe $device id])" "let vds = abs([probe $device vds])" \
            "let vdsat = abs([probe $device vdsat])" "echo \"DEVICE $code [lindex $device 0] \$&id \$&vds \$&vdsat\""
    }
}
set deck [split [without_includes [slurp benches/op.sp]] \n]
set text [join [list [lindex $deck 0] ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
    [without_includes [slurp cells/metquad.spice]] [slurp benches/rig.spice] [join [lrange $deck 1 end] \n] \
    .control {*}$lines .endc .end] \n]
set handle [open [file join $folder op_run.sp] w]
puts $handle $text
close $handle

cd $folder
if {[catch {exec ngspice -b op_run.sp >& op_run.log}]} {
    puts stderr "op: ngspice failed; see [file join $folder op_run.log]"
    exit 1
}
set log [slurp op_run.log]
if {[regexp -line {^.*[Ee]rror.*$} $log line]} {
    puts stderr "op: ngspice reported '$line'; see [file join $folder op_run.log]"
    exit 1
}

# FIGURES
# x current of each conveyor over the DAC current into its bias diodes; the smallest
# Vds - Vdsat over conducting devices that are not diodes, capacitors or off switches
set byname {}
foreach device $devices {
    dict set byname [lindex $device 0] $device
}
set low {}
set high {}
set margin {}
foreach code {0 8 15} {
    foreach conveyor {1 2 3} {
        foreach group [list x$conveyor bias$conveyor] {
            if {![regexp -line "^GROUP $code $group (\\S+)\$" $log -> value($group)]} {
                puts stderr "op: no $group at code $code in op_run.log"
                exit 1
            }
        }
        # Each x device carries the x current once, the NMOS and the PMOS half in series.
        set ratio [expr {$value(x$conveyor) / 2.0 / $value(bias$conveyor)}]
        if {$low eq "" || $ratio < $low} { set low $ratio }
        if {$high eq "" || $ratio > $high} { set high $ratio }
    }
    set floor [expr {0.02 * $value(bias2)}]
    foreach {-> name id vds vdsat} [regexp -all -inline -line "^DEVICE $code (\\S+) (\\S+) (\\S+) (\\S+)\$" $log] {
        lassign [dict get $byname $name] name drain gate source
        if {$drain eq $gate || $source eq $gate || $drain eq $source || $id < $floor} {
            continue
        }
        set m [expr {$vds - $vdsat}]
        if {$margin eq "" || $m < [lindex $margin 0]} {
            set margin [list $m $name $drain $gate $source $code]
        }
    }
}
if {$margin eq ""} {
    puts stderr "op: no device margins in op_run.log"
    exit 1
}
puts "c2_node_ff = [expr {1e15 * $total(c2)}]"
puts "c3_node_ff = [expr {1e15 * $total(c3)}]"
puts "c2_over_c3 = [expr {$total(c2) / $total(c3)}]"
puts "x_low_over_i0 = $low"
puts "x_high_over_i0 = $high"
puts "vds_margin_mv = [expr {1000 * [lindex $margin 0]}]"
puts "tightest device: [lindex $margin 1] (drain [lindex $margin 2], gate [lindex $margin 3], source [lindex $margin 4]) at code [lindex $margin 5]"
