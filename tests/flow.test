# ------------------------------------------------------------------------------
# flow.test            Block flow: taps, VDDL vias, inputs that must fail
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set tmpdir  [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmpdir irv-flow-[pid]]
file delete -force $scratch
file mkdir $scratch

set tech_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    if {$status} {
        error "cannot run [lindex $args 0]: $output"
    }
    list $status $output
}

proc openroad {script} {
    run openroad -exit -no_init -no_splash -threads 1 $script
}

proc fail_line {output} {
    lindex [regexp -all -inline -line {^flow: FAIL .*$} $output] end
}

# ------------------------------------------------------------------------------
# A bare block of rows for the checks
# ------------------------------------------------------------------------------

# Rows of the given site counts, each with instances {master x orient} in um.
# The script prints what the named check returns, or its error.
proc check_block {rows check} {
    global root tech_lef scratch
    set script [file join $scratch check-[incr ::scripts].tcl]
    write_file $script [string map [list @ROOT@ $root @TECH@ $tech_lef @ROWS@ [list $rows] @CHECK@ $check] {
        source -encoding utf-8 @ROOT@/block/flow_checks.tcl
        read_lef @TECH@
        foreach cell {irv_site irv_tap irv_lsup_1 irv_fill_1} {
            read_lef @ROOT@/lef/$cell.lef
        }
        set db    [ord::get_db]
        set tech  [$db getTech]
        set chip  [odb::dbChip_create $db $tech]
        set block [odb::dbBlock_create $chip probe]
        set site  NULL
        foreach lib [$db getLibs] {
            if {[set site [$lib findSite IrvSite]] ne "NULL"} {
                break
            }
        }
        proc dbu {um} {
            expr {round($um * 1000)}
        }
        set y 0
        set count 0
        foreach row @ROWS@ {
            lassign $row sites orient insts
            odb::dbRow_create $block ROW_$count $site 0 $y $orient HORIZONTAL $sites [$site getWidth]
            foreach inst $insts {
                lassign $inst master x inst_orient
                set placed [odb::dbInst_create $block [$db findMaster $master] ${master}_[incr count]]
                $placed setOrient $inst_orient
                $placed setLocation [dbu $x] $y
                $placed setPlacementStatus PLACED
            }
            incr y [$site getHeight]
        }
        if {[catch {@CHECK@} result]} {
            puts "error: $result"
        } else {
            puts "result: $result"
        }
    }]
    lassign [openroad $script] status output
    if {$status} {
        error "openroad exited $status: $output"
    }
    set lines [regexp -all -inline -line {^(?:result|error): .*$} $output]
    if {[llength $lines] != 1} {
        error "no result line: $output"
    }
    lindex $lines 0
}

# One row of taps with origins at the given places, in um
proc tap_row {sites xs} {
    list [list $sites R0 [lmap x $xs {list irv_tap $x R0}]]
}

set scripts 0

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

test taps-1.1 {taps 29.76 um apart with both ends held pass} -body {
    check_block [tap_row 128 {0 29.76 59.52}] {flow::check_taps $block irv_tap [dbu 30]}
} -result {result: }

test taps-1.2 {taps 30.24 um apart, one site past the pitch, fail} -body {
    check_block [tap_row 129 {0 30.24 60.0}] {flow::check_taps $block irv_tap [dbu 30]}
} -result {result: {ROW_0 has taps 30.240 um apart at x = 30.240}}

test taps-1.3 {a row without its right-end tap fails} -body {
    check_block [tap_row 128 {0 29.76 55.68}] {flow::check_taps $block irv_tap [dbu 30]}
} -result {result: {ROW_0 has no tap at its right end}}

test taps-1.4 {a row without its left-end tap fails} -body {
    check_block [tap_row 124 {0.48 29.76 57.6}] {flow::check_taps $block irv_tap [dbu 30]}
} -result {result: {ROW_0 has no tap at its left end}}

test taps-1.5 {a row with no tap fails at both ends} -body {
    check_block [list {40 R0 {}}] {flow::check_taps $block irv_tap [dbu 30]}
} -result {result: {ROW_0 has no tap at its left end} {ROW_0 has no tap at its right end}}

test taps-1.6 {the flow's positions pass the check for every row from 4 to 300 sites} -body {
    set rows {}
    for {set sites 4} {$sites <= 300} {incr sites} {
        lappend rows [list $sites R0 {}]
    }
    check_block $rows {
        set tap [$db findMaster irv_tap]
        set placed 0
        foreach row [$block getRows] {
            set box [$row getBBox]
            foreach x [flow::tap_positions [$box xMin] [$box xMax] [$tap getWidth] [$site getWidth] [dbu 30]] {
                set inst [odb::dbInst_create $block $tap tap_[incr placed]]
                $inst setLocation $x [$box yMin]
                $inst setPlacementStatus PLACED
            }
        }
        flow::check_taps $block irv_tap [dbu 30]
    }
} -result {result: }

test taps-1.7 {a row narrower than a tap fails} -body {
    check_block [list {3 R0 {}}] {
        set box [[lindex [$block getRows] 0] getBBox]
        flow::tap_positions [$box xMin] [$box xMax] [[$db findMaster irv_tap] getWidth] [$site getWidth] [dbu 30]
    }
} -result {error: a row 1440 long cannot hold a tap 1920 wide}

# ------------------------------------------------------------------------------
# VDDL vias
# ------------------------------------------------------------------------------

# A VDDL net with one Metal3 stripe from x1 to x2 at height y, in um
proc stripe_check {x1 x2 y} {
    format {
        set net [odb::dbNet_create $block VDDL]
        $net setSpecial
        $net setSigType POWER
        set wire [odb::dbSWire_create $net ROUTED]
        odb::dbSBox_create $wire [$tech findLayer Metal3] [dbu %s] [dbu [expr {%s - 0.1}]] [dbu %s] [dbu [expr {%s + 0.1}]] STRIPE
        flow::vddl_vias $block Via2_XX
    } $x1 $y $x2 $y
}

set converter_rows {{40 R0 {{irv_lsup_1 1.92 R0}}} {40 MX {{irv_lsup_1 1.92 MX}}}}

test vddl-1.1 {a stripe across the middle of the row gives a via on the pin} -body {
    check_block [lrange $converter_rows 0 0] [stripe_check 0 19.2 3.36]
} -result {result: 1}

test vddl-1.2 {stripes across an unflipped and a flipped row give a via on each pin} -body {
    check_block $converter_rows {
        set net [odb::dbNet_create $block VDDL]
        set wire [odb::dbSWire_create $net ROUTED]
        foreach y {3.36 10.08} {
            odb::dbSBox_create $wire [$tech findLayer Metal3] 0 [dbu [expr {$y - 0.1}]] [dbu 19.2] [dbu [expr {$y + 0.1}]] STRIPE
        }
        flow::vddl_vias $block Via2_XX
    }
} -result {result: 2}

test vddl-1.3 {a stripe on the row boundary crosses no pin and fails} -body {
    check_block [lrange $converter_rows 0 0] [stripe_check 0 19.2 0]
} -result {error: 1 of 1 VDDL pins have no VDDL stripe across them (irv_lsup_1_1 at x = 7.200), 0 vias}

test vddl-1.4 {a stripe trimmed short of the pin fails} -body {
    check_block [lrange $converter_rows 0 0] [stripe_check 0 7.0 3.36]
} -result {error: 1 of 1 VDDL pins have no VDDL stripe across them (irv_lsup_1_1 at x = 7.200), 0 vias}

test vddl-1.5 {a block with no VDDL net fails} -body {
    check_block [lrange $converter_rows 0 0] {flow::vddl_vias $block Via2_XX}
} -result {error: the block has no VDDL net}

test vddl-1.6 {a via name the tech LEF lacks fails} -body {
    check_block [lrange $converter_rows 0 0] {
        odb::dbNet_create $block VDDL
        flow::vddl_vias $block Via2_nokit
    }
} -result {error: the tech LEF has no Via2_nokit}

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------

test fill-1.1 {a row covered by taps and fillers passes, one with a gap fails} -body {
    set row {{irv_tap 0 R0} {irv_fill_1 1.92 R0} {irv_tap 2.4 R0}}
    list [check_block [list [list 9 R0 $row]] {flow::check_fill $block}] \
        [check_block [list [list 10 R0 $row]] {flow::check_fill $block}]
} -result {{result: } {result: {ROW_0 has 0.480 um without a cell}}}

# ------------------------------------------------------------------------------
# Flow inputs that must fail
# ------------------------------------------------------------------------------

# The flow with the central netlist at 50 percent, and the given settings
proc flow {args} {
    global env root scratch
    set saved [array get env IRV_*]
    array set env [list IRV_DESIGN bus_port_central IRV_NETLIST [file join $root block bus_port_central.v] \
        IRV_SET central IRV_UTIL 50 IRV_OUT [file join $scratch out-[incr ::flows]]]
    array unset env IRV_FIXED
    foreach {name value} $args {
        if {$value eq "-"} {
            array unset env $name
        } else {
            set env($name) $value
        }
    }
    set script [expr {[info exists env(IRV_SCRIPT)] ? $env(IRV_SCRIPT) : [file join $root block flow.tcl]}]
    set result [openroad $script]
    array unset env IRV_*
    array set env $saved
    return $result
}

set flows 0

test input-1.1 {a netlist naming an unknown cell fails} -body {
    set channel [open [file join $root block bus_port_central.v] r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set netlist [file join $scratch unknown_cell.v]
    write_file $netlist [regsub {irv_inv_1(\s+inv_a2)} $text {irv_nand9\1}]
    lassign [flow IRV_NETLIST $netlist] status output
    list $status [string match {*irv_nand9*} [fail_line $output]]
} -result {1 1}

test input-1.2 {a missing cell LEF fails and names the file} -body {
    set copy [file join $scratch root]
    foreach folder {block lef lib signoff} {
        file mkdir [file join $copy $folder]
        foreach path [glob -directory [file join $root $folder] *] {
            file copy $path [file join $copy $folder]
        }
    }
    file delete [file join $copy lef irv_inv_1.lef]
    lassign [flow IRV_SCRIPT [file join $copy block flow.tcl]] status output
    list $status [fail_line $output]
} -result [list 1 "flow: FAIL cannot read [file join $scratch root lef irv_inv_1.lef]"]

# Five irv_lsup_1 (12.00 um), four irv_inv_1 (1.44) and four irv_ebufn_2
# (5.76) need 88.80 um, and four rows of 52 sites keep 84.48 beside their
# eight taps.
test input-1.3 {a utilisation whose cells and taps overfill the rows fails before placement} -body {
    lassign [flow IRV_UTIL 90] status output
    list $status [fail_line $output]
} -result {1 {flow: FAIL taps: the cells need 88.800 um of row and 84.480 um is left beside the taps, so the block cannot be placed}}

test input-1.4 {a utilisation just past 100 percent fails} -body {
    lassign [flow IRV_UTIL 100.5] status output
    list $status [fail_line $output]
} -result {1 {flow: FAIL IRV_UTIL must be a percentage above 0 and at most 100, not '100.5'}}

test input-1.5 {a utilisation that is no number fails} -body {
    lassign [flow IRV_UTIL 5O] status output
    list $status [fail_line $output]
} -result {1 {flow: FAIL IRV_UTIL must be a percentage above 0 and at most 100, not '5O'}}

test input-1.6 {a missing setting fails} -body {
    lassign [flow IRV_DESIGN -] status output
    list $status [fail_line $output]
} -result {1 {flow: FAIL IRV_DESIGN is not set}}

test input-1.7 {an unknown cell set fails} -body {
    lassign [flow IRV_SET nokit] status output
    list $status [string match {flow: FAIL no cell set nokit*} [fail_line $output]]
} -result {1 1}

test input-1.8 {a garbled placement list fails on its line} -body {
    write_file [file join $scratch garbled.place] "rows 3\nsites 120\nplace lsup_a0 top 1,92\n"
    lassign [flow IRV_FIXED [file join $scratch garbled.place]] status output
    list $status [fail_line $output]
} -result [list 1 "flow: FAIL floorplan: [file join $scratch garbled.place]:3: unreadable line 'place lsup_a0 top 1,92'"]

test input-1.9 {a placement list naming no instance of the netlist fails} -body {
    write_file [file join $scratch unknown.place] "rows 3\nsites 120\nplace lsup_q0 top 1.92\n"
    lassign [flow IRV_FIXED [file join $scratch unknown.place]] status output
    list $status [fail_line $output]
} -result {1 {flow: FAIL fixed: the placement list names lsup_q0, which the netlist does not hold}}

test input-1.10 {a fixed place off the site grid fails} -body {
    write_file [file join $scratch offgrid.place] "rows 3\nsites 120\nplace lsup_a0 top 2.0\n"
    lassign [flow IRV_FIXED [file join $scratch offgrid.place]] status output
    list $status [fail_line $output]
} -result {1 {flow: FAIL fixed: lsup_a0 lies off the site grid at 2.0 um}}

test input-1.11 {a fixed instance on a tap fails the placement check with its count} -body {
    write_file [file join $scratch overlap.place] "rows 3\nsites 120\nplace lsup_a0 top 0\n"
    lassign [flow IRV_FIXED [file join $scratch overlap.place]] status output
    list $status [string match {*DPL-0033*Overlap check failed (1)*} [fail_line $output]]
} -result {1 1}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
