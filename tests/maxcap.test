# ------------------------------------------------------------------------------
# maxcap.test          Output load limits against the drive rule
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases char]
set case    [file join $cases maxcap.lib]
set corners {typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C skew_1p08V_3p6V_m40C}

set tmpdir  [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmpdir irv-maxcap-[pid]]
file delete -force $scratch
file mkdir $scratch

source -encoding utf-8 [file join $root char maxcap.tcl]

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

# A copy of the case with the first match of each pattern replaced
proc variant {args} {
    set text [read_file $::case]
    foreach {pattern replacement} $args {
        if {![regsub -- $pattern $text $replacement text]} {
            error "variant: no match for $pattern"
        }
    }
    set path [file join $::scratch variant-[incr ::variants].lib]
    write_file $path $text
    return $path
}

# Faults with the path and line taken off
proc faults {typical paths} {
    lmap fault [maxcap::check $typical $paths] {
        regsub {^[^:]*:[0-9]+: } $fault {}
    }
}

set variants 0

# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

test maxcap-1.1 {capacitances round up to a whole fF, a whole one stays} -body {
    lmap value [list 0.0052 0.006 0.0060001 0.0059999 0.0001 [expr {9 * 0.001}]] {maxcap::whole_ff $value}
} -result {0.006 0.006 0.007 0.006 0.001 0.009}

test maxcap-1.2 {drive is the number after the last underscore} -body {
    list [maxcap::drive irv_inv_1] [maxcap::drive irv_ebufn_2] [maxcap::drive irv_lsebufn_4]
} -result {1 2 4}

test maxcap-1.3 {the limit is 4 n times the capacitance, rounded up as a whole} -body {
    list [maxcap::limit 0.0052 irv_inv_1] [maxcap::limit 0.0052 irv_ebufn_2] [maxcap::limit 0.005 irv_ebufn_2]
} -result {0.021 0.042 0.04}

test maxcap-1.4 {a name with no drive fails} -body {
    maxcap::drive irv_tap
} -returnCodes error -result {irv_tap has no drive strength after its last underscore}

test maxcap-1.5 {largest input capacitance, outputs left out} -body {
    maxcap::largest_input [liberty::read $case]
} -result {0.0052 irv_ebufn_2 A}

test maxcap-1.6 {the largest input is found with the two cells' caps in either order} -body {
    set swapped [variant {capacitance : 0\.0031 ;} {capacitance : 0.0052 ;} \
        {(pin \(A\) \{\s*direction : input ;\s*)capacitance : 0\.0052 ;(\s*\}\s*pin \(TE_B\))} {\1capacitance : 0.0031 ;\2}]
    list [maxcap::largest_input [liberty::read $case]] [maxcap::largest_input [liberty::read $swapped]] \
        [faults $case [list $case]] [faults $swapped [list $swapped]]
} -result {{0.0052 irv_ebufn_2 A} {0.0052 irv_inv_1 A} {} {}}

test maxcap-1.7 {capacitive_load_unit in fF is taken} -body {
    maxcap::scale [liberty::parse "library (x) \{\n  capacitive_load_unit (1, ff) ;\n\}\n" x.lib]
} -result 0.001

# ------------------------------------------------------------------------------
# Check on hand cases
# ------------------------------------------------------------------------------

test maxcap-2.1 {the hand case meets the rule, and its tie has no limit} -body {
    faults $case [list $case $case]
} -result {}

test maxcap-2.2 {max_capacitance 1 fF above the rule fails} -body {
    faults $case [list [variant {max_capacitance : 0\.021 ;} {max_capacitance : 0.022 ;}]]
} -result {{irv_inv_1 pin Y max_capacitance is 0.022000 pF, the rule gives 0.021000 pF}}

test maxcap-2.3 {max_capacitance 1 fF below the rule fails} -body {
    faults $case [list [variant {max_capacitance : 0\.042 ;} {max_capacitance : 0.041 ;}]]
} -result {{irv_ebufn_2 pin Z max_capacitance is 0.041000 pF, the rule gives 0.042000 pF}}

test maxcap-2.4 {a table's load axis 1 fF short fails} -body {
    faults $case [list [variant {(three_state_disable ;\s*cell_rise \(delay_2x2\) \{\s*index_1 [^\n]*\s*)index_2 \("0\.002, 0\.042"\)} \
        {\1index_2 ("0.002, 0.041")}]]
} -result {{irv_ebufn_2 pin Z three_state_disable from TE_B cell_rise ends its load axis at 0.041000 pF, the rule gives 0.042000 pF}}

test maxcap-2.5 {a power table's load axis 1 fF long fails} -body {
    faults $case [list [variant {(rise_power \(power_2x2\) \{\s*index_1 [^\n]*\s*)index_2 \("0\.002, 0\.021"\)} \
        {\1index_2 ("0.002, 0.022")}]]
} -result {{irv_inv_1 pin Y internal_power from A rise_power ends its load axis at 0.022000 pF, the rule gives 0.021000 pF}}

test maxcap-2.6 {a corner takes the typical rule, not its own inputs} -body {
    set corner [variant {capacitance : 0\.0052 ;} {capacitance : 0.0072 ;}]
    list [faults $case [list $corner]] [llength [faults $corner [list $corner]]]
} -result {{} 11}

test maxcap-2.7 {a rule taken from the smaller input fails} -body {
    set small [variant {capacitance : 0\.0052 ;} {capacitance : 0.0031 ;} {capacitance : 0\.0043 ;} {capacitance : 0.0031 ;}]
    llength [faults $small [list $case]]
} -result 11

test maxcap-2.8 {a limit from the capacitance rounded up first fails} -body {
    faults $case [list [variant {max_capacitance : 0\.021 ;} {max_capacitance : 0.024 ;}]]
} -result {{irv_inv_1 pin Y max_capacitance is 0.024000 pF, the rule gives 0.021000 pF}}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test maxcap-3.1 {a missing corner file fails} -body {
    maxcap::check $case [list $case [file join $scratch none.lib]]
} -returnCodes error -match glob -result {no file *none.lib}

test maxcap-3.2 {a missing typical file fails} -body {
    maxcap::check [file join $scratch none.lib] [list $case]
} -returnCodes error -match glob -result {no file *none.lib}

test maxcap-3.3 {an input without capacitance fails} -body {
    maxcap::check [variant {\n\s*capacitance : 0\.0043 ;} {}] [list $case]
} -returnCodes error -match glob -result {*variant-*.lib:*: cell irv_ebufn_2 pin TE_B has no capacitance}

test maxcap-3.4 {an output without max_capacitance fails} -body {
    maxcap::check $case [list [variant {\n\s*max_capacitance : 0\.021 ;} {}]]
} -returnCodes error -match glob -result {*variant-*.lib:*: cell irv_inv_1 pin Y has no max_capacitance}

test maxcap-3.5 {a timing table with no load axis fails} -body {
    maxcap::check $case [list [variant {\n\s*index_2 \("0\.002, 0\.021"\) ;} {}]]
} -returnCodes error -match glob -result {*variant-*.lib:*: values of cell irv_inv_1 pin Y timing cell_rise delay_2x2 has 4 entries, its index has 2 points}

test maxcap-3.6 {a one-dimensional timing table fails} -body {
    maxcap::check $case [list [variant {index_2 \("0\.002, 0\.021"\) ;\s*values \("0\.11, 0\.12", "0\.13, 0\.14"\)} {values ("0.11, 0.12")}]]
} -returnCodes error -match glob -result {*variant-*.lib:*: cell irv_inv_1 pin Y timing cell_rise delay_2x2 has no load axis (index_2)}

test maxcap-3.7 {a library with no output pin fails} -body {
    maxcap::check $case [list [variant {direction : output ;} {direction : input ;} {direction : output ;} {direction : input ;}]]
} -returnCodes error -match glob -result {*variant-*.lib:*: library irv_maxcap has no output pin to check}

test maxcap-3.8 {a garbled capacitance fails} -body {
    maxcap::check [variant {capacitance : 0\.0031 ;} {capacitance : 3.1f ;}] [list $case]
} -returnCodes error -match glob -result {*variant-*.lib:*: cell irv_inv_1 pin A has capacitance 3.1f, not a number}

test maxcap-3.9 {an output that is not constant is checked, even in a cell named as a tie} -body {
    list [catch {maxcap::check $case [list [variant {function : "1" ;} {function : "L" ;}]]} message] $message
} -result {1 {irv_tiehi has no drive strength after its last underscore}}

test maxcap-3.10 {a constant output with a timing table fails} -body {
    maxcap::check $case [list [variant {(function : "1" ;)} {\1
      timing () {
        related_pin : "L" ;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.4") ;
          index_2 ("0.002, 0.021") ;
          values ("0.11, 0.12", "0.13, 0.14") ;
        }
      }}]]
} -returnCodes error -match glob -result {*variant-*.lib:*: cell irv_tiehi pin L_HI has a constant function and tables with a load axis}

# ------------------------------------------------------------------------------
# Committed Liberty
# ------------------------------------------------------------------------------

# Fails while lib/ holds no Liberty
test maxcap-4.1 {every committed Liberty file meets the rule of the typical one} -body {
    set paths {}
    foreach set {irv irv_central} {
        foreach corner $corners {
            lappend paths [file join $root lib ${set}_$corner.lib]
        }
    }
    maxcap::check [file join $root lib irv_typ_1p2V_3p3V_25C.lib] $paths
} -result {}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
