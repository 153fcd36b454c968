# ------------------------------------------------------------------------------
# build.tcl            Magic batch driver for one layout script
# ------------------------------------------------------------------------------

# Magic carries on after a script error and exits 0, so every error is caught here.
if {[catch {
    set here  [file dirname [file normalize [info script]]]
    set cell  $env(IRV_CELL)
    set build $env(IRV_BUILD)
    # Magic 8.3 writes only the first rectangle of a mask hint set while its
    # DRC is off, which would leave the pSD band of irv_tap in one piece.
    drc on
    source -encoding utf-8 [file join $here template.tcl]
    set folder $here
    if {[info exists env(IRV_LAYOUT_DIR)]} {
        set folder $env(IRV_LAYOUT_DIR)
    }
    set script [file join $folder $cell.tcl]
    if {![file exists $script]} {
        error "no layout script for $cell"
    }
    source -encoding utf-8 $script
    irv::finish [file join $build gds] [file join $build lef]
} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
