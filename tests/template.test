# ------------------------------------------------------------------------------
# template.test        Row template checks and drawing
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set tmpdir  [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmpdir irv-template-[pid]]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Magic stand-ins
# ------------------------------------------------------------------------------

set calls {}
foreach command {box paint label port property cellname load gds} {
    proc $command args [format {lappend ::calls [list %s {*}$args]} $command]
}

# The template reads the LEF back after writing it, so a small one is written here.
proc lef args {
    lappend ::calls [list lef {*}$args]
    if {[lindex $args 0] eq "write"} {
        set path [lindex $args 1]
        set name [file rootname [file tail $path]]
        set channel [open $path w]
        fconfigure $channel -encoding utf-8
        puts $channel "VERSION 5.7 ;\nMACRO $name\nEND $name\nEND LIBRARY"
        close $channel
    }
}

source -encoding utf-8 [file join $root layout template.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc fresh {{sites 3}} {
    set ::calls {}
    irv::begin irv_test $sites
}

proc read_lines {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    split [string trimright $text \n] \n
}

# Box coordinates of every paint on one layer
proc painted {layer} {
    set found {}
    foreach call $::calls {
        switch -- [lindex $call 0] {
            box {
                set last [lmap value [lrange $call 1 end] {string map {um {}} $value}]
            }
            paint {
                if {[lindex $call 1] eq $layer} {
                    lappend found $last
                }
            }
        }
    }
    return $found
}

proc recorded_property {name} {
    foreach call $::calls {
        if {[lindex $call 0] eq "property" && [lindex $call 1] eq $name} {
            return [lindex $call 2]
        }
    }
    return {}
}

# Labels and port numbers in call order
proc port_order {} {
    set found {}
    foreach call $::calls {
        if {[lindex $call 0] eq "label" || [lrange $call 0 1] eq {port make}} {
            lappend found $call
        }
    }
    return $found
}

proc draw_row {} {
    fresh 3
    irv::rails
    irv::wells
    irv::finish [file join $::scratch gds] [file join $::scratch lef]
}

fresh

# ------------------------------------------------------------------------------
# Width
# ------------------------------------------------------------------------------

test template-1.1 {3 sites accepted} -body {
    fresh 3
    set irv::width
} -result 1.44

test template-1.2 {1 site accepted} -body {
    irv::check_sites 1
} -result {}

test template-1.3 {0 sites refused} -body {
    irv::check_sites 0
} -returnCodes error -match glob -result {irv template: irv_test: width must be a whole number of sites, got '0'}

test template-1.4 {-1 sites refused} -body {
    irv::check_sites -1
} -returnCodes error -match glob -result {*: width must be a whole number of sites, got '-1'}

test template-1.5 {2.5 sites refused} -body {
    irv::check_sites 2.5
} -returnCodes error -match glob -result {*: width must be a whole number of sites, got '2.5'}

test template-1.6 {width in words refused} -body {
    irv::check_sites three
} -returnCodes error -match glob -result {*: width must be a whole number of sites, got 'three'}

test template-1.7 {empty width refused} -body {
    irv::check_sites ""
} -returnCodes error -match glob -result {*: width must be a whole number of sites, got ''}

test template-1.8 {begin refuses a bad width before touching Magic} -body {
    set ::calls {}
    list [catch {irv::begin irv_bad 0} message] $message $::calls
} -cleanup fresh -result {1 {irv template: irv_bad: width must be a whole number of sites, got '0'} {}}

# ------------------------------------------------------------------------------
# Metal1 pin tracks
# ------------------------------------------------------------------------------

test template-2.1 {track 2 accepted} -body {
    irv::m1_track_y 2
} -result 0.84

test template-2.2 {track 14 accepted} -body {
    irv::m1_track_y 14
} -result 5.88

test template-2.3 {track 1 refused} -body {
    irv::m1_track_y 1
} -returnCodes error -match glob -result {irv template: irv_test: Metal1 pin track '1' is not one of tracks 2 to 14}

test template-2.4 {track 15 refused} -body {
    irv::m1_track_y 15
} -returnCodes error -match glob -result {*: Metal1 pin track '15' is not one of tracks 2 to 14}

test template-2.5 {non-integer track refused} -body {
    irv::m1_track_y 7.5
} -returnCodes error -match glob -result {*: Metal1 pin track '7.5' is not one of tracks 2 to 14}

test template-2.6 {pin on an off track refused} -body {
    irv::pin A input 1 0.095 0.865
} -returnCodes error -match glob -result {*: Metal1 pin track '1' is not one of tracks 2 to 14}

# ------------------------------------------------------------------------------
# Pin bars and Metal2 landings
# ------------------------------------------------------------------------------

test template-3.1 {interior Metal2 tracks of a 3-site cell on the kit grid} -body {
    irv::m2_tracks
} -result {0.48 0.96}

test template-3.2 {interior Metal2 tracks of a 1-site cell} -body {
    fresh 1
    irv::m2_tracks
} -cleanup fresh -result {}

test template-3.3 {bar reaching exactly two interior tracks accepted} -body {
    irv::check_pin_landings A {{0.335 2.835 1.105 3.045}}
} -result {0.48 0.96}

test template-3.4 {bar ending at 1.100 reaches one track and is refused} -body {
    irv::check_pin_landings A {{0.335 2.835 1.100 3.045}}
} -returnCodes error -match glob -result {irv template: irv_test: pin A reaches 1 interior Metal2 track(s) (0.48), two are needed}

test template-3.5 {bar starting at 0.340 reaches one track and is refused} -body {
    irv::check_pin_landings A {{0.340 2.835 1.105 3.045}}
} -returnCodes error -match glob -result {*: pin A reaches 1 interior Metal2 track(s) (0.96), two are needed}

test template-3.6 {bar 0.205 tall has no side enclosure and is refused} -body {
    irv::check_pin_landings A {{0.335 2.835 1.105 3.040}}
} -returnCodes error -match glob -result {*: pin A reaches 0 interior Metal2 track(s) (), two are needed}

test template-3.7 {edge tracks are never counted} -body {
    list [irv::landings {{-0.2 2.835 0.2 3.045}}] [irv::landings {{1.2 2.835 1.6 3.045}}]
} -result {{} {}}

test template-3.8 {bar reaching an interior and an edge track refused} -body {
    irv::check_pin_landings Y {{0.815 2.835 1.6 3.045}}
} -returnCodes error -match glob -result {*: pin Y reaches 1 interior Metal2 track(s) (0.96), two are needed}

test template-3.9 {bar reaching only an edge track refused} -body {
    irv::check_pin_landings Y {{1.2 2.835 1.6 3.045}}
} -returnCodes error -match glob -result {*: pin Y reaches 0 interior Metal2 track(s) (), two are needed}

test template-3.10 {vertical strap 0.21 wide lands with endcaps along it} -body {
    irv::landings {{0.855 2.0 1.065 2.29}}
} -result 0.96

test template-3.11 {vertical strap 0.285 long has no endcaps and lands nowhere} -body {
    irv::landings {{0.855 2.0 1.065 2.285}}
} -result {}

test template-3.12 {bar and strap of one pin together reach two tracks} -body {
    irv::check_pin_landings Y {{0.335 1.995 0.855 2.205} {0.855 2.0 1.065 3.8}}
} -result {0.48 0.96}

test template-3.13 {pin draws its bar and its other boxes, labelled on the bar} -body {
    irv::pin Y output 5 0.335 1.065 {{0.855 2.0 1.065 3.8}}
    list [painted m1] [port_order]
} -setup fresh -cleanup fresh -result {{{0.335 1.995 1.065 2.205} {0.855 2.0 1.065 3.8}} {{label Y c m1} {port make 1}}}

test template-3.14 {pin reaching one track draws nothing} -body {
    list [catch {irv::pin A input 7 0.335 0.9} message] $message [painted m1]
} -setup fresh -cleanup fresh -result {1 {irv template: irv_test: pin A reaches 1 interior Metal2 track(s) (0.48), two are needed} {}}

# ------------------------------------------------------------------------------
# Diffusion bands
# ------------------------------------------------------------------------------

test template-4.1 {hvndiff from y = 0.31 accepted} -body {
    irv::check_rect hvndiff 0.105 0.31 1.335 2.0
} -result nplus

test template-4.2 {hvndiff from y = 0.305 refused} -body {
    irv::check_rect hvndiff 0.105 0.305 1.335 2.0
} -returnCodes error -match glob -result {irv template: irv_test: hvndiff box 0.105 0.305 1.335 2.0 starts below y = 0.31,*}

test template-4.3 {hvndiff to y = 2.32 accepted} -body {
    irv::check_rect hvndiff 0.105 0.5 1.335 2.32
} -result nplus

test template-4.4 {hvndiff to y = 2.325 refused} -body {
    irv::check_rect hvndiff 0.105 0.5 1.335 2.325
} -returnCodes error -match glob -result {*: hvndiff box * ends above y = 2.32, too close to the NWell*}

test template-4.5 {hvpdiff from y = 3.56 accepted} -body {
    irv::check_rect hvpdiff 0.105 3.56 1.335 5.0
} -result pplus

test template-4.6 {hvpdiff from y = 3.555 refused} -body {
    irv::check_rect hvpdiff 0.105 3.555 1.335 5.0
} -returnCodes error -match glob -result {*: hvpdiff box * starts below y = 3.56, too close to the NWell edge*}

test template-4.7 {hvpdiff to y = 6.10 accepted} -body {
    irv::check_rect hvpdiff 0.105 4.0 1.335 6.10
} -result pplus

test template-4.8 {hvpdiff to y = 6.105 refused} -body {
    irv::check_rect hvpdiff 0.105 4.0 1.335 6.105
} -returnCodes error -match glob -result {*: hvpdiff box * ends above y = 6.10,*}

test template-4.9 {hvpsd tie from y = 0.31 accepted} -body {
    irv::check_rect hvpsd 0.105 0.31 1.335 0.8
} -result ptie

test template-4.10 {hvpsd tie from y = 0.305 refused} -body {
    irv::check_rect hvpsd 0.105 0.305 1.335 0.8
} -returnCodes error -match glob -result {*: hvpsd box * starts below y = 0.31,*}

test template-4.11 {hvpsd tie to y = 2.32 accepted} -body {
    irv::check_rect hvpsd 0.105 1.8 1.335 2.32
} -result ptie

test template-4.12 {hvpsd tie to y = 2.325 refused} -body {
    irv::check_rect hvpsd 0.105 1.8 1.335 2.325
} -returnCodes error -match glob -result {*: hvpsd box * ends above y = 2.32,*}

test template-4.13 {hvnsd tie from y = 3.56 accepted} -body {
    irv::check_rect hvnsd 0.105 3.56 1.335 4.0
} -result ntie

test template-4.14 {hvnsd tie from y = 3.555 refused} -body {
    irv::check_rect hvnsd 0.105 3.555 1.335 4.0
} -returnCodes error -match glob -result {*: hvnsd box * starts below y = 3.56,*}

test template-4.15 {hvnsd tie to y = 6.10 accepted} -body {
    irv::check_rect hvnsd 0.105 5.6 1.335 6.10
} -result ntie

test template-4.16 {hvnsd tie to y = 6.105 refused} -body {
    irv::check_rect hvnsd 0.105 5.6 1.335 6.105
} -returnCodes error -match glob -result {*: hvnsd box * ends above y = 6.10,*}

# ------------------------------------------------------------------------------
# Side clearances
# ------------------------------------------------------------------------------

test template-5.1 {Activ 0.105 from the left edge accepted} -body {
    irv::check_rect hvndiff 0.105 0.5 0.6 2.0
} -result nplus

test template-5.2 {Activ 0.100 from the left edge refused} -body {
    irv::check_rect hvndiff 0.100 0.5 0.6 2.0
} -returnCodes error -match glob -result {irv template: irv_test: hvndiff box * comes within 0.105 of a side edge}

test template-5.3 {Activ 0.105 from the right edge accepted} -body {
    irv::check_rect hvpdiff 0.8 4.0 1.335 5.0
} -result pplus

test template-5.4 {Activ 0.100 from the right edge refused} -body {
    irv::check_rect hvpdiff 0.8 4.0 1.340 5.0
} -returnCodes error -match glob -result {*: hvpdiff box * comes within 0.105 of a side edge}

test template-5.5 {poly 0.09 from the left edge accepted} -body {
    irv::check_rect poly 0.09 2.5 0.5 3.0
} -result poly

test template-5.6 {poly 0.085 from the left edge refused} -body {
    irv::check_rect poly 0.085 2.5 0.5 3.0
} -returnCodes error -match glob -result {*: poly box * comes within 0.09 of a side edge}

test template-5.7 {poly 0.09 from the right edge accepted} -body {
    irv::check_rect pc 0.8 2.5 1.35 3.0
} -result poly

test template-5.8 {poly 0.085 from the right edge refused} -body {
    irv::check_rect pc 0.8 2.5 1.355 3.0
} -returnCodes error -match glob -result {*: pc box * comes within 0.09 of a side edge}

test template-5.9 {Metal1 0.09 from the left edge accepted} -body {
    irv::check_rect m1 0.09 2.0 0.5 3.0
} -result metal1

test template-5.10 {Metal1 0.085 from the left edge refused} -body {
    irv::check_rect m1 0.085 2.0 0.5 3.0
} -returnCodes error -match glob -result {*: m1 box * comes within 0.09 of a side edge}

test template-5.11 {Metal1 0.09 from the right edge accepted} -body {
    irv::check_rect m1 0.8 2.0 1.35 3.0
} -result metal1

test template-5.12 {Metal1 0.085 from the right edge refused} -body {
    irv::check_rect m1 0.8 2.0 1.355 3.0
} -returnCodes error -match glob -result {*: m1 box * comes within 0.09 of a side edge}

test template-5.13 {Metal2 0.105 from the left edge accepted} -body {
    irv::check_rect m2 0.105 2.0 0.5 3.0
} -result metal2

test template-5.14 {Metal2 0.100 from the left edge refused} -body {
    irv::check_rect m2 0.100 2.0 0.5 3.0
} -returnCodes error -match glob -result {*: m2 box * comes within 0.105 of a side edge}

test template-5.15 {Metal2 0.105 from the right edge accepted} -body {
    irv::check_rect m2 0.8 2.0 1.335 3.0
} -result metal2

test template-5.16 {Metal2 0.100 from the right edge refused} -body {
    irv::check_rect m2 0.8 2.0 1.340 3.0
} -returnCodes error -match glob -result {*: m2 box * comes within 0.105 of a side edge}

test template-5.17 {full-width Metal1 rail accepted} -body {
    irv::check_rect m1 0 0 1.44 0.30
} -result metal1

# ------------------------------------------------------------------------------
# Metal1 rail clearance
# ------------------------------------------------------------------------------

test template-6.1 {strip from y = 0.52 accepted} -body {
    irv::check_rect m1 0.5 0.52 0.8 2.0
} -result metal1

test template-6.2 {strip from y = 0.515 refused} -body {
    irv::check_rect m1 0.5 0.515 0.8 2.0
} -returnCodes error -match glob -result {irv template: irv_test: m1 box * lies within 0.22 of a rail without joining it (M1.e)}

test template-6.3 {strip to y = 6.20 accepted} -body {
    irv::check_rect m1 0.5 4.0 0.8 6.20
} -result metal1

test template-6.4 {strip to y = 6.205 refused} -body {
    irv::check_rect m1 0.5 4.0 0.8 6.205
} -returnCodes error -match glob -result {*: m1 box * lies within 0.22 of a rail without joining it (M1.e)}

test template-6.5 {strip touching VSS accepted} -body {
    irv::check_rect m1 0.5 0 0.8 2.0
} -result metal1

test template-6.6 {strip touching VDDH accepted} -body {
    irv::check_rect m1 0.5 4.0 0.8 6.72
} -result metal1

test template-6.7 {strip joining VSS still keeps clear of VDDH} -body {
    irv::check_rect m1 0.5 0 0.8 6.25
} -returnCodes error -match glob -result {*: m1 box * lies within 0.22 of a rail without joining it (M1.e)}

# ------------------------------------------------------------------------------
# VDDL island
# ------------------------------------------------------------------------------

test template-7.1 {island at its limits accepted} -body {
    irv::check_island 2.42 0.31 3.34 3.40
} -setup {fresh 12} -cleanup fresh -result {}

test template-7.2 {island 2.415 from the left edge refused} -body {
    irv::check_island 2.415 0.31 3.34 3.40
} -setup {fresh 12} -cleanup fresh -returnCodes error -match glob -result {irv template: irv_test: VDDL island 2.415 to 3.34 comes within 2.42 of a side edge*}

test template-7.3 {island 2.415 from the right edge refused} -body {
    irv::check_island 2.42 0.31 3.345 3.40
} -setup {fresh 12} -cleanup fresh -returnCodes error -match glob -result {*: VDDL island 2.42 to 3.345 comes within 2.42 of a side edge*}

test template-7.4 {island from y = 0.305 refused} -body {
    irv::check_island 2.42 0.305 3.34 3.40
} -setup {fresh 12} -cleanup fresh -returnCodes error -match glob -result {*: VDDL island 0.305 to 3.40 leaves y = 0.31 to 3.40}

test template-7.5 {island to y = 3.405 refused} -body {
    irv::check_island 2.42 0.31 3.34 3.405
} -setup {fresh 12} -cleanup fresh -returnCodes error -match glob -result {*: VDDL island 0.31 to 3.405 leaves y = 0.31 to 3.40}

test template-7.6 {island 0.62 wide accepted} -body {
    irv::check_island 2.42 0.31 3.04 3.40
} -setup {fresh 12} -cleanup fresh -result {}

test template-7.7 {island 0.615 wide refused} -body {
    irv::check_island 2.42 0.31 3.035 3.40
} -setup {fresh 12} -cleanup fresh -returnCodes error -match glob -result {*: VDDL island is narrower than NW.a (0.62)}

test template-7.8 {island 0.615 tall refused} -body {
    irv::check_island 2.42 1.0 3.34 1.615
} -setup {fresh 12} -cleanup fresh -returnCodes error -match glob -result {*: VDDL island is narrower than NW.a (0.62)}

test template-7.9 {hvpdiff inside the island with 0.62 margin accepted} -body {
    irv::check_rect hvpdiff 3.04 0.93 4.64 2.78
} -setup {
    fresh 16
    irv::vddl_island 2.42 0.31 5.26 3.40
} -cleanup fresh -result pplus

test template-7.10 {hvpdiff inside the island with 0.615 margin refused} -body {
    irv::check_rect hvpdiff 3.04 0.93 4.64 2.785
} -setup {
    fresh 16
    irv::vddl_island 2.42 0.31 5.26 3.40
} -cleanup fresh -returnCodes error -match glob -result {*: hvpdiff box 3.04 0.93 4.64 2.785 starts below y = 3.56*}

test template-7.10a {hvpdiff 0.615 from the island's left edge refused} -body {
    irv::check_rect hvpdiff 3.035 0.93 4.64 2.78
} -setup {
    fresh 16
    irv::vddl_island 2.42 0.31 5.26 3.40
} -cleanup fresh -returnCodes error -match glob -result {*: hvpdiff box 3.035 0.93 4.64 2.78 starts below y = 3.56*}

test template-7.11 {hvpdiff reaching into the island from above refused} -body {
    irv::check_rect hvpdiff 3.04 3.20 4.64 3.70
} -setup {
    fresh 16
    irv::vddl_island 2.42 0.31 5.26 3.40
} -cleanup fresh -returnCodes error -match glob -result {*: hvpdiff box * starts below y = 3.56*}

test template-7.12 {hvndiff 0.62 from the island accepted} -body {
    irv::check_rect hvndiff 0.5 0.31 1.80 2.32
} -setup {
    fresh 12
    irv::vddl_island 2.42 0.31 3.34 3.40
} -cleanup fresh -result nplus

test template-7.13 {hvndiff 0.615 from the island refused} -body {
    irv::check_rect hvndiff 0.5 0.31 1.805 2.32
} -setup {
    fresh 12
    irv::vddl_island 2.42 0.31 3.34 3.40
} -cleanup fresh -returnCodes error -match glob -result {*: hvndiff box 0.5 0.31 1.805 2.32 lies within 0.62 of the VDDL island*}

# With an island the NWell leaves a 1.80 gap beside it, so P+ Activ there has no well.
test template-7.14 {hvpdiff in the well gap beside the island refused} -body {
    irv::check_rect hvpdiff 1.0 3.56 1.6 5.0
} -setup {
    fresh 12
    irv::vddl_island 2.42 0.31 3.34 3.40
} -cleanup fresh -returnCodes error -match glob -result {irv template: irv_test: hvpdiff box 1.0 3.56 1.6 5.0 *}

test template-7.15 {wells with an island paint island, strip and columns} -body {
    irv::wells
    lmap box [painted nwell] {lmap value $box {format %.3f $value}}
} -setup {
    fresh 12
    irv::rails
    irv::vddl_island 2.42 0.31 3.34 3.40
} -cleanup fresh -result {{2.420 0.310 3.340 3.400} {0.000 5.200 5.760 6.720} {0.000 2.940 0.620 5.200} {5.140 2.940 5.760 5.200}}

# ------------------------------------------------------------------------------
# VDDL Metal2 track
# ------------------------------------------------------------------------------

test template-8.1 {VDDL track 1 accepted} -body {
    irv::check_vddl_track 1
} -result 0.48

test template-8.2 {VDDL last interior track accepted} -body {
    irv::check_vddl_track 2
} -result 0.96

test template-8.3 {VDDL track 0, the left edge, refused} -body {
    irv::check_vddl_track 0
} -returnCodes error -match glob -result {irv template: irv_test: VDDL Metal2 track '0' is not one of the interior tracks 1 to 2}

test template-8.4 {VDDL track 3, the right edge, refused} -body {
    irv::check_vddl_track 3
} -returnCodes error -match glob -result {*: VDDL Metal2 track '3' is not one of the interior tracks 1 to 2}

test template-8.5 {VDDL pin drawn on its track as a power port} -body {
    irv::vddl_pin 5
    list [painted m2] [lrange $::calls end-3 end]
} -setup {fresh 12} -cleanup fresh -result {{{2.25 2.52 2.55 4.20}} {{label VDDL c m2} {port make 1} {port class inout} {port use power}}}

# ------------------------------------------------------------------------------
# pSD band
# ------------------------------------------------------------------------------

test template-9.1 {band recorded over the whole width when no tie is drawn} -body {
    irv::wells
    recorded_property MASKHINTS_PSD
} -setup fresh -cleanup fresh -result {0 2.94 1.44 6.72}

test template-9.2 {band holed around an NWell tie and whole along the top edge} -body {
    irv::psd_band {{hvnsd 0.62 3.56 1.30 6.10}}
} -setup {fresh 4} -cleanup fresh -result {{0 2.94 0.59 6.72} {0.59 2.94 1.33 3.53} {0.59 6.13 1.33 6.72} {1.33 2.94 1.92 6.72}}

test template-9.3 {holes of two ties found in either order} -body {
    list [irv::psd_band {{hvnsd 3.00 3.56 3.40 4.00} {hvnsd 0.62 3.56 1.30 6.10}}] \
        [irv::psd_band {{hvnsd 0.62 3.56 1.30 6.10} {hvnsd 3.00 3.56 3.40 4.00}}]
} -setup {fresh 10} -cleanup fresh -result [lrepeat 2 {{0 2.94 0.59 6.72} {0.59 2.94 1.33 3.53} {0.59 6.13 1.33 6.72} {1.33 2.94 2.97 6.72} {2.97 2.94 3.43 3.53} {2.97 4.03 3.43 6.72} {3.43 2.94 4.8 6.72}}]

test template-9.4 {tie ending at y = 2.91 below the band makes no hole} -body {
    irv::psd_band {{hvnsd 0.62 2.40 1.30 2.91} {hvpdiff 0.62 3.56 1.30 6.10}}
} -setup {fresh 4} -cleanup fresh -result {{0 2.94 1.92 6.72}}

test template-9.5 {tie ending at y = 2.915 reaches the band and lifts it} -body {
    irv::psd_band {{hvnsd 0.62 2.40 1.30 2.915}}
} -setup {fresh 4} -cleanup fresh -result {{0 2.94 0.59 6.72} {0.59 2.945 1.33 6.72} {1.33 2.94 1.92 6.72}}

test template-9.6 {band piece 0.31 wide accepted} -body {
    irv::psd_band {{hvnsd 0.34 3.56 0.80 6.10}}
} -setup {fresh 4} -cleanup fresh -result {{0 2.94 0.31 6.72} {0.31 2.94 0.83 3.53} {0.31 6.13 0.83 6.72} {0.83 2.94 1.92 6.72}}

test template-9.7 {band piece 0.305 wide refused} -body {
    irv::psd_band {{hvnsd 0.335 3.56 0.80 6.10}}
} -setup {fresh 4} -cleanup fresh -returnCodes error -match glob -result {irv template: irv_test: the pSD band piece 0 2.94 0.305 6.72 is narrower than pSD.a (0.31)}

test template-9.8 {tie at the right edge leaves too narrow a piece beyond it} -body {
    irv::psd_band {{hvnsd 1.20 3.56 1.815 6.10}}
} -setup {fresh 4} -cleanup fresh -returnCodes error -match glob -result {*: the pSD band piece 1.845 2.94 1.92 6.72 is narrower than pSD.a (0.31)}

test template-9.8a {band piece above a tie 0.31 tall accepted} -body {
    lindex [irv::psd_band {{hvnsd 0.62 3.56 1.30 6.38}}] 2
} -setup {fresh 4} -cleanup fresh -result {0.59 6.41 1.33 6.72}

test template-9.8b {band piece above a tie 0.305 tall refused} -body {
    irv::psd_band {{hvnsd 0.62 3.56 1.30 6.385}}
} -setup {fresh 4} -cleanup fresh -returnCodes error -match glob -result {*: the pSD band piece 0.59 6.415 1.33 6.72 is narrower than pSD.a (0.31)}

test template-9.9 {wells writes every band piece into the mask hint} -body {
    irv::wells
    recorded_property MASKHINTS_PSD
} -setup {
    fresh 4
    irv::rect hvnsd 0.62 3.56 1.30 6.10
} -cleanup fresh -result {0 2.94 0.59 6.72 0.59 2.94 1.33 3.53 0.59 6.13 1.33 6.72 1.33 2.94 1.92 6.72}

test template-9.10 {island cell labels its VDDH well as a VDDH port piece} -body {
    irv::rails
    irv::wells
    lrange [port_order] end-1 end
} -setup {
    fresh 12
    irv::vddl_island 2.42 0.31 3.34 3.40
} -cleanup fresh -result {{label VDDH c nwell} {port make 1}}

test template-9.11 {island cell without rails refused at the well label} -body {
    irv::wells
} -setup {
    fresh 12
    irv::vddl_island 2.42 0.31 3.34 3.40
} -cleanup fresh -returnCodes error -match glob -result {*: the well label VDDH has no port yet: draw irv::rails before irv::wells}

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

test template-10.1 {thick-oxide layers classed} -body {
    lmap layer {hvndc hvpsc hvpfet hvnsc pc via1} {irv::layer_class $layer}
} -result {nplus ptie pplus ntie poly via1}

test template-10.2 {thin-oxide nfet refused} -body {
    irv::rect nfet 0.5 1.0 0.9 2.0
} -returnCodes error -match glob -result {irv template: irv_test: layer 'nfet' is not a template layer*}

test template-10.3 {thin-oxide pdiff refused} -body {
    irv::rect pdiff 0.5 4.0 0.9 5.0
} -returnCodes error -match glob -result {*: layer 'pdiff' is not a template layer*}

test template-10.4 {Magic ntap refused} -body {
    irv::rect ntap 0.5 4.0 0.9 5.0
} -returnCodes error -match glob -result {*: layer 'ntap' is not a template layer*}

test template-10.5 {Magic hvntap refused} -body {
    irv::rect hvntap 0.5 4.0 0.9 5.0
} -returnCodes error -match glob -result {*: layer 'hvntap' is not a template layer*}

# ------------------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------------------

test template-11.1 {coordinate 1.2.3 refused} -body {
    irv::check_rect m1 0.5 1.2.3 0.8 2.0
} -returnCodes error -match glob -result {irv template: irv_test: m1 coordinate is not a number: '1.2.3'}

test template-11.2 {coordinate abc refused} -body {
    irv::check_rect m1 abc 1.0 0.8 2.0
} -returnCodes error -match glob -result {*: m1 coordinate is not a number: 'abc'}

test template-11.3 {empty coordinate refused} -body {
    irv::check_rect m1 0.5 1.0 0.8 ""
} -returnCodes error -match glob -result {*: m1 coordinate is not a number: ''}

test template-11.4 {coordinate on the grid accepted} -body {
    irv::check_number x 0.305
} -result {}

test template-11.5 {coordinate off the grid refused} -body {
    irv::check_rect m1 0.3001 1.0 0.8 2.0
} -returnCodes error -match glob -result {*: m1 coordinate 0.3001 is off the 0.005 um grid}

test template-11.6 {island coordinate not a number refused} -body {
    irv::check_island 2.42 abc 3.34 4.08
} -returnCodes error -match glob -result {*: island coordinate is not a number: 'abc'}

test template-11.7 {box with x1 = x0 refused} -body {
    irv::check_rect m1 0.5 1.0 0.5 2.0
} -returnCodes error -match glob -result {*: m1 box 0.5 1.0 0.5 2.0 is empty}

test template-11.8 {box with x1 < x0 refused} -body {
    irv::check_rect m1 0.8 1.0 0.5 2.0
} -returnCodes error -match glob -result {*: m1 box 0.8 1.0 0.5 2.0 is empty}

test template-11.9 {box with y1 < y0 refused} -body {
    irv::check_rect m1 0.5 2.0 0.8 1.0
} -returnCodes error -match glob -result {*: m1 box 0.5 2.0 0.8 1.0 is empty}

test template-11.10 {box past the right edge refused} -body {
    irv::check_rect m1 0.5 1.0 1.5 2.0
} -returnCodes error -match glob -result {*: m1 box 0.5 1.0 1.5 2.0 leaves the cell}

test template-11.11 {box above the row refused} -body {
    irv::check_rect m1 0.5 6.5 0.8 6.75
} -returnCodes error -match glob -result {*: m1 box 0.5 6.5 0.8 6.75 leaves the cell}

test template-11.12 {box below the row refused} -body {
    irv::check_rect m1 0.5 -0.05 0.8 0.2
} -returnCodes error -match glob -result {*: m1 box 0.5 -0.05 0.8 0.2 leaves the cell}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

test template-12.1 {transistor draws diffusion, channel, contacts and end caps} -body {
    irv::transistor n 0.495 0.45 1.42 2.32
    lmap shape $irv::shapes {lindex $shape 0}
} -setup fresh -cleanup fresh -result {hvndiff hvnfet hvndc hvndc poly poly}

test template-12.2 {contact 0.105 from the gate refused} -body {
    irv::transistor n 0.495 0.45 1.42 2.32 0.105
} -returnCodes error -match glob -result {irv template: irv_test: contact to gate spacing 0.105 is below Cnt.f (0.11)}

# ------------------------------------------------------------------------------
# Cell drawing and output
# ------------------------------------------------------------------------------

test template-13.1 {begin names and loads the cell} -body {
    fresh
    set ::calls
} -result {{cellname rename (UNNAMED) irv_test} {load irv_test}}

test template-13.2 {rails painted on Metal1 at both row edges} -body {
    irv::rails
    painted m1
} -setup fresh -cleanup fresh -result {{0 6.42 1.44 6.72} {0 0 1.44 0.30}}

test template-13.3 {VDDH labelled and made a port before VSS} -body {
    irv::rails
    port_order
} -setup fresh -cleanup fresh -result {{label VDDH c m1} {port make 1} {label VSS c m1} {port make 2}}

test template-13.4 {fixed bounding box of a 3-site cell} -body {
    draw_row
    recorded_property FIXED_BBOX
} -cleanup fresh -result {0 0 1.44 6.72}

test template-13.5 {thick-oxide hint over the whole cell} -body {
    draw_row
    recorded_property MASKHINTS_THKOX
} -cleanup fresh -result {0 0 1.44 6.72}

test template-13.6 {pSD hint over the NWell band} -body {
    draw_row
    recorded_property MASKHINTS_PSD
} -cleanup fresh -result {0 2.94 1.44 6.72}

test template-13.7 {NWell band painted from y = 2.94} -body {
    draw_row
    painted nwell
} -cleanup fresh -result {{0 2.94 1.44 6.72}}

test template-13.8 {GDS and LEF written to their folders} -body {
    draw_row
    lsearch -all -inline -regexp $::calls {^(gds|lef) }
} -cleanup fresh -result [list \
    [list gds write [file join $scratch gds irv_test.gds]] \
    [list lef write [file join $scratch lef irv_test.lef] -nomaster]]

test template-13.9 {LEF gains a comment line ahead of Magic's text} -body {
    draw_row
    lrange [read_lines [file join $scratch lef irv_test.lef]] 0 1
} -cleanup fresh -result {{# Written by Magic from layout/irv_test.tcl.} {VERSION 5.7 ;}}

test template-13.10 {label used twice refused} -body {
    irv::pin A input 7 0.335 1.105
    irv::pin A input 9 0.335 1.105
    irv::finish [file join $scratch gds] [file join $scratch lef]
} -setup fresh -cleanup fresh -returnCodes error -match glob -result {irv template: irv_test: a port is labelled twice: A A}

test template-13.12 {Magic's NOWIREEXTENSIONATPIN line dropped from the LEF} -body {
    irv::lef_text irv_test "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\nEND LIBRARY"
} -result "# Written by Magic from layout/irv_test.tcl.\nVERSION 5.7 ;\n  DIVIDERCHAR \"/\" ;\nEND LIBRARY"

test template-13.11 {site abstract size and symmetry} -body {
    irv::site_lef [file join $scratch site IrvSite.lef]
    lmap line [lsearch -all -inline -regexp [read_lines [file join $scratch site IrvSite.lef]] {SIZE|SYMMETRY}] {
        string trim $line
    }
} -result {{SYMMETRY Y ;} {SIZE 0.48 BY 6.72 ;}}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
