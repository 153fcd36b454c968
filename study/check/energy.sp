* energy.sp  energy per X edge drawn from VDDH and from VDDL
* ------------------------------------------------------------------------------
* irv_lsup_ccdcvs at tt, 25 C, VDDL = 1.2 V, 100 fF. The rising edge draws the
* load's C * VDDH^2 from VDDH, about seven times the falling edge, and the
* CCDCVS input inverters draw a clearly positive VDDL energy on both edges
* (about 22 and 51 fJ), where the other candidates give 0.4 to 2 fJ back to
* VDDL on the rising edge.
* ------------------------------------------------------------------------------

.param vhigh=3.3 vlow=1.2 load=100f
.lib cornerMOShv.lib mos_tt
.temp 25
.include dut.spice

vdd_high  vh 0 {vhigh}
vdd_low   vl 0 {vlow}
vin       a  0 pwl(0 0 2n 0 2.05n {vlow} 62n {vlow} 62.05n 0)
xdut      a  x vl vh 0 irv_lsup_ccdcvs
cload     x  0 {load}

.tran 1p 122n 0 10p

* Charge and settled current per half period
.meas tran high_charge_up    integ i(vdd_high) from=2n   to=62n
.meas tran high_charge_down  integ i(vdd_high) from=62n  to=122n
.meas tran low_charge_up     integ i(vdd_low)  from=2n   to=62n
.meas tran low_charge_down   integ i(vdd_low)  from=62n  to=122n
.meas tran high_static_up    avg   i(vdd_high) from=50n  to=60n
.meas tran high_static_down  avg   i(vdd_high) from=110n to=120n
.meas tran low_static_up     avg   i(vdd_low)  from=50n  to=60n
.meas tran low_static_down   avg   i(vdd_low)  from=110n to=120n

* Energy per edge
* A supply that delivers current reads negative in ngspice, so every charge is
* negated. The static current of the state after the edge is taken off over
* the whole 60 ns window.
.meas tran vddh_rise_fj  param='-vhigh * (high_charge_up - 60n * high_static_up) * 1e15'
.meas tran vddh_fall_fj  param='-vhigh * (high_charge_down - 60n * high_static_down) * 1e15'
.meas tran vddl_rise_fj  param='-vlow * (low_charge_up - 60n * low_static_up) * 1e15'
.meas tran vddl_fall_fj  param='-vlow * (low_charge_down - 60n * low_static_down) * 1e15'
.meas tran load_fj       param='load * vhigh * vhigh * 1e15'

.end
