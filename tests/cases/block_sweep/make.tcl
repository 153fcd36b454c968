#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# make.tcl             Stand-in make block-run for the sweep tests
# ------------------------------------------------------------------------------

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc refuse {message} {
    puts stderr "make: *** $message.  Stop."
    exit 2
}

# Arguments as block/sweep.tcl gives them
if {[lrange $argv 0 1] ne {--no-print-directory block-run}} {
    refuse "unexpected arguments '$argv'"
}
foreach pair [lrange $argv 2 end] {
    if {![regexp {^([A-Z]+)=(.*)$} $pair - key value]} {
        refuse "unexpected argument '$pair'"
    }
    set settings($key) $value
}
foreach key {BLOCK DESIGN SET UTIL FIXED} {
    if {![info exists settings($key)]} {
        refuse "no $key given"
    }
}
set util   $settings(UTIL)
set design $settings(DESIGN)
if {$settings(BLOCK) ne [format sweep/%s/u%02d $design $util] || $settings(FIXED) ne "" || $settings(SET) ne "central"} {
    refuse "unexpected settings '[lrange $argv 2 end]'"
}
set folder build/block/$settings(BLOCK)

# Outcome by utilisation: a crash of make (15), a flow failure in a layout
# step (70, 90), a Magic failure (75), a crash of the flow (80), endless
# output (85) and a flow that passes with no total wire length (100). Others
# pass, and signoff.tcl decides the rest.
set sites [expr {3800 / $util}]
set lines [list \
    "flow: step read               0.02 s" \
    "flow: rows 5, top row R0, $sites sites a row" \
    [format "flow: core %.3f by 33.600 um, utilisation %.1f percent without taps" [expr {$sites * 0.48}] [expr {$util - 0.3}]] \
    "flow: step floorplan          0.01 s" \
    "flow: step tracks             0.00 s" \
    "flow: 15 taps" \
    "flow: step taps               0.00 s" \
    "flow: step power              0.01 s" \
    "flow: step pins               0.00 s"]

file delete -force $folder
file mkdir $folder
puts "rm -rf $folder"
puts "mkdir -p $folder"
puts "IRV_DESIGN=$design IRV_UTIL=$util IRV_OUT=$folder openroad block/flow.tcl >$folder/flow.log 2>&1"

# Lower utilisations finish later, so that results come back out of order.
if {$util < 60} {
    after [expr {(60 - $util) * 10}]
}

switch $util {
    15 {
        write_file $folder/flow.log "[join $lines \n]\n"
        flush stdout
        exec kill -SEGV [pid]
    }
    70 {
        lappend lines "flow: step place              0.02 s" "flow: step vddl_vias          0.00 s" \
            "flow: step global_route       0.15 s" \
            "flow: FAIL detailed_route: 12 route violations, listed in $folder/route_drc.rpt"
    }
    80 {
        lappend lines "flow: step place              0.02 s"
        write_file $folder/flow.log "[join $lines \n]\nSignal 11 received\nStack trace:\n 0# 0x5555 in openroad\n"
        puts [join $lines \n]
        puts stderr "make: *** \[Makefile:111: block-run\] Error 139"
        exit 2
    }
    85 {
        # Bounded, so that a sweep with no line limit gives a wrong row, not a hang
        write_file $folder/flow.log "[join $lines \n]\n"
        for {set count 0} {$count < 100000} {incr count} {
            puts "flow: step place              0.02 s"
        }
        exit 0
    }
    90 {
        lappend lines "flow: FAIL place: global placement diverged with overflow 0.31"
    }
    default {
        lappend lines "flow: step place              0.02 s" "flow: step vddl_vias          0.00 s" \
            "flow: step global_route       0.15 s" "flow: 0 route violations" \
            "flow: step detailed_route     1.20 s" "flow: step fill               0.01 s" \
            "flow: step connections        0.01 s" "flow: step write              0.02 s" \
            "flow: wirelength Metal2 241.56 um" "flow: wirelength Metal3 92.16 um"
        if {$util != 100} {
            lappend lines [format "flow: wirelength %.2f um" [expr {300 + 2 * $util + 0.46}]]
        }
        lappend lines "flow: PASS $design"
    }
}
write_file $folder/flow.log "OpenROAD stand-in\n[join $lines \n]\n"
puts [join $lines \n]
if {[string match "flow: FAIL *" [lindex $lines end]]} {
    puts stderr "make: *** \[Makefile:111: block-run\] Error 1"
    exit 2
}

# Magic
puts "cd $folder && magic -dnull -noconsole block/gds.tcl </dev/null >gds.log 2>&1 || { tail -3 gds.log; exit 1; }"
if {$util == 75} {
    set gds_lines [list "Reading LEF data from file sg13g2_tech.lef." \
        "gds: no GDS of irv_tap at /project/build/gds/irv_tap.gds"]
    write_file $folder/gds.log "[join $gds_lines \n]\n"
    puts [join $gds_lines \n]
    puts stderr "make: *** \[Makefile:114: block-run\] Error 1"
    exit 2
}
write_file $folder/gds.log "   Generating output for cell $design\ngds: wrote final.gds\n"
write_file $folder/final.gds gds
write_file $folder/final.odb odb
exit 0
