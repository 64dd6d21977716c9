namespace eval fit {
    namespace export *
}

# COMPLEX NUMBERS
# A complex number is a list of its real and imaginary parts.

proc fit::complex {re {im 0.0}} {
    list [expr {double($re)}] [expr {double($im)}]
}

proc fit::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc fit::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc fit::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc fit::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "fit: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc fit::neg {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}

proc fit::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc fit::phase {a} {
    expr {atan2([lindex $a 1], [lindex $a 0])}
}

# Solution of the complex system rows x = right, by elimination with partial pivoting.
proc fit::solve {rows right} {
    set size [llength $right]
    set matrix {}
    foreach row $rows value $right {
        if {[llength $row] != $size} {
            error "fit: a row of [llength $row] terms in a system of $size"
        }
        lappend matrix [concat $row [list $value]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {[magnitude [lindex $matrix $row $column]] > [magnitude [lindex $matrix $pivot $column]]} {
                set pivot $row
            }
        }
        if {[magnitude [lindex $matrix $pivot $column]] == 0} {
            error "fit: the system is singular"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [div [lindex $matrix $row $column] [lindex $matrix $column $column]]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [sub [lindex $matrix $row $k] [mul $factor [lindex $matrix $column $k]]]
            }
        }
    }
    set solution {}
    for {set row 0} {$row < $size} {incr row} {
        lappend solution [div [lindex $matrix $row $size] [lindex $matrix $row $row]]
    }
    return $solution
}

# RESPONSES ON A GRID
# A response is a dict of a rising frequency list and one complex value for each.

proc fit::response {freqs values} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $values]} {
        error "fit: a response needs two or more frequencies, one value each"
    }
    set previous 0
    foreach f $freqs {
        if {$f <= $previous} {
            error "fit: response frequencies must be positive and rise"
        }
        set previous $f
    }
    dict create freqs $freqs values $values
}

# Value at f, linear in the logarithm of frequency between grid points.
proc fit::at {response f} {
    set freqs [dict get $response freqs]
    set values [dict get $response values]
    if {$f < [lindex $freqs 0] * (1 - 1e-9) || $f > [lindex $freqs end] * (1 + 1e-9)} {
        error "fit: $f Hz lies outside the measured [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    set upper [expr {min(max([lsearch -bisect -real $freqs $f] + 1, 1), [llength $freqs] - 1)}]
    set lower [expr {$upper - 1}]
    set weight [expr {log($f / [lindex $freqs $lower]) / log([lindex $freqs $upper] / [lindex $freqs $lower])}]
    lassign [lindex $values $lower] ar ai
    lassign [lindex $values $upper] br bi
    list [expr {$ar + ($br - $ar) * $weight}] [expr {$ai + ($bi - $ai) * $weight}]
}

# Point by point ratio, sum or negation of responses on one grid.
proc fit::ratio {top bottom} {
    response [dict get $top freqs] [lmap a [dict get $top values] b [dict get $bottom values] {div $a $b}]
}

proc fit::plus {one other} {
    response [dict get $one freqs] [lmap a [dict get $one values] b [dict get $other values] {add $a $b}]
}

proc fit::minus {response} {
    dict set response values [lmap a [dict get $response values] {neg $a}]
}

# LOOP OF THE FILTER
# The blocks of one code, each a response:
#   yx1 yx2 yx3    x-port admittance of each conveyor, x current per volt of y less x
#   t1c2 t1hp      conveyor 1: current into C2 and into hp per x current
#   t2c3 t2x1 t2bp conveyor 2: into C3, into x1 and into bp per x current
#   t3x1 t3lp      conveyor 3: into x1 and into lp per x current
#   yx y2 y3       admittance of the x1 node (the other outputs on it), of C2 and of C3
#   yret           admittance of vret, the x return of conveyors 2 and 3 and y of conveyor 1
#   gin            current into x1 per volt of the sense input
# The nodes are x1, C2, C3 and vret. x currents flow into conveyor 1 and out of conveyors
# 2 and 3, so each z copy carries the sign that the measurement gave it.
proc fit::closure {blocks f} {
    foreach name {yx1 yx2 yx3 t1c2 t1hp t2c3 t2x1 t2bp t3x1 t3lp yx y2 y3 yret gin} {
        if {![dict exists $blocks $name]} {
            error "fit: the block response $name is missing"
        }
        set $name [at [dict get $blocks $name] $f]
    }
    set zero [complex 0]
    set feed2 [mul $t2x1 $yx2]
    set feed3 [mul $t3x1 $yx3]
    set rows [list \
        [list [neg [add $yx1 $yx]] $feed2 $feed3 [sub $yx1 [add $feed2 $feed3]]] \
        [list [neg [mul $t1c2 $yx1]] [neg $y2] $zero [mul $t1c2 $yx1]] \
        [list $zero [mul $t2c3 $yx2] [neg $y3] [neg [mul $t2c3 $yx2]]] \
        [list $zero $yx2 $yx3 [neg [add [add $yx2 $yx3] $yret]]]]
    lassign [solve $rows [list [neg $gin] $zero $zero $zero]] v1 v2 v3 vret
    set ix1 [mul $yx1 [sub $v1 $vret]]
    dict create \
        hp [neg [mul $t1hp $ix1]] \
        bp [mul $t2bp [mul $yx2 [sub $v2 $vret]]] \
        lp [mul $t3lp [mul $yx3 [sub $v3 $vret]]]
}

# PEAK AND BAND
# Peak of |bp| of the closed loop: the largest grid point, then a golden-section search
# between its neighbours. The -3 dB edges are found by bisection on each side.
proc fit::gain {blocks f} {
    magnitude [dict get [closure $blocks $f] bp]
}

proc fit::biquad {blocks} {
    set freqs [dict get $blocks gin freqs]
    set top 0
    set gains {}
    foreach f $freqs {
        lappend gains [gain $blocks $f]
    }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        if {[lindex $gains $i] > [lindex $gains $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == [llength $freqs] - 1} {
        error "fit: the band-pass peak lies on an end of the measured band"
    }
    set low [lindex $freqs [expr {$top - 1}]]
    set high [lindex $freqs [expr {$top + 1}]]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    while {$high / $low > 1 + 1e-7} {
        set a [expr {$high - $golden * ($high - $low)}]
        set b [expr {$low + $golden * ($high - $low)}]
        if {[gain $blocks $a] > [gain $blocks $b]} {
            set high $b
        } else {
            set low $a
        }
    }
    set f0 [expr {sqrt($low * $high)}]
    set peak [gain $blocks $f0]
    set level [expr {$peak / sqrt(2.0)}]

    set edges {}
    foreach step {-1 1} {
        set inner $f0
        set outer {}
        for {set i [expr {$top + $step}]} {$i >= 0 && $i < [llength $freqs]} {incr i $step} {
            if {[lindex $gains $i] < $level} {
                set outer [lindex $freqs $i]
                break
            }
        }
        if {$outer eq ""} {
            error "fit: a -3 dB edge of the band-pass response lies outside the measured band"
        }
        while {abs($outer / $inner - 1) > 1e-7} {
            set middle [expr {sqrt($inner * $outer)}]
            if {[gain $blocks $middle] < $level} {
                set outer $middle
            } else {
                set inner $middle
            }
        }
        lappend edges [expr {sqrt($inner * $outer)}]
    }
    lassign $edges flow fhigh

    # Biquad gains: bp at f0, lp and hp at f0 over Q, with the sign of their phase there
    # (bp at 0 degrees, lp at -90, hp at +90 for a positive gain). A loop with negative
    # damping turns every phase at f0 by 180 degrees, and its band-pass phase rises through
    # the peak where a damped loop's falls, so the signs are turned back for it.
    set q [expr {$f0 / ($fhigh - $flow)}]
    set below [phase [dict get [closure $blocks [expr {$f0 * 0.999}]] bp]]
    set above [phase [dict get [closure $blocks [expr {$f0 * 1.001}]] bp]]
    set turn [expr {atan2(sin($above - $below), cos($above - $below))}]
    set stable [expr {$turn < 0}]
    set sign [expr {$stable ? 1 : -1}]
    set outputs [closure $blocks $f0]
    set bp [dict get $outputs bp]
    set lp [dict get $outputs lp]
    set hp [dict get $outputs hp]
    dict create f0 $f0 q $q low $flow high $fhigh stable $stable \
        gain_bp [expr {$sign * ([lindex $bp 0] < 0 ? -1 : 1) * [magnitude $bp]}] \
        gain_lp [expr {$sign * ([lindex $lp 1] > 0 ? -1 : 1) * [magnitude $lp] / $q}] \
        gain_hp [expr {$sign * ([lindex $hp 1] < 0 ? -1 : 1) * [magnitude $hp] / $q}]
}
