# ------------------------------------------------------------------------------
# netlist.test         Tests for the batch xschem netlister
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root xschem netlist.tcl]
set cases  [file join $root tests cases]
cd $root

set tmpdir  [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmpdir irv-netlist-[pid]]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc read_file {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Exit status and stderr
proc netlist {cell args} {
    set errors [file join $::scratch $cell.stderr]
    set status 0
    set command [list [info nameofexecutable] $::script $cell $::scratch {*}$args]
    if {[catch {exec {*}$command 2> $errors} - options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [string trim [read_file $errors]]]
}

# Status, stderr lines, message match, netlist left
proc netlist_fault {cell pattern args} {
    lassign [netlist $cell {*}$args] status message
    list $status [llength [split $message \n]] [string match $pattern $message] \
        [file exists [file join $::scratch $cell.spice]]
}

proc netlist_lines {cell} {
    split [read_file [file join $::scratch $cell.spice]] \n
}

proc subckt_ports {cell} {
    foreach line [netlist_lines $cell] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    return {}
}

# Device lines as words
proc devices {cell} {
    set found {}
    foreach line [netlist_lines $cell] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] && ![string match {[*.]*} [lindex $words 0]]} {
            lappend found $words
        }
    }
    return $found
}

# MOS nodes and parameters
proc mos {cell model} {
    set found {}
    foreach words [devices $cell] {
        if {[lindex $words 5] eq $model} {
            lappend found [list [lrange $words 1 4] [lrange $words 6 end]]
        }
    }
    return $found
}

# Tap nodes
proc tap {cell model} {
    set found {}
    foreach words [devices $cell] {
        if {[lindex $words 3] eq $model} {
            lappend found [lrange $words 1 2]
        }
    }
    return $found
}

proc use_stub {mode} {
    set ::saved_path $::env(PATH)
    set ::env(PATH) [file join $::cases stub]:$::env(PATH)
    set ::env(IRV_STUB_MODE) $mode
}

proc drop_stub {} {
    set ::env(PATH) $::saved_path
    unset -nocomplain ::env(IRV_STUB_MODE)
}

# ------------------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------------------

test netlist-1.1 {irv_inv_1 netlists with ports A Y VDDH VSS} -body {
    list [netlist irv_inv_1] [subckt_ports irv_inv_1]
} -result {{0 {}} {A Y VDDH VSS}}

test netlist-1.2 {irv_tap netlists with ports VDDH VSS} -body {
    list [netlist irv_tap] [subckt_ports irv_tap]
} -result {{0 {}} {VDDH VSS}}

test netlist-1.3 {irv_fill_1 netlists with ports VDDH VSS} -body {
    list [netlist irv_fill_1] [subckt_ports irv_fill_1]
} -result {{0 {}} {VDDH VSS}}

test netlist-2.1 {irv_inv_1 holds exactly one sg13_hv_nmos} -body {
    mos irv_inv_1 sg13_hv_nmos
} -result {{{Y A VSS VSS} {w=0.90u l=0.45u ng=1 m=1}}}

test netlist-2.2 {irv_inv_1 holds exactly one sg13_hv_pmos} -body {
    mos irv_inv_1 sg13_hv_pmos
} -result {{{Y A VDDH VDDH} {w=2.0u l=0.40u ng=1 m=1}}}

test netlist-2.3 {irv_inv_1 holds no other devices} -body {
    llength [devices irv_inv_1]
} -result 2

test netlist-2.4 {irv_tap ties ntap1 to VDDH and ptap1 to VSS} -body {
    list [tap irv_tap ntap1] [tap irv_tap ptap1] [llength [devices irv_tap]]
} -result {{{VDDH VDDH}} {{VSS VSS}} 2}

test netlist-2.5 {irv_fill_1 holds no devices} -body {
    llength [devices irv_fill_1]
} -result 0

# Parallel runs in an empty HOME race to create ~/.xschem.
test netlist-2.6 {parallel runs in an empty HOME all succeed} -setup {
    set saved_home $env(HOME)
    set env(HOME) [file join $scratch home]
    file mkdir $env(HOME)
    set outdir [file join $scratch parallel]
} -body {
    set pipes {}
    foreach cell {irv_inv_1 irv_tap irv_fill_1} {
        lappend pipes [open |[list [info nameofexecutable] $script $cell $outdir 2>@1] r]
    }
    set results {}
    foreach pipe $pipes {
        set output [read $pipe]
        lappend results [expr {[catch {close $pipe}] ? "failed: $output" : "ok"}]
    }
    lappend results [lsort [glob -nocomplain -tails -directory $outdir *]]
} -cleanup {
    set env(HOME) $saved_home
} -result {ok ok ok {irv_fill_1.spice irv_inv_1.spice irv_tap.spice}}

# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

test netlist-3.1 {missing schematic fails} -body {
    netlist_fault irv_nocell {*irv_nocell: schematic * not found}
} -result {1 1 1 0}

test netlist-3.2 {garbled schematic fails} -setup {
    set schdir [file join $scratch garbled]
    file mkdir $schdir
    file copy -force {*}[glob [file join $cases irv_garbled.*]] $schdir
} -body {
    netlist_fault irv_garbled {*irv_garbled: xschem exited with status *} $schdir
} -result {1 1 1 0}

test netlist-3.3 {missing device symbol fails} -body {
    netlist_fault irv_nosymbol {*irv_nosymbol: netlist has instances with missing symbols*} $cases
} -result {1 1 1 0}

test netlist-3.4 {xschem exit status is passed on} -setup {
    use_stub status
} -body {
    netlist_fault irv_inv_1 {*irv_inv_1: xschem exited with status 3,*}
} -cleanup drop_stub -result {1 1 1 0}

test netlist-3.5 {missing netlist fails} -setup {
    use_stub silent
} -body {
    netlist_fault irv_inv_1 {*irv_inv_1: xschem wrote no netlist*}
} -cleanup drop_stub -result {1 1 1 0}

test netlist-3.6 {netlist without .subckt line fails} -setup {
    use_stub nosubckt
} -body {
    netlist_fault irv_inv_1 {*irv_inv_1: netlist has no .subckt irv_inv_1 line*}
} -cleanup drop_stub -result {1 1 1 0}

test netlist-3.7 {port order differing from the symbol fails} -setup {
    use_stub swapped
} -body {
    netlist_fault irv_inv_1 {*irv_inv_1: .subckt ports (Y A VDDH VSS) differ from symbol pins (A Y VDDH VSS)}
} -cleanup drop_stub -result {1 1 1 0}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
