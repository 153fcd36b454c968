# ------------------------------------------------------------------------------
# size.test            Tests for the latch sizing search
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root study size.tcl]
set cases  [file join $root tests cases size]
set stub   [list [info nameofexecutable] [file join $cases ngspice.tcl]]
cd $root

set tmpdir  [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmpdir irv-size-[pid]]
file delete -force $scratch
file mkdir $scratch

set candidates {
    irv_lsup_dcvs   {MN1 MN2}         {MP1 MP2}
    irv_lsup_ccdcvs {MN1 MN2}         {MP1 MP2}
    irv_lsup_conv1  {N2 N3 N5 N6}     {P2 P3}
    irv_lsup_conv2  {N2 N3 N5 N6}     {P2 P3}
}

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

# The script's procedures, in an interpreter of their own
interp create unit
unit eval [list set argv0 test]
unit eval [list source -encoding utf-8 $script]

proc unit_log {text} {
    set path [file join $::scratch unit.log]
    write_file $path $text
    unit eval [list read_log $path]
}

proc ngspice_log {rise fall} {
    set lines [list "Circuit: * stub" "" "  Measurements for Transient Analysis" ""]
    foreach name {rise_s fall_s} value [list $rise $fall] {
        if {$value eq "-"} {
            lappend lines "Error: measure  $name  trig(TARG) : out of interval"
            lappend lines " .meas tran $name ... failed!"
        } else {
            lappend lines [format "%-20s=  %s targ=  1.0e-08 trig=  2.05e-09" $name $value]
        }
    }
    return "[join $lines \n]\n"
}

# Exit status, output and the CSV's rows (or "none")
proc size {mode rules args} {
    set csv [file join $::scratch $mode.csv]
    file delete -force $csv $csv.new
    set ::env(IRV_NGSPICE) $::stub
    set ::env(IRV_STUB_RULES) $rules
    set status [catch {exec [info nameofexecutable] $::script $mode -jobs 4 -csv $csv \
        -work [file join $::scratch work] {*}$args 2>@1} output options]
    unset ::env(IRV_NGSPICE) ::env(IRV_STUB_RULES)
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set rows none
    if {[file exists $csv]} {
        set rows [lrange [split [string trim [read_file $csv]] \n] 2 end]
    }
    list $status $output $rows
}

# Evaluation of the extracted stand-in at wn 1.50 um, wp 0.30 um
proc evaluate {rules args} {
    size evaluate $rules -netlists [file join $::cases extracted] -sizes $::sizes {*}$args irv_lsup_dcvs
}

proc search {rules args} {
    size search $rules -netlists [file join $::cases netlist] {*}$args irv_lsup_dcvs
}

proc row {rows corner temp} {
    foreach row $rows {
        set fields [split $row ,]
        if {[lindex $fields 1] eq $corner && [lindex $fields 2] eq $temp} {
            return [lrange $fields 3 end]
        }
    }
    return none
}

set sizes [file join $scratch sizes.csv]
write_file $sizes "# sizes for the tests
cell,corner,temp_c,wn_um,wp_um,worst_rise_ns,worst_rise_seed,worst_fall_ns,worst_fall_seed,samples,status
irv_lsup_dcvs,ss,-40,1.50,0.30,1.000,1,1.000,1,20,pass
"

# Widths in um of the MOS instances of a schematic, by name, with their symbols
proc schematic_widths {path} {
    set found {}
    foreach {- symbol attributes} [regexp -all -inline {C \{([^\}]*)\} \S+ \S+ \S+ \S+ \{([^\}]*)\}} [read_file $path]] {
        if {![regexp {sg13_hv_[np]mos} $symbol model]} {
            continue
        }
        regexp {(?:^|\s)name=(\S+)} $attributes - name
        set width none
        if {[regexp {(?:^|\s)w=([0-9.]+)u(?:\s|$)} $attributes - value]} {
            set width $value
        }
        dict set found $name [list $model $width]
    }
    return $found
}

# Instances whose width or device differs from the CSV's sizes, or "none"
proc schematic_mismatch {cell pulldown latch} {
    set csv [file join $::root study sizes.csv]
    set schematic [file join $::root xschem $cell.sch]
    if {![file exists $csv]} {
        return "no study/sizes.csv"
    }
    if {![file exists $schematic]} {
        return "no xschem/$cell.sch"
    }
    set sizes {}
    foreach line [split [read_file $csv] \n] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $cell} {
            lappend sizes [lrange $fields 3 4] [lindex $fields end]
        }
    }
    set sizes [lsort -unique $sizes]
    if {[llength $sizes] != 2} {
        return "no single size for $cell in study/sizes.csv: $sizes"
    }
    lassign $sizes widths status
    if {$status ne "pass"} {
        return "$cell has status '$status' in study/sizes.csv"
    }
    lassign $widths wn wp
    set widths [schematic_widths $schematic]
    set wrong {}
    foreach group [list $pulldown $latch] model {sg13_hv_nmos sg13_hv_pmos} wanted [list $wn $wp] {
        foreach name $group {
            if {![dict exists $widths $name]} {
                lappend wrong "$name missing"
                continue
            }
            lassign [dict get $widths $name] found width
            if {$found ne $model || $width eq "none" || abs($width - $wanted) > 1e-6} {
                lappend wrong "$name is $found w=$width, not $model w=$wanted"
            }
        }
    }
    if {![llength $wrong]} {
        return none
    }
    return [join $wrong "; "]
}

# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

test size-1.1 {a delay of 5.000 ns passes} -body {
    set delays [unit_log [ngspice_log 5.000000e-09 1.2e-09]]
    list $delays [unit eval [list passes_limit [lindex $delays 0]]]
} -result {{5000 1200} 1}

test size-1.2 {a delay of 5.001 ns fails} -body {
    set delays [unit_log [ngspice_log 1.2e-09 5.001000e-09]]
    list $delays [unit eval [list passes_limit [lindex $delays 1]]]
} -result {{1200 5001} 0}

test size-1.3 {a failed measure is no switch, and fails} -body {
    set delays [unit_log [ngspice_log 1.2e-09 -]]
    list $delays [unit eval [list passes_limit [lindex $delays 1]]] [unit eval [list format_delay none]]
} -result {{1200 none} 0 {no switch}}

test size-1.4 {a truncated log is an error} -body {
    unit_log [string range [ngspice_log 1.2e-09 1.3e-09] 0 40]
} -returnCodes error -match glob -result {no single measurement section*}

test size-1.5 {a measure missing from the log is an error} -body {
    unit_log [join [lrange [split [ngspice_log 1.2e-09 1.3e-09] \n] 0 4] \n]
} -returnCodes error -match glob -result {fall_s is reported 0 times*}

test size-1.6 {an ngspice error line is an error} -body {
    unit_log "Error: no such vector x\n[ngspice_log 1.2e-09 1.3e-09]"
} -returnCodes error -match glob -result {ngspice reports 'Error: no such vector x'*}

test size-1.7 {a value that is not a number is an error} -body {
    unit_log [ngspice_log nan 1.3e-09]
} -returnCodes error -match glob -result {rise_s reads 'nan'*}

test size-1.8 {a missing log is an error} -body {
    unit eval [list read_log [file join $scratch nolog.log]]
} -returnCodes error -match glob -result {no log*}

test size-1.9 {a failed measure is slower than any delay, in both orders} -body {
    unit eval {list [slower none 9999] [slower 9999 none] [slower 4000 3999] [slower 3999 4000] [slower 3999 3999]}
} -result {1 0 1 0 0}

# ------------------------------------------------------------------------------
# Netlist for simulation
# ------------------------------------------------------------------------------

test size-2.1 {role instances take the trial widths and become subcircuit calls} -body {
    set text [unit eval [list simulation_netlist irv_lsup_conv1 \
        [read_file [file join $cases netlist irv_lsup_conv1.spice]] {pulldown 43 latch 9}]]
    lmap line [split $text \n] {
        if {![regexp {^X(\S+) .* w=(\S+)} $line -> name width]} continue
        list $name $width
    }
} -result {{MP1 1.0u} {MN1 0.6u} {MN2 2.15u} {MN3 2.15u} {MN5 2.15u} {MN6 2.15u} {MP2 0.45u} {MP3 0.45u} {MP4 2.0u} {MN4 0.9u}}

test size-2.2 {a missing role instance is an error} -body {
    set text [read_file [file join $cases netlist irv_lsup_dcvs.spice]]
    regsub -line {^MMN2 .*$} $text {} text
    unit eval [list simulation_netlist irv_lsup_dcvs $text {pulldown 30 latch 6}]
} -returnCodes error -result {irv_lsup_dcvs: instance MN2 found 0 times in the netlist}

test size-2.3 {a latch instance of the wrong device is an error} -body {
    set text [read_file [file join $cases netlist irv_lsup_dcvs.spice]]
    regsub -line {^(MMP1 .*)sg13_hv_pmos} $text {\1sg13_hv_nmos} text
    unit eval [list simulation_netlist irv_lsup_dcvs $text {pulldown 30 latch 6}]
} -returnCodes error -result {irv_lsup_dcvs: MP1 is a sg13_hv_nmos, not a sg13_hv_pmos}

test size-2.4 {ports in another order are an error} -body {
    set text [read_file [file join $cases extracted irv_lsup_dcvs.spice]]
    regsub {A X VDDL VDDH VSS} $text {X A VDDL VDDH VSS} text
    unit eval [list simulation_netlist irv_lsup_dcvs $text]
} -returnCodes error -match glob -result {irv_lsup_dcvs: ports are (X A VDDL VDDH VSS)*}

# ------------------------------------------------------------------------------
# Evaluation of fixed netlists
# ------------------------------------------------------------------------------

test size-3.1 {5.000 ns passes and 5.001 ns fails its row} -body {
    lassign [evaluate {
        {$corner eq "ss" && $temp == 125 && $seed == 7} {5.000 1.0}
        {$corner eq "sf" && $temp == -40 && $seed == 7} {1.0 5.001}
        {1} {1.0 1.0}
    }] status output rows
    list $status [row $rows ss 125] [row $rows sf -40] [row $rows ss 25]
} -result {0 {1.50 0.30 5.000 7 1.000 1 20 pass} {1.50 0.30 1.000 1 5.001 7 20 fail} {1.50 0.30 1.000 1 1.000 1 20 pass}}

test size-3.2 {the slowest sample is found first and last, on both edges} -body {
    lassign [evaluate {
        {$temp == 25 && $seed == 1}  {4.2 1.5}
        {$temp == 25 && $seed == 20} {1.5 4.2}
        {$temp == 25 && $seed == 9}  {2.5 2.5}
        {1} {1.0 1.0}
    }] status output rows
    list $status [row $rows ss 25] [row $rows sf 25]
} -result {0 {1.50 0.30 4.200 1 4.200 20 20 pass} {1.50 0.30 4.200 1 4.200 20 20 pass}}

test size-3.3 {a slower delay is kept over a later faster one} -body {
    lassign [evaluate {
        {$seed == 3}  {1.0 3.9}
        {$seed == 17} {1.0 3.8}
        {1} {1.0 1.0}
    }] status output rows
    row $rows sf 125
} -result {1.50 0.30 1.000 1 3.900 3 20 pass}

test size-3.4 {no switch in one sample fails the row} -body {
    lassign [evaluate {
        {$corner eq "sf" && $temp == 125 && $seed == 11} {1.0 -}
        {1} {1.0 1.0}
    }] status output rows
    list $status [row $rows sf 125] [row $rows sf 25]
} -result {0 {1.50 0.30 1.000 1 {no switch} 11 20 fail} {1.50 0.30 1.000 1 1.000 1 20 pass}}

test size-3.5 {a garbled log stops the run with no CSV} -body {
    lassign [evaluate {{$seed == 5} garbled {1} {1.0 1.0}}] status output rows
    list $status [string match "*no single measurement section*" $output] $rows
} -result {1 1 none}

test size-3.6 {an ngspice error stops the run} -body {
    lassign [evaluate {{$temp == 125} error {1} {1.0 1.0}}] status output rows
    list $status [string match "*ngspice reports*" $output] $rows
} -result {1 1 none}

test size-3.7 {an ngspice exit status stops the run} -body {
    lassign [evaluate {{$seed == 2} {status 3} {1} {1.0 1.0}}] status output rows
    list $status [string match "*exited with status 3*" $output] $rows
} -result {1 1 none}

test size-3.8 {a missing netlist stops the run} -body {
    lassign [size evaluate {1 {1.0 1.0}} -netlists $scratch -sizes $sizes irv_lsup_dcvs] status output rows
    list $status [string match "*netlist*not found*" $output] $rows
} -result {1 1 none}

test size-3.9 {a missing simulator stops the run} -body {
    set saved $stub
    set stub irv_nosimulator
    lassign [evaluate {1 {1.0 1.0}}] status output rows
    set stub $saved
    list $status [string match "*simulator 'irv_nosimulator' not found*" $output] $rows
} -result {1 1 none}

test size-3.10 {a cell with no size is evaluated with its widths left empty} -body {
    set other [file join $scratch nosize.csv]
    write_file $other [string map {1.50,0.30 4.00,1.00 pass {no size}} [read_file $sizes]]
    lassign [size evaluate {1 {1.0 1.0}} -netlists [file join $cases extracted] -sizes $other irv_lsup_dcvs] status output rows
    list $status [lindex $rows 0]
} -result {0 irv_lsup_dcvs,ss,-40,,,1.000,1,1.000,1,20,pass}

test size-3.11 {a cell missing from the sizes CSV stops the evaluation} -body {
    set other [file join $scratch other.csv]
    write_file $other [string map {irv_lsup_dcvs irv_lsup_conv1} [read_file $sizes]]
    lassign [size evaluate {1 {1.0 1.0}} -netlists [file join $cases extracted] -sizes $other irv_lsup_dcvs] status output rows
    list $status [string match "*no row in*" $output] $rows
} -result {1 1 none}

test size-3.12 {a sizes CSV with other columns stops the evaluation} -body {
    set other [file join $scratch columns.csv]
    write_file $other [string map {worst_rise_ns rise_ns} [read_file $sizes]]
    lassign [size evaluate {1 {1.0 1.0}} -netlists [file join $cases extracted] -sizes $other irv_lsup_dcvs] status output rows
    list $status [string match "*does not have the columns*" $output] $rows
} -result {1 1 none}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

test size-4.1 {the narrowest widths are taken when they pass} -body {
    lassign [search {1 {1.0 1.0}}] status output rows
    set channel [open [file join $scratch search.csv]]
    fconfigure $channel -encoding utf-8
    gets $channel comment
    close $channel
    list $status $comment [llength $rows] [row $rows sf 125]
} -match regexp -result {^0 \{# Generated by study/size.tcl \(make size\) from tests/cases/size/netlist at commit [0-9a-f]{7}( with local changes)?; do not edit.\} 6 \{0.30 0.30 1.000 1 1.000 1 20 pass\}$}

test size-4.2 {bisection finds the narrowest passing wp, then wn} -body {
    lassign [search {
        {$wp >= 0.45 && $wn >= 1.20} {1.0 4.5}
        {1} {1.0 5.2}
    }] status output rows
    list $status [row $rows ss -40] [llength [regexp -all -line -inline {^irv_lsup_dcvs +wn} $output]]
} -result {0 {1.20 0.45 1.000 1 4.500 1 20 pass} 14}

test size-4.3 {no switch in one case of 120 fails the trial} -body {
    lassign [search {
        {$corner eq "sf" && $temp == 25 && $seed == 13 && $wn < 2.0} {1.0 -}
        {1} {1.0 1.0}
    }] status output rows
    list $status [row $rows sf 25]
} -result {0 {2.00 0.30 1.000 1 1.000 1 20 pass}}

test size-4.4 {a latch that never flips has no size} -body {
    lassign [search {1 {- -}}] status output rows
    list $status [lsort -unique [lmap row $rows {lrange [split $row ,] 3 end}]]
} -result {0 {{4.00 1.00 {no switch} 1 {no switch} 1 20 {no size}}}}

test size-4.5 {a garbled log stops the search} -body {
    lassign [search {{$wn < 1.0} garbled {1} {1.0 1.0}}] status output rows
    list $status $rows
} -result {1 none}

# ------------------------------------------------------------------------------
# Schematics against study/sizes.csv
# ------------------------------------------------------------------------------

foreach {cell pulldown latch} $candidates {
    test size-5.$cell "xschem/$cell.sch holds the widths of study/sizes.csv" -body {
        schematic_mismatch $cell $pulldown $latch
    } -result none
}

interp delete unit
file delete -force $scratch
cleanupTests
