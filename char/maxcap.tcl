#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# maxcap.tcl           Output load limits against the drive rule
# ------------------------------------------------------------------------------

package require Tcl 8.6

source -encoding utf-8 [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval maxcap {
    variable usage {usage: tclsh char/maxcap.tcl TYPICAL LIBERTY...}
    variable tolerance 1e-6
    variable load_units {pf 1.0 ff 0.001}
}

# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

# Picofarads per capacitance unit of a library
proc maxcap::scale {library} {
    variable load_units
    set unit [lindex [liberty::complex $library capacitive_load_unit] 0]
    lassign $unit count name
    set name [string tolower $name]
    if {[llength $unit] != 2 || ![string is double -strict $count] || ![dict exists $load_units $name]} {
        liberty::fail $library "has capacitive_load_unit ($unit), not a count of pf or ff"
    }
    expr {$count * [dict get $load_units $name]}
}

# Rounds up to a whole femtofarad. The small offset keeps a whole value from
# rounding up once more, as 9 fF does after scaling (0.009000000000000001 pF).
proc maxcap::whole_ff {picofarads} {
    expr {ceil($picofarads * 1000.0 - 1e-6) / 1000.0}
}

# Drive strength, the number after the last underscore
proc maxcap::drive {name} {
    if {![regexp {_([0-9]+)$} $name -> strength] || $strength == 0} {
        error "$name has no drive strength after its last underscore"
    }
    scan $strength %d
}

# Largest input pin capacitance of the library, in pF, with its cell and pin
proc maxcap::largest_input {library} {
    set scale [scale $library]
    set largest ""
    foreach name [liberty::cells $library] {
        foreach pin [liberty::pins [liberty::cell $library $name]] {
            if {[liberty::attribute $pin direction] ne "input"} {
                continue
            }
            set value [liberty::attribute $pin capacitance]
            if {![string is double -strict $value]} {
                liberty::fail $pin "has capacitance $value, not a number"
            }
            set value [expr {$value * $scale}]
            if {$largest eq "" || $value > [lindex $largest 0]} {
                set largest [list $value $name [liberty::name $pin]]
            }
        }
    }
    if {$largest eq ""} {
        liberty::fail $library "has no input pin"
    }
    return $largest
}

# Load limit in pF of a cell of drive n, 4 n times the typical library's
# largest input capacitance, rounded up to a whole fF
proc maxcap::limit {input name} {
    whole_ff [expr {4 * [drive $name] * $input}]
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

# Load axes of the tables of an output pin's timing and power groups. Every
# timing table must have one, a power table may be one-dimensional.
proc maxcap::load_axes {pin} {
    set axes {}
    foreach type {timing internal_power} {
        foreach group [liberty::groups $pin $type] {
            foreach table [dict get $group groups] {
                if {![dict exists $table table]} {
                    continue
                }
                if {[dict exists $table table index_2]} {
                    lappend axes $group $table
                } elseif {$type eq "timing"} {
                    liberty::fail $table "has no load axis (index_2)"
                }
            }
        }
    }
    return $axes
}

# Faults of every output pin of each library against the typical one's rule
proc maxcap::check {typical_path paths} {
    variable tolerance
    set typical [liberty::read $typical_path]
    set input [lindex [largest_input $typical] 0]
    set faults {}

    foreach path $paths {
        set library [liberty::read $path]
        set scale [scale $library]
        set checked 0
        foreach name [liberty::cells $library] {
            set cell [liberty::cell $library $name]
            foreach pin [liberty::pins $cell] {
                if {[liberty::attribute $pin direction] ne "output"} {
                    continue
                }

                # A tie's output has a constant function and no arc, so no load limit
                if {[liberty::has $pin function] && [string trim [liberty::attribute $pin function]] in {0 1}} {
                    if {[llength [load_axes $pin]]} {
                        liberty::fail $pin "has a constant function and tables with a load axis"
                    }
                    continue
                }
                set limit [limit $input $name]
                set where "$name pin [liberty::name $pin]"
                set value [liberty::attribute $pin max_capacitance]
                if {![string is double -strict $value]} {
                    liberty::fail $pin "has max_capacitance $value, not a number"
                }
                set value [expr {$value * $scale}]
                if {abs($value - $limit) > $tolerance} {
                    lappend faults [format "%s:%d: %s max_capacitance is %.6f pF, the rule gives %.6f pF" \
                        $path [dict get $pin line] $where $value $limit]
                }
                foreach {group table} [load_axes $pin] {
                    set last [expr {[lindex [dict get $table table index_2] end] * $scale}]
                    if {abs($last - $limit) > $tolerance} {
                        set label [dict get $group type]
                        if {$label eq "timing"} {
                            set label [dict get [liberty::arc $group] timing_type]
                        }
                        if {[liberty::has $group related_pin]} {
                            append label " from [liberty::attribute $group related_pin]"
                        }
                        lappend faults [format "%s:%d: %s %s %s ends its load axis at %.6f pF, the rule gives %.6f pF" \
                            $path [dict get $table line] $where $label [dict get $table type] $last $limit]
                    }
                }
                incr checked
            }
        }
        if {!$checked} {
            liberty::fail $library "has no output pin to check"
        }
    }
    return $faults
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr $maxcap::usage
        exit 1
    }
    if {[catch {maxcap::check [lindex $argv 0] [lrange $argv 1 end]} faults]} {
        puts stderr "maxcap.tcl: $faults"
        exit 1
    }
    foreach fault $faults {
        puts $fault
    }
    exit [expr {[llength $faults] > 0}]
}
