# ------------------------------------------------------------------------------
# gds.tcl              Magic: routed DEF and cell GDS to block GDS
# ------------------------------------------------------------------------------
# Run as: IRV_DEF=final.def IRV_GDS=final.gds IRV_CELL_GDS=build/gds \
#         magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc block/gds.tcl

# Magic carries on after a script error and exits 0, so every error is caught here.
if {[catch {
    foreach name {IRV_DEF IRV_GDS IRV_CELL_GDS PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set def      $env(IRV_DEF)
    set gds      $env(IRV_GDS)
    set cell_gds $env(IRV_CELL_GDS)
    set tech_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]

    # masters of the placed instances
    set channel [open $def r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {![regexp {DESIGN\s+(\S+)\s*;} $text - top]} {
        error "$def names no design"
    }
    if {![regexp {\nCOMPONENTS\s+\d+\s*;(.*?)\nEND COMPONENTS} $text - components]} {
        error "$def has no COMPONENTS section"
    }
    set matches [regexp -all -inline -line {^\s*-\s+\S+\s+(\S+)} $components]
    set masters [lsort -unique [lmap {- master} $matches {set master}]]
    if {![llength $masters]} {
        error "$def places no instance"
    }

    # Cells are read as they are, so the block holds each cell's own GDS.
    # Without readonly Magic writes its own version of every cell again.
    gds readonly true
    gds rescale false
    foreach master $masters {
        set path [file join $cell_gds $master.gds]
        if {![file isfile $path]} {
            error "no GDS of $master at $path"
        }
        gds read $path
    }

    lef read $tech_lef
    def read $def
    load $top
    select top cell
    if {[cellname list children $top] eq ""} {
        error "$top holds no cell after reading $def"
    }
    gds write $gds
} message]} {
    puts stderr "gds: $message"
    exit 1
}
puts "gds: wrote $gds"
exit 0
