* irv_mux2_1 in the form that signoff extract writes, for the characteriser tests
.subckt irv_mux2_1 A0 A1 S X VDDH VSS
X0 X A0 VSS VSS sg13_hv_nmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.45u pre_layout=0
X1 X S VDDH VDDH sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
X2 X A1 VSS VSS sg13_hv_nmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.45u pre_layout=0
.ends irv_mux2_1
