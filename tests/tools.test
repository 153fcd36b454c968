# ------------------------------------------------------------------------------
# tools.test           Build driver, site writer, stage and suite runners
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [tcltest::temporaryDirectory] tools_[pid]]
file mkdir $scratch
set tclsh [info nameofexecutable]

proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    list $status $output
}

proc magic_build {cell layouts} {
    global env root scratch
    set env(IRV_CELL) $cell
    set env(IRV_BUILD) $scratch
    if {$layouts ne ""} {
        set env(IRV_LAYOUT_DIR) $layouts
    } else {
        unset -nocomplain env(IRV_LAYOUT_DIR)
    }
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set result [run sh -c "cd [list $scratch] && magic -dnull -noconsole -rcfile [list $rc] [list [file join $root layout build.tcl]] </dev/null"]
    unset env(IRV_CELL) env(IRV_BUILD)
    unset -nocomplain env(IRV_LAYOUT_DIR)
    return $result
}

# ------------------------------------------------------------------------------
# Layout build driver
# ------------------------------------------------------------------------------
test build-1.1 {the filler builds, with GDS and LEF} -body {
    lassign [magic_build irv_fill_1 ""] status output
    list $status [file exists [file join $scratch gds irv_fill_1.gds]] [file exists [file join $scratch lef irv_fill_1.lef]]
} -result {0 1 1}

test build-1.2 {a cell with no layout script fails} -body {
    lassign [magic_build irv_nocell ""] status output
    list $status [string match "*no layout script for irv_nocell*" $output]
} -result {1 1}

test build-1.3 {a width of 2.5 sites fails the build} -body {
    lassign [magic_build irv_halfsite [file join $cases layout]] status output
    list $status [string match "*whole number of sites*" $output]
} -result {1 1}

test build-1.4 {a pin on Metal1 track 1 fails the build} -body {
    lassign [magic_build irv_lowpin [file join $cases layout]] status output
    list $status [string match "*track '1'*" $output]
} -result {1 1}

test build-1.5 {the LEF says what wrote it} -body {
    magic_build irv_fill_1 ""
    set channel [open [file join $scratch lef irv_fill_1.lef]]
    fconfigure $channel -encoding utf-8
    gets $channel line
    close $channel
    set line
} -result {# Written by Magic from layout/irv_fill_1.tcl.}

# ------------------------------------------------------------------------------
# Site abstract
# ------------------------------------------------------------------------------
test site-1.1 {the site writer needs one path} -body {
    lindex [run $tclsh [file join $root layout site.tcl]] 0
} -result 2

test site-1.2 {the site LEF matches the committed one} -body {
    set path [file join $scratch irv_site.lef]
    run $tclsh [file join $root layout site.tcl] $path
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set built [read $channel]
    close $channel
    set channel [open [file join $root lef irv_site.lef]]
    fconfigure $channel -encoding utf-8
    set committed [read $channel]
    close $channel
    expr {$built eq $committed}
} -result 1

# ------------------------------------------------------------------------------
# Stage runner
# ------------------------------------------------------------------------------
test stage-1.1 {a passing command passes with its time} -body {
    lassign [run $tclsh [file join $root tests stage.tcl] demo true] status output
    list $status [regexp {stage demo passed in [0-9.]+ s} $output]
} -result {0 1}

test stage-1.2 {a command's exit code is kept} -body {
    lindex [run $tclsh [file join $root tests stage.tcl] demo sh -c "exit 3"] 0
} -result 3

test stage-1.3 {a missing command fails} -body {
    lassign [run $tclsh [file join $root tests stage.tcl] demo irv_nocommand] status output
    list [expr {$status != 0}] [string match "*stage demo failed*" $output]
} -result {1 1}

test stage-1.4 {a stage with no command is refused} -body {
    lindex [run $tclsh [file join $root tests stage.tcl] demo] 0
} -result 2

# ------------------------------------------------------------------------------
# Suite runner
# ------------------------------------------------------------------------------
test all-1.1 {a failing test fails the run and is counted} -body {
    lassign [run $tclsh [file join $root tests all.tcl] [file join $cases suites failing]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {1 {1 passed, 1 failed}}

test all-1.2 {a suite with no summary line fails} -body {
    lassign [run $tclsh [file join $root tests all.tcl] [file join $cases suites silent]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {1 {0 passed, 1 failed}}

test all-1.3 {a skipped test counts as a failure} -body {
    lassign [run $tclsh [file join $root tests all.tcl] [file join $cases suites skipping]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {1 {1 passed, 1 failed}}

test all-1.4 {a folder with no suite fails} -body {
    lindex [run $tclsh [file join $root tests all.tcl] $scratch] 0
} -result 1

file delete -force $scratch
cleanupTests
