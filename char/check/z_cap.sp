* z_cap.sp  capacitance of irv_ebufn_2's Z with the driver off
* ------------------------------------------------------------------------------
* TE_B is held at VDDH and A low, so the driver is off. A constant current of
* 2 uA, 400 times the 5 nA off-leakage limit, charges Z, and the capacitance is
* the current times the time Z takes to cross from VSS to VDDH, over the swing.
* That is the mean slope dV/dt, so it gives the same large-signal figure as a
* charge integral without integrating a source current. The current first pulls
* Z below VSS, then pushes it above VDDH and back, so both crossings lie inside
* the run and the junction clamps at either end take no part in the measure.
* ------------------------------------------------------------------------------

.param vhigh=3.3 drive=2u
.lib cornerMOShv.lib mos_tt
.temp 25
.include dut.spice

vdd_high  vh  0 {vhigh}
vte       te  0 {vhigh}
va        a   0 0
xdut      a   te z vh 0 irv_ebufn_2
iz        0   z  pwl(0 {-drive} 2n {-drive} 2.001n {drive} 10n {drive} 10.001n {-drive} 18n {-drive})

.tran 1p 18n 0 2p

* Crossings of each rail
.meas tran up_vss     when v(z)=0       rise=1
.meas tran up_vddh    when v(z)={vhigh} rise=1
.meas tran down_vddh  when v(z)={vhigh} fall=1
.meas tran down_vss   when v(z)=0       fall=1

.meas tran rise_pf    param='drive * (up_vddh - up_vss) / vhigh * 1e12'
.meas tran fall_pf    param='drive * (down_vss - down_vddh) / vhigh * 1e12'
.meas tran cap_pf     param='(rise_pf + fall_pf) / 2'

.end
