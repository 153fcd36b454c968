# ------------------------------------------------------------------------------
# tristate.test        Tri-state and energy decks against the typical Liberty
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root      [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set extracted [file join $root build extracted]
set typical   [file join $root lib irv_typ_1p2V_3p3V_25C.lib]
set cases     [file join $root tests cases tristate]
set tmpdir    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch   [file join $tmpdir irv-tristate-[pid]]
file delete -force $scratch
file mkdir $scratch

source -encoding utf-8 [file join $root char liberty.tcl]
source -encoding utf-8 [file join $root study check compare.tcl]

set tolerance 0.10

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Liberty figures
# ------------------------------------------------------------------------------

# The one group of TYPE under PIN whose related_pin, and timing_type where
# given, match
proc arc_group {pin type related {timing_type ""}} {
    set found {}
    foreach group [liberty::groups $pin $type] {
        if {[liberty::attribute $group related_pin] ne $related} {
            continue
        }
        if {$timing_type ne "" && [dict get [liberty::arc $group] timing_type] ne $timing_type} {
            continue
        }
        lappend found $group
    }
    if {[llength $found] != 1} {
        liberty::fail $pin "has [llength $found] $type groups $timing_type from $related"
    }
    lindex $found 0
}

# Slew, load and value at index [2][2] of a table
proc middle {table} {
    foreach axis {index_1 index_2} {
        if {[llength [dict get $table $axis]] < 3} {
            error "[join [dict get $table context] { }] has fewer than three points on $axis"
        }
    }
    dict create slew_ns [lindex [dict get $table index_1] 2] load_pf [lindex [dict get $table index_2] 2] \
        value [lindex [dict get $table values] 2 2]
}

# Both tables of a group at their middle point, which must be the same
proc middle_pair {group rise fall} {
    set one [middle [liberty::table $group $rise]]
    set other [middle [liberty::table $group $fall]]
    foreach key {slew_ns load_pf} {
        if {[dict get $one $key] != [dict get $other $key]} {
            liberty::fail $group "has $rise and $fall at different middle points"
        }
    }
    list [dict get $one slew_ns] [dict get $one load_pf] [dict get $one value] [dict get $other value]
}

# Every figure the decks are compared with, and the point of each cell
proc liberty_figures {path} {
    set library [liberty::read $path]
    set figures {}

    set z [liberty::pin [liberty::cell $library irv_ebufn_2] Z]
    dict set figures z_cap_pf [liberty::attribute $z capacitance]
    lassign [middle_pair [arc_group $z timing TE_B three_state_disable] cell_rise cell_fall] \
        slew load rise fall
    dict set figures ebufn_point [list $slew $load]
    dict set figures disable_rise_ns $rise
    dict set figures disable_fall_ns $fall
    lassign [middle_pair [arc_group $z timing TE_B three_state_disable] rise_transition fall_transition] \
        - - rise fall
    dict set figures disable_rise_slew_ns $rise
    dict set figures disable_fall_slew_ns $fall
    lassign [middle_pair [arc_group $z timing TE_B three_state_enable] cell_rise cell_fall] \
        slew load rise fall
    if {[list $slew $load] ne [dict get $figures ebufn_point]} {
        liberty::fail $z "has its enable and disable tables at different middle points"
    }
    dict set figures enable_rise_ns $rise
    dict set figures enable_fall_ns $fall

    set te [liberty::pin [liberty::cell $library irv_ebufn_2] TE_B]
    set range [liberty::complex $te rise_capacitance_range]
    set numbers [lmap entry [join $range] {string trim $entry}]
    if {[llength $range] != 1 || [llength $numbers] != 2
            || ![string is double -strict [lindex $numbers 0]] || ![string is double -strict [lindex $numbers 1]]} {
        liberty::fail $te "has rise_capacitance_range '$range', not one pair of numbers"
    }
    dict set figures te_rise_range_pf $numbers

    set y [liberty::pin [liberty::cell $library irv_inv_1] Y]
    lassign [middle_pair [arc_group $y internal_power A] rise_power fall_power] slew load rise fall
    dict set figures inv_point [list $slew $load]
    dict set figures inv_rise_pj $rise
    dict set figures inv_fall_pj $fall
    return $figures
}

# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------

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

# One deck of char/check on one extracted netlist at a point {slew_ns load_pf},
# its figures by name. A failed measure or an ngspice error fails the run.
proc run_deck {deck cell point names {folder_name ""}} {
    set netlist [file join $::extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    if {$folder_name eq ""} {
        set folder_name [file rootname $deck]
    }
    set folder [run_folder $folder_name]
    file copy -force $netlist [file join $folder dut.spice]
    file copy -force [file join $::root char check $deck] $folder
    if {[llength $point]} {
        lassign $point slew load
        write_file [file join $folder point.spice] ".param slew_ns=$slew load_pf=$load\n"
    }
    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd [list $folder] && ngspice -b [list $deck] > run.log 2>&1"}]} {
        error "ngspice stopped on $deck, see $log"
    }
    set channel [open $log r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^.*(error|failed).*$} $text line]} {
        error "$deck on $cell: ngspice reports '[string trim $line]'"
    }
    set figures [check::read_log $log $names]
    set where [expr {[llength $point] ? " at slew $slew ns, load $load pF" : ""}]
    puts "$deck on $cell$where: $figures"
    return $figures
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# 1 when the deck's figure and Liberty's differ by at most the tolerance times
# the smaller of the two, so the order does not matter
proc agrees {what deck liberty {source deck}} {
    if {![string is double -strict $deck] || ![string is double -strict $liberty]} {
        error "$what cannot be compared: '$deck' against '$liberty'"
    }
    set limit [expr {$::tolerance * min(abs($deck), abs($liberty))}]
    set agree [expr {abs($deck - $liberty) <= $limit}]
    set verdict [expr {$agree ? "agrees" : "differs from Liberty by more than [expr {round($::tolerance * 100)}] percent"}]
    puts "$what: $source $deck, Liberty $liberty, $verdict"
    return $agree
}

# 1 when two figures are far enough apart that exchanging them is caught by
# agrees. The deck may sit a tolerance from one of them, so the larger must
# exceed the smaller by the tolerance twice over.
proc swap_caught {what first second} {
    if {![string is double -strict $first] || ![string is double -strict $second]} {
        error "$what cannot be compared: '$first' against '$second'"
    }
    set low [expr {min(abs($first), abs($second))}]
    set high [expr {max(abs($first), abs($second))}]
    set needed [expr {(1 + $::tolerance) ** 2}]
    set caught [expr {$high > $needed * $low}]
    set ratio [format %.3f [expr {$low > 0 ? $high / $low : "Inf"}]]
    if {$caught} {
        puts "$what: $first and $second, ratio $ratio, more than [format %.2f $needed]"
    } else {
        puts "$what: $first and $second are too close for a swap to be caught (ratio $ratio, at most [format %.2f $needed])"
    }
    return $caught
}

# ------------------------------------------------------------------------------
# Decks against the Liberty
# ------------------------------------------------------------------------------

test tristate-1.1 {the typical Liberty gives every figure} -body {
    set liberty [liberty_figures $typical]
    puts "Liberty: $liberty"
    dict size $liberty
} -result 12

test tristate-1.2 {Z capacitance with the driver off agrees} -body {
    set deck(z_cap) [run_deck z_cap.sp irv_ebufn_2 {} {rise_pf fall_pf cap_pf}]
    agrees "irv_ebufn_2 Z capacitance (pF)" [dict get $deck(z_cap) cap_pf] [dict get $liberty z_cap_pf]
} -result 1

test tristate-1.3 {disable cell_rise (0 -> Z) agrees} -body {
    set deck(disable) [run_deck disable.sp irv_ebufn_2 [dict get $liberty ebufn_point] {rise_ns fall_ns}]
    agrees "irv_ebufn_2 disable cell_rise (ns)" [dict get $deck(disable) rise_ns] [dict get $liberty disable_rise_ns]
} -result 1

test tristate-1.4 {disable cell_fall (1 -> Z) agrees} -body {
    agrees "irv_ebufn_2 disable cell_fall (ns)" [dict get $deck(disable) fall_ns] [dict get $liberty disable_fall_ns]
} -result 1

# Once the driver is off, Z moves from 10 to 30 percent off its rail towards
# VDDH/2 through 10 kOhm and its own and the load's capacitance, which takes
# R C ln((0.5 - 0.1) / (0.5 - 0.3)) = R C ln 2.
proc disable_transition_ns {} {
    lassign [dict get $::liberty ebufn_point] slew load
    expr {10e3 * ($load + [dict get $::liberty z_cap_pf]) * 1e-12 * log(2) * 1e9}
}

test tristate-1.4b {disable rise_transition (0 -> Z) agrees with R C ln 2} -body {
    agrees "irv_ebufn_2 disable rise_transition (ns)" [disable_transition_ns] \
        [dict get $liberty disable_rise_slew_ns] "R C ln 2"
} -result 1

test tristate-1.4c {disable fall_transition (1 -> Z) agrees with R C ln 2} -body {
    agrees "irv_ebufn_2 disable fall_transition (ns)" [disable_transition_ns] \
        [dict get $liberty disable_fall_slew_ns] "R C ln 2"
} -result 1

# The range's ends are the states of A, so the deck's two states are sorted
# before they are compared.
test tristate-1.4d {TE_B rise_capacitance_range agrees at both ends} -body {
    set deck(input_cap) [run_deck input_cap.sp irv_ebufn_2 {} {low_pf high_pf}]
    set states [lsort -real [list [dict get $deck(input_cap) low_pf] [dict get $deck(input_cap) high_pf]]]
    lassign [dict get $liberty te_rise_range_pf] least greatest
    list [agrees "irv_ebufn_2 TE_B least rise capacitance (pF)" [lindex $states 0] $least] \
        [agrees "irv_ebufn_2 TE_B greatest rise capacitance (pF)" [lindex $states 1] $greatest]
} -result {1 1}

test tristate-1.5 {enable cell_rise agrees} -body {
    set deck(enable) [run_deck enable.sp irv_ebufn_2 [dict get $liberty ebufn_point] {rise_ns fall_ns}]
    agrees "irv_ebufn_2 enable cell_rise (ns)" [dict get $deck(enable) rise_ns] [dict get $liberty enable_rise_ns]
} -result 1

test tristate-1.6 {enable cell_fall agrees} -body {
    agrees "irv_ebufn_2 enable cell_fall (ns)" [dict get $deck(enable) fall_ns] [dict get $liberty enable_fall_ns]
} -result 1

test tristate-1.7 {irv_inv_1 rise_power agrees} -body {
    set deck(energy) [run_deck energy.sp irv_inv_1 [dict get $liberty inv_point] {rise_pj fall_pj}]
    agrees "irv_inv_1 rise_power (pJ)" [dict get $deck(energy) rise_pj] [dict get $liberty inv_rise_pj]
} -result 1

test tristate-1.8 {irv_inv_1 fall_power agrees} -body {
    agrees "irv_inv_1 fall_power (pJ)" [dict get $deck(energy) fall_pj] [dict get $liberty inv_fall_pj]
} -result 1

# ------------------------------------------------------------------------------
# Swapped edges
# ------------------------------------------------------------------------------

test tristate-2.1 {the disable delays are far enough apart for a swap to be caught} -body {
    swap_caught "irv_ebufn_2 disable cell_rise and cell_fall" \
        [dict get $liberty disable_rise_ns] [dict get $liberty disable_fall_ns]
} -result 1

test tristate-2.2 {disable tables swapped disagree with the deck on both edges} -body {
    list \
        [agrees "swapped disable cell_rise (ns)" [dict get $deck(disable) rise_ns] [dict get $liberty disable_fall_ns]] \
        [agrees "swapped disable cell_fall (ns)" [dict get $deck(disable) fall_ns] [dict get $liberty disable_rise_ns]]
} -result {0 0}

test tristate-2.3 {irv_inv_1 rise and fall power swapped disagree on both edges} -body {
    list \
        [agrees "swapped rise_power (pJ)" [dict get $deck(energy) rise_pj] [dict get $liberty inv_fall_pj]] \
        [agrees "swapped fall_power (pJ)" [dict get $deck(energy) fall_pj] [dict get $liberty inv_rise_pj]]
} -result {0 0}

# ------------------------------------------------------------------------------
# Limits and inputs that must fail
# ------------------------------------------------------------------------------

test tristate-3.1 {9 percent apart agrees in both orders} -body {
    list [agrees pair 1.09 1.0] [agrees pair 1.0 1.09]
} -result {1 1}

test tristate-3.2 {11 percent apart differs in both orders} -body {
    list [agrees pair 1.11 1.0] [agrees pair 1.0 1.11]
} -result {0 0}

test tristate-3.3 {figure that is no number cannot be compared} -body {
    agrees pair failed 1.0
} -returnCodes error -result {pair cannot be compared: 'failed' against '1.0'}

test tristate-3.4 {20 percent apart is too close for a swap and 22 percent is not, in both orders} -body {
    list [swap_caught pair 1.2 1.0] [swap_caught pair 1.0 1.2] [swap_caught pair 1.22 1.0] [swap_caught pair 1.0 1.22]
} -result {0 0 1 1}

test tristate-3.5 {missing Liberty file fails} -body {
    liberty_figures [file join $scratch none.lib]
} -returnCodes error -match glob -result {no file *none.lib}

test tristate-3.6 {Liberty without the disable cell_fall table fails} -body {
    liberty_figures [file join $cases no_disable_fall.lib]
} -returnCodes error -match glob -result {*no_disable_fall.lib:*: cell irv_ebufn_2 pin Z timing has no cell_fall}

test tristate-3.7 {disable deck whose crossing is never reached fails} -body {
    run_deck disable.sp irv_ebufn_2 {0.4 1000} {rise_ns fall_ns} disable_unreached
} -returnCodes error -match glob -result {disable.sp on irv_ebufn_2: ngspice reports 'Error: measure*'}

test tristate-3.8 {missing extracted netlist fails} -body {
    run_deck z_cap.sp irv_ebufn_none {} {cap_pf}
} -returnCodes error -match glob -result {no netlist *build/extracted/irv_ebufn_none.spice}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
