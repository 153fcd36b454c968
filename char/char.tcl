#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# char.tcl             Characteriser: ngspice runs to Liberty
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval char {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable usage   {usage: tclsh char/char.tcl ?-jobs N? ?-step_ps PS? ?-netlists DIR? ?-work DIR? ?-out DIR? ?-ngspice COMMAND? ?-sets LIST? ?-corners LIST? ?CELL ...?\n       tclsh char/char.tcl ?-work DIR? ?-out DIR? -rewrite 1}
    variable limits  signoff/irv.limits.toml
    variable sets    {central full}

    # Table axes. The load axis is scaled for each cell by its drive and the
    # library's largest input capacitance, see load_axis.
    variable slews_ns       {0.05 0.15 0.4 1.0 2.5}
    variable load_shares    {0.05 0.125 0.25 0.5 1.0}
    variable fanout         4
    variable max_transition 2.5

    # Time step: 10 ps or less, as the arcs tables need
    variable step_ps       10
    variable step_limit_ps 10

    variable start_ns      0.2
    variable settled_share 0.02

    # Pin capacitance: a 0.1 ns ramp into the pin, output open
    variable cap_ramp_ns   0.1
    variable cap_settle_ns 6
    variable abstol        1e-15

    # Disable arcs: the output is pulled to VDDH/2 and leaves its rail by 10
    # percent. Their transition runs from there to 30 percent off the rail,
    # which takes R C ln 2 once the driver is off.
    variable pull_ohm         10e3
    variable leave_share      0.1
    variable transition_share 0.3

    variable ngspice       ngspice
    variable out           build/lib
    variable work          build/char
    variable netlists      build/extracted
    variable jobs          1
}

source -encoding utf-8 [file join $char::root char cells.tcl]
source -encoding utf-8 [file join $char::root study pool.tcl]

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

interp alias {} char::read_text {} pool::read_text

proc char::write_text {path text} {
    file mkdir [file dirname $path]
    pool::write_text $path $text
}

proc char::project_path {path} {
    variable root
    if {[file pathtype $path] eq "absolute"} {
        return $path
    }
    file join $root $path
}

proc char::kit_path {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) ihp-sg13g2 {*}$args
}

# ------------------------------------------------------------------------------
# Corners and cell sets from the sign-off configuration
# ------------------------------------------------------------------------------

# Reads the [[corner]] tables of the locked limits file. Every line inside a
# corner must be one of the keys below, so that a new key stops the run.
proc char::read_corners {path} {
    set corners {}
    set current {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {[dict size $current]} {
                lappend corners [check_corner $path $current]
            }
            set current [expr {$line eq {[[corner]]} ? {inside 1} : {}}]
            continue
        }
        if {![dict size $current]} {
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]+)"$} $line -> value]} {
            dict set current name $value
        } elseif {[regexp {^process\s*=\s*"(tt|ss|ff|sf|fs)"$} $line -> value]} {
            dict set current process $value
        } elseif {[regexp {^(vdd|temp)\s*=\s*(-?[0-9.]+)$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^params\s*=\s*\{\s*vddl\s*=\s*([0-9.]+)\s*\}$} $line -> value]} {
            dict set current vddl $value
        } else {
            error "$path:$number: cannot read corner line '$line'"
        }
    }
    if {[dict size $current]} {
        lappend corners [check_corner $path $current]
    }
    if {![llength $corners]} {
        error "$path holds no corner"
    }
    return $corners
}

proc char::check_corner {path corner} {
    foreach key {name process vdd temp vddl} {
        if {![dict exists $corner $key]} {
            error "$path: a corner has no $key"
        }
    }
    dict unset corner inside
    return $corner
}

# Cells and Liberty paths of one set file: library.cells and each corner's lib.
proc char::read_set {path} {
    set text [read_text $path]
    if {![regexp {(?n)^cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "$path has no cells list"
    }
    set cells [regexp -all -inline {[A-Za-z0-9_]+} $list]
    set libs {}
    foreach {- name lib} [regexp -all -inline {\[\[corner\]\]\s*\nname\s*=\s*"([^"]+)"\s*\nlib\s*=\s*\[\s*"([^"]+)"\s*\]} $text] {
        dict set libs $name $lib
    }
    if {![dict size $libs]} {
        error "$path names no Liberty file"
    }
    dict create cells $cells libs $libs
}

# ------------------------------------------------------------------------------
# Netlists and areas
# ------------------------------------------------------------------------------

proc char::netlist {cell} {
    variable netlists
    set path [project_path [file join $netlists $cell.spice]]
    if {![file exists $path]} {
        error "no extracted netlist of $cell at $path (run signoff extract)"
    }
    return $path
}

proc char::subckt_ports {cell} {
    set path [netlist $cell]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" [read_text $path] -> ports]} {
        error "$path has no subcircuit $cell"
    }
    set ports [string trim $ports]
    foreach supply [cells::get $cell supplies] {
        if {$supply ni $ports} {
            error "$path: $cell has no port $supply"
        }
    }
    foreach {pin -} [concat [cells::get $cell inputs] [cells::get $cell outputs]] {
        if {$pin ni $ports} {
            error "$path: $cell has no port $pin"
        }
    }
    return $ports
}

proc char::area {cell} {
    set path [project_path lef/$cell.lef]
    if {![file exists $path]} {
        error "no LEF of $cell at $path"
    }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [read_text $path] -> width height]} {
        error "$path has no SIZE"
    }
    expr {$width * $height}
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc char::spiceinit {} {
    format "osdi '%s'\nosdi '%s'\nset num_threads=1\n" \
        [kit_path libs.tech ngspice osdi psp103.osdi] [kit_path libs.tech ngspice osdi psp103_nqs.osdi]
}

proc char::header {title corner cell} {
    join [list \
        "* $title" \
        ".lib [kit_path libs.tech ngspice models cornerMOShv.lib] mos_[dict get $corner process]" \
        ".include [netlist $cell]" \
        ".temp [dict get $corner temp]" \
        ".option seed=1"] \n
}

proc char::swing {cell pin corner} {
    set supply [dict get [cells::get $cell inputs] $pin]
    dict get {VDDH vdd VDDL vddl} $supply
}

proc char::level {cell pin corner} {
    dict get $corner [swing $cell $pin $corner]
}

proc char::node {pin} {
    string tolower $pin
}

# Instance line with every port on a node of its own name, VSS on ground.
# The shared ports take no suffix.
proc char::instance {name cell suffix {shared {}}} {
    set nodes {}
    foreach port [subckt_ports $cell] {
        if {$port eq "VSS"} {
            lappend nodes 0
        } elseif {$port in $shared} {
            lappend nodes [node $port]
        } else {
            lappend nodes [node $port]$suffix
        }
    }
    return "$name $nodes $cell"
}

# The supplies that feed a cell, each {pin source corner_key}
proc char::feeds {cell} {
    set feeds {}
    foreach supply [cells::get $cell supplies] {
        switch -- $supply {
            VDDH {lappend feeds {VDDH vh vdd}}
            VDDL {lappend feeds {VDDL vl vddl}}
        }
    }
    return $feeds
}

proc char::supplies {cell corner suffix} {
    set lines {}
    foreach feed [feeds $cell] {
        lassign $feed supply source level_key
        lappend lines "$source$suffix [node $supply]$suffix 0 [dict get $corner $level_key]"
    }
    return $lines
}

proc char::number {value} {
    format %.6g $value
}

proc char::pwl {points} {
    set values {}
    foreach value $points {
        lappend values [number $value]
    }
    return $values
}

# A straight ramp from 20 to 80 percent in slew takes slew / 0.6 from rail to rail.
proc char::ramp_ns {slew_ns} {
    expr {$slew_ns / 0.6}
}

# ------------------------------------------------------------------------------
# Pin capacitance and leakage job
# ------------------------------------------------------------------------------
# One instance per measured pin and state of the other inputs, each with its
# own supplies and its outputs open. A capacitance is the charge that the
# pin's source gives over one edge, divided by the swing. A three-state
# output is measured the same way with the driver off. Leakage takes one
# instance per input state and reads the supplies at the end of the run.

proc char::states {cell} {
    combinations [dict keys [cells::get $cell inputs]]
}

# Every state of the pins, the first pin most significant
proc char::combinations {pins} {
    set states {}
    for {set code 0} {$code < (1 << [llength $pins])} {incr code} {
        set state {}
        set index 0
        foreach pin $pins {
            dict set state $pin [expr {($code >> ([llength $pins] - 1 - $index)) & 1}]
            incr index
        }
        lappend states $state
    }
    return $states
}

proc char::state_name {state} {
    if {![dict size $state]} {
        return all
    }
    set parts {}
    dict for {pin value} $state {
        lappend parts $pin$value
    }
    join $parts _
}

proc char::cap_pins {cell} {
    set pins [dict keys [cells::get $cell inputs]]
    dict for {pin output} [cells::get $cell outputs] {
        if {[dict get $output three_state] ne ""} {
            lappend pins $pin
        }
    }
    return $pins
}

proc char::pins_deck {cell corner} {
    variable cap_ramp_ns
    variable cap_settle_ns
    variable start_ns
    variable step_ps

    set lines [list [header "$cell pins and leakage at [dict get $corner name]" $corner $cell] \
        ".option abstol=$char::abstol method=gear"]
    set t1 $start_ns
    set t2 [expr {$t1 + $cap_ramp_ns + $cap_settle_ns}]
    set last [expr {$t2 + $cap_ramp_ns + $cap_settle_ns}]
    set stop [expr {$last + 0.2}]
    set measures {}
    set inputs [cells::get $cell inputs]

    foreach pin [cap_pins $cell] {
        set fixed {}
        if {[dict exists $inputs $pin]} {
            set swing [level $cell $pin $corner]
            set others [dict keys [dict remove $inputs $pin]]
        } else {
            set swing [dict get $corner vdd]
            set enable [dict get [cells::get $cell outputs] $pin three_state]
            set fixed [list $enable 1]
            set others [dict keys [dict remove $inputs $enable]]
        }
        foreach state [combinations $others] {
            set name [state_name $state]
            set suffix _c[node $pin]_[string tolower $name]
            lappend lines "" [instance x$suffix $cell $suffix] {*}[supplies $cell $corner $suffix]
            dict for {other value} [dict merge $state $fixed] {
                lappend lines "v[node $other]$suffix [node $other]$suffix 0 [number [expr {$value * [level $cell $other $corner]}]]"
            }
            set times [lmap time [list $t1 [expr {$t1 + $cap_ramp_ns}] $t2 [expr {$t2 + $cap_ramp_ns}]] {expr {$time * 1e-9}}]
            lappend lines "vp$suffix [node $pin]$suffix 0 pwl([pwl [list 0 0 [lindex $times 0] 0 [lindex $times 1] $swing [lindex $times 2] $swing [lindex $times 3] 0]])"
            lappend measures \
                "meas tran q_rise$suffix integ i(vp$suffix) from=${t1}n to=${t2}n" \
                "meas tran q_fall$suffix integ i(vp$suffix) from=${t2}n to=${last}n" \
                "echo \"cap_rise $pin $name = \$&q_rise$suffix\"" \
                "echo \"cap_fall $pin $name = \$&q_fall$suffix\""
        }
        lappend measures "echo \"cap_swing $pin = [number $swing]\""
    }

    foreach state [states $cell] {
        set suffix _l[string tolower [state_name $state]]
        lappend lines "" [instance x$suffix $cell $suffix] {*}[supplies $cell $corner $suffix]
        dict for {pin value} $state {
            lappend lines "v[node $pin]$suffix [node $pin]$suffix 0 [number [expr {$value * [level $cell $pin $corner]}]]"
        }
        foreach feed [feeds $cell] {
            lassign $feed supply source
            set source $source$suffix
            lappend measures \
                "meas tran i$source find i($source) at=${last}n" \
                "echo \"leak_current [state_name $state] $supply = \$&i$source\""
        }
    }

    lappend lines "" ".control" "tran ${step_ps}p ${stop}n 0 ${step_ps}p" {*}$measures ".endc" ".end" ""
    join $lines \n
}

# ------------------------------------------------------------------------------
# Arc jobs: 25 points of a table in one ngspice process
# ------------------------------------------------------------------------------
# combinational: one instance, whose input makes one edge and returns, so each
# point gives the rise and the fall of the output.
# three_state_enable and three_state_disable: TE_B makes one edge, shared by
# two instances that start from their own DC state, one with the data input
# high and one with it low. An enabled output starts at the other rail, held
# there by .ic. A disabled output carries a pull to VDDH/2 and leaves its
# rail by 10 percent.

proc char::arc_name {arc} {
    lassign $arc from to type sense side when
    set name "${from}_${to}_$type"
    if {$when ne ""} {
        append name _[string tolower [state_name $side]]
    }
    return $name
}

# The when condition of an arc, or "" for an arc that holds in every state
proc char::arc_when {arc} {
    lassign $arc from to type sense side when
    switch -- $when {
        ""      { return "" }
        when    {}
        default { error "arc [arc_name $arc] has '$when' where only when may stand" }
    }
    dict for {pin value} $side {
        if {$value ni {0 1}} {
            error "arc [arc_name $arc] is written with a when condition, so $pin must be 0 or 1, not '$value'"
        }
    }
    when_text $side
}

# Instances of an arc job: {suffix held_inputs output_start edge}, where edge
# is the output edge measured in the instance (both for combinational). A
# combinational arc takes one instance for each state of its side inputs at x.
proc char::arc_instances {cell arc} {
    lassign $arc from to type sense side
    arc_when $arc
    if {$type eq "combinational"} {
        set fixed {}
        set free {}
        dict for {pin value} $side {
            switch -- $value {
                0 - 1   { dict set fixed $pin $value }
                x       { lappend free $pin }
                default { error "arc [arc_name $arc] of $cell holds $pin at '$value', not 0, 1 or x" }
            }
        }
        if {![llength $free]} {
            return [list [list "" $side "" both]]
        }
        set instances {}
        foreach state [combinations $free] {
            lappend instances [list _[string tolower [state_name $state]] [dict merge $fixed $state] "" both]
        }
        return $instances
    }
    set output [dict get [cells::get $cell outputs] $to]
    set data [dict get $output function]
    if {$data ni [dict keys [cells::get $cell inputs]]} {
        error "$cell: a three-state arc needs a plain input as the function of $to, not '$data'"
    }
    if {$type eq "three_state_enable"} {
        return [list [list _r [list $data 1] 0 rise] [list _f [list $data 0] 1 fall]]
    }
    return [list [list _r [list $data 0] "" rise] [list _f [list $data 1] "" fall]]
}

proc char::arc_deck {cell corner arc slews loads} {
    variable pull_ohm
    lassign $arc from to type sense side

    set vdd [dict get $corner vdd]
    set inputs [cells::get $cell inputs]
    set lines [list [header "$cell [arc_name $arc] at [dict get $corner name]" $corner $cell] \
        "v[node $from] [node $from] 0 pwl(0 0 1 0)"]

    foreach instance [arc_instances $cell $arc] {
        lassign $instance suffix held start
        lappend lines "" [instance xdut$suffix $cell $suffix $from] {*}[supplies $cell $corner $suffix]
        foreach other [dict keys [dict remove $inputs $from]] {
            if {![dict exists $held $other]} {
                error "arc [arc_name $arc] of $cell has no side state for $other"
            }
            set value [dict get $held $other]
            lappend lines "v[node $other]$suffix [node $other]$suffix 0 [number [expr {$value * [level $cell $other $corner]}]]"
        }
        set out [node $to]$suffix
        lappend lines "cl$suffix $out 0 1f"
        if {$type eq "three_state_enable"} {
            lappend lines ".ic v($out)=[number [expr {$start * $vdd}]]"
        }
        if {$type eq "three_state_disable"} {
            lappend lines "rpull$suffix $out mid [number $pull_ohm]"
        }
    }
    if {$type eq "three_state_disable"} {
        lappend lines "vmid mid 0 [number [expr {$vdd / 2.0}]]"
    }

    lappend lines "" ".control"
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            lappend lines {*}[point_lines $cell $corner $arc $slew $load $i $j] "destroy all"
            incr j
        }
        incr i
    }
    lappend lines ".endc" ".end" ""
    join $lines \n
}

# Edges of one point, each {time from_level to_level ramp}, and the end of the
# last window. Each edge is followed by a window for the output to settle.
proc char::point_edges {cell arc slew} {
    variable start_ns
    lassign $arc from to type
    set ramp [ramp_ns $slew]
    set window [expr {$ramp + [cells::get $cell settle_ns]}]
    switch -- $type {
        combinational       {set steps {{0 1} {1 0}}}
        three_state_enable  {set steps {{1 0}}}
        three_state_disable {set steps {{0 1}}}
    }
    set time $start_ns
    set edges {}
    foreach step $steps {
        lassign $step start end
        lappend edges [list $time $start $end $ramp]
        set time [expr {$time + $window}]
    }
    return [list $edges $time]
}

proc char::source_pwl {level edges stop} {
    set points [list 0 [expr {[lindex $edges 0 1] * $level}]]
    foreach edge $edges {
        lassign $edge time start end ramp
        lappend points [expr {$time * 1e-9}] [expr {$start * $level}] \
            [expr {($time + $ramp) * 1e-9}] [expr {$end * $level}]
    }
    lappend points [expr {$stop * 1e-9}] [lindex $points end]
    return "\[ [pwl $points] \]"
}

proc char::point_lines {cell corner arc slew load i j} {
    variable step_ps
    variable leave_share
    variable transition_share
    lassign $arc from to type sense
    lassign [point_edges $cell $arc $slew] edges last
    set stop [expr {$last + 0.2}]
    set vdd [dict get $corner vdd]
    set in_level [level $cell $from $corner]
    set in_mid [number [expr {$in_level / 2.0}]]
    set key p${i}_$j
    set instances [arc_instances $cell $arc]

    set lines [list "alter @v[node $from]\[pwl\] = [source_pwl $in_level $edges $stop]"]
    foreach instance $instances {
        lappend lines "alter cl[lindex $instance 0] [number [expr {$load * 1e-12}]]"
    }
    lappend lines "tran ${step_ps}p [number $stop]n 0 ${step_ps}p"

    set windows {}
    set index 0
    foreach edge $edges {
        set end [expr {$index + 1 < [llength $edges] ? [lindex $edges $index+1 0] : $last}]
        lappend windows [list [lindex $edge 0] $end]
        incr index
    }

    # Output edge, window and instance of each measurement
    set measured {}
    foreach instance $instances {
        lassign $instance suffix held start edge
        if {$edge eq "both"} {
            set rising [expr {$sense eq "positive_unate" ? 0 : 1}]
            lappend measured [list rise $rising $suffix] [list fall [expr {1 - $rising}] $suffix]
        } else {
            lappend measured [list $edge 0 $suffix]
        }
    }

    # Instances of a combinational arc measure the same edges, so their
    # measures and figures carry the instance's suffix.
    foreach measure $measured {
        lassign $measure edge index suffix
        lassign [lindex $windows $index] w0 w1
        lassign [lindex $edges $index] time start end
        set trig [expr {$end > $start ? "rise" : "fall"}]
        set out [node $to]$suffix
        set td "td=[number $w0]n"
        set tag [expr {$type eq "combinational" ? $suffix : ""}]
        set label $key$tag
        if {$type eq "three_state_disable"} {
            set first [expr {$edge eq "rise" ? $leave_share * $vdd : (1 - $leave_share) * $vdd}]
            set second [expr {$edge eq "rise" ? $transition_share * $vdd : (1 - $transition_share) * $vdd}]
            lappend lines \
                "meas tran d_$edge trig v([node $from]) val=$in_mid $trig=1 $td targ v($out) val=[number $first] $edge=1 $td" \
                "meas tran s_$edge trig v($out) val=[number $first] $edge=1 $td targ v($out) val=[number $second] $edge=1 $td" \
                "echo \"$key $edge delay = \$&d_$edge\"" \
                "echo \"$key $edge slew = \$&s_$edge\""
            continue
        }
        set d d_$edge$tag
        set s s_$edge$tag
        lappend lines \
            "meas tran $d trig v([node $from]) val=$in_mid $trig=1 $td targ v($out) val=[number [expr {$vdd / 2.0}]] $edge=1 $td"
        if {$edge eq "rise"} {
            lappend lines "meas tran $s trig v($out) val=[number [expr {0.2 * $vdd}]] rise=1 $td targ v($out) val=[number [expr {0.8 * $vdd}]] rise=1 $td"
        } else {
            lappend lines "meas tran $s trig v($out) val=[number [expr {0.8 * $vdd}]] fall=1 $td targ v($out) val=[number [expr {0.2 * $vdd}]] fall=1 $td"
        }
        lappend lines \
            "meas tran end_$edge$tag find v($out) at=[number $w1]n" \
            "echo \"$label $edge delay = \$&$d\"" \
            "echo \"$label $edge slew = \$&$s\"" \
            "echo \"$label $edge end = \$&end_$edge$tag\""
        foreach feed [feeds $cell] {
            lassign $feed supply source
            set source $source$suffix
            lappend lines \
                "meas tran q_${edge}_$source integ i($source) from=[number $w0]n to=[number $w1]n" \
                "meas tran i_${edge}_$source find i($source) at=[number $w1]n" \
                "echo \"$label $edge charge $supply = \$&q_${edge}_$source\"" \
                "echo \"$label $edge current $supply = \$&i_${edge}_$source\""
        }
        lappend lines "echo \"$label $edge window = [number [expr {($w1 - $w0) * 1e-9}]]\""
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

# Every line "NAME = VALUE" becomes an entry. Any error of ngspice, a failed
# measure or a value that is not a number stops the run.
proc char::read_log {path} {
    if {![file exists $path]} {
        error "no ngspice log at $path"
    }
    set values {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[regexp -nocase {error|failed|aborted|too small|singular} $line]} {
            error "$path:$number: ngspice reports '[string trim $line]'"
        }
        if {[regexp {^(\S+(?: \S+)*) = (.*)$} $line -> name value]} {
            if {[string first " " $name] < 0} {
                continue
            }
            set value [string trim $value]
            # Tcl takes nan and inf for doubles, and neither is a figure.
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path:$number: '$name' has no number but '$value'"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc char::need {values key path} {
    if {![dict exists $values $key]} {
        error "$path: no value for '$key'"
    }
    dict get $values $key
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc char::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# A pin's capacitance is the mean over the states of the other inputs, and
# its ranges give the least and greatest state.
proc char::pin_figures {cell corner values path} {
    set figures {}
    set inputs [cells::get $cell inputs]
    foreach pin [cap_pins $cell] {
        set swing [need $values "cap_swing $pin" $path]
        if {[dict exists $inputs $pin]} {
            set others [dict keys [dict remove $inputs $pin]]
        } else {
            set others [dict keys [dict remove $inputs [dict get [cells::get $cell outputs] $pin three_state]]]
        }
        set rises {}
        set falls {}
        foreach state [combinations $others] {
            set name [state_name $state]
            set rise [expr {-[need $values "cap_rise $pin $name" $path] / $swing * 1e12}]
            set fall [expr {[need $values "cap_fall $pin $name" $path] / $swing * 1e12}]
            foreach {edge value} [list rise $rise fall $fall] {
                if {$value <= 0} {
                    error "$path: $pin takes no charge on its $edge edge with $name ($value pF)"
                }
            }
            lappend rises $rise
            lappend falls $fall
        }
        set rise [mean $rises]
        set fall [mean $falls]
        dict set figures cap $pin [dict create rise $rise fall $fall mean [expr {($rise + $fall) / 2.0}] \
            rise_range [list [tcl::mathfunc::min {*}$rises] [tcl::mathfunc::max {*}$rises]] \
            fall_range [list [tcl::mathfunc::min {*}$falls] [tcl::mathfunc::max {*}$falls]]]
    }
    foreach state [states $cell] {
        set power 0.0
        foreach feed [feeds $cell] {
            lassign $feed supply - level_key
            set current [need $values "leak_current [state_name $state] $supply" $path]
            set volts [dict get $corner $level_key]
            set power [expr {$power - $current * $volts}]
        }
        # Below abstol on every supply the sign is the solver's noise.
        set resolution [expr {$char::abstol * [dict get $corner vdd] * [llength [cells::get $cell supplies]]}]
        if {$power < -$resolution} {
            error "$path: state [state_name $state] gives power back to the supplies ([number $power] W)"
        }
        set power [expr {max($power, 0.0)}]
        dict set figures leak [state_name $state] [expr {$power * 1e12}]
    }
    return $figures
}

# Delay, slew and internal energy of each point. Internal energy is what the
# supplies give over the window, less the leakage at its end over the window
# and, on the edge that charges the load, the load's C VDDH^2.
proc char::arc_figures {cell corner arc slews loads values path} {
    lassign $arc from to type
    set tags {""}
    if {$type eq "combinational"} {
        set tags [lmap instance [arc_instances $cell $arc] {lindex $instance 0}]
    }
    set figures {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            foreach edge {rise fall} {
                set worst {}
                foreach tag $tags {
                    set found [edge_figures $cell $corner $type p${i}_$j$tag $edge [lindex $loads $j] $values $path]
                    if {![dict size $worst] || [dict get $found delay] > [dict get $worst delay]} {
                        set worst $found
                    }
                }
                dict for {name value} $worst {
                    dict lappend figures ${name}_$edge $value
                }
            }
        }
    }
    return $figures
}

# Delay and slew in ns, and internal energy in pJ, of one edge of one point
proc char::edge_figures {cell corner type key edge load values path} {
    set vdd [dict get $corner vdd]
    set settled [expr {$char::settled_share * $vdd}]
    set delay [need $values "$key $edge delay" $path]
    if {$delay <= 0} {
        error "$path: point $key $edge delay is $delay s"
    }
    set slew [need $values "$key $edge slew" $path]
    if {$slew <= 0} {
        error "$path: point $key $edge slew is $slew s"
    }
    set found [dict create delay [expr {$delay * 1e9}] slew [expr {$slew * 1e9}]]
    if {$type eq "three_state_disable"} {
        return $found
    }
    set end [need $values "$key $edge end" $path]
    set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
    if {abs($end - $rail) > $settled} {
        error "$path: point $key $edge ends at [number $end] V, not settled to [number $rail] V"
    }

    set window [need $values "$key $edge window" $path]
    set energy 0.0
    foreach feed [feeds $cell] {
        lassign $feed supply - level_key
        set volts [dict get $corner $level_key]
        set charge [need $values "$key $edge charge $supply" $path]
        set current [need $values "$key $edge current $supply" $path]
        set energy [expr {$energy - ($charge - $current * $window) * $volts}]
    }
    if {$edge eq "rise"} {
        set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
    }
    dict set found energy [expr {$energy * 1e12}]
    return $found
}

# ------------------------------------------------------------------------------
# Axes
# ------------------------------------------------------------------------------

# The load axis of a cell ends at fanout x drive x the largest input
# capacitance of the library at the typical corner, rounded up to a whole fF.
# max_capacitance is that last point, so no table is extrapolated.
proc char::load_axis {cell largest_pf} {
    variable load_shares
    variable fanout
    set last_ff [expr {ceil($fanout * [cells::get $cell drive] * $largest_pf * 1e3 - 1e-9)}]
    set axis {}
    foreach share $load_shares {
        lappend axis [expr {round($share * $last_ff * 100) / 100.0 / 1e3}]
    }
    return $axis
}

proc char::largest_input {pins_figures cells} {
    set largest 0.0
    set found 0
    foreach cell $cells {
        foreach pin [dict keys [cells::get $cell inputs]] {
            set value [dict get $pins_figures $cell cap $pin mean]
            if {$value > $largest} {
                set largest $value
            }
            set found 1
        }
    }
    if {!$found} {
        error "no cell of [join $cells {, }] has an input, so no load axis can be set"
    }
    return $largest
}

# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

proc char::list_text {values format} {
    set items {}
    foreach value $values {
        lappend items [format $format $value]
    }
    return "\"[join $items {, }]\""
}

proc char::table_text {indent name template slews loads values format} {
    set pad [string repeat " " $indent]
    set rows {}
    set count [llength $loads]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        lappend rows [list_text [lrange $values [expr {$i * $count}] [expr {$i * $count + $count - 1}]] $format]
    }
    set lines [list "$pad$name ($template) \{" \
        "$pad  index_1 ([list_text $slews %.4f]);" \
        "$pad  index_2 ([list_text $loads %.6f]);" \
        "$pad  values ( \\"]
    set last [expr {[llength $rows] - 1}]
    set index 0
    foreach row $rows {
        lappend lines "$pad    $row[expr {$index < $last ? ", \\" : " \\"}]"
        incr index
    }
    lappend lines "$pad  );" "$pad\}"
    join $lines \n
}

proc char::when_text {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    join $terms &
}

proc char::cell_text {cell corner data} {
    variable max_transition
    set lines [list "  cell ($cell) \{" "    area : [format %.4f [area $cell]];"]
    if {[cells::get $cell level_shifter]} {
        lappend lines "    is_level_shifter : true;" "    level_shifter_type : LH;" \
            "    input_voltage_range (1.08, 1.2);" "    output_voltage_range (3.0, 3.6);"
    }
    foreach supply [cells::get $cell supplies] {
        set type [expr {$supply eq "VSS" ? "primary_ground" : "primary_power"}]
        lappend lines "    pg_pin ($supply) \{" "      voltage_name : $supply;" "      pg_type : $type;"
        if {$supply eq "VDDH" && [cells::get $cell level_shifter]} {
            lappend lines "      std_cell_main_rail : true;"
        }
        lappend lines "    \}"
    }

    set leaks [dict get $data pins leak]
    set total 0.0
    dict for {state value} $leaks {
        set total [expr {$total + $value}]
    }
    lappend lines "    cell_leakage_power : [format %.4f [expr {$total / [dict size $leaks]}]];"
    if {[llength [dict keys [cells::get $cell inputs]]]} {
        foreach state [states $cell] {
            lappend lines "    leakage_power () \{" "      when : \"[when_text $state]\";" \
                "      value : [format %.4f [dict get $leaks [state_name $state]]];" "    \}"
        }
    }

    dict for {pin supply} [cells::get $cell inputs] {
        set cap [dict get $data pins cap $pin]
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      related_power_pin : $supply;" "      related_ground_pin : VSS;" \
            "      capacitance : [format %.6f [dict get $cap mean]];" \
            "      rise_capacitance : [format %.6f [dict get $cap rise]];" \
            "      rise_capacitance_range ([format %.6f [lindex [dict get $cap rise_range] 0]], [format %.6f [lindex [dict get $cap rise_range] 1]]);" \
            "      fall_capacitance : [format %.6f [dict get $cap fall]];" \
            "      fall_capacitance_range ([format %.6f [lindex [dict get $cap fall_range] 0]], [format %.6f [lindex [dict get $cap fall_range] 1]]);" \
            "      max_transition : $max_transition;"
        if {[cells::get $cell level_shifter]} {
            lappend lines "      level_shifter_data_pin : true;" "      input_signal_level : $supply;"
        }
        lappend lines "    \}"
    }

    dict for {pin output} [cells::get $cell outputs] {
        set loads [dict get $data loads]
        lappend lines "    pin ($pin) \{" "      direction : output;" \
            "      related_power_pin : [dict get $output power];" "      related_ground_pin : VSS;" \
            "      function : \"[dict get $output function]\";"
        if {[dict get $output three_state] ne ""} {
            set cap [dict get $data pins cap $pin]
            lappend lines "      three_state : \"[dict get $output three_state]\";" \
                "      capacitance : [format %.6f [dict get $cap mean]];"
        }
        set driven [lsearch -all -inline -index 1 -exact [cells::get $cell arcs] $pin]
        if {[llength $driven]} {
            lappend lines "      max_capacitance : [format %.6f [lindex $loads end]];"
        } elseif {[dict get $output function] ni {0 1}} {
            error "$cell: output $pin has no arc and no constant function"
        }
        foreach arc [cells::get $cell arcs] {
            lassign $arc from to type sense side
            if {$to ne $pin} {
                continue
            }
            set figures [dict get $data arcs [arc_name $arc]]
            lappend lines "      timing () \{" "        related_pin : \"$from\";" \
                "        timing_sense : $sense;" "        timing_type : $type;"
            set when [arc_when $arc]
            if {$when ne ""} {
                lappend lines "        when : \"$when\";"
            }
            foreach {table key} {cell_rise delay_rise rise_transition slew_rise cell_fall delay_fall fall_transition slew_fall} {
                if {![dict exists $figures $key]} {
                    continue
                }
                lappend lines [table_text 8 $table delay_template [dict get $data slews] $loads [dict get $figures $key] %.4f]
            }
            lappend lines "      \}"
        }
        foreach arc [cells::get $cell arcs] {
            lassign $arc from to type
            if {$to ne $pin || $type eq "three_state_disable"} {
                continue
            }
            set figures [dict get $data arcs [arc_name $arc]]
            lappend lines "      internal_power () \{" "        related_pin : \"$from\";"
            set when [arc_when $arc]
            if {$when ne ""} {
                lappend lines "        when : \"$when\";"
            }
            lappend lines \
                [table_text 8 rise_power energy_template [dict get $data slews] $loads [dict get $figures energy_rise] %.6f] \
                [table_text 8 fall_power energy_template [dict get $data slews] $loads [dict get $figures energy_fall] %.6f] \
                "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    join $lines \n
}

proc char::library_text {name corner cells data} {
    variable slews_ns
    variable load_shares
    variable max_transition
    set vdd [dict get $corner vdd]
    set lines [list \
        "/* Generated by char/char.tcl (make lib) from ngspice runs on the netlists of signoff extract; do not edit. */" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1uA\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  capacitive_load_unit (1, pf);" \
        "  nom_process : 1;" \
        "  nom_temperature : [dict get $corner temp];" \
        "  nom_voltage : $vdd;" \
        "  operating_conditions ([dict get $corner name]) \{" \
        "    process : 1;" \
        "    temperature : [dict get $corner temp];" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : [dict get $corner name];" \
        "  voltage_map (VDDH, $vdd);" \
        "  voltage_map (VDDL, [dict get $corner vddl]);" \
        "  voltage_map (VSS, 0);" \
        "  input_threshold_pct_rise : 50;" \
        "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  default_max_transition : $max_transition;" \
        "  default_cell_leakage_power : 0;" \
        "  default_input_pin_cap : 0;" \
        "  default_output_pin_cap : 0;" \
        "  default_inout_pin_cap : 0;" \
        "  default_fanout_load : 1;" \
        "  lu_table_template (delay_template) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([list_text $slews_ns %.4f]);" \
        "    index_2 ([list_text $load_shares %.6f]);" \
        "  \}" \
        "  power_lut_template (energy_template) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([list_text $slews_ns %.4f]);" \
        "    index_2 ([list_text $load_shares %.6f]);" \
        "  \}"]
    foreach cell $cells {
        lappend lines [cell_text $cell $corner [dict get $data $cell]]
    }
    lappend lines "\}" ""
    join $lines \n
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc char::job {folder deck reader} {
    write_text [file join $folder run.sp] $deck
    write_text [file join $folder .spiceinit] [spiceinit]
    file delete [file join $folder run.log]
    dict create folder $folder reader $reader
}

proc char::check_step {} {
    variable step_ps
    variable step_limit_ps
    if {![string is double -strict $step_ps] || $step_ps <= 0 || $step_ps > $step_limit_ps} {
        error "time step $step_ps ps is not in (0, $step_limit_ps] ps"
    }
}

proc char::run {cells corners} {
    variable work
    variable jobs
    variable ngspice
    variable slews_ns
    variable sets
    variable out
    variable limits

    check_step
    set base [project_path $work]

    # Pins and leakage at every corner first: the load axes need them.
    set list {}
    foreach corner $corners {
        foreach cell $cells {
            set folder [file join $base [dict get $corner name] $cell pins]
            lappend list [job $folder [pins_deck $cell $corner] char::read_log]
            dict set where $folder [list $cell $corner]
        }
    }
    set found [pool::run $list $jobs $ngspice]
    set data {}
    dict for {folder values} $found {
        lassign [dict get $where $folder] cell corner
        dict set data [dict get $corner name] $cell pins [pin_figures $cell $corner $values $folder/run.log]
    }

    set typical [lindex $corners 0]
    set pins_typical {}
    foreach cell $cells {
        dict set pins_typical $cell [dict get $data [dict get $typical name] $cell pins]
    }
    set largest [largest_input $pins_typical $cells]

    # Tables
    set list {}
    set where {}
    foreach corner $corners {
        foreach cell $cells {
            set loads [load_axis $cell $largest]
            dict set data [dict get $corner name] $cell loads $loads
            dict set data [dict get $corner name] $cell slews $slews_ns
            foreach arc [cells::get $cell arcs] {
                set folder [file join $base [dict get $corner name] $cell [arc_name $arc]]
                lappend list [job $folder [arc_deck $cell $corner $arc $slews_ns $loads] char::read_log]
                dict set where $folder [list $cell $corner $arc $loads]
            }
        }
    }
    set found [pool::run $list $jobs $ngspice]
    dict for {folder values} $found {
        lassign [dict get $where $folder] cell corner arc loads
        dict set data [dict get $corner name] $cell arcs [arc_name $arc] \
            [arc_figures $cell $corner $arc $slews_ns $loads $values $folder/run.log]
    }

    write_text [file join $base figures.tcl] [list $corners $data]
    write_libraries $cells $corners $data
}

# Writes the Liberty files again from the figures of the last run, so that a
# change to the writer or to the cell table needs no simulation.
proc char::rewrite {} {
    variable work
    set path [file join [project_path $work] figures.tcl]
    if {![file exists $path]} {
        error "no figures at $path: run the characteriser first"
    }
    set saved [read_text $path]
    if {[catch {llength $saved} count] || $count != 2} {
        error "$path is not a list of corners and figures"
    }
    lassign $saved corners data
    set cells [dict keys [dict get $data [dict get [lindex $corners 0] name]]]
    write_libraries $cells $corners $data
}

# One Liberty file per set and corner
proc char::write_libraries {cells corners data} {
    variable sets
    variable out
    set texts {}
    foreach set $sets {
        set described [read_set [project_path signoff/set-$set.toml]]
        foreach corner $corners {
            set name [dict get $corner name]
            if {![dict exists $described libs $name]} {
                error "signoff/set-$set.toml has no Liberty file for $name"
            }
            set chosen [dict get $described cells]
            foreach cell $chosen {
                if {$cell ni $cells} {
                    error "set $set lists $cell, which this run did not characterise"
                }
            }
            set path [file join [project_path $out] [file tail [dict get $described libs $name]]]
            set library [file rootname [file tail $path]]
            dict set texts $path [library_text $library $corner $chosen [dict get $data $name]]
        }
    }

    # Nothing is written unless every file could be made
    dict for {path text} $texts {
        write_text $path $text
        puts "wrote $path"
    }
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc char::main {arguments} {
    variable usage
    variable limits
    variable sets
    set wanted_corners {}
    while {[llength $arguments] && [string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        if {![llength $arguments]} {
            error $usage
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            -jobs     {variable jobs $value}
            -step_ps  {variable step_ps $value}
            -netlists {variable netlists $value}
            -work     {variable work $value}
            -out      {variable out $value}
            -ngspice  {variable ngspice $value}
            -sets     {set sets $value}
            -corners  {set wanted_corners $value}
            -rewrite  {set rewrite $value}
            default   {error $usage}
        }
    }
    if {[info exists rewrite]} {
        if {$rewrite ne "1" || [llength $arguments]} {
            error $usage
        }
        rewrite
        return
    }
    variable jobs
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a whole number of at least 1"
    }
    set cells $arguments
    if {![llength $cells]} {
        set cells [cells::names]
    }
    set corners [read_corners [project_path $limits]]
    set typical [dict get [lindex $corners 0] name]
    if {[llength $wanted_corners] && $typical ni $wanted_corners} {
        error "the corners must include $typical, whose input capacitances set the load axes"
    }
    if {[llength $wanted_corners]} {
        set corners [lmap corner $corners {
            expr {[dict get $corner name] in $wanted_corners ? $corner : [continue]}
        }]
        if {[llength $corners] != [llength $wanted_corners]} {
            error "unknown corner in '$wanted_corners'"
        }
    }
    run $cells $corners
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char.tcl: $message"
        exit 1
    }
}
