* irv_tap in the form that signoff extract writes, for the characteriser tests
.subckt irv_tap VDDH VSS
Cw0 VDDH VSS 2.9295e-16
.ends irv_tap
