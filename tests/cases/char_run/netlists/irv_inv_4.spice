* irv_inv_4 in the form that signoff extract writes, for the characteriser tests
.subckt irv_inv_4 A Y VDDH VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.6p pd=4.4u as=0.6p ps=4.4u w=3.6u l=0.45u pre_layout=0
X1 Y A VDDH VDDH sg13_hv_pmos ad=1.4p pd=9.4u as=1.4p ps=9.4u w=8u l=0.4u pre_layout=0
.ends irv_inv_4
