# ------------------------------------------------------------------------------
# flow_checks.tcl      Taps, VDDL vias, fill and connections of a block
# ------------------------------------------------------------------------------

namespace eval flow {}

proc flow::um {block value} {
    format %.3f [expr {double($value) / [[[$block getDataBase] getTech] getDbUnitsPerMicron]}]
}

proc flow::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Placement list
# ------------------------------------------------------------------------------

# One statement a line: rows N, sites N, place INSTANCE ROW X (ROW is top,
# bottom or an index from the bottom, X in um from the row's left end).
proc flow::read_fixed {path} {
    set rows   0
    set sites  0
    set places {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^rows\s+(\d+)$} $line - rows]} {
        } elseif {[regexp {^sites\s+(\d+)$} $line - sites]} {
        } elseif {[regexp {^place\s+(\S+)\s+(top|bottom|\d+)\s+(\d+(?:\.\d+)?)$} $line - inst row x]} {
            lappend places [list $inst $row $x]
        } else {
            error "$path:$number: unreadable line '$line'"
        }
    }
    if {$rows < 1 || $sites < 1} {
        error "$path gives no rows or no sites"
    }
    list $rows $sites $places
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

# Origins of the taps of one row: one flush with each end and the rest spread
# on the site grid, so no two neighbours lie more than the pitch apart.
proc flow::tap_positions {row_x0 row_x1 tap_width site_width pitch} {
    set last  [expr {$row_x1 - $tap_width}]
    set span  [expr {$last - $row_x0}]
    if {$span < 0} {
        error "a row [expr {$row_x1 - $row_x0}] long cannot hold a tap $tap_width wide"
    }
    set count [expr {max(1, int(ceil(double($span) / ($pitch - $site_width))))}]
    set positions {}
    for {set index 0} {$index < $count} {incr index} {
        lappend positions [expr {$row_x0 + ($index * $span / $count) / $site_width * $site_width}]
    }
    if {$span > 0} {
        lappend positions $last
    }
    return $positions
}

# A row must hold a tap flush with each end, and no two neighbouring taps may
# lie more than the pitch apart, origin to origin.
proc flow::check_taps {block tap_cell pitch} {
    set faults {}
    foreach row [$block getRows] {
        set box  [$row getBBox]
        set taps {}
        foreach inst [$block getInsts] {
            if {[[$inst getMaster] getName] ne $tap_cell} {
                continue
            }
            set inst_box [$inst getBBox]
            if {[$inst_box yMin] == [$box yMin] && [$inst_box xMin] >= [$box xMin] && [$inst_box xMax] <= [$box xMax]} {
                lappend taps [list [$inst_box xMin] [$inst_box xMax]]
            }
        }
        set taps [lsort -integer -index 0 $taps]
        set name [$row getName]
        if {![llength $taps] || [lindex $taps 0 0] != [$box xMin]} {
            lappend faults "$name has no tap at its left end"
        }
        if {![llength $taps] || [lindex $taps end 1] != [$box xMax]} {
            lappend faults "$name has no tap at its right end"
        }
        for {set index 1} {$index < [llength $taps]} {incr index} {
            set x   [lindex $taps $index 0]
            set gap [expr {$x - [lindex $taps $index-1 0]}]
            if {$gap > $pitch} {
                lappend faults "$name has taps [um $block $gap] um apart at x = [um $block $x]"
            }
        }
    }
    return $faults
}

# ------------------------------------------------------------------------------
# VDDL vias
# ------------------------------------------------------------------------------

# Placed box of one pin shape, from the master's own coordinates
proc flow::placed_box {inst box} {
    set master [$inst getMaster]
    set width  [$master getWidth]
    set height [$master getHeight]
    lassign [$inst getLocation] x y
    lassign [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] x1 y1 x2 y2
    switch [$inst getOrient] {
        R0      { set shape [list $x1 $y1 $x2 $y2] }
        MX      { set shape [list $x1 [expr {$height - $y2}] $x2 [expr {$height - $y1}]] }
        MY      { set shape [list [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2] }
        R180    { set shape [list [expr {$width - $x2}] [expr {$height - $y2}] [expr {$width - $x1}] [expr {$height - $y1}]] }
        default { error "[$inst getName] has orientation [$inst getOrient]" }
    }
    lassign $shape x1 y1 x2 y2
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# Puts a via on every Metal2 VDDL pin where a Metal3 VDDL stripe crosses it,
# centred on the pin's track and the stripe's middle. pdngen joins only its
# own shapes, so without these vias each converter's VDDL would float.
proc flow::vddl_vias {block via_name} {
    set tech   [[$block getDataBase] getTech]
    set net    [$block findNet VDDL]
    set metal2 [$tech findLayer Metal2]
    set metal3 [$tech findLayer Metal3]
    set via    [$tech findVia $via_name]
    if {$net eq "NULL"} {
        error "the block has no VDDL net"
    }
    if {$via eq "NULL"} {
        error "the tech LEF has no $via_name"
    }

    # the via's Metal2, which must lie inside the pin
    set reach_x 0
    set reach_y 0
    foreach box [$via getBoxes] {
        if {[$box getTechLayer] eq $metal2} {
            set reach_x [expr {max(-[$box xMin], [$box xMax])}]
            set reach_y [expr {max(-[$box yMin], [$box yMax])}]
        }
    }

    set stripes {}
    foreach swire [$net getSWires] {
        foreach sbox [$swire getWires] {
            if {![$sbox isVia] && [$sbox getTechLayer] eq $metal3} {
                lappend stripes [list [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax]]
            }
        }
    }

    set swire  [odb::dbSWire_create $net ROUTED]
    set pins   0
    set missed {}
    foreach inst [$block getInsts] {
        foreach iterm [$inst getITerms] {
            set mterm [$iterm getMTerm]
            if {[$mterm getName] ne "VDDL"} {
                continue
            }
            foreach mpin [$mterm getMPins] {
                foreach box [$mpin getGeometry] {
                    if {[$box getTechLayer] ne $metal2} {
                        continue
                    }
                    incr pins
                    lassign [placed_box $inst $box] x1 y1 x2 y2
                    set x [expr {($x1 + $x2) / 2}]
                    set found 0
                    foreach stripe $stripes {
                        lassign $stripe sx1 sy1 sx2 sy2
                        set y [expr {($sy1 + $sy2) / 2}]
                        if {$x >= $sx1 && $x <= $sx2 && $x - $reach_x >= $x1 && $x + $reach_x <= $x2
                            && $y - $reach_y >= $y1 && $y + $reach_y <= $y2} {
                            odb::dbSBox_create $swire $via $x $y STRIPE
                            set found 1
                            break
                        }
                    }
                    if {!$found} {
                        lappend missed "[$inst getName] at x = [um $block $x]"
                    }
                }
            }
        }
    }
    set vias 0
    foreach sbox [$swire getWires] {
        incr vias [$sbox isVia]
    }
    if {[llength $missed] || $vias != $pins} {
        error "[llength $missed] of $pins VDDL pins have no VDDL stripe across them ([join $missed {, }]), $vias vias"
    }
    return $vias
}

# ------------------------------------------------------------------------------
# Fill and connections
# ------------------------------------------------------------------------------

proc flow::check_fill {block} {
    set faults {}
    foreach row [$block getRows] {
        set box [$row getBBox]
        set covered 0
        foreach inst [$block getInsts] {
            set inst_box [$inst getBBox]
            if {[$inst_box yMin] == [$box yMin] && [$inst_box xMin] >= [$box xMin] && [$inst_box xMax] <= [$box xMax]} {
                incr covered [$inst_box getDX]
            }
        }
        if {$covered != [$box dx]} {
            lappend faults "[$row getName] has [um $block [expr {[$box dx] - $covered}]] um without a cell"
        }
    }
    return $faults
}

# Every pin of every instance on a net, each supply pin on its own net, and
# every signal net with two or more pins routed
proc flow::check_connections {block} {
    set open {}
    foreach inst [$block getInsts] {
        foreach iterm [$inst getITerms] {
            set net [$iterm getNet]
            set pin [[$iterm getMTerm] getName]
            if {$net eq "NULL"} {
                lappend open "[$inst getName]/$pin"
            } elseif {[$iterm getSigType] in {POWER GROUND} && [$net getName] ne $pin} {
                lappend open "[$inst getName]/$pin on [$net getName]"
            }
        }
    }
    foreach net [$block getNets] {
        if {[$net isSpecial]} {
            continue
        }
        set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$terms > 1 && [$net getWire] eq "NULL"} {
            lappend open "net [$net getName] unrouted"
        }
    }
    return $open
}
