# ------------------------------------------------------------------------------
# check.test           Sizing delays against the deck of study/check
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set tmpdir  [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmpdir irv-check-[pid]]
file delete -force $scratch
file mkdir $scratch

source -encoding utf-8 [file join $root study size.tcl]
source -encoding utf-8 [file join $root study check compare.tcl]

proc read_file {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# A run folder with the kit's models on the source path, one thread
proc run_folder {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    write_file [file join $folder .spiceinit] [join [list \
        "set num_threads=1" \
        "setcs sourcepath = ( \$sourcepath $models/models )" \
        "osdi '$models/osdi/psp103.osdi'" \
        "osdi '$models/osdi/psp103_nqs.osdi'"] \n]\n
    return $folder
}

proc ngspice {folder deck} {
    exec sh -c "cd [list $folder] && ngspice -b [list $deck] > run.log 2>&1"
    return [file join $folder run.log]
}

# ------------------------------------------------------------------------------
# One case, simulated twice
# ------------------------------------------------------------------------------
# irv_lsup_dcvs at its sizes, sf, 25 C, seed 3: the worst sample of the sizing,
# where the fall is about three times the rise.

set netlist [simulation_netlist irv_lsup_dcvs \
    [read_file [file join $root tests cases size netlist irv_lsup_dcvs.spice]] {pulldown 35 latch 6}]

set sweep_folder [run_folder sweep]
write_file [file join $sweep_folder dut.spice] $netlist\n
write_file [file join $sweep_folder run.sp] \
    [deck irv_lsup_dcvs [file join $sweep_folder dut.spice] sf 25 3 1.75 0.30]
lassign [read_log [ngspice $sweep_folder run.sp]] sweep_rise sweep_fall

set deck_folder [run_folder deck]
write_file [file join $deck_folder dut.spice] $netlist\n
file copy [file join $root study check delay.sp] $deck_folder
set deck_figures [check::read_log [ngspice $deck_folder delay.sp] {rise_ns fall_ns}]

set sweep [list rise [expr {$sweep_rise / 1000.0}] fall [expr {$sweep_fall / 1000.0}]]
puts [format "sweep rise %.3f ns fall %.3f ns, deck rise %.3f ns fall %.3f ns" [expr {$sweep_rise / 1000.0}] [expr {$sweep_fall / 1000.0}] [dict get $deck_figures rise_ns] [dict get $deck_figures fall_ns]]
set deck  [list rise_ns [dict get $deck_figures rise_ns] fall_ns [dict get $deck_figures fall_ns]]

test check-1.1 {the case has edges more than 30 percent apart} -body {
    lassign [lmap {name value} $deck {set value}] rise fall
    expr {max($rise, $fall) > 1.3 * min($rise, $fall)}
} -result 1

test check-1.2 {sweep and deck agree within 10 percent on both edges} -body {
    check::disagree $sweep $deck
} -result {}

test check-1.3 {the sweep's edges given in the wrong order disagree} -body {
    check::disagree [list rise [lindex $sweep 3] fall [lindex $sweep 1]] $deck
} -result {rise fall}

test check-1.4 {a rise twice too long disagrees} -body {
    check::disagree [list rise [expr {2 * [lindex $sweep 1]}] fall [lindex $sweep 3]] $deck
} -result rise

# ------------------------------------------------------------------------------
# Comparison limits
# ------------------------------------------------------------------------------

test check-2.1 {10.0 percent off agrees} -body {
    check::disagree {delay 1.100} {delay 1.0}
} -result {}

test check-2.2 {10.1 percent off disagrees, above and below} -body {
    list [check::disagree {delay 1.101} {delay 1.0}] [check::disagree {delay 0.899} {delay 1.0}]
} -result {delay delay}

test check-2.3 {figure that is no number cannot be compared} -body {
    check::disagree {delay none} {delay 1.0}
} -returnCodes error -result {delay cannot be compared: 'none' against '1.0'}

test check-2.4 {unequal figure counts cannot be compared} -body {
    check::disagree {rise 1.0 fall 2.0} {rise 1.0}
} -returnCodes error -result {the sweep gives 4 figures and the deck 2}

# ------------------------------------------------------------------------------
# Logs that must fail
# ------------------------------------------------------------------------------

test check-3.1 {missing deck log fails} -body {
    check::read_log [file join $scratch none.log] {rise_ns}
} -returnCodes error -match glob -result {no log *none.log}

test check-3.2 {garbled figure fails} -body {
    write_file [file join $scratch garbled.log] "rise_ns = 2.3x\n"
    check::read_log [file join $scratch garbled.log] {rise_ns}
} -returnCodes error -match glob -result {rise_ns reads '2.3x' in *}

test check-3.3 {figure printed twice fails} -body {
    write_file [file join $scratch twice.log] "rise_ns = 2.3\nrise_ns = 2.4\n"
    check::read_log [file join $scratch twice.log] {rise_ns}
} -returnCodes error -match glob -result {rise_ns is printed 2 times in *}

test check-3.4 {figure not printed fails} -body {
    write_file [file join $scratch none_printed.log] "fall_ns = 2.3\n"
    check::read_log [file join $scratch none_printed.log] {rise_ns}
} -returnCodes error -match glob -result {rise_ns is printed 0 times in *}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
