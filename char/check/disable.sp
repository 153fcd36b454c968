* disable.sp  three_state_disable of irv_ebufn_2, one arc per edge
* ------------------------------------------------------------------------------
* point.spice beside the deck sets slew_ns and load_pf. Each instance has its
* own Z, loaded by load_pf and by 10 kOhm to VDDH/2, and TE_B rises once on a
* straight ramp of slew_ns / 0.6 from rail to rail. xone starts with A high and
* Z high (1 -> Z), xzero with A low and Z low (0 -> Z). The delay runs from
* TE_B at half VDDH to Z leaving its rail by 10 percent of VDDH, each crossing
* taken on its own with when.
* ------------------------------------------------------------------------------

.param vhigh=3.3 pull=10k start=1n
.include point.spice
.param ramp={slew_ns / 0.6 * 1e-9} load={load_pf * 1e-12}
.lib cornerMOShv.lib mos_tt
.temp 25
.include dut.spice

vdd_high  vh   0 {vhigh}
vmid      mid  0 {vhigh / 2}
vte       te   0 pwl(0 0 {start} 0 {start + ramp} {vhigh})

* 1 -> Z
va_one    a_one   0 {vhigh}
xone      a_one   te z_one vh 0 irv_ebufn_2
cone      z_one   0 {load}
rone      z_one   mid {pull}

* 0 -> Z
va_zero   a_zero  0 0
xzero     a_zero  te z_zero vh 0 irv_ebufn_2
czero     z_zero  0 {load}
rzero     z_zero  mid {pull}

.tran 1p {start + ramp + 8n} 0 2p

.meas tran te_mid      when v(te)={vhigh / 2}        rise=1
.meas tran one_leaves  when v(z_one)={0.9 * vhigh}   fall=1
.meas tran zero_leaves when v(z_zero)={0.1 * vhigh}  rise=1

* cell_fall is 1 -> Z and cell_rise is 0 -> Z
.meas tran fall_ns     param='(one_leaves - te_mid) * 1e9'
.meas tran rise_ns     param='(zero_leaves - te_mid) * 1e9'

.end
