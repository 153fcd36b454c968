#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# size.tcl             Latch sizing search of the up-converter study
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source -encoding utf-8 [file join $root study pool.tcl]

set usage {usage: tclsh study/size.tcl search|evaluate ?-jobs N? ?-netlists DIR? ?-csv PATH? ?-work DIR? ?-sizes PATH? ?-ngspice COMMAND? CELL ...}

# Instances that share one width in the search. The CCDCVS pass devices MN3
# and MN4 keep their schematic width, because wider pass devices make I2 and I3
# move Q and QB through them and the converter slows as wn grows, so a search
# that starts from its widest point finds nothing.
set roles {
    irv_lsup_dcvs   {pulldown {MN1 MN2}         latch {MP1 MP2}}
    irv_lsup_ccdcvs {pulldown {MN1 MN2}         latch {MP1 MP2}}
    irv_lsup_conv1  {pulldown {N2 N3 N5 N6}     latch {P2 P3}}
    irv_lsup_conv2  {pulldown {N2 N3 N5 N6}     latch {P2 P3}}
}

# Bench conditions
set ports       {A X VDDL VDDH VSS}
set corners     {ss sf}
set temps       {-40 25 125}
set seeds       20
set vddl        1.08
set vddh        3.6
set limit_ps    5000

# Width grid, in steps of 0.05 um
set grid_um     0.05
set wn_range    {6 80}
set wp_range    {6 20}

set columns {cell corner temp_c wn_um wp_um worst_rise_ns worst_rise_seed worst_fall_ns worst_fall_seed samples status}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc width_um {steps} {
    format %.2f [expr {$steps * $::grid_um}]
}

proc project_path {path} {
    set path [file normalize $path]
    if {[string first $::root/ $path] == 0} {
        return [string range $path [string length $::root/] end]
    }
    return $path
}

# ------------------------------------------------------------------------------
# Netlist for simulation
# ------------------------------------------------------------------------------

# The kit's devices are subcircuits in ngspice, so their M lines are called with
# an X prefix. Role instances are named without xschem's prefix letter.
proc simulation_netlist {cell text {widths {}}} {
    set logical {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $logical]} {
            lset logical end "[lindex $logical end] [string range $line 1 end]"
        } else {
            lappend logical $line
        }
    }

    set header {}
    set inside 0
    set found {}
    set output {}
    foreach line $logical {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set header [lrange $words 2 end]
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp {^[MmXx]} $first] && [llength $words] >= 6} {
            set model [lindex $words 5]
            if {[string match {[Mm]*} $first] && [string match sg13_* $model]} {
                set line X$line
            }
            set instance [string toupper [string range [lindex $words 0] 1 end]]
            foreach {group model_wanted} {pulldown sg13_hv_nmos latch sg13_hv_pmos} {
                if {![dict exists $widths $group]} {
                    continue
                }
                if {$instance ni [dict get $::roles $cell $group]} {
                    continue
                }
                if {$model ne $model_wanted} {
                    error "$cell: $instance is a $model, not a $model_wanted"
                }
                if {[regsub -all {(\s)[wW]=\S+} $line "\\1w=[width_um [dict get $widths $group]]u" line] != 1} {
                    error "$cell: $instance has no single w= parameter"
                }
                lappend found $instance
            }
        }
        lappend output $line
    }

    if {![llength $header]} {
        error "$cell: netlist has no .subckt $cell"
    }
    if {$header ne $::ports} {
        error "$cell: ports are ($header), not ($::ports)"
    }
    foreach group {pulldown latch} {
        if {![dict exists $widths $group]} {
            continue
        }
        foreach instance [dict get $::roles $cell $group] {
            set count [llength [lsearch -all -exact $found $instance]]
            if {$count != 1} {
                error "$cell: instance $instance found $count times in the netlist"
            }
        }
    }
    return [join $output \n]
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

proc case_name {corner temp seed} {
    format %s_%s_s%02d $corner [string map {- m} $temp] $seed
}

proc deck {cell netlist corner temp seed wn wp} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set widths [lmap width [list $wn $wp] {expr {$width eq "" ? "-" : $width}}]
    set title "* $cell, mos_${corner}_mismatch, $temp C, seed $seed, wn [lindex $widths 0] um, wp [lindex $widths 1] um"
    return [string map [list @TITLE@ $title @MODELS@ $models @CORNER@ $corner @SEED@ $seed \
        @TEMP@ $temp @NETLIST@ $netlist @CELL@ $cell @VDDL@ $::vddl @VDDH@ $::vddh] {@TITLE@
.lib @MODELS@ mos_@CORNER@_mismatch
.option seed=@SEED@
.temp @TEMP@
.include @NETLIST@
.param vddl=@VDDL@ vddh=@VDDH@

xdut a x vddl vddh 0 @CELL@
vddh vddh 0 {vddh}
vddl vddl 0 {vddl}
va   a    0 pulse(0 {vddl} 2n 0.1n 0.1n 9.9n 100n)
cx   x    0 20f

.tran 10p 24n
.meas tran rise_s trig v(a) val={vddl/2} rise=1 targ v(x) val={vddh/2} rise=1 td=2n
.meas tran fall_s trig v(a) val={vddl/2} fall=1 targ v(x) val={vddh/2} fall=1 td=12n
.end
}]
}

# Delays in ps, with "none" for no switch
proc read_log {path} {
    if {![file isfile $path]} {
        error "no log $path"
    }
    set text [read_text $path]
    set failed {}
    foreach line [split $text \n] {
        if {[regexp {^Error: measure\s+(rise_s|fall_s)\M} $line -> name]} {
            lappend failed $name
        } elseif {[regexp -nocase {^\s*(error|fatal)\M|timestep too small|simulation\(s\) aborted} $line]} {
            error "ngspice reports '[string trim $line]' in $path"
        }
    }
    if {[llength [regexp -all -inline -line {^\s*Measurements for Transient Analysis\s*$} $text]] != 1} {
        error "no single measurement section in $path"
    }
    set delays {}
    foreach name {rise_s fall_s} {
        set values [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)" $text]
        set count [expr {[llength $values] / 2 + [llength [lsearch -all -exact $failed $name]]}]
        if {$count != 1} {
            error "$name is reported $count times in $path"
        }
        if {$name in $failed} {
            dict set delays $name none
            continue
        }
        set seconds [lindex $values 1]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $seconds]} {
            error "$name reads '$seconds' in $path"
        }
        # Whole ps, so a printed 5.000 ns is judged as 5.000 ns
        set picoseconds [expr {round($seconds * 1e12)}]
        if {$picoseconds < 0} {
            error "$name is negative ($seconds s) in $path"
        }
        dict set delays $name $picoseconds
    }
    return [list [dict get $delays rise_s] [dict get $delays fall_s]]
}

proc passes_limit {delay} {
    expr {$delay ne "none" && $delay <= $::limit_ps}
}

# No switch is the slowest, and a tie keeps b
proc slower {a b} {
    if {$b eq "none"} {
        return 0
    }
    expr {$a eq "none" || $a > $b}
}

proc format_delay {delay} {
    if {$delay eq "none"} {
        return "no switch"
    }
    format %.3f [expr {$delay / 1000.0}]
}

# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------

# Worst case of each corner and temperature
proc evaluate {cell folder netlist wn wp} {
    file delete -force $folder
    file mkdir $folder
    set spiceinit [format "osdi '%s'\nosdi '%s'\nset num_threads=1\n" \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi] \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103_nqs.osdi]]

    set jobs {}
    foreach corner $::corners {
        foreach temp $::temps {
            for {set seed 1} {$seed <= $::seeds} {incr seed} {
                set case [file join $folder [case_name $corner $temp $seed]]
                file mkdir $case
                write_text [file join $case .spiceinit] $spiceinit
                write_text [file join $case run.sp] [deck $cell $netlist $corner $temp $seed $wn $wp]
                lappend jobs [dict create folder $case reader read_log]
            }
        }
    }
    set results [pool::run $jobs $::options(jobs) $::ngspice]
    incr ::cases_run [llength $jobs]

    set rows {}
    foreach corner $::corners {
        foreach temp $::temps {
            set row [dict create cell $cell corner $corner temp_c $temp wn_um $wn wp_um $wp \
                rise none rise_seed 0 fall none fall_seed 0 samples $::seeds status pass]
            set first 1
            for {set seed 1} {$seed <= $::seeds} {incr seed} {
                lassign [dict get $results [file join $folder [case_name $corner $temp $seed]]] rise fall
                foreach edge {rise fall} delay [list $rise $fall] {
                    if {$first || [slower $delay [dict get $row $edge]]} {
                        dict set row $edge $delay
                        dict set row ${edge}_seed $seed
                    }
                    if {![passes_limit $delay]} {
                        dict set row status fail
                    }
                }
                set first 0
            }
            lappend rows $row
        }
    }
    return $rows
}

proc all_pass {rows} {
    foreach row $rows {
        if {[dict get $row status] ne "pass"} {
            return 0
        }
    }
    return 1
}

proc summary {rows} {
    set worst [lindex $rows 0]
    foreach edge {rise fall} {
        foreach row $rows {
            if {[slower [dict get $row $edge] [dict get $worst $edge]]} {
                dict set worst $edge [dict get $row $edge]
                dict set worst ${edge}_seed [dict get $row ${edge}_seed]
                dict set worst ${edge}_at "[dict get $row corner] [dict get $row temp_c] C"
            }
        }
        if {![dict exists $worst ${edge}_at]} {
            dict set worst ${edge}_at "[dict get $worst corner] [dict get $worst temp_c] C"
        }
    }
    set text {}
    foreach edge {rise fall} {
        lappend text [format "%s %s (%s, seed %d)" $edge [format_delay [dict get $worst $edge]] \
            [dict get $worst ${edge}_at] [dict get $worst ${edge}_seed]]
    }
    return [join $text ", "]
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

proc trial {cell wn wp} {
    set key $wn,$wp
    if {[dict exists $::trials $cell $key]} {
        return [dict get $::trials $cell $key]
    }
    set folder [file join $::options(work) $cell wn[width_um $wn]_wp[width_um $wp]]
    file mkdir $folder
    set netlist [file join $folder $cell.spice]
    write_text $netlist [simulation_netlist $cell $::sources($cell) [dict create pulldown $wn latch $wp]]
    set rows [evaluate $cell [file join $folder cases] $netlist [width_um $wn] [width_um $wp]]
    dict set ::trials $cell $key $rows
    puts [format "%-16s wn %s wp %s  %-4s  %s" $cell [width_um $wn] [width_um $wp] \
        [expr {[all_pass $rows] ? "pass" : "fail"}] [summary $rows]]
    flush stdout
    return $rows
}

proc passes {cell wn wp} {
    all_pass [trial $cell $wn $wp]
}

proc steps_for {points} {
    set steps 0
    while {(1 << $steps) < $points} {
        incr steps
    }
    return $steps
}

# Narrowest passing point, from a failing low and a passing high
proc bisect {low high test} {
    set steps [steps_for [expr {$high - $low + 1}]]
    for {set step 0} {$step < $steps} {incr step} {
        if {$high - $low <= 1} {
            break
        }
        set middle [expr {($low + $high) / 2}]
        if {[{*}$test $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    if {$high - $low != 1} {
        error "bisection left $low to $high open after $steps steps"
    }
    return $high
}

proc search {cell} {
    lassign $::wn_range wn_low wn_high
    lassign $::wp_range wp_low wp_high
    file delete -force [file join $::options(work) $cell]

    # Latch PMOS at the widest pull-down
    if {[passes $cell $wn_high $wp_low]} {
        set wp $wp_low
    } elseif {![passes $cell $wn_high $wp_high]} {
        return [lmap row [trial $cell $wn_high $wp_high] {dict set row status "no size"}]
    } else {
        set wp [bisect $wp_low $wp_high [list apply {{cell wn wp} {passes $cell $wn $wp}} $cell $wn_high]]
    }

    # Pull-down at that PMOS, whose widest width passed above
    if {[passes $cell $wn_low $wp]} {
        set wn $wn_low
    } else {
        set wn [bisect $wn_low $wn_high [list apply {{cell wp wn} {passes $cell $wn $wp}} $cell $wp]]
    }
    return [trial $cell $wn $wp]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# The commit of the sources, marked when the work tree differs from it
proc source_commit {} {
    if {[catch {exec git -C $::root rev-parse --short=7 HEAD} commit]} {
        error "the commit of the sources cannot be read: $commit"
    }
    if {[catch {exec git -C $::root status --porcelain -- xschem layout study/size.tcl study/pool.tcl} changes]} {
        error "the state of the work tree cannot be read: $changes"
    }
    if {$changes ne ""} {
        return "commit $commit with local changes"
    }
    return "commit $commit"
}

proc csv_line {row} {
    join [list [dict get $row cell] [dict get $row corner] [dict get $row temp_c] \
        [dict get $row wn_um] [dict get $row wp_um] \
        [format_delay [dict get $row rise]] [dict get $row rise_seed] \
        [format_delay [dict get $row fall]] [dict get $row fall_seed] \
        [dict get $row samples] [dict get $row status]] ,
}

proc write_csv {path comment rows} {
    set lines [list "# $comment" [join $::columns ,]]
    foreach row $rows {
        lappend lines [csv_line $row]
    }
    file mkdir [file dirname $path]
    write_text $path.new "[join $lines \n]\n"
    file rename -force $path.new $path
}

proc print_table {rows} {
    set format "%-16s %-6s %5s %6s %6s %-17s %-17s %s"
    puts [format $format cell corner temp wn_um wp_um "rise ns (seed)" "fall ns (seed)" status]
    foreach row $rows {
        set rise "[format_delay [dict get $row rise]] ([dict get $row rise_seed])"
        set fall "[format_delay [dict get $row fall]] ([dict get $row fall_seed])"
        puts [format $format [dict get $row cell] [dict get $row corner] [dict get $row temp_c] \
            [dict get $row wn_um] [dict get $row wp_um] $rise $fall [dict get $row status]]
    }
}

# Widths of each cell in a sizes CSV, left empty where it has no size
proc read_sizes {path} {
    if {![file isfile $path]} {
        error "sizes file $path not found"
    }
    set sizes {}
    set header {}
    foreach line [split [read_text $path] \n] {
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set fields [split $line ,]
        if {![llength $header]} {
            set header $fields
            if {$header ne $::columns} {
                error "$path does not have the columns $::columns"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "unreadable line '$line' in $path"
        }
        set row {}
        foreach name $header value $fields {
            dict set row $name $value
        }
        if {[dict get $row status] eq "no size"} {
            dict set sizes [dict get $row cell] {{} {}}
        } else {
            dict set sizes [dict get $row cell] [list [dict get $row wn_um] [dict get $row wp_um]]
        }
    }
    if {![llength $header]} {
        error "$path has no header line"
    }
    return $sizes
}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

proc main {argv} {
    set mode [lindex $argv 0]
    if {$mode ni {search evaluate}} {
        error $::usage
    }
    if {$mode eq "search"} {
        array set ::options {netlists build/netlist csv study/sizes.csv work build/study/size target size}
    } else {
        array set ::options {netlists build/extracted csv study/contention.csv work build/study/contention target study-contention}
    }
    set ::options(sizes) study/sizes.csv
    set ::options(ngspice) [expr {[info exists ::env(IRV_NGSPICE)] ? $::env(IRV_NGSPICE) : "ngspice"}]
    set ::options(jobs) {}

    set cells {}
    set arguments [lrange $argv 1 end]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            set name [string range $word 1 end]
            if {$name ni {jobs netlists csv work sizes ngspice} || ![llength $arguments]} {
                error $::usage
            }
            set arguments [lassign $arguments ::options($name)]
        } else {
            lappend cells $word
        }
    }
    if {![llength $cells]} {
        error $::usage
    }
    if {$::options(jobs) eq ""} {
        set ::options(jobs) [exec nproc]
    }
    if {![string is integer -strict $::options(jobs)] || $::options(jobs) < 1} {
        error "-jobs must be a positive whole number"
    }
    set ::ngspice $::options(ngspice)
    if {[auto_execok [lindex $::ngspice 0]] eq ""} {
        error "simulator '[lindex $::ngspice 0]' not found"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    foreach name {netlists csv work sizes} {
        set ::options($name) [file normalize $::options($name)]
    }

    # Every netlist is read before the first run
    foreach cell $cells {
        if {![dict exists $::roles $cell]} {
            error "$cell is not a candidate of the study"
        }
        set path [file join $::options(netlists) $cell.spice]
        if {![file isfile $path]} {
            error "$cell: netlist $path not found"
        }
        set ::sources($cell) [read_text $path]
    }
    if {$mode eq "evaluate"} {
        set sizes [read_sizes $::options(sizes)]
        foreach cell $cells {
            if {![dict exists $sizes $cell]} {
                error "$cell: no row in $::options(sizes)"
            }
        }
    }

    set ::trials {}
    set ::cases_run 0
    set start [clock milliseconds]
    set rows {}
    foreach cell $cells {
        if {$mode eq "search"} {
            lappend rows {*}[search $cell]
        } else {
            set folder [file join $::options(work) $cell]
            file mkdir $folder
            set netlist [file join $folder $cell.spice]
            write_text $netlist [simulation_netlist $cell $::sources($cell)]

            # Extracted devices carry no instance names, so wn and wp are those of the sizes CSV.
            lassign [dict get $sizes $cell] wn wp
            set found [evaluate $cell [file join $folder cases] $netlist $wn $wp]
            puts [format "%-16s %-4s  %s" $cell [expr {[all_pass $found] ? "pass" : "fail"}] [summary $found]]
            lappend rows {*}$found
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set comment "Generated by study/size.tcl (make $::options(target)) from [project_path $::options(netlists)] at [source_commit]; do not edit."
    write_csv $::options(csv) $comment $rows
    puts ""
    print_table $rows
    puts [format "%d cases on %d workers in %.1f s, written to %s" $::cases_run $::options(jobs) $seconds \
        [project_path $::options(csv)]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "size.tcl: $message"
        exit 1
    }
}
