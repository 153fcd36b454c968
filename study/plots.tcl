#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# plots.tcl            Delay and transfer plots of the study report
# ------------------------------------------------------------------------------

package require Tcl 8.6

source -encoding utf-8 [file join [file dirname [file normalize [info script]]] report.tcl]

namespace eval plots {
    variable usage   {usage: tclsh study/plots.tcl ?-csv DIR? ?-out DIR? ?-work DIR? ?-gnuplot COMMAND?}
    variable colours {#1f77b4 #ff7f0e #2ca02c #d62728 #404040}
    variable transfer_vddls {1.2 0.9}
    variable transfer_corner tt
    variable size_limit 100000
}

# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

proc plots::designs {} {
    concat $::report::candidates [list $::report::reference]
}

proc plots::indices {} {
    set indices {}
    for {set index 0} {$index < [llength [designs]]} {incr index} {
        lappend indices $index
    }
    return $indices
}

# An inline data block of x and y pairs. A point that reads no switch is left
# out, so the curve covers only the points where X followed A.
proc plots::block {name points} {
    set lines [list "\$$name << EOD"]
    foreach point $points {
        lassign $point x y
        if {[report::number $x] && [report::number $y]} {
            lappend lines "$x $y"
        } elseif {$y ne $::report::no_switch} {
            error "point $name reads '$x $y'"
        }
    }
    if {[llength $lines] == 1} {
        error "no point to draw in $name"
    }
    lappend lines EOD
    join $lines \n
}

proc plots::line_style {index} {
    return "lc rgb \"[lindex $::plots::colours $index]\" lw 1.5"
}

# Delays in ns of each design against one column of sweep.csv, one panel a
# corner and edge
proc plots::delay_script {sweep column fixed title xlabel logx xtics} {
    set blocks {}
    set panels {}
    foreach {corner temp} $::report::corners {
        foreach edge {rise fall} {
            set curves {}
            foreach cell [designs] index [indices] {
                set rows [report::select $sweep cell $cell corner $corner temp_c $temp {*}$fixed]
                if {![llength $rows]} {
                    error "no [file tail [dict get $sweep path]] row for $cell at $corner $temp C"
                }
                set points [lmap row $rows {
                    set value [dict get $row ${edge}_ps]
                    list [dict get $row $column] [expr {[report::number $value] ? $value / 1000.0 : $value}]
                }]
                set name ${corner}_${edge}_$index
                lappend blocks [block $name [lsort -real -index 0 $points]]
                lappend curves "\$$name with linespoints [line_style $index] pt 7 ps 0.5 title \"$cell\""
            }
            lappend panels [list "$corner $temp C, [expr {$edge eq "rise" ? "X rising" : "X falling"}]" $curves]
        }
    }
    set lines [concat $blocks [list \
        "set multiplot layout 2,2 title \"$title\"" \
        "set xlabel \"$xlabel\"" \
        "set ylabel \"delay (ns)\"" \
        "set logscale y" \
        "set xtics ([join $xtics {, }])" \
        "set mxtics 1" \
        "set grid" \
        "set key top [expr {$logx ? "left" : "right"}] box opaque"]]
    if {$logx} {
        set low [expr {[lindex $xtics 0] / 2.0}]
        set high [expr {[lindex $xtics end] * 2.0}]
        lappend lines "set logscale x" "set xrange \[$low:$high\]"
    }
    set first 1
    foreach panel $panels {
        lassign $panel panel_title curves
        lappend lines "set title \"$panel_title\"" "plot [join $curves {, }]"
        if {$first} {
            lappend lines "unset key"
            set first 0
        }
    }
    lappend lines "unset multiplot"
    return $lines
}

proc plots::transfer_script {curves} {
    variable transfer_vddls
    variable transfer_corner
    set blocks {}
    set panels {}
    foreach vddl $transfer_vddls {
        set plotted {}
        foreach cell [designs] index [indices] {
            set rows [report::select $curves cell $cell corner $transfer_corner vddl_v $vddl]
            if {![llength $rows]} {
                error "no [file tail [dict get $curves path]] row for $cell at $transfer_corner and VDDL $vddl V"
            }
            set name v[string map {. p} $vddl]_$index
            foreach direction {up down} {
                lappend blocks [block ${name}_$direction [lsort -real -index 0 [lmap row $rows {
                    list [dict get $row a_v] [dict get $row x_${direction}_v]
                }]]]
            }
            lappend plotted "\$${name}_up with lines [line_style $index] title \"$cell\""
            lappend plotted "\$${name}_down with lines [line_style $index] dt 2 notitle"
        }
        lappend panels [list "VDDL $vddl V" $plotted]
    }
    set corner [report::corner_name $transfer_corner [dict get $::report::corners $transfer_corner]]
    set lines [concat $blocks [list \
        "set multiplot layout 1,[llength $panels] title \"X against A at $corner, solid as A rises, dashed as A falls\"" \
        "set xlabel \"A (V)\"" \
        "set ylabel \"X (V)\"" \
        "set grid" \
        "set key left center box opaque"]]
    set first 1
    foreach panel $panels {
        lassign $panel panel_title plotted
        lappend lines "set title \"$panel_title\"" "plot [join $plotted {, }]"
        if {$first} {
            lappend lines "unset key"
            set first 0
        }
    }
    lappend lines "unset multiplot"
    return $lines
}

# ------------------------------------------------------------------------------
# SVG
# ------------------------------------------------------------------------------

# The generator line, placed right after the XML declaration
proc plots::comment {csv} {
    set text "Generated by study/plots.tcl (make study-plots) from [report::project_path [dict get $csv path]],\
        made by [dict get $csv command] at [dict get $csv commit]; do not edit."
    if {[string first -- $text] >= 0} {
        error "the comment '$text' holds a double hyphen"
    }
    return "<!-- $text -->"
}

proc plots::stamp {svg comment} {
    set lines [split $svg \n]
    if {![string match {<?xml *?>*} [lindex $lines 0]]} {
        error "gnuplot wrote no XML declaration"
    }
    join [linsert $lines 1 $comment] \n
}

# The commit that an SVG's generator line names, with its CSV
proc plots::stamped {svg} {
    set line [lindex [split $svg \n] 1]
    if {![regexp {^<!-- Generated by study/plots.tcl \(make study-plots\) from (\S+), made by make [a-z-]+ at (commit [0-9a-f]+( with local changes)?); do not edit. -->$} \
            $line -> csv commit]} {
        error "no generator line after the XML declaration"
    }
    list $csv $commit
}

proc plots::draw {gnuplot work out name csv lines} {
    variable size_limit
    file mkdir $work
    set raw [file join $work $name.svg]
    set script [file join $work $name.gp]
    set head [list \
        "set terminal svg size 960,720 fixed noenhanced font \"Helvetica,12\" background \"#ffffff\"" \
        "set output \"$raw\""]
    set channel [open $script w]
    fconfigure $channel -encoding utf-8
    puts $channel [join [concat $head $lines] \n]
    close $channel
    file delete $raw
    if {[catch {exec {*}$gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    set svg [::read_text $raw]
    set text [stamp $svg [comment $csv]]
    if {[string length $text] > $size_limit} {
        error "$name.svg is [string length $text] bytes, more than $size_limit"
    }
    file mkdir $out
    set channel [open [file join $out $name.svg] w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc plots::main {argv} {
    set root $::report::root
    array set options [list csv [file join $root study] out [file join $root doc plots] \
        work [file join $root build study plots] gnuplot gnuplot]
    if {[llength $argv] % 2} {
        error $::plots::usage
    }
    foreach {flag value} $argv {
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![info exists options($name)]} {
            error $::plots::usage
        }
        set options($name) $value
    }
    if {[auto_execok [lindex $options(gnuplot) 0]] eq ""} {
        error "gnuplot '[lindex $options(gnuplot) 0]' not found"
    }

    set sweep [report::read_csv sweep [file join $options(csv) sweep.csv]]
    set curves [report::read_csv transfer_curves [file join $options(csv) transfer_curves.csv]]
    set vddl $::report::vddl
    set vddh $::report::vddh
    set load $::report::load
    draw $options(gnuplot) $options(work) $options(out) delay_load $sweep [delay_script $sweep load_ff \
        [list vddl_v $vddl vddh_v $vddh] "Delay against load, VDDL $vddl V, VDDH $vddh V" "load (fF)" 1 \
        [report::points $sweep load_ff vddl_v $vddl vddh_v $vddh]]
    draw $options(gnuplot) $options(work) $options(out) delay_vddl $sweep [delay_script $sweep vddl_v \
        [list load_ff $load vddh_v $vddh] "Delay against VDDL, $load fF, VDDH $vddh V, no point where X does not follow A" \
        "VDDL (V)" 0 \
        [report::points $sweep vddl_v load_ff $load vddh_v $vddh]]
    draw $options(gnuplot) $options(work) $options(out) transfer $curves [transfer_script $curves]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots.tcl: $message"
        exit 1
    }
}
