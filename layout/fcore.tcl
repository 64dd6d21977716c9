set schematic cells/fcore.spice
set top fcore
set out build/layout

# PLACEMENT
# Each block is a column of device rows with a wiring channel under every row. A row holds
# one or more segments of one kind: pmos, nmos, or iso for NMOS in their own p-wells inside
# one deep n-well. A device named n times in a segment is drawn as n equal parallel parts.
proc row {args} {
    lmap {kind devices} $args {list $kind $devices}
}

# A B C gives A B C C B A
proc mirror {devices} {
    concat $devices [lreverse $devices]
}

# {a b} {x y} gives a/x b/x a/y b/y
proc each {cells names} {
    concat {*}[lmap name $names {lmap cell $cells {set cell $cell/$name}}]
}

# Bias of each core on top. The mirror diodes and their z copies are interdigitated, so are
# the cascodes, and the loop pairs xm1/xm3 and xm2/xm4 are split into halves, ABBA.
proc conveyor {cores copies} {
    foreach core $cores {
        lappend rows [row pmos [each $core {xmpb xmpn xmpcn xmpcb xcfp xpdp xoffib xoffcp}]]
        lappend rows [row nmos [each $core {xmnb xmncb xmncp xcfn xpdn xoffnb xoffcn xrfp xrfn}]]
    }
    lappend rows [row pmos [concat [mirror [concat [each $cores xmpd] [each $copies xmp]]] [each $cores xoffpd]]]
    lappend rows [row pmos [mirror [concat [each $cores xmpdc] [each $copies xmpc]]]]
    foreach core $cores {
        lappend rows [row iso [each $core {xm1 xm3 xm3 xm1 xoffa}]]
        lappend rows [row pmos [each $core {xmp1 xm2 xm4 xm4 xm2 xmn2 xoffb}]]
    }
    lappend rows [row nmos [mirror [concat [each $cores xmndc] [each $copies xmnc]]]]
    lappend rows [row nmos [concat [mirror [concat [each $cores xmnd] [each $copies xmn]]] [each $cores xoffnd]]]
}

# The hold switches and leads sit between conveyors 2 and 3, over the capacitors, to keep
# n2, n3 and the plates short.
set hold [list \
    [row pmos {xpdp xh2p xh3p xhn2p xhn3p}] \
    [row nmos {xpdn xh2n xh3n xhn2n xhn3n}] \
    [row nmos {xlead2 xlead3a xlead3b xlead3c xlead3d}]]
set blocks [list \
    conv1 [conveyor {xconv1a xconv1b} {xz1c2a xz1c2b xz1hpa xz1hpb}] \
    conv2 [conveyor xconv2 {xz2c3 xz2x1 xz2bp}] \
    hold $hold \
    conv3 [conveyor xconv3 {xz3x1 xz3lp}]]
set spare_block hold ;# devices that no row names get rows of their own here

# C3's units, named so in the schematic, take the centre of the capacitor array.
set centre_caps xc3*
set cap_block hold ;# the array is centred under it
set cap_rows 2

set supply vdda ;# also ties the deep n-wells
set ground vssa
set power [list $supply $ground]

# RULES AND PITCHES (um)
set gap 1.6 ;# between device wells, wider than the n-well spacing
set global_space 1.0 ;# between the long tracks under the blocks
set spine_space 0.8
set power_width 1.0
set cap_gap 2.0
set block_gap 6.0 ;# deep n-wells of two blocks 6.3 um apart

# NETLIST
# Reads the schematic's subcircuits and flattens fcore to kit devices named by path
# (xconv1/xm1). Ideal elements are wire estimates and are not drawn.
proc read_cards {path} {
    set cards {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim [regsub {\s\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    close $handle
    return $cards
}

proc read_subckts {path} {
    global subckt
    set current {}
    foreach card [read_cards $path] {
        set words [regexp -all -inline {\S+} [string tolower $card]]
        switch -- [lindex $words 0] {
            .include {
                read_subckts [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]
            }
            .subckt {
                set current [lindex $words 1]
                set subckt($current) [dict create ports [lrange $words 2 end] elements {}]
            }
            .ends {
                set current {}
            }
            default {
                if {$current ne ""} {
                    dict lappend subckt($current) elements $words
                }
            }
        }
    }
}

proc flatten {name prefix nets} {
    global subckt device skipped
    foreach words [dict get $subckt($name) elements] {
        set instance [lindex $words 0]
        set params [dict create]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set mapped {}
        foreach node [lrange $nodes 0 end-1] {
            if {[dict exists $nets $node]} {
                lappend mapped [dict get $nets $node]
            } else {
                lappend mapped $prefix$node
            }
        }
        if {[string index $instance 0] ne "x"} {
            lappend skipped $prefix$instance
        } elseif {[info exists subckt($model)]} {
            flatten $model $prefix$instance/ [dict create {*}[join [lmap port [dict get $subckt($model) ports] node $mapped {list $port $node}]]]
        } elseif {[string match sky130_fd_pr__* $model]} {
            set device($prefix$instance) [dict create model $model nets $mapped params $params]
        } else {
            error "$prefix$instance: no subcircuit or kit device $model"
        }
    }
}

proc number {text} {
    set scale {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+0-9.e]+)([a-z]*)$} $text -> value unit]} {
        error "not a number: $text"
    }
    foreach {suffix factor} $scale {
        if {[string match $suffix* $unit]} {
            return [expr {$value * $factor}]
        }
    }
    return $value
}

proc um {text} {
    set value [number $text]
    expr {$value < 1e-3 ? $value * 1e6 : $value}
}

# GENERATED DEVICES
proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Geometry of a generated cell, read back from its .mag file (0.005 um units).
proc shapes {cell} {
    set layers [dict create]
    set layer {}
    set handle [open $cell.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            dict lappend layers $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}]
        }
    }
    close $handle
    return $layers
}

proc extent {rects} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lassign $box a b c d
        set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    return $box
}

proc generate {kind args} {
    global made
    set key [list $kind {*}$args]
    if {![info exists made($key)]} {
        set params [magic::gencell_defaults $kind sky130 [dict create {*}$args]]
        set params [sky130::${kind}_check $params]
        set cell [magic::gencell_makecell sky130::$kind {*}$params]
        writeall force $cell
        set made($key) [list $cell [shapes $cell]]
    }
    return $made($key)
}

# The kit's high-resistance poly comes in fixed widths.
proc poly_width {w} {
    set best {}
    foreach {width name} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {$best eq "" || abs($width - $w) < abs([lindex $best 0] - $w)} {
            set best [list $width $name]
        }
    }
    if {abs([lindex $best 0] - $w) > 0.005 && ![info exists ::warned($w)]} {
        puts "warning: res_high_po w=$w is drawn as the kit's w=[lindex $best 0]"
        set ::warned($w) 1
    }
    return $best
}

# VIAS
proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc via1 {x y {along v}} {
    centred via1 $x $y 0.26 0.26
    centred m1 $x $y {*}[expr {$along eq "v" ? {0.26 0.36} : {0.36 0.26}}]
    centred m2 $x $y 0.26 0.36
}

proc via2 {x y} {
    centred via2 $x $y 0.28 0.28
    centred m2 $x $y 0.28 0.38
    centred m3 $x $y 0.38 0.33
}

proc via3 {x y} {
    centred via3 $x $y 0.32 0.32
    centred m3 $x $y 0.42 0.32
    centred m4 $x $y 0.33 0.33
}

proc mcon {x y} {
    centred mcon $x $y 0.17 0.17
    centred m1 $x $y 0.29 0.23
}

# DEVICES
# A pin is {net x y}: the place of a via1 whose m2 riser goes down to the row's channel.
proc part {path count} {
    global device
    set model [dict get $device($path) model]
    set params [dict get $device($path) params]
    regsub {^sky130_fd_pr__} $model {} kind
    switch -glob -- $kind {
        [np]fet_* {
            if {[dict exists $params m] && [dict get $params m] != 1} {
                error "$path: m=[dict get $params m] is not drawn; repeat the instance"
            }
            set w [um [dict get $params w]]
            set l [um [dict get $params l]]
            set nf [expr {[dict exists $params nf] ? int([dict get $params nf]) : 1}]
            if {$nf % $count && $nf != 1} {
                error "$path: nf=$nf does not split into $count parts"
            }
            set fingers [expr {max(1, $nf / $count)}]
            set finger [expr {$w / max($nf, $count)}]
            return [generate $model w [grid $finger] l [grid $l] nf $fingers botc 0]
        }
        res_high_po {
            if {$count != 1} {
                error "$path: resistors are not split"
            }
            lassign [poly_width [um [dict get $params w]]] width name
            return [generate sky130_fd_pr__res_high_po_$name w $width l [grid [um [dict get $params l]]]]
        }
        default {
            error "$path: $model has no place in a device row"
        }
    }
}

# Places one part with its well's lower left corner at (x, y).
proc place {path count x y} {
    global device pins gates bodies gap
    lassign [part $path $count] cell geometry
    set nets [dict get $device($path) nets]
    set well [extent [concat {*}[dict values $geometry]]]
    lassign $well wx1 wy1 wx2 wy2
    set dx [expr {$x - $wx1}]
    set dy [expr {$y - $wy1}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $dx]um [grid $dy]um
    set right [expr {$wx2 + $dx}]
    set gate_x [expr {$right + 0.45}]
    set body_x [expr {$x - 0.45}]

    # the guard ring's li, its lower left corner to a contact in the left gap
    set ring [extent [dict get $geometry locali]]
    set ring_y [expr {[lindex $ring 1] + $dy + 0.085}]
    rect li [expr {$body_x - 0.085}] [expr {$ring_y - 0.085}] [expr {[lindex $ring 0] + $dx + 0.17}] [expr {$ring_y + 0.085}]
    mcon $body_x $ring_y
    set body [lindex $nets end]
    if {[string match *res_high_po* [dict get $device($path) model]]} {
        set body $::ground
    }
    lappend bodies [list $body $body_x $ring_y]

    if {[dict exists $geometry ppolyres]} {
        # resistor ends: the lower one drops straight down, the upper one jogs to the right gap
        set ends [lsort -real -index 1 [dict get $geometry metal1]]
        lassign [lindex $ends 0] x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2 + $dx}]
        via1 $middle [expr {$y1 + $dy + 0.18}]
        lappend pins [list [lindex $nets 1] $middle [expr {$y1 + $dy + 0.18}]]
        lassign [lindex $ends end] x1 y1 x2 y2
        set level [expr {$y2 + $dy - 0.18}]
        rect m1 [expr {$x1 + $dx}] [expr {$level - 0.13}] [expr {$gate_x + 0.18}] [expr {$level + 0.13}]
        via1 $gate_x $level h
        lappend pins [list [lindex $nets 0] $gate_x $level]
        lappend gates {}
        return
    }

    # source and drain stripes alternate, the first one is the source
    set contacts [lsort -real -index 0 [concat {*}[lmap layer {ndiffc pdiffc} {expr {[dict exists $geometry $layer] ? [dict get $geometry $layer] : {}}}]]]
    set index 0
    foreach contact $contacts {
        lassign $contact x1 y1 x2 y2
        set net [lindex $nets [expr {$index % 2 ? 0 : 2}]]
        set stripe [expr {($x1 + $x2) / 2 + $dx}]
        via1 $stripe [expr {$y1 + $dy + 0.13}]
        lappend pins [list $net $stripe [expr {$y1 + $dy + 0.13}]]
        incr index
    }

    # gate contacts, above the fingers and also below where they alternate
    set levels {}
    set left 1e9
    foreach pad [dict get $geometry polycont] {
        lassign $pad x1 y1 x2 y2
        lappend levels [grid [expr {($y1 + $y2) / 2 + $dy}]]
        set left [expr {min($left, $x1 + $dx)}]
    }
    lappend gates [list [lindex $nets 1] [lsort -unique -real $levels] $left $gate_x]
}

# Neighbours that share a gate net, or a body net, share one m1 bar and one riser. A
# resistor breaks a run of gates.
proc join_gates {} {
    global gates pins
    set run {}
    foreach gate [concat $gates {{}}] {
        if {[llength [lindex $run 0]] && [lrange $gate 0 1] ne [lrange [lindex $run 0] 0 1]} {
            lassign [lindex $run 0] net levels left
            set gate_x [lindex $run end 3]
            foreach level $levels {
                rect m1 [expr {$left - 0.06}] [expr {$level - 0.115}] [expr {$gate_x + 0.18}] [expr {$level + 0.115}]
                via1 $gate_x $level h
            }
            lappend pins [list $net $gate_x [lindex $levels end]]
        }
        if {[lrange $gate 0 1] ne [lrange [lindex $run 0] 0 1]} {
            set run {}
        }
        lappend run $gate
    }
}

proc join_bodies {} {
    global bodies pins
    set run {}
    foreach body [concat $bodies {{}}] {
        if {[llength $run] && [lindex $body 0] ne [lindex $run 0 0]} {
            lassign [lindex $run 0] net x y
            rect m1 $x [expr {$y - 0.13}] [lindex $run end 1] [expr {$y + 0.13}]
            via1 $x $y h
            lappend pins [list $net $x $y]
            set run {}
        }
        lappend run $body
    }
}

# WIRES
proc wide {net} {
    expr {$net in $::power ? $::power_width : 0.34}
}

# A track is {net y width x1 x2} on m3; a riser runs on m2 from a pin down to its track.
proc riser {x y1 y2} {
    rect m2 [expr {$x - 0.13}] $y2 [expr {$x + 0.13}] $y1
    via2 $x $y2
}

proc track {net y x1 x2} {
    set half [expr {[wide $net] / 2}]
    if {$x2 - $x1 < 1.0} {
        set x2 [expr {$x1 + 1.0}]
    }
    rect m3 [expr {$x1 - 0.4}] [expr {$y - $half}] [expr {$x2 + 0.4}] [expr {$y + $half}]
}

# Tracks for the nets of some pins, from the top of a channel down; returns {net y ...}.
# Nets with more pins come first and the supplies last, so that signal risers stay short.
proc channel {pins top} {
    set count [dict create]
    foreach pin $pins {
        dict incr count [lindex $pin 0]
    }
    set nets [dict keys [lsort -stride 2 -index 1 -integer -decreasing $count]]
    stack [concat [lmap net $nets {expr {$net in $::power ? [continue] : $net}}] \
                  [lmap net $nets {expr {$net in $::power ? $net : [continue]}}]] $top 0.5
}

proc stack {nets top space} {
    set levels {}
    set y $top
    foreach net $nets {
        set y [expr {$y - [wide $net] / 2}]
        dict set levels $net [grid $y]
        set y [expr {$y - [wide $net] / 2 - $space}]
    }
    return $levels
}

# PLAN
# An NMOS with its body off ground needs a p-well of its own.
proc well_check {path kind} {
    set model [dict get $::device($path) model]
    set body [lindex [dict get $::device($path) nets] end]
    if {[string match *nfet* $model] && $body ne $::ground && $kind ne "iso"} {
        error "$path has its body on $body and must sit in an iso row"
    }
    if {[string match *pfet* $model] && $kind eq "iso"} {
        error "$path is a PMOS in an iso row"
    }
}

# Checks each block's rows against the schematic and adds rows for devices that no row names.
proc plan {} {
    global blocks device plan_rows block_of
    set placed {}
    foreach {name rows} $blocks {
        set plan_rows($name) {}
        foreach row $rows {
            set segments {}
            foreach segment $row {
                lassign $segment kind tokens
                set parts {}
                foreach path $tokens {
                    if {![info exists device($path)]} {
                        puts "warning: $path is in the placement but not in the schematic"
                        continue
                    }
                    if {[info exists block_of($path)] && $path ni $parts} {
                        error "$path is placed twice"
                    }
                    well_check $path $kind
                    lappend parts $path
                    lappend placed $path
                    set block_of($path) $name
                }
                if {[llength $parts]} {
                    lappend segments [list $kind $parts]
                }
            }
            if {[llength $segments]} {
                lappend plan_rows($name) $segments
            }
        }
    }
    foreach path [lsort [array names device]] {
        if {$path in $placed || [string match *cap_mim* [dict get $device($path) model]]} {
            continue
        }
        set name $::spare_block
        set model [dict get $device($path) model]
        set kind [expr {[string match *pfet* $model] ? "pmos" : "nmos"}]
        if {$kind eq "nmos" && [lindex [dict get $device($path) nets] end] ne $::ground && ![string match *res_* $model]} {
            set kind iso
        }
        puts "warning: $path has no place in the table and goes to a row of its own in $name"
        lappend plan_rows($name) [row $kind [list $path]]
        set block_of($path) $name
    }
}

# The ports, the capacitor plates and the nets that leave their block run in the global channel.
proc global_nets {} {
    global device block_of subckt top
    set seen [dict create]
    foreach path [array names block_of] {
        foreach net [dict get $device($path) nets] {
            dict lappend seen $net $block_of($path)
        }
    }
    set result [dict get $subckt($top) ports]
    dict for {net names} $seen {
        if {[llength [lsort -unique $names]] > 1 && $net ni $result} {
            lappend result $net
        }
    }
    foreach path [array names device] {
        if {[string match *cap_mim* [dict get $device($path) model]]} {
            foreach net [dict get $device($path) nets] {
                if {$net ni $result} {
                    lappend result $net
                }
            }
        }
    }
    return $result
}

# BLOCKS
# One deep n-well around some p-wells, with n-well between them; its ring ties to the supply.
proc deep_well {wells} {
    global pins
    lassign [extent $wells] wx1 wy1 wx2 wy2
    set deep [list [expr {$wx1 - 1.6}] [expr {$wy1 - 1.6}] [expr {$wx2 + 1.6}] [expr {$wy2 + 1.6}]]
    box values {*}[lmap value $deep {set value [grid $value]um}]
    sky130::deep_nwell_draw
    rect nwell {*}$deep
    foreach well $wells {
        box values {*}[lmap value $well {set value [grid $value]um}]
        erase nwell
    }
    set corner_x [expr {[lindex $deep 0] - 0.03}]
    set corner_y [expr {[lindex $deep 1] - 0.03}]
    mcon $corner_x $corner_y
    via1 $corner_x $corner_y h
    lappend pins [list $::supply $corner_x $corner_y]
}

proc draw_block {name} {
    global plan_rows pins gates bodies gap global_set spines_used top
    set x0 0
    set y 0
    set spines_used {}
    cellname create ${top}_$name
    load ${top}_$name
    set last_bottom {}
    set last_iso 0
    set right $x0
    set channels {}
    foreach row $plan_rows($name) {
        set height 0
        set iso 0
        foreach segment $row {
            lassign $segment kind parts
            set iso [expr {$iso || $kind eq "iso"}]
            foreach path $parts {
                set count [llength [lsearch -all -exact $parts $path]]
                lassign [extent [concat {*}[dict values [lindex [part $path $count] 1]]]] x1 y1 x2 y2
                set height [expr {max($height, $y2 - $y1)}]
            }
        }
        set row_top [expr {$y - ($iso ? 3.0 : 1.5)}]
        if {$last_bottom ne "" && ($iso || $last_iso)} {
            set row_top [expr {min($row_top, $last_bottom - 7.5)}]
        }
        set bottom [expr {$row_top - $height}]

        # devices, left to right; a deep n-well keeps 4.5 um from other n-wells
        set pins {}
        set gates {}
        set bodies {}
        set x [expr {$x0 + 1.0}]
        set last_kind {}
        foreach segment $row {
            lassign $segment kind parts
            if {$kind eq "iso" && $last_kind eq ""} {
                set x [expr {$x + 1.6}]
            } elseif {$last_kind ne "" && ($kind eq "iso" || $last_kind eq "iso")} {
                set x [expr {$x - $gap + 6.6}]
            }
            set wells {}
            foreach path $parts {
                set count [llength [lsearch -all -exact $parts $path]]
                lassign [extent [concat {*}[dict values [lindex [part $path $count] 1]]]] x1 y1 x2 y2
                place $path $count $x $bottom
                lappend wells [list $x $bottom [expr {$x + $x2 - $x1}] [expr {$bottom + $y2 - $y1}]]
                set x [expr {$x + $x2 - $x1 + $gap}]
            }
            set right [expr {max($right, $x - $gap)}]
            if {$kind eq "iso"} {
                deep_well $wells
                set right [expr {max($right, $x - $gap + 2.0)}]
            }
            set last_kind $kind
        }
        join_gates
        join_bodies

        # channel below the row
        set lowest [tcl::mathfunc::min {*}[lmap pin $pins {lindex $pin 2}]]
        set levels [channel $pins [expr {$lowest - 0.6}]]
        foreach pin $pins {
            lassign $pin net px py
            riser $px $py [dict get $levels $net]
        }
        lappend channels [list $levels $pins]
        set net_last [lindex [dict keys $levels] end]
        set y [expr {[dict get $levels $net_last] - [wide $net_last] / 2}]
        set last_bottom $bottom
        set last_iso $iso
    }

    # spines for nets that leave their channel, each over its own pins where m4 is free
    set count [dict create]
    set xs [dict create]
    foreach channel $channels {
        lassign $channel levels pins
        foreach net [dict keys $levels] {
            dict incr count $net
        }
        foreach pin $pins {
            dict lappend xs [lindex $pin 0] [lindex $pin 1]
        }
    }
    set spines [dict create]
    dict for {net times} $count {
        if {$times < 2 && $net ni $global_set} {
            continue
        }
        set levels [lmap channel $channels {expr {[dict exists [lindex $channel 0] $net] ? [dict get [lindex $channel 0] $net] : [continue]}}]
        set high [tcl::mathfunc::max {*}$levels]
        set low [expr {$net in $global_set ? -1e6 : [tcl::mathfunc::min {*}$levels]}]
        set places [lsort -real [dict get $xs $net]]
        set sx [free_x [lindex $places [expr {[llength $places] / 2}]] [wide $net] $high $low]
        dict set spines $net [list $sx $high]
        foreach channel $channels {
            lassign $channel levels pins
            if {[dict exists $levels $net]} {
                via3 $sx [dict get $levels $net]
            }
        }
        if {$net ni $global_set} {
            spine $net $sx $high $low
        }
    }
    foreach channel $channels {
        lassign $channel levels pins
        dict for {net level} $levels {
            set ends [lmap pin $pins {expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : [continue]}}]
            if {[dict exists $spines $net]} {
                lappend ends [lindex [dict get $spines $net] 0]
            }
            track $net $level [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
        }
    }
    load $top
    return [list $right $y $spines]
}

# The x nearest to a wish where an m4 spine of some width is clear of those already placed.
proc free_x {wish width high low} {
    global spines_used spine_space
    for {set step 0} {$step < 2000} {incr step} {
        set x [grid [expr {$wish + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.2}]]
        set clear 1
        foreach used $spines_used {
            lassign $used ux uw uhigh ulow
            if {abs($ux - $x) < ($uw + $width) / 2 + $spine_space && $ulow - 0.5 < $high && $low < $uhigh + 0.5} {
                set clear 0
                break
            }
        }
        if {$clear} {
            lappend spines_used [list $x [expr {max($width, 0.34)}] [expr {$high + 0.2}] [expr {$low - 0.2}]]
            return $x
        }
    }
    error "no room for a spine near $wish"
}

proc spine {net x y1 y2} {
    rect m4 [expr {$x - [wide $net] / 2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + [wide $net] / 2}] [expr {max($y1, $y2) + 0.2}]
}

# CAPACITORS
# Equal MIM units in rows under the global channel. C3's units take the cells nearest the
# centre and C2's the next ones, each unit with a partner mirrored through the centre, and
# every row has a dummy at both ends with both plates on ground. In a lane above each row
# the top plates of one net share an m4 bus, nets that span less on lower buses, so that no
# stub crosses another net's bus. Bottom plates of one net that touch are joined on m3.
# Each bus and each group of bottom plates rises on m2 from one via stack into the global
# channel, passing under the rows above it. Every stack keeps 1.34 um from capm.
proc draw_caps {centre_x ceiling} {
    global device centre_caps ground cap_gap cap_rows
    set centre {}
    set others {}
    foreach path [lsort -dictionary [array names device]] {
        if {[string match *cap_mim* [dict get $device($path) model]]} {
            if {[string match $centre_caps $path]} {
                lappend centre $path
            } else {
                lappend others $path
            }
        }
    }
    set units [concat $centre $others]
    set unit_of [dict create dummy [lindex $units 0]]
    foreach unit $units {
        dict set unit_of $unit $unit
    }
    set size {0 0}
    foreach unit $units {
        set params [dict get $device($unit) params]
        set geometry [lindex [generate sky130_fd_pr__cap_mim_m3_1 w [grid [um [dict get $params w]]] l [grid [um [dict get $params l]]]] 1]
        lassign [extent [dict get $geometry metal3]] x1 y1 x2 y2
        set size [list [expr {max([lindex $size 0], $x2 - $x1)}] [expr {max([lindex $size 1], $y2 - $y1)}]]
    }
    set nets [lsort -unique [concat $ground [lmap unit $units {lindex [dict get $device($unit) nets] 0}]]]
    set lane [expr {5.2 + 1.2 * ([llength $nets] - 1)}]
    set pitch_x [expr {[lindex $size 0] + $cap_gap}]
    set pitch_y [expr {[lindex $size 1] + $lane}]

    # cells by distance from the centre, filled in mirrored pairs
    set columns [expr {([llength $units] + $cap_rows - 1) / $cap_rows}]
    set cells {}
    for {set r 0} {$r < $cap_rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lappend cells [list $r $c [expr {hypot(($r - ($cap_rows - 1) / 2.0) * $pitch_y, ($c - ($columns - 1) / 2.0) * $pitch_x)}]]
        }
    }
    set grid [dict create]
    set queue [lsort -real -index 2 [lsort -integer -index 1 [lsort -integer -index 0 $cells]]]
    foreach group [list $centre $others] {
        while {[llength $group]} {
            foreach cell $queue {
                lassign $cell r c
                if {![dict exists $grid $r,$c]} {
                    break
                }
            }
            dict set grid $r,$c [lindex $group 0]
            set group [lrange $group 1 end]
            set mirror [expr {$cap_rows - 1 - $r}],[expr {$columns - 1 - $c}]
            if {[llength $group] && ![dict exists $grid $mirror]} {
                dict set grid $mirror [lindex $group 0]
                set group [lrange $group 1 end]
            }
        }
    }

    # units, row by row from the top, a dummy at both ends
    for {set r 0} {$r < $cap_rows} {incr r} {
        set names dummy
        for {set c 0} {$c < $columns} {incr c} {
            lappend names [expr {[dict exists $grid $r,$c] ? [dict get $grid $r,$c] : "dummy"}]
        }
        puts "capacitors, row [expr {$r + 1}]: $names dummy"
    }
    set placed {}
    set left [expr {$centre_x - ($columns + 2) * $pitch_x / 2}]
    for {set r 0} {$r < $cap_rows} {incr r} {
        set top_y [expr {$ceiling - $lane - $r * $pitch_y}]
        for {set c -1} {$c <= $columns} {incr c} {
            set unit [expr {[dict exists $grid $r,$c] ? [dict get $grid $r,$c] : "dummy"}]
            set params [dict get $device([dict get $unit_of $unit]) params]
            lassign [generate sky130_fd_pr__cap_mim_m3_1 w [grid [um [dict get $params w]]] l [grid [um [dict get $params l]]]] cell geometry
            lassign [extent [dict get $geometry metal3]] x1 y1 x2 y2
            set dx [expr {$left + ($c + 1.5) * $pitch_x - ($x1 + $x2) / 2}]
            set dy [expr {$top_y - $y2}]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [grid $dx]um [grid $dy]um
            set nets [expr {$unit eq "dummy" ? [list $ground $ground] : [dict get $device($unit) nets]}]
            lassign [extent [dict get $geometry mimcap]] c1 d1 c2 d2
            dict set placed $r,$c [list {*}$nets [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$y1 + $dy}] [expr {$y2 + $dy}] [expr {($c1 + $c2) / 2 + $dx}] [expr {$d2 + $dy}]]
        }
    }

    # bottom plates: neighbours of one net joined on m3, a stack for each group
    set pins {}
    set group [dict create]
    dict for {key unit} $placed {
        dict set group $key $key
    }
    dict for {key unit} $placed {
        lassign [split $key ,] r c
        lassign $unit top bottom x1 x2 y1 y2
        foreach {other across} [list $r,[expr {$c + 1}] h [expr {$r + 1}],$c v] {
            if {![dict exists $placed $other] || [lindex [dict get $placed $other] 1] ne $bottom} {
                continue
            }
            lassign [dict get $placed $other] - - ox1 ox2 oy1 oy2
            if {$across eq "h"} {
                rect m3 $x2 [expr {max($y1, $oy1) + 0.5}] $ox1 [expr {min($y2, $oy2) - 0.5}]
            } else {
                rect m3 [expr {max($x1, $ox1) + 0.3}] $oy2 [expr {max($x1, $ox1) + 1.3}] $y1
            }
            set old [dict get $group $other]
            set new [dict get $group $key]
            dict for {member value} $group {
                if {$value eq $old} {
                    dict set group $member $new
                }
            }
        }
    }
    foreach root [lsort -unique [dict values $group]] {
        set members [lsort -dictionary [lmap {key value} $group {expr {$value eq $root ? $key : [continue]}}]]
        set highest [tcl::mathfunc::min {*}[lmap key $members {lindex [split $key ,] 0}]]
        set row [lmap key $members {expr {[lindex [split $key ,] 0] == $highest ? $key : [continue]}}]
        set key [lindex $row [expr {[llength $row] / 2}]]
        lassign [dict get $placed $key] top bottom x1 x2 y1 y2 middle
        set xb [expr {$middle + 3.0 + $highest}]
        set level [expr {$y2 + 1.8}]
        rect m3 [expr {$xb - 0.35}] [expr {$y2 - 0.1}] [expr {$xb + 0.35}] [expr {$level + 0.35}]
        via2 $xb $level
        lappend pins [list $bottom $xb $level]
    }

    # top plates: one bus a net in the lane above each row, narrowest span lowest
    for {set r 0} {$r < $cap_rows} {incr r} {
        set row [lmap key [dict keys $placed $r,*] {dict get $placed $key}]
        set spans {}
        foreach net [lsort -unique [lmap unit $row {lindex $unit 0}]] {
            set xs [lmap unit $row {expr {[lindex $unit 0] eq $net ? [lindex $unit 6] - 3.0 : [continue]}}]
            lappend spans [list $net [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}] $xs]
        }
        set level [expr {[lindex $row 0 5] + 3.0}]
        set buses {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net width xs
            foreach unit $row {
                set xt [expr {[lindex $unit 6] - 3.0}]
                foreach bus $buses {
                    lassign $bus low high
                    if {[lindex $unit 0] eq $net && $xt > $low && $xt < $high} {
                        error "capacitor row $r: a $net stub would cross a lower bus"
                    }
                }
                if {[lindex $unit 0] eq $net} {
                    rect m4 [expr {$xt - 0.3}] [expr {[lindex $unit 7] - 0.5}] [expr {$xt + 0.3}] [expr {$level + 0.3}]
                }
            }
            set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
            set xt [lindex [lsort -real -command [list apply {{middle a b} {expr {abs($a - $middle) < abs($b - $middle) ? -1 : 1}}} $middle] $xs] 0]
            set xt [expr {$xt + $r}]
            set low [expr {min([tcl::mathfunc::min {*}$xs], $xt) - 0.3}]
            set high [expr {max([tcl::mathfunc::max {*}$xs], $xt) + 0.3}]
            rect m4 $low [expr {$level - 0.3}] $high [expr {$level + 0.3}]
            lappend buses [list $low $high]
            via3 $xt $level
            centred m3 $xt $level 0.7 0.7
            via2 $xt $level
            lappend pins [list $net $xt $level]
            set level [expr {$level + 1.2}]
        }
    }
    return $pins
}

# TOP CELL
# A failure must stop make, and Magic's own exit code is 0 whatever the script did.
try {
    set skipped {}
    read_subckts $schematic
    flatten $top {} [dict create {*}[join [lmap port [dict get $subckt($top) ports] {list $port $port}]]]
    file mkdir $out
    cd $out
    foreach stale [glob -nocomplain *.mag *.gds] {
        file delete $stale
    }
    cellname create $top
    load $top
    cellname delete (UNNAMED)
    plan
    set global_set [global_nets]

    # blocks side by side, bottoms aligned at y = 0
    set x 0
    set spines {}
    foreach {name rows} $blocks {
        lassign [draw_block $name] right block_bottom block_spines
        box values 0 0 0 0
        getcell ${top}_$name child 0 0 parent [grid $x]um [grid [expr {-$block_bottom}]]um
        dict for {net spine} $block_spines {
            lassign $spine sx high
            lappend spines [list $net [expr {$sx + $x}] [expr {$high - $block_bottom}]]
        }
        set middle($name) [expr {$x + $right / 2}]
        set x [expr {$x + $right + $block_gap}]
    }
    set bottom 0

    # global channel, one track a net, the capacitors' nets lowest; the ports are labelled on it
    set plates [lsort -unique [concat {*}[lmap path [array names device] {expr {[string match *cap_mim* [dict get $device($path) model]] ? [dict get $device($path) nets] : [continue]}}]]]
    set globals [concat [lmap net $global_set {expr {$net in $power || $net in $plates ? [continue] : $net}}] $supply \
                        [lmap net $plates {expr {$net in $power ? [continue] : $net}}] $ground]
    set levels [stack $globals [expr {$bottom - 1.5}] $global_space]
    set last [lindex [dict keys $levels] end]
    set cap_pins [draw_caps $middle($cap_block) [expr {[dict get $levels $last] - [wide $last] / 2 - 1.0}]]

    set reach [dict create]
    foreach spine $spines {
        lassign $spine net sx high
        if {$net in $global_set} {
            set level [dict get $levels $net]
            spine $net $sx $high $level
            via3 $sx $level
            dict lappend reach $net $sx
        }
    }
    foreach pin $cap_pins {
        lassign $pin net px py
        riser $px $py [dict get $levels $net]
        dict lappend reach $net $px
    }
    set start [dict create]
    dict for {net level} $levels {
        set xs [expr {[dict exists $reach $net] ? [dict get $reach $net] : 0}]
        dict set start $net [tcl::mathfunc::min {*}$xs]
        track $net $level [dict get $start $net] [tcl::mathfunc::max {*}$xs]
    }
    set index 0
    foreach net [dict get $subckt($top) ports] {
        set level [dict get $levels $net]
        set half [expr {[wide $net] / 2}]
        set x [dict get $start $net]
        box values [grid [expr {$x - 0.4}]]um [grid [expr {$level - $half}]]um [grid [expr {$x + 0.4}]]um [grid [expr {$level + $half}]]um
        label $net c m3
        port make [incr index]
    }

    select top cell
    puts "fcore: [llength [array names device]] devices, [llength $skipped] ideal elements left out ($skipped)"
    puts "fcore: [box values]"
    writeall force
    gds write $top.gds
} on error {message} {
    puts stderr "fcore.tcl: $message"
    exit 1
}
quit -noprompt
