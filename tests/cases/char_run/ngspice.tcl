#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ngspice.tcl          Stand-in ngspice for the characteriser tests
# ------------------------------------------------------------------------------

set channel [open [lindex $argv end] r]
fconfigure $channel -encoding utf-8
set deck [read $channel]
close $channel
set lines [split $deck \n]
set title [string range [lindex $lines 0] 2 end]

# Rules: pairs of a glob on the title and an outcome. An outcome is a mode
# (normal, unsettled, late, "garbled KEY", "failed KEY", "missing KEY",
# "status N") and then pairs of a key glob and the value printed instead of
# the usual one. KEY is a glob too, and its mode hits the first key it matches.
proc parse {outcome} {
    set mode [lindex $outcome 0]
    if {$mode in {garbled failed missing status}} {
        set parsed [list $mode [lindex $outcome 1] [lrange $outcome 2 end]]
    } else {
        set parsed [list $mode "" [lrange $outcome 1 end]]
    }
    if {$mode ni {normal unsettled late garbled failed missing status} || [llength [lindex $parsed 2]] % 2} {
        puts stderr "stub ngspice: unreadable outcome '$outcome'"
        exit 2
    }
    return $parsed
}

# Every outcome is parsed, so that a title glob with spaces left unbraced
# stops the stub instead of matching nothing.
set outcome normal
if {[info exists env(IRV_STUB_RULES)]} {
    foreach {pattern result} $env(IRV_STUB_RULES) {
        parse $result
    }
    foreach {pattern result} $env(IRV_STUB_RULES) {
        if {[string match $pattern $title]} {
            set outcome $result
            break
        }
    }
}
lassign [parse $outcome] mode target overrides

set vddh ""
set temp ""
foreach line $lines {
    regexp {^vh\S*\s+\S+\s+0\s+(\S+)$} $line -> vddh
    regexp {^\.temp\s+(\S+)$} $line -> temp
}
if {$vddh eq "" || $temp eq ""} {
    puts stderr "stub ngspice: no VDDH source or .temp in [lindex $argv end]"
    exit 2
}

puts "\nNote: No compatibility mode selected!\n\n\nCircuit: * [string tolower $title]\n"
if {$mode eq "status"} {
    exit $target
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set load 0.0

# The charge of a rising edge carries the load's C VDDH as well, so that the
# internal energy comes out as 2e-14 C times the supply voltage.
proc figure {key} {
    global mode vddh load overrides
    foreach {pattern value} $overrides {
        if {[string match $pattern $key]} {
            return $value
        }
    }
    if {$mode eq "unsettled" && [string match "* end" $key]} {
        return [expr {$vddh / 2.0}]
    }
    if {$mode eq "late" && [string match "* delay" $key]} {
        return 0
    }
    switch -glob -- $key {
        "* delay"             {return 1e-10}
        "* slew"              {return 5e-11}
        "* rise end"          {return $vddh}
        "* fall end"          {return 0}
        "* rise charge VDDH"  {return [expr {-2e-14 - $load * $vddh}]}
        "* charge *"          {return -2e-14}
        "* current *"         {return -1e-12}
        "cap_rise *"          {return -1e-14}
        "cap_fall *"          {return 1e-14}
        "leak_current *"      {return -1e-12}
    }
    puts stderr "stub ngspice: no rule for '$key'"
    exit 3
}

# Overrides that are no number (nan included) are printed as they are given
proc shown {value} {
    if {[catch {format %.6G $value} text]} {
        return $value
    }
    return $text
}

# Key of the echo line that prints measure NAME, from line INDEX on
proc echo_of {name index} {
    global lines
    foreach line [lrange $lines $index end] {
        if {[regexp "^echo \"(.+) = \\$&$name\"\$" $line -> key]} {
            return $key
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Control block
# ------------------------------------------------------------------------------

set inside 0
set hit 0
set index 0
foreach line $lines {
    incr index
    if {$line eq ".control"} {
        set inside 1
        continue
    }
    if {$line eq ".endc"} {
        break
    }
    if {!$inside} {
        continue
    }

    if {[regexp {^alter cl (\S+)$} $line -> value]} {
        set load $value
    } elseif {[string match "tran *" $line]} {
        puts "Doing analysis at TEMP = [format %.6f $temp] and TNOM = 27.000000\n"
        puts "Using SPARSE 1.3 as Direct Linear Solver\n"
        puts "\nNo. of Data Rows : 1276"
    } elseif {[regexp {^meas tran (\S+) } $line -> name]} {
        set key [echo_of $name $index]
        if {$key ne "" && !($mode eq "failed" && !$hit && [string match $target $key])} {
            puts [format "%-20s=  %s" $name [shown [figure $key]]]
        }
    } elseif {[regexp {^echo "(.+) = (.*)"$} $line -> key printed]} {
        set matched [expr {!$hit && [string match $target $key]}]
        if {[regexp {^\$&(\S+)$} $printed -> name]} {
            set value [shown [figure $key]]
        } else {
            set name ""
            set value $printed
            foreach {pattern replaced} $overrides {
                if {[string match $pattern $key]} {
                    set value $replaced
                    break
                }
            }
        }
        if {$matched && $mode eq "missing"} {
            set hit 1
            continue
        }
        if {$matched && $mode eq "garbled"} {
            set hit 1
            set value [string map {E O} $value]x
        }
        if {$matched && $mode eq "failed" && $name ne ""} {
            set hit 1
            puts "Error: measure  $name  trig : out of interval"
            puts " meas tran $name failed!"
            set value ""
        }
        puts "$key = $value"
    } elseif {![regexp {^(meas |alter |destroy |$)} $line]} {
        puts stderr "stub ngspice: unknown control line '$line'"
        exit 3
    }
}
if {$mode in {garbled failed missing} && !$hit} {
    puts stderr "stub ngspice: no key matches '$target' in $title"
    exit 3
}
puts "Note: Simulation executed from .control section "
