* threshold.sp  DC switching threshold of X against A, both directions
* ------------------------------------------------------------------------------
* irv_lsup_conv2 at ss, 25 C, VDDL = 1.0 V. The latch holds its state against
* the slowly moving input, so X rises at about 0.81 V of A and falls at about
* 0.45 V. Each sweep continues from its previous point in 1 mV steps, so the
* thresholds are resolved to 1 mV.
* ------------------------------------------------------------------------------

.lib cornerMOShv.lib mos_ss
.temp 25
.include dut.spice

vdd_high  vh 0 3.3
vdd_low   vl 0 1.0
vin       a  0 0
xdut      a  x vl vh 0 irv_lsup_conv2

.control
dc vin 0 1.0 1m
meas dc threshold_up_v when v(x)=1.65 rise=1
dc vin 1.0 0 -1m
meas dc threshold_down_v when v(x)=1.65 fall=1
.endc

.end
