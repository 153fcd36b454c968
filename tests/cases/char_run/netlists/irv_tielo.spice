* irv_tielo in the form that signoff extract writes, for the characteriser tests
.subckt irv_tielo L_LO VDDH VSS
X0 HIGH HIGH VDDH VDDH sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X1 L_LO HIGH VSS VSS sg13_hv_nmos ad=0.15p pd=1.5u as=0.15p ps=1.5u w=0.45u l=0.45u pre_layout=0
.ends irv_tielo
