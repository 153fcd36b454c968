# ------------------------------------------------------------------------------
# choice.test          Winner rule of the up-converter study
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source -encoding utf-8 [file join $root study choice.tcl]

# Mean delay 0.8 ns, 200 fJ, product 160
proc candidate {cell args} {
    dict merge [dict create cell $cell contention pass idd_low_na 0.1 idd_high_na 0.2 \
        rise_ps 500 fall_ps 1100 energy_fj 200 area_um2 61.29] [dict create {*}$args]
}

proc verdicts {candidates} {
    lmap row [choice::rank $candidates] {list [dict get $row cell] [dict get $row verdict]}
}

# ------------------------------------------------------------------------------
# Product
# ------------------------------------------------------------------------------

test choice-1.1 {product is the mean delay in ns times the energy in fJ} -body {
    choice::product [candidate a]
} -result 160.0

test choice-1.2 {lower product wins, given in either order} -body {
    set fast [candidate fast]
    set slow [candidate slow rise_ps 700]
    list [choice::winner [list $fast $slow]] [choice::winner [list $slow $fast]]
} -result {fast fast}

test choice-1.3 {lower energy wins at equal delay, given in either order} -body {
    set lean [candidate lean energy_fj 150]
    set rich [candidate rich]
    list [choice::winner [list $lean $rich]] [choice::winner [list $rich $lean]]
} -result {lean lean}

# ------------------------------------------------------------------------------
# Ties
# ------------------------------------------------------------------------------

test choice-2.1 {within 2 percent the smaller area wins, in either order} -body {
    set best  [candidate best area_um2 90.32]
    set small [candidate small energy_fj 204 area_um2 61.29]
    list [choice::winner [list $best $small]] [choice::winner [list $small $best]]
} -result {small small}

test choice-2.2 {just past 2 percent the lower product wins} -body {
    set best  [candidate best area_um2 90.32]
    set small [candidate small energy_fj 204.1 area_um2 61.29]
    list [choice::winner [list $best $small]] [choice::winner [list $small $best]]
} -result {best best}

test choice-2.3 {equal areas in a tie go to the lower product} -body {
    verdicts [list [candidate second energy_fj 203] [candidate first]]
} -result {{first winner} {second {ties within 2 percent, larger area}}}

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

test choice-3.1 {a candidate that fails contention cannot win} -body {
    verdicts [list [candidate flat contention fail energy_fj 100] [candidate kept]]
} -result {{kept winner} {flat {fails the contention case}}}

test choice-3.2 {5 nA with A high excludes, 4.99 nA does not} -body {
    verdicts [list [candidate leaky idd_high_na 5.0 energy_fj 100] [candidate tight idd_high_na 4.99]]
} -result {{tight winner} {leaky {draws 5 nA (idd_high_na), not less than 5 nA}}}

test choice-3.3 {5 nA with A low excludes as well} -body {
    verdicts [list [candidate leaky idd_low_na 5.0 energy_fj 100] [candidate kept]]
} -result {{kept winner} {leaky {draws 5 nA (idd_low_na), not less than 5 nA}}}

test choice-3.4 {no switch at the choice point excludes} -body {
    verdicts [list [candidate stuck fall_ps {no switch}] [candidate kept]]
} -result {{kept winner} {stuck {does not switch at the choice point}}}

test choice-3.5 {no candidate left is an error} -body {
    choice::winner [list [candidate flat contention fail]]
} -returnCodes error -result {no candidate meets the contention and static conditions}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test choice-4.1 {a missing figure fails} -body {
    choice::winner [list [dict remove [candidate short] energy_fj] [candidate kept]]
} -returnCodes error -result {short has no energy_fj}

test choice-4.2 {an empty figure fails} -body {
    choice::winner [list [candidate blank area_um2 {}]]
} -returnCodes error -result {blank has no area_um2}

test choice-4.3 {a garbled figure fails} -body {
    choice::winner [list [candidate garbled idd_low_na 0.1x]]
} -returnCodes error -result {garbled: idd_low_na reads '0.1x'}

test choice-4.4 {an unknown contention verdict fails} -body {
    choice::winner [list [candidate odd contention maybe]]
} -returnCodes error -result {odd: contention reads 'maybe'}

test choice-4.5 {a candidate given twice fails} -body {
    choice::winner [list [candidate twin] [candidate twin]]
} -returnCodes error -result {twin is given twice}

test choice-4.6 {no candidates fails} -body {
    choice::winner {}
} -returnCodes error -result {no candidate to choose from}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
