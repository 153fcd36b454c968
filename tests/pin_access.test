# ------------------------------------------------------------------------------
# pin_access.test      Metal2 track access of cell pins
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases pin_access]
set script  [file join $root block pin_access.tcl]
set site    [file join $root lef irv_site.lef]

proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    list $status $output
}

# Runs the report on a list of LEF files, or on lef/ when the list is empty
proc pin_access {lefs {pdk ""}} {
    global env script
    set saved $env(PDK_ROOT)
    if {$pdk ne ""} {
        set env(PDK_ROOT) $pdk
    }
    if {[llength $lefs]} {
        set env(IRV_LEF) $lefs
    } else {
        unset -nocomplain env(IRV_LEF)
    }
    set result [run openroad -exit -no_init -no_splash $script]
    set env(PDK_ROOT) $saved
    unset -nocomplain env(IRV_LEF)
    return $result
}

proc misses {output} {
    lsort [regexp -all -inline -line {^miss .*$} $output]
}

proc summary {output} {
    lindex [split [string trim $output] \n] end
}

# ------------------------------------------------------------------------------
# Committed abstracts
# ------------------------------------------------------------------------------
test pin-1.1 {every pin in lef/ reaches two Metal2 tracks in every orientation} -body {
    lassign [pin_access {}] status output
    list $status [misses $output] [regexp {^pin access: \d+ pins in \d+ cell orientations, 0 misses$} [summary $output]]
} -result {0 {} 1}

test pin-1.2 {cells with no signal pin are listed in four orientations} -body {
    lassign [pin_access {}] status output
    llength [regexp -all -inline -line {^irv_tap +\S+ +no signal pins$} $output]
} -result 4

test pin-1.3 {the inverter input reaches tracks 0.48 and 0.96, not its off-track point} -body {
    lassign [pin_access {}] status output
    list [regexp -line {^irv_inv_1 +R0 +A +tracks 0.48 0.96$} $output] \
         [regexp -line {^irv_inv_1 +R0 +A +ap +0.720 +4.620 +Metal1 +Via1$} $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Failing cases
# ------------------------------------------------------------------------------
test pin-2.1 {an input on one Metal2 track is a miss in every orientation} -body {
    lassign [pin_access [list $site [file join $cases irv_onetrack.lef]]] status output
    list $status [misses $output] [summary $output]
} -result {1 {{miss irv_onetrack MX A tracks 0.48} {miss irv_onetrack MY A tracks 0.96} {miss irv_onetrack R0 A tracks 0.48} {miss irv_onetrack R180 A tracks 0.96}} {pin access: 8 pins in 4 cell orientations, 4 misses}}

test pin-2.2 {the two-track output of the same cell passes} -body {
    lassign [pin_access [list $site [file join $cases irv_onetrack.lef]]] status output
    llength [regexp -all -inline -line {^irv_onetrack +\S+ +Y +tracks 0.48 0.96$} $output]
} -result 4

test pin-2.3 {a pin with no access point fails and is named} -body {
    lassign [pin_access [list $site [file join $cases irv_noaccess.lef]]] status output
    list $status [misses $output] [summary $output]
} -result {1 {{miss irv_noaccess R0 A no access point}} {pin access: pin_access failed (DRT-0073)}}

test pin-2.4 {a missing LEF fails} -body {
    set path [file join $cases irv_absent.lef]
    lassign [pin_access [list $site $path]] status output
    list $status [summary $output]
} -result [list 1 "pin access: cannot read [file join $cases irv_absent.lef]"]

test pin-2.5 {a truncated LEF fails} -body {
    lassign [pin_access [list $site [file join $cases irv_truncated.lef]]] status output
    list $status [summary $output]
} -result {1 {pin access: read_lef failed (ODB-0292)}}

test pin-2.6 {cells with no signal pin leave nothing analysed, which fails} -body {
    lassign [pin_access [list $site [file join $root lef irv_tap.lef]]] status output
    list $status [summary $output]
} -result {1 {pin access: no signal pin analysed}}

test pin-2.7 {a cell list without the site fails} -body {
    lassign [pin_access [list [file join $root lef irv_inv_1.lef]]] status output
    list $status [summary $output]
} -result {1 {pin access: no LEF defines SITE IrvSite}}

test pin-2.8 {a kit with no tech LEF fails} -body {
    lassign [pin_access {} [file join [tcltest::temporaryDirectory] nokit]] status output
    list $status [string match "pin access: cannot read *nokit*sg13g2_tech.lef" [summary $output]]
} -result {1 1}

cleanupTests
