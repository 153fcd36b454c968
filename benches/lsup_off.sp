* lsup_off.sp  VDDH current of irv_lsup_1 with VDDL switched off
* ------------------------------------------------------------------------------
* VDDL starts at 1.2 V and falls to {vddl} in 1 us at t = 1 us, with A held at
* 0 V in one instance and following VDDL in the other. iddh_ua is the larger
* VDDH current of the two, 1 s after VDDL reaches 0 V. gmin is lowered to
* 1e-18, as in lsup_default.sp, because the latch then moves on femtoamps.
* Gear integration keeps the supply current from ringing between time steps,
* which the trapezoidal rule lets it do far above the settled current.
* ------------------------------------------------------------------------------

.option gmin=1e-18
.option method=gear

xlow  a_low  x_low  vddl vddh_low  0 irv_lsup_1
xhigh a_high x_high vddl vddh_high 0 irv_lsup_1

vh_low  vddh_low  0 {vdd}
vh_high vddh_high 0 {vdd}
vddl    vddl      0 pwl(0 1.2 1u 1.2 2u {vddl})
va_low  a_low     0 0
ea      a_high    0 vddl 0 1

cl_low  x_low  0 20f
cl_high x_high 0 20f

.tran 1n 1.000002 0 10m

.meas tran i_from_low  find i(vh_low)  at=1.000002
.meas tran i_from_high find i(vh_high) at=1.000002
.meas tran iddh_ua param='max(abs(i_from_low), abs(i_from_high)) * 1e6'

.end
