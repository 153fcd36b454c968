#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ngspice.tcl          Stand-in ngspice for the sweep tests
# ------------------------------------------------------------------------------

set channel [open [lindex $argv end] r]
fconfigure $channel -encoding utf-8
set deck [read $channel]
close $channel

set title [lindex [split $deck \n] 0]
if {![regexp {^\* sweep (\w+) (\S+)((?: \w+=\S+)+)$} $title -> kind cell pairs]} {
    puts stderr "stub ngspice: unreadable title"
    exit 2
}
foreach pair $pairs {
    lassign [split $pair =] key value
    set $key $value
}

# First rule that holds: a mode (switch, noswitch, late, garbled, error,
# short, flat, "status N") and measures or thresholds that replace the usual
set outcome switch
if {[info exists env(IRV_STUB_RULES)]} {
    foreach {condition result} $env(IRV_STUB_RULES) {
        if {[expr $condition]} {
            set outcome $result
            break
        }
    }
}
set mode [lindex $outcome 0]
set replaced [lrange $outcome 1 end]

puts "\nNote: No compatibility mode selected!\n\n\nCircuit: $title\n"
puts "Doing analysis at TEMP = $temp.000000 and TNOM = 27.000000\n"

switch -glob -- $mode {
    garbled {
        puts "  Measurements for Transi"
        exit 0
    }
    error {
        puts "Error: no such vector x"
        exit 0
    }
    "status" {
        exit [lindex $outcome 1]
    }
}

# ------------------------------------------------------------------------------
# Transfer curves
# ------------------------------------------------------------------------------

# A goes up, down and up again. X ramps over 20 mV of A and crosses half of
# VDDH at the threshold of the direction (first for the first rise).
proc ramp {a threshold vddh} {
    if {$threshold eq ""} {
        return 4.4e-10
    }
    expr {min($vddh, max(4.4e-10, $vddh / 2 + ($a - $threshold) * $vddh / 0.02))}
}

if {$kind eq "transfer"} {
    set thresholds [dict merge {up 0.6 down 0.58} $replaced]
    if {$mode eq "flat"} {
        set thresholds {up {} down {}}
    }
    if {![dict exists $thresholds first]} {
        dict set thresholds first [dict get $thresholds up]
    }
    set steps [expr {round($vddl / 0.005)}]
    set last [expr {$mode eq "short" ? 3 * $steps - 20 : 3 * $steps}]
    set lines [list " v-sweep        v(a)           v(x)           v(vddh)        v(vddl)        "]
    for {set index 0} {$index <= $last} {incr index} {
        set s [expr {$index * 0.005}]
        set a [expr {min($s, max(2 * $vddl - $s, $s - 2 * $vddl))}]
        set direction [expr {$index <= $steps ? "first" : $index <= 2 * $steps ? "down" : "up"}]
        set x [ramp $a [dict get $thresholds $direction] $vddh]
        lappend lines [format " %.7e  %.7e  %.7e  %.7e  %.7e " $s $a $x $vddh $vddl]
    }
    set channel [open curve.txt w]
    fconfigure $channel -encoding utf-8
    puts $channel [join $lines \n]
    close $channel
    puts "No. of Data Rows : [expr {$last + 1}]\nNote: Simulation executed from .control section "
    exit 0
}

# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

switch -- $kind {
    transient - converts {
        set values [dict create rise_s 5e-10 fall_s 1.1e-9 rise_slew_s 1.5e-10 fall_slew_s 1.45e-10 \
            high_s 6.26e-8 low_s 1.235e-7 x_rise_late $vddh x_fall_late 1e-7 x_rise_end $vddh x_fall_end 1e-7 \
            q_vddh_rise [expr {-$load_ff * 1e-15 * $vddh - 5e-14}] q_vddh_fall -6e-14 \
            q_vddl_rise -1e-15 q_vddl_fall -1e-14 i_vddh_rise -1e-12 i_vddh_fall -1e-12 \
            i_vddl_rise -2e-12 i_vddl_fall -2e-12 vddl_v $vddl vddh_v $vddh load_f [expr {$load_ff * 1e-15}]]
        set failing {}
        switch -- $mode {
            noswitch {set failing {rise_s fall_s rise_slew_s fall_slew_s high_s low_s}}
            late     {dict set values high_s 1.3e-7}
        }
    }
    static {
        set values [dict create i_vddh -1.5e-12 i_vddl -2.5e-11 x_end [expr {$state eq "high" ? $vddh : 0}] vddh_v $vddh]
        set failing {}
    }
    vddl_off {
        set x [expr {$state eq "high" ? $vddh : 1e-10}]
        set values [dict create x_1us $x i_1us -2e-14 x_10ms $x i_10ms -3e-14 x_1s $x i_1s -4e-14 vddh_v $vddh]
        set failing {}
    }
}
foreach {name value} $replaced {
    if {$value eq "failed"} {
        lappend failing $name
    } else {
        dict set values $name $value
    }
}

puts "  Measurements for Transient Analysis\n\n"
foreach name $failing {
    puts "Error: measure  $name  trig(TARG) : out of interval"
    puts " .meas tran $name ... failed!"
}
puts ""
dict for {name value} $values {
    if {$name ni $failing} {
        puts [format "%-20s=  %s" $name $value]
    }
}
puts "\n\nTotal analysis time (seconds) = 0.01\n"
puts "Stack = 0 bytes."
