# ------------------------------------------------------------------------------
# latch_corner.tcl     DCVS latch flip at the ss and sf corners
# ------------------------------------------------------------------------------
# Schematic-level probe, no layout and no mismatch: tclsh study/probes/latch_corner.tcl

source -encoding utf-8 [file join [file dirname [info script]] probe.tcl]
set folder [probe::folder latch_corner]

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

puts [format "%-8s %-6s %-10s %-10s" corner wn_um rise_ns fall_ns]
foreach width {2.2 2.6} {
    foreach corner {mos_ss mos_sf} {
        set result [probe::delays $folder ${corner}_$width [deck $probe::models $corner -40 $width]]
        puts [format "%-8s %-6s %-10s %-10s" [string range $corner 4 end] $width {*}$result]
    }
}
