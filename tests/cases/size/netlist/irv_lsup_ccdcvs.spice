** stand-in for xschem/irv_lsup_ccdcvs.sch, taken from the reference netlists
.subckt irv_lsup_ccdcvs A X VDDL VDDH VSS
*.PININFO A:I X:O VDDL:B VDDH:B VSS:B
MMI1P N1 A VDDL VDDL sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MMI1N N1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MMI2P NA N1 VDDL VDDL sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
MMI2N NA N1 VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
MMI3P NB A VDDL VDDL sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
MMI3N NB A VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
MMN1 QB NA VSS VSS sg13_hv_nmos w=1.50u l=0.45u ng=1 m=1
MMN2 Q NB VSS VSS sg13_hv_nmos w=1.50u l=0.45u ng=1 m=1
MMN3 Q QB NA VSS sg13_hv_nmos w=1.50u l=0.45u ng=1 m=1
MMN4 QB Q NB VSS sg13_hv_nmos w=1.50u l=0.45u ng=1 m=1
MMP1 Q QB VDDH VDDH sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MMP2 QB Q VDDH VDDH sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MMI4P X QB VDDH VDDH sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
MMI4N X QB VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1 m=1
.ends
