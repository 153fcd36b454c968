#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# signoff.tcl          Stand-in signoff run for the sweep tests
# ------------------------------------------------------------------------------

set not_run "lock, drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, spec, rebuilt, goals, faults"

# Arguments as block/sweep.tcl gives them
if {![regexp {^run signoff/irv\.toml -D set=(\w+) -D block=(\S+) -D point=(-\S+) --only routed$} \
        [join $argv " "] - set block point]} {
    puts "SIGNOFF ERROR unexpected arguments '$argv'"
    exit 2
}
if {![file isfile signoff/irv.toml]} {
    puts "SIGNOFF ERROR no file signoff/irv.toml"
    exit 2
}
set name irv-$set$point
puts "signoff 1.6c: $name (cells, ihp-sg13g2); logs in build/signoff/$name"

foreach view {odb gds} {
    if {![file isfile build/block/$block/final.$view]} {
        puts "ERROR routed       0 of 1 items passed, 0 s"
        puts "        error run: routed.$view: there is no file build/block/$block/final.$view"
        puts "SIGNOFF FAIL $name (not signed off): 0 passed; failed: routed; not run: $not_run"
        exit 1
    }
}

# Outcome by the point's tag: no line for routed (u10), a crash (u20), a
# wrong exit status (u25), routed fails (u60), a last line cut short (u65)
# and a run that cannot judge (u95). Others pass.
switch -glob -- $point {
    *-u10 {
        puts "SIGNOFF PARTIAL $name (not signed off): 0 passed; not run: $not_run"
        exit 0
    }
    *-u20 {
        flush stdout
        exec kill -SEGV [pid]
    }
    *-u25 {
        puts "PASS  routed       7 of 7 items passed, 13 s"
        puts "SIGNOFF PARTIAL $name (not signed off): 1 passed; not run: $not_run"
        exit 1
    }
    *-u60 {
        puts "FAIL  routed       5 of 7 items passed, 14 s"
        puts "        fail drc/KLayout: 2 violations (M2.b at 12.48 20.16, M2.b at 30.24 20.16)"
        puts "        fail lvs: net a_bus\[3\] is open between \"lsup_a3/X\" and drv_3/A"
        puts "        note: the block's timing, antennas and density are not checked here"
        puts "SIGNOFF FAIL $name (not signed off): 0 passed; failed: routed; not run: $not_run"
        exit 1
    }
    *-u65 {
        puts "PASS  routed       7 of 7 items passed, 13 s"
        puts -nonewline "SIGNOFF PART"
        exit 0
    }
    *-u95 {
        puts "ERROR routed       6 of 7 items passed, 90 s"
        puts "        error drc/KLayout: the DRC run timed out"
        puts "SIGNOFF FAIL $name (not signed off): 0 passed; failed: routed; not run: $not_run"
        exit 1
    }
}
puts "PASS  routed       7 of 7 items passed, 13 s"
puts "        note: the block's timing, antennas and density are not checked here"
puts "SIGNOFF PARTIAL $name (not signed off): 1 passed; not run: $not_run"
exit 0
