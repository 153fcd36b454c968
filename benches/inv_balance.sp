* inv_balance.sp  rise and fall delay of irv_inv_1 into 20 fF
* ------------------------------------------------------------------------------

xdut a y vddh 0 irv_inv_1
vddh vddh 0 {vdd}
va   a    0 pulse(0 {vdd} 1n 150p 150p 4n 10n)
cl   y    0 20f

.tran 2p 12n
.meas tran fall_s trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran rise_s trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran ratio param='max(rise_s, fall_s) / min(rise_s, fall_s)'

.end
