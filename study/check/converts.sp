* converts.sp  whether irv_lsup_dcvs follows both edges of A at one VDDL
* ------------------------------------------------------------------------------
* Typical corner (tt, 25 C), VDDH 3.3 V, 20 fF. vddl.spice beside the deck sets
* vlow. A starts low and rises at 2 ns and falls at 62 ns on 50 ps ramps, and
* X is read at the end of each 60 ns half period: the cell converts when X is
* above 90 percent of VDDH before the fall and below 10 percent before the next
* rise would come. The test runs it at the lowest converting VDDL of the sweep
* and 10 mV below, which checks the bisection's last step and its sense.
* ------------------------------------------------------------------------------

.param vhigh=3.3
.include vddl.spice
.lib cornerMOShv.lib mos_tt
.temp 25
.include dut.spice
.option method=gear

vdd_high  vh 0 {vhigh}
vdd_low   vl 0 {vlow}
vin       a  0 pwl(0 0 2n 0 2.05n {vlow} 62n {vlow} 62.05n 0)
xdut      a  x vl vh 0 irv_lsup_dcvs
cload     x  0 20f

.tran 10p 122n 0 10p

.meas tran x_start   find v(x) at=1.9n
.meas tran x_high    find v(x) at=61.9n
.meas tran x_low     find v(x) at=121.9n
.meas tran converts  param='(x_start < 0.1 * vhigh) * (x_high > 0.9 * vhigh) * (x_low < 0.1 * vhigh)'

.end
