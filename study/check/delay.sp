* delay.sp  one contention case of study/size.tcl, measured apart from it
* ------------------------------------------------------------------------------
* The netlist dut.spice lies beside the deck, and the models come from the
* source path of the folder's .spiceinit. A is a piecewise-linear ramp and the
* crossings are taken one by one, unlike the trigger-target measures and the
* pulse source of study/size.tcl.
* ------------------------------------------------------------------------------

.lib cornerMOShv.lib mos_sf_mismatch
.option seed=3
.temp 25
.include dut.spice

vdd_high  vh 0 3.6
vdd_low   vl 0 1.08
vin       a  0 pwl(0 0 2n 0 2.1n 1.08 12n 1.08 12.1n 0)
xdut      a  x vl vh 0 irv_lsup_dcvs
cload     x  0 20f

.tran 5p 24n

.meas tran a_up    when v(a)=0.54 rise=1
.meas tran x_up    when v(x)=1.8  rise=1
.meas tran a_down  when v(a)=0.54 fall=1
.meas tran x_down  when v(x)=1.8  fall=1
.meas tran rise_ns param='(x_up - a_up) * 1e9'
.meas tran fall_ns param='(x_down - a_down) * 1e9'

.end
