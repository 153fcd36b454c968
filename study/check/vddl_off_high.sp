* vddl_off_high.sp  X and VDDH current after VDDL falls, A high
* ------------------------------------------------------------------------------
* irv_lsup_dcvs at the typical corner (tt, 25 C, VDDL = 1.2 V). A is set high
* by an edge and then follows VDDL, both fall to 0 V from 1 to 2 us, and X and
* the VDDH current are read at 10.002 ms, 10 ms after VDDL reaches 0 V, one of
* the read times of study/sweep.tcl. Both input states hold their X there, and
* the VDDH current is about four times that with A low. It still grows as the
* low latch node (qb) drifts up, by about 0.11 V at 10 ms, and the default
* reltol reads it about 9 percent high, so reltol is 1e-5. At tt 125 C this
* state has left its rail by then (X near 2.64 V), too far from a held state
* to compare.
* ------------------------------------------------------------------------------

.param vhigh=3.3 vlow=1.2 load=20f
.lib cornerMOShv.lib mos_tt
.temp 25
.include dut.spice

* The latch nodes move on femtoamps, so gmin is lowered from its default of
* 1 pS to keep it out of their balance.
.option abstol=1e-15 reltol=1e-5 method=gear gmin=1e-15

vdd_high  vh 0 {vhigh}
vdd_low   vl 0 pwl(0 {vlow} 1u {vlow} 2u 0)
vin       a  0 pwl(0 0 2n 0 2.05n {vlow} 1u {vlow} 2u 0)
xdut      a  x vl vh 0 irv_lsup_dcvs
cload     x  0 {load}

.tran 1n 10.01m 0 10u

.meas tran x_v      find v(x) at=10.002m
.meas tran current  find i(vdd_high) at=10.002m
.meas tran iddh_ua  param='-current * 1e6'

.end
