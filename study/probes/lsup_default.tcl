# ------------------------------------------------------------------------------
# lsup_default.tcl     Pull-down width and VDDL-off default of irv_lsup_1
# ------------------------------------------------------------------------------
# Schematic-level probe: tclsh study/probes/lsup_default.tcl ?JOBS?

set here [file dirname [file normalize [info script]]]
source -encoding utf-8 [file join $here probe.tcl]
source -encoding utf-8 [file join $here .. pool.tcl]
source -encoding utf-8 [file join $here .. size.tcl]

set jobs [expr {$argc ? [lindex $argv 0] : 2}]
set folder [file normalize [probe::folder lsup_default]]

# DCVS with the leaker MPL on Q and the long NMOS MNW on QB; either may be left out.
proc netlist {wn parts {weak_l 3.0}} {
    set leaker [format %.1f [expr {ceil(2 * 1.27 * $wn * 10) / 10.0}]]
    set lines [list ".subckt irv_lsup_1 A X VDDL VDDH VSS" \
        "XMPI AN A VDDL VDDL sg13_hv_pmos w=1.0u l=0.40u" \
        "XMNI AN A VSS VSS sg13_hv_nmos w=0.6u l=0.45u" \
        "XMN1 QB A VSS VSS sg13_hv_nmos w=${wn}u l=0.45u" \
        "XMN2 Q AN VSS VSS sg13_hv_nmos w=${wn}u l=0.45u" \
        "XMP1 Q QB VDDH VDDH sg13_hv_pmos w=0.30u l=0.40u" \
        "XMP2 QB Q VDDH VDDH sg13_hv_pmos w=0.30u l=0.40u"]
    if {"leaker" in $parts} {
        lappend lines "XMPL Q VDDH VDDH VDDH sg13_hv_pmos w=${leaker}u l=0.40u"
    }
    if {"weak" in $parts} {
        lappend lines "XMNW QB Q VSS VSS sg13_hv_nmos w=0.30u l=${weak_l}u"
    }
    lappend lines "XMPO X QB VDDH VDDH sg13_hv_pmos w=2.0u l=0.40u" \
        "XMNO X QB VSS VSS sg13_hv_nmos w=0.9u l=0.45u" ".ends"
    return [join $lines \n]\n
}

proc case_folder {name} {
    set path [file join $::folder $name]
    file mkdir $path
    file copy -force [file join $::folder .spiceinit] $path
    return $path
}

# X 1 s after VDDL falls, from A low
proc default_deck {netlist corner temp vddh vddl} {
    string map [list @MODELS@ $probe::models @CORNER@ $corner @TEMP@ $temp @NETLIST@ $netlist \
        @VDDH@ $vddh @VDDL@ $vddl] {* VDDL-off default probe
.lib @MODELS@ mos_@CORNER@
.temp @TEMP@
.option gmin=1e-18
.include @NETLIST@
xdut 0 x vddl vddh 0 irv_lsup_1
vddh vddh 0 @VDDH@
vddl vddl 0 pwl(0 @VDDL@ 1u @VDDL@ 2u 0)
cx   x    0 20f
.tran 1n 1.000002 0 10m
.meas tran x_end find v(x) at=1.000002
.end
}
}

proc probe::text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc read_x {path} {
    set text [probe::text $path]
    if {![regexp -line {^x_end\s+=\s+(\S+)} $text -> value] || ![string is double -strict $value]} {
        error "no x_end in $path"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Contention worst case against the pull-down width and the length of MNW
# ------------------------------------------------------------------------------
set variants {{1.75 3.0} {2.0 3.0} {2.25 3.0} {2.25 0.45} {2.25 10.0}}
set cases {}
foreach variant $variants {
    lassign $variant wn weak_l
    set path [file join $folder wn${wn}_l$weak_l.spice]
    probe::write $path [netlist $wn {leaker weak} $weak_l]
    foreach corner {ss sf} {
        foreach temp {-40 25 125} {
            for {set seed 1} {$seed <= 20} {incr seed} {
                set case [case_folder cross_${wn}_${weak_l}_[case_name $corner $temp $seed]]
                probe::write [file join $case run.sp] [deck irv_lsup_1 $path $corner $temp $seed $wn 0.30]
                lappend cases [dict create folder $case reader read_log]
                dict set where $case [list $wn $weak_l $corner]
            }
        }
    }
}
set results [pool::run $cases $jobs ngspice]

puts [format "%-6s %-8s %-6s %-12s %-12s" wn_um mnw_l_um corner "worst rise" "worst fall"]
foreach variant $variants {
    lassign $variant wn weak_l
    foreach corner {ss sf} {
        set worst {rise 0 fall 0}
        dict for {case delays} $results {
            if {[dict get $where $case] ne [list $wn $weak_l $corner]} {
                continue
            }
            foreach edge {rise fall} delay $delays {
                if {[slower $delay [dict get $worst $edge]]} {
                    dict set worst $edge $delay
                }
            }
        }
        puts [format "%-6s %-8s %-6s %-12s %-12s" $wn $weak_l $corner [format_delay [dict get $worst rise]] [format_delay [dict get $worst fall]]]
    }
}

# ------------------------------------------------------------------------------
# VDDL-off default with and without each part
# ------------------------------------------------------------------------------
set variants {both {leaker weak} no_leaker {weak} no_weak {leaker}}
set cases {}
dict for {variant parts} $variants {
    set path [file join $folder $variant.spice]
    probe::write $path [netlist 2.25 $parts]
    foreach {corner vddh vddl} {tt 3.3 1.2 ss 3.0 1.08 sf 3.6 1.08} {
        foreach temp {25 125} {
            set case [case_folder default_${variant}_${corner}_$temp]
            probe::write [file join $case run.sp] [default_deck $path $corner $temp $vddh $vddl]
            lappend cases [dict create folder $case reader read_x]
            dict set where $case [list $variant $corner $temp]
        }
    }
}
set results [pool::run $cases $jobs ngspice]

puts ""
puts [format "%-10s %-6s %-6s %s" variant corner temp "X after 1 s, from A low (V)"]
foreach job $cases {
    set case [dict get $job folder]
    puts [format "%-10s %-6s %-6s %.3f" {*}[dict get $where $case] [dict get $results $case]]
}
