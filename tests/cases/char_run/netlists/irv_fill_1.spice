* irv_fill_1 in the form that signoff extract writes, for the characteriser tests
.subckt irv_fill_1 VDDH VSS
Cw0 VDDH VSS 2.27e-18
.ends irv_fill_1
