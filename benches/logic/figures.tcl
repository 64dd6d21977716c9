namespace eval logic {}

# The one line "name = N" of a simulation log, N a count
proc logic::figure {text name} {
    set found [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)\$" $text]
    if {[llength $found] == 0} {
        error "no line $name"
    }
    if {[llength $found] > 2} {
        error "more than one line $name"
    }
    set value [string trim [lindex $found 1]]
    if {![string is digit -strict $value]} {
        error "$name is '$value', not a count"
    }
    return [scan $value %d]
}

# A testbench ends with the line "NAME finished" and says nothing fatal before it.
proc logic::finished {text bench} {
    if {[regexp -line {^(FATAL|ERROR|.*: error:).*$} $text line]} {
        error "$bench: '$line'"
    }
    if {![regexp -line "^$bench finished\$" $text]} {
        error "$bench did not finish"
    }
}
