# ------------------------------------------------------------------------------
# template.tcl          Irvane 3.3 V row template for Magic
# ------------------------------------------------------------------------------

namespace eval irv {

    # ------------------------------------------------------------------------
    # Row template (um)
    # ------------------------------------------------------------------------
    variable site_name      IrvSite
    variable site_width     0.48
    variable row_height     6.72
    variable rail_inside    0.30
    variable m1_pitch       0.42
    variable m1_first_track 2
    variable m1_last_track  14
    variable m2_pitch       0.48
    variable nwell_bottom   2.94
    variable nplus_bottom   0.31
    variable nplus_top      2.32
    variable pplus_bottom   3.56
    variable pplus_top      6.10
    variable edge_column    0.62
    variable strip_bottom   5.20
    variable island_top     3.40
    variable island_bottom  0.31
    variable island_space   1.80
    variable island_margin  0.62
    variable vddl_bottom    2.52
    variable vddl_top       4.20
    variable vddl_width     0.30

    # ------------------------------------------------------------------------
    # Rule clearances (um), kit rule in brackets
    # ------------------------------------------------------------------------
    variable via_half       0.095
    variable via_endcap     0.05
    variable via_side       0.01
    variable pin_height     0.21
    variable side_activ     0.105
    variable side_poly      0.09
    variable side_metal1    0.09
    variable side_metal2    0.105
    variable rail_space     0.22
    variable psd_clearance  0.03
    variable psd_width      0.31
    variable grid           0.005

    # state of the cell being drawn
    variable cell   ""
    variable width  0
    variable island {}
    variable pins   {}
    variable shapes {}
}

# ------------------------------------------------------------------------------
# Checks (plain Tcl, no Magic)
# ------------------------------------------------------------------------------

proc irv::refuse {message} {
    variable cell
    return -code error -errorcode IRV "irv template: $cell: $message"
}

proc irv::near {a b} {
    expr {abs($a - $b) < 1e-6}
}

proc irv::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    expr {abs($steps - round($steps)) < 1e-6}
}

proc irv::check_number {what value} {
    if {![string is double -strict $value] || [catch {expr {$value + 0}}]} {
        refuse "$what is not a number: '$value'"
    }
    if {![on_grid $value]} {
        refuse "$what $value is off the 0.005 um grid"
    }
}

proc irv::check_sites {sites} {
    if {![string is integer -strict $sites] || $sites < 1} {
        refuse "width must be a whole number of sites, got '$sites'"
    }
}

proc irv::m1_track_y {track} {
    variable m1_pitch
    variable m1_first_track
    variable m1_last_track
    if {![string is integer -strict $track] || $track < $m1_first_track || $track > $m1_last_track} {
        refuse "Metal1 pin track '$track' is not one of tracks $m1_first_track to $m1_last_track"
    }
    expr {$m1_pitch * $track}
}

# Metal2 tracks strictly inside the cell, on the kit's grid (x = 0.48 k).
proc irv::m2_tracks {} {
    variable width
    variable m2_pitch
    set tracks {}
    for {set k 1} {$k * $m2_pitch < $width - 1e-6} {incr k} {
        lappend tracks [expr {round($k * $m2_pitch * 1000) / 1000.0}]
    }
    return $tracks
}

# Interior Metal2 tracks on which a Via1 fits inside one of the boxes, with
# the endcap on two opposite sides and the side enclosure on the other two.
proc irv::landings {boxes} {
    variable via_half
    variable via_endcap
    variable via_side
    set found {}
    foreach track [m2_tracks] {
        foreach box $boxes {
            lassign $box x0 y0 x1 y1
            set fits 0
            foreach {across along} [list $via_endcap $via_side $via_side $via_endcap] {
                if {$x0 <= $track - $via_half - $across + 1e-6
                        && $x1 >= $track + $via_half + $across - 1e-6
                        && $y1 - $y0 >= 2 * ($via_half + $along) - 1e-6} {
                    set fits 1
                }
            }
            if {$fits} {
                lappend found $track
                break
            }
        }
    }
    return $found
}

proc irv::inside_island {x0 y0 x1 y1 margin} {
    variable island
    foreach {ix0 iy0 ix1 iy1} $island {
        if {$x0 >= $ix0 + $margin - 1e-6 && $x1 <= $ix1 - $margin + 1e-6
                && $y0 >= $iy0 + $margin - 1e-6 && $y1 <= $iy1 - $margin + 1e-6} {
            return 1
        }
    }
    return 0
}

proc irv::island_distance {x0 y0 x1 y1} {
    variable island
    if {![llength $island]} {
        return 1e9
    }
    lassign $island ix0 iy0 ix1 iy1
    set dx [expr {max($ix0 - $x1, $x0 - $ix1, 0)}]
    set dy [expr {max($iy0 - $y1, $y0 - $iy1, 0)}]
    expr {hypot($dx, $dy)}
}

# Beside an island the VDDH NWell is only the two edge columns below the strip.
proc irv::in_vddh_well {x0 x1} {
    variable island
    variable island_space
    variable island_margin
    if {![llength $island]} {
        return 1
    }
    lassign $island ix0 iy0 ix1 iy1
    set reach [expr {$island_space + $island_margin}]
    expr {$x1 <= $ix0 - $reach + 1e-6 || $x0 >= $ix1 + $reach - 1e-6}
}

proc irv::layer_class {layer} {
    switch -- $layer {
        hvndiff - hvnfet - hvndc           { return nplus }
        hvpsd - hvpsc                      { return ptie }
        hvpdiff - hvpfet - hvpdc           { return pplus }
        hvnsd - hvnsc                      { return ntie }
        poly - pc                          { return poly }
        m1                                 { return metal1 }
        via1                               { return via1 }
        m2                                 { return metal2 }
        default {
            refuse "layer '$layer' is not a template layer (thin-oxide devices and Magic's tap layers are refused)"
        }
    }
}

proc irv::check_rect {layer x0 y0 x1 y1} {
    variable width
    variable row_height
    variable nplus_bottom
    variable nplus_top
    variable pplus_bottom
    variable pplus_top
    variable side_activ
    variable side_poly
    variable side_metal1
    variable side_metal2
    variable rail_inside
    variable rail_space
    variable island_margin

    foreach value [list $x0 $y0 $x1 $y1] {
        check_number "$layer coordinate" $value
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        refuse "$layer box $x0 $y0 $x1 $y1 is empty"
    }
    if {$x0 < -1e-6 || $x1 > $width + 1e-6 || $y0 < -1e-6 || $y1 > $row_height + 1e-6} {
        refuse "$layer box $x0 $y0 $x1 $y1 leaves the cell"
    }
    set class [layer_class $layer]
    set box "$layer box $x0 $y0 $x1 $y1"

    # diffusion bands
    switch -- $class {
        nplus - ptie {
            if {$y0 < $nplus_bottom - 1e-6} {
                refuse "$box starts below y = $nplus_bottom, too close to an island across the VSS rail (NW.d1, NW.f1)"
            }
            if {$y1 > $nplus_top + 1e-6} {
                refuse "$box ends above y = $nplus_top, too close to the NWell (NW.d1, NW.f1)"
            }
            if {[island_distance $x0 $y0 $x1 $y1] < $island_margin - 1e-6} {
                refuse "$box lies within $island_margin of the VDDL island (NW.d1, NW.f1)"
            }
        }
        pplus - ntie {
            if {![inside_island $x0 $y0 $x1 $y1 $island_margin]} {
                if {$y0 < $pplus_bottom - 1e-6} {
                    refuse "$box starts below y = $pplus_bottom, too close to the NWell edge (NW.c1, NW.e1)"
                }
                if {$y1 > $pplus_top + 1e-6} {
                    refuse "$box ends above y = $pplus_top, too close to the NWell edge of an unflipped top row (NW.c1, NW.e1)"
                }
                if {![in_vddh_well $x0 $x1]} {
                    refuse "$box is not inside the VDDH NWell with its margin of $island_margin beside the VDDL island (NW.c1, NW.e1)"
                }
            }
        }
    }

    # side clearances
    set side [dict get {nplus side_activ ptie side_activ pplus side_activ ntie side_activ
        poly side_poly metal1 side_metal1 via1 side_metal1 metal2 side_metal2} $class]
    set clearance [set $side]
    set rail [expr {$class eq "metal1" && [near $x0 0] && [near $x1 $width]
        && ($y1 <= $rail_inside + 1e-6 || $y0 >= $row_height - $rail_inside - 1e-6)}]
    if {!$rail && ($x0 < $clearance - 1e-6 || $x1 > $width - $clearance + 1e-6)} {
        refuse "$box comes within $clearance of a side edge"
    }

    # rail clearance, waived only toward the rail that the box joins
    if {$class eq "metal1" && !$rail} {
        set low  [expr {$rail_inside + $rail_space}]
        set high [expr {$row_height - $rail_inside - $rail_space}]
        set joins_vss  [expr {$y0 <= $rail_inside + 1e-6}]
        set joins_vddh [expr {$y1 >= $row_height - $rail_inside - 1e-6}]
        if {$joins_vss && $joins_vddh} {
            refuse "$box joins both rails"
        }
        if {(!$joins_vss && $y0 < $low - 1e-6) || (!$joins_vddh && $y1 > $high + 1e-6)} {
            refuse "$box lies within $rail_space of a rail without joining it (M1.e)"
        }
    }
    return $class
}

proc irv::check_pin_landings {name boxes} {
    set found [landings $boxes]
    if {[llength $found] < 2} {
        refuse "pin $name reaches [llength $found] interior Metal2 track(s) ($found), two are needed"
    }
    return $found
}

proc irv::check_island {x0 y0 x1 y1} {
    variable width
    variable island_top
    variable island_bottom
    variable island_space
    variable edge_column
    foreach value [list $x0 $y0 $x1 $y1] {
        check_number "island coordinate" $value
    }
    if {$y0 < $island_bottom - 1e-6 || $y1 > $island_top + 1e-6} {
        refuse "VDDL island $y0 to $y1 leaves y = $island_bottom to $island_top"
    }
    set margin [expr {$edge_column + $island_space}]
    if {$x0 < $margin - 1e-6 || $x1 > $width - $margin + 1e-6} {
        refuse "VDDL island $x0 to $x1 comes within $margin of a side edge, which leaves no VDDH NWell column there"
    }
    if {$x1 - $x0 < 0.62 - 1e-6 || $y1 - $y0 < 0.62 - 1e-6} {
        refuse "VDDL island is narrower than NW.a (0.62)"
    }
}

# Tracks are counted from 1, the first interior track (x = 0.48).
proc irv::check_vddl_track {track} {
    set tracks [m2_tracks]
    if {![string is integer -strict $track] || $track < 1 || $track > [llength $tracks]} {
        refuse "VDDL Metal2 track '$track' is not one of the interior tracks 1 to [llength $tracks]"
    }
    lindex $tracks [expr {$track - 1}]
}

# ------------------------------------------------------------------------------
# Drawing (Magic)
# ------------------------------------------------------------------------------

proc irv::um {value} {
    return "${value}um"
}

proc irv::paint_box {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc irv::begin {name sites} {
    variable cell $name
    variable width
    variable island {}
    variable pins {}
    variable shapes {}
    variable site_width
    check_sites $sites
    set width [expr {round($sites * $site_width * 1000) / 1000.0}]
    cellname rename (UNNAMED) $name
    load $name
}

proc irv::rect {layer x0 y0 x1 y1} {
    variable shapes
    check_rect $layer $x0 $y0 $x1 $y1
    lappend shapes [list $layer $x0 $y0 $x1 $y1]
    paint_box $layer $x0 $y0 $x1 $y1
}

# A gate drawn as one vertical transistor: diffusion, channel, contacts, poly end caps.
proc irv::transistor {type x_gate length y0 y1 {gap 0.11} {source_contact 1} {drain_contact 1}} {
    set diff    [dict get {n hvndiff p hvpdiff} $type]
    set channel [dict get {n hvnfet p hvpfet} $type]
    set contact [dict get {n hvndc p hvpdc} $type]
    if {$gap < 0.11 - 1e-6} {
        refuse "contact to gate spacing $gap is below Cnt.f (0.11)"
    }
    set reach [expr {0.07 + 0.16 + $gap}]
    set left  [expr {$x_gate - $reach}]
    set right [expr {$x_gate + $length + $reach}]
    rect $diff $left $y0 $right $y1
    rect $channel $x_gate $y0 [expr {$x_gate + $length}] $y1
    foreach {wanted x} [list $source_contact [expr {$left + 0.07}] $drain_contact [expr {$x_gate + $length + $gap}]] {
        if {$wanted} {
            rect $contact $x [expr {$y0 + 0.07}] [expr {$x + 0.16}] [expr {$y1 - 0.07}]
        }
    }
    rect poly $x_gate [expr {$y0 - 0.18}] [expr {$x_gate + $length}] $y0
    rect poly $x_gate $y1 [expr {$x_gate + $length}] [expr {$y1 + 0.18}]
}

proc irv::via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc irv::label_port {name x0 y0 x1 y1 layer class use} {
    variable pins
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make [expr {[llength $pins] + 1}]
    port class $class
    port use $use
    lappend pins $name
}

# Signal pin: a Metal1 bar on a pin track, with any more Metal1 boxes of the
# same pin, taking Via1 on two interior Metal2 tracks between them.
proc irv::pin {name class track x0 x1 {more {}}} {
    variable pin_height
    set y [m1_track_y $track]
    set y0 [expr {$y - $pin_height / 2.0}]
    set y1 [expr {$y + $pin_height / 2.0}]
    check_pin_landings $name [linsert $more 0 [list $x0 $y0 $x1 $y1]]
    rect m1 $x0 $y0 $x1 $y1
    foreach box $more {
        rect m1 {*}$box
    }
    label_port $name $x0 $y0 $x1 $y1 m1 $class signal
}

proc irv::vddl_pin {track} {
    variable vddl_bottom
    variable vddl_top
    variable vddl_width
    set x [check_vddl_track $track]
    set x0 [expr {$x - $vddl_width / 2.0}]
    set x1 [expr {$x + $vddl_width / 2.0}]
    rect m2 $x0 $vddl_bottom $x1 $vddl_top
    label_port VDDL $x0 $vddl_bottom $x1 $vddl_top m2 inout power
}

# The island must be declared before any device is drawn in it.
proc irv::vddl_island {x0 y0 x1 y1} {
    variable island
    check_island $x0 $y0 $x1 $y1
    set island [list $x0 $y0 $x1 $y1]
}

proc irv::rails {} {
    variable width
    variable row_height
    variable rail_inside
    rect m1 0 [expr {$row_height - $rail_inside}] $width $row_height
    label_port VDDH 0 [expr {$row_height - $rail_inside}] $width $row_height m1 inout power
    rect m1 0 0 $width $rail_inside
    label_port VSS 0 0 $width $rail_inside m1 inout ground
}

# NWell band, or with an island: the island, the two edge columns and the strip.
# The strip is 1.52 tall, so the strips of two flipped rows merge to 3.04,
# wider than the 2.99 at which the kit's deck grows nBuLay under an NWell.
# Thinner strips leave nBuLay pieces of the neighbours' wells within 1.5 of
# each other across a converter (NBL.b).
proc irv::wells {} {
    variable width
    variable row_height
    variable nwell_bottom
    variable strip_bottom
    variable island
    variable island_space
    variable shapes
    if {![llength $island]} {
        paint_box nwell 0 $nwell_bottom $width $row_height
    } else {
        lassign $island ix0 iy0 ix1 iy1
        paint_box nwell $ix0 $iy0 $ix1 $iy1
        paint_box nwell 0 $strip_bottom $width $row_height
        paint_box nwell 0 $nwell_bottom [expr {$ix0 - $island_space}] $strip_bottom
        paint_box nwell [expr {$ix1 + $island_space}] $nwell_bottom $width $strip_bottom
        label_well VDDH 0 $strip_bottom $width $row_height
    }
    property MASKHINTS_PSD [join [psd_band $shapes] " "]
}

# The VDDH well of a converter has no tie of its own, and its PMOS bodies are
# not all on one port, so the well is labelled as a piece of VDDH that the
# taps of the row join.
proc irv::label_well {name x0 y0 x1 y1} {
    variable pins
    set index [lsearch -exact $pins $name]
    if {$index < 0} {
        refuse "the well label $name has no port yet: draw irv::rails before irv::wells"
    }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c nwell
    port make [expr {$index + 1}]
    port class inout
    port use power
}

# pSD band over the NWell band, flush with the side edges, with a hole around
# every n-type tie that reaches it. The band stays whole along the top edge, so
# it meets the band of the flipped row above whatever cell lies there.
proc irv::psd_band {drawn} {
    variable width
    variable row_height
    variable nwell_bottom
    variable psd_clearance
    variable psd_width

    # holes, as tie boxes grown by the clearance and clipped to the band
    set holes {}
    set edges [list 0 $width]
    foreach shape $drawn {
        lassign $shape layer x0 y0 x1 y1
        if {[layer_class $layer] ne "ntie"} {
            continue
        }
        set hole {}
        foreach value [list [expr {$x0 - $psd_clearance}] [expr {$y0 - $psd_clearance}] \
                [expr {$x1 + $psd_clearance}] [expr {$y1 + $psd_clearance}]] {
            lappend hole [expr {round($value * 1000) / 1000.0}]
        }
        lassign $hole hx0 hy0 hx1 hy1
        set hy0 [expr {max($hy0, $nwell_bottom)}]
        set hx0 [expr {max($hx0, 0)}]
        set hx1 [expr {min($hx1, $width)}]
        if {$hy1 <= $nwell_bottom + 1e-6} {
            continue
        }
        lappend holes [list $hx0 $hy0 $hx1 $hy1]
        lappend edges $hx0 $hx1
    }

    # vertical slabs between hole edges, each the band less its holes
    set edges [lsort -real -unique $edges]
    set slabs {}
    foreach xa [lrange $edges 0 end-1] xb [lrange $edges 1 end] {
        set spans [list [list $nwell_bottom $row_height]]
        foreach hole [lsort -real -index 1 $holes] {
            lassign $hole hx0 hy0 hx1 hy1
            if {$hx0 > $xa + 1e-6 || $hx1 < $xb - 1e-6} {
                continue
            }
            set kept {}
            foreach span $spans {
                lassign $span ya yb
                if {$hy0 > $ya + 1e-6} {
                    lappend kept [list $ya [expr {min($yb, $hy0)}]]
                }
                if {$hy1 < $yb - 1e-6} {
                    lappend kept [list [expr {max($ya, $hy1)}] $yb]
                }
            }
            set spans $kept
        }
        lappend slabs [list $xa $xb $spans]
    }

    # neighbouring slabs with the same spans become one box
    set band {}
    set merged {}
    set open {}
    foreach slab $slabs {
        lassign $slab xa xb spans
        if {[llength $open] && [lindex $open 2] eq $spans} {
            lset open 1 $xb
        } else {
            if {[llength $open]} {
                lappend merged $open
            }
            set open $slab
        }
    }
    lappend merged $open
    foreach slab $merged {
        lassign $slab xa xb spans
        foreach span $spans {
            lassign $span ya yb
            set box [list $xa $ya $xb $yb]
            if {$xb - $xa < $psd_width - 1e-6 || $yb - $ya < $psd_width - 1e-6} {
                refuse "the pSD band piece $box is narrower than pSD.a ($psd_width)"
            }
            lappend band $box
        }
    }
    return $band
}

proc irv::finish {gds_dir lef_dir} {
    variable cell
    variable width
    variable row_height
    variable site_name
    variable pins
    if {[lsort [lrange $pins 0 end]] ne [lsort -unique $pins]} {
        refuse "a port is labelled twice: $pins"
    }
    property FIXED_BBOX "0 0 $width $row_height"
    property MASKHINTS_THKOX "0 0 $width $row_height"
    property LEFclass CORE
    property LEFsite $site_name
    property LEFsymmetry "X Y"
    file mkdir $gds_dir $lef_dir
    gds write [file join $gds_dir $cell.gds]
    set lef [file join $lef_dir $cell.lef]
    lef write $lef -nomaster
    set channel [open $lef r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set channel [open $lef w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel [lef_text $cell $text]
    close $channel
}

# Magic still writes NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete and
# OpenROAD warns about in every file, so the line is dropped.
proc irv::lef_text {cell text} {
    set kept {}
    foreach line [split $text \n] {
        if {![regexp {^\s*NOWIREEXTENSIONATPIN\M} $line]} {
            lappend kept $line
        }
    }
    return "# Written by Magic from layout/$cell.tcl.\n[join $kept \n]"
}

# ------------------------------------------------------------------------------
# Site abstract
# ------------------------------------------------------------------------------

proc irv::site_lef {path} {
    variable site_name
    variable site_width
    variable row_height
    set text [join [list \
        "# Written by layout/template.tcl (irv::site_lef)." \
        "VERSION 5.7 ;" \
        "BUSBITCHARS \"\[\]\" ;" \
        "DIVIDERCHAR \"/\" ;" \
        "" \
        "SITE $site_name" \
        "  CLASS CORE ;" \
        "  SYMMETRY Y ;" \
        "  SIZE [format %.2f $site_width] BY [format %.2f $row_height] ;" \
        "END $site_name" \
        "" \
        "END LIBRARY"] "\n"]
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts $channel $text
    close $channel
}
