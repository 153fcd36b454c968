# ------------------------------------------------------------------------------
# all.tcl              Runs every tcltest suite and sums them
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
if {$argc == 1} {
    set here [file normalize [lindex $argv 0]]
}
set passed 0
set failed 0
set broken {}

set suites [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $suites]} {
    puts "no test suite in $here"
    puts "0 passed, 1 failed"
    exit 1
}
foreach suite $suites {
    set name [file tail $suite]
    set status [catch {exec [info nameofexecutable] $suite 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        puts "$name: no tcltest summary line, counted as one failure"
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip} {
        lappend broken $name
        incr failed $skip
        puts "$name: $skip skipped tests, counted as failures"
    }
    if {$status && !$fail} {
        lappend broken $name
        incr failed
        puts "$name: exited non-zero with no failed test, counted as one failure"
    }
}

if {[llength $broken]} {
    puts "suites that did not finish cleanly: $broken"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
