* enable.sp  three_state_enable of irv_ebufn_2, one arc per edge
* ------------------------------------------------------------------------------
* point.spice beside the deck sets slew_ns and load_pf. TE_B falls once on a
* straight ramp of slew_ns / 0.6 from rail to rail, and each instance drives
* only load_pf. Z starts at the rail opposite to the one it is driven to, set
* by .ic while the driver is off. xrise has A high and Z low, and xfall has A
* low and Z high. Delays run from TE_B at half VDDH to Z at half VDDH.
* ------------------------------------------------------------------------------

.param vhigh=3.3 start=1n
.include point.spice
.param ramp={slew_ns / 0.6 * 1e-9} load={load_pf * 1e-12}
.lib cornerMOShv.lib mos_tt
.temp 25
.include dut.spice

vdd_high  vh   0 {vhigh}
vte       te   0 pwl(0 {vhigh} {start} {vhigh} {start + ramp} 0)

* Z to 1
va_rise   a_rise  0 {vhigh}
xrise     a_rise  te z_rise vh 0 irv_ebufn_2
crise     z_rise  0 {load}

* Z to 0
va_fall   a_fall  0 0
xfall     a_fall  te z_fall vh 0 irv_ebufn_2
cfall     z_fall  0 {load}

.ic v(z_rise)=0 v(z_fall)={vhigh}

.tran 1p {start + ramp + 8n} 0 2p

.meas tran te_mid     when v(te)={vhigh / 2}      fall=1
.meas tran rise_mid   when v(z_rise)={vhigh / 2}  rise=1
.meas tran fall_mid   when v(z_fall)={vhigh / 2}  fall=1

.meas tran rise_ns    param='(rise_mid - te_mid) * 1e9'
.meas tran fall_ns    param='(fall_mid - te_mid) * 1e9'

.end
