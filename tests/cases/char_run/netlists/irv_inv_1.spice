* irv_inv_1 in the form that signoff extract writes, for the characteriser tests
.subckt irv_inv_1 A Y VDDH VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.45u pre_layout=0
X1 Y A VDDH VDDH sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
.ends irv_inv_1
