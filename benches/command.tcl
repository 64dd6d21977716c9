# Helpers shared by the command benches, which build their own decks around signoff's
# header and netlist.

proc need_signoff {bench} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            puts stderr "$bench: $name is not set; run this through signoff"
            exit 2
        }
    }
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The leaf cells come from signoff's netlist, so their .include lines are dropped
# from the levels above them and from the deck.
proc without_includes {text} {
    join [lsearch -all -inline -not -regexp [split $text \n] {^\s*\.include}] \n
}

proc run_ngspice {bench deck log} {
    if {[catch {exec ngspice -b $deck >& $log}]} {
        puts stderr "$bench: ngspice failed on $deck; see $log"
        exit 1
    }
    set text [slurp $log]
    if {[regexp -line {^.*[Ee]rror.*$} $text line]} {
        puts stderr "$bench: ngspice reported '$line'; see $log"
        exit 1
    }
    return $text
}

# EXTRACTED NETLIST

# Lines of one subcircuit, from its .subckt line to its .ends line, with continuation
# lines joined.
proc subckt_lines {text name} {
    regsub -all {\n\+} $text { } text
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $name]}]
        }
        if {$inside} {
            lappend lines $line
            if {[lindex $words 0] eq ".ends"} {
                return $lines
            }
        }
    }
    error "no complete subcircuit $name in the netlist"
}

# Capacitance from a group of nets to all other nets: wiring capacitors and MIM devices
# with one plate in the group. MIM is taken at 2.0 fF/um2 and 0.19 fF/um of perimeter
# (typical); the charge of device junctions and gates is not counted.
proc node_capacitance {lines nets} {
    set total 0.0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [expr {[lindex $words 1] in $nets}]
        set second [expr {[lindex $words 2] in $nets}]
        if {$first == $second} continue
        if {[regexp {^c} [lindex $words 0]] && [string is double -strict [lindex $words 3]]} {
            set total [expr {$total + [lindex $words 3]}]
        } elseif {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"
                && [regexp {\sl=(\S+)} $line -> l] && [regexp {\sw=(\S+)} $line -> w]} {
            set total [expr {$total + 2.0e-15 * $l * $w + 0.19e-15 * 2 * ($l + $w)}]
        }
    }
    return $total
}

# A net and every net that a chain of poly resistors joins to it, such as a capacitor
# node with its lead.
proc resistor_group {lines net} {
    set group [list [string tolower $net]]
    set grown 1
    while {$grown} {
        set grown 0
        foreach line $lines {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            if {![string match sky130_fd_pr__res_* [lindex $words 4]]} continue
            lassign [lrange $words 1 2] a b
            if {($a in $group) != ($b in $group)} {
                lappend group [expr {$a in $group ? $b : $a}]
                set grown 1
            }
        }
    }
    return $group
}
