# ------------------------------------------------------------------------------
# block_logic.test     Logic testbench of the central bus port
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set fault   [file join $root tests faults bus_bits_crossed.patch]
set tmpdir  [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmpdir irv-block-logic-[pid]]
file delete -force $scratch
file mkdir $scratch

set netlist   block/bus_port_central.v
set testbench block/bus_port_central_tb.v
set models    [lsort [lmap path [glob -directory [file join $root verilog] irv_*.v] {
    file join verilog [file tail $path]
}]]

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

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# A copy of the netlist, its testbench and the cell models, laid out as in
# the repository so that patch -p1 applies in it
proc copy_tree {name} {
    set folder [file join $::scratch $name]
    foreach path [concat [list $::netlist $::testbench] $::models] {
        file mkdir [file dirname [file join $folder $path]]
        file copy [file join $::root $path] [file join $folder $path]
    }
    return $folder
}

proc edit_netlist {folder from to} {
    set path [file join $folder $::netlist]
    set text [read_file $path]
    if {[string first $from $text] < 0} {
        error "netlist holds no '$from'"
    }
    write_file $path [string map [list $from $to] $text]
}

# Exit status and output of a command run in a folder. Only a tool's own exit
# status is returned, so a tool that cannot be started raises an error.
proc run_in {folder args} {
    set saved [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$args </dev/null 2>@1} output options]
    } finally {
        cd $saved
    }
    if {!$status} {
        return [list 0 $output]
    }
    if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list [lindex [dict get $options -errorcode] end] $output
}

# Stage reached (compile or run), its exit status and its output. Specify
# delays are simulated, so a cell slower than the settling time fails too.
proc simulate {folder} {
    lassign [run_in $folder iverilog -gspecify -o logic.vvp -s bus_port_central_tb \
        $::testbench $::netlist {*}$::models] status output
    if {$status} {
        return [list compile $status $output]
    }
    lassign [run_in $folder vvp -n logic.vvp] status output
    list run $status $output
}

proc summary {output} {
    lindex [split [string trim $output] \n] end
}

proc mismatches {output} {
    regexp -all -inline -line {^mismatch .*$} $output
}

# ------------------------------------------------------------------------------
# Committed netlist
# ------------------------------------------------------------------------------

test logic-1.1 {the committed netlist passes every vector} -body {
    simulate [copy_tree clean]
} -result {run 0 {32 passed, 0 failed}}

test logic-1.2 {the fault patch says first that it is a deliberate test bug} -body {
    string match {Deliberate test bug, not a fix.*} [read_file $fault]
} -result 1

# ------------------------------------------------------------------------------
# Netlists that must fail
# ------------------------------------------------------------------------------

test logic-2.1 {crossed bus bits fail on every vector with a[1] unequal to a[2]} -body {
    set folder [copy_tree crossed]
    lassign [run_in $folder patch -p1 --batch --forward -i $fault] status output
    if {$status} {
        error "patch failed: $output"
    }
    lassign [simulate $folder] stage status output
    list $stage $status [llength [mismatches $output]] \
        [lsearch -inline [mismatches $output] {mismatch a=0010 *}] [summary $output]
} -result {run 1 8 {mismatch a=0010 oe_n=0: expected bus=1101, seen 1011} {24 passed, 8 failed}}

test logic-2.2 {a driver stuck off leaves its bit floating and fails} -body {
    set folder [copy_tree stuck_off]
    edit_netlist $folder {.TE_B(oe_n_high), .Z(bus[2])} {.TE_B(1'b1), .Z(bus[2])}
    lassign [simulate $folder] stage status output
    list $stage $status [lindex [mismatches $output] 0] [summary $output]
} -result {run 1 {mismatch a=0000 oe_n=0: expected bus=1111, seen 1z11} {16 passed, 16 failed}}

test logic-2.3 {a bus that is never driven fails} -body {
    set folder [copy_tree undriven]
    edit_netlist $folder {.TE_B(oe_n_high)} {.TE_B(1'b1)}
    lassign [simulate $folder] stage status output
    list $stage $status [lindex [mismatches $output] 0] [summary $output]
} -result {run 1 {mismatch a=0000 oe_n=0: expected bus=1111, seen zzzz} {16 passed, 16 failed}}

test logic-2.4 {a netlist naming an unknown cell fails to compile} -body {
    set folder [copy_tree unknown_cell]
    edit_netlist $folder {irv_ebufn_2 drv3} {irv_ebufn_9 drv3}
    lassign [simulate $folder] stage status output
    list $stage $status [regexp -line {^block/bus_port_central.v:\d+: error: Unknown module type: irv_ebufn_9$} $output]
} -result {compile 2 1}

test logic-2.5 {a missing netlist fails to compile} -body {
    set folder [copy_tree missing]
    file delete [file join $folder $netlist]
    lassign [simulate $folder] stage status output
    list $stage $status [regexp -line {^block/bus_port_central.v: No such file or directory$} $output]
} -result {compile 1 1}

test logic-2.6 {a missing simulator is an error, not a verdict} -body {
    set folder [copy_tree no_simulator]
    set saved $env(PATH)
    set env(PATH) [file join $scratch empty]
    try {
        simulate $folder
    } finally {
        set env(PATH) $saved
    }
} -returnCodes error -match glob -result {couldn't execute "iverilog": no such file or directory}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
