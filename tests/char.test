# ------------------------------------------------------------------------------
# char.test            Tests for the characteriser char/char.tcl
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root     [file dirname [file dirname [file normalize [info script]]]]
set script   [file join $root char char.tcl]
set cases    [file join $root tests cases char_run]
set netlists [file join $cases netlists]
set stub     [list [info nameofexecutable] [file join $cases ngspice.tcl]]
cd $root

set tmpdir  [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmpdir irv-char-[pid]]
file delete -force $scratch
file mkdir $scratch

# Decks name the kit by path only, and the stub reads none of it
set env(PDK_ROOT) [file join $scratch pdk]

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
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# Cells and Liberty file names of a set file, read here on their own
proc set_file {name} {
    set path [file join $::root signoff set-$name.toml]
    set text [read_file $path]
    if {![regexp {(?n)^cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "$path has no cells list"
    }
    set libs {}
    foreach {- lib} [regexp -all -inline {(?n)^lib\s*=\s*\[\s*"([^"]+)"} $text] {
        lappend libs [file tail $lib]
    }
    dict create cells [lmap {- cell} [regexp -all -inline {"([^"]+)"} $list] {set cell}] libs $libs
}

set sets {}
set cells {}
foreach name {central full} {
    dict set sets $name [set_file $name]
    foreach cell [dict get $sets $name cells] {
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }
}
set all_libs [lsort [concat {*}[lmap name {central full} {dict get $sets $name libs}]]]

interp create unit
unit eval [list set argv0 test]
unit eval [list source -encoding utf-8 $script]
set corners [unit eval [list char::read_corners [file join $root signoff irv.limits.toml]]]
set typical [lindex $corners 0]
set typ     [dict get $typical name]

# Liberty files of a folder as a dict from file name to text
proc libraries {out} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $out *.lib]] {
        dict set found [file tail $path] [read_file $path]
    }
    return $found
}

# Exit status, output and Liberty files of one run with the stub
proc char_run {rules {options {}} {names ""}} {
    if {$names eq ""} {
        set names $::cells
    }
    set work [file join $::scratch work]
    set out  [file join $::scratch out]
    file delete -force $work $out
    set ::env(IRV_STUB_RULES) $rules
    set status [catch {exec [info nameofexecutable] $::script -jobs 1 -netlists $::netlists \
        -work $work -out $out -ngspice $::stub {*}$options {*}$names 2>@1} output details]
    unset ::env(IRV_STUB_RULES)
    list [exit_status $status $details] $output [libraries $out]
}

proc rewrite {out args} {
    set status [catch {exec [info nameofexecutable] $::script -work [file join $::scratch work] \
        -out $out {*}$args 2>@1} output details]
    list [exit_status $status $details] $output [libraries $out]
}

proc exit_status {status details} {
    if {!$status} {
        return 0
    }
    set code [dict get $details -errorcode]
    expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}
}

# A failed run: its status, whether the output matches PATTERN, and what it
# left behind (Liberty files and the figures of the run)
proc failure {pattern rules {options {}} {names ""}} {
    lassign [char_run $rules $options $names] status output libs
    set left [dict keys $libs]
    if {[file exists [file join $::scratch work figures.tcl]]} {
        lappend left figures.tcl
    }
    list $status [string match $pattern $output] $left
}

proc decks {} {
    glob -nocomplain -directory [file join $::scratch work] */*/*/run.sp
}

# Lines of PIN in CELL that match PATTERN, trimmed
proc pin_lines {text cell pin pattern} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "  cell ($cell) \{"]
    set start [lsearch -exact -start $start $lines "    pin ($pin) \{"]
    set end [lsearch -exact -start $start $lines "    \}"]
    lmap line [lrange $lines $start $end] {
        if {![string match $pattern [string trim $line]]} continue
        string trim $line
    }
}

# Distinct values of the first table named TABLE in CELL
proc table_values {text cell table} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "  cell ($cell) \{"]
    set start [lsearch -glob -start $start $lines "* $table (*) \{"]
    set end [lsearch -regexp -start $start $lines {^\s*\);$}]
    set values {}
    foreach line [lrange $lines $start+4 $end-1] {
        lappend values {*}[regexp -all -inline {[-0-9.]+} $line]
    }
    lsort -unique $values
}

# Pin figures from triples of cell, pin and capacitance, as char::run keeps them
proc pins {args} {
    set figures {}
    foreach {cell pin mean} $args {
        dict set figures $cell cap $pin [dict create rise $mean fall $mean mean $mean]
    }
    return $figures
}

unit eval [list proc pins args [info body pins]]

# Log values of one point of a combinational arc at the typical corner
proc point {args} {
    dict merge {
        {p0_0 rise delay} 1e-10 {p0_0 rise slew} 5e-11 {p0_0 rise end} 3.3
        {p0_0 rise charge VDDH} -2.1e-14 {p0_0 rise current VDDH} -1e-12 {p0_0 rise window} 6e-9
        {p0_0 fall delay} 1e-10 {p0_0 fall slew} 5e-11 {p0_0 fall end} 0
        {p0_0 fall charge VDDH} -2e-14 {p0_0 fall current VDDH} -1e-12 {p0_0 fall window} 6e-9
    } $args
}

proc point_figures {args} {
    unit eval [list char::arc_figures irv_inv_1 $::typical {A Y combinational negative_unate {}} \
        {0.05} {0.001} [point {*}$args] case.log]
}

proc pin_values {args} {
    dict merge {{cap_rise A all} -1e-14 {cap_fall A all} 1e-14 {cap_swing A} 3.3
        {leak_current A0 VDDH} -1e-12 {leak_current A1 VDDH} -1e-12} $args
}

# ------------------------------------------------------------------------------
# Time step
# ------------------------------------------------------------------------------

test char-1.1 {a 10 ps step runs, and every deck steps by 10 ps} -body {
    lassign [char_run {} {-step_ps 10}] status output libs
    set steps {}
    foreach deck [decks] {
        foreach line [lsearch -all -inline -glob [split [read_file $deck] \n] "tran *"] {
            lappend steps [lindex $line 1] [lindex $line 4]
        }
    }
    list $status [lsort [dict keys $libs]] [lsort -unique $steps]
} -result [list 0 $all_libs 10p]

test char-1.2 {a step just past 10 ps stops the run before any deck or Liberty is written} -body {
    lassign [char_run {} {-step_ps 10.001}] status output libs
    list $status [string match {*time step 10.001 ps is not in (0, 10] ps*} $output] [dict keys $libs] [llength [decks]]
} -result {1 1 {} 0}

test char-1.3 {a step of zero, below zero or not a number stops the run} -body {
    lmap step {0 -1 ten {}} {
        lassign [char_run {} [list -step_ps $step]] status output libs
        list $status [string match "*time step $step ps is not in*" $output] [dict keys $libs]
    }
} -result {{1 1 {}} {1 1 {}} {1 1 {}} {1 1 {}}}

test char-1.4 {fewer than one job or a job count that is no whole number stops the run} -body {
    lmap jobs {0 1.5 two} {
        lassign [char_run {} [list -jobs $jobs]] status output libs
        list $status [string match "*-jobs must be a whole number of at least 1*" $output] [dict keys $libs]
    }
} -result {{1 1 {}} {1 1 {}} {1 1 {}}}

test char-1.5 {a run of some corners writes their files only and needs the typical corner} -body {
    set slow [dict get [lindex $corners 1] name]
    lassign [char_run {} [list -corners $typ]] status output libs
    set first [list $status [lsort [dict keys $libs]]]
    lassign [char_run {} [list -corners $slow]] status output libs
    set second [list $status [string match "*the corners must include $typ*" $output] [dict keys $libs]]
    lassign [char_run {} [list -corners [list $typ nocorner]]] status output libs
    list $first $second [list $status [string match "*unknown corner in*" $output] [dict keys $libs]]
} -result [list [list 0 [lsort [list irv_central_$typ.lib irv_$typ.lib]]] {1 1 {}} {1 1 {}}]

# ------------------------------------------------------------------------------
# Load axis
# ------------------------------------------------------------------------------

test char-2.1 {the largest input capacitance is taken whichever cell holds it and in either order} -body {
    unit eval [list lmap case {
        {irv_inv_1 0.0087 irv_lsup_1 0.0091}
        {irv_inv_1 0.0091 irv_lsup_1 0.0087}
    } {
        lassign $case first first_cap second second_cap
        set figures [pins $first A $first_cap $second A $second_cap]
        list [char::largest_input $figures {irv_inv_1 irv_lsup_1}] [char::largest_input $figures {irv_lsup_1 irv_inv_1}]
    }]
} -result {{0.0091 0.0091} {0.0091 0.0091}}

test char-2.2 {the largest input of a cell with two inputs is found on either pin; a three-state output is no input} -body {
    unit eval {
        set cells {irv_inv_1 irv_ebufn_2}
        set low  [pins irv_inv_1 A 0.002 irv_ebufn_2 A 0.004 irv_ebufn_2 TE_B 0.006 irv_ebufn_2 Z 0.05]
        set high [pins irv_inv_1 A 0.002 irv_ebufn_2 A 0.006 irv_ebufn_2 TE_B 0.004 irv_ebufn_2 Z 0.05]
        list [char::largest_input $low $cells] [char::largest_input $high $cells] [char::largest_input $low [lreverse $cells]]
    }
} -result {0.006 0.006 0.006}

test char-2.3 {cells with no input give no load axis} -body {
    unit eval {char::largest_input {} {irv_tap irv_fill_1}}
} -returnCodes error -result {no cell of irv_tap, irv_fill_1 has an input, so no load axis can be set}

test char-2.4 {the axis ends at 4 x drive x largest, rounded up to a whole fF unless already whole} -body {
    unit eval {
        list [char::load_axis irv_inv_1 0.00875] [lindex [char::load_axis irv_inv_1 0.0087041] end] \
            [lindex [char::load_axis irv_inv_1 0.0087501] end] [lindex [char::load_axis irv_ebufn_2 0.00875] end]
    }
} -result {{0.00175 0.00438 0.00875 0.0175 0.035} 0.035 0.036 0.07}

# 10.5 fC over the 1.2 V swing of irv_lsup_1 is 8.75 fF at the typical corner,
# and the default 10 fC over 1.08 V is larger at the others.
test char-2.5 {every corner takes the axis from the largest input at the typical corner} -body {
    lassign [char_run {{*irv_lsup_1 pins*at typ_*} {normal {cap_rise A all} -1.05e-14 {cap_fall A all} 1.05e-14}}] status output libs
    set found {}
    foreach lib [dict get $sets full libs] {
        set text [dict get $libs $lib]
        foreach {cell pin} {irv_inv_1 Y irv_lsup_1 X} {
            lappend found {*}[pin_lines $text $cell $pin max_capacitance*] {*}[pin_lines $text $cell $pin index_2*]
        }
    }
    list $status [lsort -unique $found]
} -result {0 {{index_2 ("0.001750, 0.004380, 0.008750, 0.017500, 0.035000");} {max_capacitance : 0.035000;}}}

# ------------------------------------------------------------------------------
# Unequal rise and fall
# ------------------------------------------------------------------------------

# 2e-14 C and 1e-14 C over 3.3 V
test char-3.1 {rise and fall capacitances land unswapped, with their mean, in either order} -body {
    lmap rules {
        {* {normal {cap_rise A all} -2e-14 {cap_fall A all} 1e-14}}
        {* {normal {cap_rise A all} -1e-14 {cap_fall A all} 2e-14}}
    } {
        lassign [char_run $rules [list -corners $typ]] status output libs
        list $status [pin_lines [dict get $libs irv_central_$typ.lib] irv_inv_1 A *capacitance*]
    }
} -result {{0 {{capacitance : 0.004545;} {rise_capacitance : 0.006061;} {rise_capacitance_range (0.006061, 0.006061);} {fall_capacitance : 0.003030;} {fall_capacitance_range (0.003030, 0.003030);}}} {0 {{capacitance : 0.004545;} {rise_capacitance : 0.003030;} {rise_capacitance_range (0.003030, 0.003030);} {fall_capacitance : 0.006061;} {fall_capacitance_range (0.006061, 0.006061);}}}}

test char-3.1b {a capacitance is the mean over the other inputs' states, and its range spans them, in either order} -body {
    lmap rules {
        {* {normal {cap_rise TE_B A0} -2e-14 {cap_rise TE_B A1} -1e-14 {cap_fall TE_B A0} 1e-14 {cap_fall TE_B A1} 1e-14}}
        {* {normal {cap_rise TE_B A0} -1e-14 {cap_rise TE_B A1} -2e-14 {cap_fall TE_B A0} 1e-14 {cap_fall TE_B A1} 1e-14}}
    } {
        lassign [char_run $rules [list -corners $typ]] status output libs
        list $status [pin_lines [dict get $libs irv_central_$typ.lib] irv_ebufn_2 TE_B *rise_capacitance*]
    }
} -result {{0 {{rise_capacitance : 0.004545;} {rise_capacitance_range (0.003030, 0.006061);}}} {0 {{rise_capacitance : 0.004545;} {rise_capacitance_range (0.003030, 0.006061);}}}}

test char-3.2 {rise and fall delays and slews land unswapped in either order} -body {
    lmap rules {
        {* {normal {* rise delay} 3e-10 {* fall delay} 1e-10 {* rise slew} 7e-11 {* fall slew} 4e-11}}
        {* {normal {* rise delay} 1e-10 {* fall delay} 3e-10 {* rise slew} 4e-11 {* fall slew} 7e-11}}
    } {
        lassign [char_run $rules [list -corners $typ]] status output libs
        set text [dict get $libs irv_$typ.lib]
        list $status {*}[lmap table {cell_rise cell_fall rise_transition fall_transition} {table_values $text irv_inv_1 $table}]
    }
} -result {{0 0.3000 0.1000 0.0700 0.0400} {0 0.1000 0.3000 0.0400 0.0700}}

# 2e-14 C from 3.3 V, once the load's C VDDH^2 is taken off the rising edge
test char-3.3 {internal energy leaves out the load on the rising edge only} -body {
    lassign [char_run {} [list -corners $typ]] status output libs
    set text [dict get $libs irv_$typ.lib]
    list $status [table_values $text irv_inv_1 rise_power] [table_values $text irv_inv_1 fall_power]
} -result {0 0.066000 0.066000}

# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------

set arc_typ "*irv_inv_1 A_Y_combinational at typ_*"

test char-4.1 {a missing netlist stops the run} -body {
    set partial [file join $scratch netlists]
    file delete -force $partial
    file mkdir $partial
    foreach path [glob -directory $netlists *.spice] {
        if {[file tail $path] ne "irv_inv_1.spice"} {
            file copy $path $partial
        }
    }
    set saved $netlists
    set netlists $partial
    set found [failure "*no extracted netlist of irv_inv_1 at $partial/irv_inv_1.spice*" {}]
    set netlists $saved
    set found
} -result {1 1 {}}

test char-4.2 {a figure printed as no number stops the run} -body {
    failure "*A_Y_combinational/run.log:*: 'p2_3 fall slew' has no number but '5O-11x'*" \
        [list $arc_typ {garbled {p2_3 fall slew}}]
} -result {1 1 {}}

test char-4.3 {a blank figure stops the run} -body {
    failure "*pins/run.log:*: 'cap_fall A all' has no number but ''*" {{*irv_lsup_1 pins*} {normal {cap_fall A all} {}}}
} -result {1 1 {}}

test char-4.4 {a failed measure stops the run} -body {
    failure "*A_Y_combinational/run.log:*: ngspice reports 'Error: measure  d_rise  trig : out of interval'*" \
        [list $arc_typ {failed {p0_0 rise delay}}]
} -result {1 1 {}}

test char-4.5 {a figure missing from an arc log or a pins log stops the run} -body {
    list [failure "*A_Y_combinational/run.log: no value for 'p4_4 fall end'*" [list $arc_typ {missing {p4_4 fall end}}]] \
        [failure "*pins/run.log: no value for 'leak_current A1 VDDH'*" {{*irv_inv_1 pins*} {missing {leak_current A1 VDDH}}}]
} -result {{1 1 {}} {1 1 {}}}

test char-4.6 {an output that ends at half the rail stops the run} -body {
    failure "*point p0_0 rise ends at 1.65 V, not settled to 3.3 V*" [list $arc_typ unsettled]
} -result {1 1 {}}

test char-4.7 {a delay of zero or below stops the run} -body {
    list [failure "*point p0_0 rise delay is 0 s*" [list $arc_typ late]] \
        [failure "*point p1_2 fall delay is -1E-12 s*" [list $arc_typ {normal {p1_2 fall delay} -1e-12}]]
} -result {{1 1 {}} {1 1 {}}}

test char-4.8 {an ngspice exit status stops the run} -body {
    failure "*ngspice exited with status 3 in *A_Y_combinational*" [list $arc_typ {status 3}]
} -result {1 1 {}}

test char-4.9 {a delay printed as nan or inf stops the run and names the figure} -body {
    lmap value {nan inf} {
        failure "*A_Y_combinational/run.log*p3_1 rise delay*" [list $arc_typ [list normal {p3_1 rise delay} $value]]
    }
} -result {{1 1 {}} {1 1 {}}}

test char-4.10 {a set that cannot be read leaves no Liberty of the sets before it} -body {
    lassign [char_run {} {-sets {central noset}}] status output libs
    list $status [string match "*set-noset.toml*" $output] [dict keys $libs]
} -result {1 1 {}}

test char-4.11 {a set that lists a cell the run left out stops the run} -body {
    lassign [char_run {} {} [lsearch -all -inline -not -exact $cells irv_fill_1]] status output libs
    list $status [string match "*set central lists irv_fill_1, which this run did not characterise*" $output] [dict keys $libs]
} -result {1 1 {}}

# ------------------------------------------------------------------------------
# Limits of the figures
# ------------------------------------------------------------------------------

# Settled means within 2 percent of VDDH (66 mV at 3.3 V) of the rail.
test char-5.1 {an output end just inside the settled band passes and just outside fails} -body {
    lmap case {
        {{p0_0 rise end} 3.2341} {{p0_0 rise end} 3.2339} {{p0_0 rise end} 3.3659} {{p0_0 rise end} 3.3661}
        {{p0_0 fall end} 0.0659} {{p0_0 fall end} 0.0661} {{p0_0 fall end} -0.0659} {{p0_0 fall end} -0.0661}
    } {
        expr {[catch {point_figures {*}$case}] ? "fails" : "passes"}
    }
} -result {passes fails passes fails passes fails passes fails}

test char-5.2 {a delay or slew just above zero passes, zero fails} -body {
    lmap case {
        {{p0_0 rise delay} 1e-15} {{p0_0 rise delay} 0} {{p0_0 fall delay} 1e-15} {{p0_0 fall delay} 0}
        {{p0_0 rise slew} 1e-15} {{p0_0 rise slew} 0} {{p0_0 fall slew} 1e-15} {{p0_0 fall slew} 0}
    } {
        expr {[catch {point_figures {*}$case}] ? "fails" : "passes"}
    }
} -result {passes fails passes fails passes fails passes fails}

# Rising: 21 fC from 3.3 V is 0.0693 pJ, less 0.01089 pJ for the 1 fF load.
# The 1 pA over the 6 ns window falls below the last digit.
test char-5.3 {figures of one point in ns and pJ} -body {
    set figures [point_figures]
    lmap key {delay_rise delay_fall slew_rise energy_rise energy_fall} {format %.6f [dict get $figures $key]}
} -result {0.100000 0.100000 0.050000 0.058410 0.066000}

# A supply may give back up to abstol x VDDH x supplies (6.6e-15 W here).
test char-5.4 {leakage given back just inside the solver's resolution reads zero; just past it fails} -body {
    list [dict get [unit eval [list char::pin_figures irv_inv_1 $typical [pin_values {leak_current A0 VDDH} 1.9e-15] case.log]] leak] \
        [catch {unit eval [list char::pin_figures irv_inv_1 $typical [pin_values {leak_current A0 VDDH} 2.1e-15] case.log]} message] $message
} -result {{A0 0.0 A1 3.3} 1 {case.log: state A0 gives power back to the supplies (-6.93e-15 W)}}

test char-5.5 {a pin that takes no charge on an edge fails} -body {
    lmap case {{{cap_rise A all} 1e-16} {{cap_fall A all} 0}} {
        catch {unit eval [list char::pin_figures irv_inv_1 $typical [pin_values {*}$case] case.log]} message
        set message
    }
} -match glob -result {{case.log: A takes no charge on its rise edge with all (-3.0303*e-5 pF)} {case.log: A takes no charge on its fall edge with all (0.0 pF)}}

# ------------------------------------------------------------------------------
# Liberty files
# ------------------------------------------------------------------------------

test char-6.1 {a run writes the Liberty files that the set files name, each with its own cells} -body {
    lassign [char_run {}] status output libs
    set found {}
    foreach name {central full} {
        foreach lib [dict get $sets $name libs] {
            set text [dict get $libs $lib]
            lappend found [expr {[regexp -all -inline -line {^  cell \((\w+)\) \{$} $text] eq
                [concat {*}[lmap cell [dict get $sets $name cells] {list "  cell ($cell) \{" $cell}]]}] \
                [string match "library ([file rootname $lib]) \{" [lindex [split $text \n] 1]]
        }
    }
    list $status [lsort [dict keys $libs]] [lsort -unique $found] [string match {/\* Generated by char/char.tcl *; do not edit. \*/} [lindex [split [dict get $libs irv_$typ.lib] \n] 0]]
} -result [list 0 $all_libs 1 1]

test char-6.2 {no figure of a normal run is zero, blank or not a number} -body {
    lassign [char_run {}] status output libs
    set bad {}
    dict for {name text} $libs {
        foreach line [split $text \n] {
            if {[regexp {^\s*"([^"]*)"} $line -> row] && [llength [split $row ,]] != 5} {
                lappend bad "$name: $line"
            }
            if {[regexp {^\s*"[^"]*"} $line] || [regexp {^\s*((rise_|fall_|max_)?capacitance|value|cell_leakage_power) : } $line]} {
                foreach value [regexp -all -inline {[^\s",:;()\\]+} [regsub {^.*: } $line {}]] {
                    if {![string is double -strict $value] || $value == 0 || [regexp -nocase {nan|inf} $value]} {
                        lappend bad "$name: $line"
                    }
                }
            }
        }
    }
    list $status [lsort -unique $bad]
} -result {0 {}}

test char-6.3 {a rewrite from the figures of the run gives the same text} -body {
    lassign [char_run {* {normal {* rise delay} 3e-10 {cap_rise A all} -2e-14}}] status output libs
    file delete {*}[glob -directory [file join $scratch work] */*/*/run.log]
    lassign [rewrite [file join $scratch again] -rewrite 1] again_status again_output again
    list $status $again_status [expr {$again eq $libs}] [lsort [dict keys $again]]
} -result [list 0 0 1 $all_libs]

test char-6.4 {a rewrite with no figures, or with a cell named, or not 1 fails} -body {
    char_run {}
    set first [rewrite [file join $scratch again1] -rewrite 1 irv_inv_1]
    set second [rewrite [file join $scratch again2] -rewrite yes]
    file delete [file join $scratch work figures.tcl]
    set third [rewrite [file join $scratch again3] -rewrite 1]
    list [lindex $first 0] [string match "*usage:*" [lindex $first 1]] [lindex $first 2] \
        [lindex $second 0] [string match "*usage:*" [lindex $second 1]] [lindex $second 2] \
        [lindex $third 0] [string match "*no figures at *figures.tcl: run the characteriser first*" [lindex $third 1]] [lindex $third 2]
} -result {1 1 {} 1 1 {} 1 1 {}}

test char-6.5 {garbled figures fail the rewrite} -body {
    char_run {}
    write_file [file join $scratch work figures.tcl] "\{unbalanced"
    lassign [rewrite [file join $scratch again4] -rewrite 1] status output libs
    list $status [string match "*figures.tcl is not a list of corners and figures*" $output] $libs
} -result {1 1 {}}

test char-6.6 {-sets central writes the central files only} -body {
    lassign [char_run {} {-sets central}] status output libs
    list $status [expr {[lsort [dict keys $libs]] eq [lsort [dict get $sets central libs]]}]
} -result {0 1}

# ------------------------------------------------------------------------------
# Side states, when conditions and ties
# ------------------------------------------------------------------------------

# Log values of one point of the multiplexer's A0 arc, one instance for each
# state of A1, each given as rise delay, rise slew, fall delay, fall slew
proc mux_point {low high} {
    set values {}
    foreach tag {_a10 _a11} figures [list $low $high] {
        lassign $figures rise_delay rise_slew fall_delay fall_slew
        dict set values "p0_0$tag rise delay" $rise_delay
        dict set values "p0_0$tag rise slew" $rise_slew
        dict set values "p0_0$tag fall delay" $fall_delay
        dict set values "p0_0$tag fall slew" $fall_slew
        foreach edge {rise fall} end {3.3 0} {
            dict set values "p0_0$tag $edge end" $end
            dict set values "p0_0$tag $edge charge VDDH" -2e-14
            dict set values "p0_0$tag $edge current VDDH" -1e-12
            dict set values "p0_0$tag $edge window" 6e-9
        }
    }
    return $values
}

proc mux_figures {values} {
    set figures [unit eval [list char::arc_figures irv_mux2_1 $::typical {A0 X combinational positive_unate {S 0 A1 x}} \
        {0.05} {0.001} $values case.log]]
    lmap key {delay_rise slew_rise delay_fall slew_fall} {format %.3f [dict get $figures $key]}
}

test char-8.1 {a side input at x takes the slower state for each edge, with its slew, in either order} -body {
    list [mux_figures [mux_point {3e-10 7e-11 1e-10 4e-11} {1e-10 4e-11 2e-10 6e-11}]] \
        [mux_figures [mux_point {1e-10 4e-11 2e-10 6e-11} {3e-10 7e-11 1e-10 4e-11}]]
} -result {{0.300 0.070 0.200 0.060} {0.300 0.070 0.200 0.060}}

test char-8.2 {the faster state must settle as well} -body {
    set values [dict replace [mux_point {3e-10 7e-11 1e-10 4e-11} {1e-10 4e-11 2e-10 6e-11}] {p0_0_a11 rise end} 1.6]
    catch {mux_figures $values} message
    set message
} -result {case.log: point p0_0_a11 rise ends at 1.6 V, not settled to 3.3 V}

test char-8.3 {a side input at x gives one instance for each of its states, a fixed side one} -body {
    unit eval {
        list [lmap instance [char::arc_instances irv_mux2_1 {A0 X combinational positive_unate {S 0 A1 x}}] {lrange $instance 0 1}] \
            [lmap instance [char::arc_instances irv_mux2_1 {S X combinational positive_unate {A0 0 A1 1} when}] {lrange $instance 0 1}] \
            [llength [char::arc_instances irv_mux2_1 {S X combinational positive_unate {A0 x A1 x}}]]
    }
} -result {{{_a10 {S 0 A1 0}} {_a11 {S 0 A1 1}}} {{{} {A0 0 A1 1}}} 4}

test char-8.4 {a side value other than 0, 1 or x, an x under when, or a word other than when fails} -body {
    unit eval {
        lmap arc {
            {A0 X combinational positive_unate {S 0 A1 2}}
            {S X combinational positive_unate {A0 x A1 1} when}
            {S X combinational positive_unate {A0 0 A1 1} whenever}
        } {
            catch {char::arc_instances irv_mux2_1 $arc; char::arc_when $arc} message
            set message
        }
    }
} -result {{arc A0_X_combinational of irv_mux2_1 holds A1 at '2', not 0, 1 or x} {arc S_X_combinational_a0x_a11 is written with a when condition, so A0 must be 0 or 1, not 'x'} {arc S_X_combinational_a00_a11 has 'whenever' where only when may stand}}

# Related pin, sense, when and first cell_rise entry of each timing group of a cell
proc timing_groups {text cell} {
    set lines [lmap line [split $text \n] {string trim $line}]
    set start [lsearch -exact $lines "cell ($cell) \{"]
    set groups {}
    set index $start
    while {[set index [lsearch -exact -start [expr {$index + 1}] $lines "timing () \{"]] >= 0} {
        set found [dict create when none]
        foreach line [lrange $lines $index+1 $index+4] {
            if {[regexp {^(related_pin|timing_sense|when) : "?([^";]*)"?;$} $line -> key value]} {
                dict set found $key $value
            }
        }
        set rise [lsearch -start $index $lines "cell_rise (*"]
        regexp {"([^,"]+)} [lindex $lines $rise+4] -> first
        lappend groups [list [dict get $found related_pin] [dict get $found timing_sense] [dict get $found when] $first]
        if {[llength $groups] > 20} {
            break
        }
    }
    return $groups
}

test char-8.5 {the multiplexer's S arcs carry their when conditions and their own tables} -body {
    lassign [char_run {
        {*irv_mux2_1 S_X_combinational_a00_a11 at typ_*} {normal {* rise delay} 3e-10}
        {*irv_mux2_1 S_X_combinational_a01_a10 at typ_*} {normal {* rise delay} 5e-10}
    } [list -corners $typ]] status output libs
    set text [dict get $libs irv_$typ.lib]
    set mux [string range $text [string first "cell (irv_mux2_1)" $text] [string first "cell (irv_tiehi)" $text]]
    list $status [timing_groups $mux irv_mux2_1]
} -result {0 {{A0 positive_unate none 0.1000} {A1 positive_unate none 0.1000} {S positive_unate !A0&A1 0.3000} {S negative_unate A0&!A1 0.5000}}}

test char-8.6 {a tie's output has its function, no load limit, and the cell one leakage figure} -body {
    lassign [char_run {} [list -corners $typ]] status output libs
    set text [dict get $libs irv_$typ.lib]
    set lines [split $text \n]
    set start [lsearch -exact $lines "  cell (irv_tiehi) \{"]
    set end [lsearch -exact -start $start $lines "  \}"]
    set cell [lmap line [lrange $lines $start $end] {string trim $line}]
    list $status [join [pin_lines $text irv_tiehi L_HI *] |] [lsearch -all -inline -glob $cell *leakage*]
} -result {0 {pin (L_HI) {|direction : output;|related_power_pin : VDDH;|related_ground_pin : VSS;|function : "1";|}} {{cell_leakage_power : 3.3000;}}}

test char-8.7 {an output with no arc and no constant function fails} -body {
    unit eval [list apply {{corner} {
        set saved $cells::table
        dict set cells::table irv_tiehi outputs L_HI function L
        set data [dict create pins {leak {all 1.0}} loads {0 0 0 0 0} slews {0.05 0.15 0.4 1.0 2.5} arcs {}]
        set status [catch {char::cell_text irv_tiehi $corner $data} message]
        set cells::table $saved
        list $status $message
    }} $typical]
} -result {1 {irv_tiehi: output L_HI has no arc and no constant function}}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

test char-7.1 {the sign-off limits file reads three corners, each with every key} -body {
    set found [unit eval [list char::read_corners [file join $root signoff irv.limits.toml]]]
    list [llength $found] [lsort -unique [lmap corner $found {lsort [dict keys $corner]}]]
} -result {3 {{name process temp vdd vddl}}}

test char-7.2 {the copy that the faulty limits files are made from reads three corners} -body {
    unit eval [list char::read_corners [file join $cases limits.toml]]
} -result {{name typ_1p2V_3p3V_25C process tt vdd 3.3 temp 25 vddl 1.2} {name slow_1p08V_3p0V_125C process ss vdd 3.0 temp 125 vddl 1.08} {name skew_1p08V_3p6V_m40C process sf vdd 3.6 temp -40 vddl 1.08}}

test char-7.3 {an unknown key in a corner fails} -body {
    unit eval [list char::read_corners [file join $cases limits_unknown_key.toml]]
} -returnCodes error -match glob -result {*limits_unknown_key.toml:21: cannot read corner line 'vddh    = 3.0'}

test char-7.4 {a corner with no vddl fails} -body {
    unit eval [list char::read_corners [file join $cases limits_no_vddl.toml]]
} -returnCodes error -match glob -result {*limits_no_vddl.toml: a corner has no vddl}

test char-7.5 {a limits file with no corner fails} -body {
    unit eval [list char::read_corners [file join $cases limits_no_corner.toml]]
} -returnCodes error -match glob -result {*limits_no_corner.toml holds no corner}

test char-7.6 {a missing limits file fails} -body {
    unit eval [list char::read_corners [file join $cases limits_none.toml]]
} -returnCodes error -match glob -result {couldn't open "*limits_none.toml": no such file or directory}

interp delete unit
set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
