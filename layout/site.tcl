# ------------------------------------------------------------------------------
# site.tcl             Writes the row site abstract
# ------------------------------------------------------------------------------

source -encoding utf-8 [file join [file dirname [file normalize [info script]]] template.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh layout/site.tcl OUTPUT.lef"
    exit 2
}
irv::site_lef [lindex $argv 0]
