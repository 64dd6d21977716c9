# Runs every test file in its own interpreter; any failure fails the run.
set here [file dirname [file normalize [info script]]]
set failed {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {$status || ![regexp -line {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+0$} $output]} {
        lappend failed [file tail $file]
    }
}
if {[llength $failed]} {
    puts "failed: [join $failed {, }]"
    exit 1
}
puts "all test files passed"
