* irv_buf_2 in the form that signoff extract writes, for the characteriser tests
.subckt irv_buf_2 A X VDDH VSS
X0 AN A VSS VSS sg13_hv_nmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.45u pre_layout=0
X1 AN A VDDH VDDH sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
X2 X AN VSS VSS sg13_hv_nmos ad=0.6p pd=4.4u as=0.6p ps=4.4u w=1.8u l=0.45u pre_layout=0
X3 X AN VDDH VDDH sg13_hv_pmos ad=1.4p pd=9.4u as=1.4p ps=9.4u w=4u l=0.4u pre_layout=0
.ends irv_buf_2
