* tristate_off.sp  current into Z of irv_ebufn_2 with the driver off
* ------------------------------------------------------------------------------
* TE_B is tied to VDDH throughout. Four instances hold Z with a source of their
* own, at VSS or at VDDH, with A held low or high. A crosses once and comes
* back, so the inner nodes reach their state by a transient, and each Z current
* is averaged over the last 50 ns of a 200 ns run. Gear integration keeps the
* currents from ringing, as in lsup_static.sp.
* ------------------------------------------------------------------------------

.option abstol=1e-15 method=gear

xlow_vss  a_low  vddh z_low_vss  vddh 0 irv_ebufn_2
xlow_vdd  a_low  vddh z_low_vdd  vddh 0 irv_ebufn_2
xhigh_vss a_high vddh z_high_vss vddh 0 irv_ebufn_2
xhigh_vdd a_high vddh z_high_vdd vddh 0 irv_ebufn_2

vh vddh 0 {vdd}

vz_low_vss  z_low_vss  0 0
vz_low_vdd  z_low_vdd  0 {vdd}
vz_high_vss z_high_vss 0 0
vz_high_vdd z_high_vdd 0 {vdd}

va_low  a_low  0 pwl(0 0 2n 0 2.05n {vdd} 20n {vdd} 20.05n 0)
va_high a_high 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 20n 0 20.05n {vdd})

.tran 50p 200n

.meas tran i_low_vss  avg i(vz_low_vss)  from=150n to=200n
.meas tran i_low_vdd  avg i(vz_low_vdd)  from=150n to=200n
.meas tran i_high_vss avg i(vz_high_vss) from=150n to=200n
.meas tran i_high_vdd avg i(vz_high_vdd) from=150n to=200n
.meas tran iz_na param='max(max(abs(i_low_vss), abs(i_low_vdd)), max(abs(i_high_vss), abs(i_high_vdd))) * 1e9'

.end
