** stand-in for xschem/irv_lsup_dcvs.sch, taken from the reference netlists
.subckt irv_lsup_dcvs A X VDDL VDDH VSS
*.PININFO A:I X:O VDDL:B VDDH:B VSS:B
MMPI AN A VDDL VDDL sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MMNI AN A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MMN1 QB A VSS VSS sg13_hv_nmos w=1.50u l=0.45u ng=1 m=1
MMN2 Q AN VSS VSS sg13_hv_nmos w=1.50u l=0.45u ng=1 m=1
MMP1 Q QB VDDH VDDH sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MMP2 QB Q VDDH VDDH sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MMPO X QB VDDH VDDH sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
MMNO X QB VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
.ends
