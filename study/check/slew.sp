* slew.sp  20-80 % rise and fall times of X at one point
* ------------------------------------------------------------------------------
* irv_lsup_conv1 at tt, 125 C, VDDL = 1.08 V, 5 fF. With so small a load X
* follows the output stage's input, which falls through NMOS driven from
* 1.08 V only and rises through the VDDH latch, so X rises about 1.5 times
* slower than it falls.
* ------------------------------------------------------------------------------

.param vhigh=3.3 vlow=1.08 load=5f
.lib cornerMOShv.lib mos_tt
.temp 125
.include dut.spice

vdd_high  vh 0 {vhigh}
vdd_low   vl 0 {vlow}
vin       a  0 pwl(0 0 2n 0 2.05n {vlow} 62n {vlow} 62.05n 0)
xdut      a  x vl vh 0 irv_lsup_conv1
cload     x  0 {load}

.tran 1p 122n 0 10p

.meas tran low_up     when v(x)='0.2 * vhigh' rise=1
.meas tran high_up    when v(x)='0.8 * vhigh' rise=1
.meas tran high_down  when v(x)='0.8 * vhigh' fall=1
.meas tran low_down   when v(x)='0.2 * vhigh' fall=1
.meas tran rise_slew_ps  param='(high_up - low_up) * 1e12'
.meas tran fall_slew_ps  param='(low_down - high_down) * 1e12'

.end
