# ------------------------------------------------------------------------------
# sweep.test           Tests for the figures of the up-converter study
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root study sweep.tcl]
set cases  [file join $root tests cases sweep]
set stub   [list [info nameofexecutable] [file join $cases ngspice.tcl]]
cd $root

set tmpdir  [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmpdir irv-sweep-[pid]]
file delete -force $scratch
file mkdir $scratch

# Decks name the kit by path only, and no test reads it
set env(PDK_ROOT) [file join $scratch pdk]
set netlist [file join $cases extracted irv_lsup_dcvs.spice]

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

interp create unit
unit eval [list set argv0 test]
unit eval [list source -encoding utf-8 $script]

set transient {corner tt temp 25 vddl 1.2 vddh 3.3 load_ff 20}

# The log of one case, written by the stub from the deck of the sweep code
proc stub_log {kind conditions {outcome switch}} {
    set folder [file join $::scratch case]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder run.sp] [unit eval [list sweep::deck $kind irv_lsup_dcvs $::netlist $conditions]]
    set ::env(IRV_STUB_RULES) [list 1 $outcome]
    set here [pwd]
    cd $folder
    catch {exec {*}$::stub -b run.sp > run.log 2>@1}
    cd $here
    unset ::env(IRV_STUB_RULES)
    file join $folder run.log
}

proc figures {kind conditions {outcome switch}} {
    unit eval [list sweep::figures $kind [stub_log $kind $conditions $outcome]]
}

# Exit status, output and the named CSVs' rows (or "none")
proc sweep {rules args} {
    set out [file join $::scratch out]
    set work [file join $::scratch work]
    file delete -force $out $work
    set ::env(IRV_NGSPICE) $::stub
    set ::env(IRV_STUB_RULES) $rules
    set status [catch {exec [info nameofexecutable] $::script -jobs 4 -out $out -work $work \
        -netlists [file join $::cases extracted] {*}$args 2>@1} output options]
    unset ::env(IRV_NGSPICE) ::env(IRV_STUB_RULES)
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set tables {}
    foreach name {lowest sweep static transfer transfer_curves vddl_off} {
        set path [file join $out $name.csv]
        if {[file exists $path]} {
            dict set tables $name [split [string trim [read_file $path]] \n]
        }
    }
    list $status $output $tables
}

# Rows of a table without its comment and column lines
proc rows {tables name} {
    if {![dict exists $tables $name]} {
        return none
    }
    lmap line [dict get $tables $name] {
        if {[string match #* $line] || [string match cell,* $line]} continue
        set line
    }
}

proc case_folders {kind} {
    llength [glob -nocomplain -type d -directory [file join $::scratch work $kind irv_lsup_dcvs] *]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

test sweep-1.1 {a transient deck holds the corner, the edge, the load and both windows} -body {
    set deck [unit eval [list sweep::deck transient irv_lsup_dcvs $netlist $transient]]
    lmap pattern {
        {* sweep transient irv_lsup_dcvs corner=tt temp=25 vddl=1.2 vddh=3.3 load_ff=20}
        {.lib */ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt}
        {.temp 25}
        {.param vddl=1.2 vddh=3.3 cload=20f}
        {xdut a x vddl vddh 0 irv_lsup_dcvs}
        {va   a    0 pwl(0 {vddl} 2n {vddl} 2.05n 0 62n 0 62.05n {vddl} 122n {vddl} 122.05n 0)}
        {.tran 10p 182n 0 10p}
        {.meas tran rise_s trig v(a) val={vddl/2} rise=1 td=62n targ v(x) val={vddh/2} rise=1 td=62n}
        {.meas tran q_vddh_fall integ i(vddh) from=122n to=182n}
        {.meas tran i_vddh_fall avg i(vddh) from=172n to=182n}
    } {
        expr {[llength [lsearch -all -glob [split $deck \n] $pattern]] == 1}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test sweep-1.2 {the kit's level shifter is called by its own ports, with the low-voltage models} -body {
    set deck [unit eval [list sweep::deck static sg13g2_LevelUp /kit/sg13g2_io.spi {corner ss temp 125 vddl 1.2 vddh 3.3 state low}]]
    lmap pattern {
        {.lib */cornerMOShv.lib mos_ss}
        {.lib */cornerMOSlv.lib mos_ss}
        {.include /kit/sg13g2_io.spi}
        {xdut vddl vddh 0 a x sg13g2_LevelUp}
        {va   a    0 pwl(0 {vddl} 2n {vddl} 2.05n 0)}
    } {
        expr {[llength [lsearch -all -glob [split $deck \n] $pattern]] == 1}
    }
} -result {1 1 1 1 1}

test sweep-1.3 {a VDDL-off deck lowers gmin and reads X 1 us, 10 ms and 1 s after VDDL reaches 0 V} -body {
    set deck [unit eval [list sweep::deck vddl_off irv_lsup_dcvs $netlist {corner sf temp -40 vddl 1.08 vddh 3.6 state high gmin 1e-18}]]
    lmap pattern {
        {.option gmin=1e-18 *}
        {vddl vddl 0 pwl(0 {vddl} 1e-06 {vddl} 2e-06 0)}
        {va   a    0 pwl(0 0 2n 0 2.05n {vddl} 1e-06 {vddl} 2e-06 0)}
        {.meas tran x_1us find v(x) at=3e-06}
        {.meas tran x_10ms find v(x) at=0.010002}
        {.meas tran i_1s find i(vddh) at=1.000002}
    } {
        expr {[llength [lsearch -all -glob [split $deck \n] $pattern]] == 1}
    }
} -result {1 1 1 1 1 1}

test sweep-1.4 {a deck with a condition missing is an error} -body {
    unit eval [list sweep::deck transient irv_lsup_dcvs $netlist {corner tt temp 25 vddl 1.2 vddh 3.3}]
} -returnCodes error -result {transient: condition load_ff missing}

test sweep-1.5 {a netlist with its ports in another order is an error} -body {
    set other [file join $scratch irv_lsup_dcvs.spice]
    write_file $other [string map {{A X VDDL} {X A VDDL}} [read_file $netlist]]
    unit eval [list sweep::check_netlist irv_lsup_dcvs $other]
} -returnCodes error -match glob -result {irv_lsup_dcvs: ports are (X A VDDL VDDH VSS)*}

# ------------------------------------------------------------------------------
# Transient figures
# ------------------------------------------------------------------------------

test sweep-2.1 {delays and slews of a switching case, in ps} -body {
    set found [figures transient $transient]
    dict filter $found key *_ps
} -result {rise_ps 500.0 fall_ps 1100.0 rise_slew_ps 150.0 fall_slew_ps 145.0}

# 250 fC drawn from 3.3 V over 60 ns, less 1 nA static: 3.3 * (250 - 0.06) fC = 824.802 fJ.
# 20 fF at 3.3 V takes 20 * 3.3 * 3.3 = 217.8 fJ, so the cell's own is 607.0 fJ.
test sweep-2.2 {the load's part is counted once, on the rising edge} -body {
    set found [figures transient $transient {switch q_vddh_rise -2.5e-13 i_vddh_rise -1e-9 q_vddh_fall -6e-14 i_vddh_fall -1e-12}]
    list [dict get $found e_vddh_rise_fj] [dict get $found load_fj] [dict get $found e_vddh_fall_fj] \
        [unit eval [list sweep::own_energy_fj $found rise]] [unit eval [list sweep::own_energy_fj $found fall]]
} -result {824.8 217.8 198.0 607.0 198.0}

test sweep-2.3 {energy from VDDL per edge, and a load of 100 fF} -body {
    set found [figures transient {corner tt temp 25 vddl 1.2 vddh 3.3 load_ff 100} {switch q_vddl_rise -1e-14 i_vddl_rise 0 q_vddl_fall 5e-15 i_vddl_fall -1e-9}]
    list [dict get $found e_vddl_rise_fj] [dict get $found e_vddl_fall_fj] [dict get $found load_fj] \
        [format %.1f [unit eval {sweep::load_energy_fj 20 3.3}]]
} -result {12.0 -6.1 1089.0 217.8}

test sweep-2.4 {a failed delay measure makes every figure no switch} -body {
    lsort -unique [dict values [figures transient $transient noswitch]]
} -result {{no switch}}

test sweep-2.5 {X reaching 90 percent just after the half period is no switch} -body {
    list [dict get [figures transient $transient {switch high_s 1.22001e-7}] rise_ps] \
        [dict get [figures transient $transient {switch high_s 1.21999e-7}] rise_ps] \
        [dict get [figures transient $transient {switch low_s 1.82001e-7}] fall_ps] \
        [dict get [figures transient $transient {switch low_s 1.81999e-7}] fall_ps]
} -result {{no switch} 500.0 {no switch} 1100.0}

test sweep-2.6 {a failed measure other than a switching one is an error} -body {
    figures transient $transient {switch q_vddh_rise failed}
} -returnCodes error -match glob -result {measure q_vddh_rise failed in *}

test sweep-2.7 {a failed slew is an error when X switched} -body {
    figures transient $transient {switch fall_slew_s failed}
} -returnCodes error -match glob -result {fall_slew_s failed although X switched in *}

test sweep-2.8 {a figure that is not a number is an error} -body {
    figures transient $transient {switch rise_s nan}
} -returnCodes error -match glob -result {rise_s reads 'nan' in *}

test sweep-2.9 {a missing log is an error} -body {
    unit eval [list sweep::figures transient [file join $scratch nolog.log]]
} -returnCodes error -match glob -result {no log *}

test sweep-2.10 {a truncated log is an error} -body {
    figures transient $transient garbled
} -returnCodes error -match glob -result {no single measurement section in *}

test sweep-2.11 {an ngspice error line is an error} -body {
    figures transient $transient error
} -returnCodes error -match glob -result {ngspice reports 'Error: no such vector x' in *}

test sweep-2.12 {X short of its rail at the next edge is an error} -body {
    figures transient $transient {switch x_rise_end 3.2966}
} -returnCodes error -match glob -result {X does not settle within 0.1 percent of VDDH by the next edge in *}

test sweep-2.13 {an edge whose X is not within 0.1 percent of its rail at the static window has its energies not settled} -body {
    set found [figures transient $transient {switch x_fall_late 0.0034}]
    list [dict get $found e_vddh_fall_fj] [dict get $found e_vddl_fall_fj] [unit eval [list sweep::own_energy_fj $found fall]] \
        [dict get $found fall_ps] [dict get $found e_vddh_rise_fj] [dict get [figures transient $transient {switch x_fall_late 0.0033}] e_vddh_fall_fj] \
        [dict get [figures transient $transient {switch x_rise_late 3.2966}] e_vddl_rise_fj] \
        [dict get [figures transient $transient {switch x_rise_late 3.2967}] e_vddl_rise_fj]
} -result {{not settled} {not settled} {not settled} 1100.0 382.8 198.0 {not settled} 1.2}

test sweep-2.14 {a measure missing from the log is an error} -body {
    set log [stub_log transient $transient]
    write_file $log [regsub -line {^load_f .*$} [read_file $log] {}]
    unit eval [list sweep::figures transient $log]
} -returnCodes error -match glob -result {load_f is missing from *}

test sweep-2.15 {one bisection step reads a switching case as converting} -body {
    list [figures converts $transient] [figures converts $transient noswitch] [figures converts $transient {switch low_s 1.9e-7}]
} -result {{converts 1} {converts 0} {converts 0}}

# ------------------------------------------------------------------------------
# Static, VDDL-off and transfer figures
# ------------------------------------------------------------------------------

test sweep-3.1 {static currents are drawn currents in nA} -body {
    figures static {corner tt temp 25 vddl 1.2 vddh 3.3 state high}
} -result {iddh_na 0.0015 iddl_na 0.025 x_v 3.300}

test sweep-3.2 {a static current of exactly zero is an error} -body {
    figures static {corner tt temp 25 vddl 1.2 vddh 3.3 state high} {switch i_vddl 0}
} -returnCodes error -match glob -result {the VDDL current reads exactly zero in *}

test sweep-3.3 {X is high just above 90 percent of VDDH and low just below 10 percent} -body {
    unit eval {lmap x {2.971 2.969 0.331 0.329} {sweep::x_state $x 3.3}}
} -result {high between between low}

test sweep-3.4 {VDDL-off figures at the three times} -body {
    figures vddl_off {corner sf temp -40 vddl 1.08 vddh 3.6 state high gmin 1e-18} {switch x_10ms 1.8 x_1s 0.2 i_1s -4.2e-5}
} -result {iddh_1us_ua 2e-08 x_1us_v 3.600 x_1us_state high iddh_10ms_ua 3e-08 x_10ms_v 1.800 x_10ms_state between iddh_1s_ua 42 x_1s_v 0.200 x_1s_state low}

test sweep-3.5 {thresholds of both sweep directions, with hysteresis} -body {
    set found [figures transfer {corner tt temp 25 vddl 1.2 vddh 3.3} {switch up 0.7 down 0.645}]
    set up [dict get $found curve_up]
    list [dict get $found threshold_up_v] [dict get $found threshold_down_v] \
        [llength $up] [lrange $up 0 1] [lrange $up 70 71] [lrange $up end-1 end] [lrange [dict get $found curve_down] 0 1]
} -result {0.700 0.645 122 {0.00 0.000} {0.70 1.650} {1.20 3.300} {1.20 3.300}}

test sweep-3.6 {the up threshold is that of the second rise, after the latch was set by the fall} -body {
    dict filter [figures transfer {corner tt temp 25 vddl 1.2 vddh 3.3} {switch first 0.9 up 0.7 down 0.645}] key threshold_*
} -result {threshold_up_v 0.700 threshold_down_v 0.645}

test sweep-3.7 {a curve that never crosses half of VDDH is no switch} -body {
    dict filter [figures transfer {corner tt temp 25 vddl 1.2 vddh 3.3} flat] key threshold_*
} -result {threshold_up_v {no switch} threshold_down_v {no switch}}

test sweep-3.8 {a curve cut short is an error} -body {
    figures transfer {corner tt temp 25 vddl 1.2 vddh 3.3} short
} -returnCodes error -match glob -result {*curve.txt is not a sweep of A up, down and up between 0 and 1.2* V in steps of 0.005 V}

test sweep-3.9 {gmin changes: an output state, or a current by more than 10 percent and 1 pA} -body {
    unit eval {
        set base {x_1us_state high iddh_1us_ua 2e-8 x_10ms_state high iddh_10ms_ua 3e-8 x_1s_state low iddh_1s_ua 0.5}
        list [sweep::gmin_differences $base $base] \
            [sweep::gmin_differences $base [dict replace $base x_10ms_state between]] \
            [sweep::gmin_differences $base [dict replace $base iddh_1us_ua 9e-7]] \
            [sweep::gmin_differences $base [dict replace $base iddh_1s_ua 0.56]] \
            [sweep::gmin_differences $base [dict replace $base iddh_1s_ua 0.54]]
    }
} -result {{} {{x_10ms_state high against between}} {} {{iddh_1s_ua 0.5 against 0.56}} {}}

# ------------------------------------------------------------------------------
# Worst of a list
# ------------------------------------------------------------------------------

test sweep-4.1 {the greatest value is taken in both orders} -body {
    unit eval {list [sweep::worst {0.73 0.81}] [sweep::worst {0.81 0.73}] [sweep::worst {-2.5 -1.5}] [sweep::worst {1e-5 0.002}]}
} -result {0.81 0.81 -1.5 0.002}

test sweep-4.2 {no switch is worse than any value, in both orders} -body {
    unit eval {list [sweep::worst {0.73 {no switch}}] [sweep::worst {{no switch} 1.32}]}
} -result {{no switch} {no switch}}

# ------------------------------------------------------------------------------
# Lowest converting VDDL
# ------------------------------------------------------------------------------

test sweep-5.1 {a threshold just below 0.73 V gives 0.73 V in 7 steps and 9 runs} -body {
    lassign [sweep {{$vddl >= 0.7299} switch 1 noswitch} -kinds converts -corners tt irv_lsup_dcvs] status output tables
    list $status [rows $tables lowest] [case_folders converts] [regexp {9 cases on 4 workers} $output]
} -result {0 irv_lsup_dcvs,tt,25,3.3,20,0.20-1.32,7,0.73 9 1}

test sweep-5.2 {a threshold just above 0.73 V gives 0.74 V in the same number of runs} -body {
    lassign [sweep {{$vddl >= 0.7301} switch 1 noswitch} -kinds converts -corners tt irv_lsup_dcvs] status output tables
    list $status [rows $tables lowest] [case_folders converts]
} -result {0 irv_lsup_dcvs,tt,25,3.3,20,0.20-1.32,7,0.74 9}

test sweep-5.3 {a cell that converts at the bottom of the range stops the run} -body {
    lassign [sweep {1 switch} -kinds converts -corners tt irv_lsup_dcvs] status output tables
    list $status [string match "*converts at 0.20 V at tt 25 C: range too narrow*" $output] $tables
} -result {1 1 {}}

test sweep-5.4 {a cell that does not convert at the top of the range has no switch} -body {
    lassign [sweep {1 noswitch} -kinds converts -corners tt irv_lsup_dcvs] status output tables
    list $status [rows $tables lowest] [case_folders converts]
} -result {0 {{irv_lsup_dcvs,tt,25,3.3,20,0.20-1.32,7,no switch}} 2}

# ------------------------------------------------------------------------------
# Whole runs with the stand-in ngspice
# ------------------------------------------------------------------------------

test sweep-6.1 {points of the VDDL sweep below the lowest converting VDDL read no switch} -body {
    lassign [sweep {{$vddl >= 1.05} switch 1 noswitch} -kinds converts,transient -corners tt irv_lsup_dcvs] status output tables
    set found [lmap row [rows $tables sweep] {
        set fields [split $row ,]
        list [lindex $fields 3] [lindex $fields 5] [join [lrange $fields 6 end] ,]
    }]
    list $status [rows $tables lowest] [llength $found] {*}[lrange $found 5 end]
} -result {0 irv_lsup_dcvs,tt,25,3.3,20,0.20-1.32,7,1.05 9 {0.9 20 {no switch,no switch,no switch,no switch,no switch,no switch,no switch,no switch,no switch}} {1.0 20 {no switch,no switch,no switch,no switch,no switch,no switch,no switch,no switch,no switch}} {1.08 20 500.0,1100.0,150.0,145.0,382.8,198.0,1.1,10.8,217.8} {1.32 20 500.0,1100.0,150.0,145.0,382.8,198.0,1.3,13.2,217.8}}

test sweep-6.2 {a VDDL sweep that disagrees with the bisection stops the run} -body {
    lassign [sweep {{$vddl == 1.0} noswitch {$vddl >= 0.5} switch 1 noswitch} -kinds converts,transient -corners tt irv_lsup_dcvs] status output tables
    list $status [string match "*irv_lsup_dcvs at tt and VDDL 1.0 V disagrees with its lowest converting VDDL (0.50)*" $output] [dict keys $tables]
} -result {1 1 lowest}

test sweep-6.3 {the tables name the command and the commit, and the energy rule} -body {
    lassign [sweep {} -kinds transient -corners tt irv_lsup_dcvs] status output tables
    lrange [dict get $tables sweep] 0 3
} -match regexp -result {^\{# Generated by study/sweep.tcl \(make study\) from tests/cases/sweep/extracted at commit [0-9a-f]{7}( with local changes)?; do not edit.\} \{# Energies are drawn from each supply per edge, load included. The cell's own energy is e_vddh_rise_fj - load_fj on the rising edge and e_vddh_fall_fj on the falling edge.\} \{# An energy reads not settled where X was not yet within 0.1 percent of its rail when the last 10 ns of the half period began, over which the static current is averaged.\} cell,corner,temp_c,vddl_v,vddh_v,load_ff,rise_ps,fall_ps,rise_slew_ps,fall_slew_ps,e_vddh_rise_fj,e_vddh_fall_fj,e_vddl_rise_fj,e_vddl_fall_fj,load_fj$}

test sweep-6.4 {an ngspice exit status stops the run with no table} -body {
    lassign [sweep {{$vddl == 1.0} {status 3}} -kinds transient -corners tt irv_lsup_dcvs] status output tables
    list $status [string match "*ngspice exited with status 3 in *" $output] $tables
} -result {1 1 {}}

test sweep-6.5 {an ngspice error in one case stops the run with no table} -body {
    lassign [sweep {{$load_ff == 500} error} -kinds transient -corners tt irv_lsup_dcvs] status output tables
    list $status [string match "*ngspice reports 'Error: no such vector x'*" $output] $tables
} -result {1 1 {}}

test sweep-6.6 {static currents in both input states and transfer curves at every VDDL} -body {
    lassign [sweep {} -kinds static,transfer -corners tt irv_lsup_dcvs] status output tables
    list $status [llength [rows $tables static]] [lindex [rows $tables static] 0] \
        [rows $tables transfer] [llength [rows $tables transfer_curves]] [lindex [rows $tables transfer_curves] 30]
} -result {0 10 irv_lsup_dcvs,tt,25,0.9,3.3,low,0.0015,0.025,0.000 {irv_lsup_dcvs,tt,25,0.9,3.3,0.600,0.580 irv_lsup_dcvs,tt,25,1.0,3.3,0.600,0.580 irv_lsup_dcvs,tt,25,1.08,3.3,0.600,0.580 irv_lsup_dcvs,tt,25,1.2,3.3,0.600,0.580 irv_lsup_dcvs,tt,25,1.32,3.3,0.600,0.580} 280 irv_lsup_dcvs,tt,0.9,0.60,1.650,3.300}

test sweep-6.7 {VDDL-off rows list the gmin check last} -body {
    lassign [sweep {} -kinds vddl_off -corners sf irv_lsup_dcvs] status output tables
    set table [dict get $tables vddl_off]
    list $status [lindex $table 1] [lmap row [rows $tables vddl_off] {lrange [split $row ,] 0 6}]
} -result {0 {# The last row repeats irv_lsup_dcvs sf -40 C, A high at gmin 1e-19. Its x_state values match the row at gmin 1e-18, and its iddh values agree within 10 percent or 1 pA.} {{irv_lsup_dcvs sf -40 3.6 1.08 low 1e-18} {irv_lsup_dcvs sf -40 3.6 1.08 high 1e-18} {irv_lsup_dcvs sf -40 3.6 1.08 high 1e-19}}}

test sweep-6.8 {a result that changes at the lower gmin stops the run} -body {
    lassign [sweep {{$gmin == 1e-19} {switch x_1s 1.0}} -kinds vddl_off -corners sf irv_lsup_dcvs] status output tables
    list $status [string match "*changes at gmin 1e-19: x_1s_state high against between*" $output] $tables
} -result {1 1 {}}

test sweep-6.9 {a missing netlist stops the run} -body {
    lassign [sweep {} -kinds transient -corners tt irv_lsup_conv1] status output tables
    list $status [string match "*irv_lsup_conv1: netlist * not found*" $output] $tables
} -result {1 1 {}}

test sweep-6.10 {a missing simulator stops the run} -body {
    set saved $stub
    set stub irv_nosimulator
    lassign [sweep {} -kinds transient -corners tt irv_lsup_dcvs] status output tables
    set stub $saved
    list $status [string match "*simulator 'irv_nosimulator' not found*" $output] $tables
} -result {1 1 {}}

interp delete unit
set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
