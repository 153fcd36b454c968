* irv_lsup_1 in the form that signoff extract writes, for the characteriser tests
.subckt irv_lsup_1 A X VDDL VDDH VSS
X0 an A VSS VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X1 an A VDDL VDDL sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X2 X an VSS VSS sg13_hv_nmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.45u pre_layout=0
.ends irv_lsup_1
