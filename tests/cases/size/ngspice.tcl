#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ngspice.tcl          Stand-in ngspice for the sizing tests
# ------------------------------------------------------------------------------

set channel [open [lindex $argv end] r]
fconfigure $channel -encoding utf-8
set deck [read $channel]
close $channel

if {![regexp -line {^\* \S+, mos_(\w+)_mismatch, (\S+) C, seed (\d+), wn (\S+) um, wp (\S+) um$} $deck \
        -> corner temp seed wn wp]} {
    puts stderr "stub ngspice: unreadable title"
    exit 2
}

# First rule that holds: delays in ns with "-" for no switch, garbled, error or "status N"
set outcome {}
foreach {condition result} $env(IRV_STUB_RULES) {
    if {[expr $condition]} {
        set outcome $result
        break
    }
}

puts "\nNote: No compatibility mode selected!\n\n\nCircuit: [lindex [split $deck \n] 0]\n"
puts "Doing analysis at TEMP = $temp.000000 and TNOM = 27.000000\n"
puts "No. of Data Rows : 2420\n"

switch -glob -- $outcome {
    garbled {
        puts "  Measurements for Transi"
        exit 0
    }
    error {
        puts "Error: no such vector x"
        exit 0
    }
    "status *" {
        exit [lindex $outcome 1]
    }
}

puts "  Measurements for Transient Analysis\n"
foreach name {rise_s fall_s} value $outcome trigger {2.05e-9 12.05e-9} {
    if {$value eq "-"} {
        puts "Error: measure  $name  trig(TARG) : out of interval"
        puts " .meas tran $name ... failed!"
    } else {
        set seconds [expr {$value * 1e-9}]
        puts [format "%-20s=  %e targ=  %e trig=  %e" $name $seconds [expr {$trigger + $seconds}] $trigger]
    }
}
puts "\nTotal analysis time (seconds) = 0.01"
