# ------------------------------------------------------------------------------
# pin_access.tcl       Via1 access of cell pins on Metal2 tracks
# ------------------------------------------------------------------------------

set root         [file dirname [file dirname [file normalize [info script]]]]
set orients      {R0 MX MY R180}
set min_tracks   2
set routing      Metal1-Metal3
set gap_sites    2
set core_x       0.96
set core_y       0.84

set warnings     [dict create]
set results      {}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc fail {message} {
    puts "pin access: $message"
    exit 1
}

# Runs an OpenROAD command with its log captured, so the report stays short.
# Warnings are counted for the end of the report and any error stops the run.
proc tool {args} {
    utl::redirectStringBegin
    set status [catch {uplevel 1 $args} result]
    set log [utl::redirectStringEnd]
    foreach line [split $log \n] {
        if {[regexp {^\[WARNING (\S+)\] (.*)$} $line - code text]} {
            dict incr ::warnings "$code $text"
        }
    }
    set errors [lsearch -all -inline -regexp [split $log \n] {^\[ERROR }]
    if {$status || [llength $errors]} {
        foreach line $errors {
            puts $line
        }
        if {[regexp {^\[ERROR DRT-0073\] No access point for ([^/]+)/(\S+)} [lindex $errors 0] - cell pin]} {
            puts "miss $cell $::orient $pin no access point"
        }
        fail "[lindex $args 0] failed ($result)"
    }
    return $result
}

proc um {value} {
    format %.3f [expr {double($value) / $::dbu}]
}

proc track_um {value} {
    format %g [expr {double($value) / $::dbu}]
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set tech_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]

if {[info exists env(IRV_LEF)] && [string trim $env(IRV_LEF)] ne ""} {
    set lefs $env(IRV_LEF)
} else {
    set cell_lefs [lsearch -all -inline -not [lsort [glob -nocomplain -directory [file join $root lef] irv_*.lef]] *irv_site.lef]
    if {![llength $cell_lefs]} {
        fail "no cell LEF in [file join $root lef]"
    }
    set lefs [list [file join $root lef irv_site.lef] {*}$cell_lefs]
}

foreach path [list $tech_lef {*}$lefs] {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
}

# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------

set db [ord::get_db]
tool read_lef $tech_lef
set tech   [$db getTech]
set dbu    [$tech getDbUnitsPerMicron]
set metal1 [$tech findLayer Metal1]
set metal2 [$tech findLayer Metal2]
if {$metal1 eq "NULL" || $metal2 eq "NULL"} {
    fail "$tech_lef has no Metal1 or Metal2"
}

set masters {}
foreach path $lefs {
    set before [llength [$db getLibs]]
    tool read_lef $path
    set libs [$db getLibs]
    if {[llength $libs] == $before} {
        fail "$path made no library"
    }
    set lib [lindex $libs end]
    if {![llength [$lib getMasters]] && ![llength [$lib getSites]]} {
        fail "$path holds no cell and no site"
    }
    lappend masters {*}[$lib getMasters]
}
if {![llength $masters]} {
    fail "no cell read"
}
set masters [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $masters]

set site NULL
foreach lib [$db getLibs] {
    if {[set site [$lib findSite IrvSite]] ne "NULL"} {
        break
    }
}
if {$site eq "NULL"} {
    fail "no LEF defines SITE IrvSite"
}
set site_width [$site getWidth]
set row_height [$site getHeight]

# ------------------------------------------------------------------------------
# One block per orientation
# ------------------------------------------------------------------------------

# Access points are read back from the block's own table, which does not say
# which unique instance they came from, so each block holds one orientation.
# A block is destroyed only after its masters' access data has been cleared,
# because the router reads that data again on the next run and would crash.
set chip  [odb::dbChip_create $db $tech]
set gap   [expr {$gap_sites * $site_width}]
set x0    [ord::microns_to_dbu $core_x]
set y0    [ord::microns_to_dbu $core_y]

foreach orient $orients {
    set block [odb::dbBlock_create $chip irv_pin_access_$orient]

    # row and instances
    set row_orient [expr {$orient in {R0 MY} ? "R0" : "MX"}]
    set x $x0
    set placed {}
    foreach master $masters {
        set inst [odb::dbInst_create $block $master [$master getName]]
        if {$inst eq "NULL"} {
            fail "[$master getName] is defined twice"
        }
        $inst setOrient $orient
        $inst setLocation $x $y0
        $inst setPlacementStatus PLACED
        lappend placed $inst
        set sites [expr {([$master getWidth] + $site_width - 1) / $site_width}]
        incr x [expr {$sites * $site_width + $gap}]
    }
    set sites [expr {($x - $x0) / $site_width}]
    odb::dbRow_create $block irv_row $site $x0 $y0 $row_orient HORIZONTAL $sites $site_width
    $block setDieArea [odb::new_Rect 0 0 [expr {$x + $x0}] [expr {$y0 + $row_height + $y0}]]

    # a net on every signal pin
    foreach inst $placed {
        foreach iterm [$inst getITerms] {
            if {[$iterm getSigType] in {POWER GROUND}} {
                continue
            }
            set net [odb::dbNet_create $block "[$inst getName]_[[$iterm getMTerm] getName]"]
            $iterm connect $net
        }
    }

    # tracks and pin access
    # The ORFS platform's track file puts Metal2 on a 0.42 pitch, so the tracks
    # are made from the pitch and offset of each layer in the tech LEF.
    tool make_tracks
    set grid [$block findTrackGrid $metal2]
    if {$grid eq "NULL"} {
        fail "make_tracks made no Metal2 tracks"
    }
    set metal2_tracks [dict create]
    foreach track [$grid getGridX] {
        dict set metal2_tracks $track 1
    }
    tool set_routing_layers -signal $routing
    # Default settings, as in the block flow, so the points are those the router keeps.
    tool pin_access

    # access points by cell and pin
    set found [dict create]
    foreach ap [$block getAccessPoints] {
        set mpin [$ap getMPin]
        if {$mpin eq "NULL"} {
            continue
        }
        set mterm [$mpin getMTerm]
        dict lappend found "[[$mterm getMaster] getName] [$mterm getName]" $ap
    }

    foreach inst $placed {
        set cell   [$inst getName]
        set width  [[$inst getMaster] getWidth]
        lassign [$inst getLocation] inst_x inst_y
        set pins {}
        foreach iterm [$inst getITerms] {
            if {[$iterm getSigType] in {POWER GROUND}} {
                continue
            }
            set pin [[$iterm getMTerm] getName]
            set box    [$iterm getBBox]
            set margin [$metal1 getWidth]
            set points {}
            set tracks {}
            set aps [expr {[dict exists $found "$cell $pin"] ? [dict get $found "$cell $pin"] : {}}]
            foreach ap $aps {
                # The router keeps each point relative to the placed cell's lower left corner.
                lassign [$ap getPoint] x y
                set abs_x [expr {$inst_x + $x}]
                set abs_y [expr {$inst_y + $y}]
                if {$abs_x < [$box xMin] - $margin || $abs_x > [$box xMax] + $margin
                    || $abs_y < [$box yMin] - $margin || $abs_y > [$box yMax] + $margin} {
                    fail "access point [um $x] [um $y] of $cell $orient $pin lies off the pin"
                }
                set layer [$ap getLayer]
                set via [expr {[$ap hasAccess UP] ? [[$layer getUpperLayer] getName] : "planar"}]
                set on_track [expr {$layer eq $metal1 && [$ap hasAccess UP]
                                    && [dict exists $metal2_tracks $abs_x]
                                    && $x > 0 && $x < $width}]
                if {$on_track && $x ni $tracks} {
                    lappend tracks $x
                }
                lappend points [list $x $y [$layer getName] $via $on_track]
            }
            lappend pins [list $pin [lsort -integer -index 1 [lsort -integer -index 0 $points]] [lsort -integer $tracks]]
        }
        lappend results [list $cell $orient [lsort -index 0 $pins]]
    }

    foreach inst $placed {
        if {[set index [$inst getPinAccessIdx]] >= 0} {
            [$inst getMaster] clearPinAccess $index
        }
    }
    odb::dbBlock_destroy $block
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

puts "Access points in um from the lower left corner of the placed cell."
puts "A Metal2 track counts when a Via1 access point lies on it inside the cell."
set pin_count  0
set miss_count 0
foreach cell [lsort -unique [lmap result $results {lindex $result 0}]] {
    foreach orient $orients {
        set pins [lindex [lsearch -inline -index 0 [lsearch -all -inline -index 1 $results $orient] $cell] 2]
        if {![llength $pins]} {
            puts [format "%-18s %-5s no signal pins" $cell $orient]
            continue
        }
        foreach entry $pins {
            lassign $entry pin points tracks
            incr pin_count
            foreach point $points {
                lassign $point x y layer via on_track
                puts [string trimright [format "%-18s %-5s %-6s ap %7s %7s  %-7s %-7s %s" $cell $orient $pin \
                          [um $x] [um $y] $layer $via [expr {$on_track ? "track" : ""}]]]
            }
            set listed [lmap track $tracks {track_um $track}]
            if {![llength $points]} {
                incr miss_count
                puts "miss $cell $orient $pin no access point"
            } elseif {[llength $tracks] < $min_tracks} {
                incr miss_count
                puts "miss $cell $orient $pin tracks [expr {[llength $listed] ? $listed : "none"}]"
            } else {
                puts [format "%-18s %-5s %-6s tracks %s" $cell $orient $pin $listed]
            }
        }
    }
}

dict for {warning count} $warnings {
    puts "tool warning ($count times): $warning"
}
set cell_count [llength $results]
puts "pin access: $pin_count pins in $cell_count cell orientations, $miss_count misses"
if {!$pin_count} {
    fail "no signal pin analysed"
}
exit [expr {$miss_count > 0}]
