#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# sweep.tcl            Figures of the up-converter study
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval sweep {
    variable root             [file dirname [file dirname [file normalize [info script]]]]
    variable usage            {usage: tclsh study/sweep.tcl ?-jobs N? ?-kinds LIST? ?-corners LIST? ?-netlists DIR? ?-work DIR? ?-out DIR? ?-ngspice COMMAND? CELL ...}

    variable ports            {A X VDDL VDDH VSS}
    variable reference        sg13g2_LevelUp
    variable reference_ports  {vdd iovdd vss i o}
    variable kinds            {converts transient static transfer vddl_off}
    variable no_switch        "no switch"
    variable not_settled      "not settled"

    # A goes from 0 to VDDL in edge_ps (30 ps from 20 to 80 percent), the edge
    # of the kit's sg13g2_inv_1 driving a converter input at tt and 1.2 V.
    # The measured pulse follows one falling edge at start_ns.
    variable edge_ps          50
    variable start_ns         2
    variable half_ns          60
    variable late_ns          10
    variable step_ps          10
    variable settle           0.001

    # Sweeps at the typical and slow corners
    variable corners          {tt 25 ss 125}
    variable loads_ff         {5 20 100 500 1000}
    variable vddls            {0.9 1.0 1.08 1.2 1.32}
    variable vddl_nominal     1.2
    variable vddh_nominal     3.3
    variable load_nominal     20

    # Lowest converting VDDL
    variable lowest_range     {0.20 1.32}
    variable lowest_step      0.01

    # DC transfer
    variable dc_step          0.005
    variable curve_step       0.02

    # Static current, averaged over the end of the run
    variable static_us        100
    variable static_late_us   10

    # VDDL off: corner, temperature, VDDH and VDDL
    variable off_conditions   {
        tt  25 3.3 1.2
        ss 125 3.0 1.08
        sf -40 3.6 1.08
        ss -40 3.3 1.2
        fs  25 3.3 1.2
    }
    variable off_settle_us    1
    variable off_fall_us      1
    variable off_times        {1us 1e-6 10ms 1e-2 1s 1}
    variable off_tmax         1m
    variable gmin             1e-18
    variable gmin_check       {sf -40 high}

    variable options
    variable netlists         {}
    variable generated        ""
    variable cases_run        0
    variable written          {}
    variable lowest_found

    variable needs            {
        transient {corner temp vddl vddh load_ff}
        converts  {corner temp vddl vddh load_ff}
        static    {corner temp vddl vddh state}
        transfer  {corner temp vddl vddh}
        vddl_off  {corner temp vddl vddh state gmin}
    }

    variable transient_figures {rise_ps fall_ps rise_slew_ps fall_slew_ps
        e_vddh_rise_fj e_vddh_fall_fj e_vddl_rise_fj e_vddl_fall_fj load_fj}
    variable static_figures   {iddh_na iddl_na x_v}
    variable transfer_figures {threshold_up_v threshold_down_v}
    variable off_figures      {iddh_1us_ua x_1us_v x_1us_state iddh_10ms_ua x_10ms_v x_10ms_state
        iddh_1s_ua x_1s_v x_1s_state}
}

source -encoding utf-8 [file join $::sweep::root study pool.tcl]

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

interp alias {} sweep::read_text {} pool::read_text
interp alias {} sweep::write_text {} pool::write_text

proc sweep::project_path {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc sweep::kit_path {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) ihp-sg13g2 {*}$args
}

proc sweep::reference_netlist {} {
    kit_path libs.ref sg13g2_io spice sg13g2_io.spi
}

# Ports of .subckt CELL in a netlist
proc sweep::subckt_ports {path cell} {
    if {![file isfile $path]} {
        error "$cell: netlist $path not found"
    }
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "$cell: $path has no .subckt $cell"
}

proc sweep::check_netlist {cell path} {
    variable reference
    if {$cell eq $reference} {
        set wanted $::sweep::reference_ports
    } else {
        set wanted $::sweep::ports
    }
    set found [subckt_ports $path $cell]
    if {$found ne $wanted} {
        error "$cell: ports are ($found), not ($wanted)"
    }
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc sweep::seconds {value} {
    format %.9g $value
}

proc sweep::case_name {kind conditions} {
    set name [format %s_%s [dict get $conditions corner] [string map {- m} [dict get $conditions temp]]]
    append name _vddl[format %.2f [dict get $conditions vddl]]
    if {$kind in {transient converts}} {
        append name _[dict get $conditions load_ff]ff
    }
    if {[dict exists $conditions state]} {
        append name _[dict get $conditions state]
    }
    if {$kind eq "vddl_off"} {
        append name _gmin[dict get $conditions gmin]
    }
    return $name
}

proc sweep::title {kind cell conditions} {
    set words [list * sweep $kind $cell]
    foreach key [dict get $::sweep::needs $kind] {
        lappend words $key=[dict get $conditions $key]
    }
    join $words " "
}

proc sweep::deck_head {kind cell netlist conditions} {
    variable reference
    set corner [dict get $conditions corner]
    set lines [list [title $kind $cell $conditions]]
    lappend lines ".lib [kit_path libs.tech ngspice models cornerMOShv.lib] mos_$corner"
    if {$cell eq $reference} {
        lappend lines ".lib [kit_path libs.tech ngspice models cornerMOSlv.lib] mos_$corner"
    }
    lappend lines ".temp [dict get $conditions temp]" ".include $netlist"
    return $lines
}

proc sweep::dut {cell} {
    if {$cell eq $::sweep::reference} {
        return "xdut vddl vddh 0 a x $cell"
    }
    return "xdut a x vddl vddh 0 $cell"
}

proc sweep::deck {kind cell netlist conditions} {
    if {![dict exists $::sweep::needs $kind]} {
        error "unknown kind '$kind'"
    }
    foreach key [dict get $::sweep::needs $kind] {
        if {![dict exists $conditions $key]} {
            error "$kind: condition $key missing"
        }
    }
    set lines [deck_head $kind $cell $netlist $conditions]
    switch -- $kind {
        transient - converts {lappend lines {*}[transient_deck $cell $conditions]}
        static               {lappend lines {*}[static_deck $cell $conditions]}
        transfer             {lappend lines {*}[transfer_deck $cell $conditions]}
        vddl_off             {lappend lines {*}[off_deck $cell $conditions]}
    }
    lappend lines .end
    return "[join $lines \n]\n"
}

proc sweep::transient_deck {cell conditions} {
    variable start_ns
    variable half_ns
    variable late_ns
    variable edge_ps
    variable step_ps

    set t0 [expr {$start_ns + $half_ns}]
    set t1 [expr {$start_ns + 2 * $half_ns}]
    set t2 [expr {$start_ns + 3 * $half_ns}]
    set edge [expr {$edge_ps / 1000.0}]
    set first_ramp [expr {$start_ns + $edge}]
    set rise_ramp [expr {$t0 + $edge}]
    set fall_ramp [expr {$t1 + $edge}]
    set rise_late [expr {$t1 - $late_ns}]
    set fall_late [expr {$t2 - $late_ns}]

    set lines [list \
        ".param vddl=[dict get $conditions vddl] vddh=[dict get $conditions vddh] cload=[dict get $conditions load_ff]f" \
        "* Gear integration, since trapezoidal steps make the supply currents ring" \
        ".option abstol=1e-15 method=gear" \
        "" \
        [dut $cell] \
        "vddh vddh 0 {vddh}" \
        "vddl vddl 0 {vddl}" \
        "* A falls once before the measured pulse, so that the latch enters it in a" \
        "* state reached by a transient and not by the operating point alone" \
        "va   a    0 pwl(0 {vddl} ${start_ns}n {vddl} ${first_ramp}n 0 ${t0}n 0 ${rise_ramp}n {vddl} ${t1}n {vddl} ${fall_ramp}n 0)" \
        "cx   x    0 {cload}" \
        "" \
        ".tran ${step_ps}p ${t2}n 0 ${step_ps}p" \
        "" \
        "* Delays and slews" \
        ".meas tran rise_s trig v(a) val={vddl/2} rise=1 td=${t0}n targ v(x) val={vddh/2} rise=1 td=${t0}n" \
        ".meas tran fall_s trig v(a) val={vddl/2} fall=1 td=${t1}n targ v(x) val={vddh/2} fall=1 td=${t1}n" \
        ".meas tran rise_slew_s trig v(x) val={0.2*vddh} rise=1 td=${t0}n targ v(x) val={0.8*vddh} rise=1 td=${t0}n" \
        ".meas tran fall_slew_s trig v(x) val={0.8*vddh} fall=1 td=${t1}n targ v(x) val={0.2*vddh} fall=1 td=${t1}n" \
        "" \
        "* Switching and settling within each half period" \
        ".meas tran high_s when v(x)={0.9*vddh} rise=1 td=${t0}n" \
        ".meas tran low_s when v(x)={0.1*vddh} fall=1 td=${t1}n" \
        ".meas tran x_rise_late find v(x) at=${rise_late}n" \
        ".meas tran x_fall_late find v(x) at=${fall_late}n" \
        ".meas tran x_rise_end find v(x) at=${t1}n" \
        ".meas tran x_fall_end find v(x) at=${t2}n" \
        "" \
        "* Supply charge per edge and static current at the end of its window" \
        ".meas tran q_vddh_rise integ i(vddh) from=${t0}n to=${t1}n" \
        ".meas tran q_vddh_fall integ i(vddh) from=${t1}n to=${t2}n" \
        ".meas tran q_vddl_rise integ i(vddl) from=${t0}n to=${t1}n" \
        ".meas tran q_vddl_fall integ i(vddl) from=${t1}n to=${t2}n" \
        ".meas tran i_vddh_rise avg i(vddh) from=${rise_late}n to=${t1}n" \
        ".meas tran i_vddh_fall avg i(vddh) from=${fall_late}n to=${t2}n" \
        ".meas tran i_vddl_rise avg i(vddl) from=${rise_late}n to=${t1}n" \
        ".meas tran i_vddl_fall avg i(vddl) from=${fall_late}n to=${t2}n" \
        "" \
        "* Conditions" \
        ".meas tran vddl_v param='vddl'" \
        ".meas tran vddh_v param='vddh'" \
        ".meas tran load_f param='cload'"]
    return $lines
}

proc sweep::state_source {state held} {
    variable start_ns
    variable edge_ps
    set ramp [expr {$start_ns + $edge_ps / 1000.0}]
    switch -- $state {
        high {return "va   a    0 pwl(0 0 ${start_ns}n 0 ${ramp}n $held)"}
        low  {return "va   a    0 pwl(0 {vddl} ${start_ns}n {vddl} ${ramp}n 0)"}
    }
    error "unknown input state '$state'"
}

# The state is reached from the other one by a transient, because a latch
# has no single operating point to start from.
proc sweep::static_deck {cell conditions} {
    variable static_us
    variable static_late_us
    set late [expr {$static_us - $static_late_us}]
    list \
        ".param vddl=[dict get $conditions vddl] vddh=[dict get $conditions vddh]" \
        "* Gear integration, since trapezoidal steps make the supply currents ring" \
        ".option abstol=1e-15 method=gear" \
        "" \
        [dut $cell] \
        "vddh vddh 0 {vddh}" \
        "vddl vddl 0 {vddl}" \
        [state_source [dict get $conditions state] "{vddl}"] \
        "" \
        ".tran 10p ${static_us}u 0 1u" \
        ".meas tran i_vddh avg i(vddh) from=${late}u to=${static_us}u" \
        ".meas tran i_vddl avg i(vddl) from=${late}u to=${static_us}u" \
        ".meas tran x_end find v(x) at=${static_us}u" \
        ".meas tran vddh_v param='vddh'"
}

# One continuous sweep takes A from 0 to VDDL, back to 0 and up again, so
# each point starts from the last and a latch keeps its state. The down curve
# is the first fall and the up curve the second rise, both from states that
# the sweep reached and not from an operating point alone.
proc sweep::transfer_deck {cell conditions} {
    variable dc_step
    set vddl [dict get $conditions vddl]
    set turn [format %.6g [expr {2 * $vddl}]]
    list \
        ".param vddl=$vddl vddh=[dict get $conditions vddh]" \
        "" \
        [dut $cell] \
        "vddh vddh 0 {vddh}" \
        "vddl vddl 0 {vddl}" \
        "vs   s    0 0" \
        "ba   a    0 v=min(v(s), max($turn-v(s), v(s)-$turn))" \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=7" \
        "dc vs 0 [format %.6g [expr {3 * $vddl}]] $dc_step" \
        "wrdata curve.txt v(a) v(x) v(vddh) v(vddl)" \
        ".endc"
}

proc sweep::off_deck {cell conditions} {
    variable off_settle_us
    variable off_fall_us
    variable off_times
    variable off_tmax

    set fall [expr {$off_settle_us * 1e-6}]
    set zero [expr {$fall + $off_fall_us * 1e-6}]
    set stop [seconds [expr {$zero + 1.001}]]
    set held "{vddl} [seconds $fall] {vddl} [seconds $zero] 0"
    set lines [list \
        ".param vddl=[dict get $conditions vddl] vddh=[dict get $conditions vddh]" \
        "* With VDDL at 0 V the latch is held or moved by femtoamp leakage, which" \
        "* ngspice's default gmin (1 pS on every node) would outweigh, so gmin is lowered." \
        "* Gear integration, since trapezoidal steps make the supply currents ring." \
        "* The currents at 1 us and 10 ms are picoamps on a drifting node, which the" \
        "* default reltol leaves 10 to 20 percent high, so reltol is 1e-5." \
        ".option gmin=[dict get $conditions gmin] abstol=1e-15 reltol=1e-5 method=gear" \
        "" \
        [dut $cell] \
        "vddh vddh 0 {vddh}" \
        "vddl vddl 0 pwl(0 $held)" \
        [state_source [dict get $conditions state] $held] \
        "" \
        "* The step grows to $off_tmax once VDDL is off" \
        ".tran 1n $stop 0 $off_tmax"]
    foreach {label delay} $off_times {
        set at [seconds [expr {$zero + $delay}]]
        lappend lines ".meas tran x_$label find v(x) at=$at" ".meas tran i_$label find i(vddh) at=$at"
    }
    lappend lines ".meas tran vddh_v param='vddh'"
    return $lines
}

# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

proc sweep::number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

# ngspice's errors stop the run, except the failed measures that are allowed
proc sweep::log_text {log allowed} {
    if {![file isfile $log]} {
        error "no log $log"
    }
    set text [read_text $log]
    set failed {}
    foreach line [split $text \n] {
        if {[regexp {^Error: measure\s+(\S+)} $line -> name]} {
            if {$name ni $allowed} {
                error "measure $name failed in $log"
            }
            lappend failed $name
        } elseif {[regexp -nocase {^\s*(error|fatal)\M|timestep too small|simulation\(s\) aborted} $line]} {
            error "ngspice reports '[string trim $line]' in $log"
        }
    }
    list $text $failed
}

# Values of the named measures, with "failed" for a failed one
proc sweep::measures {log names allowed} {
    lassign [log_text $log $allowed] text failed
    set sections [regexp -all -inline -line {^\s*Measurements for Transient Analysis\s*$} $text]
    if {[llength $sections] != 1} {
        error "no single measurement section in $log"
    }
    set section [string range $text [string first [lindex $sections 0] $text] end]
    regexp {^(.*?)\n\s*Total analysis time} $section -> section

    set values {}
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)} $section] {
        if {$name ni $names} {
            error "unexpected measure $name in $log"
        }
        if {[dict exists $values $name]} {
            error "$name is reported twice in $log"
        }
        if {![number $value]} {
            error "$name reads '$value' in $log"
        }
        dict set values $name $value
    }
    foreach name $failed {
        if {[dict exists $values $name]} {
            error "$name is reported twice in $log"
        }
        dict set values $name failed
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$name is missing from $log"
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc sweep::figures {kind log} {
    switch -- $kind {
        transient {transient_figures $log}
        converts  {dict create converts [expr {[dict get [transient_figures $log] rise_ps] ne $::sweep::no_switch}]}
        static    {static_figures $log}
        transfer  {transfer_figures $log}
        vddl_off  {off_figures $log}
        default   {error "unknown kind '$kind'"}
    }
}

# Energy in fJ drawn from a supply over a window, less its static current
proc sweep::edge_energy_fj {supply_v charge_c current_a window_s} {
    expr {-$supply_v * ($charge_c - $current_a * $window_s) * 1e15}
}

# Energy in fJ that the load takes from VDDH on the rising edge
proc sweep::load_energy_fj {load_ff vddh_v} {
    expr {$load_ff * $vddh_v * $vddh_v}
}

# The cell's own VDDH energy per edge. The drawn energy of the rising edge
# holds the load's part, and the falling edge draws nothing for the load.
proc sweep::own_energy_fj {figures edge} {
    set drawn [dict get $figures e_vddh_${edge}_fj]
    if {$drawn in [list $::sweep::no_switch $::sweep::not_settled]} {
        return $drawn
    }
    if {$edge eq "rise"} {
        return [format %.1f [expr {$drawn - [dict get $figures load_fj]}]]
    }
    return $drawn
}

proc sweep::transient_figures {log} {
    variable start_ns
    variable half_ns
    variable no_switch
    variable settle

    set switching {rise_s fall_s rise_slew_s fall_slew_s high_s low_s}
    set names [concat $switching {x_rise_late x_fall_late x_rise_end x_fall_end q_vddh_rise q_vddh_fall q_vddl_rise q_vddl_fall
        i_vddh_rise i_vddh_fall i_vddl_rise i_vddl_fall vddl_v vddh_v load_f}]
    set values [measures $log $names $switching]
    foreach name $names {
        set $name [dict get $values $name]
    }
    set t1 [expr {($start_ns + 2 * $half_ns) * 1e-9}]
    set t2 [expr {($start_ns + 3 * $half_ns) * 1e-9}]
    set window [expr {$half_ns * 1e-9}]

    # X must follow both edges within the half period
    set switched [expr {"failed" ni [list $rise_s $fall_s $high_s $low_s]}]
    if {$switched && ($high_s > $t1 || $low_s > $t2)} {
        set switched 0
    }
    if {!$switched} {
        set figures {}
        foreach name $::sweep::transient_figures {
            dict set figures $name $no_switch
        }
        return $figures
    }
    foreach name {rise_slew_s fall_slew_s} {
        if {[set $name] eq "failed"} {
            error "$name failed although X switched in $log"
        }
    }
    foreach name {rise_s fall_s rise_slew_s fall_slew_s} {
        if {[set $name] < 0} {
            error "$name is negative ([set $name] s) in $log"
        }
    }
    if {$x_rise_end < (1 - $settle) * $vddh_v || $x_fall_end > $settle * $vddh_v} {
        error "X does not settle within [expr {$settle * 100}] percent of VDDH by the next edge in $log"
    }

    set figures [dict create \
        rise_ps         [format %.1f [expr {$rise_s * 1e12}]] \
        fall_ps         [format %.1f [expr {$fall_s * 1e12}]] \
        rise_slew_ps    [format %.1f [expr {$rise_slew_s * 1e12}]] \
        fall_slew_ps    [format %.1f [expr {$fall_slew_s * 1e12}]]]

    # An edge whose X still moves in the window of the static current would
    # have part of its switching current taken for static current.
    foreach edge {rise fall} rail [list $vddh_v 0] {
        set settled [expr {abs([set x_${edge}_late] - $rail) <= $settle * $vddh_v}]
        foreach supply {vddh vddl} {
            set name e_${supply}_${edge}_fj
            if {$settled} {
                dict set figures $name [format %.1f [edge_energy_fj [set ${supply}_v] \
                    [set q_${supply}_${edge}] [set i_${supply}_${edge}] $window]]
            } else {
                dict set figures $name $::sweep::not_settled
            }
        }
    }
    dict set figures load_fj [format %.1f [load_energy_fj [expr {$load_f * 1e15}] $vddh_v]]
    set ordered {}
    foreach name $::sweep::transient_figures {
        dict set ordered $name [dict get $figures $name]
    }
    return $ordered
}

# Currents drawn from each supply, in nA. No reading is taken as zero.
proc sweep::static_figures {log} {
    set values [measures $log {i_vddh i_vddl x_end vddh_v} {}]
    foreach {name supply} {i_vddh VDDH i_vddl VDDL} {
        if {[dict get $values $name] == 0} {
            error "the $supply current reads exactly zero in $log"
        }
    }
    dict create \
        iddh_na [format %.4g [expr {-[dict get $values i_vddh] * 1e9}]] \
        iddl_na [format %.4g [expr {-[dict get $values i_vddl] * 1e9}]] \
        x_v     [format %.3f [dict get $values x_end]]
}

proc sweep::x_state {x_v vddh_v} {
    if {$x_v > 0.9 * $vddh_v} {
        return high
    }
    if {$x_v < 0.1 * $vddh_v} {
        return low
    }
    return between
}

proc sweep::off_figures {log} {
    variable off_times
    set names {vddh_v}
    foreach {label -} $off_times {
        lappend names x_$label i_$label
    }
    set values [measures $log $names {}]
    set vddh [dict get $values vddh_v]
    set figures {}
    foreach {label -} $off_times {
        set x [dict get $values x_$label]
        dict set figures iddh_${label}_ua [format %.4g [expr {-[dict get $values i_$label] * 1e6}]]
        dict set figures x_${label}_v [format %.3f $x]
        dict set figures x_${label}_state [x_state $x $vddh]
    }
    return $figures
}

# The down and up curves of the sweep that wrdata wrote, as points of A, X,
# VDDH and VDDL, checked against the sweep of the deck
proc sweep::read_curves {path} {
    variable dc_step
    if {![file isfile $path]} {
        error "no curve $path"
    }
    set lines [split [string trim [read_text $path]] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {v-sweep v(a) v(x) v(vddh) v(vddl)}} {
        error "$path does not have the columns of the transfer deck"
    }
    set points {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "unreadable line '$line' in $path"
        }
        foreach field $fields {
            if {![number $field]} {
                error "unreadable line '$line' in $path"
            }
        }
        lappend points $fields
    }
    if {![llength $points]} {
        error "$path holds no points"
    }
    set vddl [lindex $points 0 4]
    set steps [expr {round($vddl / $dc_step)}]
    if {$steps < 1 || [llength $points] != 3 * $steps + 1} {
        error "$path is not a sweep of A up, down and up between 0 and $vddl V in steps of $dc_step V"
    }
    foreach index [list 0 $steps [expr {2 * $steps}] [expr {3 * $steps}]] wanted [list 0 $vddl 0 $vddl] {
        if {abs([lindex $points $index 1] - $wanted) > 1e-6} {
            error "$path is not a sweep of A up, down and up between 0 and $vddl V in steps of $dc_step V"
        }
    }
    set curves {}
    foreach direction {down up} first [list $steps [expr {2 * $steps}]] {
        dict set curves $direction [lmap point [lrange $points $first [expr {$first + $steps}]] {lrange $point 1 end}]
    }
    return $curves
}

# A where X crosses half of VDDH in the direction of the sweep, or no switch
proc sweep::threshold {points direction} {
    set half [expr {[lindex $points 0 2] / 2.0}]
    set previous {}
    foreach point $points {
        lassign $point a x
        if {[llength $previous]} {
            lassign $previous a0 x0
            if {($direction eq "up" && $x0 < $half && $x >= $half)
                    || ($direction eq "down" && $x0 >= $half && $x < $half)} {
                return [format %.3f [expr {$a0 + ($a - $a0) * ($half - $x0) / ($x - $x0)}]]
            }
        } elseif {($direction eq "up") != ($x < $half)} {
            return $::sweep::no_switch
        }
        set previous $point
    }
    return $::sweep::no_switch
}

proc sweep::transfer_figures {log} {
    variable curve_step
    log_text $log {}
    set curves [read_curves [file join [file dirname $log] curve.txt]]
    set figures {}
    foreach direction {up down} {
        set points [dict get $curves $direction]
        dict set figures threshold_${direction}_v [threshold $points $direction]
        set curve {}
        foreach point $points {
            lassign $point a x
            set millivolts [expr {round($a * 1000)}]
            if {$millivolts % round($curve_step * 1000) == 0} {
                lappend curve [format %.2f [expr {$millivolts / 1000.0}]] [format %.3f $x]
            }
        }
        dict set figures curve_$direction $curve
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Worst of a list
# ------------------------------------------------------------------------------

# The greatest value, where no switch is greater than any number and a tie
# keeps the first
proc sweep::worst {values} {
    set found [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$found eq $::sweep::no_switch} {
            break
        }
        if {$value eq $::sweep::no_switch || $value > $found} {
            set found $value
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc sweep::spiceinit {} {
    format "osdi '%s'\nosdi '%s'\nset num_threads=1\n" \
        [kit_path libs.tech ngspice osdi psp103.osdi] [kit_path libs.tech ngspice osdi psp103_nqs.osdi]
}

# Figures of each case, a dict of cell and conditions, in the order given
proc sweep::run_cases {kind cases} {
    variable options
    variable netlists
    set jobs {}
    set folders {}
    foreach case $cases {
        set cell [dict get $case cell]
        set conditions [dict get $case conditions]
        set folder [file join $options(work) $kind $cell [case_name $kind $conditions]]
        file delete -force $folder
        file mkdir $folder
        write_text [file join $folder .spiceinit] [spiceinit]
        write_text [file join $folder run.sp] [deck $kind $cell [dict get $netlists $cell] $conditions]
        lappend jobs [dict create folder $folder reader [list sweep::figures $kind]]
        lappend folders $folder
    }
    set results [pool::run $jobs $options(jobs) $options(ngspice)]
    incr ::sweep::cases_run [llength $jobs]
    lmap folder $folders {dict get $results $folder}
}

proc sweep::steps_for {points} {
    set steps 0
    while {(1 << $steps) < $points} {
        incr steps
    }
    return $steps
}

proc sweep::lowest_volts {index} {
    variable lowest_range
    format %.2f [expr {[lindex $lowest_range 0] + $index * $::sweep::lowest_step}]
}

# Lowest converting VDDL of each cell and corner, by bisection in lockstep
proc sweep::lowest {cells corners} {
    variable lowest_range
    variable lowest_step
    variable vddh_nominal
    variable load_nominal

    lassign $lowest_range bottom top
    set last [expr {round(($top - $bottom) / $lowest_step)}]
    set steps [steps_for [expr {$last + 1}]]
    set keys {}
    foreach cell $cells {
        foreach {corner temp} $corners {
            lappend keys [list $cell $corner $temp]
        }
    }
    set convert [list apply {{keys indices} {
        set cases {}
        foreach key $keys index $indices {
            lassign $key cell corner temp
            lappend cases [dict create cell $cell conditions [dict create corner $corner temp $temp \
                vddl [lowest_volts $index] vddh $::sweep::vddh_nominal load_ff $::sweep::load_nominal]]
        }
        lmap figures [run_cases converts $cases] {dict get $figures converts}
    } ::sweep}]

    # Both ends, then a fixed number of steps
    set ends [{*}$convert [concat $keys $keys] [concat [lrepeat [llength $keys] $last] [lrepeat [llength $keys] 0]]]
    set open {}
    set found {}
    foreach key $keys top_converts [lrange $ends 0 [llength $keys]-1] bottom_converts [lrange $ends [llength $keys] end] {
        if {!$top_converts} {
            dict set found $key $::sweep::no_switch
        } elseif {$bottom_converts} {
            error "[lindex $key 0] converts at [lowest_volts 0] V at [lrange $key 1 2] C: range too narrow"
        } else {
            dict set open $key [list 0 $last]
        }
    }
    for {set step 0} {$step < $steps && [dict size $open]} {incr step} {
        set middles [lmap {key range} $open {expr {([lindex $range 0] + [lindex $range 1]) / 2}}]
        set verdicts [{*}$convert [dict keys $open] $middles]
        foreach key [dict keys $open] middle $middles verdict $verdicts {
            lassign [dict get $open $key] low high
            if {$verdict} {
                set high $middle
            } else {
                set low $middle
            }
            dict set open $key [list $low $high]
        }
    }
    dict for {key range} $open {
        lassign $range low high
        if {$high - $low != 1} {
            error "bisection left [lowest_volts $low] to [lowest_volts $high] V open after $steps steps"
        }
        dict set found $key [lowest_volts $high]
    }
    list $steps [lmap key $keys {list {*}$key [dict get $found $key]}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# The commit of the sources, marked when the work tree differs from it
proc sweep::source_commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=7 HEAD} commit]} {
        error "the commit of the sources cannot be read: $commit"
    }
    if {[catch {exec git -C $root status --porcelain -- xschem layout study/sweep.tcl study/pool.tcl} changes]} {
        error "the state of the work tree cannot be read: $changes"
    }
    if {$changes ne ""} {
        return "commit $commit with local changes"
    }
    return "commit $commit"
}

proc sweep::write_csv {name notes columns rows} {
    variable options
    set path [file join $options(out) $name]
    set lines [list "# $::sweep::generated"]
    foreach note $notes {
        lappend lines "# $note"
    }
    lappend lines [join $columns ,]
    foreach row $rows {
        lappend lines [join [lmap column $columns {dict get $row $column}] ,]
    }
    file mkdir [file dirname $path]
    write_text $path.new "[join $lines \n]\n"
    file rename -force $path.new $path
    lappend ::sweep::written [project_path $path]
}

# ------------------------------------------------------------------------------
# Kinds
# ------------------------------------------------------------------------------

proc sweep::run_lowest {} {
    variable options
    lassign [lowest $options(cells) $options(sweep_corners)] steps found
    set rows {}
    foreach entry $found {
        lassign $entry cell corner temp vddl
        lappend rows [dict create cell $cell corner $corner temp_c $temp vddh_v $::sweep::vddh_nominal \
            load_ff $::sweep::load_nominal range_v [join $::sweep::lowest_range -] steps $steps lowest_vddl_v $vddl]
        dict set ::sweep::lowest_found [list $cell $corner] $vddl
    }
    write_csv lowest.csv {} {cell corner temp_c vddh_v load_ff range_v steps lowest_vddl_v} $rows
    return $rows
}

proc sweep::transient_points {} {
    variable vddl_nominal
    variable load_nominal
    set points {}
    foreach load $::sweep::loads_ff {
        lappend points [list $vddl_nominal $load]
    }
    foreach vddl $::sweep::vddls {
        if {$vddl != $vddl_nominal} {
            lappend points [list $vddl $load_nominal]
        }
    }
    return $points
}

# The columns of a CSV row that a case's conditions give, with the named extras
proc sweep::case_row {case args} {
    set conditions [dict get $case conditions]
    set row [dict create cell [dict get $case cell] corner [dict get $conditions corner] \
        temp_c [dict get $conditions temp] vddl_v [dict get $conditions vddl] vddh_v [dict get $conditions vddh]]
    foreach name $args {
        dict set row $name [dict get $conditions $name]
    }
    return $row
}

proc sweep::run_transient {} {
    variable options
    set cases {}
    foreach cell $options(cells) {
        foreach {corner temp} $options(sweep_corners) {
            foreach point [transient_points] {
                lassign $point vddl load
                lappend cases [dict create cell $cell conditions [dict create corner $corner temp $temp \
                    vddl $vddl vddh $::sweep::vddh_nominal load_ff $load]]
            }
        }
    }
    set rows {}
    foreach case $cases figures [run_cases transient $cases] {
        lappend rows [dict merge [case_row $case load_ff] $figures]
    }
    check_lowest $rows
    set notes [list "Energies are drawn from each supply per edge, load included. The cell's own energy\
        is e_vddh_rise_fj - load_fj on the rising edge and e_vddh_fall_fj on the falling edge." \
        "An energy reads not settled where X was not yet within 0.1 percent of its rail when the last\
        $::sweep::late_ns ns of the half period began, over which the static current is averaged."]
    write_csv sweep.csv $notes [concat {cell corner temp_c vddl_v vddh_v load_ff} $::sweep::transient_figures] $rows
    return $rows
}

# Every point of the VDDL sweep below the lowest converting VDDL reads no
# switch, and every point at or above it switches.
proc sweep::check_lowest {rows} {
    if {![info exists ::sweep::lowest_found]} {
        return
    }
    foreach row $rows {
        set key [list [dict get $row cell] [dict get $row corner]]
        if {[dict get $row load_ff] != $::sweep::load_nominal || ![dict exists $::sweep::lowest_found $key]} {
            continue
        }
        set lowest [dict get $::sweep::lowest_found $key]
        set vddl [dict get $row vddl_v]
        set expected [expr {$lowest ne $::sweep::no_switch && $vddl >= $lowest - 1e-6}]
        if {([dict get $row rise_ps] ne $::sweep::no_switch) != $expected} {
            error "[lindex $key 0] at [lindex $key 1] and VDDL $vddl V disagrees with its lowest converting VDDL ($lowest)"
        }
    }
}

proc sweep::run_static {} {
    variable options
    set cases {}
    foreach cell $options(cells) {
        foreach {corner temp} $options(sweep_corners) {
            foreach vddl $::sweep::vddls {
                foreach state {low high} {
                    lappend cases [dict create cell $cell conditions [dict create corner $corner temp $temp \
                        vddl $vddl vddh $::sweep::vddh_nominal state $state]]
                }
            }
        }
    }
    set rows {}
    foreach case $cases figures [run_cases static $cases] {
        lappend rows [dict merge [case_row $case state] $figures]
    }
    write_csv static.csv {} [concat {cell corner temp_c vddl_v vddh_v state} $::sweep::static_figures] $rows
    return $rows
}

proc sweep::run_transfer {} {
    variable options
    set cases {}
    foreach cell $options(cells) {
        foreach {corner temp} $options(sweep_corners) {
            foreach vddl $::sweep::vddls {
                lappend cases [dict create cell $cell conditions [dict create corner $corner temp $temp \
                    vddl $vddl vddh $::sweep::vddh_nominal]]
            }
        }
    }
    set rows {}
    set curves {}
    foreach case $cases figures [run_cases transfer $cases] {
        set row [case_row $case]
        lappend rows [dict merge $row [dict filter $figures key threshold_*]]

        # Both directions share their A points
        set down [dict create {*}[dict get $figures curve_down]]
        foreach {a x} [dict get $figures curve_up] {
            lappend curves [dict merge $row [dict create a_v $a x_up_v $x x_down_v [dict get $down $a]]]
        }
    }
    write_csv transfer.csv {} [concat {cell corner temp_c vddl_v vddh_v} $::sweep::transfer_figures] $rows
    write_csv transfer_curves.csv {} {cell corner vddl_v a_v x_up_v x_down_v} $curves
    return $rows
}

# Cases of the corners asked for, and the gmin check: the first cell's case
# at the condition and state of gmin_check (or its first case), repeated at a
# tenth of the gmin
proc sweep::run_off {} {
    variable options
    variable gmin
    set cases {}
    foreach cell $options(cells) {
        foreach {corner temp vddh vddl} $::sweep::off_conditions {
            if {$corner ni $options(corners)} {
                continue
            }
            foreach state {low high} {
                lappend cases [dict create cell $cell conditions [dict create corner $corner temp $temp \
                    vddl $vddl vddh $vddh state $state gmin $gmin]]
            }
        }
    }
    if {![llength $cases]} {
        error "no VDDL-off condition at the corners $options(corners)"
    }
    set checked [lindex $cases 0]
    foreach case $cases {
        set conditions [dict get $case conditions]
        if {[dict get $case cell] eq [lindex $options(cells) 0]
                && [list [dict get $conditions corner] [dict get $conditions temp] [dict get $conditions state]] eq $::sweep::gmin_check} {
            set checked $case
            break
        }
    }
    set lower [format %g [expr {$gmin / 10}]]
    lappend cases [dict set checked conditions gmin $lower]

    set rows {}
    foreach case $cases figures [run_cases vddl_off $cases] {
        lappend rows [dict merge [case_row $case state gmin] $figures]
    }

    set check [lindex $rows end]
    set base {}
    foreach row [lrange $rows 0 end-1] {
        if {[dict remove $row gmin {*}$::sweep::off_figures] eq [dict remove $check gmin {*}$::sweep::off_figures]} {
            set base $row
        }
    }
    set differences [gmin_differences $base $check]
    set what "[dict get $check cell] [dict get $check corner] [dict get $check temp_c] C, A [dict get $check state]"
    if {[llength $differences]} {
        error "the VDDL-off result of $what changes at gmin $lower: [join $differences {, }]"
    }
    set note "The last row repeats $what at gmin $lower. Its x_state values match the row at gmin $gmin,\
        and its iddh values agree within 10 percent or 1 pA."
    write_csv vddl_off.csv [list $note] [concat {cell corner temp_c vddh_v vddl_v state gmin} $::sweep::off_figures] $rows
    return $rows
}

# Figures that differ between two VDDL-off rows: any output state, or a
# VDDH current by more than 10 percent and 1 pA
proc sweep::gmin_differences {base check} {
    set differences {}
    foreach {label -} $::sweep::off_times {
        set name x_${label}_state
        if {[dict get $base $name] ne [dict get $check $name]} {
            lappend differences "$name [dict get $base $name] against [dict get $check $name]"
        }
        set name iddh_${label}_ua
        set a [dict get $base $name]
        set b [dict get $check $name]
        if {abs($a - $b) > 1e-6 && abs($a - $b) > 0.1 * max(abs($a), abs($b))} {
            lappend differences "$name $a against $b"
        }
    }
    return $differences
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

proc sweep::find_row {rows args} {
    foreach row $rows {
        set match 1
        foreach {key value} $args {
            if {![dict exists $row $key] || [dict get $row $key] ne $value} {
                set match 0
                break
            }
        }
        if {$match} {
            return $row
        }
    }
    return {}
}

proc sweep::print_summary {found} {
    variable options
    set nominal [list vddl_v $::sweep::vddl_nominal]
    if {[dict exists $found transient] || [dict exists $found converts]} {
        puts [format "%-16s %-6s %7s %7s %9s %9s %9s %9s %8s" cell corner rise_ps fall_ps \
            own_r_fj own_f_fj vddl_r_fj vddl_f_fj lowest_v]
        foreach cell $options(cells) {
            foreach {corner temp} $options(sweep_corners) {
                set row {}
                if {[dict exists $found transient]} {
                    set row [find_row [dict get $found transient] cell $cell corner $corner {*}$nominal \
                        load_ff $::sweep::load_nominal]
                }
                set values [list $cell $corner]
                if {[llength $row]} {
                    lappend values [dict get $row rise_ps] [dict get $row fall_ps] [own_energy_fj $row rise] \
                        [own_energy_fj $row fall] [dict get $row e_vddl_rise_fj] [dict get $row e_vddl_fall_fj]
                } else {
                    lappend values - - - - - -
                }
                set lowest -
                if {[dict exists $found converts]} {
                    set lowest [dict get [find_row [dict get $found converts] cell $cell corner $corner] lowest_vddl_v]
                }
                puts [format "%-16s %-6s %7s %7s %9s %9s %9s %9s %8s" {*}$values $lowest]
            }
        }
        puts ""
    }
    if {[dict exists $found static] || [dict exists $found converts]} {
        puts [format "%-16s %16s %16s %16s" cell "worst iddh_na" "worst iddl_na" "worst lowest_v"]
        foreach cell $options(cells) {
            set iddh -
            set iddl -
            set lowest -
            if {[dict exists $found static]} {
                set rows [lmap row [dict get $found static] {
                    if {[dict get $row cell] ne $cell || [dict get $row vddl_v] != $::sweep::vddl_nominal} continue
                    set row
                }]
                set iddh [worst [lmap row $rows {dict get $row iddh_na}]]
                set iddl [worst [lmap row $rows {dict get $row iddl_na}]]
            }
            if {[dict exists $found converts]} {
                set lowest [worst [lmap row [dict get $found converts] {
                    if {[dict get $row cell] ne $cell} continue
                    dict get $row lowest_vddl_v
                }]]
            }
            puts [format "%-16s %16s %16s %16s" $cell $iddh $iddl $lowest]
        }
        puts ""
    }
    if {[dict exists $found vddl_off]} {
        puts [format "%-16s %-6s %5s %-5s %6s  %-8s %-8s %-8s %10s" cell corner temp state gmin x_1us x_10ms x_1s iddh_1s_ua]
        foreach row [dict get $found vddl_off] {
            puts [format "%-16s %-6s %5s %-5s %6s  %-8s %-8s %-8s %10s" [dict get $row cell] [dict get $row corner] \
                [dict get $row temp_c] [dict get $row state] [dict get $row gmin] [dict get $row x_1us_state] \
                [dict get $row x_10ms_state] [dict get $row x_1s_state] [dict get $row iddh_1s_ua]]
        }
        puts ""
    }
}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

proc sweep::main {argv} {
    variable options
    variable netlists
    variable reference

    array unset options
    array set options {netlists build/extracted work build/study/sweep out study jobs {} corners {tt ss sf fs}}
    set options(kinds) $::sweep::kinds
    set options(ngspice) [expr {[info exists ::env(IRV_NGSPICE)] ? $::env(IRV_NGSPICE) : "ngspice"}]

    set cells {}
    set arguments $argv
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            set name [string range $word 1 end]
            if {$name ni {jobs kinds corners netlists work out ngspice} || ![llength $arguments]} {
                error $::sweep::usage
            }
            set arguments [lassign $arguments options($name)]
        } else {
            lappend cells $word
        }
    }
    if {![llength $cells]} {
        error $::sweep::usage
    }
    set options(cells) $cells
    if {$options(jobs) eq ""} {
        set options(jobs) [exec nproc]
    }
    if {![string is integer -strict $options(jobs)] || $options(jobs) < 1} {
        error "-jobs must be a positive whole number"
    }
    set options(kinds) [regexp -all -inline {[^, ]+} $options(kinds)]
    foreach kind $options(kinds) {
        if {$kind ni $::sweep::kinds} {
            error "unknown kind '$kind', not one of $::sweep::kinds"
        }
    }
    set options(corners) [regexp -all -inline {[^, ]+} $options(corners)]
    foreach corner $options(corners) {
        if {$corner ni {tt ss sf fs}} {
            error "unknown corner '$corner'"
        }
    }
    set options(sweep_corners) {}
    foreach {corner temp} $::sweep::corners {
        if {$corner in $options(corners)} {
            lappend options(sweep_corners) $corner $temp
        }
    }
    if {[auto_execok [lindex $options(ngspice) 0]] eq ""} {
        error "simulator '[lindex $options(ngspice) 0]' not found"
    }
    kit_path
    foreach name {netlists work out} {
        set options($name) [file normalize $options($name)]
    }

    # Every netlist is checked before the first run
    set netlists {}
    foreach cell $cells {
        if {$cell eq $reference} {
            set path [reference_netlist]
        } else {
            set path [file join $options(netlists) $cell.spice]
        }
        check_netlist $cell $path
        dict set netlists $cell $path
    }

    set ::sweep::generated "Generated by study/sweep.tcl (make study) from [project_path $options(netlists)]\
        at [source_commit]; do not edit."
    set ::sweep::cases_run 0
    set ::sweep::written {}
    unset -nocomplain ::sweep::lowest_found
    set start [clock milliseconds]
    set found {}
    foreach kind $::sweep::kinds {
        if {$kind ni $options(kinds)} {
            continue
        }
        if {$kind in {converts transient static transfer} && ![llength $options(sweep_corners)]} {
            continue
        }
        file delete -force [file join $options(work) $kind]
        switch -- $kind {
            converts  {dict set found $kind [run_lowest]}
            transient {dict set found $kind [run_transient]}
            static    {dict set found $kind [run_static]}
            transfer  {dict set found $kind [run_transfer]}
            vddl_off  {dict set found $kind [run_off]}
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    puts ""
    print_summary $found
    puts [format "%d cases on %d workers in %.1f s, written to %s" $::sweep::cases_run $options(jobs) $seconds \
        [join $::sweep::written ", "]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr "sweep.tcl: $message"
        exit 1
    }
}
