# ------------------------------------------------------------------------------
# choice.tcl           Winner of the up-converter study
# ------------------------------------------------------------------------------

namespace eval choice {
    variable static_limit_na 5.0
    variable tie             0.02
    variable fields {cell contention idd_low_na idd_high_na rise_ps fall_ps energy_fj area_um2}
}

# Mean delay in ns times the cell's own energy per edge in fJ
proc choice::product {candidate} {
    expr {([dict get $candidate rise_ps] + [dict get $candidate fall_ps]) / 2000.0 * [dict get $candidate energy_fj]}
}

# Why a candidate cannot win, or "" when it may
proc choice::excluded {candidate} {
    variable fields
    variable static_limit_na
    foreach field $fields {
        if {![dict exists $candidate $field] || [dict get $candidate $field] eq ""} {
            error "[expr {[dict exists $candidate cell] ? [dict get $candidate cell] : {a candidate}}] has no $field"
        }
    }
    set cell [dict get $candidate cell]
    switch -- [dict get $candidate contention] {
        pass    {}
        fail    { return "fails the contention case" }
        default { error "$cell: contention reads '[dict get $candidate contention]'" }
    }
    foreach field {idd_low_na idd_high_na} {
        set value [dict get $candidate $field]
        if {![string is double -strict $value] || $value < 0} {
            error "$cell: $field reads '$value'"
        }
        if {$value >= $static_limit_na} {
            return [format "draws %.3g nA (%s), not less than %g nA" $value $field $static_limit_na]
        }
    }
    foreach field {rise_ps fall_ps} {
        set value [dict get $candidate $field]
        if {$value eq "no switch"} {
            return "does not switch at the choice point"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "$cell: $field reads '$value'"
        }
    }
    foreach field {energy_fj area_um2} {
        set value [dict get $candidate $field]
        if {![string is double -strict $value] || $value <= 0} {
            error "$cell: $field reads '$value'"
        }
    }
    return ""
}

# Every candidate with its product and verdict, best first, then the excluded
proc choice::rank {candidates} {
    variable tie
    if {![llength $candidates]} {
        error "no candidate to choose from"
    }
    set eligible {}
    set out {}
    set seen {}
    foreach candidate $candidates {
        set reason [excluded $candidate]
        set cell [dict get $candidate cell]
        if {$cell in $seen} {
            error "$cell is given twice"
        }
        lappend seen $cell
        if {$reason eq ""} {
            lappend eligible [dict merge $candidate [dict create product [product $candidate]]]
        } else {
            lappend out [dict merge $candidate [dict create product "" verdict $reason]]
        }
    }
    if {![llength $eligible]} {
        error "no candidate meets the contention and static conditions"
    }

    set eligible [lsort -command {apply {{a b} {
        expr {[dict get $a product] < [dict get $b product] ? -1 : [dict get $a product] > [dict get $b product]}
    }}} $eligible]
    set best [dict get [lindex $eligible 0] product]

    # A tie within 2 percent of the lowest product goes to the smaller area. The
    # bound is widened by 1e-9 of itself, so exactly 2 percent counts as a tie.
    set tied {}
    set rest {}
    foreach candidate $eligible {
        if {[dict get $candidate product] <= $best * (1 + $tie) * (1 + 1e-9)} {
            lappend tied $candidate
        } else {
            lappend rest $candidate
        }
    }
    set tied [lsort -command {apply {{a b} {
        set area [expr {[dict get $a area_um2] - [dict get $b area_um2]}]
        if {$area != 0} {
            return [expr {$area < 0 ? -1 : 1}]
        }
        expr {[dict get $a product] < [dict get $b product] ? -1 : [dict get $a product] > [dict get $b product]}
    }}} $tied]

    set ranked {}
    foreach candidate $tied {
        set verdict [expr {[llength $ranked] ? "ties within 2 percent, larger area" : "winner"}]
        lappend ranked [dict set candidate verdict $verdict]
    }
    foreach candidate $rest {
        lappend ranked [dict set candidate verdict "higher product"]
    }
    return [concat $ranked $out]
}

proc choice::winner {candidates} {
    dict get [lindex [rank $candidates] 0] cell
}
