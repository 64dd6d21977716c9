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
