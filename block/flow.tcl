# ------------------------------------------------------------------------------
# flow.tcl             Placement and routing of an Irvane block
# ------------------------------------------------------------------------------
# Run as: IRV_DESIGN=top IRV_NETLIST=file.v IRV_SET=central IRV_UTIL=50 \
#         IRV_OUT=build/block/top openroad -exit -no_init block/flow.tcl
# IRV_FIXED names a placement list in place of IRV_UTIL.

set root [file dirname [file dirname [file normalize [info script]]]]
source -encoding utf-8 [file join $root block flow_checks.tcl]

# ------------------------------------------------------------------------------
# Rules of the block
# ------------------------------------------------------------------------------

set tap_cell       irv_tap
set fill_cell      irv_fill_1
set tap_pitch      30.0
set core_margin_x  4.80
set core_margin_y  5.04
set vddl_via       Via2_XX
set vddl_width     0.20
set rail_width     0.60
set strap_width    0.80
set strap_spacing  0.40
set strap_pitch    24.00
set signal_layers  Metal2-Metal5
set route_seed     7
set supplies       {VDDH POWER VDDL POWER VSS GROUND}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc fail {message} {
    puts "flow: FAIL $message"
    exit 1
}

proc setting {name {default ""}} {
    if {[info exists ::env($name)] && [string trim $::env($name)] ne ""} {
        return [string trim $::env($name)]
    }
    if {$default eq ""} {
        fail "$name is not set"
    }
    return $default
}

# Runs one step and prints its time. The tools' log of the step is held back
# until the step ends, so a failure can name the tool's own error line.
proc step {name body} {
    set start [clock milliseconds]
    utl::redirectStringBegin
    set status [catch {uplevel 1 $body} message]
    set log [utl::redirectStringEnd]
    puts -nonewline $log
    if {$status} {
        set errors [regexp -all -inline -line {^\[ERROR [^\]]+\].*$} $log]
        if {[llength $errors]} {
            set message [lindex $errors end]
        }
        set counts [regexp -all -inline -line {^.*(?:[Vv]iolation|[Ff]ailed).*\d.*$} $log]
        if {[llength $counts]} {
            append message " ([join [lmap line $counts {string trim $line}] {; }])"
        }
        fail "$name: $message"
    }
    puts [format "flow: step %-14s %8.2f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc um {value} {
    format %.3f [expr {double($value) / $::dbu}]
}

proc dbu {microns} {
    expr {round($microns * $::dbu)}
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set design  [setting IRV_DESIGN]
set netlist [setting IRV_NETLIST]
set cellset [setting IRV_SET]
set out     [setting IRV_OUT]
set fixed   [setting IRV_FIXED none]
if {$fixed eq "none"} {
    set util [setting IRV_UTIL]
    if {![string is double -strict $util] || $util <= 0 || $util > 100} {
        fail "IRV_UTIL must be a percentage above 0 and at most 100, not '$util'"
    }
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
file mkdir $out

# Cells and the typical Liberty file of the cell set
set set_file [file join $root signoff set-$cellset.toml]
if {![file isfile $set_file]} {
    fail "no cell set $cellset: $set_file is missing"
}
set set_text [flow::read_text $set_file]
if {![regexp {cells\s*=\s*\[([^\]]*)\]} $set_text - cell_list]} {
    fail "$set_file lists no cells"
}
set cells [regexp -all -inline {[A-Za-z_0-9]+} $cell_list]
set libs  [lsearch -all -inline -glob [regexp -all -inline {"[^"]+\.lib"} $set_text] *typ_*]
if {[llength $libs] != 1} {
    fail "$set_file names [llength $libs] typical Liberty files, not one"
}
set liberty [file join $root [string trim [lindex $libs 0] \"]]

set lefs [list [file join $root lef irv_site.lef]]
foreach cell $cells {
    lappend lefs [file join $root lef $cell.lef]
}
foreach path [list $tech_lef {*}$lefs $liberty $netlist] {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
}
foreach cell [list $tap_cell $fill_cell] {
    if {$cell ni $cells} {
        fail "cell set $cellset has no $cell"
    }
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

step read {
    read_lef $tech_lef
    foreach path $lefs {
        read_lef $path
    }
    read_liberty $liberty
    read_verilog $netlist
    link_design $design
}

set db    [ord::get_db]
set tech  [$db getTech]
set block [ord::get_db_block]
set dbu   [$tech getDbUnitsPerMicron]
set site  NULL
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

foreach inst [$block getInsts] {
    set name [[$inst getMaster] getName]
    if {$name ni $cells} {
        fail "instance [$inst getName] is a $name, which cell set $cellset does not hold"
    }
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

step floorplan {
    set cell_area 0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
    }
    if {$fixed ne "none"} {
        lassign [flow::read_fixed $fixed] rows sites places
    } else {
        set core_area [expr {$cell_area / ($util / 100.0)}]
        set rows  [expr {max(1, round(sqrt($core_area) / $row_height))}]
        set sites [expr {int(ceil($core_area / $rows / $row_height / $site_width))}]
        set places {}
    }
    set x0 [dbu $core_margin_x]
    set y0 [dbu $core_margin_y]
    set row_width [expr {$sites * $site_width}]
    for {set index 0} {$index < $rows} {incr index} {
        set orient [expr {$index % 2 ? "MX" : "R0"}]
        odb::dbRow_create $block ROW_$index $site $x0 [expr {$y0 + $index * $row_height}] \
            $orient HORIZONTAL $sites $site_width
    }
    set die_x [expr {2 * $x0 + $row_width}]
    set die_y [expr {2 * $y0 + $rows * $row_height}]
    $block setDieArea [odb::new_Rect 0 0 $die_x $die_y]
    $block setCoreArea [odb::new_Rect $x0 $y0 [expr {$x0 + $row_width}] [expr {$y0 + $rows * $row_height}]]
    set top_orient [expr {($rows - 1) % 2 ? "MX" : "R0"}]
    puts "flow: rows $rows, top row $top_orient, $sites sites a row"
    puts [format "flow: core %s by %s um, utilisation %.1f percent without taps" \
        [um $row_width] [um [expr {$rows * $row_height}]] \
        [expr {100.0 * $cell_area / (double($row_width) * $rows * $row_height)}]]
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# Pitches and offsets come from the tech LEF alone. The flow platform's track
# file gives Metal1 and Metal2 each other's pitch.
step tracks {
    foreach name {Metal1 Metal2 Metal3 Metal4 Metal5} {
        set layer  [$tech findLayer $name]
        set pitch  [um [$layer getPitch]]
        set offset [um [$layer getOffset]]
        make_tracks $name -x_pitch $pitch -x_offset $offset -y_pitch $pitch -y_offset $offset
    }
    foreach {name direction pitch} {Metal1 y 0.42 Metal2 x 0.48 Metal3 y 0.42 Metal4 x 0.48 Metal5 y 0.42} {
        set grid [$block findTrackGrid [$tech findLayer $name]]
        set tracks [expr {$direction eq "x" ? [$grid getGridX] : [$grid getGridY]}]
        if {[llength $tracks] < 2 || [lindex $tracks 0] % [dbu $pitch]
            || [lindex $tracks 1] - [lindex $tracks 0] != [dbu $pitch]} {
            error "$name tracks are not on $pitch um"
        }
    }
    foreach row [$block getRows] {
        lassign [$row getOrigin] x y
        if {$x % [dbu 0.48] || $y % [dbu 0.42]} {
            error "row [$row getName] starts off the routing grids at [um $x] [um $y]"
        }
    }
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

step taps {
    set tap_master [$db findMaster $tap_cell]
    set tap_count 0
    foreach row [$block getRows] {
        set box [$row getBBox]
        foreach x [flow::tap_positions [$box xMin] [$box xMax] [$tap_master getWidth] $site_width [dbu $tap_pitch]] {
            set inst [odb::dbInst_create $block $tap_master TAP_[incr tap_count]]
            $inst setOrient [$row getOrient]
            $inst setLocation $x [$box yMin]
            $inst setPlacementStatus "FIRM"
        }
    }
    set faults [flow::check_taps $block $tap_cell [dbu $tap_pitch]]
    if {[llength $faults]} {
        error "[llength $faults] tap faults: [join $faults {; }]"
    }
    puts "flow: $tap_count taps"

    set free 0
    foreach row [$block getRows] {
        incr free [expr {[$row getSiteCount] * $site_width}]
    }
    set needed 0
    foreach inst [$block getInsts] {
        set width [[$inst getMaster] getWidth]
        if {[$inst getPlacementStatus] eq "FIRM"} {
            incr free -$width
        } else {
            incr needed $width
        }
    }
    if {$needed > $free} {
        error "the cells need [um $needed] um of row and [um $free] um is left beside the taps, so the block cannot be placed"
    }
}

# ------------------------------------------------------------------------------
# Fixed instances
# ------------------------------------------------------------------------------

if {$fixed ne "none"} {
    step fixed {
        set rows [lsort -integer -index 1 [lmap row [$block getRows] {list $row [lindex [$row getOrigin] 1]}]]
        foreach place $places {
            lassign $place name which x
            set inst [$block findInst $name]
            if {$inst eq "NULL"} {
                error "the placement list names $name, which the netlist does not hold"
            }
            switch $which {
                top     { set row [lindex $rows end 0] }
                bottom  { set row [lindex $rows 0 0] }
                default {
                    if {$which >= [llength $rows]} {
                        error "$name is placed in row $which of [llength $rows]"
                    }
                    set row [lindex $rows $which 0]
                }
            }
            set offset [dbu $x]
            if {$offset % $site_width} {
                error "$name lies off the site grid at $x um"
            }
            lassign [$row getOrigin] row_x row_y
            $inst setOrient [$row getOrient]
            $inst setLocation [expr {$row_x + $offset}] $row_y
            $inst setPlacementStatus "FIRM"
            puts "flow: $name fixed in [$row getName] at [um [expr {$row_x + $offset}]] [um $row_y] [$row getOrient]"
        }
    }
}

# ------------------------------------------------------------------------------
# Power grid
# ------------------------------------------------------------------------------

step power {
    foreach {net use} $supplies {
        add_global_connection -net $net -pin_pattern "^$net\$" [expr {$use eq "POWER" ? "-power" : "-ground"}]
    }
    global_connect
    set_voltage_domain -name CORE -power VDDH -ground VSS -secondary_power VDDL
    define_pdn_grid -name core -voltage_domains CORE -pins Metal4

    add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins -nets {VDDH VSS}
    add_pdn_stripe -grid core -layer Metal3 -width $vddl_width -pitch [um $row_height] \
        -offset [um [expr {$row_height / 2}]] -nets VDDL

    # Straps stand near both core edges, because pdngen trims each VDDL stripe
    # back to the outermost strap of its own net.
    set core_width [expr {[[$block getCoreArea] dx]}]
    set group [dbu [expr {3 * $strap_width + 2 * $strap_spacing}]]
    set edge  [dbu 0.96]
    set room  [expr {$core_width - 2 * $edge - $group}]
    set count [expr {max(1, int(ceil(double($room) / [dbu $strap_pitch])))}]
    set pitch [expr {$room / $count / [dbu 0.48] * [dbu 0.48]}]
    add_pdn_stripe -grid core -layer Metal4 -width $strap_width -spacing $strap_spacing \
        -pitch [um $pitch] -offset [um $edge] -nets {VDDL VDDH VSS}

    add_pdn_connect -grid core -layers {Metal1 Metal4}
    add_pdn_connect -grid core -layers {Metal3 Metal4}
    pdngen
}

# ------------------------------------------------------------------------------
# Pins and placement
# ------------------------------------------------------------------------------

step pins {
    place_pins -hor_layers Metal3 -ver_layers Metal4 -corner_avoidance 2 -min_distance 2
}

step place {
    set density [expr {$fixed eq "none" ? min(1.0, $util / 100.0 + 0.1) : 0.8}]
    global_placement -density $density
    detailed_placement
    check_placement -verbose
}

# ------------------------------------------------------------------------------
# VDDL vias
# ------------------------------------------------------------------------------

# pdngen joins its own shapes only, so each converter's Metal2 VDDL pin gets a
# Via2 to the Metal3 stripe across it. Its Metal3 stays inside the stripe.
step vddl_vias {
    set vias [flow::vddl_vias $block $vddl_via]
    puts "flow: $vias VDDL vias, one on every VDDL pin"
}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

step global_route {
    set_routing_layers -signal $signal_layers
    global_route -guide_file [file join $out route.guide]
}

step detailed_route {
    detailed_route -output_drc [file join $out route_drc.rpt] -or_seed $route_seed -verbose 0
    set violations [detailed_route_num_drvs]
    if {$violations} {
        error "$violations route violations, listed in [file join $out route_drc.rpt]"
    }
    puts "flow: 0 route violations"
}

# ------------------------------------------------------------------------------
# Fill and final checks
# ------------------------------------------------------------------------------

step fill {
    filler_placement $fill_cell
    global_connect
    check_placement -verbose
    set faults [flow::check_fill $block]
    if {[llength $faults]} {
        error "[llength $faults] rows not filled: [join $faults {; }]"
    }
}

step connections {
    set open [flow::check_connections $block]
    if {[llength $open]} {
        error "[llength $open] unconnected pins: [join [lrange $open 0 9] {, }]"
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

step write {
    write_db [file join $out final.odb]
    write_def [file join $out final.def]
}

# Wire length by layer, read from the router's own report
utl::redirectStringBegin
report_wire_length -net * -detailed_route -summary
set report [utl::redirectStringEnd]
set lengths [regexp -all -inline -line {^(Metal\d)\s+([0-9.]+)um\s} $report]
if {![llength $lengths]} {
    fail "report_wire_length printed no layer: $report"
}
set wirelength 0
foreach {- layer length} $lengths {
    puts "flow: wirelength $layer $length um"
    set wirelength [expr {$wirelength + $length}]
}
set counts [dict create]
foreach inst [$block getInsts] {
    dict incr counts [[$inst getMaster] getName]
}
dict for {cell count} $counts {
    puts "flow: instances $cell $count"
}
puts [format "flow: wirelength %.2f um" $wirelength]
puts "flow: PASS $design"
