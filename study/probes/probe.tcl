# ------------------------------------------------------------------------------
# probe.tcl            Run folder and delay reading for schematic probes
# ------------------------------------------------------------------------------

namespace eval probe {
    variable models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    variable osdi   [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]
}

# One thread, so runs side by side stay repeatable.
proc probe::folder {name} {
    variable osdi
    set folder [file join build probes $name]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    fconfigure $channel -encoding utf-8
    puts $channel "osdi '$osdi'\nset num_threads=1"
    close $channel
    return $folder
}

proc probe::write {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# Runs one deck and returns its rise and fall delays in ns, or "no switch".
proc probe::delays {folder name text} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts $channel $text
    close $channel
    catch {exec sh -c "cd [list $folder] && ngspice -b [file tail $path]" 2>@1} log
    set result {}
    foreach edge {rise fall} {
        if {[regexp -line "^$edge\\s+=\\s+(\\S+)" $log -> seconds]} {
            lappend result [format %.2f [expr {$seconds * 1e9}]]
        } else {
            lappend result "no switch"
        }
    }
    return $result
}
