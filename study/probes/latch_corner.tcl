# ------------------------------------------------------------------------------
# latch_corner.tcl     DCVS latch flip at the ss and sf corners
# ------------------------------------------------------------------------------
# Schematic-level probe, no layout and no mismatch: tclsh study/probes/latch_corner.tcl

set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
set osdi   [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]
set folder [file join build probes latch_corner]
file mkdir $folder

proc deck {models corner temp width} {
    return [string map [list @MODELS@ $models @CORNER@ $corner @TEMP@ $temp @WN@ $width] {* DCVS latch flip probe
.lib @MODELS@ @CORNER@
.temp @TEMP@
.param wn=@WN@ wp=0.5

vh vh 0 3.6
vl vl 0 1.08
va a  0 pulse(0 1.08 1n 0.1n 0.1n 10n 22n)

* input inverter at VDDL, body at VDDL as in an island
xpi ab a vl vl sg13_hv_pmos w=1.0u l=0.40u
xni ab a 0  0  sg13_hv_nmos w=0.5u l=0.45u

* pull-downs and cross-coupled pair
xn1 q  ab 0  0  sg13_hv_nmos w={wn*1u} l=0.45u
xn2 qb a  0  0  sg13_hv_nmos w={wn*1u} l=0.45u
xp1 q  qb vh vh sg13_hv_pmos w={wp*1u} l=0.40u
xp2 qb q  vh vh sg13_hv_pmos w={wp*1u} l=0.40u
cq  q  0 5f
cqb qb 0 5f

.ic v(q)=0 v(qb)=3.6
.tran 10p 20n uic
.control
run
meas tran rise trig v(a) val=0.54 rise=1 targ v(q) val=1.8 rise=1
meas tran fall trig v(a) val=0.54 fall=1 targ v(q) val=1.8 fall=1
.endc
.end
}]
}

# One thread, so runs side by side stay repeatable.
set channel [open [file join $folder .spiceinit] w]
puts $channel "osdi '$osdi'\nset num_threads=1"
close $channel

puts [format "%-8s %-6s %-10s %-10s" corner wn_um rise_ns fall_ns]
foreach width {2.2 2.6} {
    foreach corner {mos_ss mos_sf} {
        set path [file join $folder ${corner}_$width.sp]
        set channel [open $path w]
        puts $channel [deck $models $corner -40 $width]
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
        puts [format "%-8s %-6s %-10s %-10s" [string range $corner 4 end] $width {*}$result]
    }
}
