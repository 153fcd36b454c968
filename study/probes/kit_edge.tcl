# ------------------------------------------------------------------------------
# kit_edge.tcl         Edge of the kit's inverter at a converter input
# ------------------------------------------------------------------------------
# tclsh study/probes/kit_edge.tcl, after make study (reads build/extracted)

source -encoding utf-8 [file join [file dirname [info script]] probe.tcl]
set folder [probe::folder kit_edge]
set kit    [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set lv     [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
set dut    [file normalize build/extracted/irv_lsup_dcvs.spice]
if {![file isfile $dut]} {
    error "no $dut: run make study first"
}

# sg13g2_inv_1 at tt, 1.2 V, driving irv_lsup_dcvs, with a sharp edge at its own input
probe::write [file join $folder run.sp] [string map [list @HV@ $probe::models @LV@ $lv @KIT@ $kit @DUT@ $dut] {* kit inverter edge
.lib @HV@ mos_tt
.lib @LV@ mos_tt
.include @KIT@
.include @DUT@
.temp 25
vddh vddh 0 3.3
vddl vddl 0 1.2
vin  in   0 pulse(1.2 0 2n 10p 10p 9.99n 20n)
xdrv a in vddl 0 sg13g2_inv_1
xdut a x vddl vddh 0 irv_lsup_dcvs
cx   x 0 20f
.tran 2p 22n
.control
run
meas tran rise_s trig v(a) val=0.24 rise=1 targ v(a) val=0.96 rise=1
meas tran fall_s trig v(a) val=0.96 fall=1 targ v(a) val=0.24 fall=1
.endc
.end
}]
catch {exec sh -c "cd [list $folder] && ngspice -b run.sp" 2>@1} log
foreach edge {rise fall} {
    if {![regexp -line "^${edge}_s\\s+=\\s+(\\S+)" $log -> seconds]} {
        error "no $edge edge measured in $folder"
    }
    puts [format "A %s, 20 to 80 percent: %.1f ps" $edge [expr {$seconds * 1e12}]]
}
