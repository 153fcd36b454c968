# ------------------------------------------------------------------------------
# tables.test          Sizing and area tables of the study report
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases tables]
set tmpdir  [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmpdir irv-tables-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root study tables.tcl]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A copy of a case CSV with one string replaced
proc variant {name from to} {
    set path [file join $::scratch $name-[incr ::variants].csv]
    write_file $path [string map [list $from $to] [read_file [file join $::cases $name.csv]]]
    return $path
}

proc render_cases {{sizes ""} {contention ""} {lef ""}} {
    if {$sizes eq ""} { set sizes [file join $::cases sizes.csv] }
    if {$contention eq ""} { set contention [file join $::cases contention.csv] }
    if {$lef eq ""} { set lef [file join $::cases lef] }
    render $sizes $contention $lef
}

set variants 0

# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

test tables-1.1 {schematic and extracted figures side by side, no switch kept} -body {
    set text [render_cases]
    lsearch -all -inline -regexp [split $text \n] {^   irv_lsup_dcvs}
} -result [list \
    {   irv_lsup_dcvs     ss      -40    1.75   0.30   1.538      3.011      1.600      3.507      pass       pass} \
    {   irv_lsup_dcvs     sf      25     1.75   0.30   2.353      4.439      2.415      no switch  pass       fail} \
    {   irv_lsup_dcvs     19      9.12       61.29}]

test tables-1.2 {commands and commits of both runs are named} -body {
    set text [render_cases]
    list [string match {*``make size`` at commit 1234567*} $text] \
        [string match {*``make study-contention`` at commit 89abcde with local changes*} $text]
} -result {1 1}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test tables-2.1 {missing contention CSV fails} -body {
    render_cases "" [file join $scratch none.csv]
} -returnCodes error -match glob -result {no file *none.csv}

test tables-2.2 {garbled line fails} -body {
    render_cases [variant sizes 1.538,6 1.538]
} -returnCodes error -match glob -result {*: unreadable line *}

test tables-2.3 {delay that is no number fails} -body {
    render_cases [variant sizes 1.538 1.5x8]
} -returnCodes error -match glob -result {*: worst_rise_ns reads '1.5x8' *}

test tables-2.4 {CSV from another generator fails} -body {
    render_cases [variant sizes study/size.tcl study/other.tcl]
} -returnCodes error -match glob -result {*does not start with the line of study/size.tcl}

test tables-2.5 {CSV with other columns fails} -body {
    render_cases [variant sizes worst_fall_ns fall_ns]
} -returnCodes error -match glob -result {*does not have the columns of study/size.tcl}

test tables-2.6 {extracted row missing fails} -body {
    render_cases "" [variant contention "irv_lsup_dcvs,sf,25,1.75,0.30,2.415,11,no switch,14,20,fail\n" ""]
} -returnCodes error -match glob -result {*has no row for irv_lsup_dcvs sf 25}

test tables-2.7 {schematic row missing fails} -body {
    render_cases [variant sizes "irv_lsup_dcvs,sf,25,1.75,0.30,2.353,6,4.439,3,20,pass\n" ""]
} -returnCodes error -match glob -result {*has no row for irv_lsup_dcvs sf 25}

test tables-2.8 {LEF without SIZE fails} -body {
    file mkdir [file join $scratch lef]
    write_file [file join $scratch lef irv_lsup_dcvs.lef] "MACRO irv_lsup_dcvs\nEND irv_lsup_dcvs\n"
    render_cases "" "" [file join $scratch lef]
} -returnCodes error -match glob -result {*irv_lsup_dcvs.lef has no SIZE}

test tables-2.9 {unknown status fails} -body {
    render_cases [variant sizes ",pass\nirv_lsup_dcvs,sf" ",passed\nirv_lsup_dcvs,sf"]
} -returnCodes error -match glob -result {*: unknown status in *}

# ------------------------------------------------------------------------------
# Committed report
# ------------------------------------------------------------------------------

test tables-3.1 {doc/lsup_sizing.rst is the rendering of the committed CSVs and LEF} -body {
    expr {[read_file [file join $root doc lsup_sizing.rst]] eq [render \
        [file join $root study sizes.csv] [file join $root study contention.csv] [file join $root lef]]}
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
