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

source -encoding utf-8 [file join $root study tables.tcl]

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

# ------------------------------------------------------------------------------
# Measurement tables
# ------------------------------------------------------------------------------

source -encoding utf-8 [file join $root study plots.tcl]

set report_cases [file join $cases report]
set pair {irv_lsup_dcvs irv_lsup_conv1}

# A copy of a report case CSV with one string replaced
proc report_variant {kind from to} {
    set path [file join $::scratch $kind-[incr ::variants].csv]
    set text [read_file [file join $::report_cases $kind.csv]]
    if {[string first $from $text] < 0} {
        error "$kind.csv holds no '$from'"
    }
    write_file $path [string map [list $from $to] $text]
    return $path
}

proc report_inputs {args} {
    dict merge [report::inputs $::report_cases [file join $::report_cases contention.csv] \
        [file join $::report_cases lef]] [dict create {*}$args]
}

proc render_report {args} {
    report::render [report_inputs {*}$args] $::pair
}

# Rows of one table that start with the cell, with entries between bars
proc table_lines {text title cell} {
    set lines [split $text \n]
    set start [lsearch -exact $lines ".. table:: $title"]
    if {$start < 0} {
        error "no table $title"
    }
    set found {}
    foreach line [lrange $lines $start+5 end] {
        if {[string match "   ==*" $line]} {
            break
        }
        if {[lindex $line 0] eq $cell} {
            lappend found [regsub -all {\s{2,}} [string trim $line] |]
        }
    }
    return $found
}

test report-1.1 {no switch is printed as such in every table} -body {
    set text [render_report]
    list [table_lines $text "Delay against VDDL, ps" irv_lsup_dcvs] \
        [table_lines $text "DC switching threshold, V" irv_lsup_dcvs] \
        [table_lines $text "Lowest converting VDDL, V" sg13g2_LevelUp]
} -result [list \
    [list {irv_lsup_dcvs|tt|25|rise|no switch|443.1} {irv_lsup_dcvs|tt|25|fall|no switch|1120.5} \
        {irv_lsup_dcvs|ss|125|rise|no switch|695.6} {irv_lsup_dcvs|ss|125|fall|no switch|1572.4}] \
    [list {irv_lsup_dcvs|tt|25|up|0.562|0.622} {irv_lsup_dcvs|tt|25|down|0.447|0.598} \
        {irv_lsup_dcvs|ss|125|up|no switch|0.637} {irv_lsup_dcvs|ss|125|down|no switch|0.617}] \
    [list {sg13g2_LevelUp|0.90|no switch}]]

test report-1.2 {not settled is printed as such} -body {
    lindex [table_lines [render_report] "Own energy per edge against load, fJ" sg13g2_LevelUp] end
} -result {sg13g2_LevelUp|ss|125|fall|not settled|351.4}

test report-1.3 {own VDDH energy of the rising edge leaves the load out, and the load stands apart} -body {
    table_lines [render_report] "Switching energy per edge at 20 fF, fJ" irv_lsup_dcvs
} -result {irv_lsup_dcvs|tt|25|169.0|208.2|-0.5|11.9|194.3|217.8 irv_lsup_dcvs|ss|125|180.6|207.7|-0.4|11.7|199.8|217.8}

test report-1.4 {X is given where the state reached is not the one named} -body {
    lrange [table_lines [render_report] "Static current against VDDL, nA" irv_lsup_dcvs] 0 2
} -result {{irv_lsup_dcvs|tt|25|low|VDDH|4.168e+04 (X at 3.248 V)|0.9} {irv_lsup_dcvs|tt|25|low|VDDL|0.07 (X at 3.248 V)|0.1} irv_lsup_dcvs|tt|25|high|VDDH|0.16|0.2}

test report-1.5 {the gmin repeat follows its twin, and X between the rails reads as a voltage} -body {
    lrange [table_lines [render_report] "VDDL off" irv_lsup_dcvs] 3 4
} -result {{irv_lsup_dcvs|ss|125|3.0|1.08|high|1e-18|high|2.665 V|2.664 V|5.06e-06|46.94|47.01} {irv_lsup_dcvs|ss|125|3.0|1.08|high|1e-19|high|2.665 V|2.664 V|5.06e-06|46.94|47.01}}

test report-1.6 {each table names the command and commit of its CSV} -body {
    set text [render_report vddl_off [report_variant vddl_off "commit 1234567" "commit 7654321 with local changes"]]
    list [llength [regexp -all -inline {``make study`` at commit 1234567 \(tests/cases/tables/report/sweep.csv\)} $text]] \
        [string match {*``make study`` at commit 1234567 (tests/cases/tables/report/static.csv)*} $text] \
        [string match {*``make study`` at commit 7654321 with local changes (*/vddl_off-*.csv)*} $text] \
        [string match {*``make study-contention`` at commit 89abcde (tests/cases/tables/report/contention.csv)*} $text] \
        [regexp -all -line {^6\.\d+ } $text]
} -result {6 1 1 1 11}

test report-1.7 {first line is the generator comment} -body {
    lindex [split [render_report] \n] 0
} -match glob -result {.. Generated by study/report.tcl (make study-tables) from tests/cases/tables/report/sweep.csv, *; do not edit.}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test report-2.1 {missing CSV fails} -body {
    render_report transfer [file join $scratch none.csv]
} -returnCodes error -match glob -result {no file *none.csv}

test report-2.2 {missing column fails} -body {
    render_report sweep [report_variant sweep ,rise_slew_ps,fall_slew_ps, ,rise_slew_ps,]
} -returnCodes error -match glob -result {*does not have the columns of study/sweep.tcl}

test report-2.3 {garbled number fails} -body {
    render_report sweep [report_variant sweep 443.1 44x.1]
} -returnCodes error -match glob -result {*: rise_ps reads '44x.1' in *}

test report-2.4 {word other than no switch fails} -body {
    render_report transfer [report_variant transfer ",no switch,no switch" ",no switch,none"]
} -returnCodes error -match glob -result {*: threshold_down_v reads 'none' in *}

test report-2.5 {not settled where only no switch may stand fails} -body {
    render_report sweep [report_variant sweep 1043.7 "not settled"]
} -returnCodes error -match glob -result {*: fall_ps reads 'not settled' in *}

test report-2.6 {missing row fails} -body {
    render_report static [report_variant static "irv_lsup_conv1,ss,125,1.2,3.3,high,0.3,0.1,3.300\n" ""]
} -returnCodes error -match glob -result {no static-*.csv row for cell irv_lsup_conv1 corner ss temp_c 125 vddl_v 1.2 vddh_v 3.3 state high}

test report-2.7 {row given twice fails} -body {
    render_report lowest [report_variant lowest "irv_lsup_dcvs,tt,25,3.3,20,0.20-1.32,7,0.92\n" \
        "irv_lsup_dcvs,tt,25,3.3,20,0.20-1.32,7,0.92\nirv_lsup_dcvs,tt,25,3.3,20,0.20-1.32,7,0.93\n"]
} -returnCodes error -match glob -result {more than one lowest-*.csv row for cell irv_lsup_dcvs *}

test report-2.8 {CSV from another generator fails} -body {
    render_report static [report_variant static study/sweep.tcl study/other.tcl]
} -returnCodes error -match glob -result {*does not start with the line of study/sweep.tcl}

test report-2.9 {cell that no table shows fails} -body {
    render_report transfer [report_variant transfer irv_lsup_conv1,ss,125,0.9 irv_lsup_conv2,ss,125,0.9]
} -returnCodes error -match glob -result {*transfer-*.csv holds irv_lsup_conv2, which the report does not show}

test report-2.10 {gmin repeat without its twin fails} -body {
    render_report vddl_off [report_variant vddl_off irv_lsup_dcvs,ss,125,3.0,1.08,high,1e-18 irv_lsup_dcvs,ss,125,3.0,1.08,high,1e-17]
} -returnCodes error -match glob -result {no vddl_off-*.csv row for cell irv_lsup_dcvs corner ss temp_c 125 * state high gmin 1e-18}

test report-2.11 {candidate with no contention row fails} -body {
    render_report contention [variant contention irv_lsup_dcvs irv_lsup_conv1]
} -returnCodes error -match glob -result {*has no row for irv_lsup_dcvs}

# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

proc inputs_of {cells args} {
    lmap candidate [report::choice_inputs [report_inputs {*}$args] $cells] {
        list [dict get $candidate cell] [dict get $candidate contention] \
            [format %.4g [dict get $candidate idd_low_na]] [format %.4g [dict get $candidate idd_high_na]] \
            [dict get $candidate rise_ps] [dict get $candidate fall_ps] [dict get $candidate energy_fj] \
            [format %.2f [dict get $candidate area_um2]]
    }
}

# The low state is worse at tt for irv_lsup_dcvs and at ss for irv_lsup_conv1,
# and the high state the other way round.
test report-3.1 {choice input of two candidates, each its own figures and its greater corner, in both orders} -body {
    list [inputs_of $pair] [inputs_of [lreverse $pair]]
} -result [list \
    {{irv_lsup_dcvs pass 1 0.8 443.1 1120.5 194.3 61.29} {irv_lsup_conv1 pass 1.5 2 615.5 1101.2 207.8 61.29}} \
    {{irv_lsup_conv1 pass 1.5 2 615.5 1101.2 207.8 61.29} {irv_lsup_dcvs pass 1 0.8 443.1 1120.5 194.3 61.29}}]

test report-3.2 {same choice input with the corners listed the other way round} -body {
    set text [read_file [file join $report_cases static.csv]]
    set lines [split [string trimright $text \n] \n]
    write_file [file join $scratch static-swapped.csv] "[join [concat [lrange $lines 0 1] [lreverse [lrange $lines 2 end]]] \n]\n"
    inputs_of $pair static [file join $scratch static-swapped.csv]
} -result {{irv_lsup_dcvs pass 1 0.8 443.1 1120.5 194.3 61.29} {irv_lsup_conv1 pass 1.5 2 615.5 1101.2 207.8 61.29}}

test report-3.6 {a supply that takes current back adds its magnitude to the total} -body {
    set static [report_variant static irv_lsup_dcvs,ss,125,1.2,3.3,high,0.6,0.2 irv_lsup_dcvs,ss,125,1.2,3.3,high,0.6,-0.9]
    lindex [inputs_of $pair static $static] 0 3
} -result 1.5

test report-3.3 {every candidate with product and verdict, the reference marked} -body {
    set text [render_report]
    lmap cell [concat $pair sg13g2_LevelUp] {lindex [table_lines $text Choice $cell] 0}
} -result [list \
    {irv_lsup_dcvs|pass|1|0.8|443.1|1120.5|194.3|61.29|151.9|winner} \
    {irv_lsup_conv1|pass|1.5|2|615.5|1101.2|207.8|61.29|178.4|higher product} \
    {sg13g2_LevelUp|not run|0.8761|1.988|569.5|662.7|325.4|no LEF|200.5|reference, not a candidate}]

test report-3.4 {winner follows the figures when they swap} -body {
    set sweep [report_variant sweep irv_lsup_conv1,tt,25,1.2,3.3,20,615.5 irv_lsup_conv1,tt,25,1.2,3.3,20,215.5]
    lmap cell $pair {lindex [split [lindex [table_lines [render_report sweep $sweep] Choice $cell] 0] |] end}
} -result {{higher product} winner}

test report-3.5 {failed contention row excludes the candidate, with its reason} -body {
    set contention [report_variant contention irv_lsup_dcvs,sf,25,1.75,0.30,2.415,11,4.992,14,20,pass \
        "irv_lsup_dcvs,sf,25,1.75,0.30,2.415,11,no switch,14,20,fail"]
    lmap cell $pair {lindex [split [lindex [table_lines [render_report contention $contention] Choice $cell] 0] |] end}
} -result {{excluded, fails the contention case} winner}

test report-3.6 {static current at the limit excludes the candidate} -body {
    set static [report_variant static irv_lsup_conv1,tt,25,1.2,3.3,high,1.5,0.5 irv_lsup_conv1,tt,25,1.2,3.3,high,4.5,0.5]
    lmap cell $pair {lindex [split [lindex [table_lines [render_report static $static] Choice $cell] 0] |] end}
} -result {winner {excluded, draws 5 nA (idd_high_na), not less than 5 nA}}

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

test plots-1.1 {a no switch point is left out of the data} -body {
    plots::block curve {{0.9 {no switch}} {1.0 1.94} {1.2 0.443}}
} -result "\$curve << EOD\n1.0 1.94\n1.2 0.443\nEOD"

test plots-1.2 {a point that reads another word fails} -body {
    plots::block curve {{1.0 {not settled}} {1.2 0.443}}
} -returnCodes error -result {point curve reads '1.0 not settled'}

test plots-1.3 {a curve with no point fails} -body {
    plots::block curve {{0.9 {no switch}}}
} -returnCodes error -result {no point to draw in curve}

test plots-1.4 {the generator line goes right after the XML declaration and names its commit} -body {
    set csv [report::read_csv sweep [file join $report_cases sweep.csv]]
    set svg [plots::stamp "<?xml version=\"1.0\"?>\n<svg>\n</svg>\n" [plots::comment $csv]]
    list [lindex [split $svg \n] 2] [plots::stamped $svg]
} -result {<svg> {tests/cases/tables/report/sweep.csv {commit 1234567}}}

test plots-1.5 {output without an XML declaration fails} -body {
    plots::stamp "<svg>\n</svg>\n" "<!-- x -->"
} -returnCodes error -result {gnuplot wrote no XML declaration}

test plots-1.6 {each committed plot names the CSV and commit it was drawn from} -body {
    set result {}
    foreach {name csv} {delay_load sweep delay_vddl sweep transfer transfer_curves} {
        lassign [plots::stamped [read_file [file join $root doc plots $name.svg]]] source commit
        set made [report::read_csv $csv [file join $root study $csv.csv]]
        lappend result [expr {$source eq "study/$csv.csv" && $commit eq [dict get $made commit]}]
    }
    return $result
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Committed measurement report
# ------------------------------------------------------------------------------

test report-4.1 {doc/lsup_sweep.rst is the rendering of the committed CSVs and LEF} -body {
    expr {[read_file [file join $root doc lsup_sweep.rst]] eq [report::render [report::inputs \
        [file join $root study] [file join $root study contention.csv] [file join $root lef]]]}
} -result 1

# The report holds a superscript two, which a locale-encoded channel would
# write as another byte sequence.
test report-4.2 {the report renders to the committed bytes with LANG and LC_ALL unset} -body {
    set out [file join $scratch locale.rst]
    exec env -u LANG -u LC_ALL -u LC_CTYPE [info nameofexecutable] [file join $root study report.tcl] -out $out
    set committed [open [file join $root doc lsup_sweep.rst] rb]
    set rendered [open $out rb]
    set same [expr {[read $committed] eq [read $rendered]}]
    close $committed
    close $rendered
    return $same
} -result 1

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
