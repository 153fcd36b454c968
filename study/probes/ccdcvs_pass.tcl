# ------------------------------------------------------------------------------
# ccdcvs_pass.tcl      CCDCVS delay against pass-device and pull-down width
# ------------------------------------------------------------------------------
# Schematic-level probe, no layout and no mismatch: tclsh study/probes/ccdcvs_pass.tcl

source -encoding utf-8 [file join [file dirname [info script]] probe.tcl]
set folder [probe::folder ccdcvs_pass]

proc deck {models corner pass pulldown} {
    return [string map [list @MODELS@ $models @CORNER@ $corner @PASS@ $pass @PULLDOWN@ $pulldown] {* CCDCVS pass-device probe
.lib @MODELS@ @CORNER@
.temp -40
.param wx=@PASS@ wn=@PULLDOWN@

vh vh 0 3.6
vl vl 0 1.08
va a  0 pulse(0 1.08 2n 0.1n 0.1n 9.9n 100n)

* I1, I2 and I3 at VDDL, bodies at VDDL as in the island
xi1p n1 a  vl vl sg13_hv_pmos w=1.0u l=0.40u
xi1n n1 a  0  0  sg13_hv_nmos w=0.6u l=0.45u
xi2p na n1 vl vl sg13_hv_pmos w=2.0u l=0.40u
xi2n na n1 0  0  sg13_hv_nmos w=1.2u l=0.45u
xi3p nb a  vl vl sg13_hv_pmos w=2.0u l=0.40u
xi3n nb a  0  0  sg13_hv_nmos w=1.2u l=0.45u

* pull-downs, pass devices and cross-coupled pair
xmn1 qb na 0  0 sg13_hv_nmos w={wn*1u} l=0.45u
xmn2 q  nb 0  0 sg13_hv_nmos w={wn*1u} l=0.45u
xmn3 q  qb na 0 sg13_hv_nmos w={wx*1u} l=0.45u
xmn4 qb q  nb 0 sg13_hv_nmos w={wx*1u} l=0.45u
xmp1 q  qb vh vh sg13_hv_pmos w=0.30u l=0.40u
xmp2 qb q  vh vh sg13_hv_pmos w=0.30u l=0.40u

* I4 into 20 fF
xi4p x qb vh vh sg13_hv_pmos w=2.0u l=0.40u
xi4n x qb 0  0  sg13_hv_nmos w=0.9u l=0.45u
cx   x  0 20f

.tran 10p 24n
.control
run
meas tran rise trig v(a) val=0.54 rise=1 targ v(x) val=1.8 rise=1
meas tran fall trig v(a) val=0.54 fall=1 targ v(x) val=1.8 fall=1
.endc
.end
}]
}

puts [format "%-7s %-8s %-11s %-10s %-10s" corner pass_um pulldown_um rise_ns fall_ns]
foreach corner {mos_ss mos_sf} {
    foreach pass {0.3 0.6 1.0 4.0} {
        foreach pulldown {1.0 2.0 4.0} {
            set result [probe::delays $folder ${corner}_${pass}_$pulldown [deck $probe::models $corner $pass $pulldown]]
            puts [format "%-7s %-8s %-11s %-10s %-10s" [string range $corner 4 end] $pass $pulldown {*}$result]
        }
    }
}
