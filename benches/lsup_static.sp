* lsup_static.sp  supply current of irv_lsup_1 with A held low and held high
* ------------------------------------------------------------------------------
* Each instance has its own supplies. A crosses once and comes back, so each
* latch reaches its state by a transient, and the current is averaged over the
* last 50 ns of a 200 ns run. Gear integration keeps the supply currents from
* ringing by microamps, as they do with the trapezoidal rule.
* ------------------------------------------------------------------------------

.option abstol=1e-15 method=gear

xlow  a_low  x_low  vddl_low  vddh_low  0 irv_lsup_1
xhigh a_high x_high vddl_high vddh_high 0 irv_lsup_1

vh_low  vddh_low  0 {vdd}
vl_low  vddl_low  0 {vddl}
vh_high vddh_high 0 {vdd}
vl_high vddl_high 0 {vddl}

va_low  a_low  0 pwl(0 0 2n 0 2.05n {vddl} 20n {vddl} 20.05n 0)
va_high a_high 0 pwl(0 {vddl} 2n {vddl} 2.05n 0 20n 0 20.05n {vddl})

cl_low  x_low  0 20f
cl_high x_high 0 20f

.tran 50p 200n

.meas tran ih_low  avg i(vh_low)  from=150n to=200n
.meas tran il_low  avg i(vl_low)  from=150n to=200n
.meas tran ih_high avg i(vh_high) from=150n to=200n
.meas tran il_high avg i(vl_high) from=150n to=200n
.meas tran x_low_v  find v(x_low)  at=200n
.meas tran x_high_v find v(x_high) at=200n
.meas tran idd_low_na  param='(abs(ih_low) + abs(il_low)) * 1e9'
.meas tran idd_high_na param='(abs(ih_high) + abs(il_high)) * 1e9'

.end
