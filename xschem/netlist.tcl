#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# netlist.tcl          Batch xschem netlister for one cell
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "netlist.tcl: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Symbol pins in port order
proc symbol_pins {path} {
    set pins {}
    set numbered 1
    foreach {- attributes} [regexp -all -inline -line {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}\s*$} [read_text $path]] {
        if {![regexp {(?:^|\s)name=(\S+)} $attributes - name]} {
            continue
        }
        if {![regexp {(?:^|\s)sim_pinnumber=(\d+)} $attributes - number]} {
            set numbered 0
            set number 0
        }
        lappend pins [list $number $name]
    }
    if {$numbered} {
        set pins [lsort -integer -index 0 $pins]
    }
    return [lmap pin $pins {lindex $pin 1}]
}

# Words of the .subckt line
proc subckt_line {text cell} {
    set logical {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $logical]} {
            lset logical end "[lindex $logical end] [string range $line 1 end]"
        } else {
            lappend logical $line
        }
    }
    foreach line $logical {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return $words
        }
    }
    return {}
}

# ------------------------------------------------------------------------------
# Arguments and environment
# ------------------------------------------------------------------------------

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: tclsh xschem/netlist.tcl CELL OUTDIR ?SCHDIR?"
}
lassign $argv cell outdir schdir
if {$schdir eq ""} {
    set schdir [file dirname [file normalize [info script]]]
}

set schematic [file normalize [file join $schdir $cell.sch]]
set symbol    [file normalize [file join $schdir $cell.sym]]
set outdir    [file normalize $outdir]
set workdir   [file join $outdir $cell.work]
set log       [file join $workdir xschem.log]
set raw       [file join $workdir $cell.spice]
set netlist   [file join $outdir $cell.spice]

if {![file isfile $schematic]} {
    fail "$cell: schematic $schematic not found"
}
if {![file isfile $symbol]} {
    fail "$cell: symbol $symbol not found"
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "$cell: PDK_ROOT is not set"
}
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
if {![file isfile $rcfile]} {
    fail "$cell: kit xschemrc $rcfile not found"
}
if {[auto_execok xschem] eq ""} {
    fail "$cell: xschem not found on PATH"
}
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    fail "$cell: HOME is not set"
}

# Create ~/.xschem up front, because xschem runs started together race to
# create it and the losers exit without a netlist.
file mkdir [file join $env(HOME) .xschem]

# The kit's xschemrc builds its paths from PDK, so a PDK left over from
# another kit must not reach it.
set env(PDK) ihp-sg13g2

file delete -force $netlist $workdir
file mkdir $workdir

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Keep undo in memory to avoid parallel runs sharing undo files on disk.
set command [list xschem -n -s -q -x -r \
    --rcfile $rcfile \
    --tcl {set lvs_netlist 1; set undo_type memory} \
    -o $workdir -N $cell.spice $schematic]

if {[catch {exec {*}$command >& $log < /dev/null} result options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        fail "$cell: xschem exited with status [lindex $code 2], see $log"
    }
    fail "$cell: xschem failed ([string map {\n { }} $result]), see $log"
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

if {[string first "Tcl_AppInit() error" [read_text $log]] >= 0} {
    fail "$cell: kit xschemrc did not load, see $log"
}
if {![file isfile $raw]} {
    fail "$cell: xschem wrote no netlist, see $log"
}
set text [read_text $raw]

if {[string first "IS MISSING" $text] >= 0} {
    fail "$cell: netlist has instances with missing symbols, see $raw"
}

set header [subckt_line $text $cell]
if {[llength $header] == 0} {
    fail "$cell: netlist has no .subckt $cell line, see $raw"
}
set ports [lrange $header 2 end]
set pins [symbol_pins $symbol]
if {[llength $pins] == 0} {
    fail "$cell: symbol $symbol has no pins"
}
if {$ports ne $pins} {
    fail "$cell: .subckt ports ($ports) differ from symbol pins ($pins)"
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Leave the sch_path comment in place, as SPICE readers take line one as the title.
file rename -force $raw $netlist
file delete -force $workdir
