# ------------------------------------------------------------------------------
# compare.tcl          Study figures against the decks of study/check
# ------------------------------------------------------------------------------

namespace eval check {
    variable tolerance 0.10
}

# Figures printed by a check deck as "name = value", by name
proc check::read_log {path names} {
    if {![file isfile $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} {
            error "$name is printed [expr {[llength $found] / 2}] times in $path"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "$name reads '$value' in $path"
        }
        dict set figures $name $value
    }
    return $figures
}

# Names of the figures that differ by more than the tolerance, each pair given
# in the same order, sweep first
proc check::disagree {sweep deck} {
    variable tolerance
    if {[llength $sweep] != [llength $deck] || ![llength $sweep]} {
        error "the sweep gives [llength $sweep] figures and the deck [llength $deck]"
    }
    set off {}
    foreach {name value} $sweep {other reference} $deck {
        if {![string is double -strict $value] || ![string is double -strict $reference] || $reference == 0} {
            error "$name cannot be compared: '$value' against '$reference'"
        }
        if {abs($value - $reference) > $tolerance * abs($reference) + 1e-9} {
            lappend off $name
        }
    }
    return $off
}
