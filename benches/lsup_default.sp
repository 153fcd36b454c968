* lsup_default.sp  X of irv_lsup_1 1 s after VDDL falls to 0 V
* ------------------------------------------------------------------------------
* One instance starts with A low and one with A high, A following VDDL. VDDL
* falls to 0 V in 1 us at t = 1 us, and x_high is 1 only when both outputs are
* above 90 percent of VDDH 1 s after VDDL reaches 0 V.
*
* With VDDL off the latch moves on femtoamps, and ngspice's default gmin
* (1 pS on every node) would outweigh them, so gmin is lowered to 1e-18.
* ------------------------------------------------------------------------------

.option gmin=1e-18

xlow  a_low  x_low  vddl vddh 0 irv_lsup_1
xhigh a_high x_high vddl vddh 0 irv_lsup_1

vddh   vddh   0 {vdd}
vddl   vddl   0 pwl(0 {vddl} 1u {vddl} 2u 0)
va_low a_low  0 0
ea     a_high 0 vddl 0 1

cl_low  x_low  0 20f
cl_high x_high 0 20f

.tran 1n 1.000002 0 10m

.meas tran x_from_low_v  find v(x_low)  at=1.000002
.meas tran x_from_high_v find v(x_high) at=1.000002
.meas tran x_high param='(x_from_low_v > 0.9 * vdd) * (x_from_high_v > 0.9 * vdd)'

.end
