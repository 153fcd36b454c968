# ------------------------------------------------------------------------------
# cells.tcl            Pins, functions and arcs of the characterised cells
# ------------------------------------------------------------------------------
# Each cell lists its supplies, its inputs with the supply that sets their
# swing, its outputs with function and three_state, and its arcs as
# {from to timing_type timing_sense side ?when?}, where side holds the other
# inputs. A side input at x is simulated at 0 and at 1, and the arc's tables
# take the slower state at each point. An arc marked when is written with the
# side state as its when condition. settle_ns is the time left for the output
# to settle after each input edge.

namespace eval cells {
    variable table {
        irv_inv_1 {
            drive     1
            supplies  {VDDH VSS}
            inputs    {A VDDH}
            outputs   {Y {power VDDH function "!A" three_state ""}}
            arcs      {{A Y combinational negative_unate {}}}
            settle_ns 6
        }
        irv_lsup_1 {
            drive         1
            supplies      {VDDL VDDH VSS}
            inputs        {A VDDL}
            outputs       {X {power VDDH function "A" three_state ""}}
            arcs          {{A X combinational positive_unate {}}}
            level_shifter 1
            settle_ns     14
        }
        irv_ebufn_2 {
            drive     2
            supplies  {VDDH VSS}
            inputs    {A VDDH TE_B VDDH}
            outputs   {Z {power VDDH function "A" three_state "TE_B"}}
            arcs      {
                {A    Z combinational       positive_unate {TE_B 0}}
                {TE_B Z three_state_enable  negative_unate {}}
                {TE_B Z three_state_disable positive_unate {}}
            }
            settle_ns 6
        }
        irv_inv_4 {
            drive     4
            supplies  {VDDH VSS}
            inputs    {A VDDH}
            outputs   {Y {power VDDH function "!A" three_state ""}}
            arcs      {{A Y combinational negative_unate {}}}
            settle_ns 6
        }
        irv_buf_2 {
            drive     2
            supplies  {VDDH VSS}
            inputs    {A VDDH}
            outputs   {X {power VDDH function "A" three_state ""}}
            arcs      {{A X combinational positive_unate {}}}
            settle_ns 6
        }
        irv_mux2_1 {
            drive     1
            supplies  {VDDH VSS}
            inputs    {A0 VDDH A1 VDDH S VDDH}
            outputs   {X {power VDDH function "(!S&A0)|(S&A1)" three_state ""}}
            arcs      {
                {A0 X combinational positive_unate {S 0 A1 x}}
                {A1 X combinational positive_unate {S 1 A0 x}}
                {S  X combinational positive_unate {A0 0 A1 1} when}
                {S  X combinational negative_unate {A0 1 A1 0} when}
            }
            settle_ns 6
        }
        irv_tiehi {
            drive     0
            supplies  {VDDH VSS}
            inputs    {}
            outputs   {L_HI {power VDDH function "1" three_state ""}}
            arcs      {}
            settle_ns 0
        }
        irv_tielo {
            drive     0
            supplies  {VDDH VSS}
            inputs    {}
            outputs   {L_LO {power VDDH function "0" three_state ""}}
            arcs      {}
            settle_ns 0
        }
        irv_tap {
            drive     0
            supplies  {VDDH VSS}
            inputs    {}
            outputs   {}
            arcs      {}
            settle_ns 0
        }
        irv_fill_1 {
            drive     0
            supplies  {VDDH VSS}
            inputs    {}
            outputs   {}
            arcs      {}
            settle_ns 0
        }
    }
}

proc cells::names {} {
    variable table
    dict keys $table
}

proc cells::get {cell key} {
    variable table
    if {![dict exists $table $cell]} {
        error "cell $cell is not described in char/cells.tcl"
    }
    set entry [dict get $table $cell]
    if {[dict exists $entry $key]} {
        return [dict get $entry $key]
    }
    if {$key eq "level_shifter"} {
        return 0
    }
    error "cell $cell has no $key in char/cells.tcl"
}
