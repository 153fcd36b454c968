* input_cap.sp  capacitance of irv_ebufn_2's TE_B with A low and with A high
* ------------------------------------------------------------------------------
* Each state of A has an instance of its own, with Z open. TE_B is charged by
* a constant current of 2 uA from VSS to VDDH, and the capacitance is the
* current times the time TE_B takes to cross from 5 to 95 percent, over that
* swing. The slow rise lets Z and the inner nodes follow, as the charge of a
* ramp does.
* ------------------------------------------------------------------------------

.param vhigh=3.3 drive=2u
.lib cornerMOShv.lib mos_tt
.temp 25
.include dut.spice

vdd_high  vh 0 {vhigh}

* A low
va_low    a_low  0 0
xlow      a_low  te_low z_low vh 0 irv_ebufn_2
ilow      0 te_low {drive}

* A high
va_high   a_high 0 {vhigh}
xhigh     a_high te_high z_high vh 0 irv_ebufn_2
ihigh     0 te_high {drive}

.ic v(te_low)=0 v(te_high)=0

.tran 10p 15n 0 10p

.meas tran low_start   when v(te_low)={0.05 * vhigh}  rise=1
.meas tran low_end     when v(te_low)={0.95 * vhigh}  rise=1
.meas tran high_start  when v(te_high)={0.05 * vhigh} rise=1
.meas tran high_end    when v(te_high)={0.95 * vhigh} rise=1

.meas tran low_pf      param='drive * (low_end - low_start) / (0.9 * vhigh) * 1e12'
.meas tran high_pf     param='drive * (high_end - high_start) / (0.9 * vhigh) * 1e12'

.end
