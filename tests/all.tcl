# Runs every test file in its own interpreter; any failure fails the run.
set here [file dirname [file normalize [info script]]]
set failed {}
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {exec tclsh $file >@ stdout 2>@ stderr}]} {
        lappend failed [file tail $file]
    }
}
if {[llength $failed]} {
    puts "failed: [join $failed {, }]"
    exit 1
}
puts "all test files passed"
