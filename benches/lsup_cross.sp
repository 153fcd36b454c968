* lsup_cross.sp  irv_lsup_1 follows both edges of A within 5 ns into 20 fF
* ------------------------------------------------------------------------------
* switches reads X 5 ns after each crossing of A, so it never rests on a
* measure that fails. The two delays are printed beside it, so that mismatch
* samples differ, and fail only when X does not switch.
* ------------------------------------------------------------------------------

xdut a x vddl vddh 0 irv_lsup_1
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
va   a    0 pulse(0 {vddl} 2n 0.1n 0.1n 9.9n 100n)
cx   x    0 20f

.tran 10p 24n

.meas tran x_before    find v(x) at=2n
.meas tran x_rise_5ns  find v(x) at=7.05n
.meas tran x_fall_5ns  find v(x) at=17.05n
.meas tran switches    param='(x_before < vdd/2) * (x_rise_5ns > vdd/2) * (x_fall_5ns < vdd/2)'
.meas tran rise_s      trig v(a) val={vddl/2} rise=1 targ v(x) val={vdd/2} rise=1
.meas tran fall_s      trig v(a) val={vddl/2} fall=1 targ v(x) val={vdd/2} fall=1
.meas tran rise_ns     param='rise_s * 1e9'
.meas tran fall_ns     param='fall_s * 1e9'

.end
