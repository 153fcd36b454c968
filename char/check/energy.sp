* energy.sp  internal energy of irv_inv_1 per output edge
* ------------------------------------------------------------------------------
* point.spice beside the deck sets slew_ns and load_pf. Each edge has an
* instance and a VDDH source of its own, so the charge of one edge never
* reaches the figure of the other. A of xrise falls, so Y rises (rise_power),
* and A of xfall rises (fall_power). The charge is integrated from the start
* of the ramp to 6 ns after its end. The leakage is the mean current of the
* 2 ns that follow, taken off over the same window, and the rising edge also
* loses the load's C VDDH^2.
* ------------------------------------------------------------------------------

.param vhigh=3.3 start=1n settle=6n quiet=2n
.include point.spice
.param ramp={slew_ns / 0.6 * 1e-9} load={load_pf * 1e-12}
.param window={ramp + settle} done={start + ramp + settle}
.lib cornerMOShv.lib mos_tt
.temp 25
.include dut.spice

* Y rises
vdd_rise  vh_rise  0 {vhigh}
va_rise   a_rise   0 pwl(0 {vhigh} {start} {vhigh} {start + ramp} 0)
xrise     a_rise   y_rise vh_rise 0 irv_inv_1
crise     y_rise   0 {load}

* Y falls
vdd_fall  vh_fall  0 {vhigh}
va_fall   a_fall   0 pwl(0 0 {start} 0 {start + ramp} {vhigh})
xfall     a_fall   y_fall vh_fall 0 irv_inv_1
cfall     y_fall   0 {load}

.tran 1p {done + quiet} 0 2p

* Charge and leakage of each supply
.meas tran rise_charge  integ i(vdd_rise) from={start} to={done}
.meas tran fall_charge  integ i(vdd_fall) from={start} to={done}
.meas tran rise_leak    avg   i(vdd_rise) from={done}  to={done + quiet}
.meas tran fall_leak    avg   i(vdd_fall) from={done}  to={done + quiet}

* Energy per edge, in pJ
* A source that delivers current reads negative in ngspice, so the charges are
* negated.
.meas tran rise_pj      param='(-vhigh * (rise_charge - rise_leak * window) - load * vhigh * vhigh) * 1e12'
.meas tran fall_pj      param='-vhigh * (fall_charge - fall_leak * window) * 1e12'

.end
