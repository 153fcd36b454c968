* static.sp  static supply currents with A held low and high
* ------------------------------------------------------------------------------
* irv_lsup_conv2 at tt, 125 C, VDDL = 1.2 V. With A high its pseudo-inverter
* draws about 17.6 uA from VDDL, against 0.04 nA with A low. At 125 C every
* leakage figure lies above the 0.01 nA resolution; at 25 C they are below
* 1 pA. Each state is set by an edge of A and averaged over its last 0.5 us.
* ------------------------------------------------------------------------------

.param vhigh=3.3 vlow=1.2 load=20f
.lib cornerMOShv.lib mos_tt
.temp 125
.include dut.spice

* Gear integration is used because the trapezoidal rule rang by microamps on
* VDDH at 10 ns steps and moved the averages by several percent.
.option abstol=1e-15 method=gear

vdd_high  vh 0 {vhigh}
vdd_low   vl 0 {vlow}
vin       a  0 pwl(0 0 2n 0 2.05n {vlow} 62n {vlow} 62.05n 0 1u 0 1.00005u {vlow})
xdut      a  x vl vh 0 irv_lsup_conv2
cload     x  0 {load}

.tran 1n 2u 0 10n

.meas tran high_low   avg i(vdd_high) from=0.5u to=1u
.meas tran low_low    avg i(vdd_low)  from=0.5u to=1u
.meas tran high_high  avg i(vdd_high) from=1.5u to=2u
.meas tran low_high   avg i(vdd_low)  from=1.5u to=2u
.meas tran iddh_low_na   param='-high_low * 1e9'
.meas tran iddl_low_na   param='-low_low * 1e9'
.meas tran iddh_high_na  param='-high_high * 1e9'
.meas tran iddl_high_na  param='-low_high * 1e9'

.end
