# Line writers shared by the scripts that type out bias_dac.spice and gm_in.spice.
# The caller opens the output as the global channel out.

# Junctions of one unfingered strip with 0.29 um of diffusion
proc junctions {w} {
    set area [format %.3g [expr {$w * 0.29}]]
    set perimeter [format %.3g [expr {2.0 * $w + 0.58}]]
    return "as=$area ad=$area ps=$perimeter pd=$perimeter"
}

proc fet {name d g s b model w l nf note} {
    global out
    set line "$name $d $g $s $b sky130_fd_pr__$model w=$w l=$l"
    if {$nf > 1} { append line " nf=$nf" }
    append line " [junctions $w] \$ $note"
    puts $out $line
}

proc text {lines} {
    global out
    puts $out "\n[string trim $lines \n]"
}
