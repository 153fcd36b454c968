* irv_lsup_dcvs in the form that signoff extract writes, for the sweep tests
.subckt irv_lsup_dcvs A X VDDL VDDH VSS
X0 AN A VSS VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X1 AN A VDDL VDDL sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.4u pre_layout=0
X2 QB A VSS VSS sg13_hv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.45u pre_layout=0
X3 Q AN VSS VSS sg13_hv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.45u pre_layout=0
X4 Q QB VDDH VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X5 QB Q VDDH VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X6 X QB VDDH VDDH sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
X7 X QB VSS VSS sg13_hv_nmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.45u pre_layout=0
Cw0 QB VSS 2.1e-16
Cw1 Q VSS 1.9e-16
Cw2 X VSS 3.2e-16
.ends irv_lsup_dcvs
